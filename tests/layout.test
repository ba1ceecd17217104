# Layout helper tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The helpers are plain Tcl until they paint, so tclsh can load them.
source [file join $root layout common.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# a table with one metal row and one cut row
proc small_table {} {
    return [dict create \
        strap [dict create name strap layer metal1 current 7 width 7.5 cuts {}] \
        vias [dict create name vias layer via1 current 7 width {} cuts 18]]
}

# width table reading
test read-committed {the committed table reads with every row} -body {
    set table [widths_read [file join $root layout widths.csv]]
    list [dict exists $table q1_collector_strap] [widths_get $table cascode_bus width]
} -result {1 7.5}

test read-missing {a missing table is an error} -body {
    widths_read [case no_such_table.csv]
} -returnCodes error -match glob -result {*no_such_table.csv*}

test read-garbled {a garbled table is an error} -body {
    widths_read [case density_garbled.csv]
} -returnCodes error -match glob -result {*density_garbled.csv*}

test read-over-density {a table past a current density is refused} -body {
    widths_read [case layout_over_density.csv]
} -returnCodes error -match glob -result {*breaks the current densities*strap*}

test get-no-row {a row the table lacks is an error} -body {
    widths_get [small_table] gate width
} -returnCodes error -result {width table has no row gate}

test get-empty-field {a cut row has no width} -body {
    widths_get [small_table] vias width
} -returnCodes error -result {width table row vias has no width}

# drawn widths and cuts against the table
test width-at-table {a width equal to the table's passes} -body {
    require_width [small_table] strap 7.5
} -output "width strap: drawn 7.500 um, table 7.5 um\n"

test width-under-table {a width just under the table's stops the layout} -body {
    require_width [small_table] strap 7.49
} -returnCodes error -result {strap is drawn 7.490 um wide, the width table needs 7.5 um}

test cuts-at-table {a cut count equal to the table's passes} -body {
    require_cuts [small_table] vias 18
} -output "cuts vias: at least 18, table 18\n"

test cuts-under-table {one cut under the table's stops the layout} -body {
    require_cuts [small_table] vias 17
} -returnCodes error -result {vias holds at least 17 cuts, the width table needs 18}

# least cut count against hand counts
# A 0.61 um square leaves 0.41 um for the cut's corner, one pitch of a small
# array. A 1.43 um square takes the wide pitch of 0.48 um, two rows and two
# columns. Under 0.61 um a global grid may leave no cut at all.
test cuts-one {a 0.61 um square holds one cut} -body {
    cuts_at_least 0.61 0.61
} -result 1

test cuts-wide-pitch {a 1.43 um square holds four cuts at the wide pitch} -body {
    cuts_at_least 1.43 1.43
} -result 4

test cuts-row {a row 0.62 um high and 16.46 um long holds 39 cuts} -body {
    cuts_at_least 16.46 0.62
} -result 39

test cuts-too-narrow {a 0.6 um strip may hold none} -body {
    cuts_at_least 0.6 10
} -result 0

test bar-contacts {a 16.5 um head's 16.36 um bar stands for 48 contacts} -body {
    bar_contacts 16.5
} -result 48

# least count against the cuts Magic drew
# The first input device's collector via area lies over cascode bus A. Its
# least count must not exceed what the GDS holds, and must be near it.
test cuts-against-gds {the least count of a drawn via area is below the GDS count and within 20 %} -body {
    set gds [file join $root build gds driver_core.gds]
    if {![file exists $gds]} {
        exec make -C $root layout >@ stdout 2>@ stderr
    }
    set x [expr {3.35 + 21.0}]
    set left [expr {$x - 0.925 + 0.3}]
    set right [expr {$x + 13.875 - 0.3}]
    set box [join [list $left 5.1 $right 12.0] ,]
    set output [exec klayout -zz -r [file join $here count_cuts.py] \
        -rd gds=$gds -rd cell=driver_core -rd layer=19/0 -rd box=$box]
    if {![regexp {cuts = ([0-9]+)} $output -> drawn]} {
        error "count_cuts printed no count: $output"
    }
    set least [cuts_at_least [expr {$right - $left}] 6.9]
    puts "least $least, drawn $drawn"
    list [expr {$least <= $drawn}] [expr {$least >= 0.8 * $drawn}]
} -result {1 1} -match glob -output *

cleanupTests
