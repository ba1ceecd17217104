# Emitter path tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::emitter
package require pointbias::emit

set folder [file join $root build test emitter]
set extraction [file join $root build extracted driver_core.spice]

# the sizing's core
# The extraction is held to the half's degeneration with its wiring, and
# the hand calculation takes the segments at their drawn size.
set core [dict get [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]] core]
set degeneration [dict get $core degeneration_extracted]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "emitter: $message"
    flush stdout
}

# compare two numbers within a relative tolerance
proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# measure a case in a run folder of its own and print every device
proc measure {name {target 3.0}} {
    set result [::pointbias::emitter::measure [case $name.spice] \
        [file join $::folder $name] $target]
    report $name $result
    return $result
}

proc report {name result} {
    dict for {emitter device} [dict get $result devices] {
        progress [format "%s: %s %s %.5f ohm %+.2f %%" $name $emitter [dict get $device half] \
            [dict get $device ohm] [expr {100.0 * [dict get $device deviation]}]]
    }
    dict with result {}
    progress [format "%s: worst deviation %s %+.2f %%, worst mismatch %s %.2f %%" $name \
        [dict get $deviation device] [expr {100.0 * [dict get $deviation value]}] \
        [dict get $mismatch half] [expr {100.0 * [dict get $mismatch value]}]]
}

# the worst of each limit with its verdict, and the overall verdict
proc summary {result} {
    dict with result {}
    return [list [dict get $deviation device] [format %+.2f [expr {100.0 * [dict get $deviation value]}]] \
        [dict get $deviation pass] [dict get $mismatch half] \
        [format %.2f [expr {100.0 * [dict get $mismatch value]}]] [dict get $mismatch pass] $pass]
}

