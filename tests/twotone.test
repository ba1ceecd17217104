# Two-tone prediction tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::twotone
package require pointbias::bench

set folder [file join $root build test twotone]

proc progress {message} {
    puts "twotone: $message"
    flush stdout
}

# the ideal half of the hand calculations
source [file join $here cases ideal_half.tcl]

test kernel-closed-form {the third-order kernel equals the closed form VT I (VT - 2IR) / (VT + IR)^5 / 6} -body {
    set kernel [::pointbias::twotone::kernel [ideal_half] 1e6 1e6 -1.04e6]
    set closed [expr {0.025 * 1e-3 * (0.025 - 0.04) / pow(0.045, 5) / 6}]

    # the output is -rl times the collector current
    set expected [expr {-100.0 * $closed}]
    list [expr {abs([lindex $kernel 0] / $expected - 1) < 1e-6}] [expr {abs([lindex $kernel 1]) < 1e-6 * abs($expected)}]
} -result {1 1}

test kernel-null {at I0 = VT / 2R the third-order kernel falls a million times under its value at 20 ohm} -body {
    set reference [::pointbias::twotone::magnitude [::pointbias::twotone::kernel [ideal_half] 1e6 1e6 -1.04e6]]
    set half [ideal_half]
    dict set half emitter_resistance 12.5
    set kernel [::pointbias::twotone::kernel $half 1e6 1e6 -1.04e6]
    expr {[::pointbias::twotone::magnitude $kernel] < 1e-6 * $reference}
} -result 1

test table-rows {the output table holds every product of table 6.1 with the right frequencies} -body {
    set rows [::pointbias::twotone::table [ideal_half] 2.40e9 2.44e9 0.02]
    lmap row $rows {list [lindex $row 0] [format %.4g [lindex $row 1]]}
} -result {{dc 0} {w1 2.4e+09} {w2 2.44e+09} {2w1-w2 2.36e+09} {2w2-w1 2.48e+09} {w2-w1 4e+07} {2w1 4.8e+09} {w1+w2 4.84e+09} {2w2 4.88e+09} {3w1 7.2e+09} {2w1+w2 7.24e+09} {2w2+w1 7.28e+09} {3w2 7.32e+09}}

test table-memoryless {with no memory the table follows table 6.1: 3w1 is a third of 2w1-w2} -body {
    set rows [::pointbias::twotone::table [ideal_half] 1e6 1.04e6 0.02]
    foreach row $rows {
        dict set amplitude [lindex $row 0] [::pointbias::twotone::magnitude [lindex $row 2]]
    }
    format %.6f [expr {[dict get $amplitude 3w1] / [dict get $amplitude 2w1-w2]}]
} -result 0.333333

# drive search
# The ideal half's output per tone is 2.2222 A - 76.2 A^3 (rl = 100 ohm,
# a1 = 1/45 S, (9/4) rl |a3| = 76.2). It peaks at A = 98.6 mV with 146.1 mV,
# which is -9.719 dBm in 100 ohm.
test drive-for-pout {the drive found for -10 dBm gives -10 dBm} -body {
    set half [ideal_half]
    set amplitude [::pointbias::twotone::drive $half 1e6 1.04e6 -10]
    format %.6f [dict get [::pointbias::twotone::imd3 $half 1e6 1.04e6 $amplitude] pout_dbm]
} -result -10.000000

test drive-under-top {-9.72 dBm, just under the top of the curve, has a drive} -body {
    expr {[::pointbias::twotone::drive [ideal_half] 1e6 1.04e6 -9.72] < 0.0986}
} -result 1

test drive-past-top {-9.70 dBm, just past the top of the curve, is an error} -body {
    ::pointbias::twotone::drive [ideal_half] 1e6 1.04e6 -9.70
} -returnCodes error -result {no drive gives -9.70 dBm per tone within the third-order model}

test drive-far-past-top {0 dBm, where the cubic grows again with the wrong sign, is an error} -body {
    ::pointbias::twotone::drive [ideal_half] 1e6 1.04e6 0
} -returnCodes error -result {no drive gives 0 dBm per tone within the third-order model}

