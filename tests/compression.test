# Output compression tests
#
# compression_driver_devices.txt and compression_driver_steps.txt are the
# files of one p1db bench run of the whole driver at typical. The other
# inputs tests/cases/compression_*.txt were written for these tests, with
# the driver's 15 devices and a small-signal gain of 12 dB. The cubic
# stand-in tests/cases/p1db_standin.spice runs through bench/p1db.sp in
# ngspice.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::compression

set folder [file join $root build test compression]
file mkdir $folder

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "compression: $message"
    flush stdout
}

# read a file whole
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# write a file whole
proc spill {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias compression.tcl]
    set errors [file join $::folder $name.stderr]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex $code 2]
    }
    set channel [open $errors]
    set stderr [read -nonewline $channel]
    close $channel
    set stderr [expr {$stderr eq "" ? {} : [split $stderr \n]}]
    return [list $status [expr {$output eq "" ? {} : [split $output \n]}] $stderr]
}

# the lines that the sign-off tool takes as figures
proc figure_lines {lines} {
    lsearch -all -inline -regexp $lines {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$}
}

# show the run folders as RUN in lines
proc masked {lines} {
    string map [list [file join $::folder cases]/ RUN/] $lines
}

# the instance that the peak table marks as the greatest
proc greatest {lines} {
    set marked {}
    foreach line $lines {
        if {[regexp {^\s*[0-9]+\s+(\S+)\s.*\sgreatest$} $line -> instance]} {
            lappend marked $instance
        }
    }
    return $marked
}

# fill a run folder from case files, leaving out a file named ""
proc fill {name steps {devices compression_driver_devices.txt}} {
    set run [file join $::folder cases $name]
    file delete -force $run
    file mkdir $run
    foreach {file target} [list $devices p1db_devices.txt $steps p1db_steps.txt] {
        if {$file ne ""} {
            file copy [case $file] [file join $run $target]
        }
    }
    return $run
}

# run the command on a folder and keep its status, figure lines, stderr
# and the instance marked greatest
proc run {name run} {
    lassign [command $name [list $run]] status lines errors
    progress "$name: exit $status, [join [concat [figure_lines $lines] [masked $errors]] {, }]"
    return [list $status [figure_lines $lines] [masked $errors] [greatest $lines]]
}

# run the command on a case
proc run_case {name {devices compression_driver_devices.txt}} {
    run $name [fill $name compression_${name}_steps.txt $devices]
}

# the figure lines of a passing run
proc figures {op1db idd vce drive gain} {
    list "op1db_dbm = $op1db" "idd_ma = $idd" "vce_peak_v = $vce" "drive_1db_dbm = $drive" \
        "gain_small_db = $gain"
}

# the driver's run
# Step 1 gives the small-signal gain -20.0106 + 32.5404 = 12.5298 dB.
# Steps 8 and 9 straddle the point at 12.5298 - (6.17471 + 5.37347) =
# 0.98162 dB and 12.5298 - (6.23609 + 5.28348) = 1.01023 dB, 0.08999 dB
# of drive apart, so the point lies 0.01838 / 0.02861 = 0.64243 of the way.
# By hand op1db = 6.17471 + 0.64243 * 0.06138 = 6.21414 dBm, idd = 21.8253 +
# 0.64243 * 0.1084 = 21.89494 mA, drive = -5.37347 + 0.64243 * 0.08999 =
# -5.31566 dBm, and the greatest peak is npn 9's, 1.16711 + 0.64243 *
# 0.00194 = 1.16836 V.
test driver {the driver's run gives its figures at the interpolated point} -body {
    lassign [command driver [list [fill driver compression_driver_steps.txt]]] status lines errors
    progress "driver: exit $status, [join [figure_lines $lines] {, }]"
    foreach line $lines {
        puts "  $line"
    }

    # Only the figure lines may hold ' = ', since the sign-off tool takes
    # every such line as a figure.
    list $status [figure_lines $lines] [llength [lsearch -all $lines {* = *}]] [greatest $lines] $errors
} -result [list 0 [figures 6.2141 21.8949 1.1684 -5.3157 12.5298] 5 xbias.XQreplica_cascode {}]

# the point nearer the lower step
# Steps 6 and 7 are compressed by 0.99 and 1.03 dB at -5.10 and -5.01 dBm of
# drive, so the point lies a quarter of the way: drive -5.0775 dBm, pout
# 5.91 + 0.25 * 0.05 = 5.9225 dBm, idd 21.0 + 0.25 * 0.4 = 21.1 mA and
# vce_1 1.10 + 0.25 * 0.04 = 1.11 V.
test lower {a point nearer the lower step matches the hand interpolation} -body {
    run_case lower
} -result [list 0 [figures 5.9225 21.1000 1.1100 -5.0775 12.0000] {} xcore.XQ2_p]

