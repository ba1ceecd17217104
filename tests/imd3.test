# IMD3 checks of the tool

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::twotone
package require pointbias::bench

set folder [file join $root build test imd3]

proc progress {message} {
    puts "imd3: $message"
    flush stdout
}

# the ideal half of the hand calculations
source [file join $here cases ideal_half.tcl]

# IMD3 by hand for the ideal half
#
# With I = 1 mA, VT = 25 mV and R = 20 ohm, a1 = I / (VT + IR) = 1/45 S and
# a3 = VT I (VT - 2IR) / (6 (VT + IR)^5) = -0.338702 A/V^3, so
# D = a3 / a1 = -15.2416 / V^2. At A = 20 mV per tone, D A^2 = -6.0966e-3,
# and 20 log10 |(3/4) D A^2 / (1 + (9/4) D A^2)| = -46.677 dBc.
set hand_imd3 -46.677

test imd3-hand {IMD3 of the ideal half is the hand value within 0.01 dB} -body {
    set result [::pointbias::twotone::imd3 [ideal_half] 1e6 1.04e6 0.02]
    progress "ideal half at 20 mV per tone: [dict get $result imd3_dbc] dBc, by hand $hand_imd3 dBc"
    expr {abs([dict get $result imd3_dbc] - $hand_imd3) < 0.01}
} -result 1

# the tool against the two-tone deck
#
# The deck runs the kit's npn13G2 with self-heating off, since the tool's
# half is isothermal. The tool is asked for IMD3 at the output power that
# the deck measured, so a gain error does not count twice. A window of
# 3 dB catches a factor of 2 in the product (6 dB).
set deck_point {nx 8 ic 11e-3 re 3 rs 50 rl 33 vce 1.0 amp 0.025 f1 2.40e9 f2 2.44e9 selft 0 corner typ}

test imd3-deck {the tool's IMD3 is within 3 dB and its gain within 1 dB of the two-tone deck} -body {
    progress "running the two-tone deck at [dict get $deck_point amp] V per tone"
    set measured [::pointbias::bench::half_twotone [file join $folder deck] $deck_point]
    set pout [dict get $measured pout_dbm]
    set prediction [::pointbias::twotone::predict [::pointbias::card::hbt -nx 8 -corner typ -temp 27] \
        [dict create ic 11e-3 re 3 rs 50 rl 33 vce 1.0 freq 2.40e9 pout $pout]]
    set predicted [lindex [dict get $prediction results] 0]
    progress [format "deck: pout %.2f dBm, IMD3 %.2f dBc (lower %.2f, upper %.2f), gain %.2f dB" \
        $pout [dict get $measured imd3_dbc] [dict get $measured lower_dbc] \
        [dict get $measured upper_dbc] [dict get $measured gain_db]]
    progress [format "tool: pout %.2f dBm, IMD3 %.2f dBc (lower %.2f, upper %.2f), gain %.2f dB" \
        [dict get $predicted pout_dbm] [dict get $predicted imd3_dbc] [dict get $predicted lower_dbc] \
        [dict get $predicted upper_dbc] [dict get $predicted gain_db]]
    list [expr {abs([dict get $predicted imd3_dbc] - [dict get $measured imd3_dbc]) <= 3.0}] \
        [expr {abs([dict get $predicted gain_db] - [dict get $measured gain_db]) <= 1.0}]
} -result {1 1}

cleanupTests
