# Replica wiring tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::emitter
package require pointbias::emit

set folder [file join $root build test replica]
set extraction [file join $root build extracted driver_bias.spice]

# the sizing's replica
# The extraction's wiring is held to wiring_extracted, which the sizing
# takes off the replica's resistor.
set replica [dict get [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]] replica]
set wiring [dict get $replica wiring_extracted]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "replica: $message"
    flush stdout
}

# compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# measure a case in a run folder of its own and print its paths
proc measure {name wiring args} {
    set result [::pointbias::emitter::measure_replica [case $name.spice] \
        [file join $::folder $name] $wiring {*}$args]
    report $name $result
    return $result
}

proc report {name result} {
    dict with result {}
    progress [format "%s: %s from %s to %s, emitter path %.5f ohm, ground path from %s to %s %.5f ohm" \
        $name $instance $emitter $replica_end $emitter_ohm $ground_end $ground $ground_ohm]
    progress [format "%s: wiring %.5f ohm against %.5f ohm, %+.2f %%" $name $ohm $wiring_ohm \
        [expr {100.0 * $deviation}]]
}

# the deviation in percent and the verdict
proc summary {result} {
    return [list [format %+.2f [expr {100.0 * [dict get $result deviation]}]] [dict get $result pass]]
}

# measure the bias cell's extraction, or fail if it is missing
proc measure_extraction {path name} {
    if {![file exists $path]} {
        error "$path not found; run make extract"
    }
    return [::pointbias::emitter::measure_replica $path [file join $::folder $name] $::wiring]
}

# the hand calculation
# The emitter path is 1.5 ohm and then 3 and 6 ohm in parallel. The ground
# path is 1 ohm and then 3 ohm in parallel with 1 + 2 ohm. A stub off the
# emitter path, the other rppd's wires and the nets of the dropped devices
# carry no current.
test clean-figures {each path and their sum read as the hand calculation within 0.1 %} -body {
    set result [measure replica_clean 5.0]
    set emitter_ohm [expr {1.5 + 3.0 * 6.0 / (3.0 + 6.0)}]
    set ground_ohm [expr {1.0 + 3.0 * 3.0 / (3.0 + 3.0)}]
    list [dict get $result instance] [dict get $result replica_end] [dict get $result ground_end] \
        [near [dict get $result emitter_ohm] $emitter_ohm 1e-3] \
        [near [dict get $result ground_ohm] $ground_ohm 1e-3] \
        [near [dict get $result ohm] [expr {$emitter_ohm + $ground_ohm}] 1e-3]
} -result {X1 replica_emitter__emitter0xt0 GND__label1xt9 1 1 1}

test clean-judgement {6.0 ohm against 5.0 ohm is 20 % over and fails} -body {
    summary [measure replica_clean 5.0]
} -result {+20.00 0}

test reversed {the end on the emitter's net opens the emitter path, whichever the rppd writes first} -body {
    set result [measure replica_reversed 6.0]
    list [dict get $result replica_end] [dict get $result ground_end] \
        [near [dict get $result emitter_ohm] 3.5 1e-3] [near [dict get $result ground_ohm] 2.5 1e-3]
} -result {replica_emitter__emitter0xt0 GND__label1xt9 1 1}

# the limit, just past and just inside each sense
# Handing the case's 6.0 ohm a wiring of 6.0 / 1.021 ohm puts it 2.1 % over.
test over-past {a wiring 2.1 % over the sizing's fails} -body {
    summary [measure replica_clean [expr {6.0 / 1.021}]]
} -result {+2.10 0}

test under-past {a wiring 2.1 % under the sizing's fails} -body {
    summary [measure replica_clean [expr {6.0 / 0.979}]]
} -result {-2.10 0}

test over-inside {a wiring 1.9 % over the sizing's passes} -body {
    summary [::pointbias::emitter::judge_replica 6.0 [expr {6.0 / 1.019}]]
} -result {+1.90 1}

test under-inside {a wiring 1.9 % under the sizing's passes} -body {
    summary [::pointbias::emitter::judge_replica 6.0 [expr {6.0 / 0.981}]]
} -result {-1.90 1}

test judge-at-limits {2 % over and 2 % under pass} -body {
    list [summary [::pointbias::emitter::judge_replica 5.1 5.0]] \
        [summary [::pointbias::emitter::judge_replica 4.9 5.0]]
} -result {{+2.00 1} {-2.00 1}}

# the deck
test deck-wires {the deck has the 15 wire resistors, no device or capacitor and one source a path} -body {
    set netlist [::pointbias::emitter::read_wires [case replica_clean.spice]]
    set paths [::pointbias::emitter::Replica case $netlist replica_emitter]
    set deck [::pointbias::emitter::replica_deck $netlist $paths]
    list [regexp -all -line -nocase {^r\S+ \S+ \S+ \S+$} $deck] [regexp -all -line -nocase {^[xc]} $deck] \
        [regexp -all -line -inline {^i\S+ .*$} $deck]
} -result {15 0 {{iemitter_path replica_emitter__emitter0xt0 replica_emitter 0.001} {iground_path 0 GND__label1xt9 0.001}}}

