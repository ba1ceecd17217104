# Output power and IMD3 against drive tests
#
# The inputs are tests/cases/drive_*. drive_steps_driver.txt is the
# p1db_steps.txt of a p1db bench run of the driver at typical on this
# machine. The run logs and the other step tables are written by hand, as
# the twotone bench and its reader print them. The plots are written into
# build/test/drive/.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::drive

set folder [file join $root build test drive]
file delete -force $folder
file mkdir $folder

proc progress {message} {
    puts "drive: $message"
    flush stdout
}

proc case {name} {
    return [file join $::here cases $name]
}

# a path in the test folder
proc scratch {name} {
    return [file join $::folder $name]
}

# read a file whole
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# the five run logs from -20 to 0 dBm output per tone
proc logs {} {
    lmap name {minus_20 minus_15 minus_10 minus_5 plus_0} {case drive_run_$name.log}
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias drive.tcl]
    set errors [scratch $name.stderr]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex $code 2]
    }
    set stderr [string trimright [slurp $errors] \n]
    set stderr [expr {$stderr eq "" ? {} : [split $stderr \n]}]
    return [list $status [expr {$output eq "" ? {} : [split $output \n]}] $stderr]
}

# draw both plots and return their SVG texts
proc draw {name steps logs {title "a test drive"}} {
    set power [scratch ${name}_power.svg]
    set imd3 [scratch ${name}_imd3.svg]
    lassign [command $name [list --title $title --power $power --imd3 $imd3 $steps {*}$logs]] \
        status lines errors
    if {$status != 0 || $errors ne {}} {
        error "plots of $steps exited $status: $errors"
    }
    return [list [slurp $power] [slurp $imd3]]
}

# one attribute of the element with an id
proc attribute {text id name} {
    if {![regexp "<\\w+ id=\"$id\"\[^>\]*\\s$name=\"(\[^\"\]*)\"" $text -> value]} {
        error "no $name on an element with id $id"
    }
    return $value
}

# the points of a polyline as a list of {x y}
proc polyline {text id} {
    lmap pair [attribute $text $id points] {split $pair ,}
}

# the grid lines of an axis as a list of {value coordinate}
# Axis is x or y, and unit the id's unit, such as dbm.
proc grid {text axis unit} {
    set lines {}
    foreach {-> sign value} [regexp -all -inline "id=\"grid-$axis-(minus-)?(\\d+)-$unit\"" $text] {
        set value [expr {$sign eq "" ? $value : -$value}]
        set place [attribute $text grid-$axis-[string map {- minus-} $value]-$unit \
            [expr {$axis eq "x" ? "x1" : "y1"}]]
        lappend lines [list $value $place]
    }
    return $lines
}

# the coordinate of a value, from the first and last grid lines of an axis
# The grid lines are written to 0.01 px, so it is good to about 0.02 px.
proc coordinate {text axis unit value} {
    set lines [grid $text $axis $unit]
    lassign [lindex $lines 0] low low_place
    lassign [lindex $lines end] high high_place
    return [expr {$low_place + ($value - $low) / double($high - $low) * ($high_place - $low_place)}]
}

# whether a polyline's points lie on values within 0.02 px
# Values are {drive level} pairs in the expected order.
proc on_curve {text id unit values} {
    set points [polyline $text $id]
    if {[llength $points] != [llength $values]} {
        return "[llength $points] points for [llength $values] values"
    }
    foreach point $points value $values {
        lassign $point x y
        lassign $value drive level
        if {abs($x - [coordinate $text x dbm $drive]) > 0.02
                || abs($y - [coordinate $text y $unit $level]) > 0.02} {
            return "point $x,$y is not at $drive dBm, $level"
        }
    }
    return 1
}

# whether the x of a polyline rises
proc rising {text id} {
    set xs [lmap point [polyline $text $id] {lindex $point 0}]
    expr {$xs eq [lsort -real -unique $xs]}
}

# the drives of the real run's steps, in rising order
set driver_drives {-32.5404 -12.5404 -9.54046 -6.54045 -5.52224 -5.43224 -5.37347 -5.28348 -3.54046}

