# Driver core assembly

source ../../layout/common.tcl
set widths [widths_read ../../layout/widths.csv]
set sizes [sizes_read ../../design/driver/sizing.tcl]

# read the kit devices unchanged
gds readonly true
gds rescale false
gds read ../gds/driver_core_devices.gds
load driver_core -silent
snap internal

# npn13G2 geometry from the PCell, relative to its origin
proc collector_right {nx} {expr {0.925 + 1.85 * ($nx - 1)}}
proc base_right {nx} {expr {0.975 + 1.85 * ($nx - 1)}}
set collector_low 1.02
set collector_high 1.46
set emitter_high 0.77
set base_low -1.26
set base_high -1.02

# floorplan in um
set pitch 21.0
set row_x0 3.35
set bus_a_low 4.8
set bus_height [widths_get $widths cascode_bus width]
set bus_gap 0.8
set cascode_y 24.25
set vcas_low 28.6
set vcas_high 29.4
set load_y 30.6
set load_length [dict get $sizes load_l]
set load_width [dict get $sizes load_w]
set supply_height [widths_get $widths vcc_strap width]
set block_top_y -4.2
set segment_width [dict get $sizes degeneration_w]
set segment_length [dict get $sizes degeneration_l]
set plate_width [expr {[widths_get $widths degeneration_ground_plate width] / 2.0}]
set segment_pitch 7.0
set head_low [expr {$block_top_y - $segment_width + 0.02}]
set head_high [expr {$block_top_y - 0.02}]

# ground plates, islands and plane
# The base bands sit under the plane with the wide-metal space of Mn.f.
set island_space 0.3
set plate_low [expr {$head_low - 0.1}]
set island_high [expr {$block_top_y - $island_space}]
set plane_low [expr {$plate_low - 0.1}]
set plane_high -2.0
set inp_high [expr {$plane_low - 0.65}]
set inp_band [list [expr {$inp_high - 0.8}] $inp_high]
set inn_band [list [expr {$inp_high - 2.0}] [expr {$inp_high - 1.2}]]
set gnd_top [expr {$inp_high - 3.1}]
set ring_width 1.2
set wire_width 0.5

# place the input row as ABBA with end dummies
set row {dummy_l dummy 0 q1a_1 p 1 q1b_1 n 2 q1b_2 n 3 q1a_2 p 4 dummy_r dummy 5}
foreach {name side index} $row {
    set x [expr {$row_x0 + $index * $pitch}]
    dict set row_x $name $x
    place npn13G2_nx8 $name $x 0
}
set row_left 0.0
set row_right [expr {$row_x0 + 5 * $pitch + 16.3}]

# place the cascodes over the outer halves
set cascode_x(p) 14.0
set cascode_x(n) [expr {$row_right - ($cascode_x(p) - 0.925) - [collector_right 10]}]
place npn13G2_nx10 q2_p $cascode_x(p) $cascode_y
place npn13G2_nx10 q2_n $cascode_x(n) $cascode_y

# place the loads over the cascodes
foreach side {p n} {
    set load_x($side) [expr {$cascode_x($side) - 0.925 + ([collector_right 10] + 0.925 - $load_width) / 2.0}]
    place rppd_load rl_$side $load_x($side) $load_y
}

# place the degeneration segments under each input device
# Each device gets a pair turned opposite ways, so that both emitter heads
# meet in the middle and both ground heads face outwards.
foreach {name side index} $row {
    if {$side eq "dummy"} {
        continue
    }
    set x [dict get $row_x $name]
    set center [expr {$x + (0.925 + [collector_right 8]) / 2.0 - 0.925}]
    set ax [expr {$center - $segment_pitch / 2.0}]
    set bx [expr {$center + $segment_pitch / 2.0}]
    place rppd_degeneration rd_${name}_a $ax $block_top_y 90
    place rppd_degeneration rd_${name}_b $bx [expr {$block_top_y - $segment_width}] 270
    dict set block $name [list $ax $bx]
}

# draw the input devices' collector straps and via rows
foreach {name side index} $row {
    set x [dict get $row_x $name]
    set left [expr {$x - 0.925}]
    set right [expr {$x + [collector_right 8]}]
    if {$side eq "p"} {
        set top [expr {$bus_a_low + $bus_height}]
        set via_low $bus_a_low
    } elseif {$side eq "n"} {
        set top [expr {$bus_a_low + 2 * $bus_height + $bus_gap}]
        set via_low [expr {$bus_a_low + $bus_height + $bus_gap}]
    } else {
        continue
    }
    draw metal1 $left $collector_low $right $top
    draw via1 [expr {$left + 0.3}] [expr {$via_low + 0.3}] [expr {$right - 0.3}] [expr {$top - 0.3}]
}

