# Loop-gain crossing tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::loop

# The loop_*.txt cases hold no comments. tests/cases/loop_cases.tcl writes
# them and is their record.
source [file join $here cases loop_cases.tcl]

set folder [file join $root build test loop]
file mkdir $folder
set degrees [expr {180.0 / acos(-1.0)}]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "loop: $message"
    flush stdout
}

# read and measure a case, and print its figures
proc measure {name} {
    set result [::pointbias::loop::measure [::pointbias::loop::read_gain [case $name.txt]]]
    set figures [expr {[figures $result] eq {} ? "no figures" : [figures $result]}]
    progress "$name: $figures, [llength [dict get $result problems]] problems"
    return $result
}

# the figures that were measured, at their printed decimals
proc figures {result} {
    set figures {}
    foreach {name form} {pm_deg %.3f gm_db %.3f ugf_mhz %.4f} {
        if {[dict exists $result $name]} {
            lappend figures $name [format $form [dict get $result $name]]
        }
    }
    return $figures
}

# one column of the crossings of a kind, at 3 decimals
proc column {result kind name} {
    lmap crossing [dict get $result $kind] {format %.3f [dict get $crossing $name]}
}

# check a value against a target within a tolerance
proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias loop.tcl]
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
    return [list $status [split $output \n] $stderr]
}

# the lines that the sign-off tool takes as figures
proc figure_lines {lines} {
    lsearch -all -inline -regexp $lines {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$}
}

# show the cases folder as CASES in lines
proc masked {lines} {
    string map [list [file join $::here cases]/ CASES/] $lines
}

# run the command on a case and keep its status, figure lines and stderr
proc run {name} {
    lassign [command $name [list [case $name.txt]]] status lines errors
    return [list $status [figure_lines $lines] [masked $errors]]
}

# run the command on a case and keep its status, figure lines, note and stderr
proc noted {name} {
    lassign [command $name [list [case $name.txt]]] status lines errors
    set notes [lsearch -all -inline -glob $lines "no phase crossing:*"]
    return [list $status [figure_lines $lines] $notes [masked $errors]]
}

# the phase in degrees and magnitude in dB of A0 (1 + j f/z)... / (1 + j f/p)...
proc closed_form {gain frequency zeros poles} {
    set phase 0.0
    set magnitude $gain
    foreach zero $zeros {
        set phase [expr {$phase + atan($frequency / $zero) * $::degrees}]
        set magnitude [expr {$magnitude * hypot(1.0, $frequency / $zero)}]
    }
    foreach pole $poles {
        set phase [expr {$phase - atan($frequency / $pole) * $::degrees}]
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
    }
    return [list $phase [expr {20.0 * log10($magnitude)}]]
}

# the least 180 + phase of the closed form between two frequencies
#
# A golden-section search in log10(frequency) returns {frequency margin}.
proc least_margin {zeros poles low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {log10($low)}]
    set high [expr {log10($high)}]
    for {set step 0} {$step < 100} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        set left_phase [lindex [closed_form 1.0 [expr {10.0 ** $left}] $zeros $poles] 0]
        set right_phase [lindex [closed_form 1.0 [expr {10.0 ** $right}] $zeros $poles] 0]
        if {$left_phase < $right_phase} {set high $right} else {set low $left}
    }
    set frequency [expr {10.0 ** (($low + $high) / 2.0)}]
    return [list $frequency [expr {180.0 + [lindex [closed_form 1.0 $frequency $zeros $poles] 0]}]]
}

test cases-current {the generator writes the committed cases byte for byte} -body {
    set written [file join $folder cases]
    file delete -force $written
    file mkdir $written
    exec [info nameofexecutable] [case loop_cases.tcl] $written
    set changed {}
    foreach name [dict keys [::loop_cases::cases]] {
        set texts {}
        foreach path [list [case $name] [file join $written $name]] {
            set channel [open $path rb]
            lappend texts [read $channel]
            close $channel
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend changed $name
        }
    }
    set changed
} -result {}

