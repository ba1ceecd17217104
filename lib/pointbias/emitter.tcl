# Emitter path figure

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::emitter 0.1

namespace eval ::pointbias::emitter {
    namespace export read_netlist port write_port deck judge measure main
    namespace export read_wires replica_deck judge_replica measure_replica

    # limits of the driver core
    # Each device's figure must lie within 10 % of twice its half's
    # degeneration target. The mismatch of a half is the difference of its
    # two figures over the smaller of the two, and must be 5 % or less.
    variable deviation_limit 0.10
    variable mismatch_limit 0.05

    # A figure at exactly its limit passes. The relative margin only absorbs
    # binary rounding, such as 6.6 / 6.0 - 1 coming out above 0.1.
    variable rounding 1e-9

    # the current forced into each emitter node
    variable current 1e-3

    # Every port but GND is tied to ground through this resistance, so that
    # the ports that only reach the removed devices do not float.
    variable tie_ohm 1e9

    # limit of the bias cell's replica
    # The replica's wiring on the extraction must lie within 2 % of the
    # sizing's wiring_extracted, which the drawn resistor leaves out.
    variable wiring_limit 0.02

    # the replica's emitter net on the bias cell
    variable replica_emitter replica_emitter

    # halves by the base port of their input devices
    variable halves {inp P inn N}

    # the repository, for the command's default run folder
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# raise one line of error
proc ::pointbias::emitter::Fail {message} {
    error $message {} {POINTBIAS EMITTER}
}

# read a number of an element line
proc ::pointbias::emitter::Number {where what text} {
    if {[catch {::pointbias::spice::value $text} value]} {
        Fail "$where: expected $what in SPICE notation, got '$text'"
    }
    return $value
}

# read an R or C line
proc ::pointbias::emitter::TwoTerminal {where fields} {
    set kind [expr {[string match -nocase r* [lindex $fields 0]] ? "resistor" : "capacitor"}]
    if {[llength $fields] != 4} {
        Fail "$where: expected a $kind name, two nodes and a value, got '[join $fields]'"
    }
    lassign $fields name first second text
    if {$kind eq "resistor"} {
        set value [Number $where "a resistance" $text]
        if {$value <= 0} {
            Fail "$where: expected a positive resistance, got '$text'"
        }
    } else {
        set value [Number $where "a capacitance" $text]
        if {$value < 0} {
            Fail "$where: expected a capacitance of zero or more, got '$text'"
        }
    }
    return [dict create kind $kind name $name nodes [list $first $second] value $value]
}

# read an X line of rppd or npn13g2
proc ::pointbias::emitter::Instance {where fields} {
    # split the nodes and model from the parameters
    set name [lindex $fields 0]
    set positional {}
    set parameters [dict create]
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {
            if {[dict size $parameters] > 0} {
                Fail "$where: expected parameters after the model name, got '$field' after them"
            }
            lappend positional $field
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $field -> key text]} {
            Fail "$where: expected a parameter as name=value, got '$field'"
        }
        dict set parameters [string tolower $key] [Number $where "a value of $key" $text]
    }
    if {[llength $positional] == 0} {
        Fail "$where: expected nodes and a model name after $name"
    }
    set model [string tolower [lindex $positional end]]
    set nodes [lrange $positional 0 end-1]

    # check the node count of the model
    switch -- $model {
        rppd {
            if {[llength $nodes] != 3} {
                Fail "$where: expected an rppd with 3 nodes (two ends and the body), got [llength $nodes]"
            }
            set kind segment
        }
        npn13g2 {
            if {[llength $nodes] != 4} {
                Fail "$where: expected an npn13g2 with 4 nodes (collector, base, emitter, substrate), got [llength $nodes]"
            }
            set kind npn
        }
        default {
            Fail "$where: expected an X line of rppd or npn13g2, got model '[lindex $positional end]'"
        }
    }
    return [dict create kind $kind name $name nodes $nodes parameters $parameters]
}

