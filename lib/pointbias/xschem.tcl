# xschem schematic writer

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::xschem 0.1

namespace eval ::pointbias::xschem {
    namespace export pins ports check_netlist symbol schematic

    # file version that the written files declare
    variable version {xschem version=3.4.7 file_version=1.2}

    # spacing of pins on a written symbol, and of devices on a sheet
    variable pin_pitch 40
    variable column_pitch 300
    variable row_pitch 260

    # port symbols by direction
    variable port_symbols {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym}
}

# raise one line of error
proc ::pointbias::xschem::Fail {message} {
    error $message {} {POINTBIAS XSCHEM}
}

# read the pins of a symbol file
# Each pin is a box on layer 5. The pin's place is the centre of its box, in
# the symbol's own coordinates, which is where a label must sit to join it.
proc ::pointbias::xschem::pins {path} {
    if {[catch {open $path} channel]} {
        Fail "cannot read symbol $path"
    }
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            Fail "$path: a pin box has no name"
        }
        dict set result $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {[dict size $result] == 0} {
        Fail "$path: no pins"
    }
    return $result
}

# read the pin names of a symbol in netlist order
# xschem writes a subcircuit's ports by sim_pinnumber where every pin has one,
# and in the order of the symbol file otherwise.
proc ::pointbias::xschem::ports {path} {
    set names [dict keys [pins $path]]

    # read each pin's number
    set channel [open $path]
    set text [read $channel]
    close $channel
    set numbers {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}} $line -> attributes]
                && [regexp {(?:^|\s)sim_pinnumber=(\S+)} $attributes -> number]} {
            if {![string is integer -strict $number]} {
                Fail "$path: sim_pinnumber '$number' is not a whole number"
            }
            lappend numbers $number
        }
    }

    # sort by number when every pin has one
    if {[llength $numbers] != [llength $names]} {
        return $names
    }
    if {[llength [lsort -unique -integer $numbers]] != [llength $numbers]} {
        Fail "$path: two pins share a sim_pinnumber"
    }
    set pairs [lmap name $names number $numbers {list $number $name}]
    return [lmap pair [lsort -integer -index 0 $pairs] {lindex $pair 1}]
}

# check that a netlist defines its cell with the symbol's pins in order
proc ::pointbias::xschem::check_netlist {netlist symbol cell} {
    set expected [ports $symbol]
    set found [::pointbias::spice::subckt_ports $netlist $cell {POINTBIAS XSCHEM}]
    if {[string tolower $found] ne [string tolower $expected]} {
        Fail "$netlist: .subckt $cell has ports '[join $found]', expected '[join $expected]' from $symbol"
    }
}

# the side of a symbol that a pin sits on
proc ::pointbias::xschem::Side {x y} {
    if {abs($x) >= abs($y)} {
        return [expr {$x < 0 ? "left" : "right"}]
    }
    return [expr {$y < 0 ? "top" : "bottom"}]
}

# write a number without a trailing .0
proc ::pointbias::xschem::Coordinate {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}

# the v record with the header lines
proc ::pointbias::xschem::Record {header} {
    variable version
    set lines [list "v \{$version"]
    foreach line $header {
        lappend lines "* $line"
    }
    return "[join $lines \n]\n\}"
}

# write a subcircuit symbol
# ports: a list of {name direction side}, in the order of the subcircuit
# line. Sides are left, right, top and bottom.
proc ::pointbias::xschem::symbol {header ports} {
    variable pin_pitch

    # sort the ports by side
    set sides [dict create left {} right {} top {} bottom {}]
    set number 0
    foreach port $ports {
        lassign $port name direction side
        if {![dict exists $sides $side]} {
            Fail "port $name: unknown side '$side'"
        }
        dict lappend sides $side [list $name $direction [incr number]]
    }

    # size the body from the longer side
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set half_height [expr {$rows * $pin_pitch / 2}]
    set half_width 60
    set reach 20

    set lines [list [Record $header] {G {}} "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" {V {}} {S {}} {E {}}]
    set boxes {}
    set texts {}
    foreach side {left right top bottom} {
        set count [llength [dict get $sides $side]]
        set index 0
        foreach item [dict get $sides $side] {
            lassign $item name direction number
            set offset [expr {($index - ($count - 1) / 2.0) * $pin_pitch}]
            incr index
            switch -- $side {
                left {
                    set x [expr {-$half_width - $reach}]
                    set y $offset
                    lappend lines "L 4 $x [Coordinate $y] [expr {-$half_width}] [Coordinate $y] {}"
                    lappend texts "T {$name} [expr {-$half_width + 5}] [Coordinate [expr {$y - 7}]] 0 0 0.2 0.2 {}"
                }
                right {
                    set x [expr {$half_width + $reach}]
                    set y $offset
                    lappend lines "L 4 $half_width [Coordinate $y] $x [Coordinate $y] {}"
                    lappend texts "T {$name} [expr {$half_width - 5}] [Coordinate [expr {$y - 7}]] 0 1 0.2 0.2 {}"
                }
                top {
                    set x $offset
                    set y [expr {-$half_height - $reach}]
                    lappend lines "L 4 [Coordinate $x] $y [Coordinate $x] [expr {-$half_height}] {}"
                    lappend texts "T {$name} [Coordinate [expr {$x + 5}]] [expr {-$half_height + 5}] 0 0 0.2 0.2 {}"
                }
                bottom {
                    set x $offset
                    set y [expr {$half_height + $reach}]
                    lappend lines "L 4 [Coordinate $x] $half_height [Coordinate $x] $y {}"
                    lappend texts "T {$name} [Coordinate [expr {$x + 5}]] [expr {$half_height - 25}] 0 0 0.2 0.2 {}"
                }
            }
            dict set boxes $number [format "B 5 %s %s %s %s {name=%s dir=%s sim_pinnumber=%d}" \
                [Coordinate [expr {$x - 2.5}]] [Coordinate [expr {$y - 2.5}]] \
                [Coordinate [expr {$x + 2.5}]] [Coordinate [expr {$y + 2.5}]] $name $direction $number]
        }
    }

    # body, pins in subcircuit order, then texts
    lappend lines "B 4 [expr {-$half_width}] [expr {-$half_height}] $half_width $half_height {}"
    foreach number [lsort -integer [dict keys $boxes]] {
        lappend lines [dict get $boxes $number]
    }
    lappend lines "T {@symname} [expr {-$half_width + 5}] [expr {-$half_height - 30}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} [expr {$half_width + 5}] [expr {-$half_height - 15}] 0 0 0.25 0.25 {}"
    lappend lines {*}$texts
    return "[join $lines \n]\n"
}