# the point nearer the upper step
# Compressed by 0.97 and 1.01 dB at the same drives, the point lies three
# quarters of the way: drive -5.0325 dBm, pout 5.93 + 0.75 * 0.05 = 5.9675
# dBm, idd 21.0 + 0.75 * 0.4 = 21.3 mA and vce_1 1.10 + 0.75 * 0.04 = 1.13 V.
test upper {a point nearer the upper step matches the hand interpolation} -body {
    run_case upper
} -result [list 0 [figures 5.9675 21.3000 1.1300 -5.0325 12.0000] {} xcore.XQ2_p]

# a downward coarse search
# The first coarse step at -12 dBm is compressed by 1.5 dB, the next at -15
# dBm by 0.8 dB, and the fine steps at -13.55 and -13.46 dBm by 0.99 and
# 1.03 dB. A quarter of the way gives drive -13.5275 dBm and pout -2.54 +
# 0.25 * 0.05 = -2.5275 dBm.
test falling {steps that go down in drive and back up give the hand interpolation} -body {
    run_case falling
} -result [list 0 [figures -2.5275 20.1000 1.1100 -13.5275 12.0000] {} xcore.XQ2_p]

# The steps across the point are 0.1 dB of drive apart, the most allowed.
# A quarter of the way from -5.10 to -5.00 dBm gives -5.075 dBm and pout
# 5.91 + 0.25 * 0.06 = 5.925 dBm.
test gap-limit {steps exactly 0.1 dB apart across the point are taken} -body {
    run_case edge
} -result [list 0 [figures 5.9250 21.1000 1.1100 -5.0750 12.0000] {} xcore.XQ2_p]

# unequal peaks in both orders
# In the first case npn 1 reaches 1.13 V and npn 15 1.11 V at the point,
# and in the second they are swapped.
test greatest-first {the greatest peak on the first device is reported and marked} -body {
    run_case first
} -result [list 0 [figures 5.9225 21.1000 1.1300 -5.0775 12.0000] {} xcore.XQ2_p]

test greatest-last {the greatest peak on the last device is reported and marked} -body {
    run_case last
} -result [list 0 [figures 5.9225 21.1000 1.1300 -5.0775 12.0000] {} xbias.XQvcas_follower]

# npn 9 peaks at 1.5000 and 1.5004 V at the two steps, so 1.5001 V at the
# point, just past the 1.5 V row, and the figure must not round it away.
test vce-past-limit {a device at 1.5001 V is reported as 1.5001} -body {
    run_case limit
} -result [list 0 [figures 5.9225 21.1000 1.5001 -5.0775 12.0000] {} xbias.XQreplica_cascode]

# settling
# Steps 6 and 7 straddle the point. Step 5, a coarse step, is only printed.
test settled-pout {a straddling step 0.009 dB from its settling window is taken} -body {
    run_case settled_pout
} -result [list 0 [figures 5.9225 21.1000 1.1100 -5.0775 12.0000] {} xcore.XQ2_p]

test loose-coarse {a coarse step 0.05 dB and 0.05 mA from its settling window is printed, not judged} -body {
    lassign [command loose [list [fill loose compression_loose_steps.txt]]] status lines errors
    set row [lsearch -inline -regexp $lines {^\s+5\s}]
    progress "loose: exit $status, step 5 printed as '[string trim $row]'"
    list $status [figure_lines $lines] [lrange [regexp -all -inline {\S+} $row] end-1 end] $errors
} -result [list 0 [figures 5.9225 21.1000 1.1100 -5.0775 12.0000] {0.0500 0.0500} {}]

foreach {name message} {
    unsettled_pout {error: RUN/unsettled_pout/p1db_steps.txt line 8: step 7 (above the 1 dB point) has not settled: pout_dbm 5.96 against settling_pout_dbm 5.949, 0.0110 dB apart, more than 0.01 dB}
    unsettled_idd {error: RUN/unsettled_idd/p1db_steps.txt line 7: step 6 (below the 1 dB point) has not settled: idd_ma 21 against settling_idd_ma 20.989, 0.0110 mA apart, more than 0.01 mA}
    unsettled_reference {error: RUN/unsettled_reference/p1db_steps.txt line 2: step 1 (the reference) has not settled: pout_dbm -20 against settling_pout_dbm -20.011, 0.0110 dB apart, more than 0.01 dB}
} {
    test $name "the command refuses compression_${name}_steps.txt" -body {
        run_case $name
    } -result [list 1 {} [list $message] {}]
}