# find one subcircuit of a netlist
#
# Returns a dict of the subcircuit's ports, the line of its header and its
# body up to .ends as a list of line number and text, with each '=' joined
# to its neighbours. The subcircuit must have a GND port.
proc ::pointbias::emitter::Subcircuit {path subckt} {
    set statements [::pointbias::spice::statements $path]

    # find the subcircuit
    set start -1
    set index 0
    foreach statement $statements {
        lassign $statement number text
        set fields [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $fields 0] .subckt]
                && [string equal -nocase [lindex $fields 1] $subckt]} {
            if {$start >= 0} {
                Fail "$path line $number: .subckt $subckt defined a second time"
            }
            set start $index
        }
        incr index
    }
    if {$start < 0} {
        Fail "$path: no .subckt $subckt"
    }
    lassign [lindex $statements $start] header_line header
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    foreach port $ports {
        if {[string first = $port] >= 0} {
            Fail "$path line $header_line: expected port names on the .subckt line, got '$port'"
        }
    }
    if {[lsearch -nocase -exact $ports GND] < 0} {
        Fail "$path line $header_line: .subckt $subckt has no GND port"
    }

    # take the body up to .ends
    set body {}
    set ended 0
    foreach statement [lrange $statements $start+1 end] {
        lassign $statement number text
        set text [regsub -all {\s*=\s*} $text =]
        set fields [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $fields 0] .ends]} {
            if {[llength $fields] > 1 && ![string equal -nocase [lindex $fields 1] $subckt]} {
                Fail "$path line $number: expected .ends $subckt, got '$text'"
            }
            set ended 1
            break
        }
        lappend body [list $number $text]
    }
    if {!$ended} {
        Fail "$path: .subckt $subckt on line $header_line has no .ends"
    }
    return [dict create ports $ports header_line $header_line body $body]
}

# read one subcircuit of an extracted netlist
#
# Returns a dict of the subcircuit's name, its ports, its body lines without
# the npn13g2 lines, the input devices, P half first and each half in
# netlist order, every resistor and every node name. Lines outside the
# subcircuit are not read.
proc ::pointbias::emitter::read_netlist {path {subckt driver_core}} {
    variable halves
    set subcircuit [Subcircuit $path $subckt]
    set ports [dict get $subcircuit ports]

    # read the body
    set body {}
    set npns {}
    set resistive {}
    set resistors {}
    set names [dict create]
    foreach statement [dict get $subcircuit body] {
        lassign $statement number text
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $fields 0]]
        switch -glob -- $first {
            r* - c* {
                set element [TwoTerminal $where $fields]
            }
            x* {
                set element [Instance $where $fields]
            }
            default {
                Fail "$where: expected an R, C or X line, got '$text'"
            }
        }
        dict set element line $number

        # note every node name
        foreach node [dict get $element nodes] {
            dict set names [string tolower $node] 1
        }

        # keep every line but the npn13g2 devices
        if {[dict get $element kind] eq "npn"} {
            lappend npns $element
            continue
        }
        lappend body $text

        # note the nodes with a DC path
        if {[dict get $element kind] eq "resistor"} {
            lappend resistive {*}[dict get $element nodes]
            dict set element index [expr {[llength $body] - 1}]
            lappend resistors $element
        } elseif {[dict get $element kind] eq "segment"} {
            lappend resistive {*}[lrange [dict get $element nodes] 0 1]
        }
    }

    # pick the input devices by their base port
    set devices {}
    set counts [dict create P 0 N 0]
    foreach npn $npns {
        lassign [dict get $npn nodes] collector base emitter substrate
        set key [string tolower $base]
        if {![dict exists $halves $key]} {
            continue
        }
        set half [dict get $halves $key]
        dict incr counts $half
        lappend devices [dict create instance [dict get $npn name] half $half \
            emitter $emitter line [dict get $npn line]]
    }
    if {[llength $devices] == 0} {
        Fail "$path: no npn13g2 in .subckt $subckt has its base on INP or INN"
    }
    if {[dict get $counts P] != 2 || [dict get $counts N] != 2} {
        Fail "$path: expected 2 input devices on INP and 2 on INN, got [dict get $counts P] and [dict get $counts N]"
    }

    # check that each emitter node can be measured
    set seen [dict create]
    foreach device $devices {
        dict with device {}
        set where "$path line $line"
        set key [string tolower $emitter]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $emitter]} {
            Fail "$where: emitter node '$emitter' of $instance is not a plain name of letters, digits and _"
        }
        if {[lsearch -nocase -exact $ports $emitter] >= 0} {
            Fail "$where: emitter node $emitter of $instance is a port of .subckt $subckt"
        }
        if {[dict exists $seen $key]} {
            Fail "$where: $instance shares the emitter node $emitter with [dict get $seen $key]; each input device needs its own"
        }
        dict set seen $key $instance
        if {[lsearch -nocase -exact $resistive $emitter] < 0} {
            Fail "$where: emitter node $emitter of $instance has no resistor on it"
        }
    }

    # note the resistors on each emitter node
    set noted {}
    foreach device $devices {
        set on {}
        foreach resistor $resistors {
            if {[lsearch -nocase -exact [dict get $resistor nodes] [dict get $device emitter]] >= 0} {
                lappend on $resistor
            }
        }
        dict set device resistors $on
        lappend noted $device
    }
    set devices $noted

    # order the devices by half, P first
    set ordered {}
    foreach half {P N} {
        foreach device $devices {
            if {[dict get $device half] eq $half} {
                lappend ordered $device
            }
        }
    }
    return [dict create name $subckt ports $ports body $body devices $ordered \
        network $resistors node_names [dict keys $names]]
}

