# Current density check

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::density 0.1

namespace eval ::pointbias::density {
    namespace export check check_rows read_table capacity main

    variable header {name,layer,current_ma,width_um,cuts}

    # limits of the SG13G2 Process Specification, section 2.15 and the rppd table of section 2.8
    variable wires {
        metal1 {minimum 0.16 narrow_width 0.36 narrow_ma 0.36 ma_per_um 1.0}
        metal2 {minimum 0.2  narrow_width 0.3  narrow_ma 0.6  ma_per_um 2.0}
        metal3 {minimum 0.2  narrow_width 0.3  narrow_ma 0.6  ma_per_um 2.0}
        metal4 {minimum 0.2  narrow_width 0.3  narrow_ma 0.6  ma_per_um 2.0}
        metal5 {minimum 0.2  narrow_width 0.3  narrow_ma 0.6  ma_per_um 2.0}
        rppd   {ma_per_um 1.2}
    }
    variable cuts {
        cont 0.3
        via1 0.4
        via2 0.4
        via3 0.4
        via4 0.4
    }

    # A row at exactly its limit passes. The relative margin only absorbs
    # binary rounding, such as 0.3 * 3 coming out below 0.9.
    variable rounding 1e-9
}

proc ::pointbias::density::read_table {path} {
    variable header
    variable wires
    variable cuts

    # open the table
    if {![file exists $path]} {
        error "$path: width table not found" {} {POINTBIAS DENSITY}
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set names {}
    set seen_header 0
    set known [concat [dict keys $wires] [dict keys $cuts]]
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        set where "$path line $line_number"

        # skip comments and blank lines
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # expect the header first
        if {!$seen_header} {
            if {$line ne $header} {
                error "$where: expected the header '$header', got '$line'" {} {POINTBIAS DENSITY}
            }
            set seen_header 1
            continue
        }

        # split into five fields
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != 5} {
            error "$where: expected 5 fields (name,layer,current_ma,width_um,cuts), got [llength $fields]" {} {POINTBIAS DENSITY}
        }
        lassign $fields name layer current width count

        # check name and layer
        if {$name eq ""} {
            error "$where: empty name" {} {POINTBIAS DENSITY}
        }
        if {[dict exists $names $name]} {
            error "$where: duplicate name '$name', first on line [dict get $names $name]" {} {POINTBIAS DENSITY}
        }
        dict set names $name $line_number
        if {$layer ni $known} {
            error "$where: unknown layer '$layer' (known: [join $known {, }])" {} {POINTBIAS DENSITY}
        }

        # check the current
        if {![::pointbias::spice::decimal $current]} {
            error "$where: current_ma '$current' is not a number" {} {POINTBIAS DENSITY}
        }
        if {$current <= 0} {
            error "$where: current_ma $current must be positive" {} {POINTBIAS DENSITY}
        }

        # check a wire row
        if {[dict exists $wires $layer]} {
            if {![::pointbias::spice::decimal $width]} {
                error "$where: width_um '$width' of a $layer row is not a number" {} {POINTBIAS DENSITY}
            }
            if {$width <= 0} {
                error "$where: width_um $width must be positive" {} {POINTBIAS DENSITY}
            }
            if {$count ne ""} {
                error "$where: a $layer row takes no cuts, got '$count'" {} {POINTBIAS DENSITY}
            }
        }

        # check a cut row
        if {[dict exists $cuts $layer]} {
            if {![regexp {^[0-9]+$} $count]} {
                error "$where: cuts '$count' of a $layer row is not a whole number" {} {POINTBIAS DENSITY}
            }
            if {[scan $count %d] <= 0} {
                error "$where: cuts $count must be positive" {} {POINTBIAS DENSITY}
            }
            if {$width ne ""} {
                error "$where: a $layer row takes no width, got '$width'" {} {POINTBIAS DENSITY}
            }
            set count [scan $count %d]
        }

        lappend rows [dict create name $name layer $layer current $current \
            width $width cuts $count line $line_number]
    }

    # refuse a table without rows
    if {!$seen_header} {
        error "$path: no header and no rows" {} {POINTBIAS DENSITY}
    }
    if {[llength $rows] == 0} {
        error "$path: the table has a header but no rows" {} {POINTBIAS DENSITY}
    }
    return $rows
}

proc ::pointbias::density::capacity {layer width count} {
    variable wires
    variable cuts

    # cuts carry a fixed current each
    if {[dict exists $cuts $layer]} {
        return [expr {$count * [dict get $cuts $layer]}]
    }
    if {![dict exists $wires $layer]} {
        error "unknown layer '$layer'" {} {POINTBIAS DENSITY}
    }

    # rppd scales with width
    set limits [dict get $wires $layer]
    if {![dict exists $limits minimum]} {
        return [expr {$width * [dict get $limits ma_per_um]}]
    }

    # a metal under its minimum width carries nothing
    if {$width < [dict get $limits minimum]} {
        return 0.0
    }

    # narrow metal has a fixed limit
    if {$width <= [dict get $limits narrow_width]} {
        return [dict get $limits narrow_ma]
    }
    return [expr {$width * [dict get $limits ma_per_um]}]
}

proc ::pointbias::density::check_rows {rows} {
    variable wires
    variable rounding

    set results {}
    foreach row $rows {
        dict with row {}
        set limit [capacity $layer $width $cuts]
        set ok [expr {$current <= $limit * (1.0 + $rounding)}]

        # explain a metal under its minimum width
        set note ""
        if {[dict exists $wires $layer minimum]} {
            set minimum [dict get $wires $layer minimum]
            if {$width < $minimum} {
                set note "width $width um is under the $layer minimum of $minimum um"
            }
        }
        lappend results [dict create name $name layer $layer current $current \
            capacity $limit ok $ok note $note]
    }
    return $results
}

proc ::pointbias::density::check {path} {
    # list each row that carries more than it may
    set failures {}
    foreach result [check_rows [read_table $path]] {
        if {![dict get $result ok]} {
            lappend failures [list [dict get $result name] \
                [dict get $result current] [dict get $result capacity]]
        }
    }
    return $failures
}

proc ::pointbias::density::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh density.tcl WIDTH_TABLE"
        return 1
    }

    # read and check the table
    if {[catch {check_rows [read_table [lindex $arguments 0]]} results]} {
        puts stderr "error: $results"
        return 1
    }

    # print one line a row
    set status 0
    foreach result $results {
        dict with result {}
        set verdict [expr {$ok ? "ok" : "FAIL"}]
        puts [format "%s %s %g %g %s" $name $layer $current $capacity $verdict]
        if {$note ne ""} {
            puts stderr "$name: $note"
        }
        if {!$ok} {
            set status 1
        }
    }
    return $status
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::density::main $::argv]
}
