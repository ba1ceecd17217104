# Emitter path figure

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::emitter 0.1

namespace eval ::pointbias::emitter {
    namespace export read_netlist port write_port deck judge measure main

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

# read one subcircuit of an extracted netlist
#
# Returns a dict of the subcircuit's name, its ports, its body lines without
# the npn13g2 lines, the input devices, P half first and each half in
# netlist order, every resistor and every node name. Lines outside the
# subcircuit are not read.
proc ::pointbias::emitter::read_netlist {path {subckt driver_core}} {
    variable halves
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

    # read the body up to .ends
    set body {}
    set npns {}
    set resistive {}
    set resistors {}
    set names [dict create]
    set ended 0
    foreach statement [lrange $statements $start+1 end] {
        lassign $statement number text
        set where "$path line $number"
        set text [regsub -all {\s*=\s*} $text =]
        set fields [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".ends"} {
            if {[llength $fields] > 1 && ![string equal -nocase [lindex $fields 1] $subckt]} {
                Fail "$where: expected .ends $subckt, got '$text'"
            }
            set ended 1
            break
        }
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
    if {!$ended} {
        Fail "$path: .subckt $subckt on line $header_line has no .ends"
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
    set options [dict create -subckt driver_core -current $current -port {}]
    if {[llength $args] % 2} {
        Fail "option '[lindex $args end]' needs a value"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            Fail "unknown option '$key'; use [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }

    # check the numbers before the run
    Target $target
    set amps [dict get $options -current]
    if {[catch {::pointbias::spice::value $amps} amps] || $amps <= 0} {
        Fail "current must be a positive number of ampere, got '[dict get $options -current]'"
    }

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
