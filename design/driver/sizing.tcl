# Driver sizing

# pointbias size wrote this file from design/driver/target.tcl. Change the target
# and size again rather than edit this file. pointbias emit reads it as
# one dict, with these comment lines dropped.
# Values are in SI units, without SPICE scales.

# reference current into IBIAS
ibias 100e-6

# core, each half
core {
    input_count 2
    input_nx 8
    cascode_nx 10
    dummy_nx 8
    collector_current 7e-3
    degeneration_count 2
    degeneration_w 22.72e-6
    degeneration_l 500e-9
    load_w 16.5e-6
    load_l 7.48e-6

    # The half's degeneration with the layout's wiring, in ohm, which
    # the replica's resistor is scaled from.
    degeneration_extracted 2.357
}

# input match from INP and INN to VB
match {
    resistance 50
    w 4e-6
}

# replica and its cascode
replica {
    nx 1
    cascode_nx 1
    resistor_w 6.86e-6

    # The replica's wiring in series with its resistor on the bias cell's
    # layout, in ohm, which the drawn resistor leaves out.
    wiring_extracted 4.813
}

# follower onto VB, its collector diode and its pull-down current
follower {
    nx 1
    feed_nx 1
    pull_down 500e-6
}

# VCAS stack and its follower
vcas {
    voltage 1.4
    stack_current 125e-6
    stack_nx 1
    resistor_w 1e-6
    resistor_l 19e-6
    follower_nx 1
    pull_down 100e-6
    pull_down_w 1e-6
}

# bias mirrors, by finger
mirror {
    nmos_w 2.5e-6
    nmos_l 2e-6
    nmos_reference 8
    nmos_drop 290e-3
    pmos_w 2.5e-6
    pmos_l 1e-6
    pmos_reference 4
    pmos_current 125e-6
    pmos_drop 300e-3
    resistor_w 1e-6
}

# unit cap_cmim and the count on each node
capacitors {
    w 58e-6
    l 58e-6

    # The replica's collector node (follower_base) and VB set the bias
    # loop's two poles. Their counts come from the loop bench (README, bias loop).
    follower_base 2
    vb 2
    vcas 1
    vcc 2
}