# run the command-line entry and return its exit status and output
proc command {name arguments} {
    set script [file join $::root lib pointbias emitter.tcl]
    set status [catch {exec [info nameofexecutable] $script \
        --folder [file join $::folder command_$name] {*}$arguments 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# the hand calculation
# Each device has a wire, two 9.6 ohm segments in parallel and the 0.25 ohm
# return that all four share. The return carries 4 mA, so it adds 1.0 ohm
# to each figure.
test clean-figures {each figure is wire + 9.6 / 2 + 4 * 0.25 ohm} -body {
    set result [measure emitter_clean]
    set expected {emitter_p1 0.2 emitter_p2 0.32 emitter_n1 0.05 emitter_n2 0.15}
    set checks {}
    dict for {emitter wire} $expected {
        set ohm [expr {$wire + 9.6 / 2.0 + 4.0 * 0.25}]
        lappend checks $emitter [dict get $result devices $emitter half] \
            [near [dict get $result devices $emitter ohm] $ohm 1e-4]
    }
    set checks
} -result {emitter_p1 P 1 emitter_p2 P 1 emitter_n1 N 1 emitter_n2 N 1}

test clean-judgement {emitter_n1 is 2.5 % under 6.0 ohm and the P half is 2.0 % apart, over the smaller} -body {
    set result [measure emitter_clean]
    list [summary $result] [format %.4f [dict get $result halves N mismatch]] \
        [dict get $result halves P devices]
} -result {{emitter_n1 -2.50 1 P 2.00 1 1} 0.0171 {emitter_p1 emitter_p2}}

# the kit rppd
# With postsim = 1 the kit's rppd subcircuit takes rqrc / w = 4.5e-6 / w ohm
# off each end, because the extraction draws the contacts as wires.
test rppd-segments {two kit rppd segments give half the card's segment less its postsim ends} -body {
    set result [measure emitter_rppd 3.03]
    set segment [expr {[::pointbias::card::resistor rppd 16.5e-6 0.5e-6] - 2.0 * 4.5e-6 / 16.5e-6}]
    progress [format "rppd 16.5 um by 0.5 um with postsim = 1: card %.5f ohm a segment" $segment]
    lmap emitter {emitter_p1 emitter_p2 emitter_n1 emitter_n2} {
        near [dict get $result devices $emitter ohm] [expr {$segment / 2.0}] 1e-3
    }
} -result {1 1 1 1}

# limits, just past and just inside each
test deviation-past {a device 10.17 % over its target fails} -body {
    summary [measure emitter_deviation_past]
} -result {emitter_p1 +10.17 0 P 4.09 1 0}

test deviation-inside {a device 9.83 % over its target passes} -body {
    summary [measure emitter_deviation_inside]
} -result {emitter_p1 +9.83 1 P 3.78 1 1}

test below-past {a device 10.17 % under its target fails} -body {
    summary [measure emitter_below_past]
} -result {emitter_n1 -10.17 0 N 3.90 1 0}

test below-inside {a device 9.83 % under its target passes} -body {
    summary [measure emitter_below_inside]
} -result {emitter_n1 -9.83 1 N 3.51 1 1}

test mismatch-past {a half 5.17 % apart over the smaller fails} -body {
    summary [measure emitter_mismatch_past]
} -result {emitter_n2 +5.17 1 N 5.17 0 0}

test mismatch-inside {a half 4.83 % apart over the smaller passes} -body {
    summary [measure emitter_mismatch_inside]
} -result {emitter_n2 +4.83 1 N 4.83 1 1}

test judge-at-limits {10 % over, 10 % under and 5 % apart pass} -body {
    summary [::pointbias::emitter::judge {
        {emitter emitter_p1 half P ohm 6.6}
        {emitter emitter_p2 half P ohm 6.6}
        {emitter emitter_n1 half N ohm 6.0}
        {emitter emitter_n2 half N ohm 6.3}
    } 3.0]
} -result {emitter_p1 +10.00 1 N 5.00 1 1}

test judge-under-limit {10 % under passes} -body {
    summary [::pointbias::emitter::judge {
        {emitter emitter_p1 half P ohm 5.4}
        {emitter emitter_p2 half P ohm 5.5}
        {emitter emitter_n1 half N ohm 6.0}
        {emitter emitter_n2 half N ohm 6.0}
    } 3.0]
} -result {emitter_p1 -10.00 1 P 1.85 1 1}

# the worst device and half in both orders
test order-first {the worst device and half come first} -body {
    summary [measure emitter_order_first]
} -result {emitter_p1 +8.33 1 P 3.17 1 1}

test order-second {the worst device and half come last} -body {
    summary [measure emitter_order_second]
} -result {emitter_n2 +8.33 1 N 3.17 1 1}

# the deck
test deck-devices {the deck has no npn13g2 and one current source an emitter node} -body {
    set deck [::pointbias::emitter::deck [::pointbias::emitter::read_netlist [case emitter_clean.spice]]]
    list [regexp -all -line -nocase {^x\S*\s.*\snpn13g2(\s|$)} $deck] \
        [regexp -all -line {^iforce_\S+ 0 emitter_\S+ 0\.001$} $deck]
} -result {0 4}

# missing and garbled inputs
test missing-netlist {a missing netlist is an error} -body {
    measure emitter_absent
} -returnCodes error -match glob -result {*emitter_absent.spice: netlist not found}

test garbled-resistor {a garbled resistance names its line} -body {
    measure emitter_garbled
} -returnCodes error -match glob -result {*emitter_garbled.spice line 11: expected a resistance in SPICE notation, got '6.O'}

test resistor-no-value {a resistor without its value names its line} -body {
    measure emitter_no_value
} -returnCodes error -match glob -result {*emitter_no_value.spice line 11: expected a resistor name, two nodes and a value, got 'Rw2 emitter_n1 GND'}

test garbled-parameter {a garbled rppd parameter names its line} -body {
    measure emitter_garbled_parameter
} -returnCodes error -match glob -result {*emitter_garbled_parameter.spice line 10: expected a value of l in SPICE notation, got '0.5uu'}

# The reader joins 'name = value' as SPICE does, so a node field written
# as =5u becomes a parameter of the node before it, and the line fails.
test equals-node {a node field that begins with = names its line} -body {
    measure emitter_equals_node
} -returnCodes error -match glob -result {*emitter_equals_node.spice line 10: expected parameters after the model name, got 'GND' after them}

# Call the instance reader on split fields, since the netlist reader's
# join never leaves a field that begins with =.
test equals-field {a field that begins with = is a parameter without its name} -body {
    ::pointbias::emitter::Instance "case line 1" {X5 emitter_n2 =5u GND rppd l=0.5u w=16.5u}
} -returnCodes error -result {case line 1: expected a parameter as name=value, got '=5u'}

test unknown-line {an element the reader does not take names its line} -body {
    measure emitter_unknown_line
} -returnCodes error -match glob -result {*emitter_unknown_line.spice line 11: expected an R, C or X line, got 'L1 VCC OUTP 1n'}

test unknown-model {an X line of another model names its line} -body {
    measure emitter_unknown_model
} -returnCodes error -match glob -result {*emitter_unknown_model.spice line 10: expected an X line of rppd or npn13g2, got model 'rsil'}

test short-npn {an npn13g2 with three nodes names its line} -body {
    measure emitter_short_npn
} -returnCodes error -match glob -result {*emitter_short_npn.spice line 5: expected an npn13g2 with 4 nodes (collector, base, emitter, substrate), got 3}

test no-inputs {a netlist with no input device is an error} -body {
    measure emitter_no_inputs
} -returnCodes error -match glob -result {*emitter_no_inputs.spice: no npn13g2 in .subckt driver_core has its base on INP or INN}

test three-inputs {three input devices are an error} -body {
    measure emitter_three_inputs
} -returnCodes error -match glob -result {*emitter_three_inputs.spice: expected 2 input devices on INP and 2 on INN, got 2 and 1}

test no-ends {a subcircuit without .ends is an error} -body {
    measure emitter_no_ends
} -returnCodes error -match glob -result {*emitter_no_ends.spice: .subckt driver_core on line 2 has no .ends}

test no-subckt {a netlist without the named subcircuit is an error} -body {
    ::pointbias::emitter::read_netlist [case emitter_clean.spice] driver_top
} -returnCodes error -match glob -result {*emitter_clean.spice: no .subckt driver_top}

test shared-emitter {two devices on one emitter node are an error} -body {
    measure emitter_shared
} -returnCodes error -match glob -result {*emitter_shared.spice line 5: X3 shares the emitter node emitter_n with X2; each input device needs its own}

test floating-emitter {an emitter node with no resistor is an error} -body {
    measure emitter_floating
} -returnCodes error -match glob -result {*emitter_floating.spice line 5: emitter node emitter_n2 of X3 has no resistor on it}

test target-negative {a negative target is an error} -body {
    measure emitter_clean -3
} -returnCodes error -result {target must be a positive number of ohm, got '-3'}

test target-zero {a zero target is an error} -body {
    measure emitter_clean 0
} -returnCodes error -result {target must be a positive number of ohm, got '0'}

test target-garbled {a target that is no number is an error} -body {
    measure emitter_clean 3.O
} -returnCodes error -result {target must be a positive number of ohm, got '3.O'}

test current-zero {a zero current is an error} -body {
    ::pointbias::emitter::measure [case emitter_clean.spice] [file join $folder current] 3.0 -current 0
} -returnCodes error -result {current must be a positive number of ampere, got '0'}

# the command
test command-passes {the command prints every device and both limits and exits 0} -body {
    lassign [command clean [list --target 3.0 [case emitter_clean.spice]]] status output
    progress "command on emitter_clean.spice:\n$output"
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 2] [lindex $lines 4] [lindex $lines 5]
} -result {0 6 {emitter_n1       N    5.85000 ohm    -2.50 %} {worst deviation emitter_n1 -2.50 % limit 10 % ok} {worst mismatch P 2.00 % limit 5 % ok}}

test command-fails {the command exits 1 on a failed limit} -body {
    lassign [command past [list --target 3.0 [case emitter_deviation_past.spice]]] status output
    list $status [lindex [split $output \n] end-1]
} -result {1 {worst deviation emitter_p1 +10.17 % limit 10 % FAIL}}

test command-missing {the command prints one line and exits 1 on a missing netlist} -body {
    command missing [list [case emitter_absent.spice]]
} -match glob -result {1 {error: *emitter_absent.spice: netlist not found}}

test command-target {the command prints one line and exits 1 on a bad target} -body {
    command target [list --target -3 [case emitter_clean.spice]]
} -result {1 {error: target must be a positive number of ohm, got '-3'}}

# the port stand-in
# Each port resistor of emitter_clean is set to 0.5 ohm, so every figure is
# 0.5 + 9.6 / 2 + 4 * 0.25 = 6.3 ohm.
test port-figures {the stand-in sets each port resistor} -body {
    set result [::pointbias::emitter::measure [case emitter_clean.spice] \
        [file join $folder port] 3.0 -port 0.5]
    report port $result
    lmap emitter {emitter_p1 emitter_p2 emitter_n1 emitter_n2} {
        near [dict get $result devices $emitter ohm] 6.3 1e-4
    }
} -result {1 1 1 1}

test port-two-resistors {an emitter node with two resistors to one node refuses the stand-in} -body {
    ::pointbias::emitter::measure [case emitter_two_ports.spice] [file join $folder port_two] 3.0 -port 0.5
} -returnCodes error -result {emitter node emitter_p1 has 2 resistors on it, both to tap_p1; the port stand-in needs one, or two that a third joins into a triangle}

# the port stand-in on triangles
# emitter_triangle has 2 and 2 ohm from emitter_p1 to its taps with 1 ohm
# across them, whose star is 0.8 ohm into a centre and 0.4 ohm to each tap,
# and 2 and 3 ohm from emitter_n2 with 1 ohm across, whose star is 1 ohm
# into the centre, 1/3 ohm to tap_n2a and 0.5 ohm to tap_n2b. Each tap has
# its 9.6 ohm segment to the shared 0.25 ohm return.
proc triangle_n2 {port} {
    set a [expr {1.0 / 3.0 + 9.6}]
    set b [expr {0.5 + 9.6}]
    return [expr {$port + $a * $b / ($a + $b) + 4.0 * 0.25}]
}

test triangle-figures {a triangle on the emitter node reads as its star} -body {
    set result [measure emitter_triangle]
    set expected [dict create emitter_p1 6.8 emitter_p2 6.12 emitter_n1 5.85 emitter_n2 [triangle_n2 1.0]]
    set checks {}
    dict for {emitter ohm} $expected {
        lappend checks $emitter [near [dict get $result devices $emitter ohm] $ohm 1e-4]
    }
    set checks
} -result {emitter_p1 1 emitter_p2 1 emitter_n1 1 emitter_n2 1}

test port-triangle-figures {the stand-in sets the port arm of each triangle's star} -body {
    set result [::pointbias::emitter::measure [case emitter_triangle.spice] \
        [file join $folder port_triangle] 3.0 -port 0.5]
    report port-triangle $result
    set expected [dict create emitter_p1 6.5 emitter_p2 6.3 emitter_n1 6.3 emitter_n2 [triangle_n2 0.5]]
    set checks {}
    dict for {emitter ohm} $expected {
        lappend checks $emitter [near [dict get $result devices $emitter ohm] $ohm 1e-4]
    }
    set checks
} -result {emitter_p1 1 emitter_p2 1 emitter_n1 1 emitter_n2 1}

test port-triangle-ohm {the stand-in keeps each device's port resistor as extracted, a triangle's as its star} -body {
    set netlist [::pointbias::emitter::port \
        [::pointbias::emitter::read_netlist [case emitter_triangle.spice]] 0.5]
    lmap device [dict get $netlist devices] {
        list [dict get $device emitter] [dict get $device shape] [format %.4f [dict get $device port_ohm]]
    }
} -result {{emitter_p1 triangle 0.8000} {emitter_p2 resistor 0.3200} {emitter_n1 resistor 0.0500} {emitter_n2 triangle 1.0000}}

test port-triangle-copy {the copy writes each triangle as its star with the port arm set} -setup {
    file mkdir $folder
    set copy [file join $folder port_triangle.spice]
} -body {
    ::pointbias::emitter::write_port [case emitter_triangle.spice] $copy 0.5
    set channel [open $copy]
    set lines [split [read $channel] \n]
    close $channel
    concat [lmap name {Rw0 Rw20 Rw21 Rw1 Rw3 Rw22 Rw23} {lsearch -inline $lines "$name *"}] \
        [llength [lsearch -all $lines {*npn13g2*}]]
} -result {{Rw0 emitter_p1_strap tap_p1a 0.4} {Rw20 emitter_p1_strap tap_p1b 0.4} {Rw21 emitter_p1 emitter_p1_strap 0.5} {Rw1 emitter_p2 tap_p2 0.5} {Rw3 emitter_n2_strap tap_n2a 0.3333333333} {Rw22 emitter_n2_strap tap_n2b 0.5} {Rw23 emitter_n2 emitter_n2_strap 0.5} 8}

test port-triangle-taken {a star centre takes a name that the netlist does not use} -setup {
    file mkdir $folder
    set copy [file join $folder port_triangle_taken.spice]
} -body {
    set netlist [::pointbias::emitter::write_port [case emitter_triangle_taken.spice] $copy 0.5]
    set channel [open $copy]
    set lines [split [read $channel] \n]
    close $channel
    set result [::pointbias::emitter::measure [case emitter_triangle_taken.spice] \
        [file join $folder port_triangle_taken] 3.0 -port 0.5]
    list [lsearch -inline $lines {Rw21 *}] [near [dict get $result devices emitter_p1 ohm] 6.5 1e-4]
} -result {{Rw21 emitter_p1 emitter_p1_strap_ 0.5} 1}

test port-open-pair {two resistors to two taps with none across them refuse the stand-in} -body {
    ::pointbias::emitter::measure [case emitter_open_pair.spice] [file join $folder port_open] 3.0 -port 0.5
} -returnCodes error -result {emitter node emitter_p1 has 2 resistors on it, to tap_p1a and tap_p1b, and 0 between those; the port stand-in needs one, or two that a third joins into a triangle}

test port-triangle-shared {two triangles that share the resistor across them refuse the stand-in} -body {
    ::pointbias::emitter::measure [case emitter_triangle_shared.spice] [file join $folder port_shared] 3.0 -port 0.5
} -returnCodes error -result {resistor Rw21 joins the port resistors of emitter_p1 and emitter_p2; the port stand-in needs each emitter node's own}

test port-loop {a resistor with both ends on the emitter node refuses the stand-in} -body {
    ::pointbias::emitter::measure [case emitter_port_loop.spice] [file join $folder port_loop] 3.0 -port 0.5
} -returnCodes error -result {emitter node emitter_p1 has a resistor Rw20 with both ends on it; the port stand-in needs one, or two that a third joins into a triangle}

test port-three-resistors {an emitter node with three resistors refuses the stand-in} -body {
    ::pointbias::emitter::measure [case emitter_three_ports.spice] [file join $folder port_three] 3.0 -port 0.5
} -returnCodes error -result {emitter node emitter_p1 has 3 resistors on it; the port stand-in needs one, or two that a third joins into a triangle}

test port-garbled {a port resistance that is no number is an error} -body {
    ::pointbias::emitter::measure [case emitter_clean.spice] [file join $folder port_garbled] 3.0 -port 0.5x
} -returnCodes error -result {port resistance must be a positive number of ohm, got '0.5x'}

test port-zero {a port resistance of zero is an error} -body {
    ::pointbias::emitter::measure [case emitter_clean.spice] [file join $folder port_zero] 3.0 -port 0
} -returnCodes error -result {port resistance must be a positive number of ohm, got '0'}

test port-copy {the copy has the new port resistors and keeps the npn13g2 lines} -setup {
    file mkdir $folder
    set copy [file join $folder port_copy.spice]
} -body {
    ::pointbias::emitter::write_port [case emitter_clean.spice] $copy 0.5
    set channel [open $copy]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -inline $lines {Rw0 *}] [lsearch -inline $lines {Rw3 *}] \
        [llength [lsearch -all $lines {*npn13g2*}]] [lsearch -inline $lines {Rw12 *}]
} -result {{Rw0 emitter_p1 tap_p1 0.5} {Rw3 emitter_n2 tap_n2 0.5} 8 {Rw12 ground_return GND 250m}}

test port-copy-continued {a port resistor on two lines is not copied} -setup {
    file mkdir $folder
} -body {
    ::pointbias::emitter::write_port [case emitter_port_continued.spice] \
        [file join $folder port_continued.spice] 0.5
} -returnCodes error -match glob -result {*emitter_port_continued.spice line 14: the port resistor Rw2 must stand on one line to be replaced}

# the extraction of the driver core
# signoff's extraction puts each npn13G2's emitter port on one emitter
# finger, so the port resistor draws the device's whole current through that
# finger's two Via1 cuts. This test holds that extraction as it is, and
# signoff/pending lists it as a miss until signoff places the port on the
# Metal2 pin.
test extraction {the extracted driver core holds the limits at the sizing's degeneration a half} -body {
    progress "netlist $extraction, target $degeneration ohm a half"
    if {[catch {::pointbias::emitter::measure $extraction [file join $folder extraction] $degeneration} result]} {
        progress "extraction: $result"
        error $result
    }
    report extraction $result
    list [dict get $result deviation pass] [dict get $result mismatch pass]
} -result {1 1}

# the stand-in for the extraction
# The port resistor of each input device is set to the strap's hand
# calculation, from the Metal2 pin to the heads. The extraction writes some
# ports as a triangle into the two emitter heads, which the stand-in turns
# back into its star, so every device's port arm must read alike.
source [case core_wiring.tcl]
set strap_ohm [::core_wiring::strap]

test stand-in-ports {the four port resistors of the extraction, as star arms, lie within 1 % of each other} -body {
    set netlist [::pointbias::emitter::port [::pointbias::emitter::read_netlist $extraction] $strap_ohm]
    set figures {}
    foreach device [dict get $netlist devices] {
        progress [format "port: %s %s %s %.5f ohm" [dict get $device emitter] [dict get $device half] \
            [dict get $device shape] [dict get $device port_ohm]]
        lappend figures [dict get $device port_ohm]
    }
    set figures [lsort -real $figures]
    list [llength $figures] [expr {[lindex $figures end] <= 1.01 * [lindex $figures 0]}]
} -result {4 1}

test stand-in {the extraction with the strap at its pin holds the limits at the sizing's degeneration a half} -body {
    progress [format "netlist %s, port resistors set to the strap, %.4f ohm, target %s ohm a half" \
        $extraction $strap_ohm $degeneration]
    set result [::pointbias::emitter::measure $extraction [file join $folder stand_in] $degeneration -port $strap_ohm]
    report stand-in $result
    list [dict get $result deviation pass] [dict get $result mismatch pass]
} -result {1 1}

# the hand calculation's drawing against the GDS
# The hand calculation takes the least cut count of each via area, which
# must not exceed what Magic drew and must lie within 20 % of it, and the
# plane's height as drawn. A missing GDS fails here.
set gds [file join $root build gds driver_core.gds]

proc drawn_cuts {layer box} {
    set output [exec klayout -zz -r [file join $::here count_cuts.py] \
        -rd gds=$::gds -rd cell=driver_core -rd layer=$layer -rd box=[join $box ,]]
    if {![regexp {cuts = ([0-9]+)} $output -> cuts]} {
        error "count_cuts.py printed no count: $output"
    }
    return $cuts
}

test hand-sizes {the hand calculation's via areas and plane are those of the GDS} -body {
    if {![file exists $gds]} {
        error "$gds not found; run make layout"
    }
    set areas [::core_wiring::areas]
    set checks {}
    foreach {name layer least} [list strip 19/0 $::core_wiring::strip_cuts \
            plate 19/0 $::core_wiring::plate_cuts plate 29/0 $::core_wiring::plate_cuts] {
        set drawn [drawn_cuts $layer [dict get $areas $name]]
        progress "hand: $name $layer least $least cuts, drawn $drawn"
        lappend checks $name [expr {$least <= $drawn && $least >= 0.8 * $drawn}]
    }
    set output [exec klayout -zz -r [case emitter_plane.py] -rd gds=$gds -rd cell=driver_core]
    if {![regexp {plane = \S+ (\S+) \S+ (\S+)} $output -> low high]} {
        error "emitter_plane.py printed no plane: $output"
    }
    progress [format "hand: plane %.3f um high, drawn %.3f um" $::core_wiring::plane_height [expr {$high - $low}]]
    lappend checks plane [expr {abs($high - $low - $::core_wiring::plane_height) < 1e-3}]
} -result {strip 1 plate 1 plate 1 plane 1}

# the stand-in against the hand calculation
# Each device is its two segments at the card's R(W, L, T), the strap and
# its ground return. The stand-in's port resistors are the hand strap, so
# the comparison holds the segments, the heads and the return. The wiring
# alone is held within 25 %, which a factor of 2 in any part of it breaks.
test hand-calculation {each stand-in figure is the hand calculation within 2 %, its wiring within 25 %} -body {
    set result [::pointbias::emitter::measure $extraction [file join $folder hand] $degeneration -port $strap_ohm]
    set pair [expr {[::pointbias::card::resistor rppd [dict get $core degeneration_w] \
        [dict get $core degeneration_l]] / 2.0}]
    set checks {}
    dict for {emitter device} [dict get $result devices] {
        set half [dict get $device half]
        set wiring [expr {$strap_ohm + [::core_wiring::ground $half]}]
        set ohm [dict get $device ohm]
        progress [format "hand: %s %s segments %.4f + strap %.4f + ground %.4f = %.4f ohm, extraction %.4f ohm (%+.2f %%), wiring %.4f against %.4f ohm" \
            $emitter $half $pair $strap_ohm [::core_wiring::ground $half] [expr {$pair + $wiring}] \
            $ohm [expr {100.0 * ($ohm / ($pair + $wiring) - 1.0)}] [expr {$ohm - $pair}] $wiring]
        lappend checks [near $ohm [expr {$pair + $wiring}] 0.02] [near [expr {$ohm - $pair}] $wiring 0.25]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

cleanupTests
