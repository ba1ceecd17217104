# Null tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::null
package require pointbias::bench

set folder [file join $root build test null]
file mkdir $folder

# The tool's null is held to the selft = 0 sweep within this fraction, and
# its electrothermal estimate to the selft = 1 sweep (Proof and faults, I0 null).
set limit 0.15

# the emitter resistances of the comparison
# 24 ohm at Nx = 1 has the current density of the driver's 3 ohm at Nx = 8.
set resistances {10 24}

proc progress {message} {
    puts "null: $message"
    flush stdout
}

proc case {name} {
    return [file join $::here cases $name]
}

# compare two numbers within a relative tolerance
proc near {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

# d3I/dV3 of a diode with series resistance in closed form
proc closed_form {vt current r} {
    return [expr {$vt * $current * ($vt - 2.0 * $current * $r) / pow($vt + $current * $r, 5)}]
}

# the derived series against the closed form
# With VT = 25 mV and 10 ohm the null is at VT/(2R) = 1.25 mA, so two
# currents lie on each side of it.
test diode-closed-form {the reverted diode series matches the closed form on both sides of the null} -body {
    set result {}
    foreach current {0.3e-3 0.9e-3 1.6e-3 3e-3} {
        set derived [::pointbias::null::third [::pointbias::null::diode 1e-16 1.0 0.025 10.0 $current] $current]
        set expected [closed_form 0.025 $current 10.0]
        progress [format "diode at %.2g A: derived %.6g, closed form %.6g A/V^3" $current $derived $expected]
        lappend result [expr {$derived > 0}] [near $derived $expected 1e-9]
    }
    set result
} -result {1 1 1 1 0 1 0 1}

test diode-emission {NF scales VT in the derived series} -body {
    set current 0.5e-3
    set derived [::pointbias::null::third [::pointbias::null::diode 1e-16 1.2 0.025 10.0 $current] $current]
    near $derived [closed_form 0.030 $current 10.0] 1e-9
} -result 1

# the device series in its diode limit
# With no high injection, no base current, no base charge term and RE
# alone, the device path must give the closed form with R = RE + r.
test device-diode-limit {the device series reduces to the closed form} -body {
    set is 1e-16
    set vt 0.025
    set result {}
    foreach current {0.4e-3 2e-3} {
        set terms [dict create vbe [expr {$vt * log($current / $is + 1.0)}] vbc -0.2 \
            is $is nf 1.0 vt $vt ikf 1e30 nkf 0.5 ibei 0.0 iben 0.0 nei 1.0 nen 2.0 \
            pe 0.9 me 0.3 aje -0.5 pc 0.6 mc 0.3 ajc -0.5 fc 0.9 ver 1e30 vef 1e30 \
            rbx 0.0 rbi 0.0 re 4.0]
        set derived [::pointbias::null::third [::pointbias::null::device $terms 6.0] $current]
        lappend result [near $derived [closed_form $vt $current 10.0] 1e-6]
    }
    set result
} -result {1 1}

test device-high-injection {the high-injection term moves the null below NF VT / (2 R)} -body {
    set estimate [::pointbias::null::estimate [::pointbias::card::hbt -nx 1] 10 1.0]
    progress [format "kit card, 10 ohm: i0_a %.5g, closed form %.5g, series %.4g ohm" \
        [dict get $estimate i0_a] [dict get $estimate i0_diode_a] [dict get $estimate r_series_ohm]]
    expr {[dict get $estimate i0_a] < 0.97 * [dict get $estimate i0_diode_a]}
} -result 1

test device-kit-limit {the kit card without IKF, VER and base current gives the closed form} -body {
    set card [::pointbias::card::hbt -nx 1]
    foreach {name value} {ikf 1e30 ver 1e30 ibei 1e-40 iben 1e-40} {
        dict set card $name $value
    }
    set estimate [::pointbias::null::estimate $card 10 1.0]
    near [dict get $estimate i0_a] [dict get $estimate i0_diode_a] 1e-4
} -result 1

# the series null with a large resistance
# With 100 kohm the null lies near 0.13 uA, below the scan's usual start of
# 1 uA, and d3I/dV3 changes sign again at a few mA where high injection
# turns it. The null of the series is the first one, from positive to
# negative, which the closed form describes.
test estimate-large-resistance {with 100 kohm both nulls are the closed form's within 2 %} -body {
    set estimate [::pointbias::null::estimate [::pointbias::card::hbt -nx 1] 100e3 1.0]
    progress [format "kit card, 100 kohm: i0_a %.5g, electrothermal %.5g, closed form %.5g" \
        [dict get $estimate i0_a] [dict get $estimate i0_electrothermal_a] [dict get $estimate i0_diode_a]]
    list [near [dict get $estimate i0_a] [dict get $estimate i0_diode_a] 0.02] \
        [near [dict get $estimate i0_electrothermal_a] [dict get $estimate i0_diode_a] 0.02]
} -result {1 1}

test sweep-large-resistance {with 100 kohm the tool's null is within 1 % of the selft = 0 sweep} -body {
    set estimate [::pointbias::null::estimate [::pointbias::card::hbt -nx 1] 100e3 1.0]
    set sweep [::pointbias::bench::null_sweep [file join $::folder re100k_selft0] \
        {nx 1 re 100k vce 1.0 selft 0}]
    progress [format "100 kohm: tool %.5g A, sweep %.5g A" [dict get $estimate i0_a] [dict get $sweep i0_a]]
    near [dict get $estimate i0_a] [dict get $sweep i0_a] 0.01
} -result 1

test estimate-no-null {a device with no series resistance has no null} -body {
    set card [::pointbias::card::hbt -nx 1]
    foreach {name value} {ikf 1e30 ver 1e30 re 0 rbx 0 rbi 0} {
        dict set card $name $value
    }
    ::pointbias::null::estimate $card 0 1.0
} -returnCodes error -match glob -result {d3I/dV3 does not change sign between 1e-06 A and *}

# the largest resistance
# The scan's floor is 100 pA an emitter and its start a tenth of
# NF VT / (2 (R + RE)), which puts the limit near 13 Mohm at Nx = 1.
test estimate-resistance-inside {a resistance just inside the limit gives the closed form} -body {
    set card [::pointbias::card::hbt -nx 1]
    set limit [::pointbias::null::largest_resistance $card]
    set estimate [::pointbias::null::estimate $card [expr {0.999 * $limit}] 1.0]
    progress [format "kit card, %.4g ohm: i0_a %.5g, closed form %.5g" \
        [expr {0.999 * $limit}] [dict get $estimate i0_a] [dict get $estimate i0_diode_a]]
    near [dict get $estimate i0_a] [dict get $estimate i0_diode_a] 0.02
} -result 1

test estimate-resistance-past {a resistance just past the limit is an error} -body {
    set card [::pointbias::card::hbt -nx 1]
    ::pointbias::null::estimate $card [expr {1.001 * [::pointbias::null::largest_resistance $card]}] 1.0
} -returnCodes error -match regexp -result {^emitter resistance must be at most 1\.[0-9]+e\+07 ohm at Nx = 1, got '[0-9.e+]+'$}

# A start above the series null would find the high-current sign change
# instead, so the search refuses it.
test estimate-start-above-null {a scan that starts above the null is an error} -setup {
    set saved $::pointbias::null::start_fraction
    set ::pointbias::null::start_fraction 10.0
} -body {
    ::pointbias::null::estimate [::pointbias::card::hbt -nx 1] 100e3 1.0
} -cleanup {
    set ::pointbias::null::start_fraction $saved
} -returnCodes error -result {d3I/dV3 is not positive at 1e-06 A, the start of the scan}

test estimate-negative-resistance {a negative emitter resistance is an error} -body {
    ::pointbias::null::estimate [::pointbias::card::hbt -nx 1] -1 1.0
} -returnCodes error -result {emitter resistance must be zero or positive, got '-1'}

# the null finder
test crossing-least-first {unequal magnitudes, the smaller before the sign change} -body {
    ::pointbias::null::crossing {{1.0 4.0} {2.0 1.0} {3.0 -3.0} {4.0 -5.0}}
} -result 2.25

test crossing-least-second {unequal magnitudes, the smaller after the sign change} -body {
    ::pointbias::null::crossing {{1.0 5.0} {2.0 3.0} {3.0 -1.0} {4.0 -4.0}}
} -result 2.75

test crossing-dip-before {a dip in magnitude before the sign change is no null} -body {
    ::pointbias::null::crossing {{1.0 5.0} {2.0 0.5} {3.0 2.0} {4.0 -1.0} {5.0 -3.0}}
} -result [expr {3.0 + 2.0 / 3.0}]

test crossing-dip-after {a dip in magnitude after the sign change is no null} -body {
    ::pointbias::null::crossing {{1.0 3.0} {2.0 1.0} {3.0 -2.0} {4.0 -0.5} {5.0 -4.0}}
} -result [expr {2.0 + 1.0 / 3.0}]

test crossing-rising {a change from negative to positive is a null too} -body {
    ::pointbias::null::crossing {{1.0 -2.0} {2.0 -1.0} {3.0 3.0}}
} -result 2.25

test crossing-zero-sample {a sample of exactly zero is the null} -body {
    ::pointbias::null::crossing {{1.0 2.0} {2.0 0.0} {3.0 -2.0}}
} -result 2.0

test crossing-none {no sign change is an error} -body {
    ::pointbias::null::crossing {{1e-4 2.0} {2e-4 1.0} {3e-4 0.5}}
} -returnCodes error -result {d3I/dV3 does not change sign between 0.0001 A and 0.0003 A}

test crossing-two {two sign changes are an error} -body {
    ::pointbias::null::crossing {{1e-4 2.0} {2e-4 -1.0} {3e-4 0.5} {4e-4 0.7}}
} -returnCodes error -match glob -result {d3I/dV3 changes sign 2 times, at 0.0001667, 0.0002667 A, so the sweep*}

test crossing-one-point {one point is an error} -body {
    ::pointbias::null::crossing {{1e-4 2.0}}
} -returnCodes error -result {need at least two points to find a sign change, got 1}

# the sweep reader against a synthetic diode
# The sweep is written from the closed form of a diode with 10 ohm, solved
# for the current at each voltage, so its null is VT/(2R) = 1.25 mA.
test sweep-synthetic {the sweep's null of a synthetic diode is VT/(2R)} -body {
    set path [file join $::folder synthetic.txt]
    set channel [open $path w]
    set current 1e-9
    for {set k 0} {$k <= 400} {incr k} {
        set voltage [expr {0.70 + $k * 0.5e-3}]
        for {set step 0} {$step < 100} {incr step} {
            set residual [expr {0.025 * log($current / 1e-16) + 10.0 * $current - $voltage}]
            set current [expr {$current - $residual / (0.025 / $current + 10.0)}]
        }
        puts $channel [format " %.15e  %.15e " $voltage $current]
    }
    close $channel
    set null [::pointbias::null::sweep $path]
    progress [format "synthetic diode: null %.6g A against 1.25 mA" $null]
    near $null 1.25e-3 0.001
} -result 1

# missing and garbled sweeps
test sweep-missing {a missing sweep file is an error} -body {
    ::pointbias::null::sweep [case null_absent.txt]
} -returnCodes error -match glob -result {*null_absent.txt: wrdata file not found}

test sweep-garbled {a garbled line is an error} -body {
    ::pointbias::null::sweep [case null_garbled.txt]
} -returnCodes error -match glob -result {*null_garbled.txt line 5: expected a voltage and a current, got '6.020000000000000O-01  2.869532343732194e-06'}

test sweep-one-column {a line of one number is an error} -body {
    ::pointbias::null::sweep [case null_one_column.txt]
} -returnCodes error -match glob -result {*null_one_column.txt line 1: expected a voltage and a current, got '6.000000000000000e-01'}

test sweep-uneven {a point off the uniform grid is an error} -body {
    ::pointbias::null::sweep [case null_uneven.txt]
} -returnCodes error -match glob -result {*null_uneven.txt: point 7 at 0.60305 V is off the uniform*}

test sweep-four-points {four points are too few} -body {
    ::pointbias::null::sweep [case null_four_points.txt]
} -returnCodes error -match glob -result {*null_four_points.txt: need at least 5 points for a third difference, got 4}

test sweep-no-sign-change {a sweep with no sign change is an error} -body {
    ::pointbias::null::sweep [case null_no_sign_change.txt]
} -returnCodes error -match glob -result {*null_no_sign_change.txt: d3I/dV3 does not change sign between*}

test sweep-short-range {a kit sweep that stops below the null is an error} -body {
    ::pointbias::bench::null_sweep [file join $::folder short] {nx 1 re 10 stop 0.7}
} -returnCodes error -match glob -result {*sweep.txt: d3I/dV3 does not change sign between*}

test sweep-bad-parameter {a negative emitter resistance is refused before the run} -body {
    ::pointbias::bench::null_sweep [file join $::folder refused] {nx 1 re -10}
} -returnCodes error -result {re must be zero or positive, got -10.0}

# the step of the sweep
# Halving and doubling the 0.5 mV step must leave the null where it is, or
# the third difference is noise.
test sweep-step {the kit sweep's null does not move with its step} -body {
    set nulls {}
    foreach step {0.25m 0.5m 1m} {
        set run [file join $::folder step_$step]
        lappend nulls [dict get [::pointbias::bench::null_sweep $run \
            [dict create nx 1 re 10 selft 0 step $step]] i0_a]
    }
    progress "null at 0.25, 0.5 and 1 mV steps: [join [lmap null $nulls {format %.6g $null}] {, }] A"
    lassign $nulls fine middle coarse
    list [near $fine $middle 0.005] [near $coarse $middle 0.005]
} -result {1 1}

# the tool against the kit sweeps
# Each resistance runs the sweep with self-heating off and on, in run
# folders named in the table below.
set table {}
foreach resistance $resistances {
    set estimate [::pointbias::null::estimate [::pointbias::card::hbt -nx 1 -corner typ -temp 27] \
        $resistance 1.0]
    set sweeps {}
    foreach selft {0 1} {
        set run [file join $folder re${resistance}_selft$selft]
        if {[catch {::pointbias::bench::null_sweep $run \
                [dict create nx 1 re $resistance vce 1.0 selft $selft corner typ temp 27]} sweep]} {
            progress "sweep with $resistance ohm, selft = $selft failed: $sweep"
            set sweep {}
        }
        dict set sweeps $selft $sweep
    }
    dict set table $resistance [list $estimate $sweeps]

    test tool-selft0-$resistance "the tool's I0 is within 15 % of the selft = 0 sweep, $resistance ohm" -body {
        lassign [dict get $table $resistance] estimate sweeps
        near [dict get $estimate i0_a] [dict get $sweeps 0 i0_a] $limit
    } -result 1

    test tool-selft1-$resistance "the electrothermal estimate is within 15 % of the selft = 1 sweep, $resistance ohm" -body {
        lassign [dict get $table $resistance] estimate sweeps
        near [dict get $estimate i0_electrothermal_a] [dict get $sweeps 1 i0_a] $limit
    } -result 1
}

# print the comparison
proc column {estimate sweeps selft tool} {
    if {![dict exists $sweeps $selft i0_a]} {
        return [list failed -]
    }
    set simulated [dict get $sweeps $selft i0_a]
    return [list [format %.5g $simulated] \
        [format %+.2f%% [expr {100.0 * ([dict get $estimate $tool] / $simulated - 1.0)}]]]
}
puts "null: npn13G2 Nx = 1, VCE = 1.0 V, typ, 27 C, ngspice runs of this test in [file join build test null]"
puts [format "null: %-8s %-12s %-12s %-9s %-15s %-12s %-9s %s" \
    r_ohm tool_i0_a selft0_i0_a residual electrothermal selft1_i0_a residual runs]
dict for {resistance entry} $table {
    lassign $entry estimate sweeps
    puts [format "null: %-8s %-12.5g %-12s %-9s %-15.5g %-12s %-9s %s" \
        $resistance [dict get $estimate i0_a] {*}[column $estimate $sweeps 0 i0_a] \
        [dict get $estimate i0_electrothermal_a] {*}[column $estimate $sweeps 1 i0_electrothermal_a] \
        "re${resistance}_selft0, re${resistance}_selft1"]
}

cleanupTests