# the curves read back
# The real run's steps rise from the reference and then fall back in
# fine steps, and the hand table falls from the coarse start and then
# rises, so each is sorted against a different run order.
test sorted-steps {the single-tone steps come out in rising drive whichever way the run went} -body {
    set result {}
    foreach {name expected} [list driver $driver_drives \
            down {-32.5404 -15.5404 -14.6404 -14.5504 -12.5404}] {
        set steps [::pointbias::drive::read_steps [case drive_steps_$name.txt]]
        set runs [::pointbias::drive::read_runs [logs]]
        set drives [lmap point [dict get [::pointbias::drive::curves $steps $runs] single_tone] {
            lindex $point 0
        }]
        progress "$name: run order [lmap step $steps {lindex $step 0}], drawn $drives"
        lappend result [expr {$drives eq $expected}]
    }
    set result
} -result {1 1}

# The logs are given rising, falling and shuffled, and each plot must be
# the same file.
test sorted-runs {the two-tone curves come out in rising drive whatever the order of the logs} -body {
    set rising [logs]
    set texts {}
    foreach {name logs} [list rising $rising falling [lreverse $rising] \
            shuffled [lmap index {4 0 3 1 2} {lindex $rising $index}]] {
        lappend texts [draw sorted_$name [case drive_steps_driver.txt] $logs]
    }
    lassign [lindex $texts 0] power imd3
    set result {}
    foreach id {single-tone two-tone product} {
        lappend result [rising $power $id]
    }
    lappend result [rising $imd3 imd3]
    progress "rising: two-tone points [polyline $power two-tone]"
    lappend result [on_curve $power two-tone dbm {
        {-32.5404 -20.0021} {-27.5404 -15.0108} {-22.5404 -10.0431} {-17.5404 -5.2104} {-12.5404 -0.9120}
    }]
    lappend result [on_curve $imd3 imd3 dbc {
        {-32.5404 -76.0312} {-27.5404 -66.0420} {-22.5404 -56.1125} {-17.5404 -45.8842} {-12.5404 -33.4001}
    }]
    lappend result [expr {[lindex $texts 1] eq [lindex $texts 0]}] [expr {[lindex $texts 2] eq [lindex $texts 0]}]
} -result {1 1 1 1 1 1 1 1}

test single-tone {the single-tone curve holds every step of the real run at its output power} -body {
    lassign [draw single [case drive_steps_driver.txt] [logs]] power
    on_curve $power single-tone dbm {
        {-32.5404 -20.0106} {-12.5404 -0.223673} {-9.54046 2.59577} {-6.54045 5.28889}
        {-5.52224 6.07346} {-5.43224 6.13452} {-5.37347 6.17471} {-5.28348 6.23609} {-3.54046 7.07676}
    }
} -result 1

# The reference step is at -32.5404 dBm drive and -20.0106 dBm out, a gain
# of 12.5298 dB. The line spans every drive, here -32.5404 to -3.54046 dBm.
test small-signal {the 1 dB per dB line passes through the reference step over every drive} -body {
    lassign [draw small [case drive_steps_driver.txt] [logs]] power
    set result [on_curve $power small-signal dbm {{-32.5404 -20.0106} {-3.54046 8.98934}}]
    lappend result [regexp {<polyline id="small-signal"[^>]*stroke-dasharray} $power]
} -result {1 1}

# The line spans the least and greatest drive of both inputs, so the ends
# are taken from the steps and the runs in both pairings, with the runs in
# both orders. The reference step gives a gain of 13 dB.
test small-signal-span {the 1 dB per dB line runs from the least to the greatest drive of steps and runs} -body {
    set result {}
    foreach {steps runs} {
        {{-30.0 -17.0} {-20.0 -7.5}} {{-25.0 -12.0 -70.0} {-10.0 2.0 -30.0}}
        {{-30.0 -17.0} {-20.0 -7.5}} {{-10.0 2.0 -30.0} {-25.0 -12.0 -70.0}}
        {{-30.0 -17.0} {-5.0 7.0}} {{-35.0 -22.0 -80.0} {-20.0 -7.0 -60.0}}
        {{-30.0 -17.0} {-5.0 7.0}} {{-20.0 -7.0 -60.0} {-35.0 -22.0 -80.0}}
    } {
        lappend result [dict get [::pointbias::drive::curves $steps $runs] small_signal]
    }
    set result
} -result {{{-30.0 -17.0} {-10.0 3.0}} {{-30.0 -17.0} {-10.0 3.0}} {{-35.0 -22.0} {-5.0 8.0}} {{-35.0 -22.0} {-5.0 8.0}}}