# set each input device's emitter port resistor to a given value
#
# signoff's rc extraction puts the port of an npn13G2 emitter on one emitter
# finger's Metal1, so the one resistor from that port into the strap carries
# the finger's two Via1 cuts as well as the strap. The stand-in check sets
# that resistor to the strap's hand calculation instead.
#
# The extraction either writes that resistor alone, a star arm into a node
# of the strap, or drops the strap's node and writes its star as a
# triangle: a resistor from the port to each of two nodes and a third
# between those. A triangle is written back as its star around a new node,
# with the port arm at the given value. Any other shape is refused.
proc ::pointbias::emitter::port {netlist ohm} {
    if {[catch {::pointbias::spice::value $ohm} value] || $value <= 0} {
        Fail "port resistance must be a positive number of ohm, got '$ohm'"
    }
    set body [dict get $netlist body]
    set taken [dict create]
    foreach name [dict get $netlist node_names] {
        dict set taken $name 1
    }
    set owners [dict create]
    set devices {}
    foreach device [dict get $netlist devices] {
        set emitter [dict get $device emitter]
        set resistors [dict get $device resistors]
        set refusal "the port stand-in needs one, or two that a third joins into a triangle"

        # one resistor, set in place
        if {[llength $resistors] == 1} {
            set resistor [lindex $resistors 0]
            lassign [dict get $resistor nodes] first second
            set written [list [dict get $resistor name] \
                [list [dict get $resistor name] $first $second $value]]
            dict set device shape resistor
            dict set device port_ohm [dict get $resistor value]
        } elseif {[llength $resistors] == 2} {
            # find the tap at the far end of each resistor
            set far {}
            foreach resistor $resistors {
                set other [lsearch -inline -not -nocase -exact [dict get $resistor nodes] $emitter]
                if {$other eq ""} {
                    Fail "emitter node $emitter has a resistor [dict get $resistor name] with both ends on it; $refusal"
                }
                lappend far $other
            }
            lassign $far tap_a tap_b
            if {[string equal -nocase $tap_a $tap_b]} {
                Fail "emitter node $emitter has 2 resistors on it, both to $tap_a; $refusal"
            }

            # find the one resistor across the two taps
            set across {}
            foreach resistor [dict get $netlist network] {
                set nodes [string tolower [dict get $resistor nodes]]
                if {[lsort $nodes] eq [lsort [string tolower [list $tap_a $tap_b]]]} {
                    lappend across $resistor
                }
            }
            if {[llength $across] != 1} {
                Fail "emitter node $emitter has 2 resistors on it, to $tap_a and $tap_b, and [llength $across] between those; $refusal"
            }
            set across [lindex $across 0]

            # name the star's centre
            set centre ${emitter}_strap
            while {[dict exists $taken [string tolower $centre]]} {
                append centre _
            }
            dict set taken [string tolower $centre] 1

            # turn the triangle into its star
            lassign $resistors to_a to_b
            set r_a [dict get $to_a value]
            set r_b [dict get $to_b value]
            set r_across [dict get $across value]
            set sum [expr {$r_a + $r_b + $r_across}]
            set written [list \
                [dict get $to_a name] [list [dict get $to_a name] $centre $tap_a [expr {$r_a * $r_across / $sum}]] \
                [dict get $to_b name] [list [dict get $to_b name] $centre $tap_b [expr {$r_b * $r_across / $sum}]] \
                [dict get $across name] [list [dict get $across name] $emitter $centre $value]]
            set resistors [list $to_a $to_b $across]
            dict set device shape triangle
            dict set device port_ohm [expr {$r_a * $r_b / $sum}]
        } else {
            Fail "emitter node $emitter has [llength $resistors] resistors on it; $refusal"
        }

        # write the new lines into the body, each resistor once
        set changes {}
        foreach resistor $resistors {
            lassign [dict get $written [dict get $resistor name]] name first second ohm
            if {[dict exists $owners $name]} {
                Fail "resistor $name joins the port resistors of [dict get $owners $name] and $emitter; the port stand-in needs each emitter node's own"
            }
            dict set owners $name $emitter
            set text "$name $first $second [format %.10g $ohm]"
            lset body [dict get $resistor index] $text
            lappend changes [dict create name $name line [dict get $resistor line] text $text]
        }
        dict set device changes $changes
        lappend devices $device
    }
    dict set netlist body $body
    dict set netlist devices $devices
    dict set netlist port_ohm $value
    return $netlist
}

