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
