# Layout helper tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The helpers are plain Tcl until they paint, so tclsh can load them.
source [file join $root layout common.tcl]
package require pointbias::emit

set sizing [file join $root design driver sizing.tcl]
set folder [file join $root build test layout]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "layout: $message"
    flush stdout
}

# write a copy of the committed sizing with one core value changed
# The copy is the sizing's dict, without its comments.
proc variant {name value} {
    set sizing [::pointbias::emit::read_sizing $::sizing]
    dict set sizing core $name $value
    file mkdir $::folder
    set path [file join $::folder $name-$value.tcl]
    set channel [open $path w]
    puts $channel $sizing
    close $channel
    return $path
}

# write a copy of the committed sizing with one value of a section changed
proc section_variant {section name value} {
    set sizing [::pointbias::emit::read_sizing $::sizing]
    dict set sizing $section $name $value
    file mkdir $::folder
    set path [file join $::folder $section-$name-$value.tcl]
    set channel [open $path w]
    puts $channel $sizing
    close $channel
    return $path
}

# run the sizes step and return its exit status and output
proc sizes_command {args} {
    set script [file join $::root layout sizes.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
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

# the core's sizes from the sizing file
test sizes-committed {the committed sizing gives the resistor sizes in um and four segments a half} -body {
    set core [dict get [::pointbias::emit::read_sizing $sizing] core]
    set sizes [sizes_read $sizing]
    progress "sizes of $sizing: $sizes"
    set checks {}
    foreach name {degeneration_w degeneration_l load_w load_l} {
        lappend checks $name [expr {abs([dict get $sizes $name] - 1e6 * [dict get $core $name]) < 1e-9}]
    }
    lappend checks segments [dict get $sizes segments]
} -result {degeneration_w 1 degeneration_l 1 load_w 1 load_l 1 segments 4}

test sizes-table {the table's degeneration and load rows are the drawn widths of a half} -body {
    set sizes [sizes_read $sizing]
    set table [widths_read [file join $root layout widths.csv]]
    list [format %.3f [widths_get $table degeneration_body width]] \
        [format %.3f [expr {[dict get $sizes segments] * [dict get $sizes degeneration_w]}]] \
        [format %.3f [widths_get $table load_body width]] [format %.3f [dict get $sizes load_w]]
} -match regexp -result {^(\S+) \1 (\S+) \2$}

# each count the floorplan draws, on both sides
foreach {name drawn} {input_count 2 input_nx 8 cascode_nx 10 dummy_nx 8 degeneration_count 2} {
    foreach value [list [expr {$drawn - 1}] [expr {$drawn + 1}]] {
        if {$value > 10 && [string match *nx $name]} {
            continue
        }
        test sizes-$name-$value "a sizing with core $name $value is refused in one line" -body {
            sizes_read [variant $name $value]
        } -returnCodes error -match glob -result "*$name-$value.tcl: core $name is $value, the floorplan draws $drawn"
    }
}

test sizes-width-off-grid {a segment width off the 5 nm grid is refused} -body {
    sizes_read [variant degeneration_w 18.512e-6]
} -returnCodes error -match glob -result {*: core degeneration_w is 18.512 um, off the layout grid of 0.005 um}

test sizes-length-off-grid {a load length off the 5 nm grid is refused} -body {
    sizes_read [variant load_l 7.097e-6]
} -returnCodes error -match glob -result {*: core load_l is 7.097 um, off the layout grid of 0.005 um}

test sizes-missing {a missing sizing file is an error} -body {
    sizes_read [case layout_no_such_sizing.tcl]
} -returnCodes error -match glob -result {*layout_no_such_sizing.tcl: sizing file not found}

test sizes-garbled {a garbled sizing file is an error} -body {
    sizes_read [case layout_sizing_garbled.tcl]
} -returnCodes error -match glob -result {*layout_sizing_garbled.tcl: *}

# the drawn resistor widths against the table
test resistors-at-table {the committed sizing meets the table} -body {
    require_resistors [widths_read [file join $root layout widths.csv]] [sizes_read $sizing]
} -match glob -output "width degeneration_body: drawn * um, table * um\nwidth load_body: drawn * um, table * um\n"

# the least widths on the 5 nm grid that meet the table, and one step under
# The segment is the table's degeneration row over the sizing's segment
# count. The 1e-6 keeps a width already on the grid from rounding up a step.
set table [widths_read [file join $root layout widths.csv]]
set segments [dict get [sizes_read $sizing] segments]
set segment_least [expr {0.005 * ceil([widths_get $table degeneration_body width] / $segments / 0.005 - 1e-6)}]
set segment_under [expr {$segment_least - 0.005}]
set load_least [expr {0.005 * ceil([widths_get $table load_body width] / 0.005 - 1e-6)}]
set load_under [expr {$load_least - 0.005}]

test resistors-segment-least {the least segment on the grid meets the table} -body {
    require_resistors $table [sizes_read [variant degeneration_w [format %.3fe-6 $segment_least]]]
} -match glob -output "width degeneration_body: drawn * um, table * um\nwidth load_body: drawn * um, table * um\n"

test resistors-segment-under {a segment 5 nm under the least stops the layout} -body {
    require_resistors $table [sizes_read [variant degeneration_w [format %.3fe-6 $segment_under]]]
} -returnCodes error -result [format "degeneration_body is drawn %.3f um wide, the width table needs %s um" \
    [expr {$segments * $segment_under}] [widths_get $table degeneration_body width]]

test resistors-load-least {the least load on the grid meets the table} -body {
    require_resistors $table [sizes_read [variant load_w [format %.3fe-6 $load_least]]]
} -match glob -output "width degeneration_body: drawn * um, table * um\nwidth load_body: drawn * um, table * um\n"

test resistors-load-under {a load 5 nm under the least stops the layout} -body {
    require_resistors $table [sizes_read [variant load_w [format %.3fe-6 $load_under]]]
} -returnCodes error -result [format "load_body is drawn %.3f um wide, the width table needs %s um" \
    $load_under [widths_get $table load_body width]]

# the sizes step of the build
test sizes-step {the sizes step prints the sizes as KLayout's options} -body {
    lassign [sizes_command $sizing] status output
    progress "layout/sizes.tcl: $output"
    set sizes [sizes_read $sizing]
    set expected [join [lmap name {degeneration_w degeneration_l load_w load_l} {
        format "-rd %s=%s" $name [dict get $sizes $name]
    }]]
    list $status [expr {$output eq $expected}]
} -result {0 1}

test sizes-step-refused {the sizes step prints one line and exits 1 on a refused sizing} -body {
    sizes_command [variant input_count 3]
} -match glob -result {1 {error: *input_count-3.tcl: core input_count is 3, the floorplan draws 2}}

test sizes-step-usage {the sizes step without a sizing prints its usage} -body {
    sizes_command
} -result {1 {usage: tclsh layout/sizes.tcl SIZING ?CELL?}}

test sizes-step-cell {the sizes step names a cell it does not draw in one line} -body {
    sizes_command $sizing driver
} -result {1 {error: cell must be driver_core or driver_bias, got 'driver'}}

# the bias cell's sizes
test bias-sizes-step {the bias sizes step prints the mirror, resistor and cap sizes} -body {
    lassign [sizes_command $sizing driver_bias] status output
    progress "layout/sizes.tcl driver_bias: $output"
    set sizes [bias_sizes_read $sizing]
    list $status [regexp -- {-rd nmos_w=2.500 -rd nmos_l=2.000 } $output] \
        [regexp -- {-rd cap_w=58.000 -rd cap_l=58.000$} $output] \
        [dict get $sizes nmos_pull] [dict get $sizes pmos_output]
} -result {0 1 1 40 14}

test bias-sizes-odd {an odd finger count stops the bias layout} -body {
    bias_sizes_read [section_variant mirror pmos_reference 6]
} -returnCodes error -match glob -result {*bias pmos_output has 21 fingers, the mirror rows draw units of two}

test bias-sizes-nx {a replica of two emitters stops the bias layout} -body {
    bias_sizes_read [section_variant replica nx 2]
} -returnCodes error -match glob -result {*replica nx is 2, the bias floorplan draws 1}

test bias-sizes-caps {a third compensation cap stops the bias layout} -body {
    bias_sizes_read [section_variant capacitors follower_base 3]
} -returnCodes error -match glob -result {*capacitors follower_base is 3, the bias floorplan draws 2}

test bias-sizes-grid {a cap side off the 5 nm grid stops the bias layout} -body {
    bias_sizes_read [section_variant capacitors w 58.002e-6]
} -returnCodes error -match glob -result {*bias cap_w is 58.002 um, off the layout grid of 0.005 um}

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

# the device cells against the sizing
# The PCell draws the body with its width along x and its length along y.
test device-bodies {the device GDS draws each rppd body at the sizing's width and length} -body {
    set gds [file join $root build gds driver_core_devices.gds]
    if {![file exists $gds]} {
        exec make -C $root layout >@ stdout 2>@ stderr
    }
    set sizes [sizes_read $sizing]
    set output [exec klayout -zz -r [case layout_bodies.py] -rd gds=$gds]
    progress "device bodies:\n$output"
    set checks {}
    foreach {cell width length} [list rppd_degeneration degeneration_w degeneration_l rppd_load load_w load_l] {
        if {![regexp -line "^$cell (\\S+) (\\S+)$" $output -> drawn_width drawn_length]} {
            error "layout_bodies.py printed no $cell"
        }
        lappend checks $cell [expr {abs($drawn_width - [dict get $sizes $width]) < 1e-6}] \
            [expr {abs($drawn_length - [dict get $sizes $length]) < 1e-6}]
    }
    set checks
} -result {rppd_degeneration 1 1 rppd_load 1 1}

cleanupTests