test read-sweep {the reader keeps each row of the sweep from 1 kHz to 20 GHz} -body {
    set points [::pointbias::loop::read_gain [case loop_two_pole.txt]]
    list [llength $points] [lindex $points 0] [format %.6g [lindex $points end 0]]
} -result {366 {1000.0 990.098019703 -99.0198019703} 1.99526e+10}

# the two-pole loop by hand
# |T| = 1 is a quadratic in fu^2. The phase of two poles falls at every
# frequency and stays above -180 degrees, so it comes nearest -180 at the
# last row, where gm_db is 20 log10(|1 + j f/p1| |1 + j f/p2| / a0).
test two-pole {the two-pole loop has the hand margins and frequency and no phase crossing} -body {
    set result [measure loop_two_pole]
    lassign {1000.0 10e3 100e6} a0 p1 p2
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set fu [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * (1.0 - $a0 ** 2))) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($fu / $p1) + atan($fu / $p2)) * $degrees}]
    set last [lindex [::pointbias::loop::read_gain [case loop_two_pole.txt]] end 0]
    set gm [expr {20.0 * log10(hypot(1.0, $last / $p1) * hypot(1.0, $last / $p2) / $a0)}]
    set phase [expr {-(atan($last / $p1) + atan($last / $p2)) * $degrees}]
    progress [format "two-pole by hand: fu %.6g Hz, pm %.4f degrees, gm %.4f dB and %.4f degrees at %.6g Hz" \
        $fu $pm $gm $phase $last]
    set nearest [dict get $result nearest]
    list [near [dict get $result pm_deg] $pm 0.1] \
        [near [dict get $result ugf_mhz] [expr {$fu / 1e6}] [expr {0.005 * $fu / 1e6}]] \
        [near [dict get $result gm_db] $gm 0.001] \
        [near [dict get $nearest frequency_hz] $last [expr {1e-9 * $last}]] \
        [near [dict get $nearest phase_deg] $phase 0.001] \
        [dict get $result phase_crossings] [dict get $result problems]
} -result {1 1 1 1 1 {} {}}

test two-pole-command {the command prints the three figures, names the row of gm_db and exits 0} -body {
    noted loop_two_pole
} -result {0 {{pm_deg = 84.374} {gm_db = 112.000} {ugf_mhz = 9.9508}} {{no phase crossing: gm_db is the attenuation where the phase comes nearest -180 degrees, -179.713 degrees at 1.995262e+10 Hz}} {}}

# the three-pole loop by bisection
# The phase sum of the three poles reaches 180 degrees once, between the
# second and the third pole.
test three-pole {the three-pole loop has the gain margin and -180 crossing of a bisection} -body {
    set result [measure loop_three_pole]
    set poles {10e3 100e6 1e9}
    lassign {100e6 1e9} low high
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set phase 0.0
        foreach pole $poles {
            set phase [expr {$phase + atan($middle / $pole) * $degrees}]
        }
        if {$phase < 180.0} {set low $middle} else {set high $middle}
    }
    set gm [expr {-20.0 * log10(1000.0)}]
    foreach pole $poles {
        set gm [expr {$gm + 10.0 * log10(1.0 + ($middle / $pole) ** 2)}]
    }
    set crossing [lindex [dict get $result phase_crossings] 0]
    progress [format "three-pole by bisection: -180 degrees at %.6g Hz, gm %.4f dB" $middle $gm]
    list [llength [dict get $result phase_crossings]] [near [dict get $result gm_db] $gm 0.1] \
        [near [dict get $crossing frequency_hz] $middle [expr {0.005 * $middle}]] \
        [dict get $result problems]
} -result {1 1 1 {}}

test three-pole-command {the command prints the three figures and exits 0} -body {
    run loop_three_pole
} -result {0 {{pm_deg = 83.804} {gm_db = 40.829} {ugf_mhz = 9.9503}} {}}

