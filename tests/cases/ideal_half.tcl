# Ideal half for hand calculations

# an ideal exponential half with series resistance
#
# One device of 1 mA with VT = 25 mV and 20 ohm in the emitter, no
# capacitance and no base current, at 1 MHz where nothing else counts.
proc ideal_half {} {
    set current 1e-3
    set vt 0.025
    return [dict create \
        g1 [expr {$current / $vt}] \
        g2 [expr {$current / (2 * $vt * $vt)}] \
        g3 [expr {$current / (6 * $vt * $vt * $vt)}] \
        q1 0.0 q2 0.0 q3 0.0 gpi 1e-12 beta [expr {$current / $vt / 1e-12}] \
        base_resistance 0.0 emitter_resistance 20.0 rs 50.0 rl 100.0]
}