# draw the cascode buses
set bus_b_low [expr {$bus_a_low + $bus_height + $bus_gap}]
set bus_a_left [expr {$cascode_x(p) - 0.925}]
set bus_a_right [expr {[dict get $row_x q1a_2] + [collector_right 8]}]
set bus_b_left [expr {[dict get $row_x q1b_1] - 0.925}]
set bus_b_right [expr {$cascode_x(n) + [collector_right 10]}]
draw metal2 $bus_a_left $bus_a_low $bus_a_right [expr {$bus_a_low + $bus_height}]
draw metal2 $bus_b_left $bus_b_low $bus_b_right [expr {$bus_b_low + $bus_height}]

# draw the cascode emitter straps down to their buses
draw metal2 [expr {$cascode_x(p) - 0.925}] $bus_a_low \
    [expr {$cascode_x(p) + [collector_right 10]}] [expr {$cascode_y + $emitter_high}]
draw metal2 [expr {$cascode_x(n) - 0.925}] $bus_b_low \
    [expr {$cascode_x(n) + [collector_right 10]}] [expr {$cascode_y + $emitter_high}]

# draw the output straps up to the load heads
foreach side {p n} {
    draw metal1 [expr {$cascode_x($side) - 0.925}] [expr {$cascode_y + $collector_low}] \
        [expr {$cascode_x($side) + [collector_right 10]}] [expr {$load_y - 0.13}]
}

# bring the cascode bases out to the VCAS line
set wire_p [expr {$cascode_x(p) - 2.2}]
set wire_n [expr {$cascode_x(n) + [base_right 10] + 1.0}]
draw metal1 $wire_p [expr {$cascode_y + $base_low}] [expr {$cascode_x(p) - 0.9}] [expr {$cascode_y + $base_high}]
draw metal1 [expr {$cascode_x(n) + [base_right 10] - 0.1}] [expr {$cascode_y + $base_low}] \
    [expr {$wire_n + $wire_width}] [expr {$cascode_y + $base_high}]
foreach wire [list $wire_p $wire_n] {
    draw metal1 $wire [expr {$cascode_y + $base_low}] [expr {$wire + $wire_width}] $vcas_high
    draw via1 [expr {$wire - 0.1}] $vcas_low [expr {$wire + 0.6}] $vcas_high
    draw via2 [expr {$wire - 0.1}] $vcas_low [expr {$wire + 0.6}] $vcas_high
}
draw metal3 [expr {$wire_p - 0.1}] $vcas_low [expr {$wire_n + 0.6}] $vcas_high

# join the load heads to VCC
set vcc_low [expr {$load_y + $load_length + 0.13}]
set vcc_high [expr {$vcc_low + $supply_height}]
foreach side {p n} {
    draw via1 [expr {$load_x($side) + 0.02}] $vcc_low [expr {$load_x($side) + $load_width - 0.02}] [expr {$vcc_low + 0.62}]
}
draw metal2 [expr {$row_left - 0.5}] $vcc_low [expr {$row_right + 0.5}] $vcc_high

# draw each input device's own emitter strap and heads
# The strap runs at the device's full width down to the segments, then
# narrows to the strip between the ground islands. The emitter heads'
# Metal1 ends 0.43 um past the body, so the bar between them starts
# 0.13 um past it and overlaps each head by 0.3 um.
set bar_inset [expr {$segment_length + 0.13}]
foreach {name side index} $row {
    if {$side eq "dummy"} {
        continue
    }
    set x [dict get $row_x $name]
    lassign [dict get $block $name] ax bx
    draw metal2 [expr {$x - 0.925}] $block_top_y [expr {$x + [collector_right 8]}] $emitter_high
    draw metal2 [expr {$ax - 0.13 + $island_space}] $plate_low [expr {$bx + 0.13 - $island_space}] $block_top_y
    draw metal1 [expr {$ax + $bar_inset}] $head_low [expr {$bx - $bar_inset}] $head_high
    draw via1 [expr {$ax + $bar_inset + 0.1}] [expr {$head_low + 0.05}] \
        [expr {$bx - $bar_inset - 0.1}] [expr {$head_high - 0.05}]
}