# missing and garbled inputs
# Each bad case is refused with one stderr line that names it, and no
# figure line. The order case holds the lines of steps 6 and 7 swapped.
foreach {name message} {
    order {error: RUN/order/p1db_steps.txt line 7: step '7' where step 6 was expected; the steps must be numbered 1, 2, 3 in order}
    no_vce3 {error: RUN/no_vce3/p1db_steps.txt line 5: no vce_3, the peak of npn 3 xcore.XQ1_p2}
    vce16 {error: RUN/vce16/p1db_steps.txt line 3: vce_16 has no npn 16 in the devices file, which lists 15}
    garbled {error: RUN/garbled/p1db_steps.txt line 7: idd_ma is '2l.0', not a number}
    empty {error: RUN/empty/p1db_steps.txt: the file is empty}
    uncompressed {error: RUN/uncompressed/p1db_steps.txt: the sweep never reaches 1 dB of compression, the most is 0.950 dB at -3.000 dBm of drive}
    wide {error: RUN/wide/p1db_steps.txt: the steps across 1 dB of compression, at -5.100 and -4.980 dBm of drive, are 0.120 dB apart, more than 0.1 dB}
} {
    test bad-$name "the command refuses compression_${name}_steps.txt" -body {
        run_case $name
    } -result [list 1 {} [list $message] {}]
}

test bad-duplicate {the command refuses a devices file with an instance twice} -body {
    run duplicate [fill duplicate compression_lower_steps.txt compression_duplicate_devices.txt]
} -result {1 {} {{error: RUN/duplicate/p1db_devices.txt line 4: instance xcore.XQ2_p is on line 1 already}} {}}

test bad-misnumbered {the command refuses a devices file whose third line is npn 4} -body {
    run misnumbered [fill misnumbered compression_lower_steps.txt compression_misnumbered_devices.txt]
} -result {1 {} {{error: RUN/misnumbered/p1db_devices.txt line 3: npn index '4' where 3 was expected; the devices must be numbered 1, 2, 3 in order}} {}}

test bad-no-devices {the command refuses a folder without the devices file} -body {
    run no_devices [fill no_devices compression_lower_steps.txt ""]
} -result {1 {} {{error: RUN/no_devices/p1db_devices.txt: p1db devices file not found}} {}}

test bad-no-steps {the command refuses a folder without the steps file} -body {
    run no_steps [fill no_steps ""]
} -result {1 {} {{error: RUN/no_steps/p1db_steps.txt: p1db steps file not found}} {}}

test bad-no-folder {the command refuses a folder that does not exist} -body {
    set run [file join $folder cases absent]
    file delete -force $run
    run absent $run
} -result {1 {} {{error: RUN/absent: run folder not found}} {}}

test bad-usage {the command without one folder prints its usage and exits 1} -body {
    set usage {usage: tclsh compression.tcl FOLDER}
    set wrong {}
    foreach arguments [list {} [list $folder $folder] [list -folder]] {
        set outcome [command usage $arguments]
        if {$outcome ne [list 1 {} [list $usage]]} {
            lappend wrong $arguments $outcome
        }
    }
    set wrong
} -result {}

# the cubic stand-in by hand
#
# The open output's fundamental at an input amplitude A is g(A) A with
# g(A) = a1 - 3/4 a3 A^2. The specification puts the point at
# g(A1) = 10^(-1/20) a1, so A1 = sqrt(4 (1 - 10^(-1/20)) a1 / (3 a3)). The
# bench takes its compression against the reference step instead, and the
# cubic already compresses that step: its level of -20 dBm at the ac gain
# of a1 / 2 from the source voltage to the load gives Aref = 2 sqrt(0.2 *
# 10^-2) / a1, and g(Aref) lies 0.0034 dB under a1 for the upward stand-in
# and 0.0265 dB for the downward one. The hand value therefore solves
# g(A1) = 10^(-1/20) g(Aref). Left out, it would put the downward
# stand-in's hand op1db 0.08 dB under the bench's figure and its hand idd
# 0.15 mA under, both past the 0.02 of the check. The load
# takes half the open output, so op1db = 10 log10((g(A1) A1 / 2)^2 / 0.2)
# dBm, and idd = i0 + k A1^2 / 2. The VCE of npn 1 is OUTP less 1.0 V, and
# OUTP is 2.2 V plus a quarter of the open output, which peaks at a1 A1 -
# a3 A1^3 while a1 > 3 a3 A1^2.
proc hand {a1 a3 i0 k} {
    set ratio [expr {10 ** (-1 / 20.0)}]
    set reference [expr {2.0 * sqrt(0.2 * 10 ** (-20 / 10.0)) / $a1}]
    set gain [expr {$a1 - 0.75 * $a3 * $reference ** 2}]
    set result [dict create reference_db [expr {20.0 * log10($a1 / $gain)}]]
    foreach {name amplitude} [list spec [expr {sqrt(4.0 * (1.0 - $ratio) * $a1 / (3.0 * $a3))}] \
            bench [expr {sqrt(($a1 - $ratio * $gain) / (0.75 * $a3))}]] {
        set fundamental [expr {($a1 - 0.75 * $a3 * $amplitude ** 2) * $amplitude}]
        dict set result $name [dict create amplitude $amplitude \
            op1db_dbm [expr {10.0 * log10(($fundamental / 2.0) ** 2 / 0.2)}] \
            idd_ma [expr {1e3 * ($i0 + $k * $amplitude ** 2 / 2.0)}] \
            vce_peak_v [expr {1.2 + ($a1 * $amplitude - $a3 * $amplitude ** 3) / 4.0}]]
    }
    return $result
}

