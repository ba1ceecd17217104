# Driver bias assembly

source ../../layout/common.tcl
set widths [widths_read ../../layout/widths.csv]
set sizes [bias_sizes_read ../../design/driver/sizing.tcl]

# read the kit devices unchanged
gds readonly true
gds rescale false
gds read ../gds/driver_bias_devices.gds
load driver_bias -silent
snap internal

# mirror unit geometry from the PCell, relative to its origin
# A unit is two fingers around one drain, its diffusion from the origin up
# by the finger width. Contact strips sit at 0.07 um plus a multiple of the
# strip pitch, each 0.16 um wide.
proc strip_pitch {length} {expr {$length + 0.38}}
proc unit_width {length} {expr {2 * [strip_pitch $length] + 0.3}}
proc strip_center {length index} {expr {0.15 + $index * [strip_pitch $length]}}

# track geometry
set track_height 0.5
set track_pitch 0.9
set rail_height 1.2
set wide_tracks {VB 1.2 VCC 1.2 local 1.2 FB 1.2}
set wire_width 0.4
set unit_gap 0.8
set ring_width 1.2
set ring_space 1.5

# spread the units of several devices along one row
# Each unit sits at its device's share of the row, so that every device
# spreads evenly from end to end. Returns the device names in row order.
proc interleave {counts} {
    set units {}
    foreach {name count} $counts {
        for {set index 0} {$index < $count} {incr index} {
            lappend units [list [expr {($index + 0.5) / $count}] $name]
        }
    }
    return [lmap unit [lsort -real -index 0 $units] {lindex $unit 1}]
}

# draw one row of mirror units with a dummy at each end
# The row's units are the names of devices, each with its source, gate and
# drain tracks in the dict nets. Gates are joined by a poly bar under the
# unit, and each terminal runs on Metal1 to its Metal2 track. A dummy's
# terminals all go to the ring at its side. Returns the x of each unit.
proc mos_row {cell length finger x0 y0 devices nets tracks ring_left ring_right} {
    set pitch [expr {[unit_width $length] + $::unit_gap}]
    set width [unit_width $length]
    set center [strip_center $length 1]
    set row [concat dummy $devices dummy]
    set last [expr {[llength $row] - 1}]
    set positions {}
    foreach name $row index [lsearch -all $row *] {
        set x [expr {$x0 + $index * $pitch}]
        lappend positions $x
        place $cell ${cell}_[format %.0f [expr {$y0 * 1000}]]_$index $x $y0

        # join the gates and contact them
        set pad_low [expr {$y0 - 0.63}]
        set pad_high [expr {$y0 - 0.23}]
        draw poly [expr {$x + 0.34}] [expr {$y0 - 0.68}] [expr {$x + 0.34 + [strip_pitch $length] + $length}] \
            [expr {$y0 - 0.18}]
        draw polycont [expr {$x + $center - 0.18}] [expr {$y0 - 0.61}] [expr {$x + $center + 0.18}] \
            [expr {$y0 - 0.25}]
        draw metal1 [expr {$x + $center - 0.2}] $pad_low [expr {$x + $center + 0.2}] $pad_high

        # tie a dummy to the ring
        if {$name eq "dummy"} {
            set top [expr {$y0 + $finger + 0.7}]
            foreach strip {0 1 2} {
                set middle [expr {$x + [strip_center $length $strip]}]
                draw metal1 [expr {$middle - 0.2}] $y0 [expr {$middle + 0.2}] $top
            }
            set edge [expr {$index == 0 ? $ring_left : $ring_right}]
            draw metal1 [expr {min($edge, $x)}] [expr {$top - 0.4}] [expr {max($edge, $x + $width)}] $top
            draw metal1 [expr {min($edge, $x + $center)}] $pad_low [expr {max($edge, $x + $center)}] $pad_high
            continue
        }
        lassign [dict get $nets $name] source gate drain

        # run the sources down to their track
        set source_low [lindex [dict get $tracks $source] 0]
        foreach strip {0 2} {
            set middle [expr {$x + [strip_center $length $strip]}]
            draw metal1 [expr {$middle - 0.2}] $source_low [expr {$middle + 0.2}] [expr {$y0 + $finger}]
            track_via via1 $tracks $source [expr {$middle - 0.25}] [expr {$middle + 0.25}]
        }

        # run the gate down to its track
        set gate_low [lindex [dict get $tracks $gate] 0]
        draw metal1 [expr {$x + $center - 0.2}] $gate_low [expr {$x + $center + 0.2}] $pad_high
        track_via via1 $tracks $gate [expr {$x + $center - 0.25}] [expr {$x + $center + 0.25}]

        # run the drain up to its track
        set drain_high [lindex [dict get $tracks $drain] 1]
        draw metal1 [expr {$x + $center - 0.2}] $y0 [expr {$x + $center + 0.2}] $drain_high
        track_via via1 $tracks $drain [expr {$x + $center - 0.25}] [expr {$x + $center + 0.25}]
    }
    return $positions
}

