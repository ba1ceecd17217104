# Start-up measurement tests
#
# tests/cases/startup_cases.tcl writes the case folders tests/cases/startup_*.
# The measured cases sample every 20 ns and the garbled ones every 100 ns.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::startup

set folder [file join $root build test startup]
file mkdir $folder

# sample spacing of the measured cases, in ns
set spacing 20.0

proc case {name} {
    return [file join $::here cases startup_$name]
}

proc progress {message} {
    puts "startup: $message"
    flush stdout
}

# read and measure a case, and print its figures
proc measure {name} {
    set point [::pointbias::startup::read_point [file join [case $name] startup_point.txt]]
    set wave [::pointbias::startup::read_wave [file join [case $name] startup_wave.txt] \
        [dict get $point devices]]
    set result [::pointbias::startup::measure $point $wave]
    dict with result {}
    progress [format "%s: settle %.3f ns, overshoot %.4f %%, idd %.4f mA, ring %.4f %%, vce %s %.5f V" \
        $name $settle_ns $vb_overshoot_pct $idd_peak_ma $ring_pct $vce_instance $vce_max_v]
    return $result
}

# read and measure a bad case, and return its error code and message
proc failure {name} {
    if {![catch {measure $name} message options]} {
        return "no error"
    }
    progress "$name: $message"
    return [list [dict get $options -errorcode] $message]
}

# Peaks lie on samples, so their tolerance is the printed precision.
proc near {result key hand} {
    set value [dict get $result $key]
    if {abs($value - $hand) <= 1e-6} {
        return ok
    }
    return "$key is $value, hand value $hand"
}

# A signal settles at the first sample after its hand value.
proc settles {result key hand} {
    set value [dict get $result $key]
    if {$value >= $hand && $value <= $hand + $::spacing} {
        return ok
    }
    return "$key is $value, hand value $hand"
}

# pick values of a result, formatted as the report prints them
proc pick {result args} {
    set formats {*_ns %.3f *_pct %.4f vce_max_v %.5f *_time %g}
    lmap key $args {
        set value [dict get $result $key]
        foreach {pattern format} $formats {
            if {[string match $pattern $key] && $value ne ""} {
                set value [format $format $value]
                break
            }
        }
        set value
    }
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias startup.tcl]
    set errors [file join $::folder [string map {/ _} $name].stderr]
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
    set output [expr {$output eq "" ? {} : [split $output \n]}]
    return [list $status $output $stderr]
}

# the lines that the sign-off tool takes as figures
proc figure_lines {lines} {
    lsearch -all -inline -regexp $lines {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$}
}

test cases-current {the committed cases are what startup_cases.tcl writes} -body {
    set written [file join $folder cases]
    file delete -force $written
    file mkdir $written
    exec [info nameofexecutable] [file join $here cases startup_cases.tcl] $written
    set differ {}
    set names [lsort [glob -tails -directory $written startup_*/*]]
    foreach name $names {
        set texts {}
        foreach base [list $written [file join $here cases]] {
            set channel [open [file join $base $name]]
            lappend texts [read $channel]
            close $channel
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend differ $name
        }
    }
    progress "[llength $names] case files written, [llength $differ] differ"
    list [expr {$names eq [lsort [glob -tails -directory [file join $here cases] startup_*/*]]}] $differ
} -result {1 {}}

test read-point {the point file gives the ramp end, the operating point and the devices} -body {
    ::pointbias::startup::read_point [file join [case clean] startup_point.txt]
} -result {ramp_end 1e-6 vb 0.94843 core 0.0219284 devices {1 xcore.XQ2_p 2 xcore.XQ2_n}}

# the hand values
# VB rises as 1 - exp(-(t - 500 ns) / 200 ns) and enters the 1 % band at
# 500 + 200 ln 100 = 1421.03 ns. The core current rises as
# 1 - exp(-(t - 400 ns) / 100 ns) and enters it at 860.52 ns. At 1200 ns,
# where the ringing window opens, they are exp(-3.5) and exp(-8) of their
# steps from their operating points. The supply current peaks at 900 ns at
# 25 mA * 0.9 + 10 mA.
test clean {the clean exponential case gives the hand values} -body {
    set result [measure clean]
    list [settles $result vb_settle_ns [expr {500 + 200 * log(100)}]] \
        [settles $result core_settle_ns [expr {400 + 100 * log(100)}]] \
        [pick $result settle_ns vb_overshoot_pct vb_overshoot_time] [near $result idd_peak_ma 32.5] \
        [near $result vb_ring_pct [expr {100 * exp(-3.5)}]] \
        [near $result core_ring_pct [expr {100 * exp(-8)}]] [pick $result ring_pct vb_ring_time] \
        [pick $result vce_instance vce_max_v vce_time]
} -result {ok ok {1440.000 0.0000 {}} ok ok ok {3.0197 1.2e-06} {xcore.XQ2_p 1.25000 1e-06}}