test drive-garbled {an output power that is no number is an error} -body {
    ::pointbias::twotone::drive [ideal_half] 1e6 1.04e6 -5dB
} -returnCodes error -result {output power must be a number in dBm, got '-5dB'}

test predict-needs-one-drive {predict refuses both pout and amp} -body {
    ::pointbias::twotone::predict [::pointbias::card::hbt -nx 8] {ic 11e-3 re 3 rs 50 rl 33 freq 2.4e9 pout -5 amp 0.01}
} -returnCodes error -result {predict needs either pout or amp}

test predict-negative-load {a negative load is an error} -body {
    ::pointbias::twotone::predict [::pointbias::card::hbt -nx 8] {ic 11e-3 re 3 rs 50 rl -33 freq 2.4e9 pout -5}
} -returnCodes error -result {rl must be a resistance of 0 ohm or more, got '-33'}

# the tool against the deck at the corner cards
#
# The same comparison as tests/imd3.test, at the bcs and wcs HBT sections,
# so that the corner factors reach both sides.
test corners-deck {at bcs and wcs the tool's IMD3 is within 3 dB and its gain within 1 dB of the deck} -body {
    set verdicts {}
    foreach corner {bcs wcs} {
        set point [dict create nx 8 ic 11e-3 re 3 rs 50 rl 33 vce 1.0 amp 0.025 selft 0 corner $corner]
        set measured [::pointbias::bench::half_twotone [file join $folder $corner] $point]
        set prediction [::pointbias::twotone::predict [::pointbias::card::hbt -nx 8 -corner $corner -temp 27] \
            [dict create ic 11e-3 re 3 rs 50 rl 33 vce 1.0 freq 2.40e9 pout [dict get $measured pout_dbm]]]
        set predicted [lindex [dict get $prediction results] 0]
        progress [format "%s: deck IMD3 %.2f dBc, gain %.2f dB; tool IMD3 %.2f dBc, gain %.2f dB" $corner \
            [dict get $measured imd3_dbc] [dict get $measured gain_db] \
            [dict get $predicted imd3_dbc] [dict get $predicted gain_db]]
        lappend verdicts \
            [expr {abs([dict get $predicted imd3_dbc] - [dict get $measured imd3_dbc]) <= 3.0}] \
            [expr {abs([dict get $predicted gain_db] - [dict get $measured gain_db]) <= 1.0}]
    }
    set verdicts
} -result {1 1 1 1}

# the third-order B-E charge against the deck
#
# At 2.4 GHz the charge term sits nearly in quadrature with the collector
# current's, so its sign moves IMD3 by 0.01 dB. At 20 GHz and 30 mA, just
# past the 20 to 25 mA where gm / (Cbe + Cbc) peaks, with 50 ohm of source
# against 1 ohm of degeneration, its sign moves the tool's IMD3 by 8 dB. The tool is within
# 0.1 dB of the deck there and its gain 1.3 dB high, since the half leaves
# Cbc out, so only IMD3 is held, to 2 dB. The tones are 400 MHz apart to
# keep the beat period short.
test charge-deck {at 20 GHz and 30 mA the tool's IMD3 is within 2 dB of the deck} -body {
    set point [dict create nx 8 ic 30e-3 re 1 rs 50 rl 10 vce 2.0 amp 0.03 f1 20e9 f2 20.4e9 \
        selft 0 corner typ]
    set measured [::pointbias::bench::half_twotone [file join $folder charge] $point]
    set prediction [::pointbias::twotone::predict [::pointbias::card::hbt -nx 8 -corner typ -temp 27] \
        [dict create ic 30e-3 re 1 rs 50 rl 10 vce 2.0 freq 20e9 spacing 400e6 \
            pout [dict get $measured pout_dbm]]]
    set predicted [lindex [dict get $prediction results] 0]
    progress [format "20 GHz: deck IMD3 %.2f dBc, gain %.2f dB; tool IMD3 %.2f dBc, gain %.2f dB" \
        [dict get $measured imd3_dbc] [dict get $measured gain_db] \
        [dict get $predicted imd3_dbc] [dict get $predicted gain_db]]
    expr {abs([dict get $predicted imd3_dbc] - [dict get $measured imd3_dbc]) <= 2.0}
} -result 1

cleanupTests