# The product per tone is pout_tone_dbm + imd3_measured_dbc, at -5 dBm
# -5.2104 - 45.8842 = -51.0946 dBm.
test product {the third-order product per tone is the tone power plus the measured IMD3} -body {
    set runs [::pointbias::drive::read_runs [list [case drive_run_minus_5.log] [case drive_run_minus_10.log]]]
    set curves [::pointbias::drive::curves [::pointbias::drive::read_steps [case drive_steps_driver.txt]] $runs]
    set product [dict get $curves product]
    lassign [draw product [case drive_steps_driver.txt] [logs]] power
    progress "product: $product"
    list [format %.4f [lindex $product 1 1]] [lindex $product 1 0] [on_curve $power product dbm {
        {-32.5404 -96.0333} {-27.5404 -81.0528} {-22.5404 -66.1556} {-17.5404 -51.0946} {-12.5404 -34.3121}
    }]
} -result {-51.0946 -17.5404 1}

test legend {each curve of the output power plot has a legend entry in its own colour} -body {
    lassign [draw legend [case drive_steps_driver.txt] [logs]] power
    set result {}
    foreach id {single-tone small-signal two-tone product} {
        regexp "<g id=\"legend-$id\">\\s*<line \[^>\]*stroke=\"(\[^\"\]*)\"\[^>\]*/>\[^<\]*(?:<circle\[^>\]*/>\\s*)?<text\[^>\]*>(\[^<\]*)</text>" \
            $power -> stroke label
        lappend result [expr {$stroke eq [attribute $power $id stroke]}] $label
    }
    set strokes [lmap id {single-tone small-signal two-tone product} {attribute $power $id stroke}]
    lappend result [llength [lsort -unique $strokes]]
} -result {1 {single tone} 1 {1 dB per dB at the small-signal gain} 1 {two tones, each} 1 {third-order product, each} 4}