# drop a via onto a track between two x
proc track_via {layer tracks net left right} {
    lassign [dict get $tracks $net] low high
    draw $layer $left $low $right $high
}

# draw the tracks of a block across a span
proc draw_tracks {tracks left right} {
    dict for {net span} $tracks {
        lassign $span low high
        draw metal2 $left $low $right $high
    }
}

# stack tracks upwards from a y, one a net
# The nets that carry the follower's current get a wider track.
proc stack_tracks {nets y} {
    set tracks [dict create]
    foreach net $nets {
        set height [expr {[dict exists $::wide_tracks $net] ? [dict get $::wide_tracks $net] : 0.5}]
        dict set tracks $net [list [on_grid $y] [on_grid [expr {$y + $height}]]]
        set y [expr {$y + $height + $::track_pitch - 0.5}]
    }
    return $tracks
}

# draw a substrate ring on ground or a well ring on the supply
proc draw_ring {kind left bottom right top} {
    set width $::ring_width
    set sides [list \
        $left $bottom $right [expr {$bottom + $width}] \
        $left [expr {$top - $width}] $right $top \
        $left $bottom [expr {$left + $width}] $top \
        [expr {$right - $width}] $bottom $right $top]
    set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    foreach {x1 y1 x2 y2} $sides {
        draw $diffusion $x1 $y1 $x2 $y2
        draw metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} $sides {
        draw $contact [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

# lay out the tracks of a mirror block
# The lower row's rail and gate track sit under it, the middle nodes between
# the rows, the cascodes' gate track under the upper row and the outputs over
# it. Returns the two rows' y, the block's top with its ring, and each set of
# tracks.
proc mirror_tracks {bottom finger rail gate middles cascode_gate outputs} {
    set lower_y [expr {$bottom + $::ring_width + $::ring_space + $::rail_height + 2.4}]
    set lower [dict create \
        $rail [list [expr {$lower_y - 3.2}] [expr {$lower_y - 2.0}]] \
        $gate [list [expr {$lower_y - 1.65}] [expr {$lower_y - 1.15}]]]
    set middle [stack_tracks $middles [expr {$lower_y + $finger + 0.6}]]
    set gate_low [expr {[lindex [dict get $middle [lindex $middles end]] 1] + 0.4}]
    set upper_y [expr {$gate_low + 1.15}]
    set upper [dict create $cascode_gate [list $gate_low [expr {$gate_low + 0.5}]]]
    set output [stack_tracks $outputs [expr {$upper_y + $finger + 0.6}]]
    set top [expr {[lindex [dict get $output [lindex $outputs end]] 1] + $::ring_space + $::ring_width}]
    return [dict create lower_y $lower_y upper_y $upper_y top $top \
        lower $lower middle $middle upper $upper output $output]
}

# nmos mirror block
# The lower row carries the three mirrors' lower devices on one gate, the
# upper row their cascodes on IBIAS. The middle nodes run on tracks between
# the rows.
set nmos_length [dict get $sizes nmos_l]
set nmos_finger [dict get $sizes nmos_w]
set nmos_devices [interleave [list \
    reference [expr {[dict get $sizes nmos_reference] / 2}] \
    feed [expr {[dict get $sizes nmos_feed] / 2}] \
    pull [expr {[dict get $sizes nmos_pull] / 2}]]]
set nmos_units [expr {[llength $nmos_devices] + 2}]
set nmos_pitch [expr {[unit_width $nmos_length] + $unit_gap}]
set nmos_x0 [expr {$ring_width + $ring_space}]
set nmos_ring_right [expr {$nmos_x0 + $nmos_units * $nmos_pitch - $unit_gap + $ring_space}]

# lay out the nmos tracks
set block [mirror_tracks 0 $nmos_finger GND nmos_gate \
    {nmos_reference_middle nmos_feed_middle nmos_pull_middle} IBIAS {nmos_gate_upper pmos_cascode_gate VB}]
set lower_y [dict get $block lower_y]
set upper_y [dict get $block upper_y]
set lower_tracks [dict get $block lower]
set middle_tracks [dict get $block middle]
set upper_tracks [dict get $block upper]
set output_tracks [dict get $block output]
set nmos_top [dict get $block top]

# draw the lower row
set nets [dict create \
    reference {GND nmos_gate nmos_reference_middle} \
    feed {GND nmos_gate nmos_feed_middle} \
    pull {GND nmos_gate nmos_pull_middle}]
set nmos_x [mos_row nmos_unit $nmos_length $nmos_finger $nmos_x0 $lower_y $nmos_devices $nets \
    [dict merge $lower_tracks $middle_tracks] $ring_width $nmos_ring_right]

# draw the upper row
set nets [dict create \
    reference {nmos_reference_middle IBIAS nmos_gate_upper} \
    feed {nmos_feed_middle IBIAS pmos_cascode_gate} \
    pull {nmos_pull_middle IBIAS VB}]
mos_row nmos_unit $nmos_length $nmos_finger $nmos_x0 $upper_y $nmos_devices $nets \
    [dict merge $middle_tracks $upper_tracks $output_tracks] $ring_width $nmos_ring_right

# draw the block's tracks and ring
set track_left [expr {$nmos_x0 + $nmos_pitch}]
set track_right [expr {$nmos_x0 + ($nmos_units - 1) * $nmos_pitch - $unit_gap}]
draw_tracks [dict merge $lower_tracks $middle_tracks $upper_tracks $output_tracks] $track_left $track_right
draw_ring ptap 0 0 [expr {$nmos_ring_right + $ring_width}] $nmos_top

# pmos mirror block
# The same two rows in an n-well, the lower on pmos_gate with its sources
# on VCC, the upper the cascodes on pmos_cascode_gate.
set pmos_length [dict get $sizes pmos_l]
set pmos_finger [dict get $sizes pmos_w]
set pmos_lower [interleave [list \
    reference [expr {[dict get $sizes pmos_reference] / 2}] \
    output [expr {[dict get $sizes pmos_output] / 2}] \
    vcas [expr {[dict get $sizes pmos_vcas] / 2}]]]
set pmos_upper [interleave [list \
    reference [expr {[dict get $sizes pmos_reference] / 2}] \
    output [expr {[dict get $sizes pmos_output] / 2}]]]
set pmos_units [expr {[llength $pmos_lower] + 2}]
set pmos_pitch [expr {[unit_width $pmos_length] + $unit_gap}]
set pmos_bottom [expr {$nmos_top + $ring_width + 3.0}]
set pmos_x0 [expr {$ring_width + $ring_space}]
set pmos_ring_right [expr {$pmos_x0 + $pmos_units * $pmos_pitch - $unit_gap + $ring_space}]

# lay out the pmos tracks
set block [mirror_tracks $pmos_bottom $pmos_finger VCC pmos_gate \
    {pmos_reference_middle pmos_output_middle vcas_follower_base} pmos_cascode_gate {pmos_gate_upper FB}]
set pmos_lower_y [dict get $block lower_y]
set pmos_upper_y [dict get $block upper_y]
set pmos_lower_tracks [dict get $block lower]
set pmos_middle_tracks [dict get $block middle]
set pmos_upper_tracks [dict get $block upper]
set pmos_output_tracks [dict get $block output]
set pmos_top [dict get $block top]

# draw the lower pmos row
set nets [dict create \
    reference {VCC pmos_gate pmos_reference_middle} \
    output {VCC pmos_gate pmos_output_middle} \
    vcas {VCC pmos_gate vcas_follower_base}]
mos_row pmos_unit $pmos_length $pmos_finger $pmos_x0 $pmos_lower_y $pmos_lower $nets \
    [dict merge $pmos_lower_tracks $pmos_middle_tracks] $ring_width $pmos_ring_right

# draw the upper pmos row, centred over the lower
set nets [dict create \
    reference {pmos_reference_middle pmos_cascode_gate pmos_gate_upper} \
    output {pmos_output_middle pmos_cascode_gate FB}]
set shift [expr {($pmos_units - [llength $pmos_upper] - 2) * $pmos_pitch / 2.0}]
mos_row pmos_unit $pmos_length $pmos_finger [expr {$pmos_x0 + $shift}] $pmos_upper_y $pmos_upper $nets \
    [dict merge $pmos_middle_tracks $pmos_upper_tracks $pmos_output_tracks] $ring_width $pmos_ring_right

# draw the pmos tracks, the well and its ring
set pmos_track_left [expr {$pmos_x0 + $pmos_pitch}]
set pmos_track_right [expr {$pmos_x0 + ($pmos_units - 1) * $pmos_pitch - $unit_gap}]
draw_tracks [dict merge $pmos_lower_tracks $pmos_middle_tracks $pmos_upper_tracks $pmos_output_tracks] \
    $pmos_track_left $pmos_track_right
draw nwell -0.5 [expr {$pmos_bottom - 0.5}] [expr {$pmos_ring_right + $ring_width + 0.5}] [expr {$pmos_top + 0.5}]
draw_ring ntap 0 $pmos_bottom [expr {$pmos_ring_right + $ring_width}] $pmos_top

# npn13G2 geometry from the PCell, relative to its emitter
set npn_collector {-0.925 1.01 0.925 1.25}
set npn_base {-0.975 -1.26 0.975 -1.02}
set npn_emitter {-0.925 -0.785 0.925 0.77}
set npn_low -3.33
set npn_high 3.78

# npn row block
# The replica, its cascode, the follower with its collector diode and the
# VCAS stack sit in one row in a ptap ring. Every terminal runs up to a
# Metal2 track over the row, the collector and base on Metal1 and the
# emitter on Metal3, except the two emitters that feed a resistor under
# their device.
set npn_pitch 8.0
set npn_block_left 66.5
set npn_bottom $pmos_bottom
set npn_row {
    Qreplica {replica_collector VB down}
    Qreplica_cascode {FB VCAS replica_collector}
    Qfollower {follower_collector FOLLOW VB}
    Qfollower_feed {VCC VCC follower_collector}
    Qvcas_follower {VCC vcas_follower_base VCAS}
    Qvcas_upper {vcas_follower_base vcas_follower_base vcas_middle}
    Qvcas_lower {vcas_middle vcas_middle down}
}
set npn_y [expr {$npn_bottom + $ring_width + 7.4 - $npn_low}]
set npn_x0 [expr {$npn_block_left + $ring_width + $ring_space + 3.35}]
set npn_tracks [stack_tracks {local VB VCAS FB FOLLOW VCC vcas_follower_base} [expr {$npn_y + $npn_high + 0.8}]]
set npn_top [expr {[lindex [dict get $npn_tracks vcas_follower_base] 1] + $ring_space + $ring_width}]

# name the track of a net
# The three nets inside the row share one track level, each over its span.
proc npn_level {net} {
    expr {$net in {replica_collector follower_collector vcas_middle} ? "local" : $net}
}

# place the row and note each terminal's x
set index 0
foreach {name nets} $npn_row {
    set x [expr {$npn_x0 + $index * $npn_pitch}]
    dict set npn_x $name $x
    place npn13G2_nx1 [string tolower $name] $x $npn_y
    lassign $nets collector base emitter

    # run the collector up
    set track [npn_level $collector]
    set high [lindex [dict get $npn_tracks $track] 1]
    draw metal1 [expr {$x - 0.925}] [expr {$npn_y + 1.01}] [expr {$x - 0.125}] $high
    track_via via1 $npn_tracks $track [expr {$x - 0.925}] [expr {$x - 0.125}]
    dict lappend npn_spans $collector [expr {$x - 0.925}] [expr {$x - 0.125}]

    # run the base round the device's side and up
    set track [npn_level $base]
    set high [lindex [dict get $npn_tracks $track] 1]
    draw metal1 [expr {$x - 2.3}] [expr {$npn_y - 1.26}] [expr {$x - 0.9}] [expr {$npn_y - 1.02}]
    draw metal1 [expr {$x - 2.3}] [expr {$npn_y - 1.26}] [expr {$x - 1.9}] $high
    track_via via1 $npn_tracks $track [expr {$x - 2.35}] [expr {$x - 1.85}]
    dict lappend npn_spans $base [expr {$x - 2.35}] [expr {$x - 1.85}]

    # run the emitter up on Metal3
    if {$emitter ne "down"} {
        set track [npn_level $emitter]
        set high [lindex [dict get $npn_tracks $track] 1]
        draw via2 [expr {$x + 0.1}] [expr {$npn_y - 0.7}] [expr {$x + 0.9}] [expr {$npn_y + 0.7}]
        draw metal3 [expr {$x + 0.1}] [expr {$npn_y - 0.7}] [expr {$x + 0.9}] $high
        track_via via2 $npn_tracks $track [expr {$x + 0.1}] [expr {$x + 0.9}]
        dict lappend npn_spans $emitter [expr {$x + 0.1}] [expr {$x + 0.9}]
    }
    incr index
}
set npn_block_right [expr {$npn_x0 + ($index - 1) * $npn_pitch + 3.35 + $ring_space + $ring_width}]

# draw each local net's track over its own span
foreach net {replica_collector follower_collector vcas_middle} {
    set span [dict get $npn_spans $net]
    lassign [dict get $npn_tracks local] low high
    draw metal2 [tcl::mathfunc::min {*}$span] $low [tcl::mathfunc::max {*}$span] $high
}

# replica resistor under the replica
# Its heads are built as a core degeneration segment's, scaled to its
# width. The emitter strap lands on a Metal1 bar over the emitter head
# through a Via1 row, and the ground head's plate goes through Via1 to a
# Metal2 island and through Via2 to Metal3, which returns to the ring.
set replica_width [dict get $sizes replica_w]
set replica_length [dict get $sizes replica_l]
set replica_x [expr {[dict get $npn_x Qreplica] - $replica_width / 2.0}]
set replica_y [expr {$npn_bottom + 3.3}]
place rppd_replica rreplica $replica_x $replica_y
set left [expr {$replica_x + 0.02}]
set right [expr {$replica_x + $replica_width - 0.02}]
set head [expr {$replica_y + $replica_length + 0.13}]
draw metal1 $left $head $right [expr {$head + 1.0}]
draw via1 [expr {$left + 0.1}] [expr {$head + 0.1}] [expr {$right - 0.1}] [expr {$head + 0.9}]
set x [dict get $npn_x Qreplica]
draw metal2 $left $head $right [expr {$head + 1.0}]
draw metal2 [expr {$x - 0.925}] $head [expr {$x + 0.925}] $npn_y
set plate [expr {$replica_y - 0.13}]
draw metal1 $left [expr {$plate - 1.3}] $right $plate
foreach layer {via1 via2} {
    draw $layer [expr {$left + 0.1}] [expr {$plate - 1.2}] [expr {$right - 0.1}] [expr {$plate - 0.4}]
}
draw metal3 $left [expr {$npn_bottom + 0.1}] $right [expr {$plate - 0.3}]
foreach layer {via1 via2} {
    draw $layer [expr {$left + 0.1}] [expr {$npn_bottom + 0.2}] [expr {$right - 0.1}] [expr {$npn_bottom + 1.0}]
}
set replica_emitter_cuts [cuts_at_least [expr {$right - $left - 0.2}] 0.8]
set replica_ground_cuts [cuts_at_least [expr {$right - $left - 0.2}] 0.8]

# VCAS stack resistor under the stack, its right head under the lower diode
set vcas_length [dict get $sizes vcas_l]
set x [dict get $npn_x Qvcas_lower]
set vcas_x [expr {$x - 0.5 - $vcas_length - 0.13}]
set vcas_y [expr {$npn_bottom + 4.3}]
place rppd_vcas rvcas $vcas_x $vcas_y 90
set pad [expr {$vcas_x + $vcas_length + 0.13}]
draw metal1 $pad [expr {$vcas_y - 0.98}] [expr {$pad + 1.3}] [expr {$vcas_y - 0.02}]
draw via1 [expr {$pad + 0.3}] [expr {$vcas_y - 0.9}] [expr {$pad + 1.2}] [expr {$vcas_y - 0.1}]
draw metal2 [expr {$x - 0.925}] [expr {$vcas_y - 0.98}] [expr {$x + 0.925}] $npn_y
draw metal1 [expr {$vcas_x - 1.3}] [expr {$npn_bottom + 0.5}] [expr {$vcas_x - 0.13}] [expr {$vcas_y - 0.02}]

# draw the row's ring
set npn_block_right [expr {[dict get $npn_x Qvcas_lower] + 3.35 + $ring_space + $ring_width}]
draw_ring ptap $npn_block_left $npn_bottom $npn_block_right $npn_top

# lanes between the blocks
# Nets that pass between blocks rise on Metal3 lanes in the gap between the
# pmos block and the npn row, and VCAS in the gap right of the row. Each
# block's Metal2 track runs out to its lane.
set lanes {FB 58.0 vcas_follower_base 59.6 VCC 60.7 pmos_cascode_gate 61.8 VB 63.4 VCAS 129.2}
set wide_lanes {VCC 1.0 VB 2.0 FB 2.0 VCAS 1.0}
proc lane_span {net} {
    set x [dict get $::lanes $net]
    set half [expr {[dict exists $::wide_lanes $net] ? [dict get $::wide_lanes $net] / 2.0 : 0.2}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# join a track to a lane
proc track_to_lane {tracks net from} {
    lassign [lane_span $net] left right
    lassign [dict get $tracks $net] low high
    draw metal2 [expr {min($from, $left)}] $low [expr {max($from, $right)}] $high
    draw via2 $left $low $right $high
    dict lappend ::lane_ends $net $low $high
}

# draw the npn row's tracks out to their lanes
foreach net {VB FB VCC vcas_follower_base VCAS FOLLOW} {
    set span [dict get $npn_spans $net]
    lassign [dict get $npn_tracks $net] low high
    set left [tcl::mathfunc::min {*}$span]
    set right [tcl::mathfunc::max {*}$span]
    if {$net eq "FOLLOW" || $net eq "FB"} {
        set right [expr {$npn_block_right - 0.4}]
    }
    draw metal2 $left $low $right $high
    if {$net ne "FOLLOW"} {
        track_to_lane $npn_tracks $net [expr {$net eq "VCAS" ? $right : $left}]
    }
}

# run the mirror tracks out to their lanes
set pmos_all [dict merge $pmos_lower_tracks $pmos_middle_tracks $pmos_upper_tracks $pmos_output_tracks]
foreach net {FB vcas_follower_base VCC pmos_cascode_gate} {
    track_to_lane $pmos_all $net $pmos_track_right
}
set nmos_all [dict merge $lower_tracks $middle_tracks $upper_tracks $output_tracks]
foreach net {VB pmos_cascode_gate} {
    track_to_lane $nmos_all $net $track_right
}

# place a resistor lying along x and draw its head pads
# The PCell turned by 90 degrees has its heads at the left and right of
# the body, whose top edge is at y. Returns the pads' spans.
proc lying_resistor {cell name x y length} {
    place $cell $name $x $y 90
    set right [expr {$x + $length + 0.13}]
    draw metal1 [expr {$x - 1.43}] [expr {$y - 0.98}] [expr {$x - 0.13}] [expr {$y - 0.02}]
    draw metal1 $right [expr {$y - 0.98}] [expr {$right + 1.3}] [expr {$y - 0.02}]
    return [list [expr {$x - 1.33}] [expr {$x - 0.53}] [expr {$right + 0.4}] [expr {$right + 1.2}]]
}

# drop from a pad to Metal2 tracks through a Metal3 riser
proc riser {left right pad_y tracks nets} {
    foreach layer {via1 via2} {
        draw $layer $left [expr {$pad_y - 0.9}] $right [expr {$pad_y - 0.1}]
    }
    set low $pad_y
    foreach net $nets {
        lassign [dict get $tracks $net] track_low track_high
        draw via2 $left $track_low $right $track_high
        set low [expr {min($low, $track_low)}]
    }
    draw metal3 $left $low $right [expr {$pad_y - 0.1}]
}

# stack vias from Metal1 to the Metal5 ground plates
proc ground_stack {left bottom right top} {
    foreach layer {via1 via2 via3 via4} {
        draw $layer $left $bottom $right $top
    }
}

# nmos cascode resistor over the nmos block, from IBIAS to nmos_gate
set length [dict get $sizes nmos_resistor_l]
set y [expr {$nmos_top + 4.0}]
lassign [lying_resistor rppd_nmos_cascode rnmos_cascode 140.0 $y $length] a_left a_right b_left b_right
riser $a_left $a_right $y $nmos_all IBIAS
riser $b_left $b_right $y $nmos_all {nmos_gate_upper nmos_gate}

# pmos cascode resistor over the pmos block, from pmos_gate to pmos_cascode_gate
set length [dict get $sizes pmos_resistor_l]
set y [expr {$pmos_top + 3.0}]
lassign [lying_resistor rppd_pmos_cascode rpmos_cascode 12.0 $y $length] a_left a_right b_left b_right
riser $a_left $a_right $y $pmos_all {pmos_gate_upper pmos_gate}
riser $b_left $b_right $y $pmos_all pmos_cascode_gate

# VCAS pull-down right of the row, its ground head on the plates
set length [dict get $sizes vcas_pull_l]
set y [expr {$nmos_top + 12.0}]
lassign [lying_resistor rppd_vcas_pull rvcas_pull 133.0 $y $length] a_left a_right b_left b_right
lassign [lane_span VCAS] lane_left lane_right
draw via1 $a_left [expr {$y - 0.9}] $a_right [expr {$y - 0.1}]
draw metal2 $lane_left [expr {$y - 0.9}] $a_right [expr {$y - 0.1}]
draw via2 $lane_left [expr {$y - 0.9}] $lane_right [expr {$y - 0.1}]
dict lappend lane_ends VCAS [expr {$y - 0.9}] [expr {$y - 0.1}]
ground_stack $b_left [expr {$y - 0.9}] $b_right [expr {$y - 0.1}]

# tie the rings and the replica's ground to the plates
foreach x {20.0 95.0 160.0} {
    ground_stack $x 0.2 [expr {$x + 2.0}] 1.0
}
ground_stack 80.0 [expr {$npn_bottom + 0.2}] 82.0 [expr {$npn_bottom + 1.0}]
foreach layer {via3 via4} {
    draw $layer [expr {$replica_x + 0.12}] [expr {$npn_bottom + 0.2}] \
        [expr {$replica_x + $replica_width - 0.12}] [expr {$npn_bottom + 1.0}]
}

# cap_cmim array
# Five units in two rows of three, over the devices. Every bottom plate is
# GND on Metal5, joined across the gap between the rows. Each top plate
# leaves on a TopMetal1 tab into a gap between the columns, where TopVia1
# lands on a Metal5 island over the net's lane.
set cap_size [dict get $sizes cap_w]
set cap_columns {0.6 66.6 131.8}
set cap_rows {0.6 66.6}
set caps {
    FB 0 0 right 25 FB 0 1 right 25
    VB 1 0 left 40 VB 1 1 left 40
    VCAS 2 0 left 30
}
foreach {net column row side middle} $caps {
    set x [lindex $cap_columns $column]
    set y [lindex $cap_rows $row]
    place cmim_unit c[string tolower $net]_${column}_$row $x $y
    set m [expr {$y + $middle}]
    lassign [lane_span $net] lane_left lane_right
    if {$side eq "right"} {
        set island_left [expr {$x + $cap_size + 1.2}]
        set island_right [expr {$island_left + 2.6}]
        draw metal6 [expr {$x + $cap_size - 0.02}] [expr {$m - 1.6}] [expr {$island_right + 0.2}] [expr {$m + 2.1}]
    } else {
        set island_right [expr {$x - 1.2}]
        set island_left [expr {$island_right - 2.4}]
        draw metal6 [expr {$island_left - 0.4}] [expr {$m - 1.6}] [expr {$x + 0.02}] [expr {$m + 2.1}]
    }
    draw metal5 $island_left [expr {$m - 1.6}] $island_right [expr {$m + 2.1}]
    draw via5 [expr {$island_left + 0.5}] [expr {$m + 0.2}] [expr {$island_right - 0.5}] [expr {$m + 1.4}]
    draw via4 [expr {$island_left + 0.2}] [expr {$m - 1.4}] [expr {$island_right - 0.2}] [expr {$m - 0.2}]
    draw metal4 [expr {min($lane_left, $island_left)}] [expr {$m - 1.4}] [expr {max($lane_right, $island_right)}] \
        [expr {$m - 0.2}]
    draw via3 $lane_left [expr {$m - 1.4}] $lane_right [expr {$m - 0.2}]
    dict lappend lane_ends $net [expr {$m - 1.4}] [expr {$m - 0.2}]
}
set plate_right [expr {[lindex $cap_columns end] + $cap_size + 0.6}]
draw metal5 0 [expr {[lindex $cap_rows 0] + $cap_size + 0.6}] $plate_right [expr {[lindex $cap_rows 1] - 0.6}]

# draw each lane over its ends
dict for {net ends} $lane_ends {
    lassign [lane_span $net] left right
    draw metal3 $left [tcl::mathfunc::min {*}$ends] $right [tcl::mathfunc::max {*}$ends]
}

# tie the source rails to their rings
lassign [dict get $lower_tracks GND] low high
draw metal2 0.2 $low $track_left $high
draw via1 0.2 $low 1.0 $high
lassign [dict get $pmos_lower_tracks VCC] low high
draw metal2 0.2 $low $pmos_track_left $high
draw via1 0.2 $low 1.0 $high

# label the ports on metal
port_label VCC metal1 1 0.1 [expr {$pmos_bottom + 5.0}] 1.1 [expr {$pmos_bottom + 6.0}]
port_label GND metal1 2 0.1 5.0 1.1 6.0
lassign [dict get $upper_tracks IBIAS] low high
port_label IBIAS metal2 3 $track_left $low [expr {$track_left + 1.0}] $high
set right [expr {$npn_block_right - 0.4}]
foreach {name index} {VB 4 VCAS 5 FB 6 FOLLOW 7} {
    lassign [dict get $npn_tracks $name] low high
    if {$name eq "VB"} {
        set x [lindex [lane_span VB] 1]
        port_label $name metal2 $index $x $low [expr {$x + 1.0}] $high
    } elseif {$name eq "VCAS"} {
        set x [lindex [lane_span VCAS] 0]
        port_label $name metal2 $index [expr {$x - 1.0}] $low $x $high
    } else {
        port_label $name metal2 $index [expr {$right - 1.0}] $low $right $high
    }
}

# hold the drawing to the width table
# Mirror rows count one unit, npn rows one device and the rails the block.
require_width $widths bias_mirror_track 0.5
require_width $widths bias_mirror_wire $wire_width
require_width $widths bias_rail $rail_height
require_cuts $widths bias_rail_via1 [cuts_at_least 0.8 $rail_height]
require_width $widths bias_wide_track [dict get $wide_tracks VB]
require_width $widths bias_wide_lane [dict get $wide_lanes VCC]
require_cuts $widths bias_lane_via2 [cuts_at_least [dict get $wide_lanes VCC] [dict get $wide_tracks VCC]]
require_width $widths bias_npn_collector_wire 0.8
require_cuts $widths bias_npn_collector_via1 [cuts_at_least 0.8 [dict get $wide_tracks local]]
require_width $widths bias_npn_emitter_wire 0.8
require_cuts $widths bias_npn_emitter_via2 [cuts_at_least 0.8 [dict get $wide_tracks VB]]
require_width $widths replica_body $replica_width
require_cuts $widths replica_emitter_via1 $replica_emitter_cuts
require_cuts $widths replica_ground_via1 $replica_ground_cuts
require_cuts $widths replica_ground_via2 $replica_ground_cuts

# write the layout
select top cell
puts "driver_bias: bounding box [box values]"
gds write ../gds/driver_bias.gds
quit -noprompt