# write a copy of a netlist with the emitter port resistors set
#
# The copy keeps every other line, the npn13g2 devices included, so that a
# bench can simulate it in place of the extraction.
proc ::pointbias::emitter::write_port {path output ohm {subckt driver_core}} {
    set netlist [port [read_netlist $path $subckt] $ohm]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # replace each changed resistor's line
    foreach device [dict get $netlist devices] {
        foreach change [dict get $device changes] {
            set number [dict get $change line]
            set fields [regexp -all -inline {\S+} [lindex $lines $number-1]]
            if {[llength $fields] != 4 || [lindex $fields 0] ne [dict get $change name]} {
                Fail "$path line $number: the port resistor [dict get $change name] must stand on one line to be replaced"
            }
            lset lines $number-1 [dict get $change text]
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $netlist
}

# the op deck of one netlist
proc ::pointbias::emitter::deck {netlist {current 1e-3}} {
    variable tie_ohm
    dict with netlist {}
    set emitters [lmap device $devices {dict get $device emitter}]
    set amps [format %.10g $current]

    # The copy of the subcircuit brings the emitter nodes out as extra ports,
    # because an element of the top level cannot name a node inside it.
    set lines [list "$name emitter paths" ".lib cornerRES.lib res_typ" ""]

    # Removing the npn13g2 lines leaves the cascode nets and the nets of
    # capacitors alone without a DC path, and ngspice then fails on a
    # singular matrix. rshunt puts 1e12 ohm from every node to ground, which
    # moves a 6 ohm figure by less than 1e-10.
    lappend lines "* every node to ground through 1e12 ohm" ".option rshunt=1e12" ""
    lappend lines "* subcircuit without its npn13g2 lines" \
        ".subckt $name [join $ports] [join $emitters]" {*}$body ".ends $name" ""

    # instantiate with GND as ground
    set nodes [lmap port $ports {expr {[string equal -nocase $port GND] ? "0" : $port}}]
    lappend lines "xcore [join $nodes] [join $emitters] $name" ""

    # tie the other ports to ground
    lappend lines "* ports tied to ground"
    foreach port $ports {
        if {![string equal -nocase $port GND]} {
            lappend lines "rtie_$port $port 0 [format %g $tie_ohm]"
        }
    }
    lappend lines ""

    # force one current into each emitter node
    lappend lines "* one current into each emitter node"
    foreach emitter $emitters {
        lappend lines "iforce_$emitter 0 $emitter $amps"
    }
    lappend lines "" ".control" "op"

    # print each node's voltage over its current
    foreach emitter $emitters {
        lappend lines "let ${emitter}_ohm = v($emitter) / $amps" \
            "echo \"${emitter}_ohm = \$&${emitter}_ohm\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# read a command's options over their defaults
proc ::pointbias::emitter::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        Fail "option '[lindex $arguments end]' needs a value"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            Fail "unknown option '$key'; use [join [dict keys $defaults] {, }]"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# check a forced current in ampere
proc ::pointbias::emitter::Current {text} {
    if {[catch {::pointbias::spice::value $text} amps] || $amps <= 0} {
        Fail "current must be a positive number of ampere, got '$text'"
    }
    return $amps
}

# check a target in ohm
proc ::pointbias::emitter::Target {target} {
    if {[catch {::pointbias::spice::value $target} value] || $value <= 0} {
        Fail "target must be a positive number of ohm, got '$target'"
    }
    return $value
}

# judge the figures against the limits
#
# Devices is a list of dicts with emitter, half and ohm. The target is the
# degeneration of a half, so each device is held to twice the target.
proc ::pointbias::emitter::judge {devices target} {
    variable deviation_limit
    variable mismatch_limit
    variable rounding
    set target [Target $target]
    set device_target [expr {2.0 * $target}]

    # deviation of each device
    set result [dict create target_ohm $target device_target_ohm $device_target]
    set worst {}
    set figures [dict create P {} N {}]
    foreach device $devices {
        set emitter [dict get $device emitter]
        set half [dict get $device half]
        set ohm [dict get $device ohm]
        if {$half ni {P N}} {
            Fail "half of $emitter must be P or N, got '$half'"
        }
        if {![string is double -strict $ohm] || $ohm <= 0} {
            Fail "figure of $emitter is '$ohm' ohm, not a positive number"
        }
        set deviation [expr {$ohm / $device_target - 1.0}]
        set instance [expr {[dict exists $device instance] ? [dict get $device instance] : ""}]
        dict set result devices $emitter [dict create instance $instance half $half \
            ohm $ohm deviation $deviation]
        dict lappend figures $half $ohm $emitter
        if {$worst eq {} || abs($deviation) > abs([lindex $worst 1])} {
            set worst [list $emitter $deviation]
        }
    }
    lassign $worst emitter deviation
    dict set result deviation [dict create device $emitter value $deviation \
        limit $deviation_limit \
        pass [expr {abs($deviation) <= $deviation_limit * (1.0 + $rounding)}]]

    # mismatch within each half, over the smaller figure
    set worst {}
    foreach half {P N} {
        if {[llength [dict get $figures $half]] != 4} {
            Fail "half $half needs 2 devices, got [expr {[llength [dict get $figures $half]] / 2}]"
        }
        lassign [dict get $figures $half] first first_name second second_name
        set mismatch [expr {abs($first - $second) / min($first, $second)}]
        dict set result halves $half [dict create devices [list $first_name $second_name] \
            mismatch $mismatch]
        if {$worst eq {} || $mismatch > [lindex $worst 1]} {
            set worst [list $half $mismatch]
        }
    }
    lassign $worst half mismatch
    dict set result mismatch [dict create half $half value $mismatch limit $mismatch_limit \
        pass [expr {$mismatch <= $mismatch_limit * (1.0 + $rounding)}]]
    dict set result pass [expr {[dict get $result deviation pass] && [dict get $result mismatch pass]}]
    return $result
}

# measure the emitter paths of a netlist in a run folder
#
# Options are -subckt (default driver_core), -current (default 1 mA) and
# -port, which sets each input device's emitter port resistor first.
proc ::pointbias::emitter::measure {path folder target args} {
    variable current
    set options [Options [dict create -subckt driver_core -current $current -port {}] $args]

    # check the numbers before the run
    Target $target
    set amps [Current [dict get $options -current]]

    # read, simulate and judge
    set netlist [read_netlist $path [dict get $options -subckt]]
    if {[dict get $options -port] ne {}} {
        set netlist [port $netlist [dict get $options -port]]
    }
    set figures [::pointbias::spice::run $folder [deck $netlist $amps]]
    set lowered [dict create]
    dict for {name value} $figures {
        dict set lowered [string tolower $name] $value
    }
    set devices {}
    foreach device [dict get $netlist devices] {
        set name [string tolower [dict get $device emitter]]_ohm
        if {![dict exists $lowered $name]} {
            Fail "the run in $folder printed no $name"
        }
        lappend devices [dict merge $device [dict create ohm [dict get $lowered $name]]]
    }
    return [judge $devices $target]
}

# read the wire resistors of one subcircuit
#
# Returns a dict of the subcircuit's name, its ports, its resistors and its
# rppd segments. Every other device and every capacitor is dropped, so that
# the resistors are the layout's wiring alone.
proc ::pointbias::emitter::read_wires {path {subckt driver_bias}} {
    set subcircuit [Subcircuit $path $subckt]
    set resistors {}
    set segments {}
    foreach statement [dict get $subcircuit body] {
        lassign $statement number text
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $text]
        switch -glob -- [string tolower [lindex $fields 0]] {
            r* {
                set element [TwoTerminal $where $fields]
                dict set element line $number
                lappend resistors $element
            }
            c* {
                # drop the capacitors
                continue
            }
            x* {
                # keep the rppd lines and drop every other device
                set model [lindex [lsearch -all -inline -not [lrange $fields 1 end] *=*] end]
                if {[string equal -nocase $model rppd]} {
                    set element [Instance $where $fields]
                    dict set element line $number
                    lappend segments $element
                }
            }
            default {
                Fail "$where: expected an R, C or X line, got '$text'"
            }
        }
    }
    return [dict create name $subckt ports [dict get $subcircuit ports] \
        resistors $resistors segments $segments]
}

# group the nodes that resistors join
#
# Returns a dict from each node of a resistor, lower case, to the first
# node of its group.
proc ::pointbias::emitter::Groups {resistors} {
    set parent [dict create]
    foreach resistor $resistors {
        # find the root of each end
        set roots {}
        foreach node [dict get $resistor nodes] {
            set node [string tolower $node]
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
            while {[dict get $parent $node] ne $node} {
                set node [dict get $parent $node]
            }
            lappend roots $node
        }

        # join the two roots
        lassign $roots first second
        dict set parent $second $first
    }

    # point each node at its root
    set groups [dict create]
    foreach node [dict keys $parent] {
        set root $node
        while {[dict get $parent $root] ne $root} {
            set root [dict get $parent $root]
        }
        dict set groups $node $root
    }
    return $groups
}

# find the replica's resistor and the ends of its two paths
#
# Magic names each piece of a net after the net with a '__' suffix, so the
# replica's resistor is the one rppd with an end on the emitter's net. That
# end closes the emitter path and the other end opens the ground path to
# the GND port.
proc ::pointbias::emitter::Replica {path netlist emitter} {
    set subckt [dict get $netlist name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $emitter]} {
        Fail "replica emitter node '$emitter' is not a plain name of letters, digits and _"
    }
    set net [string tolower $emitter]
    set groups [Groups [dict get $netlist resistors]]
    set ground [lsearch -inline -nocase -exact [dict get $netlist ports] GND]

    # check the emitter node
    if {![dict exists $groups $net]} {
        Fail "$path: no wire resistor of .subckt $subckt has the node $emitter"
    }

    # find the rppd ends on the emitter's net
    set found {}
    foreach segment [dict get $netlist segments] {
        lassign [dict get $segment nodes] first second
        foreach {near far} [list $first $second $second $first] {
            set key [string tolower $near]
            if {$key eq $net || [string match ${net}__* $key]} {
                lappend found [list $segment $near $far]
            }
        }
    }
    if {[llength $found] != 1} {
        set names [lmap end $found {dict get [lindex $end 0] name}]
        Fail "$path: expected one rppd end on net $emitter in .subckt $subckt, got [llength $found][expr {[llength $names] ? " ([join $names {, }])" : ""}]"
    }
    lassign [lindex $found 0] segment near far
    set name [dict get $segment name]
    set where "$path line [dict get $segment line]"

    # check both paths
    if {![Joined $groups $emitter $near]} {
        Fail "$where: no wire path from $emitter to $near, the end of $name on its net"
    }
    if {![Joined $groups $far $ground]} {
        Fail "$where: no wire path from $far, the other end of $name, to $ground"
    }
    if {[Joined $groups $emitter $far]} {
        Fail "$where: the wires join $emitter to $far around $name"
    }
    return [dict create instance $name line [dict get $segment line] \
        parameters [dict get $segment parameters] emitter $emitter \
        replica_end $near ground_end $far ground $ground]
}

# check that two nodes are one or that resistors join them
proc ::pointbias::emitter::Joined {groups first second} {
    set first [string tolower $first]
    set second [string tolower $second]
    if {$first eq $second} {
        return 1
    }
    if {![dict exists $groups $first] || ![dict exists $groups $second]} {
        return 0
    }
    return [expr {[dict get $groups $first] eq [dict get $groups $second]}]
}

# the op deck of the replica's two paths
#
# Paths is the dict of Replica. One source drives the current into the
# emitter node and takes it back at the resistor's replica end, and another
# drives it into the ground end and takes it back at GND. Replica has
# checked that the wires of the two paths do not meet, so that neither
# current flows through the other path.
proc ::pointbias::emitter::replica_deck {netlist paths {current 1e-3}} {
    set amps [format %.10g $current]
    dict with paths {}
    set lines [list "[dict get $netlist name] replica wiring" ""]

    # The emitter path and the nets that only reached the dropped devices
    # have no DC path to ground, and ngspice then fails on a singular
    # matrix. rshunt puts 1e12 ohm from every node to ground, which moves a
    # path of a few ohm by less than 1e-10.
    lappend lines "* every node to ground through 1e12 ohm" ".option rshunt=1e12" ""

    # write the wires with GND as ground
    lappend lines "* wire resistors alone, GND as ground"
    foreach resistor [dict get $netlist resistors] {
        set nodes [lmap node [dict get $resistor nodes] {Ground $node $ground}]
        lappend lines "[dict get $resistor name] [join $nodes] [format %.10g [dict get $resistor value]]"
    }
    lappend lines ""

    # force one current through each path
    lappend lines "* one current through each path" \
        "iemitter_path [Ground $replica_end $ground] [Ground $emitter $ground] $amps" \
        "iground_path 0 [Ground $ground_end $ground] $amps" "" ".control" "op"

    # print each path's drop over its current
    lappend lines \
        "let emitter_path_ohm = ([Voltage $emitter $ground] - [Voltage $replica_end $ground]) / $amps" \
        "echo \"emitter_path_ohm = \$&emitter_path_ohm\"" \
        "let ground_path_ohm = [Voltage $ground_end $ground] / $amps" \
        "echo \"ground_path_ohm = \$&ground_path_ohm\"" ".endc" ".end"
    return [join $lines \n]
}

# write a node of the deck, with the GND port as ground
proc ::pointbias::emitter::Ground {node ground} {
    return [expr {[string equal -nocase $node $ground] ? "0" : $node}]
}

# the voltage of a node in a control block
# ngspice prints nothing for v(0), so ground is written as 0.
proc ::pointbias::emitter::Voltage {node ground} {
    return [expr {[string equal -nocase $node $ground] ? "0" : "v($node)"}]
}

# judge the replica's wiring against the sizing's
#
# The deviation is the measured wiring over the sizing's, less one.
proc ::pointbias::emitter::judge_replica {ohm wiring} {
    variable wiring_limit
    variable rounding
    set wiring [Target $wiring]
    if {![string is double -strict $ohm] || $ohm <= 0} {
        Fail "replica wiring is '$ohm' ohm, not a positive number"
    }
    set deviation [expr {$ohm / $wiring - 1.0}]
    return [dict create ohm $ohm wiring_ohm $wiring deviation $deviation limit $wiring_limit \
        pass [expr {abs($deviation) <= $wiring_limit * (1.0 + $rounding)}]]
}

# measure the replica's wiring of a netlist in a run folder
#
# Wiring is the sizing's wiring_extracted in ohm. Options are -subckt
# (default driver_bias), -emitter (default replica_emitter) and -current
# (default 1 mA). The result holds the replica's resistor and the ends of
# its paths, the emitter and ground paths in ohm, their sum and the
# judgement.
proc ::pointbias::emitter::measure_replica {path folder wiring args} {
    variable current
    variable replica_emitter
    set options [Options [dict create -subckt driver_bias -emitter $replica_emitter \
        -current $current] $args]

    # check the numbers before the run
    Target $wiring
    set amps [Current [dict get $options -current]]

    # read, find the paths and simulate
    set netlist [read_wires $path [dict get $options -subckt]]
    set paths [Replica $path $netlist [dict get $options -emitter]]
    set figures [::pointbias::spice::run $folder [replica_deck $netlist $paths $amps]]

    # take each path's figure
    set lowered [dict create]
    dict for {name value} $figures {
        dict set lowered [string tolower $name] $value
    }
    foreach name {emitter_path_ohm ground_path_ohm} {
        if {![dict exists $lowered $name]} {
            Fail "the run in $folder printed no $name"
        }
    }
    set emitter_ohm [dict get $lowered emitter_path_ohm]
    set ground_ohm [dict get $lowered ground_path_ohm]

    # judge the sum
    set result [judge_replica [expr {$emitter_ohm + $ground_ohm}] $wiring]
    return [dict merge $paths [dict create emitter_ohm $emitter_ohm ground_ohm $ground_ohm] $result]
}

proc ::pointbias::emitter::main {arguments} {
    variable root
    set usage "usage: tclsh emitter.tcl \[--target OHM\] \[--port OHM\] \[--folder DIR\] NETLIST"
    set options [dict create target 3.0 port {} folder [file join $root build emitter]]

    # read the options
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments flag value]
        if {$flag ni {--target --port --folder}} {
            puts stderr "error: unknown option '$flag'"
            puts stderr $usage
            return 1
        }
        dict set options [string range $flag 2 end] $value
    }
    if {[llength $arguments] != 1 || [string match --* [lindex $arguments 0]]} {
        puts stderr $usage
        return 1
    }

    # measure
    if {[catch {measure [lindex $arguments 0] [dict get $options folder] \
            [dict get $options target] -port [dict get $options port]} result]} {
        puts stderr "error: $result"
        return 1
    }

    # print one line a device
    dict for {emitter device} [dict get $result devices] {
        puts [format "%-16s %s %10.5f ohm %+8.2f %%" $emitter [dict get $device half] \
            [dict get $device ohm] [expr {100.0 * [dict get $device deviation]}]]
    }

    # print the worst of each limit
    set worst [dict get $result deviation]
    puts [format "worst deviation %s %+.2f %% limit %g %% %s" [dict get $worst device] \
        [expr {100.0 * [dict get $worst value]}] [expr {100.0 * [dict get $worst limit]}] \
        [expr {[dict get $worst pass] ? "ok" : "FAIL"}]]
    set worst [dict get $result mismatch]
    puts [format "worst mismatch %s %.2f %% limit %g %% %s" [dict get $worst half] \
        [expr {100.0 * [dict get $worst value]}] [expr {100.0 * [dict get $worst limit]}] \
        [expr {[dict get $worst pass] ? "ok" : "FAIL"}]]
    return [expr {[dict get $result pass] ? 0 : 1}]
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::emitter::main $::argv]
}