# the limit
# The IMD3 axis always covers -36 dBc, so the limit is drawn even when
# every run lies far under it.
test limit {the dashed limit line lies at -36 dBc on the IMD3 axis} -body {
    set result {}
    foreach {name logs} [list driver [logs] \
            under [list [case drive_run_minus_20.log] [case drive_run_minus_15.log]]] {
        lassign [draw limit_$name [case drive_steps_driver.txt] $logs] -> imd3
        set y [attribute $imd3 limit y1]
        set expected [coordinate $imd3 y dbc -36.0]
        progress "limit $name: y $y, -36 dBc at [format %.3f $expected], grid [grid $imd3 y dbc]"
        lappend result [expr {abs($y - $expected) <= 0.02}] [expr {[attribute $imd3 limit y2] eq $y}] \
            [regexp {<line id="limit"[^>]*stroke-dasharray} $imd3] \
            [regexp {<text id="limit-label"[^>]*>specification limit -36 dBc</text>} $imd3]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# the marked point
# Outputs of -5.2104 and -4.6 dBm lie 0.2104 and 0.4 dB from -5 dBm, so the
# pick is checked with the nearest at the lower drive and then at the
# higher, each from the runs in both orders. Outputs of -5.25 and -4.75 dBm
# tie, and the lower drive is taken.
test nearest-order {the run nearest -5 dBm output is picked whether it has the lower or the higher drive} -body {
    set steps [::pointbias::drive::read_steps [case drive_steps_driver.txt]]
    set result {}
    foreach runs {
        {{-17.5 -5.2104 -45.9} {-16.9 -4.6 -44.7}}
        {{-17.5 -5.4 -46.3} {-16.9 -4.7896 -44.9}}
        {{-17.5 -5.25 -46.0} {-17.0 -4.75 -45.0}}
    } {
        foreach order [list $runs [lreverse $runs]] {
            lappend result [dict get [::pointbias::drive::curves $steps $order] nearest]
        }
    }
    set result
} -result {{-17.5 -5.2104 -45.9} {-17.5 -5.2104 -45.9} {-16.9 -4.7896 -44.9} {-16.9 -4.7896 -44.9} {-17.5 -5.25 -46.0} {-17.5 -5.25 -46.0}}

test nearest {the point nearest -5 dBm output is ringed and labelled} -body {
    lassign [draw nearest [case drive_steps_driver.txt] [logs]] -> imd3
    set x [attribute $imd3 nearest cx]
    set y [attribute $imd3 nearest cy]
    regexp {<text id="nearest-label"[^>]*>([^<]*)</text>} $imd3 -> label
    progress "nearest: ring at $x,$y, label '$label'"
    list [expr {abs($x - [coordinate $imd3 x dbm -17.5404]) <= 0.02}] \
        [expr {abs($y - [coordinate $imd3 y dbc -45.8842]) <= 0.02}] $label
} -result {1 1 {-45.88 dBc at -5.21 dBm output per tone}}

# the written files
test same {two runs on the same inputs write the same files} -body {
    lassign [draw same_first [case drive_steps_driver.txt] [logs]] power imd3
    lassign [draw same_second [case drive_steps_driver.txt] [logs]] power_again imd3_again
    list [expr {$power eq $power_again}] [expr {$imd3 eq $imd3_again}] [expr {$power ne $imd3}]
} -result {1 1 1}

test decimals {every coordinate is written with two decimals} -body {
    lassign [draw decimals [case drive_steps_driver.txt] [logs]] power imd3
    set result {}
    foreach text [list $power $imd3] {
        set values [regexp -all -inline {(?:points|x1|y1|x2|y2|cx|cy)="[^"]*"} $text]
        set bad [lsearch -all -inline -not -regexp $values {^\w+="(-?\d+\.\d\d|\d+)(,-?\d+\.\d\d)?( -?\d+\.\d\d,-?\d+\.\d\d)*"$}]
        lappend result [expr {[llength $values] > 50}] $bad
    }
    set result
} -result {1 {} 1 {}}

# A title with the characters that XML escapes must leave both files
# well-formed.
test well-formed {both files with an escaped title parse as XML} -body {
    set title {IMD3 & Pout < 0 dBm > "typical"}
    draw escaped [case drive_steps_driver.txt] [logs] $title
    set parse {import sys, xml.dom.minidom; d = xml.dom.minidom.parse(sys.argv[1]); print(d.getElementsByTagName("title")[0].firstChild.data)}
    set result {}
    foreach plot {power imd3} {
        lappend result [exec python3 -c $parse [scratch escaped_$plot.svg]]
    }
    progress "escaped: $result"
    set result
} -result {{output power against drive, IMD3 & Pout < 0 dBm > "typical"} {IMD3 against drive, IMD3 & Pout < 0 dBm > "typical"}}

# bad inputs
# Each gets one stderr line naming it, exit 1, and neither output nor its
# .new copy.
proc refused {name steps logs} {
    set power [scratch ${name}_power.svg]
    set imd3 [scratch ${name}_imd3.svg]
    file delete $power $power.new $imd3 $imd3.new
    lassign [command $name [list --title $name --power $power --imd3 $imd3 $steps {*}$logs]] \
        status lines errors
    set errors [string map [list [file join $::here cases]/ CASES/ $::folder/ {}] $errors]
    progress "$name: exit $status, $errors"
    list $status $lines [llength $errors] [file exists $power] [file exists $imd3] \
        [file exists $power.new] [file exists $imd3.new] [lindex $errors 0]
}

# a refusal of the steps file, with the five good logs
proc refused_steps {name} {
    refused steps_$name [case drive_steps_$name.txt] [logs]
}

# a refusal of one bad log among the good ones
proc refused_log {name} {
    refused log_$name [case drive_steps_driver.txt] [linsert [logs] 2 [case drive_run_$name.log]]
}

test steps-missing {a missing steps file is refused} -body {
    refused steps_missing [case drive_steps_absent.txt] [logs]
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_absent.txt: p1db steps file not found}}

test steps-empty {an empty steps file and one of blank lines are refused} -body {
    list [refused_steps empty] [refused_steps blank]
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_steps_empty.txt: the file is empty}} {1 {} 1 0 0 0 0 {error: CASES/drive_steps_blank.txt: the file is empty}}}