# draw each plate pair and its via stack to the ground plane
foreach {name side index} $row {
    if {$side eq "dummy"} {
        continue
    }
    lassign [dict get $block $name] ax bx
    foreach {left right cut_left cut_right} [list \
            [expr {$ax - 0.13 - $plate_width}] [expr {$ax - 0.13}] \
            [expr {$ax - 0.13 - $plate_width + 0.1}] [expr {$ax - 0.71}] \
            [expr {$bx + 0.13}] [expr {$bx + 0.13 + $plate_width}] \
            [expr {$bx + 0.71}] [expr {$bx + 0.03 + $plate_width}]] {
        draw metal1 $left $plate_low $right $head_high
        draw metal2 $left $plate_low $right $island_high
        foreach layer {via1 via2} {
            draw $layer $cut_left [expr {$plate_low + 0.1}] $cut_right [expr {$island_high - 0.1}]
        }
    }
}

# draw the ground plane over the row
# Metal3 to Metal5 are stacked so that the return along the row adds little,
# and the dummies' ground columns tap it at both ends.
set plane_left [expr {[dict get $row_x dummy_l] - 0.925}]
set plane_right [expr {[dict get $row_x dummy_r] + [collector_right 8]}]
foreach layer {metal3 metal4 metal5} {
    draw $layer $plane_left $plane_low $plane_right $plane_high
}
foreach layer {via3 via4} {
    draw $layer [expr {$plane_left + 0.1}] [expr {$plane_low + 0.1}] [expr {$plane_right - 0.1}] [expr {$plane_high - 0.1}]
}
foreach name {dummy_l dummy_r} {
    set x [dict get $row_x $name]
    draw via2 [expr {$x - 0.825}] [expr {$plane_low + 0.1}] [expr {$x + [collector_right 8] - 0.1}] [expr {$plane_high - 0.1}]
}

# bring the input bases down to their bands
foreach {name side index} $row {
    if {$side eq "dummy"} {
        continue
    }
    set x [dict get $row_x $name]
    set wire [expr {$x - 2.2}]
    if {$side eq "p"} {
        lassign $inp_band low high
    } else {
        lassign $inn_band low high
    }
    draw metal1 $wire $base_low [expr {$x - 0.9}] $base_high
    draw metal1 $wire $low [expr {$wire + $wire_width}] $base_high
    draw via1 [expr {$wire - 0.1}] $low [expr {$wire + 0.6}] $high
    draw via2 [expr {$wire - 0.1}] $low [expr {$wire + 0.6}] $high
    dict set band_wire $name $wire
}
lassign $inp_band low high
draw metal3 [expr {[dict get $band_wire q1a_1] - 0.1}] $low [expr {[dict get $band_wire q1a_2] + 0.6}] $high
lassign $inn_band low high
draw metal3 [expr {[dict get $band_wire q1b_1] - 0.1}] $low [expr {[dict get $band_wire q1b_2] + 0.6}] $high

# tie the dummies to ground
set ring_inner_left [expr {$row_left - 1.5}]
set ring_inner_right [expr {$row_right + 1.5}]
set ring_inner_bottom [expr {$gnd_top - $supply_height - 0.9}]
set ring_inner_top [expr {$vcc_high + 1.0}]
foreach {name edge} [list dummy_l $ring_inner_left dummy_r $ring_inner_right] {
    set x [dict get $row_x $name]
    set left [expr {$x - 0.925}]
    set right [expr {$x + [collector_right 8]}]
    draw metal2 $left $gnd_top $right $emitter_high
    if {$name eq "dummy_l"} {
        draw metal1 $edge $collector_low $right $collector_high
        draw metal1 $edge $base_low [expr {$x - 0.9}] $base_high
    } else {
        draw metal1 $left $collector_low $edge $collector_high
        draw metal1 [expr {$x + [base_right 8] - 0.1}] $base_low $edge $base_high
    }
}

# draw the ground strap over the ring's lower edge
draw metal2 [expr {$ring_inner_left - $ring_width}] [expr {$ring_inner_bottom - $ring_width}] \
    [expr {$ring_inner_right + $ring_width}] $gnd_top
draw via1 [expr {$ring_inner_left - $ring_width + 0.1}] [expr {$ring_inner_bottom - $ring_width + 0.1}] \
    [expr {$ring_inner_right + $ring_width - 0.1}] [expr {$ring_inner_bottom - 0.1}]

