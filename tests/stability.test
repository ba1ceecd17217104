# Stability factor tests
#
# The inputs tests/cases/stability_*.txt are written by
# tests/cases/stability_cases.tcl, which this file sources for the values of
# its two-ports.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::stability
source [file join $here cases stability_cases.tcl]

set folder [file join $root build test stability]
file mkdir $folder

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "stability: $message"
    flush stdout
}

# measure a case in a mode and print its least
proc measure {name {mode two-port}} {
    set data [::pointbias::stability::read_sparameters [case $name.txt]]
    set result [::pointbias::stability::measure [::pointbias::stability::two_port $data $mode]]
    progress [format "%s %s: least mu %.6f at %.4f GHz" $name $mode \
        [dict get $result mu_min] [expr {[dict get $result mu_min_hz] / 1e9}]]
    return $result
}

# the least mu at 5 decimals and its frequency in GHz
proc least {result} {
    return [list [format %.5f [dict get $result mu_min]] [expr {[dict get $result mu_min_hz] / 1e9}]]
}

# the largest distance between two lists of complex numbers
proc deviation {values targets} {
    set largest 0.0
    foreach value $values target $targets {
        set distance [expr {hypot([lindex $value 0] - [lindex $target 0], [lindex $value 1] - [lindex $target 1])}]
        set largest [expr {max($largest, $distance)}]
    }
    return $largest
}

# the entries of two two-ports added or subtracted
proc combine {a sign b} {
    lmap x $a y $b {list [expr {[lindex $x 0] + $sign * [lindex $y 0]}] [expr {[lindex $x 1] + $sign * [lindex $y 1]}]}
}

# a message without the folder of the cases
proc local {text} {
    string map [list [case {}]/ {}] $text
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias stability.tcl]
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

# the matched attenuator and the thru
# With S11 = S22 = 0, Delta conj(S11) is 0 and mu is 1 / |S12 S21|. The
# 6 dB attenuator has S12 = S21 = 0.5, so mu = 1 / 0.25 = 4.
test attenuator {a matched attenuator has mu = 1 / |S12 S21|} -body {
    set result [measure stability_attenuator]
    expr {abs([dict get $result mu_min] - 1.0 / (0.5 * 0.5)) < 1e-12}
} -result 1

test thru {a lossless thru has mu of exactly 1} -body {
    dict get [measure stability_thru] mu_min
} -result 1.0

# S21 of 0.99999 gives mu = 1 / 0.99999 = 1.0000100, and S21 of 1.00001
# gives mu = 1 / 1.00001 = 0.9999900.
test past-one {thrus just above and just below mu = 1 print and compare on their side} -body {
    set result {}
    foreach name {stability_above stability_below} {
        set mu [dict get [measure $name] mu_min]
        lassign [command [file rootname $name] [list --mode two-port [case $name.txt]]] status lines
        lappend result [expr {$mu > 1.0}] $status [figure_lines $lines]
    }
    set result
} -result {1 0 {{mu_min = 1.00001} {mu_min_ghz = 2.4000}} 0 0 {{mu_min = 0.99999} {mu_min_ghz = 2.4000}}}

# the active two-port
# S11 = 0.3+0.4j, S12 = 0.2, S21 = 2+1j and S22 = 0.5-0.2j.
# |S11|^2 = 0.25, so the numerator is 0.75.
# S12 S21 = 0.4+0.2j, |S12 S21| = sqrt(0.2) = 0.4472136.
# S11 S22 = 0.23+0.14j, so Delta = -0.17-0.06j.
# Delta conj(S11) = (-0.17-0.06j)(0.3-0.4j) = -0.075+0.05j.
# S22 - Delta conj(S11) = 0.575-0.25j, of magnitude sqrt(0.393125) = 0.6269968.
# mu = 0.75 / (0.6269968 + 0.4472136) = 0.698187.
test active {the active two-port has the hand value of mu} -body {
    set hand [expr {0.75 / (sqrt(0.393125) + sqrt(0.2))}]
    set direct [::pointbias::stability::mu {*}$::stability_cases::active]
    set measured [dict get [measure stability_active] mu_min]
    list [format %.6f $hand] [expr {abs($direct - $hand) < 1e-6}] [expr {abs($measured - $hand) < 1e-6}]
} -result {0.698187 1 1}

# the least in both orders
# The active two-port has mu 0.69819 and the attenuator 4.
test order-first {the least mu on the first frequency is picked with its frequency} -body {
    least [measure stability_order_first]
} -result {0.69819 1.0}

test order-last {the least mu on the last frequency is picked with its frequency} -body {
    least [measure stability_order_last]
} -result {0.69819 2.0}