# run the p1db bench on the stand-in in a folder with no .spiceinit
proc simulate {name parameters} {
    set bench [file join $::root bench p1db.sp]
    set text [slurp $bench]
    foreach pattern {{^xdut vcc 0 inp inn outp outn ibias driver$} {^\.control$} {^\.endc$}} {
        if {[regexp -all -line $pattern $text] != 1} {
            error "$bench: expected one line matching $pattern"
        }
    }

    # add the supply, the cubic and the stand-in after the title
    set lines [split $text \n]
    set deck [join [list [lindex $lines 0] {.param vdd = 2.5} ".param $parameters" \
        {.include driver.spice} {*}[lrange $lines 1 end]] \n]
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run
    spill [file join $run deck.cir] $deck
    file copy [case p1db_standin.spice] [file join $run driver.spice]

    # run one thread
    set begin [clock milliseconds]
    set status [catch {exec env OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec "$2" -b deck.cir > ngspice.log 2> ngspice.err} \
        sh $run [::pointbias::spice::program ngspice]} message]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set errors [::pointbias::spice::log_errors $run]
    if {$status != 0 || [llength $errors] > 0} {
        error "$name: ngspice failed in $run: [join [concat [list $message] $errors] {; }]"
    }
    set printed [::pointbias::spice::figures [file join $run ngspice.log]]
    progress [format "%s: ngspice ran %s steps in %.2f s, gain_ac_db = %s" \
        $name [dict get $printed steps] $seconds [dict get $printed gain_ac_db]]
    return $run
}

# run the stand-in and compare the command's figures with the hand values
proc standin {name a1 a3 i0 k} {
    set run [simulate $name "a1 = $a1 a3 = $a3 i0 = $i0 k = $k"]
    lassign [command $name [list $run]] status lines errors
    set figures [dict create]
    foreach line [figure_lines $lines] {
        regexp {^(\S+) = (\S+)$} $line -> figure value
        dict set figures $figure $value
    }
    set hand [hand $a1 $a3 [::pointbias::spice::value $i0] $k]
    set bench [dict get $hand bench]
    progress [format "%s: the reference step is compressed by %.4f dB, hand A1 %.6f V, the specification's %.6f V" \
        $name [dict get $hand reference_db] [dict get $bench amplitude] [dict get $hand spec amplitude]]

    # find the way of the coarse steps from the start at 0 dBm
    set path [file join $run p1db_steps.txt]
    set steps [::pointbias::compression::read_steps $path \
        [::pointbias::compression::read_devices [file join $run p1db_devices.txt]]]
    set levels [lmap step $steps {dict get $step level}]
    set way [expr {[lindex $levels 2] > [lindex $levels 1] ? "up" : "down"}]
    progress "$name: levels [join $levels {, }] dBm"

    # compare each figure
    set outcome [list $status $errors [greatest $lines] $way]
    foreach {figure tolerance unit} {op1db_dbm 0.02 dB idd_ma 0.02 mA vce_peak_v 0.001 V} {
        set value [dict get $figures $figure]
        set difference [expr {$value - [dict get $bench $figure]}]
        progress [format "%s: %s %s against %.5f by hand, %+.5f off, %.5f with the specification's A1" \
            $name $figure $value [dict get $bench $figure] $difference [dict get $hand spec $figure]]
        lappend outcome [expr {abs($difference) <= $tolerance}]
    }
    return $outcome
}

# The up stand-in reaches 1 dB at a level near 4.5 dBm, so the coarse steps
# go up from 0 dBm. The down one reaches it near -4.4 dBm, so the first
# coarse step is compressed and they go down. The VCE tolerance of 1 mV
# allows for the bench's linearize, which interpolates between time points
# that need not lie on its grid. At 64 points a period it can read a peak
# up to 1 - cos(pi / 64), 0.12 % of the swing, low.
test standin-up {the bench's steps upward on a cubic give the hand op1db, idd and VCE peak} -body {
    standin standin_up 8 33 20m 0.35
} -result {0 {} xcore.XQ2_p up 1 1 1}

test standin-down {the bench's steps downward on a cubic give the hand op1db, idd and VCE peak} -body {
    standin standin_down 8 260 20m 2.7
} -result {0 {} xcore.XQ2_p down 1 1 1}

cleanupTests