# VB is a second-order step from 720 ns with a 200 ns period, whose n-th
# peak is 0.0102^(n/4) of the step at 720 + 100 n ns. The fourth, 1.02 % at
# 1120 ns, is the last sample outside the band, and the sample after it, at
# 1140 ns, is 0.83 %. The fifth, at 1220 ns, is the largest in the window.
# The supply current peaks at 700 ns at 25 mA * 0.7 + 12 mA.
test ring {the second-order case gives the hand overshoot, ringing and settling} -body {
    set result [measure ring]
    list [pick $result settle_ns vb_overshoot_time] \
        [near $result vb_overshoot_pct [expr {100 * 0.0102 ** 0.25}]] \
        [near $result vb_ring_pct [expr {100 * 0.0102 ** 1.25}]] [pick $result ring_pct vb_ring_time] \
        [near $result idd_peak_ma 29.5] [pick $result idd_peak_time]
} -result {{1140.000 8.2e-07} ok ok {0.3242 1.22e-06} ok 7e-07}

# just past the limits
# VB rises to 1.009 of its operating point as 1 - exp(-(t - 500 ns) / 100 ns)
# and enters the band at 500 + 100 ln(1.009 / 0.019) = 897.23 ns.
test vb-band {VB ending at 1.009 of its operating point settles, at 1.011 it never does} -body {
    list [settles [measure vb_inside] vb_settle_ns [expr {500 + 100 * log(1.009 / 0.019)}]] \
        [failure vb_past]
} -result {ok {{POINTBIAS STARTUP} {VB does not settle within 1 % of 0.94843 V by 3e-06 s}}}

# The third peak of VB, 20 ns after the window opens, is 1.1 or 0.9 % of the
# step. The second, about 5 %, comes 80 ns before it opens and is not counted.
test ring-band {a ring of 1.1 and 0.9 % of the step just after the window opens is measured} -body {
    set result {}
    foreach name {ring_past ring_inside} {
        lappend result {*}[pick [measure $name] ring_pct vb_ring_time]
    }
    set result
} -result {1.1000 1.22e-06 0.9000 1.22e-06}

test vce-ramp {a VCE peak 20 ns before the ramp end is not counted, 20 ns after it is} -body {
    concat [pick [measure vce_before] vce_instance vce_max_v vce_time] \
        [pick [measure vce_after] vce_instance vce_max_v vce_time]
} -result {xcore.XQ2_p 1.25000 1e-06 xcore.XQ2_n 1.60000 1.02e-06}

# the worst in both orders
test vce-order {the larger VCE peak is picked on the first and on the second device} -body {
    concat [pick [measure vce_first] vce_instance vce_max_v vce_time] \
        [pick [measure vce_second] vce_instance vce_max_v vce_time]
} -result {xcore.XQ2_p 1.45000 1.5e-06 xcore.XQ2_n 1.45000 2e-06}

test settle-order {the later settling time is picked from VB and from the core current} -body {
    list [pick [measure clean] vb_settle_ns core_settle_ns settle_ns] \
        [pick [measure core_later] vb_settle_ns core_settle_ns settle_ns]
} -result {{1440.000 880.000 1440.000} {880.000 1440.000 1440.000}}

test ring-order {the larger ringing is picked from VB and from the core current} -body {
    list [pick [measure clean] vb_ring_pct core_ring_pct ring_pct] \
        [pick [measure core_later] vb_ring_pct core_ring_pct ring_pct]
} -result {{3.0197 0.0335 3.0197} {0.0335 3.0197 3.0197}}

test columns {the wave columns are mapped by name, in any order after time} -body {
    expr {[measure reordered] eq [measure base]}
} -result 1

# the command
test command-clean {the command prints the report and five figure lines and exits 0} -body {
    lassign [command clean [list [case clean]]] status lines errors
    progress "command on startup_clean:\n[join $lines \n]"
    list $status $errors [llength $lines] [lindex $lines 8] [figure_lines $lines]
} -result {0 {} 14 {largest vce from the ramp end xcore.XQ2_p 1.25000 V at 1e-06 s} {{settle_ns = 1440.000} {vb_overshoot_pct = 0.0000} {idd_peak_ma = 32.5000} {ring_pct = 3.0197} {vce_max_v = 1.25000}}}