# The sweep has S11 = S22 = 0, S12 = 0.1 and |S21| = 12 at 2.4 GHz, so its
# least mu is 1 / 1.2 = 0.83333.
test command-sweep {a sweep of 41 points prints 11 evenly spaced rows, its least and the two figures} -body {
    lassign [command sweep [list --mode two-port [case stability_sweep.txt]]] status lines errors
    progress "command on stability_sweep.txt:\n[join $lines \n]"
    list $status $errors [llength $lines] [lindex $lines 0] [lsearch -all -inline $lines *least] \
        [lindex $lines end-2] [figure_lines $lines]
} -result {0 {} 17 {mu of the two-port at 12 of 41 frequencies} {{      2.4000    0.83333 least}} {least mu 0.83333 at 2.4000 GHz} {{mu_min = 0.83333} {mu_min_ghz = 2.4000}}}

# the mixed modes
# A four-port of two identical sides A with a coupling B between them is
# symmetric, so its common mode sees A + B and its differential mode A - B.
test halves {the common and differential two-ports of symmetric halves are A + B and A - B} -body {
    set data [::pointbias::stability::read_sparameters [case stability_halves.txt]]
    set side $::stability_cases::side
    set coupling $::stability_cases::coupling
    set common [lrange [lindex [::pointbias::stability::two_port $data common] 0] 1 end]
    set differential [lrange [lindex [::pointbias::stability::two_port $data differential] 0] 1 end]
    list [expr {[deviation $common [combine $side 1 $coupling]] < 1e-12}] \
        [expr {[deviation $differential [combine $side -1 $coupling]] < 1e-12}]
} -result {1 1}

test shuffled {the columns are read by their names in any order} -body {
    set plain [::pointbias::stability::read_sparameters [case stability_halves.txt]]
    set shuffled [::pointbias::stability::read_sparameters [case stability_halves_shuffled.txt]]
    list [dict get $shuffled ports] [expr {$shuffled eq $plain}]
} -result {4 1}

# The mixed-mode matrix of Bockelman and Eisenstadt is M S M^T, with M
# taking the physical waves to d1, d2, c1 and c2. The four-port has no
# symmetry, so a swapped port or sign shows.
test bockelman {the mixed modes of a general four-port are those of M S M^T} -body {
    set data [::pointbias::stability::read_sparameters [case stability_general.txt]]
    set matrix [lindex [dict get $data rows] 0 1]
    set h [expr {sqrt(0.5)}]
    set m [list [list $h -$h 0 0] [list 0 0 $h -$h] [list $h $h 0 0] [list 0 0 $h $h]]
    set mixed {}
    foreach a $m {
        set row {}
        foreach b $m {
            set real 0.0
            set imaginary 0.0
            foreach i {0 1 2 3} {
                foreach j {0 1 2 3} {
                    lassign [lindex $matrix $i $j] re im
                    set weight [expr {[lindex $a $i] * [lindex $b $j]}]
                    set real [expr {$real + $weight * $re}]
                    set imaginary [expr {$imaginary + $weight * $im}]
                }
            }
            lappend row [list $real $imaginary]
        }
        lappend mixed $row
    }
    set sdd [list [lindex $mixed 0 0] [lindex $mixed 0 1] [lindex $mixed 1 0] [lindex $mixed 1 1]]
    set scc [list [lindex $mixed 2 2] [lindex $mixed 2 3] [lindex $mixed 3 2] [lindex $mixed 3 3]]
    set common [lrange [lindex [::pointbias::stability::two_port $data common] 0] 1 end]
    set differential [lrange [lindex [::pointbias::stability::two_port $data differential] 0] 1 end]
    list [expr {[deviation $common $scc] < 1e-12}] [expr {[deviation $differential $sdd] < 1e-12}]
} -result {1 1}

# The differential pair has A = {0.2 0.075 4.05 0.3} and B = {0 -0.025 -3.95 0}.
# Its common mode A + B = {0.2 0.05 0.1 0.3} has Delta = 0.06 - 0.005 = 0.055,
# |0.3 - 0.055 * 0.2| = 0.289 and |S12 S21| = 0.005, so mu = 0.96 / 0.294 = 3.26531.
# Its differential mode A - B = {0.2 0.1 8 0.3} has Delta = 0.06 - 0.8 = -0.74,
# |0.3 + 0.74 * 0.2| = 0.448 and |S12 S21| = 0.8, so mu = 0.96 / 1.248 = 0.76923.
test differential-gain {the common mode of a pair with differential gain only is stable} -body {
    set result {}
    foreach mode {common differential} {
        lappend result [least [measure stability_differential_gain $mode]]
        lassign [command gain_$mode [list --mode $mode [case stability_differential_gain.txt]]] status lines
        lappend result $status [figure_lines $lines]
    }
    set result
} -result {{3.26531 2.4} 0 {{mu_min = 3.26531} {mu_min_ghz = 2.4000}} {0.76923 2.4} 0 {{mu_min = 0.76923} {mu_min_ghz = 2.4000}}}

