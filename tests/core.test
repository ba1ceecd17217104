# Driver core gain tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::core
package require pointbias::emitter
package require pointbias::emit

set folders [file join $root build test core]
set schematic [file join $root build netlist driver_core.spice]
set extracted [file join $root build extracted driver_core.spice]

# The extracted gain is held within this many dB of the schematic's.
set limit_db 0.5

# the core's VCC current in A and mA, both halves at the sizing's collector current
set sizing [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]]
set current [expr {2.0 * [dict get $sizing core collector_current]}]
set current_ma [expr {1e3 * $current}]

# hold a run's VCC current to the sizing's within 0.1 %
proc at_current {figures} {
    return [expr {abs([dict get $figures idd_ma] / $::current_ma - 1.0) <= 1e-3}]
}

proc progress {message} {
    puts "core: $message"
    flush stdout
}

proc case {name} {
    return [file join $::here cases $name]
}

# run the bench in a folder of build/test/core
proc run_gain {name netlist args} {
    set folder [file join $::folders $name]
    progress "running $netlist in $folder"
    set result [::pointbias::core::gain $netlist $folder {*}$args]
    dict for {figure value} $result {
        progress "$name: $figure = $value"
    }
    return $result
}

# run the schematic once for both of its tests
proc schematic_gain {} {
    if {![info exists ::schematic_result]} {
        set ::schematic_result [run_gain schematic $::schematic -ic $::current]
    }
    return $::schematic_result
}

# run the ideal core once for its three tests
proc ideal_gain {} {
    if {![info exists ::ideal_result]} {
        set ::ideal_result [run_gain ideal [case core_ideal.spice]]
    }
    return $::ideal_result
}

# hold the extracted gain to the schematic's
proc within_limit {schematic_db extracted_db limit_db} {
    return [expr {abs($extracted_db - $schematic_db) <= $limit_db}]
}