# no gain crossing
test below {a loop below 0 dB over the sweep has no pm_deg or ugf_mhz and exits 1} -body {
    run loop_below
} -result {1 {{gm_db = 106.849}} {{error: CASES/loop_below.txt: the loop gain never crosses 0 dB from 1000 to 1.99526e+10 Hz}}}

test above {a loop above 0 dB over the sweep has no pm_deg or ugf_mhz and a negative gm_db} -body {
    run loop_above
} -result {1 {{gm_db = -121.937}} {{error: CASES/loop_above.txt: the loop gain never crosses 0 dB from 1000 to 1.99526e+10 Hz}}}

# the least margin in both orders
# The gain ends 20 dB above 0 at 100 MHz, the one row above the highest
# gain crossing, so gm_db is -20 dB there.
test gain-worse-first {the worse of two gain crossings, the first, sets pm_deg} -body {
    set result [measure loop_gain_worse_first]
    list [column $result gain_crossings margin_deg] [figures $result]
} -result {{30.000 50.000} {pm_deg 30.000 gm_db -20.000 ugf_mhz 10.0000}}

test gain-worse-second {the worse of two gain crossings, the second, sets pm_deg} -body {
    set result [measure loop_gain_worse_second]
    list [column $result gain_crossings margin_deg] [figures $result]
} -result {{50.000 30.000} {pm_deg 30.000 gm_db -20.000 ugf_mhz 10.0000}}

test phase-worse-first {the worse of the -180 and -540 crossings, the first, sets gm_db} -body {
    set result [measure loop_phase_worse_first]
    list [column $result phase_crossings phase_deg] [column $result phase_crossings margin_db] \
        [figures $result]
} -result {{-180.000 -540.000} {3.000 10.000} {gm_db 3.000}}

test phase-worse-second {the worse of the -180 and -540 crossings, the second, sets gm_db} -body {
    set result [measure loop_phase_worse_second]
    list [column $result phase_crossings phase_deg] [column $result phase_crossings margin_db] \
        [figures $result]
} -result {{-180.000 -540.000} {10.000 3.000} {gm_db 3.000}}

# the deeper of two dips in both orders
# A one-pole loop at 10 kHz with lag-lead pairs of ratio 8 and 4 has two
# dips, near 30 MHz and 3 GHz, above its gain crossing. A search of the
# closed form finds the least margin of each, and gm_db is -20 log10 |T|
# at the row that the measurement picks.
foreach {name deep shallow} {first 30e6 3e9 second 3e9 30e6} {
    test dip-deeper-$name "the deeper of two dips, the $name, sets gm_db" -body {
        set zeros [list [expr {$deep * 8.0}] [expr {$shallow * 4.0}]]
        set poles [list 10e3 [expr {$deep / 8.0}] [expr {$shallow / 4.0}]]
        set dips [lmap centre [list $deep $shallow] {
            least_margin $zeros $poles [expr {$centre / 3.0}] [expr {$centre * 3.0}]
        }]
        lassign $dips deeper shallower
        set result [measure loop_dip_deeper_$name]
        set nearest [dict get $result nearest]
        set picked [dict get $nearest frequency_hz]
        set gm [expr {-[lindex [closed_form 100.0 $picked $zeros $poles] 1]}]
        progress [format "dip-deeper-$name by search: %.3f degrees at %.4g Hz, %.3f degrees at %.4g Hz, gm %.4f dB" \
            [lindex $deeper 1] [lindex $deeper 0] [lindex $shallower 1] [lindex $shallower 0] $gm]
        list [expr {[lindex $deeper 1] < [lindex $shallower 1] - 5.0}] \
            [near [expr {log10($picked)}] [expr {log10([lindex $deeper 0])}] 0.02] \
            [near [dict get $nearest margin_deg] [lindex $deeper 1] 0.05] \
            [near [dict get $result gm_db] $gm 0.001] \
            [lindex [noted loop_dip_deeper_$name] 0]
    } -result {1 1 1 1 0}
}

