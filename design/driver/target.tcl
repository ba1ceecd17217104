# Driver sizing target

# pointbias size reads this file as one dict, with these comment lines
# dropped. Values are in SI units without SPICE scales, except the rows,
# which keep the specification's units.

# the specification's rows for the stage
rows {
    gain {min 10 unit dB}
    imd3 {max -36 unit dBc}
    op1db {min 2 unit dBm}
    supply_current {max 30 unit mA}
    supply_current_drive {max 30 unit mA}
    vce_peak {max 1.5 unit V}
}

# margins kept before extraction (design review DR10)
margins {
    gain 1
    imd3 3
    op1db 2
    supply_current 1
    supply_current_drive 1
    vce_peak 0
}

# tones, and the two-tone output level per tone in dBm
tone {
    frequency 2.4e9
    spacing 40e6
    output -5
}

# differential source and load
ports {
    source 100
    load 100
}

supply 2.5

# corners of the specification, from signoff/driver.limits.toml
corners {
    typical {hbt typ res typ temp 27}
    slow_cold {hbt wcs res wcs temp -25}
    slow_hot {hbt wcs res wcs temp 100}
    fast_cold {hbt bcs res bcs temp -25}
    fast_hot {hbt bcs res bcs temp 100}
}

# wiring that the layout adds to each input device's emitter path
# The stand-in figure of the P devices, 4.714 ohm from tests/emitter.test on
# the layout of 22.72 um segments, less the segment pair's 4.400 ohm at
# typical.
emitter_wiring {
    ohm 0.314
    run "tests/emitter.test, stand-in, on the layout of 22.72 um segments"
}

# choices of the stage that the search keeps
stage {
    cascode_nx 10
    degeneration_count 2
    degeneration_l 0.5e-6
    load_w 16.5e-6
}

# the search
# The collector current of a half and the resistances run from, to and by
# step. The degeneration is the half's segments at typical and 27 C, and the
# load one rppd there. vce_least is the least VCE that the prediction lets
# the cascode reach at the P1dB drive.
# The core's layout draws the four input devices as one common-centroid row,
# P N N P, as the architecture's layout asks, so the driver searches two
# input devices a half. Other counts need another floorplan.
search {
    collector_current {5e-3 14e-3 0.25e-3}
    input_count {2}
    input_nx {1 2 3 4 5 6 7 8 9 10}
    degeneration {0.5 6 0.1}
    load {60 200 2}
    vce_least 0.2
}

# the bias circuit, which the sizing file takes unchanged but for the
# replica's wiring
bias {
    ibias 100e-6
    match {
        resistance 50
        w 4e-6
    }

    # the replica, with the wiring that the bias cell's layout adds to its
    # emitter path
    # The wiring runs from the replica's emitter to Rreplica and from
    # Rreplica to GND, and the sizing draws Rreplica short by it (pointbias
    # architecture, The bias cell and the top cell).
    replica {
        nx 1
        cascode_nx 1
        resistor_w 4.4e-6
        wiring_ohm 4.813
        wiring_run "signoff extract of the bias cell drawn with the replica's rppd at 6.955 um by 0.6 um, replica emitter to Rreplica 2.515 ohm and Rreplica to GND 2.298 ohm"
    }
    follower {
        nx 1
        feed_nx 1
        pull_down 500e-6
    }
    vcas {
        voltage 1.40
        stack_current 125e-6
        stack_nx 1
        resistor_w 1e-6
        resistor_l 19e-6
        follower_nx 1
        pull_down 100e-6
        pull_down_w 1e-6
    }
    mirror {
        nmos_w 2.5e-6
        nmos_l 2e-6
        nmos_reference 8
        nmos_drop 0.29
        pmos_w 2.5e-6
        pmos_l 1e-6
        pmos_reference 4
        pmos_current 125e-6
        pmos_drop 0.3
        resistor_w 1e-6
    }
    capacitors {
        w 58e-6
        l 58e-6
        follower_base 2
        vb 2
        vcas 1
        vcc 2
    }
}