# run the command and keep its status and output
proc command {args} {
    set script [file join $::root lib pointbias core.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the ideal core against a hand calculation
#
# Each input sees 50 ohm to VB and 1 kohm to ground, 1000/21 ohm, so the
# differential input is 2000/21 ohm and takes 20/41 of Vs from the 100 ohm
# source. At 11 mA a half gm = 11 mA / 0.1 V = 0.11 S. Each output sees its
# 100 ohm to VCC beside half the floating load, 100 || 50 = 33.33 ohm.
#   Vout / Vs = -0.11 * 33.33 * 20 / 41 = -1.7886
#   GT = |2 Vout / Vs|^2, 20 log10 (3.5772) = 11.071 dB
# A factor 2 in voltage or a lost factor 2 of the source moves this by
# 6.02 dB and a dB of power taken as a dB of voltage by 5.5 dB. A swapped
# source and load leaves no gain, since the ideal core has no reverse path.
# The input of each half sits at 0.8 V for 11 mA, so VB is
# 0.8 * 1050 / 1000 = 0.84 V.
set ideal_gain_db [expr {20.0 * log10(2.0 * 0.11 * (100.0 * 50.0 / 150.0) * 20.0 / 41.0)}]

test ideal-gain {the ideal core's gain is the hand calculation within 0.1 dB} -body {
    set figures [ideal_gain]
    progress [format "ideal: gain_db %.4f against %.4f by hand" [dict get $figures gain_db] $ideal_gain_db]
    expr {abs([dict get $figures gain_db] - $ideal_gain_db) <= 0.1}
} -result 1

test ideal-bias {the ideal core settles at 22 mA with VB at 0.84 V} -body {
    set figures [ideal_gain]
    list [expr {abs([dict get $figures idd_ma] / 22.0 - 1.0) <= 1e-3}] \
        [expr {abs([dict get $figures vb_v] - 0.84) <= 1e-3}] \
        [expr {[dict get $figures op_runs] > 1}]
} -result {1 1 1}

# An inverting stage puts the output at 180 degrees from the source, and a
# source or load of the wrong sense at 0 degrees.
test ideal-sense {the ideal core inverts, OUTP falls when INP rises} -body {
    set figures [ideal_gain]
    list [expr {abs(abs([dict get $figures phase_deg]) - 180.0) <= 0.1}] \
        [expr {abs(abs([dict get $figures input_phase_deg]) - 180.0) <= 0.1}]
} -result {1 1}

test ideal-current {the ideal core follows another target current} -body {
    # At 5.5 mA a half gm halves, so the gain drops by 6.02 dB.
    set figures [run_gain ideal_11m [case core_ideal.spice] -ic 11m]
    progress [format "ideal at 11 mA: gain_db %.4f against %.4f by hand" \
        [dict get $figures gain_db] [expr {$ideal_gain_db - 20.0 * log10(2.0)}]]
    list [expr {abs([dict get $figures idd_ma] / 11.0 - 1.0) <= 1e-3}] \
        [expr {abs([dict get $figures gain_db] - ($ideal_gain_db - 20.0 * log10(2.0))) <= 0.1}]
} -result {1 1}

# the schematic netlist
test schematic {the schematic settles at the sizing's current and prints a gain} -body {
    set figures [schematic_gain]
    progress [format "schematic: gain_db = %.3f at %.4f mA against %.4f mA, vb_v = %.4f" \
        [dict get $figures gain_db] [dict get $figures idd_ma] $current_ma [dict get $figures vb_v]]
    list [at_current $figures] \
        [::pointbias::spice::decimal [dict get $figures gain_db]] \
        [expr {abs([dict get $figures input_phase_deg]) > 90.0}]
} -result {1 1 1}

# the extraction against the schematic
# A missing extraction fails in gain, which refuses a missing netlist.
test extracted {the extracted gain is within 0.5 dB of the schematic's at the sizing's current} -body {
    set schematic_db [dict get [schematic_gain] gain_db]
    set figures [run_gain extracted $extracted -ic $current]
    set extracted_db [dict get $figures gain_db]
    progress [format "schematic gain_db = %.3f, extracted gain_db = %.3f, difference %+.3f dB (limit %.1f dB)" \
        $schematic_db $extracted_db [expr {$extracted_db - $schematic_db}] $limit_db]
    list [at_current $figures] [within_limit $schematic_db $extracted_db $limit_db]
} -result {1 1}

# the stand-in for the extraction
# signoff's extraction puts each npn13G2's emitter port on one emitter
# finger, which adds about 1.2 ohm to each input device. The stand-in sets
# each port resistor to the strap's hand calculation, from the Metal2 pin to
# the heads, and runs the copy.
source [case core_wiring.tcl]

test stand-in {the extraction with the strap at its pin is within 0.5 dB of the schematic at the sizing's current} -setup {
    file mkdir $folders
    set copy [file join $folders stand_in.spice]
} -body {
    set schematic_db [dict get [schematic_gain] gain_db]
    ::pointbias::emitter::write_port $extracted $copy [::core_wiring::strap]
    set figures [run_gain stand_in $copy -ic $current]
    set stand_in_db [dict get $figures gain_db]
    progress [format "schematic gain_db = %.3f, stand-in gain_db = %.3f, difference %+.3f dB (limit %.1f dB)" \
        $schematic_db $stand_in_db [expr {$stand_in_db - $schematic_db}] $limit_db]
    list [at_current $figures] [within_limit $schematic_db $stand_in_db $limit_db]
} -result {1 1}

# the 0.5 dB limit, both sides, in both orders
test limit-low {an extracted gain 0.49 dB low passes and 0.51 dB low fails} -body {
    list [within_limit 12.0 11.51 0.5] [within_limit 12.0 11.49 0.5]
} -result {1 0}

test limit-high {an extracted gain 0.49 dB high passes and 0.51 dB high fails} -body {
    list [within_limit 11.0 11.49 0.5] [within_limit 11.0 11.51 0.5]
} -result {1 0}

# the current check, both sides
test current-high {a current 0.0995 % high passes and 0.1005 % high fails} -body {
    list [::pointbias::core::check_current 22.0219 22e-3] \
        [catch {::pointbias::core::check_current 22.0221 22e-3} message] $message
} -result {22.0219 1 {core gain: VCC current 22.0221 mA is not within 0.1 % of 22 mA}}

test current-low {a current 0.0995 % low passes and 0.1005 % low fails} -body {
    list [::pointbias::core::check_current 21.9781 22e-3] \
        [catch {::pointbias::core::check_current 21.9779 22e-3} message] $message
} -result {21.9781 1 {core gain: VCC current 21.9779 mA is not within 0.1 % of 22 mA}}

# figures of a run
test result-missing {a run without gain_db is an error} -body {
    ::pointbias::core::result run {phase_deg 175 input_phase_deg 177 idd_ma 22 vb_v 0.9 op_runs 5} 22e-3
} -returnCodes error -result {core gain: the run in run printed no gain_db}

test result-garbled {a figure that is no number is an error} -body {
    ::pointbias::core::result run {gain_db 1.2.3 phase_deg 175 input_phase_deg 177 idd_ma 22 vb_v 0.9 op_runs 5} 22e-3
} -returnCodes error -result {core gain: gain_db '1.2.3' of the run in run is not a number}

# netlists
test netlist-continued {a header on continuation lines in lower case is accepted} -body {
    expr {[::pointbias::core::check_netlist [case core_continued.spice]] eq [case core_continued.spice]}
} -result 1

test netlist-missing {a missing netlist is an error} -body {
    ::pointbias::core::gain [case core_absent.spice] [file join $folders refused]
} -returnCodes error -match glob -result {*core_absent.spice: netlist not found}

test netlist-no-subckt {a netlist without driver_core is an error} -body {
    ::pointbias::core::gain [case core_no_subckt.spice] [file join $folders refused]
} -returnCodes error -match glob -result {*core_no_subckt.spice: no .subckt driver_core}

test netlist-port-order {swapped OUTP and OUTN are an error} -body {
    ::pointbias::core::gain [case core_port_order.spice] [file join $folders refused]
} -returnCodes error -match glob \
    -result {*core_port_order.spice: .subckt driver_core has ports 'VCC GND INP INN VCAS OUTN OUTP', expected 'VCC GND INP INN VCAS OUTP OUTN' in that order}

test netlist-six-ports {a driver_core without VCAS is an error} -body {
    ::pointbias::core::gain [case core_six_ports.spice] [file join $folders refused]
} -returnCodes error -match glob \
    -result {*core_six_ports.spice: .subckt driver_core has ports 'VCC GND INP INN OUTP OUTN', expected*}

test netlist-twice {a driver_core defined twice is an error} -body {
    ::pointbias::core::gain [case core_twice.spice] [file join $folders refused]
} -returnCodes error -match glob -result {*core_twice.spice: .subckt driver_core is defined 2 times, expected once}

test netlist-space {a netlist path with a space is an error} -setup {
    set spaced [file join $folders "with space" core_ideal.spice]
    file mkdir [file dirname $spaced]
    file copy -force [case core_ideal.spice] $spaced
} -body {
    ::pointbias::core::gain $spaced [file join $folders refused]
} -returnCodes error -match glob -result {*with space/core_ideal.spice: the deck's .include takes no path with spaces or quotes}

# target currents
test target-zero {a target current of zero is an error} -body {
    ::pointbias::core::gain [case core_ideal.spice] [file join $folders refused] -ic 0
} -returnCodes error -result {target current must be a positive number in SPICE notation, such as 22m, got '0'}

test target-negative {a negative target current is an error} -body {
    ::pointbias::core::gain [case core_ideal.spice] [file join $folders refused] -ic -22m
} -returnCodes error -result {target current must be a positive number in SPICE notation, such as 22m, got '-22m'}

test target-garbled {a garbled target current is an error} -body {
    ::pointbias::core::gain [case core_ideal.spice] [file join $folders refused] -ic 22q
} -returnCodes error -result {target current must be a positive number in SPICE notation, such as 22m, got '22q'}

test option-unknown {an unknown option is an error} -body {
    ::pointbias::core::gain [case core_ideal.spice] [file join $folders refused] -freq 2.4g
} -returnCodes error -result {unknown option '-freq', expected one of: -ic}

test option-no-value {an option without a value is an error} -body {
    ::pointbias::core::gain [case core_ideal.spice] [file join $folders refused] -ic
} -returnCodes error -result {option -ic needs a value}

# Each of the cell's 122 ohm loads passes at most 2.5 V / 122 ohm, about 20 mA,
# so 500 mA is out of reach.
test target-unreachable {a VCC current the schematic cannot carry fails its search} -body {
    run_gain unreachable $schematic -ic 500m
} -returnCodes error -match glob \
    -result {core gain of *: ngspice exited with status 1, *; the log says: error: bias search missed the VCC current by more than 0.1 % after 30 op runs,*}

# the command
test command-ideal {the command prints the ideal core's figures} -body {
    lassign [command --ic 22m --folder [file join $folders command] [case core_ideal.spice]] status output
    set lines [split $output \n]
    foreach line $lines {
        progress "command: $line"
    }
    set row [lsearch -inline -regexp $lines {^[-+0-9.]+\s}]
    list $status [expr {abs([lindex $row 0] - $ideal_gain_db) <= 0.1}] [lindex $row end]
} -result [list 0 1 [case core_ideal.spice]]

test command-bad-current {the command refuses a garbled current in one line} -body {
    command --ic 0 [case core_ideal.spice]
} -result {1 {error: target current must be a positive number in SPICE notation, such as 22m, got '0'}}

test command-missing-netlist {the command fails on a missing netlist} -body {
    lassign [command --folder [file join $folders command_missing] [case core_absent.spice]] status output
    list $status [regexp {error: \S*core_absent.spice: netlist not found} $output]
} -result {1 1}

test command-usage {the command without a netlist prints its usage} -body {
    command --ic 22m
} -result {1 {usage: tclsh core.tcl ?--ic CURRENT? ?--folder DIR? NETLIST ...}}

cleanupTests