# the boundary at -180 degrees
# Two equal lag-lead pairs of ratio r at 1 GHz on a one-pole loop at 10 kHz
# leave the phase 0.005 degrees short of -180 there, or 0.005 degrees past
# it. Each pair's 90 - 2 atan(1/r) degrees of lag sets r, and |T| at 1 GHz
# is 100 / |1 + j 1e5| / r^2.
test reversal-inside {a phase 0.005 degrees short of -180 sets gm_db at that row and exits 0} -body {
    set shortfall [expr {atan(10e3 / 1e9) * $degrees}]
    set ratio [expr {1.0 / tan((90.0 + 0.005 - $shortfall) / 4.0 / $degrees)}]
    set gm [expr {20.0 * log10(hypot(1.0, 1e9 / 10e3) / 100.0 * $ratio ** 2)}]
    set result [measure loop_reversal_inside]
    set nearest [dict get $result nearest]
    progress [format "reversal-inside by hand: r %.6f, gm %.4f dB" $ratio $gm]
    list [near [dict get $nearest frequency_hz] 1e9 1.0] [format %.4f [dict get $nearest margin_deg]] \
        [near [dict get $result gm_db] $gm 0.001] [noted loop_reversal_inside]
} -result {1 0.0050 1 {0 {{pm_deg = 90.344} {gm_db = 75.310} {ugf_mhz = 0.9999}} {{no phase crossing: gm_db is the attenuation where the phase comes nearest -180 degrees, -179.995 degrees at 1.000000e+09 Hz}} {}}}

test reversal-past {a phase 0.005 degrees past -180 crosses it twice and keeps the crossing gm_db} -body {
    set result [measure loop_reversal_past]
    list [column $result phase_crossings phase_deg] [dict exists $result nearest] \
        [noted loop_reversal_past]
} -result {{-180.000 -180.000} 0 {0 {{pm_deg = 90.344} {gm_db = 75.233} {ugf_mhz = 0.9999}} {} {}}}

# the rows that may set gm_db without a phase crossing
test nearest-above {rows below the highest gain crossing and a phase above 0 degrees do not set gm_db} -body {
    set result [measure loop_nearest_above]
    set nearest [dict get $result nearest]
    list [figures $result] [format %.0f [dict get $nearest frequency_hz]] \
        [format %.3f [dict get $nearest margin_deg]]
} -result {{pm_deg 25.000 gm_db 10.000 ugf_mhz 3.1623} 10000000 30.000}

test crossing-last {a gain crossing on the last row leaves no row for gm_db and exits 1} -body {
    run loop_crossing_last
} -result {1 {{pm_deg = 90.000} {ugf_mhz = 10.0000}} {{error: CASES/loop_crossing_last.txt: the phase never crosses -180 degrees from 1e+06 to 1e+07 Hz, and no row lies above the highest gain crossing at 1e+07 Hz}}}

test below-two-pole {a loop with neither crossing prints no figure and exits 1} -body {
    run loop_below_two_pole
} -result {1 {} {{error: CASES/loop_below_two_pole.txt: the loop gain never crosses 0 dB from 1000 to 1.99526e+10 Hz} {error: CASES/loop_below_two_pole.txt: the phase never crosses -180 degrees from 1000 to 1.99526e+10 Hz}}}