# place a label on a pin
proc ::pointbias::xschem::Label {x y side net number} {
    set rotation [dict get {left 0 right 2 top 1 bottom 3} $side]
    return "C {devices/lab_pin.sym} [Coordinate $x] [Coordinate $y] $rotation 0 {name=l$number sig_type=std_logic lab=$net}"
}

# write a schematic
# ports: a list of {name direction side}. rows: a list of {title instances},
# where each instance is a dict of symbol, name, properties (an ordered list
# of names and values) and pins (pin name to net). symbols maps each symbol
# to its pins, as pins reads them.
proc ::pointbias::xschem::schematic {header ports rows symbols} {
    variable column_pitch
    variable row_pitch
    variable pin_pitch
    variable port_symbols

    set lines [list [Record $header] {G {}} {K {}} {V {}} {S {}} {E {}}]
    set labels 0

    # place the ports in a column at the left
    set y 0
    set number 0
    foreach port $ports {
        lassign $port name direction
        if {![dict exists $port_symbols $direction]} {
            Fail "port $name: unknown direction '$direction'"
        }
        lappend lines "C {[dict get $port_symbols $direction]} -200 $y 0 0 {name=p[incr number] lab=$name}"
        incr y $pin_pitch
    }

    # place each row of devices, with its title above
    set names {}
    set top [expr {$y + $row_pitch}]
    foreach row $rows {
        lassign $row title instances
        lappend lines "T {$title} 0 [expr {$top - 90}] 0 0 0.4 0.4 {}"
        set x 100
        foreach instance $instances {
            set symbol [dict get $instance symbol]
            set name [dict get $instance name]
            if {[string tolower $name] in $names} {
                Fail "instance $name placed twice"
            }
            lappend names [string tolower $name]
            if {![dict exists $symbols $symbol]} {
                Fail "instance $name: no pins read for $symbol"
            }

            # write the instance with its properties, one a line
            set properties [list "name=$name"]
            foreach {key value} [dict get $instance properties] {
                lappend properties "$key=$value"
            }
            lappend lines "C {$symbol} $x $top 0 0 {[join $properties \n]\n}"

            # label every pin, and only pins the symbol has
            set connected [dict get $instance pins]
            dict for {pin place} [dict get $symbols $symbol] {
                if {![dict exists $connected $pin]} {
                    Fail "instance $name: pin $pin of $symbol is not connected"
                }
            }
            dict for {pin net} $connected {
                if {![dict exists $symbols $symbol $pin]} {
                    Fail "instance $name: $symbol has no pin $pin"
                }
                lassign [dict get $symbols $symbol $pin] pin_x pin_y
                lappend lines [Label [expr {$x + $pin_x}] [expr {$top + $pin_y}] [Side $pin_x $pin_y] $net [incr labels]]
            }
            incr x $column_pitch
        }
        incr top $row_pitch
    }
    return "[join $lines \n]\n"
}

proc ::pointbias::xschem::main {arguments} {
    if {[llength $arguments] != 3 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh xschem.tcl NETLIST SYMBOL CELL"
        return 2
    }

    # check and report in one line
    lassign $arguments netlist symbol cell
    if {[catch {check_netlist $netlist $symbol $cell} message]} {
        puts stderr "error: $message"
        return 1
    }
    puts "$netlist: .subckt $cell matches $symbol"
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::xschem::main $::argv]
}
