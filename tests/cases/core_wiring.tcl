# Driver core wiring by hand

# This is the hand calculation of the emitter wiring of one input device,
# from the squares that layout/driver_core.tcl draws and the typical sheet
# and cut resistances of the kit's Magic extraction deck (style ngspice()).
# It assumes 18.51 um by 0.5 um segments, a 7.0 um segment pitch and the
# 20.89 um plane of that script, and the least cut counts of its via areas.
# Change it with the layout. tests/emitter.test holds the segment size to
# the sizing file's.

namespace eval ::core_wiring {
    # sheet resistance in ohm a square, and ohm a cut
    variable metal1 0.110
    variable metal2 0.088
    variable metal3 0.088
    variable via 9.0

    # drawn sizes in um
    variable segment_width 18.51
    variable segment_length 0.5
    variable pin_width 14.8
    variable strip_width 6.66
    variable taper_length 3.575
    variable head_length 18.47
    variable strip_cuts 407
    variable plate_cuts 222
    variable plate_width 3.95
    variable plane_height 20.89
    variable plane_layers 3
    variable label_radius 0.5

    # distances of the devices from the GND label along the row
    variable near_um 10.5
    variable pitch_um 21.0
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
# centre, the N devices 10.5 um from it and the P devices 21 um further out,
# and the four currents meet in a radial spread into the label.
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