# just past the limits
# With three poles at p and A0 = 8.02, the hand margins are
# 180 - 3 atan(sqrt(A0^(2/3) - 1)) degrees and -20 log10(A0/8) dB.
test past-margin {margins just below 0 are negative and near the hand values, not near 360} -body {
    set result [measure loop_past_margin]
    set pm [expr {180.0 - 3.0 * atan(sqrt(8.02 ** (2.0 / 3.0) - 1.0)) * $degrees}]
    set gm [expr {-20.0 * log10(8.02 / 8.0)}]
    progress [format "past-margin by hand: pm %.4f degrees, gm %.4f dB" $pm $gm]
    list [expr {[dict get $result pm_deg] < 0}] [near [dict get $result pm_deg] $pm 0.02] \
        [expr {[dict get $result gm_db] < 0}] [near [dict get $result gm_db] $gm 0.005] \
        [run loop_past_margin]
} -result {1 1 1 1 {0 {{pm_deg = -0.079} {gm_db = -0.020} {ugf_mhz = 173.3931}} {}}}

test on-sample {a row exactly at 0 dB and a row exactly at -180 degrees each count once} -body {
    set result [measure loop_on_sample]
    list [column $result gain_crossings frequency_hz] [column $result phase_crossings frequency_hz] \
        [run loop_on_sample]
} -result {10000.000 1000000.000 {0 {{pm_deg = 90.000} {gm_db = 12.041} {ugf_mhz = 0.0100}} {}}}

test two-rows {two rows are enough for a crossing of each kind} -body {
    figures [measure loop_two_rows]
} -result {pm_deg 20.000 gm_db 3.000 ugf_mhz 3.1623}

# A phase step past 180 degrees is read as a step the other way, so a
# sweep must be fine enough to keep each step below 180 degrees.
test step-limit {a phase step of 179.9 degrees crosses -180, one of 180.1 degrees does not} -body {
    list [figures [measure loop_step_inside]] [figures [measure loop_step_past]]
} -result {{gm_db 6.000} {}}

# missing and garbled inputs
foreach {name message} {
    absent {CASES/loop_absent.txt: loop gain file not found}
    empty {CASES/loop_empty.txt: the file is empty}
    header_only {CASES/loop_header_only.txt: expected at least 2 rows after the header on line 1, got 0}
    one_row {CASES/loop_one_row.txt: expected at least 2 rows after the header on line 1, got 1}
    wrong_header {CASES/loop_wrong_header.txt line 1: expected the header 'frequency NAME NAME' of one complex vector, got 'frequency v(a) v(b)'}
    non_number {CASES/loop_non_number.txt line 3: imaginary part is 'nan', not a number}
    short_row {CASES/loop_short_row.txt line 3: expected the row 'FREQUENCY REAL IMAGINARY', got '2.000000000000e+03 9.999998000000e+02'}
    repeat {CASES/loop_repeat.txt line 4: frequency 2.000000000000e+03 Hz does not rise from 2.000000000000e+03 Hz on line 3}
    zero {CASES/loop_zero.txt line 3: the loop gain is zero at 2.000000000000e+03 Hz, so it has no phase}
    infinite {CASES/loop_infinite.txt line 3: real part is '1e999', not a finite number}
    zero_frequency {CASES/loop_zero_frequency.txt line 2: frequency 0.000000000000e+00 Hz is not positive}
} {
    test bad-$name "the command refuses loop_$name.txt with one line and no figure" -body {
        lassign [command loop_$name [list [case loop_$name.txt]]] status lines errors
        progress "loop_$name.txt: [lindex $errors 0]"
        list $status [figure_lines $lines] [masked $errors]
    } -result [list 1 {} [list "error: $message"]]
}

test bad-reader {the reader raises one line with the module's error code} -body {
    ::pointbias::loop::read_gain [case loop_zero.txt]
} -returnCodes error -errorCode {POINTBIAS LOOP} -match glob -result {*loop_zero.txt line 3: *}

test bad-points {measure refuses a single point} -body {
    ::pointbias::loop::measure {{1e6 1.0 0.0}}
} -returnCodes error -errorCode {POINTBIAS LOOP} -result {expected at least 2 points of the loop gain, got 1}

test command-usage {the command without a file prints its usage and exits 1} -body {
    command usage {}
} -result {1 {} {{usage: tclsh loop.tcl LOOP_GAIN_FILE}}}

cleanupTests
