# Worst case over corners

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::corners 0.1

namespace eval ::pointbias::corners {
    namespace export worst margin read_limits read_specs tables

    # the keys of a corner table and their defaults
    # The specification's typical corner names no res, cap or hbt section,
    # which then are the kit's typical ones.
    variable corner_keys {name {} process {} vdd {} temp {} res typ cap typ hbt typ}
}

# raise one line of error
proc ::pointbias::corners::Fail {message} {
    error $message {} {POINTBIAS CORNERS}
}

# check a limit's sense
proc ::pointbias::corners::Sense {sense} {
    if {$sense ni {min max}} {
        Fail "the sense of a limit is min or max, got '$sense'"
    }
    return $sense
}

# the worst value of a figure over the corners
#
# values is a dict from corner name to the figure, and sense the kind of the
# limit: min for a lower limit, whose worst value is the least, and max for an
# upper limit, whose worst value is the greatest. corners lists the corners
# that must all be present and no others. Returns {corner value}; of equal
# values the first corner in the order of corners wins.
proc ::pointbias::corners::worst {values sense corners} {
    Sense $sense
    if {[catch {dict size $values}]} {
        Fail "the figures are not a dict of corner and value"
    }
    if {[llength $corners] == 0} {
        Fail "no corners to pick from"
    }

    # check every corner and value
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            Fail "corner $corner has no value"
        }
        set value [dict get $values $corner]
        if {![::pointbias::spice::decimal $value]} {
            Fail "corner $corner has the value '$value', not a number"
        }
    }
    dict for {corner value} $values {
        if {$corner ni $corners} {
            Fail "corner $corner is not one of [join $corners {, }]"
        }
    }

    # pick in the limit's sense
    set worst_corner {}
    set worst_value {}
    foreach corner $corners {
        set value [dict get $values $corner]
        if {$worst_corner eq ""
                || ($sense eq "min" && $value < $worst_value)
                || ($sense eq "max" && $value > $worst_value)} {
            set worst_corner $corner
            set worst_value $value
        }
    }
    return [list $worst_corner $worst_value]
}

# the margin of a value to its limit, positive when it is met
proc ::pointbias::corners::margin {value sense limit} {
    Sense $sense
    foreach {label number} [list value $value limit $limit] {
        if {![::pointbias::spice::decimal $number]} {
            Fail "the $label '$number' is not a number"
        }
    }
    if {$sense eq "min"} {
        return [expr {$value - $limit}]
    }
    return [expr {$limit - $value}]
}

# read the tables of one kind from a TOML file
#
# Returns one dict a [[table]] table, in the order of the file, from key to
# value with the key line holding the table's line number. An empty table
# name reads the keys above the first table as one dict. Values are strings,
# quoted or bare, or an array or inline table on one line, kept as written.
proc ::pointbias::corners::tables {path lines table} {
    set heading "\[\[$table\]\]"
    set tables {}
    set current [expr {$table eq "" ? [dict create line 1] : ""}]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # start or end a table at each heading
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$table ne "" && $text eq $heading ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }

        # take one key line
        set kind [expr {$table eq "" ? "above the tables" : "in a $table table"}]
        if {![regexp {^([A-Za-z_]+)\s*=\s*(?:"([^"]*)"|(\[[^\]]*\]|\{[^\}]*\}|[^\s"#\[\{]\S*))\s*(?:#.*)?$} \
                $text -> key quoted bare]} {
            Fail "$path line $number: expected 'key = value' $kind, got '$text'"
        }
        if {$key eq "line"} {
            Fail "$path line $number: the key 'line' is not read here"
        }
        dict set current $key [expr {$bare ne "" ? $bare : $quoted}]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# read the corner tables of a limits file
#
# The file is the specification's TOML. Only its [[corner]] tables are read,
# each as a dict of name, process, vdd, temp, res, cap and hbt, in the order
# of the file.
proc ::pointbias::corners::read_limits {path} {
    variable corner_keys
    set lines [::pointbias::spice::lines $path limits {POINTBIAS CORNERS}]
    set corners [tables $path $lines corner]
    if {[llength $corners] == 0} {
        Fail "$path: no \[\[corner\]\] table"
    }

    # fill the defaults and check the numbers
    set result {}
    foreach table $corners {
        set where "$path line [dict get $table line]"
        set corner [dict create]
        dict for {key default} $corner_keys {
            if {[dict exists $table $key]} {
                dict set corner $key [dict get $table $key]
            } elseif {$default ne ""} {
                dict set corner $key $default
            } else {
                Fail "$where: the corner table has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![::pointbias::spice::decimal [dict get $corner $key]]} {
                Fail "$where: $key '[dict get $corner $key]' is not a number"
            }
        }
        lappend result $corner
    }
    return $result
}

# read the rows of a limits or configuration file
#
# Returns one dict a [[spec]] table, in the order of the file, with name,
# figure, unit, limits (a dict from min or max to the number), samples (the
# count, or empty when the row has none) and line. A file with no [[spec]]
# table gives an empty list.
proc ::pointbias::corners::read_specs {path} {
    set lines [::pointbias::spice::lines $path limits {POINTBIAS CORNERS}]
    set result {}
    foreach table [tables $path $lines spec] {
        set where "$path line [dict get $table line]"

        # take the names
        foreach key {name figure} {
            if {![dict exists $table $key] || [dict get $table $key] eq ""} {
                Fail "$where: the spec table has no $key"
            }
        }
        set row [dict create name [dict get $table name] figure [dict get $table figure] \
            unit "" limits {} samples "" line [dict get $table line]]
        if {[dict exists $table unit]} {
            dict set row unit [dict get $table unit]
        }

        # read the limits
        foreach sense {min max} {
            if {![dict exists $table $sense]} {
                continue
            }
            set value [dict get $table $sense]
            if {![::pointbias::spice::decimal $value]} {
                Fail "$where: $sense '$value' is not a number"
            }
            dict set row limits $sense $value
        }
        if {[dict size [dict get $row limits]] == 0} {
            Fail "$where: row [dict get $table name] has neither min nor max"
        }

        # read the sample count
        if {[dict exists $table samples]} {
            set samples [dict get $table samples]
            if {![regexp {^[1-9][0-9]{0,5}$} $samples]} {
                Fail "$where: samples '$samples' is not a whole number from 1"
            }
            dict set row samples $samples
        }
        lappend result $row
    }
    return $result
}
