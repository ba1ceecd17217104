# Driver core wiring by hand

# This is the hand calculation of the emitter wiring of one input device,
# from the squares that layout/driver_core.tcl draws and the typical sheet
# and cut resistances of the kit's Magic extraction deck (style ngspice()).
# It reads the segment size from the sizing file and the plate width from
# the width table, through the layout's own readers, and repeats the
# floorplan's formulas for the heads, the via areas and the plane. Change
# those with the layout script. tests/emitter.test holds the via areas and
# the plane to the drawn GDS.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    layout common.tcl]

namespace eval ::core_wiring {
    # sheet resistance in ohm a square, and ohm a cut
    variable metal1 0.110
    variable metal2 0.088
    variable metal3 0.088
    variable via 9.0

    # floorplan of layout/driver_core.tcl in um
    variable row_x0 3.35
    variable pitch_um 21.0
    variable pin_width 14.8
    variable block_top -4.2
    variable segment_pitch 7.0
    variable island_space 0.3
    variable plane_top -2.0
    variable plane_layers 3
    variable taper_length 3.575

    # the GND label's half width, and the N devices' distance from it
    variable label_radius 0.5
    variable near_um 10.5

    # the repository, for the committed sizing and width table
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# read the drawn sizes of a sizing
# Sets the segment size, the head length, the via areas' least cut counts
# and the plane height, in um, as the layout script draws them.
proc ::core_wiring::from_sizing {sizing {widths {}}} {
    variable root
    variable segment_pitch
    variable island_space
    variable block_top
    variable plane_top
    variable segment_width
    variable segment_length
    variable strip_width
    variable head_length
    variable strip_cuts
    variable plate_width
    variable plate_cuts
    variable plane_height
    if {$widths eq {}} {
        set widths [file join $root layout widths.csv]
    }
    set sizes [::sizes_read $sizing]
    set table [::widths_read $widths]

    # segments and their heads
    set segment_width [dict get $sizes degeneration_w]
    set segment_length [dict get $sizes degeneration_l]
    set head_length [expr {$segment_width - 0.04}]

    # strip between the islands and its Via1 array over the heads
    set strip_width [expr {$segment_pitch + 0.26 - 2.0 * $island_space}]
    set bar_inset [expr {$segment_length + 0.13}]
    set strip_cuts [::cuts_at_least [expr {$segment_pitch - 2.0 * ($bar_inset + 0.1)}] \
        [expr {$head_length - 0.1}]]

    # one plate and its Via1 array, the Via2 array alike
    set plate_width [expr {[::widths_get $table degeneration_ground_plate width] / 2.0}]
    set plate_low [expr {$block_top - $segment_width + 0.02 - 0.1}]
    set island_high [expr {$block_top - $island_space}]
    set plate_cuts [::cuts_at_least [expr {$plate_width - 0.68}] [expr {$island_high - $plate_low - 0.2}]]

    # plane from under the plates to its top
    set plane_height [expr {$plane_top - ($plate_low - 0.1)}]
    return [dict create segment_width $segment_width segment_length $segment_length \
        head_length $head_length strip_cuts $strip_cuts plate_cuts $plate_cuts \
        plane_height $plane_height]
}

# the via areas of the first P device, q1a_1, in um
# Returns the strip's Metal2 with its Via1 array and the left plate of the
# device's left segment, each as x1 y1 x2 y2.
proc ::core_wiring::areas {} {
    variable row_x0
    variable pitch_um
    variable pin_width
    variable segment_pitch
    variable block_top
    variable island_space
    variable segment_width
    variable plate_width
    set x [expr {$row_x0 + $pitch_um}]
    set centre [expr {$x + $pin_width / 2.0 - 0.925}]
    set ax [expr {$centre - $segment_pitch / 2.0}]
    set bx [expr {$centre + $segment_pitch / 2.0}]
    set plate_low [expr {$block_top - $segment_width + 0.02 - 0.1}]
    set island_high [expr {$block_top - $island_space}]
    return [dict create \
        strip [list [expr {$ax - 0.13 + $island_space}] $plate_low [expr {$bx + 0.13 - $island_space}] $block_top] \
        plate [list [expr {$ax - 0.13 - $plate_width}] $plate_low [expr {$ax - 0.13}] $island_high]]
}

# the emitter strap from the Metal2 pin to the heads
# The strap tapers from the pin to the strip, the strip hands its current to
# the Via1 array evenly along its length (a third of its end-to-end
# resistance), and the array's cuts sit in parallel.
proc ::core_wiring::strap {} {
    variable metal2
    variable via
    variable pin_width
    variable strip_width
    variable taper_length
    variable head_length
    variable strip_cuts

    set taper [expr {$metal2 * $taper_length * log($pin_width / $strip_width) / ($pin_width - $strip_width)}]
    set strip [expr {$metal2 * $head_length / (3.0 * $strip_width)}]
    set cuts [expr {$via / $strip_cuts}]
    return [expr {$taper + $strip + $cuts}]
}

# the ground return of one device of a half, P or N
# Each plate pair has its Via1 and Via2 arrays and a short spread across the
# plate. The plane carries all four currents to the label at the row's
# centre, the N devices 10.5 um from it and the P devices one pitch further
# out, and the four currents meet in a radial spread into the label.
proc ::core_wiring::ground {half} {
    variable metal1
    variable metal3
    variable via
    variable plate_cuts
    variable plate_width
    variable head_length
    variable plane_height
    variable plane_layers
    variable label_radius
    variable near_um
    variable pitch_um

    # plate pair
    set cuts [expr {2.0 * $via / (2.0 * $plate_cuts)}]
    set spread [expr {$metal1 * (0.58 + ($plate_width - 0.68) / 3.0) / $head_length / 2.0}]

    # plane along the row, two devices a side
    set plane [expr {$metal3 / $plane_layers}]
    set row [expr {2.0 * $plane * $near_um / $plane_height}]
    if {$half eq "P"} {
        set row [expr {$row + $plane * $pitch_um / $plane_height}]
    } elseif {$half ne "N"} {
        error "half must be P or N, got '$half'"
    }

    # radial spread of the four currents into the label
    set radial [expr {4.0 * $plane / (2.0 * acos(-1)) * log($plane_height / 2.0 / $label_radius)}]
    return [expr {$cuts + $spread + $row + $radial}]
}

# read the committed sizing
::core_wiring::from_sizing [file join $::core_wiring::root design driver sizing.tcl]