test steps-header {a steps file without its header is refused} -body {
    refused_steps header
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_header.txt line 1: expected the header 'steps', got 'step 1 level -20 drive_dbm -32.5404 pout_dbm -20.0106'}}

test steps-garbled {a garbled and an infinite output power are refused} -body {
    list [refused_steps garbled] [refused_steps infinite]
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_steps_garbled.txt line 3: pout_dbm is '-O.223673', not a number}} {1 {} 1 0 0 0 0 {error: CASES/drive_steps_infinite.txt line 3: pout_dbm is '1e999', not a finite number}}}

test steps-names {a step without its drive, output power or number is refused} -body {
    list [refused_steps no_drive] [refused_steps no_pout] [refused_steps no_step]
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_steps_no_drive.txt line 3: the step line has no drive_dbm}} {1 {} 1 0 0 0 0 {error: CASES/drive_steps_no_pout.txt line 4: the step line has no pout_dbm}} {1 {} 1 0 0 0 0 {error: CASES/drive_steps_no_step.txt line 3: the step line has no step}}}

test steps-pairs {a step line with an odd field or a name given twice is refused} -body {
    list [refused_steps odd] [refused_steps twice]
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_steps_odd.txt line 3: expected pairs of name and value, got 9 fields}} {1 {} 1 0 0 0 0 {error: CASES/drive_steps_twice.txt line 3: pout_dbm is on the line twice}}}

test steps-numbering {a step numbered out of order is refused} -body {
    refused_steps numbering
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_numbering.txt line 3: expected step 2, got step 3}}

test steps-one {a table of one step is refused} -body {
    refused_steps one
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_one.txt: expected at least two steps, got 1}}

test steps-two {a table of two steps is drawn} -body {
    lassign [draw two_steps [case drive_steps_two.txt] [logs]] power
    on_curve $power single-tone dbm {{-32.5404 -20.0106} {-12.5404 -0.223673}}
} -result 1

# The same drive written -12.5404 and -12.54040 is refused, and drives
# 0.0001 dB apart are drawn.
test steps-same-drive {two steps at the same drive are refused} -body {
    refused_steps same_drive
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_same_drive.txt line 5: step 4 has the drive of step 2, -12.54040 dBm}}

test steps-near-drive {two steps 0.0001 dB apart in drive are drawn} -body {
    lassign [draw near_steps [case drive_steps_near_drive.txt] [logs]] power
    llength [polyline $power single-tone]
} -result 4

# The greatest output is that of the small-signal line at the last step's
# drive, -9.54046 + 12.5298 = 2.99 dBm.
test steps-deep {an output power that needs an axis wider than 200 dB is refused} -body {
    refused_steps deep
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_steps_deep.txt and 5 two-tone run logs: the output powers span -300.0 to 3.0 dBm, wider than the 200 dB that the axis shows}}

test log-missing {a missing run log is refused} -body {
    refused log_missing [case drive_steps_driver.txt] [linsert [logs] 1 [case drive_run_absent.log]]
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_run_absent.log: log not found}}

test log-empty {an empty run log and one with no figures are refused} -body {
    list [refused_log empty] [refused_log no_figures]
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_run_empty.log: the run printed no 'name = value' line}} {1 {} 1 0 0 0 0 {error: CASES/drive_run_no_figures.log: the run printed no 'name = value' line}}}

test log-figures {a run log without each of its three figures is refused} -body {
    lmap name {no_drive no_pout no_imd3} {refused_log $name}
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_run_no_drive.log: the run printed no drive_dbm}} {1 {} 1 0 0 0 0 {error: CASES/drive_run_no_pout.log: the run printed no pout_tone_dbm}} {1 {} 1 0 0 0 0 {error: CASES/drive_run_no_imd3.log: the run printed no imd3_measured_dbc}}}

test log-garbled {a garbled, an infinite and a hexadecimal figure are refused} -body {
    lmap name {garbled infinite hex} {refused_log $name}
} -result {{1 {} 1 0 0 0 0 {error: CASES/drive_run_garbled.log line 22: value '-5.2l04' of pout_tone_dbm is not a number}} {1 {} 1 0 0 0 0 {error: CASES/drive_run_infinite.log line 21: value of imd3_measured_dbc is '-1e999', not a finite number}} {1 {} 1 0 0 0 0 {error: CASES/drive_run_hex.log line 13: value '-0x11' of drive_dbm is not a number}}}