# missing and garbled inputs
# Each bad case is refused with one line by the reader, or by the command
# for the modes and the zero denominator.
foreach {name message} {
    absent {stability_absent.txt: S-parameter file not found}
    empty {stability_empty.txt: the file is empty}
    blank {stability_blank.txt: the file is empty}
    no_header {stability_no_header.txt line 1: expected the header 'frequency S_1_1 S_1_1 S_1_2 S_1_2 ...', got '2.4e9 0 0 0.5 0 0.5 0 0 0'}
    odd_columns {stability_odd_columns.txt line 1: expected two columns for each complex vector, got 7 columns after frequency}
    real_vector {stability_real_vector.txt line 1: expected the real and imaginary columns of one vector, got 'S_1_1 S_1_2'}
    other_vector {stability_other_vector.txt line 1: expected a vector S_I_J with I and J from 1 to 4, got 'V_2_1'}
    missing_vector {stability_missing_vector.txt line 1: the 2-port header lacks S_2_1}
    repeated_vector {stability_repeated_vector.txt line 1: vector S_1_2 is named twice}
    three_ports {stability_three_ports.txt line 1: the vectors name 3 ports, expected 2 or 4}
    no_rows {stability_no_rows.txt: the header has no rows of numbers below it}
    short_row {stability_short_row.txt line 3: expected 9 numbers, got 8}
    garbled_value {stability_garbled_value.txt line 2: the real part of S_2_1 is 'O.5', not a number}
    nan_value {stability_nan_value.txt line 2: the imaginary part of S_2_1 is 'nan', not a number}
    infinite_value {stability_infinite_value.txt line 2: the real part of S_2_2 is '1e999', not a finite number}
    equal_frequency {stability_equal_frequency.txt line 3: frequency 2.4e9 does not rise above 2.4e9 of line 2}
    falling_frequency {stability_falling_frequency.txt line 3: frequency 2.3e9 does not rise above 2.4e9 of line 2}
} {
    test bad-$name "the reader refuses stability_$name.txt" -body {
        set status [catch {::pointbias::stability::read_sparameters [case stability_$name.txt]} result options]
        progress "stability_$name.txt: $result"
        list $status [dict get $options -errorcode] [local $result]
    } -result [list 1 {POINTBIAS STABILITY} $message]
}

test bad-measure {a zero denominator and an overflow are refused at their frequency} -body {
    lmap name {stability_zero_denominator stability_huge_value} {
        lassign [command [file rootname $name] [list --mode two-port [case $name.txt]]] status lines errors
        list $status $lines [local $errors]
    }
} -result {{1 {} {{error: stability_zero_denominator.txt: at 2.5 GHz: the denominator |S22 - Delta conj(S11)| + |S12 S21| of mu is zero}}} {1 {} {{error: stability_huge_value.txt: at 2.4 GHz: mu is not a finite number}}}}

test bad-mode {a mode that does not fit the port count, or no mode, is refused} -body {
    set result {}
    foreach {mode name} {common stability_attenuator two-port stability_halves other stability_halves} {
        lassign [command mode_$mode [list --mode $mode [case $name.txt]]] status lines errors
        lappend result $status $lines [local $errors]
    }
    set result
} -result {1 {} {{error: stability_attenuator.txt: mode common needs a 4-port file, this file has 2 ports}} 1 {} {{error: stability_halves.txt: mode two-port needs a 2-port file, this file has 4 ports}} 1 {} {{error: unknown mode 'other', expected two-port, common or differential}}}

# Every bad case goes through the command, so that no failure leaves a
# figure line or a stack trace in the log.
test command-every-bad {the command exits 1 with one stderr line and no mu_min line on every bad case} -body {
    set good {attenuator thru above below active order_first order_last sweep
        halves halves_shuffled general differential_gain}
    set names [list stability_absent.txt]
    foreach path [lsort [glob -directory [file join $here cases] stability_*.txt]] {
        set name [file tail $path]
        if {[string range [file rootname $name] 10 end] ni $good} {
            lappend names $name
        }
    }
    set results {}
    foreach name $names {
        lassign [command [file rootname $name] [list --mode two-port [case $name]]] status lines errors
        if {$status != 1 || $lines ne {} || [llength $errors] != 1 || [string match *mu_min* $errors]
                || ![string match "error: *$name*" [lindex $errors 0]]} {
            lappend results $name $status $lines $errors
        }
    }
    progress "command on [llength $names] bad cases, [expr {[llength $results] / 4}] misbehaved"
    set results
} -result {}

test command-usage {the command without its mode prints its usage and exits 1} -body {
    list [command usage {}] [command usage_file [list [case stability_active.txt]]]
} -result {{1 {} {{usage: tclsh stability.tcl --mode two-port|common|differential S_PARAMETER_FILE}}} {1 {} {{usage: tclsh stability.tcl --mode two-port|common|differential S_PARAMETER_FILE}}}}

cleanupTests