test command-usage {the command without a folder or with two prints its usage and exits 1} -body {
    list [command usage {}] [command usage_two [list [case clean] [case ring]]]
} -result {{1 {} {{usage: tclsh startup.tcl FOLDER}}} {1 {} {{usage: tclsh startup.tcl FOLDER}}}}

# missing and garbled inputs, each run through the command
set refused {
    absent {*startup_absent: run folder not found}
    clean/startup_point.txt {*startup_clean/startup_point.txt: not a folder}
    no_point {*startup_no_point/startup_point.txt: start-up point file not found}
    no_wave {*startup_no_wave/startup_wave.txt: start-up wave file not found}
    empty_point {*startup_empty_point/startup_point.txt: the file is empty}
    empty_wave {*startup_empty_wave/startup_wave.txt: the file is empty}
    unknown_line {*startup_point.txt line 3: expected a ramp_end, vb, core or npn line, got 'icore 0.0219284'}
    no_vb {*startup_point.txt: no vb line}
    twice_vb {*startup_point.txt line 6: vb is on line 2 already}
    garbled_point {*startup_point.txt line 3: core is '21.9m', not a number}
    short_npn {*startup_point.txt line 5: expected 'npn INDEX NAME', got 'npn 2'}
    zero_index {*startup_point.txt line 4: npn index '0' is not a whole number from 1}
    duplicate_index {*startup_point.txt line 6: npn index 2 is on line 5 already}
    duplicate_name {*startup_point.txt line 6: instance XCORE.xq2_p is on line 4 already}
    index_gap {*startup_point.txt: the npn indexes are 1, 3, not 1 to 2}
    no_npn {*startup_point.txt: no npn lines; the testbench must report at least one}
    equals_name {*startup_point.txt line 5: instance name 'vce_max_v=' holds '=', which the log would read as a figure}
    header_only {*startup_wave.txt: no samples after the header}
    no_header {*startup_wave.txt line 1: no header of vector names; the testbench must set wr_vecnames}
    wrong_name {*startup_wave.txt line 1: unknown column 'vbb'; the columns are time, vcc, vb, core, idd and one vce_K an npn}
    missing_name {*startup_wave.txt line 1: no column idd in the header}
    extra_vce {*startup_wave.txt line 1: column vce_3 has no npn of that index in the point file}
    missing_vce {*startup_wave.txt line 1: npn 2 xcore.XQ2_n has no column vce_2}
    complex {*startup_wave.txt line 1: column vb is in the header twice; every vector must be real}
    garbled_wave {*startup_wave.txt line 7: vb is 'nan', not a number}
    short_row {*startup_wave.txt line 12: expected 7 numbers, got 6}
    not_rising {*startup_wave.txt line 14: time 1.1e-06 s does not rise from 1.1e-06 s on line 13}
    late_start {*startup_wave.txt line 2: the first sample is at 1e-07 s, not at 0}
    zero_op {*startup_zero_op: the operating point of VB is 0 V, which leaves no band to settle in}
    short_run {*startup_short_run: the run ends at 1.1e-06 s, before the ringing window opens at 1.2e-06 s; the run is too short}
    no_step {*startup_no_step: VB starts at its operating point of 0.94843 V, so it has no step to ring against}
    vb_past {*startup_vb_past: VB does not settle within 1 % of 0.94843 V by 3e-06 s}
    core_past {*startup_core_past: the core current does not settle within 1 % of 0.0219284 A by 3e-06 s}
}
foreach {name message} $refused {
    test refused-$name "startup_$name is refused with one line and exit 1" -body {
        lassign [command $name [list [case $name]]] status lines errors
        progress "$name: [join $errors]"
        list $status $lines [figure_lines $lines] [llength $errors] \
            [string match "error: $message" [lindex $errors 0]]
    } -result {1 {} {} 1 1}
}

test refused-every {every case folder is measured or refused by a test} -body {
    set measured {clean core_later ring base reordered vb_inside ring_past ring_inside
        vce_before vce_after vce_first vce_second}
    set names [lmap path [glob -directory [file join $here cases] -type d startup_*] {
        string range [file tail $path] 8 end
    }]
    lmap name [lsort $names] {
        if {$name in $measured || [dict exists $refused $name]} continue
        set name
    }
} -result {}

cleanupTests
