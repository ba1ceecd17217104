# Layout helpers

# read the width table into a dict of rows
proc widths_read {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set table [dict create]
    set header {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ","]
        if {$header eq ""} {
            set header $fields
            continue
        }
        set row [dict create]
        foreach key $header value $fields {
            dict set row $key $value
        }
        dict set table [dict get $row name] $row
    }
    if {[dict size $table] == 0} {
        error "$path holds no rows"
    }
    return $table
}

# look up one width or cut count
proc widths_get {table name field} {
    if {![dict exists $table $name $field]} {
        error "width table has no $field for $name"
    }
    set value [dict get $table $name $field]
    if {![string is double -strict $value]} {
        error "width table: $name $field is not a number: '$value'"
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

# stop when a drawn width is under the table's
proc require_width {table name drawn} {
    set needed [widths_get $table $name width_um]
    if {$drawn + 1e-6 < $needed} {
        error "$name is drawn [format %.3f $drawn] um wide, the width table needs $needed um"
    }
    puts "width $name: drawn [format %.3f $drawn] um, table $needed um"
}

# stop when a via area holds fewer cuts than the table's
proc require_cuts {table name drawn} {
    set needed [widths_get $table $name cuts]
    if {$drawn < $needed} {
        error "$name holds at least $drawn cuts, the width table needs $needed"
    }
    puts "cuts $name: at least $drawn, table $needed"
}