# missing and garbled inputs
test missing-netlist {a missing netlist is an error} -body {
    measure replica_absent 6.0
} -returnCodes error -match glob -result {*replica_absent.spice: netlist not found}

test no-rppd {a netlist without the replica's resistor is an error} -body {
    measure replica_no_rppd 6.0
} -returnCodes error -match glob -result {*replica_no_rppd.spice: expected one rppd end on net replica_emitter in .subckt driver_bias, got 0}

test two-rppd {two rppd on the emitter's net are an error} -body {
    measure replica_two_rppd 6.0
} -returnCodes error -match glob -result {*replica_two_rppd.spice: expected one rppd end on net replica_emitter in .subckt driver_bias, got 2 (X1, X5)}

test no-emitter {a netlist without a wire on the emitter node is an error} -body {
    measure replica_no_emitter 6.0
} -returnCodes error -match glob -result {*replica_no_emitter.spice: no wire resistor of .subckt driver_bias has the node replica_emitter}

test open-emitter {an open emitter path is an error} -body {
    measure replica_open_emitter 6.0
} -returnCodes error -match glob -result {*replica_open_emitter.spice line 5: no wire path from replica_emitter to replica_emitter__emitter0xt0, the end of X1 on its net}

test open-ground {an open ground path is an error} -body {
    measure replica_open_ground 6.0
} -returnCodes error -match glob -result {*replica_open_ground.spice line 5: no wire path from GND__label1xt9, the other end of X1, to GND}

test bridged {a wire that joins the two paths is an error} -body {
    measure replica_bridged 6.0
} -returnCodes error -match glob -result {*replica_bridged.spice line 5: the wires join replica_emitter to GND__label1xt9 around X1}

test garbled-resistor {a garbled resistance names its line} -body {
    measure replica_garbled 6.0
} -returnCodes error -match glob -result {*replica_garbled.spice line 14: expected a resistance in SPICE notation, got '1.O'}

test no-subckt {a netlist without the bias cell is an error} -body {
    measure emitter_clean 6.0
} -returnCodes error -match glob -result {*emitter_clean.spice: no .subckt driver_bias}

test emitter-garbled {an emitter node that is no plain name is an error} -body {
    measure replica_clean 6.0 -emitter replica*
} -returnCodes error -result {replica emitter node 'replica*' is not a plain name of letters, digits and _}

test wiring-garbled {a sizing wiring that is no number is an error} -body {
    ::pointbias::emitter::judge_replica 6.0 4.8l3
} -returnCodes error -result {target must be a positive number of ohm, got '4.8l3'}

test wiring-zero {a sizing wiring of zero is an error} -body {
    measure replica_clean 0
} -returnCodes error -result {target must be a positive number of ohm, got '0'}

test figure-garbled {a measured wiring that is no positive number is an error} -body {
    ::pointbias::emitter::judge_replica 0 6.0
} -returnCodes error -result {replica wiring is '0' ohm, not a positive number}

test current-zero {a zero current is an error} -body {
    measure replica_clean 6.0 -current 0
} -returnCodes error -result {current must be a positive number of ampere, got '0'}

test unknown-option {an unknown option is an error} -body {
    measure replica_clean 6.0 -port 0.5
} -returnCodes error -result {unknown option '-port'; use -subckt, -emitter, -current}

test missing-extraction {a missing extraction fails with the step that writes it} -body {
    measure_extraction [file join $folder absent driver_bias.spice] absent
} -returnCodes error -match glob -result {*absent/driver_bias.spice not found; run make extract}

# the extraction of the bias cell
# The replica's resistor is the rppd of the sizing's width on the replica's
# emitter net, and its two paths add up to the sizing's wiring.
test extraction-resistor {the extraction's replica resistor is the rppd of the sizing's width} -body {
    set result [measure_extraction $extraction extraction_resistor]
    set parameters [dict get $result parameters]
    progress [format "extraction: %s on line %d, rppd l = %g um w = %g um, sizing w = %g um" \
        [dict get $result instance] [dict get $result line] [expr {1e6 * [dict get $parameters l]}] \
        [expr {1e6 * [dict get $parameters w]}] [expr {1e6 * [dict get $replica resistor_w]}]]
    near [dict get $parameters w] [dict get $replica resistor_w] 1e-9
} -result 1

test extraction {the extraction's replica wiring lies within 2 % of the sizing's wiring_extracted} -body {
    progress "netlist $extraction, sizing wiring_extracted $wiring ohm"
    if {[catch {measure_extraction $extraction extraction} result]} {
        progress "extraction: $result"
        error $result
    }
    report extraction $result
    dict get $result pass
} -result 1

cleanupTests
