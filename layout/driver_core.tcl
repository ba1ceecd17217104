# Driver core assembly

source ../../layout/common.tcl
set widths [widths_read ../../layout/widths.csv]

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
set load_length 6.1
set load_width [widths_get $widths load_body width]
set supply_height [widths_get $widths vcc_strap width]
set block_top_y -4.2
set segment_width [expr {[widths_get $widths degeneration_body width] / 4.0}]
set plate_width [expr {[widths_get $widths degeneration_ground_plate width] / 2.0}]
set inp_band {-22.3 -21.5}
set inn_band {-23.5 -22.7}
set gnd_top -24.6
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
set segment_pitch 2.6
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
set head_low [expr {$block_top_y - $segment_width + 0.02}]
set head_high [expr {$block_top_y - 0.02}]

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

# draw the emitter straps, degeneration heads and ground plates
foreach {name side index} $row {
    if {$side eq "dummy"} {
        continue
    }
    set x [dict get $row_x $name]
    lassign [dict get $block $name] ax bx
    draw metal2 [expr {$x - 0.925}] $head_low [expr {$x + [collector_right 8]}] [expr {$emitter_high}]
    draw metal1 [expr {$ax + 0.63}] $head_low [expr {$bx - 0.63}] $head_high
    draw via1 [expr {$ax + 0.63}] [expr {$head_low + 0.05}] [expr {$bx - 0.63}] [expr {$head_high - 0.05}]
    draw metal1 [expr {$ax - 0.13 - $plate_width}] [expr {$gnd_top - 1.4}] [expr {$ax - 0.13}] $head_high
    draw metal1 [expr {$bx + 0.13}] [expr {$gnd_top - 1.4}] [expr {$bx + 0.13 + $plate_width}] $head_high
    draw via1 [expr {$ax - 0.13 - $plate_width + 0.1}] [expr {$gnd_top - 1.3}] [expr {$ax - 0.23}] [expr {$gnd_top - 0.1}]
    draw via1 [expr {$bx + 0.23}] [expr {$gnd_top - 1.3}] [expr {$bx + 0.03 + $plate_width}] [expr {$gnd_top - 0.1}]
}

# tie each half's emitters into one degeneration node
# The P devices sit at both ends of the row, so their tie runs on Metal3 over
# the N straps. By symmetry it carries only the imbalance between the devices.
set tie_width [widths_get $widths degeneration_tie width]
set tie_high -8.4
set tie_low [expr {$tie_high - $tie_width}]
foreach name {q1a_1 q1a_2} {
    set x [dict get $row_x $name]
    draw via2 [expr {$x + 0.3}] $tie_low [expr {$x + [collector_right 8] - 1.225}] $tie_high
}
draw metal3 [expr {[dict get $row_x q1a_1] - 0.925}] $tie_low \
    [expr {[dict get $row_x q1a_2] + [collector_right 8]}] $tie_high
draw metal2 [expr {[dict get $row_x q1b_1] + [collector_right 8]}] $tie_low \
    [expr {[dict get $row_x q1b_2] - 0.925}] $tie_high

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
port_label GND metal2 2 [expr {$row_left}] [expr {$gnd_top - 1.0}] [expr {$row_left + 1.0}] $gnd_top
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
require_width $widths q1_emitter_strap $q1_width
require_width $widths cascode_bus $bus_height
require_width $widths q2_emitter_strap $q2_width
require_width $widths q2_base_wire $wire_width
require_width $widths q1_base_wire $wire_width
require_width $widths degeneration_body [expr {4 * $segment_width}]
require_cuts $widths degeneration_head_cont [expr {4 * [bar_contacts $segment_width]}]
require_cuts $widths degeneration_head_via1 [expr {2 * [cuts_at_least [expr {$segment_pitch - 1.26}] [expr {$head_length - 0.1}]]}]
require_width $widths degeneration_ground_plate [expr {2 * $plate_width}]
require_cuts $widths degeneration_ground_via1 [expr {4 * [cuts_at_least [expr {$plate_width - 0.2}] 1.2]}]
require_width $widths degeneration_tie $tie_width
require_cuts $widths degeneration_tie_via2 [cuts_at_least [expr {[collector_right 8] - 1.525}] $tie_width]
set load_via [cuts_at_least [expr {$load_width - 0.04}] 0.62]
require_width $widths load_body $load_width
require_cuts $widths load_head_cont [bar_contacts $load_width]
require_cuts $widths load_head_via1 $load_via
require_width $widths output_strap $q2_width
require_width $widths vcc_strap $supply_height
require_cuts $widths vcc_via1 [expr {2 * $load_via}]
require_width $widths gnd_strap [expr {$gnd_top - $outer_bottom}]
require_cuts $widths gnd_via1 [expr {8 * [cuts_at_least [expr {$plate_width - 0.2}] 1.2]}]
require_width $widths ring_metal1 $ring_width

# write the layout
select top cell
puts "driver_core: bounding box [box values]"
gds write ../gds/driver_core.gds
quit -noprompt