test log-one {a single run log is refused} -body {
    refused log_one [case drive_steps_driver.txt] [list [case drive_run_minus_5.log]]
} -result {1 {} 1 0 0 0 0 {error: expected at least two two-tone run logs, got only CASES/drive_run_minus_5.log}}

# The drive of drive_run_minus_15.log, -27.5404 dBm, is written -27.54040
# in the second log, and -27.5403 is drawn beside it.
test log-same-drive {two runs at the same drive are refused} -body {
    refused_log same_drive
} -result {1 {} 1 0 0 0 0 {error: CASES/drive_run_same_drive.log: the run has the drive of CASES/drive_run_minus_15.log, -27.54040 dBm}}

test log-near-drive {two runs 0.0001 dB apart in drive are drawn} -body {
    lassign [draw near_runs [case drive_steps_driver.txt] [linsert [logs] 2 [case drive_run_near_drive.log]]] \
        power imd3
    list [llength [polyline $power two-tone]] [llength [polyline $imd3 imd3]]
} -result {6 6}

test bad-folder {an output in a missing folder is refused} -body {
    set imd3 [scratch folder_imd3.svg]
    set power [scratch absent/folder_power.svg]
    lassign [command folder [list --title folder --power $power --imd3 $imd3 \
        [case drive_steps_driver.txt] {*}[logs]]] status lines errors
    list $status $lines [string map [list $::folder/ {}] $errors] [file exists $power.new]
} -result {1 {} {{error: absent/folder_power.svg: cannot be written (no such file or directory)}} 0}

# a run folder in place of a log
# tests/cases/drive_run_folder holds drive_run_minus_5.log split as signoff
# splits a run, the deck's lines in run.log and the reader's in post.log.
test run-folder {a run folder reads its run.log and post.log together, as the one log does} -body {
    set folder_runs [::pointbias::drive::read_runs [list [case drive_run_folder] [case drive_run_minus_10.log]]]
    set log_runs [::pointbias::drive::read_runs [list [case drive_run_minus_5.log] [case drive_run_minus_10.log]]]
    progress "run folder: [lindex $folder_runs 0]"
    expr {$folder_runs eq $log_runs}
} -result 1

test bad-usage {a call without its title, an output or a log is refused} -body {
    set steps [case drive_steps_driver.txt]
    set log [case drive_run_minus_5.log]
    set power [scratch usage_power.svg]
    set imd3 [scratch usage_imd3.svg]
    set result {}
    foreach arguments [list {} [list --power $power --imd3 $imd3 $steps $log $log] \
            [list --title usage --imd3 $imd3 $steps $log $log] \
            [list --title usage --power $power --imd3 $imd3 $steps] \
            [list --title usage --power $power --imd3 $imd3 --title again $steps $log $log] \
            [list --title usage --power $power --imd3 $imd3 --other x $steps $log $log] \
            [list --title usage --power $power --imd3 $imd3 $steps -$log $log]] {
        lassign [command usage $arguments] status lines errors
        lappend result $status $lines $errors
    }
    foreach title [list "" "  " "two\nlines"] {
        lassign [command usage [list --title $title --power $power --imd3 $imd3 $steps $log $log]] \
            status lines errors
        lappend result $status $lines $errors
    }
    lassign [command usage [list --title usage --power $power --imd3 $power $steps $log $log]] \
        status lines errors
    lappend result $status $lines $errors [file exists $power] [file exists $imd3]
} -result [concat \
    [lrepeat 7 1 {} {{usage: tclsh drive.tcl --title TEXT --power POWER.svg --imd3 IMD3.svg P1DB_STEPS_FILE TWOTONE_LOG_OR_RUN_FOLDER...}}] \
    [list 1 {} {{error: the title is empty}} 1 {} {{error: the title is empty}}] \
    [list 1 {} {{error: the title holds a control character}}] \
    [list 1 {} {{error: --power and --imd3 name the same file}} 0 0]]

cleanupTests
