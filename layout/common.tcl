# Layout helpers

# load the width table's and the sizing's readers
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pointbias::density
package require pointbias::emit

# the core's counts that the floorplan draws
# The input row is P N N P with a dummy at each end, at a pitch that fits
# Nx = 8, and each input device stands over its own pair of segments.
set floorplan {input_count 2 input_nx 8 cascode_nx 10 dummy_nx 8 degeneration_count 2}

# read the width table into a dict of rows
# A table that breaks the current densities is refused here, so no layout is
# ever drawn from it.
proc widths_read {path} {
    set table [dict create]
    foreach row [::pointbias::density::read_table $path] {
        dict set table [dict get $row name] $row
    }
    set failures [::pointbias::density::check $path]
    if {[llength $failures] > 0} {
        error "$path breaks the current densities: $failures"
    }
    return $table
}

# read the core's resistor sizes from the sizing file, in um
# A sizing whose counts the floorplan does not draw, or whose size is off
# the 5 nm grid, is refused, since the layout would not match the schematic.
proc sizes_read {path} {
    set core [dict get [::pointbias::emit::read_sizing $path] core]

    # check the counts against the floorplan
    foreach {name drawn} $::floorplan {
        set value [dict get $core $name]
        if {$value != $drawn} {
            error "$path: core $name is $value, the floorplan draws $drawn" {} {POINTBIAS LAYOUT}
        }
    }

    # convert the sizes and check the grid
    set sizes [dict create]
    foreach name {degeneration_w degeneration_l load_w load_l} {
        set value [expr {1e6 * [dict get $core $name]}]
        if {abs($value - [on_grid $value]) > 1e-6} {
            error "$path: core $name is [format %.6g $value] um, off the layout grid of 0.005 um" \
                {} {POINTBIAS LAYOUT}
        }
        dict set sizes $name [on_grid $value]
    }
    dict set sizes segments [expr {[dict get $core input_count] * [dict get $core degeneration_count]}]
    return $sizes
}

# the bias cell's counts that the floorplan draws
# Every npn13G2 of the bias cell is drawn with one emitter, and the mirrors
# are drawn in units of two fingers.
set bias_floorplan {replica nx 1 replica cascode_nx 1 follower nx 1 follower feed_nx 1
    vcas stack_nx 1 vcas follower_nx 1 capacitors follower_base 2 capacitors vb 2
    capacitors vcas 1}

# read the bias cell's device sizes from the sizing file
# Lengths and widths are in um on the 5 nm grid, finger counts are those of
# the emitted schematic.
proc bias_sizes_read {path} {
    set sizing [::pointbias::emit::read_sizing $path]

    # check the counts against the floorplan
    foreach {section name drawn} $::bias_floorplan {
        set value [dict get $sizing $section $name]
        if {$value != $drawn} {
            error "$path: $section $name is $value, the bias floorplan draws $drawn" {} {POINTBIAS LAYOUT}
        }
    }
    set derived [::pointbias::emit::derive $sizing]

    # collect the sizes in um
    set mirror [dict get $sizing mirror]
    set vcas [dict get $sizing vcas]
    set lengths [list \
        nmos_w [dict get $mirror nmos_w] nmos_l [dict get $mirror nmos_l] \
        pmos_w [dict get $mirror pmos_w] pmos_l [dict get $mirror pmos_l] \
        mirror_resistor_w [dict get $mirror resistor_w] \
        nmos_resistor_l [dict get $derived nmos_resistor_l] \
        pmos_resistor_l [dict get $derived pmos_resistor_l] \
        replica_w [dict get $sizing replica resistor_w] replica_l [dict get $derived replica_l] \
        vcas_w [dict get $vcas resistor_w] vcas_l [dict get $vcas resistor_l] \
        vcas_pull_w [dict get $vcas pull_down_w] vcas_pull_l [dict get $derived vcas_pull_l] \
        cap_w [dict get $sizing capacitors w] cap_l [dict get $sizing capacitors l]]
    set sizes [dict create]
    foreach {name value} $lengths {
        set value [expr {1e6 * $value}]
        if {abs($value - [on_grid $value]) > 1e-6} {
            error "$path: bias $name is [format %.6g $value] um, off the layout grid of 0.005 um" \
                {} {POINTBIAS LAYOUT}
        }
        dict set sizes $name [on_grid $value]
    }

    # take the finger counts, each a whole number of units
    foreach {name count} [list nmos_reference [dict get $mirror nmos_reference] \
            nmos_feed [dict get $derived nmos_feed] nmos_pull [dict get $derived nmos_pull] \
            pmos_reference [dict get $mirror pmos_reference] \
            pmos_output [dict get $derived pmos_output] pmos_vcas [dict get $derived pmos_vcas]] {
        if {$count % 2 != 0} {
            error "$path: bias $name has $count fingers, the mirror rows draw units of two" \
                {} {POINTBIAS LAYOUT}
        }
        dict set sizes $name $count
    }
    return $sizes
}

# look up one width or cut count
proc widths_get {table name field} {
    if {![dict exists $table $name]} {
        error "width table has no row $name"
    }
    set value [dict get $table $name $field]
    if {$value eq ""} {
        error "width table row $name has no $field"
    }
    return $value
}

# snap a length in um to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# paint one rectangle, corners in um
proc draw {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# place a cell with its origin at x y
proc place {cell name x y {orient 0}} {
    select clear
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
    select clear
}

# label a port on metal
proc port_label {name layer index x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

# count the cuts that a via area holds at the least
# Magic puts cuts on a global grid, so one row and one column may be lost,
# and arrays of more than three rows need the wider pitch of V1.b1.
proc cuts_at_least {width height} {
    set pitch 0.41
    if {$width > 1.42 && $height > 1.42} {
        set pitch 0.48
    }
    set columns [expr {int(floor(($width - 0.2) / $pitch))}]
    set rows [expr {int(floor(($height - 0.2) / $pitch))}]
    if {$columns < 1 || $rows < 1} {
        return 0
    }
    return [expr {$columns * $rows}]
}

# count the contacts that an rppd head's contact bar stands for
# The PCell draws one bar 0.07 um inside each end of the head. It counts as
# the square contacts that its length holds at the 0.34 um pitch.
proc bar_contacts {resistor_width} {
    return [expr {int(floor(($resistor_width - 0.14 + 0.18) / 0.34))}]
}

# stop when a drawn width is under the table's
proc require_width {table name drawn} {
    set needed [widths_get $table $name width]
    if {$drawn + 1e-6 < $needed} {
        error "$name is drawn [format %.3f $drawn] um wide, the width table needs $needed um"
    }
    puts "width $name: drawn [format %.3f $drawn] um, table $needed um"
}

# stop when a resistor of the sizing is narrower than the table's
# The degeneration row counts every segment of a half.
proc require_resistors {table sizes} {
    require_width $table degeneration_body \
        [expr {[dict get $sizes segments] * [dict get $sizes degeneration_w]}]
    require_width $table load_body [dict get $sizes load_w]
}

# stop when a via area holds fewer cuts than the table's
proc require_cuts {table name drawn} {
    set needed [widths_get $table $name cuts]
    if {$drawn < $needed} {
        error "$name holds at least $drawn cuts, the width table needs $needed"
    }
    puts "cuts $name: at least $drawn, table $needed"
}