# draw the substrate ring
set outer_left [expr {$ring_inner_left - $ring_width}]
set outer_right [expr {$ring_inner_right + $ring_width}]
set outer_bottom [expr {$ring_inner_bottom - $ring_width}]
set outer_top [expr {$ring_inner_top + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $ring_inner_bottom \
        $outer_left $ring_inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $ring_inner_left $outer_top \
        $ring_inner_right $outer_bottom $outer_right $outer_top] {
    draw psd $x1 $y1 $x2 $y2
    draw metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $ring_inner_bottom \
        $outer_left $ring_inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $ring_inner_left $outer_top \
        $ring_inner_right $outer_bottom $outer_right $outer_top] {
    draw psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# label the ports on metal
port_label VCC metal2 1 [expr {$row_left}] [expr {$vcc_high - 1.0}] [expr {$row_left + 1.0}] $vcc_high
set plane_center [expr {([dict get $row_x q1b_1] + [dict get $row_x q1b_2] + [collector_right 8] - 0.925) / 2.0}]
set plane_middle [expr {($plane_low + $plane_high) / 2.0}]
port_label GND metal5 2 [expr {$plane_center - 0.5}] [expr {$plane_middle - 0.5}] \
    [expr {$plane_center + 0.5}] [expr {$plane_middle + 0.5}]
lassign $inp_band low high
port_label INP metal3 3 [dict get $band_wire q1a_1] $low [expr {[dict get $band_wire q1a_1] + 0.5}] $high
lassign $inn_band low high
port_label INN metal3 4 [dict get $band_wire q1b_2] $low [expr {[dict get $band_wire q1b_2] + 0.5}] $high
port_label VCAS metal3 5 $wire_p $vcas_low [expr {$wire_p + 0.5}] $vcas_high
foreach {name side index} {OUTP p 6 OUTN n 7} {
    set x [expr {$cascode_x($side) + 2.0}]
    port_label $name metal1 $index $x [expr {$cascode_y + 4.0}] [expr {$x + 1.0}] [expr {$cascode_y + 5.0}]
}

# hold the drawing to the width table
# Input device rows count one device, degeneration and load rows one half,
# supply rows the whole cell.
set q1_width [expr {[collector_right 8] + 0.925}]
set q2_width [expr {[collector_right 10] + 0.925}]
set head_length [expr {$head_high - $head_low}]
require_width $widths q1_collector_strap $q1_width
require_cuts $widths q1_collector_via1 [cuts_at_least [expr {$q1_width - 0.6}] [expr {$bus_height - 0.6}]]
set strip_width [expr {$segment_pitch + 0.26 - 2 * $island_space}]
require_width $widths q1_emitter_strap $strip_width
require_width $widths cascode_bus $bus_height
require_width $widths q2_emitter_strap $q2_width
require_width $widths q2_base_wire $wire_width
require_width $widths q1_base_wire $wire_width
require_resistors $widths $sizes
set segments [dict get $sizes segments]
require_cuts $widths degeneration_head_cont [expr {$segments * [bar_contacts $segment_width]}]
set bar_cuts [cuts_at_least [expr {$segment_pitch - 2 * ($bar_inset + 0.1)}] [expr {$head_length - 0.1}]]
require_cuts $widths degeneration_head_via1 [expr {2 * $bar_cuts}]
require_width $widths degeneration_ground_plate [expr {2 * $plate_width}]
set plate_cuts [cuts_at_least [expr {$plate_width - 0.68}] [expr {$island_high - $plate_low - 0.2}]]
require_cuts $widths degeneration_ground_via1 [expr {$segments * $plate_cuts}]
require_width $widths degeneration_ground_island [expr {2 * $plate_width}]
require_cuts $widths degeneration_ground_via2 [expr {$segments * $plate_cuts}]
set plane_cuts [cuts_at_least [expr {$plane_right - $plane_left - 0.2}] [expr {$plane_high - $plane_low - 0.2}]]
require_width $widths ground_plane [expr {$plane_high - $plane_low}]
require_cuts $widths ground_plane_via3 $plane_cuts
require_cuts $widths ground_plane_via4 $plane_cuts
set load_via [cuts_at_least [expr {$load_width - 0.04}] 0.62]
require_cuts $widths load_head_cont [bar_contacts $load_width]
require_cuts $widths load_head_via1 $load_via
require_width $widths output_strap $q2_width
require_width $widths vcc_strap $supply_height
require_cuts $widths vcc_via1 [expr {2 * $load_via}]
require_width $widths gnd_strap [expr {$gnd_top - $outer_bottom}]
require_cuts $widths gnd_via1 [cuts_at_least [expr {$outer_right - $outer_left - 0.2}] [expr {$ring_width - 0.2}]]
require_width $widths ring_metal1 $ring_width

# write the layout
select top cell
puts "driver_core: bounding box [box values]"
gds write ../gds/driver_core.gds
quit -noprompt
