# pointbias

pointbias is a Tcl tool that sizes bipolar RF gain stages on IHP SG13G2 and builds them into signed-off blocks. Its first block is a differential cascode transmit driver for 2.4 GHz that runs from 2.5 V and drives a 100 ohm differential load. The tool sizes the driver's core from a target of gain, linearity and supply current at five corners, and writes the whole driver at schematic level from the resulting sizing file: the core with its input match, the bias replica and its follower, the VCAS stack and the CMOS bias mirror. The driver's core cell, driver_core, is carried through layout and sign-off. The layout of the bias cell follows.

## The driver

The driver is a pseudo-differential cascode with rppd loads and a shunt-resistive input match. Two 50 ohm rppd run from INP and INN to the base bias VB, which gives 100 ohm differential. A bias cell sets VB from a replica of one input emitter and sets VCAS for the cascode bases. You bias the block with 100 uA into IBIAS and run it from a single 2.5 V supply.

| pin | direction | description |
|---|---|---|
| VCC | supply | 2.5 V |
| GND | supply | ground and substrate |
| INP, INN | input | differential RF input at the DC level of VB, driven through a balun or coupling capacitors |
| OUTP, OUTN | output | differential RF output for a 100 ohm differential load |
| IBIAS | input | reference current of 100 uA from the chip's bias generator, sunk by the block. It must flow whenever VCC is up. |

The driver's schematic, design/driver/driver.sch, holds driver_core, the bias cell driver_bias, the two match resistors and the supply decoupling. driver_core and driver_bias are laid out, and the driver's top cell is not yet, so signoff holds the driver's schematic to the rows that the dc, cm, ac, noise, twotone and p1db benches serve.

### Operating point

design/driver/sizing.tcl sets each half to 7 mA of collector current in two input devices of Nx = 8 (see Sizing below). The run of `signoff sim signoff/driver.toml dc --schematic` on this commit gave these figures on the schematic. The VCC current counts the whole block and leaves out the IBIAS source. The core current is the collector current of both cascodes, and the replica's is that of its cascode times 32, the emitters of both halves over the replica's one.

| corner | VCC current | core | replica x 32 | core against replica | VB | VCAS | largest VCE | largest lv terminal pair |
|---|---|---|---|---|---|---|---|---|
| typical | 15.549 mA | 14.218 mA | 13.954 mA | +1.89 % | 0.8571 V | 1.4074 V | 1.134 V, replica cascode | 1.278 V, pmos reference cascode, g-b |
| slow_cold | 15.373 mA | 14.068 mA | 13.821 mA | +1.79 % | 0.9110 V | 1.4197 V | 1.282 V, replica cascode | 1.298 V, pmos reference cascode, g-b |
| slow_hot | 15.426 mA | 14.032 mA | 13.957 mA | +0.54 % | 0.8071 V | 1.4182 V | 1.082 V, VCAS follower | 1.400 V, pmos reference cascode, g-b |
| fast_cold | 15.653 mA | 14.338 mA | 13.979 mA | +2.57 % | 0.8904 V | 1.3912 V | 1.250 V, replica cascode | 1.335 V, nmos feed cascode, d-b |
| fast_hot | 16.043 mA | 14.664 mA | 14.374 mA | +2.02 % | 0.7822 V | 1.3884 V | 1.112 V, VCAS follower | 1.266 V, pmos reference cascode, g-b |

Every npn13G2 stays at or under 1.5 V VCE at rest (design review DR1), and the core's current stays within 5 % of the replica's scaled current (design review DR11). tests/driver.test holds both at every corner and prints them. The core runs about 2 % above the replica on the schematic because the replica's resistor is scaled from the core's degeneration with the layout's wiring, 2.357 ohm a half, while the core's schematic holds the segments' 2.20 ohm alone.

The supply_current and lv_stress rows are met on the schematic at every corner, with 16.04 mA at fast_hot and 1.400 V at slow_hot the worst. Both stand on signoff/pending until the driver has a layout whose extraction they can judge.

### Supply current under drive

The supply current rises under drive, because the stiff base bias lets the exponential rectify the signal, and fast_hot is the worst corner (design review DR10). The sizing therefore judges the VCC current at the exact 1 dB point of a stepped single tone at every corner, with 1 mA of margin before extraction. doc/sizing.md gives it for the pick from the whole-core runs, with the bias circuit's currents added. The pick draws 24.61 mA at fast_hot, 5.39 mA under the 30 mA row. The plan's sizing of 11 mA a half drew 29.42 mA there in a run of the same confirmation outside the tests, which kept only 0.58 mA. The p1db bench of the whole driver gives 24.80 mA at fast_hot on the schematic, 0.19 mA above the sizing's figure (see Intermodulation, compression and peak VCE).

### The bias cell

driver_bias sinks IBIAS into an sg13_lv_nmos mirror and feeds a stacked sg13_lv_pmos mirror from it. The pmos mirror drives the replica, an npn13G2 of one emitter at the core's current density, through the replica's cascode on VCAS. The replica's collector node drives an emitter follower onto VB, which closes the loop. Both mirrors are self-biased cascodes. The cascodes' gates sit on the reference node and the lower devices' gates under an rppd in the reference leg, whose drop keeps the lower devices saturated. The 1.2 V devices then see at most the figures in the table above on a 2.5 V supply. This holds only while IBIAS flows. With IBIAS removed and VCC up, the 1.2 V devices see more than the 1.65 V of lv_stress, so the block must not be turned off by its reference.

| part | devices | current |
|---|---|---|
| nmos reference | cascoded sg13_lv_nmos, 8 fingers of 2.5 um by 2 um, with 2.9 kohm of rppd | 100 uA from IBIAS |
| nmos outputs | a feed of the pmos mirror, 10 fingers, and the follower pull-down on VB, 40 fingers | 125 uA and 500 uA |
| pmos reference | cascoded sg13_lv_pmos, 4 fingers of 2.5 um by 1 um, with 2.4 kohm of rppd | 125 uA |
| pmos outputs | the replica feed, 14 fingers and cascoded, and the VCAS stack feed, 4 fingers | 437.5 uA and 125 uA |
| replica | npn13G2 with Nx = 1 over 37.71 ohm, an rppd of 6.86 um by 0.6 um and 4.81 ohm of its layout's wiring, and its cascode with Nx = 1 on VCAS | 437.5 uA |
| follower | npn13G2 with Nx = 1 onto VB, its collector fed from VCC through a diode-connected npn13G2 | 0.5 mA and the base currents |
| VCAS stack | two diode-connected npn13G2 over an rppd of 1 um by 19 um, fed from the pmos mirror and buffered by an npn13G2 follower with a 14 kohm pull-down | 125 uA and 100 uA |
| compensation | two cap_cmim of 58 um by 58 um from the replica's collector node to GND | 10.1 pF |
| bypass | two such cap_cmim on VB and one on VCAS | 10.1 pF and 5.1 pF |
| supply decoupling | two such cap_cmim from VCC to GND, in the driver's top cell | 10.1 pF |

VCAS sits one VBE above the stack resistor's drop, so the input devices' VCE stays near 0.5 V as VBE moves with temperature. The follower buffers the stack because the cascode bases draw a current that moves with beta over the corners. In a hand run outside the tests with an unbuffered stack, a resistor from VCC over a diode-connected npn13G2 and a resistor to GND, VCAS fell to 1.16 V at slow_hot, where the bases drew about 100 uA, and the input devices' VCE to 0.29 V. The capacitances are those of tests/emit.test, which simulates the emitted caps in ngspice.

### The bias cell's layout

`make layout` draws driver_bias from layout/driver_bias.tcl, the width table and the sizing file, as it draws the core. layout/devices.py draws each kit device once from its PCell, and Magic places and wires them. Nothing is edited by hand.

![driver_bias layout](doc/driver_bias_layout.png)

The cell is 190.4 um by 125.2 um, 23906 um2. Five cap_cmim of 58 um by 58 um cover it in two rows of three, over the devices. The devices sit under the lower row.

| block | what is placed | ring |
|---|---|---|
| nmos mirror | the lower devices of the three nmos mirrors in one row of 29 units of two fingers, their cascodes in a second row above, each with a dummy at each end | ptap on GND |
| pmos mirror | the lower devices of the pmos mirror and the VCAS feed in one row of 11 units, the cascodes in a row of 9 above, each with a dummy at each end | ntap on VCC, in one n-well |
| npn row | the replica, its cascode, the follower, its collector diode, the VCAS follower and the two stack diodes, in that order | ptap on GND |
| resistors | the replica's rppd under the replica and the stack's rppd under the stack, inside the npn row's ring, and the two mirror resistors and the VCAS pull-down in the free area over the mirrors | none |

Each mirror's units are spread along its row by their share of the row, so every device reaches from end to end. The reference device has 4 units among the 29, the feed of the pmos mirror 5 and the pull-down 20. A unit's gates are joined by a poly bar under it, and its sources, gate and drain run on Metal1 to Metal2 tracks above and below the row. The middle nodes of the cascodes run on tracks between the two rows. Nets that pass between blocks rise on Metal3 lanes in the gap between the pmos block and the npn row, and VCAS in the gap right of the row.

The capacitors' bottom plates are GND, joined on Metal5 between the two rows of caps and tied to the rings by via stacks. Each top plate leaves on a TopMetal1 tab into a gap between the columns, where TopVia1 lands on a Metal5 island over its net's lane. The replica's rppd is drawn with the head construction of a core degeneration segment. Its emitter strap lands on a Metal1 bar over the emitter head through a row of Via1, and its ground head's plate goes through Via1 to a Metal2 island and through Via2 to Metal3. The 4.81 ohm of wiring that the extraction shows in series with the replica's rppd, 2.52 ohm on the emitter side and 2.30 ohm to the GND port, is the target's bias replica wiring_ohm. The sizing draws the rppd short by it (see The sizing file and pointbias emit).

| port | metal |
|---|---|
| VCC | Metal1, the pmos block's ntap ring |
| GND | Metal1, the nmos block's ptap ring |
| IBIAS | Metal2, the cascodes' gate track of the nmos block |
| VB, VCAS | Metal2, their tracks over the npn row |
| FB, FOLLOW | Metal2, the two adjacent tracks over the npn row, labelled at their right ends |

FB is the replica's collector node with the compensation caps, and FOLLOW is the follower's base alone. The driver's schematic joins them, and the driver's top cell will join them with a short Metal2 strap between the two labels. In `signoff run signoff/driver.toml` on the commit of the layout, drc passed with zero errors on the kit's deck, lvs matched with pins and device sizes, and pex wrote the rc netlist, for driver_core and driver_bias.

### The bias loop and the common mode

The replica, its cascode and the follower form a closed loop, and the pair has no tail, so its common-mode gain is as large as its differential gain. The specification's stability row sees neither, so the project holds both with its own rows in signoff/driver.toml, at every corner.

| own row | figure | limit | bench |
|---|---|---|---|
| loop_phase_margin | loop.pm_deg | at least 45 degrees | bench/loop.cir |
| loop_gain_margin | loop.gm_db | at least 10 dB | bench/loop.cir |
| cm_stability | cm.mu_min | at least 1 | bench/cm.cir |

bench/loop.cir breaks the loop between the bias cell's pins FB, the replica's collector node, and FOLLOW, the follower's base. The bench instantiates driver_bias itself with the two pins apart, so signoff supplies the cell's extraction, and a 1 GH inductor joins them, so the operating point stays closed. A 1 F capacitor puts an AC source on FOLLOW alone, and the loop gain is FB's voltage over FOLLOW's, negated, from 1 kHz to 20 GHz. pointbias::loop reads that sweep, finds each 0 dB crossing and each crossing of -180 degrees, and prints the least margin of each. When the gain crosses 0 dB and the phase never reaches -180 degrees, the gain margin has no bound, and pointbias::loop prints as gm_db the loop's attenuation where the phase comes nearest -180 degrees above the gain crossing, with a line that names that phase and frequency. It prints no figure and exits 1 when the gain never crosses 0 dB. The bench also prints the loop devices' currents and the collector node's resistance at 1 kHz with the loop open. tests/emit.test holds the driver's netlist to have FB and FOLLOW on one net, and the loop bench to have them apart and no copy of the cell.

bench/cm.cir feeds VCC through 0.2 ohm and 1 nH and puts a 50 ohm port, AC coupled, on each of INP, INN, OUTP and OUTN. pointbias::stability forms the common-mode two-port of the four-port S-parameters, whose ports are 25 ohm, and prints the least Edwards-Sinsky mu from 0.1 to 20 GHz and its frequency. You can run either measurement on a run folder's file.

```
tclsh lib/pointbias/loop.tcl build/signoff/driver.sim.loop/spec/loop/typical/loop_gain.txt
tclsh lib/pointbias/stability.tcl --mode common build/signoff/driver.sim.cm/spec/cm/typical/cm_sparameters.txt
```

The loop rows judge the bias cell's extraction, and `signoff run signoff/driver.toml` on the commit that laid out the bias cell gave the first table. The gain margin there is the attenuation where the phase comes nearest -180 degrees, since on the extraction the phase never reaches it. The wiring to the compensation caps, about 9 to 10 ohm from the replica's collector node to each cap, puts a zero near 1.6 GHz, so the loop gain levels off near -43 dB above a few GHz while its phase turns back. In a hand run of the fast_hot deck outside the tests, swept on to 200 GHz, the phase still stayed above -180 degrees.

| corner | phase margin | gain margin | nearest phase | unity gain | collector node | follower current |
|---|---|---|---|---|---|---|
| typical | 65.55 degrees | 43.38 dB | -173.16 degrees at 12.6 GHz | 96.5 MHz | 21.66 kohm | 0.519 mA |
| slow_cold | 66.62 degrees | 43.43 dB | -173.24 degrees at 11.5 GHz | 86.7 MHz | 12.97 kohm | 0.520 mA |
| slow_hot | 67.01 degrees | 44.24 dB | -173.95 degrees at 11.0 GHz | 71.5 MHz | 24.39 kohm | 0.550 mA |
| fast_cold | 65.72 degrees | 42.39 dB | -171.99 degrees at 14.5 GHz | 129.2 MHz | 20.80 kohm | 0.508 mA |
| fast_hot | 64.29 degrees | 43.63 dB | -173.26 degrees at 13.8 GHz | 103.8 MHz | 38.96 kohm | 0.525 mA |

The runs of `signoff sim signoff/driver.toml loop --schematic` on the same commit gave the schematic's figures beside them, and the cm figures are those of the same `signoff run`, on the schematic.

| corner | phase margin | gain margin | unity gain | collector node | follower current | least mu |
|---|---|---|---|---|---|---|
| typical | 62.36 degrees | 59.38 dB | 99.0 MHz | 23.47 kohm | 0.521 mA | 1.225 at 1.58 GHz |
| slow_cold | 63.44 degrees | 59.28 dB | 88.8 MHz | 14.17 kohm | 0.522 mA | 1.244 at 1.51 GHz |
| slow_hot | 64.58 degrees | 58.72 dB | 72.9 MHz | 26.22 kohm | 0.553 mA | 1.220 at 1.51 GHz |
| fast_cold | 61.82 degrees | 60.41 dB | 133.3 MHz | 22.66 kohm | 0.509 mA | 1.240 at 1.66 GHz |
| fast_hot | 61.19 degrees | 59.87 dB | 106.7 MHz | 41.57 kohm | 0.527 mA | 1.198 at 1.66 GHz |

The extraction gains 2.1 to 3.9 degrees of phase margin over the schematic, from the same zero. The cm row passes at every corner on the schematic and stands on signoff/pending until the driver has a layout. tests/driver.test compares the typical phase margin with a two-pole hand calculation (design review SR1) and the typical least mu with a second simulation, in which each pair's pins are tied to one 25 ohm port.

### Sizing the compensation

The follower pull-down and the cap on the replica's collector node were sized with the loop bench's deck, at the plan's sizing of 11 mA a half with a replica of 687.5 uA. A hand sweep outside the tests changed the pull-down's fingers and the count of 5.06 pF caps in a copy of the bias netlist and ran ngspice at the five corners. The same copies gave the impedance of VB at 40 MHz, the tone spacing, with the loop closed, at typical, slow_hot and fast_hot.

| pull-down | caps | least phase margin | largest VB impedance at 40 MHz |
|---|---|---|---|
| 100 uA | 4 | 53.9 degrees | not run |
| 200 uA | 4 | 62.3 degrees | 112.6 ohm |
| 300 uA | 3 | 61.9 degrees | 76.0 ohm |
| 300 uA | 4 | 67.3 degrees | 90.4 ohm |
| 500 uA | 2 | 60.4 degrees | 41.9 ohm |
| 500 uA | 3 | 68.0 degrees | 57.5 ohm |
| 500 uA | 4 | 72.8 degrees | 68.7 ohm |

The sizing keeps at least 60 degrees at every corner on the schematic, which leaves 15 degrees for mismatch and extraction. Of those points, 0.5 mA with two caps holds VB lowest in impedance at 40 MHz and takes the least area. A larger cap slows the dominant pole and so lowers the loop gain at 40 MHz, which is why VB's impedance rises with the cap. The sweep took two caps from the review's four, and the two are now the supply decoupling.

The compensation costs the pull-down's 0.50 to 0.51 mA of VCC current, and the caps cost none. Without the pull-down the follower would carry only the base currents of the core and the replica, 0.01 to 0.05 mA, which were its current less the pull-down's in the loop bench's runs before the bench dropped the pull-down's probe. The sizing counts the pull-down in the bias circuit's current.

The supply decoupling puts the resonance of the cm bench's 1 nH with the block at about 1.6 GHz, under the 2.4 GHz band, where the least mu falls. A hand run outside the tests, with the review's four caps on the collector node, gave a least mu of 1.155 at 20 GHz at fast_hot with no decoupling, and one decoupling cap moved the least mu to 2.1 to 2.3 GHz, in the band.

### Start-up

bench/startup.cir ramps VCC from 0 to 2.5 V in 100 ns with 100 uA in IBIAS throughout, and runs a transient to 3 us after an operating point at the full supply. Its time step is a fiftieth of the ramp, at most 1 ns. The deck takes the ramp from its parameter ramp_ns, so that you can run another ramp with `signoff sim signoff/driver.toml startup --at ramp_ns=10`. pointbias::startup reads the run folder and prints these figures.

| figure | meaning |
|---|---|
| settle_ns | the time from the start of the ramp after which VB and the core current stay within 1 % of their operating point |
| vb_overshoot_pct | the largest rise of VB over its operating point, in percent of it |
| idd_peak_ma | the largest VCC current of the run |
| ring_pct | the largest deviation of VB or the core current from their operating point, from 200 ns after the ramp, in percent of their step |
| vce_max_v | the largest VCE of any npn13G2 once VCC has settled |

Two own rows of signoff/driver.toml hold the start-up run at every corner. startup_vce holds vce_max_v to 1.5 V and startup_ring holds ring_pct to 1 %. signoff judges them on the schematic until the driver has a layout, and they stand on signoff/pending until then. A run that does not settle within 1 % prints no figure and fails. `signoff sim signoff/driver.toml startup --samples 0` on the change that added the rows gave these figures.

| corner | settled | VB overshoot | peak VCC current | ringing | largest VCE |
|---|---|---|---|---|---|
| typical | 115.5 ns | 1.092 % | 18.11 mA | 0.0004 % | 1.147 V |
| slow_cold | 115.5 ns | 1.289 % | 18.32 mA | 0.0001 % | 1.300 V |
| slow_hot | 124.5 ns | 3.006 % | 21.10 mA | 0.0003 % | 1.082 V |
| fast_cold | 111.5 ns | 0.464 % | 17.07 mA | 0.0003 % | 1.259 V |
| fast_hot | 116.5 ns | 1.306 % | 18.67 mA | 0.0004 % | 1.112 V |

#### The supply ramp

With 100 uA in IBIAS from the start of the ramp and a balun on the inputs, the driver needs a VCC ramp of 80 ns or longer. With coupling capacitors on INP and INN, or with IBIAS coming up with VCC, an 80 ns ramp fails startup_vce, and the ramp must be longer. On a faster ramp, VCC settles before the bias has come up, and an npn13G2 sees more than 1.5 V. The table gives the largest VCE from one run of `signoff sim signoff/driver.toml startup --samples 0 --at ramp_ns=10,20,30,40,50,60,70,80` on the same change. The 10 ns case is listed on signoff/pending as pointbias:miss:startup_10ns.

| ramp | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10 ns | 1.991 V | 1.931 V | 2.065 V | 1.939 V | 2.071 V |
| 20 ns | 1.925 V | 1.877 V | 2.010 V | 1.841 V | 1.955 V |
| 30 ns | 1.750 V | 1.817 V | 1.863 V | 1.808 V | 1.665 V |
| 40 ns | 1.743 V | 1.814 V | 1.648 V | 1.820 V | 1.660 V |
| 50 ns | 1.736 V | 1.804 V | 1.648 V | 1.816 V | 1.379 V |
| 60 ns | 1.477 V | 1.808 V | 1.654 V | 1.264 V | 1.112 V |
| 70 ns | 1.162 V | 1.505 V | 1.353 V | 1.260 V | 1.112 V |
| 80 ns | 1.151 V | 1.318 V | 1.082 V | 1.259 V | 1.112 V |

The bias comes up at a fixed pace, whatever the ramp. The follower's base carries the two compensation caps of the replica loop, about 13.5 pF, and only the pmos mirror's output charges it. A hand run of the typical 10 ns deck outside the tests, with the bias nodes saved, showed that base rising at about 50 mV/ns. VB stayed at 0 V until 20 ns and reached its rest value at about 38 ns. On ramps of 10 and 20 ns, and at slow_hot up to 30 ns, the largest VCE is the follower's, xbias.XQfollower. Its collector sits one diode under VCC, about 2.0 V, while VB is still at 0 V. On ramps of 30 to 70 ns it is the cascode xcore.XQ2_p, whose emitter sits at VCAS less one VBE while VCC has settled and no core current yet drops a voltage across the load. VCAS does not lag. It reached 1.34 V by the end of the 10 ns ramp in the same hand run. A start-up path that charges the follower's base faster would let a 10 ns ramp hold, and it is not built.

At 10 ns the VB overshoot was 3.1 to 4.8 % and the VCC current peaked at 22.7 to 26.4 mA over the five corners.

### Gain, match, stability and noise

bench/ac.sp runs ngspice's `sp` analysis with two 100 ohm port sources. Port 1 lies between INP and INN and port 2 between OUTP and OUTN, so each port drives and reads the differential mode alone, as an ideal balun would. The common mode is the cm bench's. The bench writes a sweep from 0.1 to 20.9 GHz at 100 points a decade and a sweep of the band from 1.5 to 3 GHz in 10 MHz steps, which holds 2.4 GHz as a point. A decade sweep that stops at 20g ends at 19.95 GHz, which is why the first sweep runs on. pointbias::ac reads both files and prints these figures.

| figure | meaning |
|---|---|
| gain_db | \|S21\| at 2.4 GHz in dB, the transducer gain between 100 ohm terminations |
| s11_db, s11_ghz | the worst \|S11\| from 1.5 to 3 GHz, and its frequency |
| s22_db | \|S22\| at 2.4 GHz |
| mu_min, mu_min_ghz | the least Edwards-Sinsky mu from 0.1 to 20 GHz over both sweeps, and its frequency |

bench/noise.sp drives INP against INN from 100 ohm and runs ngspice's noise analysis at 2.4 GHz on the differential output, with a floating 100 ohm load. The source and load resistors are noiseless. pointbias::noise adds the source's noise at 290 K to the input-referred noise that ngspice writes, so nf_db follows the standard definition at every corner temperature. Both measurements exit 1 with one line and print no figure when a file is missing or garbled, or a sweep misses 2.4 GHz or a band edge.

The runs of `signoff sim signoff/driver.toml ac --schematic` and `signoff sim signoff/driver.toml noise --schematic` on this commit gave these figures on the schematic.

| corner | gain | worst S11 | S22 | least mu | NF |
|---|---|---|---|---|---|
| typical | 12.540 dB | -24.769 dB at 3.00 GHz | -7.567 dB | 2.2908 at 19.95 GHz | 5.234 dB |
| slow_cold | 12.958 dB | -23.146 dB at 3.00 GHz | -6.874 dB | 2.1105 at 19.95 GHz | 4.741 dB |
| slow_hot | 11.394 dB | -23.326 dB at 3.00 GHz | -6.741 dB | 2.0724 at 19.95 GHz | 6.166 dB |
| fast_cold | 13.539 dB | -24.856 dB at 3.00 GHz | -8.556 dB | 2.5725 at 19.95 GHz | 4.489 dB |
| fast_hot | 11.743 dB | -23.147 dB at 3.00 GHz | -8.390 dB | 2.5211 at 19.95 GHz | 5.980 dB |

Over the 30 mismatch samples at typical, the gain ran from 11.446 dB (sample 25) to 13.26 dB, with a sigma of 0.44 dB. The rows gain, gain_corners, s11, stability and the stretch row noise_figure are met on the schematic at every corner. They stand on signoff/pending until the driver has a layout whose extraction they can judge.

S22 is poor by design, since the two 122 ohm loads sit across the port. By hand, S22 = (2 RL - 100) / (2 RL + 100) gives -7.562 dB at typical, and tests/driver.test holds the bench to it within 0.3 dB. The same test runs the typical deck on a grid ten times finer, which moved the least mu by 0.02 % and the worst S11 by 0.0004 dB, so the bench's grid misses neither between points. The least mu lies at the top of the range at every corner, and the worst S11 at the band's upper edge.

The ac bench is short. In the CI run of this change on a clean clone, on two cores, tests/driver.test printed 2.2 s for `signoff sim` of the ac bench at the five corners and 5.0 s for the typical corner with its 30 mismatch samples. The noise bench took 2.0 s at the five corners.

doc/ac_typical.svg plots |S21| and |S11| against frequency at the typical corner. `make plot` runs the ac bench at typical and writes it with lib/pointbias/plot.tcl.

![S21 and S11 of the driver at the typical corner](doc/ac_typical.svg)

### Intermodulation, compression and peak VCE

bench/twotone.sp drives INP against INN with two tones at 2.40 and 2.44 GHz from a floating 100 ohm source into a floating 100 ohm load. Its control block first runs an ac analysis at 2.40 GHz and sets the source for -5 dBm output per tone at that small-signal gain. One transient then settles for two 25 ns beats of the 40 MHz spacing and keeps a third. ngspice's fft, with `set specwindow=none`, takes the beat before the last and the last beat, each exactly 8192 points with a step of 25 ns / 8192 (3.0517578125 ps). On this grid each tone and each third-order product falls on a bin of its own (design review DR4 and RV3). When the tones land more than 0.25 dB from -5 dBm, a second transient runs at the corrected drive. pointbias::spectrum reads the bins by index and prints these figures.

| figure | meaning |
|---|---|
| imd3_dbc | the worse third-order product, in dBc against its neighbouring tone, referred to exactly -5 dBm per tone with the slope of 2 dB per dB |
| imd3_lower_dbc, imd3_upper_dbc | the products at 2.36 and 2.48 GHz, each referred |
| imd3_measured_dbc | the worse product at the measured tone power, not referred |
| pout_tone_dbm | the measured output power per tone, the mean of the two tones in dB |
| drive_dbm | the available power per tone of the source, printed by the deck |

The reader fails the run unless each spectrum holds 4097 bins, which is 8192 points with nothing padded, bin 1 lies within 0.1 % of 40 MHz, and bins 60 and 61 are the two largest of bins 1 to 4096. It also fails the run when a tone of the beat before the last differs from the last by more than 0.01 dB or a product by more than 0.1 dB, so every figure comes from a settled beat. A missing or garbled line fails the run with one line.

bench/p1db.sp drives one tone at 2.4 GHz and steps the drive with one transient a step. A reference step 20 dB under the coarse start sets the small-signal gain. Coarse steps of 3 dB run up from 0 dBm at the ac gain until the gain has dropped by 1 dB, or down when the first step is already compressed, and pairs of steps 0.09 dB apart then close in on the crossing. Each transient settles for 20 ns and keeps two windows of 24 periods. The deck writes one line a step, with the fundamental in the load by correlation over whole periods, the average VCC current and the peak VCE of every npn13G2 in the last window. pointbias::compression interpolates every figure linearly in drive between the two steps that straddle 1 dB of compression, which must lie at most 0.1 dB apart (design review DR10). The reference step and both straddling steps must have settled to 0.01 dB and 0.01 mA from the window before.

| figure | meaning |
|---|---|
| op1db_dbm | the output power at exactly 1 dB of compression |
| idd_ma | the average VCC current at that drive, bias circuit included |
| vce_peak_v | the largest VCE of any npn13G2 over the last window at that drive |
| drive_1db_dbm, gain_small_db | the drive at the point, and the reference step's gain |

The reader's log gives each npn13G2 by instance name with its peak VCE, and marks the largest.

#### Results on the schematic

The CI run of commit 2def1fa on a clean clone gave these figures in tests/driver.test, from `signoff sim` of each bench on the schematic. `signoff run` gave the same worst figures.

| corner | IMD3 | drive per tone | transients | OP1dB | VCC current at the P1dB drive | peak VCE |
|---|---|---|---|---|---|---|
| typical | -41.73 dBc | -17.54 dBm | 1 | 6.214 dBm | 21.90 mA | 1.168 V, replica cascode |
| slow_cold | -39.87 dBc | -17.71 dBm | 2 | 5.351 dBm | 19.88 mA | 1.298 V, replica cascode |
| slow_hot | -41.74 dBc | -16.39 dBm | 1 | 5.445 dBm | 20.74 mA | 1.138 V, VCAS follower |
| fast_cold | -41.23 dBc | -18.54 dBm | 1 | 6.708 dBm | 22.98 mA | 1.269 V, replica cascode |
| fast_hot | -46.34 dBc | -16.74 dBm | 1 | 7.128 dBm | 24.80 mA | 1.182 V, VCAS follower |

Over the 30 mismatch samples at typical, IMD3 had a mean of -41.80 dBc and a sigma of 0.80 dB, from -43.33 dBc (sample 24) to -40.21 dBc (sample 25). The rows imd3, imd3_corners, op1db, supply_current_drive and vce_peak are met on the schematic at every corner. They stand on signoff/pending until the driver has a layout whose extraction they can judge. The current at the P1dB drive keeps 5.2 mA of the 30 mA row at fast_hot.

The architecture's study holds VB and VCAS by ideal sources in place of the bias cell. bench/twotone_ideal_vb.sp places the driver's top cell without driver_bias, sets the two sources to the rest voltages of a whole driver beside it, and runs the same two-tone flow. At typical it gave -41.92 dBc against -41.73 dBc with the real bias network, 0.19 dB apart, within the 1 dB that the architecture asks. tests/driver.test holds the two within 1 dB.

doc/drive_power_typical.svg plots the single-tone output, the two-tone output per tone and the third-order product per tone against the drive, and doc/drive_imd3_typical.svg plots IMD3 against the drive with the row's limit. `make plot` runs the p1db bench and a two-tone sweep from -20 to -2 dBm a tone at typical and draws them with lib/pointbias/drive.tcl. A run of the same sweep outside the tests, on to -1 and 0 dBm a tone, gave -35.05 and -32.16 dBc, so IMD3 reaches the row's -36 dBc near -1.6 dBm a tone at typical.

![Output power against drive at the typical corner](doc/drive_power_typical.svg)

![IMD3 against drive at the typical corner](doc/drive_imd3_typical.svg)

#### Second sources

tests/spectrum.test runs bench/twotone.sp on behavioural stand-ins of the driver. With products planted at -40.00 and -46.02 dBc, in both orders, the fft read -39.9999 and -46.0201 dBc, and pointbias::dft on the same samples agreed to 0.0001 dB. A cubic stand-in that compresses by more than 0.25 dB at the first drive took the second transient, and its referred IMD3 lay 0.04 dB from the hand value at exactly -5 dBm. tests/driver.test compares the fft's tones and products with the DFT on the driver's own run at typical, within 0.1 dB.

tests/compression.test runs bench/p1db.sp on a cubic stand-in, vout = a1 vin - a3 vin^3, whose 1 dB input amplitude is sqrt(0.145 a1 / a3), with a VCC current that rises with the square of the input. In one case the point lies above the coarse start and in the other below it, so the steps straddle it from either side. OP1dB agreed with the hand value within 0.004 dB and the current within 0.006 mA. The hand value counts the compression that the cubic already gives the reference step. tests/driver.test holds the p1db bench's reference gain to the ac gain within 0.05 dB at every corner, and it lay 0.010 to 0.011 dB under it.

`linearize` interpolates the transient onto the grid, because ngspice's own time points do not fall on it. On the cubic stand-in the fundamental read 0.008 dB low for this reason, and a peak VCE can read up to 0.12 % of its swing low.

#### Run times

tests/driver.test prints the time of each `signoff sim` and of each run within it, from the times of change of the run folder's files. The CI run of commit 2def1fa on a clean clone, held to two cores, printed these. signoff runs the corners and samples side by side on the two cores, so a run's own time is longer than it would be alone.

| bench | `signoff sim` at the five corners | each run at typical, slow_cold, slow_hot, fast_cold and fast_hot | `signoff sim` with 30 samples at typical | each sample's run |
|---|---|---|---|---|
| twotone | 47.7 s | 14.6, 26.9, 13.8, 15.4 and 18.5 s | 167.3 s | 10.7 s on average |
| p1db | 81.3 s | 39.4, 31.3, 25.0, 32.5 and 24.3 s | not run | not run |
| twotone_ideal_vb | 20.0 s at typical alone | 19.0 s at typical | not run | not run |

The twotone bench ran one transient at every corner but slow_cold, where the tones of the first transient landed more than 0.25 dB from -5 dBm and a second transient ran. The p1db bench took 7 to 10 steps. `signoff run` leaves twotone_ideal_vb out, since no row reads it.

### Corners, mismatch and crossings

signoff judges every row of the specification at the five corners, and the gain and imd3 rows over 30 mismatch samples at typical. The driver has no layout yet, so signoff judges its rows on the schematic and they stand on signoff/pending until it has one. The loop rows alone see an extraction, that of driver_bias. `signoff run signoff/driver.toml --only spec` on a clean clone of commit e215cbe gave these figures, from its spec/values.csv. Since then the replica's rppd is drawn short by its layout wiring. The schematic has no such wiring, so there the replica and the core run about 2 % low, and signoff/pending quotes each row's worst figure of the latest run.

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain_corners | at least 10 dB | 12.541 dB | 12.958 dB | 11.394 dB | 13.539 dB | 11.743 dB |
| imd3_corners | at most -36 dBc | -41.727 dBc | -39.866 dBc | -41.738 dBc | -41.228 dBc | -46.335 dBc |
| op1db | at least 2 dBm | 6.214 dBm | 5.351 dBm | 5.445 dBm | 6.708 dBm | 7.128 dBm |
| s11 | at most -10 dB | -24.769 dB | -23.146 dB | -23.326 dB | -24.856 dB | -23.147 dB |
| supply_current | at most 30 mA | 15.549 mA | 15.373 mA | 15.426 mA | 15.653 mA | 16.043 mA |
| supply_current_drive | at most 30 mA | 21.895 mA | 19.882 mA | 20.735 mA | 22.978 mA | 24.802 mA |
| vce_peak | at most 1.5 V | 1.168 V | 1.298 V | 1.138 V | 1.269 V | 1.182 V |
| stability | at least 1 | 2.291 | 2.111 | 2.072 | 2.573 | 2.521 |
| lv_stress | at most 1.65 V | 1.278 V | 1.298 V | 1.400 V | 1.335 V | 1.266 V |
| noise_figure | at most 8 dB | 5.234 dB | 4.741 dB | 6.166 dB | 4.489 dB | 5.980 dB |
| loop_phase_margin | at least 45 degrees | 62.92 degrees | 64.08 degrees | 64.87 degrees | 62.56 degrees | 61.66 degrees |
| loop_gain_margin | at least 10 dB | 59.76 dB | 59.67 dB | 59.01 dB | 60.88 dB | 60.22 dB |
| cm_stability | at least 1 | 1.226 | 1.245 | 1.221 | 1.241 | 1.198 |
| startup_vce | at most 1.5 V | 1.147 V | 1.300 V | 1.082 V | 1.259 V | 1.112 V |
| startup_ring | at most 1 % | 0.0004 % | 0.0001 % | 0.0003 % | 0.0003 % | 0.0004 % |

The same run gave these figures over the 30 mismatch samples at typical. Sigma is taken over N - 1.

| row | limit | mean | sigma | worst |
|---|---|---|---|---|
| gain | at least 10 dB | 12.579 dB | 0.441 dB | 11.446 dB at sample 25 |
| imd3 | at most -36 dBc | -41.798 dBc | 0.803 dB | -40.206 dBc at sample 25 |

#### The longer Monte Carlo

`make mc` runs the ac and twotone benches with 300 mismatch samples at typical, through `signoff sim signoff/driver.toml ac --samples 300` and the same for twotone. Sample K runs with seed K, so a run with the same count repeats. It prints its progress as "twotone: sample K of 300", and writes doc/mc.md with each row's mean, sigma, least and greatest sample, the samples past its limit and the margin of its 3-sigma point. It draws a histogram of each row into build/mc/, with the limit as a red dashed line and the 3-sigma point as a grey one. The twotone bench takes most of the time, so you run the target in the background, and `make mc MC_SAMPLES=4` gives a quick trial. tests/mc.test holds the statistics to a hand-made set of 10, 12 and 14, whose mean is 12 and sigma 2.

`make mc` on a clean clone of commit b80ee63, on seven cores, took 462 s and wrote the committed doc/mc.md. No sample of the 300 missed its limit. The gain had a mean of 12.623 dB and a sigma of 0.397 dB, least 11.416 dB at sample 152, and its mean less 3 sigma stands 1.433 dB over the limit. IMD3 had a mean of -41.891 dBc and a sigma of 0.786 dB, worst -40.200 dBc at sample 152, and its mean plus 3 sigma stands 3.533 dB under the limit.

#### The crossing study

The specification's ranges also allow the kit's corners to move apart and VCC to sit at 2.375 V. doc/crossings.md runs every bench of the driver once at twelve such crossings, outside CI, with signoff/crossings.toml, and gives every figure there. Every row was met at every crossing. The gain has the least margin, 10.601 dB with bcs resistors and capacitors against wcs HBT at 100 C.

### Sizing

`pointbias size` sizes the driver's core from a target. It searches the collector current of a half, the input devices and their Nx, the degeneration and the load, ranks the candidates with the analytic model at the five corners, and simulates the best of them as the whole core at every corner. The simulated figures decide. You size the driver with this command. It took 314 s on two cores in the CI run of tests/sizing.test, and longer where other jobs share the cores.

```
bin/pointbias size design/driver/target.tcl --output design/driver/sizing.tcl --report doc/sizing.md
```

design/driver/target.tcl is the target, one Tcl dict like the sizing file.

| entry | holds |
|---|---|
| rows | the specification's rows for the stage, with their limits: gain, IMD3 at the output level per tone, OP1dB, the VCC current at rest and at the P1dB drive, and the peak VCE |
| margins | what each row keeps before extraction, 1 dB of gain, 3 dB of IMD3, 2 dB of OP1dB and 1 mA of each supply current (design review DR10) |
| tone | the first tone at 2.4 GHz, the second 40 MHz above it, and the two-tone level of -5 dBm per tone |
| ports, supply | the 100 ohm differential source and load, and 2.5 V |
| corners | the five corners of signoff/driver.limits.toml, each an HBT section, a resistor section and a temperature |
| emitter_wiring | the wiring that the layout adds to each input device's emitter path, with the run that measured it |
| stage | what the search keeps, the cascode of Nx = 10, two segments of 0.5 um a device and a load 16.5 um wide |
| search | the ranges of the search and the least VCE that the prediction lets the cascode reach at the P1dB drive |
| bias | the bias circuit, which the sizing file takes unchanged but for the replica's wiring_ohm, the wiring that the bias cell's layout adds in series with the replica's rppd, with the run that measured it as wiring_run |

tests/sizing.test holds the target's rows and corners to signoff/driver.limits.toml. The core's layout draws the input devices as one common-centroid row, P N N P, so the driver's target searches two input devices a half and Nx from 1 to 10. The search takes other counts for a stage whose floorplan allows them. The floorplan's pitch is drawn for Nx = 8, and the layout refuses another Nx in one line, so a pick of another Nx would need the row drawn again.

The search runs the collector current upwards. At each current it takes each Nx whose replica gives the bias mirror a whole number of fingers, since emit refuses any other. It then centres the degeneration and the load. A coarse grid and a climb with halving steps find the pair that leaves the most margin on the tightest row, with 1 dB, 1 mA and 0.1 V weighed alike. At each corner the model takes that corner's npn13G2 card and temperature and its rppd, the wiring included.

| predicted figure | how |
|---|---|
| gain, IMD3 | the half of pointbias predict, two devices driven alike taken as one device from twice the source and load resistance, behind the 50 ohm shunt and beside half the floating load |
| OP1dB | the drive where the cubic compresses a single tone by 1 dB, held to the swing that leaves the cascode its least VCE |
| VCC current at the P1dB drive | the rest current with the DC product of the cubic at that drive, and the bias circuit's currents |
| peak VCE | the cascode's VCE at the top of that swing |

The model accepts the candidates that meet every row with its margin at every corner, and ranks them by their VCC current at the P1dB drive. Currents within 0.1 mA count as equal, and then the fewer emitters win. The search stops at the current whose rest supply alone exceeds the least current at the drive found so far. pointbias::confirm then simulates the candidates at every corner as the whole core, both halves with their rppd shunts, an ideal VB and VCAS and a floating 100 ohm load (design review RV1). It takes every candidate within 1 mA of the least predicted current, since the model's current missed the simulation's by about 1 mA, and goes further down the ranking only when none of them meets every row. The pick is the simulated candidate with the least simulated current that meets every row with its margin. The nearest rejected neighbour, the same devices at the next lower current that the model rejected, is simulated too, and it becomes the pick if it meets every row in simulation with less current. At most six candidates are simulated. A target that no candidate meets fails with one line that names the binding row, its corner and the best figure reached.

The command writes the sizing file and doc/sizing.md, a generated page with the pick, its predicted and simulated figures at each corner, the margin of each row at its worst corner, the binding row, the neighbour, and every npn13G2 of the core with its VCE at rest and its peak and least VCE at the P1dB drive. tests/sizing.test runs the command on the committed target and fails unless both files come out the same as the committed ones. Its run on this commit picked two input devices of Nx = 8 a half at 7 mA, with 2.20 ohm of segments a half and a 122 ohm load.

| row | limit with its margin | simulated, worst corner |
|---|---|---|
| gain | at least 11 dB | 11.19 dB, slow_hot |
| IMD3 at -5 dBm per tone | at most -39 dBc | -39.94 dBc, slow_cold |
| OP1dB | at least +4 dBm | +5.35 dBm, slow_cold |
| VCC current at rest | at most 29 mA | 15.40 mA, slow_hot |
| VCC current at the P1dB drive | at most 29 mA | 24.61 mA, fast_hot |
| peak VCE | at most 1.5 V | 1.276 V, fast_cold |

Gain at slow_hot binds, with 0.19 dB to spare past its 1 dB. The same devices at 6.5 mA, the nearest neighbour that the model rejected, miss that row in simulation, with 10.21 dB. doc/sizing.md gives every corner, the four simulated candidates and every npn13G2 of the core.

On the pick the model's gain lies within 0.17 dB of the simulation at every corner. Its IMD3 is 0.5 to 2.8 dB pessimistic, and its OP1dB 0.8 to 2.6 dB low, because it takes the cascode's swing to its least VCE at the predicted rise and overstates the rise. Its VCC current at the drive misses by up to 2.9 mA at fast_cold, but by 0.34 mA at fast_hot, the worst corner that ranks the candidates. At the worst corner the model missed the simulation by at most 1.05 mA over six candidates, the four of doc/sizing.md and two runs of the same confirmation outside the tests, the plan's 11 mA a half (30.47 mA predicted, 29.42 mA simulated) and four input devices of Nx = 8 a half at 8 mA (23.55 and 24.45 mA), which the floorplan does not draw. That sets the window of 1 mA.

#### The whole-core confirmation

You can run the confirmation on any core netlist at one corner with lib/pointbias/confirm.tcl. `--twotone` gives IMD3 and gain at -5 dBm per tone, and `--p1db` gives OP1dB, the average VCC and base currents at the 1 dB point and every npn13G2's VCE at rest and its peak and least VCE there, one `name = value` line each.

```
tclsh lib/pointbias/confirm.tcl --p1db --hbt typ --res typ --temp 27 --current 16m build/netlist/driver_core.spice build/confirm
```

The two-tone run sets its drive from the ac gain in the same deck, settles for two beat periods and takes the tones with pointbias::dft over one beat. When the tone misses -5 dBm by more than 0.25 dB it runs again at the corrected drive, and otherwise it refers IMD3 to -5 dBm with the 2 dB per dB slope. The single tone is one ngspice run a step, with 30 ns of settling and two windows of 10 ns. Coarse steps of 3 dB find the compression, and pairs of steps 0.09 dB apart close on it, against the gain of a step 20 dB lower. The figures are interpolated linearly at the exact 1 dB point. The run fails when a step's tone or VCC current moves by more than 0.01 dB or 0.01 mA between its two windows, or when no two steps within 0.1 dB straddle the point after 24 steps. The temperature must lie within the range of sg13g2_hbt_mod.lib, the corners are the typ, wcs and bcs sections of cornerHBT.lib and cornerRES.lib, and the shunts must be at least rppd_minW and rppd_minL of the PCells' sg13g2_tech.json.

### The sizing file and pointbias emit

design/driver/sizing.tcl is the driver's sizing, one Tcl dict of device counts and Nx, resistor widths and lengths, bias currents, VCAS and capacitor sizes. `pointbias size` writes it from the target (see Sizing above). You write the driver's files from it with this command, which prints what it derived.

```
bin/pointbias emit design/driver/sizing.tcl
```

It writes the schematics and symbols of driver, driver_core and driver_bias into design/, and the dc, loop, cm, start-up, ac and noise benches into bench/. `make emit` runs the same command. Each written file says in its first lines that emit wrote it from that sizing file. The written files are committed. Change the sizing, not the files, and emit again. tests/emit.test emits into a scratch folder and fails on any difference from the committed files.

emit derives what the sizing file leaves out. It solves each rppd length from the card module's R(W, L, T) at the typical corner and 27 C, rounded to 5 nm. A sizing that needs a length under 0.5 um, or a finger count that is no whole number, is refused with one line that names it.

| derived | rule | value |
|---|---|---|
| replica current | the collector current of a half, 7 mA, over its 16 emitters | 437.5 uA |
| replica resistor | the half's degeneration with its wiring, 2.357 ohm, times 16, less the replica's own wiring of 4.813 ohm | 32.90 ohm drawn, 0.6 um long at 6.86 um |
| match resistors | 50 ohm at 4 um | 0.5 um long |
| mirror fingers | the reference fingers times each current over the reference current | 10, 40, 14 and 4 |
| mirror resistors | each cascode drop over its reference current, 0.29 V and 0.3 V | 2.9 kohm and 2.4 kohm |
| VCAS pull-down | VCAS over its current | 14 kohm |

The half's degeneration with its wiring, degeneration_extracted, is the segments' resistance at typical with the wiring of the target's emitter_wiring, which comes from the stand-in figure of the emitter path below. signoff's extraction reads more because of its emitter port, which stands on signoff/pending as a tool miss, so the sizing does not take that figure. The replica's rppd is drawn for its 37.71 ohm less the wiring that the bias cell's extraction shows around it, 4.813 ohm, so the replica tracks the core on the extraction. The sizing file carries that wiring as replica wiring_extracted, and emit refuses a wiring at or above the replica's resistance. The target's bias section gives the replica's resistor 4.4 um of width. Where that width would ask for less than 0.5 um of length, as 32.90 ohm does, pointbias size widens or narrows it so that the resistor is 0.6 um long. The wiring was measured on the layout drawn at 6.955 um and again at the sizing's 6.86 um, and read 4.813 ohm both times to the printed digit, with `signoff extract signoff/driver.toml driver_bias` and a nodal solve of the extraction's resistors outside the tests. tests/replica.test measures the same two paths on the extraction with an ngspice op and holds their sum within 2 % of the sizing's wiring_extracted. On the committed layout it reads 4.814 ohm.

### The dc testbench

bench/dc.cir runs an operating point of the driver with 100 uA pushed into IBIAS and a floating 100 ohm load, and prints these figures. signoff supplies the corner and runs the stress measurement after each run.

| figure | meaning |
|---|---|
| idd_ma | VCC current of the whole block, IBIAS source excluded |
| vb_v, vcas_v | the bias nodes |
| core_ma | collector current of both cascodes |
| replica_scaled_ma | collector current of the replica's cascode times 32 |
| tracking_pct | core_ma over replica_scaled_ma, less 1, in percent |
| vce_max_v | the largest VCE of any npn13G2 |
| lv_vmax_v | the largest voltage across any terminal pair of any sg13_lv device |

The deck writes the terminal voltages of every npn13G2 and every sg13_lv device into operating_point.txt in its run folder. pointbias::stress reads that file, prints the VCE of every npn13G2 and the largest terminal pair of every lv device by instance name, and picks vce_max_v and lv_vmax_v. You can run it on any such file with this command, which exits 1 on a missing, short or garbled file.

```
tclsh lib/pointbias/stress.tcl build/signoff/driver.sim.dc/spec/dc/typical/operating_point.txt
```

ngspice writes each voltage with six significant digits, so the figures resolve 10 uV, and the measurement prints five decimals so that 1.65001 V stays above the 1.65 V limit.

## The driver core

driver_core is the core of the 2.4 GHz driver. Each half is a cascode. Two npn13G2 input devices with 8 emitters each carry the signal current through an npn13G2 cascode with 10 emitters into an rppd load on VCC. Each input device has its own emitter node, which goes to ground through its own pair of rppd segments. The segments also act as ballast, so the two devices of a half share the current. The two halves form a pseudo-differential pair with no tail, so you bias the bases at INP and INN and the cascode bases at VCAS from outside the cell.

| port | direction | description |
|---|---|---|
| VCC | supply | 2.5 V |
| GND | supply | ground and substrate |
| INP, INN | input | bases of the input devices |
| VCAS | input | bases of both cascodes |
| OUTP, OUTN | output | cascode collectors, each with its load to VCC |

| device | per half | size |
|---|---|---|
| input npn13G2 | 2 | Nx = 8 |
| cascode npn13G2 | 1 | Nx = 10 |
| degeneration rppd | 2 in parallel under each input device | w = 22.72 um, l = 0.5 um, 4.40 ohm a pair |
| load rppd | 1 | w = 16.5 um, l = 7.48 um, 122.0 ohm |
| dummy npn13G2 | one at each end of the input row | Nx = 8, every terminal on GND |

The sizes are those of design/driver/sizing.tcl, and the resistances the kit model's at the typical corner, from tests/resistors.test.

![driver_core layout](doc/driver_core_layout.png)

The pictures of driver_core and driver_bias are generated files. `make plot` draws each from its GDS with layout/picture.py in KLayout, in the kit's layer colours, and fails a picture over 200 kB. Each PNG holds a note that names its generator, and tests/picture.test holds the script.

The layout places the four input devices as a common-centroid row, P N N P, at a 21 um pitch with a dummy at each end. Each input device has its own pair of degeneration segments under it, so the segments interleave in the same order. The device's Metal2 emitter strap comes straight down to the emitter heads in the middle of its pair, and no tie joins the emitters of a half. The ground heads face outwards onto two Metal1 plates. Each plate pair goes up through its own Via1 and Via2 arrays to a ground plane of Metal3, Metal4 and Metal5 that covers the row. Two Metal2 buses join the input collectors to the cascodes above them, and the loads sit over the cascodes. A continuous p+ substrate ring on GND surrounds the cell, and the dummies' ground columns tie the ring's strap to the plane at both ends. Every port is labelled on metal in the top cell. GND is labelled on Metal5 at the centre of the plane, so the P devices at both ends of the row see the same return. VCC is on Metal2, INP, INN and VCAS are on Metal3, and OUTP and OUTN are on Metal1. The segments and loads are drawn at the sizing file's sizes (see The width table), so the layout follows each new sizing.

The degeneration of a half is 2.357 ohm on the P half and 2.343 ohm on the N half counting its wiring, in the stand-in figures below, against the sizing's 2.357 ohm. The segments alone give 2.20 ohm a half, and the wiring of the layout adds the rest.

### The emitter path

tests/emitter.test measures the emitter path of every input device on the rc extraction, build/extracted/driver_core.spice, which `make extract` writes with `signoff extract`. It removes every npn13G2 from the netlist and forces 1 mA into all four emitter nodes at once, because the ground return is shared. An ngspice op with the kit's rppd model at the typical corner then gives each node's voltage over its current. Each device must lie within 10 % of twice its half's degeneration with its wiring, which the test reads from the sizing file (degeneration_extracted), and the two devices of a half within 5 % of each other, measured over the smaller. You print the figures with this command, which exits 1 when a limit fails.

```
tclsh lib/pointbias/emitter.tcl --target 2.357 build/extracted/driver_core.spice
```

signoff's extraction names the four emitter nets emitter, emitter_, emitter__ and emitter___, not by the schematic's names, so the figures are given by half. The two devices of a half read the same, because the row and the plane are symmetric about the GND label.

signoff's extraction places each npn13G2's emitter port on the Metal1 of one emitter finger. The port's resistance into the strap, 1.363 ohm, therefore draws the device's whole current through that finger's two Via1 cuts, while the kit's device ends at its Metal2 emitter pin. A Magic run outside the tests on the earlier layout of 17.6 um segments, with the port label moved onto the Metal2 pin at the device's centre, gave 0.181 ohm for the same resistor, against 1.341 ohm there. The check on signoff's extraction fails by this, and it stands on signoff/pending as a tool miss. As its stand-in, `--port OHM` sets each input device's port resistance to the strap's hand calculation, 0.1485 ohm. The extraction writes the port of two devices as one resistor into the strap, and of the other two as a triangle, a resistor from the port to each emitter head and a third between the heads. The stand-in turns each triangle back into its star, whose port arm is the same 1.363 ohm, before it sets the arm. It refuses any other shape with one line that names the emitter node. The run of tests/emitter.test on this commit gave these figures.

| half | signoff's extraction | stand-in | hand calculation |
|---|---|---|---|
| P | 5.929 ohm (+25.77 %) | 4.714 ohm (+0.01 %) | 4.694 ohm |
| N | 5.900 ohm (+25.15 %) | 4.685 ohm (-0.61 %) | 4.670 ohm |

The hand calculation takes the segments from the card's R(W, L, T) at the sizing file's size and the wiring from the drawn squares, with the typical sheet and cut resistances of the kit's Magic extraction deck (88 mohm a square for Metal2 to Metal5, 110 mohm for Metal1 and 9 ohm a Via1 or Via2 cut). It counts the least cuts of each via area at the 0.48 um pitch that rule V1.b1 sets for arrays of more than three rows. tests/cases/core_wiring.tcl holds it, and the test holds each stand-in figure within 2 % of it and its wiring within 25 %. It also holds the hand's cut counts to at least 80 % of the cuts in build/gds/driver_core.gds and its plane to the drawn 25.10 um.

| part | calculation | ohm |
|---|---|---|
| two segments | R(22.72 um, 0.5 um) / 2 at typical | 4.400 |
| strap taper from the pin | 0.088 x 3.575 x ln(14.8 / 6.66) / (14.8 - 6.66) | 0.031 |
| strap strip over the heads | 0.088 x 22.68 / (3 x 6.66) | 0.100 |
| strip Via1, 506 cuts | 9 / 506 | 0.018 |
| plate Via1 and Via2, 552 cuts each | 2 x 9 / 552 | 0.033 |
| spread across the plates | 0.110 x 1.67 / 22.68 / 2 | 0.004 |
| plane along the row to an N device | 2 x 0.0293 x 10.5 / 25.10 | 0.025 |
| plane on to a P device | 0.0293 x 21 / 25.10 | 0.025 |
| four currents into the label | 4 x 0.0293 / (2 pi) x ln(12.55 / 0.5) | 0.060 |

Magic gives no resistance in the wires at an npn13G2 terminal, as signoff notes. On this layout that leaves nothing of the strap out, because the port resistance runs from the finger through the whole strap to the heads. The strap by hand is 0.1485 ohm, and the stand-in puts exactly that in place of the port arm, so the figure counts it. The wiring of a P device, its stand-in figure less its segment pair, is 0.314 ohm, which design/driver/target.tcl records as emitter_wiring.

### Gain on the schematic and the extraction

bench/core_gain.cir is a short characterisation bench for driver_core alone. VCC is 2.5 V and VCAS 1.40 V, the bases sit on the plan's shunt match of 50 ohm from INP and INN to an ideal VB, and a floating 100 ohm source drives INP against INN into a floating 100 ohm load. The control block searches VB until the VCC current is twice the sizing's collector current, 14 mA, and then gives the transducer gain at 2.4 GHz, 20 log10 |2 Vout / Vs|. The ports and sources belong to the bench, not to the cell. You run it with this command, on any netlists you name.

```
tclsh lib/pointbias/core.tcl --ic 14m build/netlist/driver_core.spice build/extracted/driver_core.spice
```

The run of tests/core.test on this commit gave these figures, at the typical corner and 27 C.

| netlist | VB | gain at 2.4 GHz | against the schematic |
|---|---|---|---|
| schematic | 0.8562 V | 12.488 dB | |
| signoff's rc extraction | 0.8616 V | 11.773 dB | -0.715 dB |
| stand-in, the port resistances at the strap | 0.8573 V | 12.370 dB | -0.117 dB |

The extracted gain must lie within 0.5 dB of the schematic's. signoff's extraction misses this by its emitter port and stands on signoff/pending as a tool miss, and the stand-in holds it.

## The pointbias tool

pointbias reads the kit's npn13G2 model card and predicts the gain and the third-order intermodulation of one half of a gain stage. A half is one degenerated common-emitter npn13G2 with its source and load resistance. The tool maps the VBIC terms of the card onto the Gummel-Poon terms at the bias point, expands the collector current and the B-E charge to third order, and sums their two-tone products through the half's source, base and emitter resistances. This follows Linearity of Power AlGaAs/GaAs HBTs, chapter 6, sections 6.2 to 6.4, with the Cbe terms derived in code from the depletion formula. The second-order products that return through the degeneration are part of the third-order result, and Cbc and the Early effect are left out.

You run the tool from the repository root. Options take values in SPICE notation (11m, 0.5u, 2.4g, 40meg), lists are comma-separated, progress goes to stderr and figures go to stdout.

| command | prints |
|---|---|
| `bin/pointbias card --nx 8 --corner typ --temp 27` | every evaluated term of the npn13G2 model card, under the model's own names |
| `bin/pointbias resistor --type rppd --w 10u --l 0.5u --corner typ --temp 27` | r_ohm of rppd, rsil or rhigh from the kit's whole resistor model |
| `bin/pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5` | the terms used for the half, then imd3_dbc and gain_db |
| `bin/pointbias null --nx 1 --re 10 --vce 1.0 --corner typ --temp 27` | the terms used, then the null current i0_a and its electrothermal estimate |
| `bin/pointbias sensitivity` | writes doc/sensitivity.md, then the term and step that move IMD3 and gain most at each level |
| `bin/pointbias emit design/driver/sizing.tcl` | writes the driver's schematics, symbols and benches, then the derived currents, lengths and finger counts |
| `bin/pointbias size design/driver/target.tcl --output design/driver/sizing.tcl --report doc/sizing.md` | writes the sizing file and its page, then the pick's worst simulated figure of each row |

The commands refuse input that the kit's models do not cover. Each refusal is one line that names the input and its limit, with exit status 1.

| input | limit | where the kit states it |
|---|---|---|
| --temp | -40 to 125 C | the header line 'Temp:' of sg13g2_hbt_mod.lib. resistors_mod.lib states none, so resistor takes the narrowest range that the kit's model files state, which is the same |
| --ic of predict | VBE at the terminals at most 1.6 V | vbe_max of the npn13G2 card |
| --w and --l of resistor | rppd and rsil 0.5 um by 0.5 um, rhigh 0.5 um wide and 0.96 um long | rppd_minW, rppd_minL and the like in the PCells' sg13g2_tech.json |
| --freq of predict | at least 1 MHz | none, a setting of the tool that catches 2.4M, which SPICE reads as 2.4 mHz |
| --spacing of predict | positive, and not written with M | none |
| --re of null | at most 13 Mohm at Nx = 1, 1.3 Mohm at Nx = 10 | none, a setting of the tool (see The I0 null) |
| --folder and --output of sensitivity | a folder and a file that can be written | none, checked before the runs start |
| the target of size | one Tcl dict with every entry of the table in Sizing, each row with one limit, the corners' sections typ, wcs or bcs, and each range running upwards | none, the target's own form |
| --folder, --output and --report of size | a folder and files that can be written | none, checked before the search starts |

The layout rules allow a shorter rhigh body than the PCell draws. resistor keeps to the PCell's figure, since that is the device as the kit draws it.

The corner is typ, bcs or wcs. In predict, --re is the external degeneration, to which the tool adds the model's RE. --pout is the output power per tone in rl, in dBm, and --amp may stand in its place as the source's EMF in volts per tone. The second tone sits --spacing (default 40meg) above --freq, the device's VCE is --vce (default 1.0 V), and --table adds the two-tone output table. gain_db is the transducer gain of the half from a source of resistance rs into rl, and imd3_dbc is the worse of the two sidebands.

### An example

This is the plan's driver half at 11 mA, asked for three output levels.

```
bin/pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -15,-10,-5
```

The run of this command on the kit's typical card ends with these lines, after the terms it used (gm_s = 0.3104 at qb = 1.79, because IKF of 18 mA bends the collector current).

```
# pout_dbm   amp_v        imd3_dbc   gain_db    overdrive
-15.000      0.013768     -64.93     18.24      0.252
-10.000      0.024574     -54.83     18.21      0.448
-5.000       0.044239     -44.51     18.10      0.796
```

The overdrive column is the predictor's range. It is the peak signal current of both tones, 2 V1 / RL with V1 the output amplitude of one tone, over the collector current. Above 1 the collector current clips within each beat, and the third-order series no longer describes the stage. predict then prints a warning on stderr for that level. At this bias the ratio reaches 1 at -3.0 dBm per tone. A run outside the tests, of the tool against the half two-tone deck at this point (typ, self-heating off), put the tool's IMD3 1.2 dB below the deck's at a ratio of 0.98, 6.1 dB below at 1.42 and 7.7 dB below at 1.78. Keep the ratio under 1 when you size with the tool.

tests/imd3.test runs the half two-tone deck, bench/half_twotone.cir, at the same bias with the kit's npn13G2 and self-heating off, and asks the tool for IMD3 at the output power that the deck measured. Its run on this commit gave these figures.

| figure | deck | tool |
|---|---|---|
| output power per tone | -9.90 dBm | -9.90 dBm |
| IMD3 | -54.10 dBc | -54.62 dBc |
| transducer gain | 18.16 dB | 18.21 dB |

At this point the third-order B-E charge term moves IMD3 by only 0.01 dB. tests/twotone.test therefore checks that term at 20 GHz and 30 mA with VCE = 2.0 V, where the deck gave -59.25 dBc and the tool -59.35 dBc. A copy of the tool with the term negated gave -51.49 dBc there, and one with the term set to zero gave -59.67 dBc, so the test tells the term's sign but not its size.

### The I0 null

A junction with a series resistance R has a collector current whose third derivative against the applied voltage changes sign at one current, the null I0. For an ideal diode, V = NF VT ln(I/IS) + I R and the null is NF VT / (2 R). `pointbias null` writes V against the collector current as a series from the kit model, with its high-injection qb, the base current, rbx + rbi/qb and RE, and adds --re in the emitter. It reverts that series to I(V) and reads d3I/dV3 from the inverse, so no derivative is typed by hand. It then searches the current where d3I/dV3 changes sign.

The search scans upward from a current below the series null, 1 uA per emitter or a tenth of NF VT / (2 (R + RE)) where that is lower. It takes the first change from positive to negative, which is the null that the closed form describes. High injection turns d3I/dV3 again at a few mA, so a scan that started above the series null would find that turn instead. The command fails with one line when d3I/dV3 is not positive at the start. The start never goes below 100 pA per emitter, a setting of the tool, which limits --re to 13 Mohm at Nx = 1 and 1.3 Mohm at Nx = 10. NF and RE come from the kit's npn13G2 model card.

| figure | meaning |
|---|---|
| r_series_ohm | the model's series resistance referred to the collector current, (RE + re)(1 + 1/BF) + rb/BF |
| i0_diode_a | NF VT / (2 r_series_ohm), the closed form with no high injection |
| i0_a | the null of the model's series, isothermal |
| r_thermal_ohm | self-heating as a series resistance, (dVBE/dT) rth VCE, which is negative |
| i0_electrothermal_a | the null with r_thermal_ohm added to the series |

With --sweep the command also runs bench/null_sweep.cir twice, with self-heating off and on, in build/null/ (or --folder). The deck holds the device's VCE at --vce, sweeps the base from 0.6 to 0.95 V in 0.5 mV steps and writes the collector current. pointbias::null takes the null where the third difference of that current changes sign, and it fails when the sign never changes or changes more than once. tests/null.test runs the sweeps at Nx = 1, VCE = 1.0 V, typ and 27 C. Its run on this commit printed these nulls.

| emitter resistance | tool, isothermal | sweep, selft = 0 | tool, electrothermal | sweep, selft = 1 |
|---|---|---|---|---|
| 10 ohm | 0.2941 mA | 0.2941 mA | 0.3840 mA | 0.3513 mA |
| 24 ohm | 0.2214 mA | 0.2214 mA | 0.2691 mA | 0.2524 mA |

The closed form gives 0.3403 mA at 10 ohm, 16 % above the isothermal sweep, because IKF of 2.25 mA adds to the series resistance. The tool's isothermal null is held within 15 % of the selft = 0 sweep and its electrothermal estimate within 15 % of the selft = 1 sweep. The electrothermal estimate is cruder at higher current. A run of `bin/pointbias null --nx 10 --re 0 --sweep` outside the tests gave 6.36 mA against 5.39 mA from the selft = 1 sweep, 18 % high, while the isothermal null agreed with its sweep within 0.02 %.

### The sensitivity sweep

`bin/pointbias sensitivity` moves each junction term of npn13G2 by +10 % and by -10 % and simulates one degenerated half with each card, as Linearity of Power AlGaAs/GaAs HBTs, chapter 5, does on a Gummel-Poon model. The terms are CJE, PE and ME of Cbe and CJC, PC and MC of Cbc. The command writes doc/sensitivity.md, a generated page with one row a term and step. Each row gives the change of IMD3 and gain beside the change that the tool predicts from the same card. You can also run it as `make sensitivity`.

Each run has a folder of its own in build/sensitivity/ (or --folder). Its models/ folder holds a patched copy of sg13g2_hbt_mod.lib, in which the term's line of .subckt npn13G2 reads `'(value)*1.1'` or `'(value)*0.9'`. Beside it is a copy of cornerHBT.lib whose .include lines name their files by absolute paths, because the kit's relative .include could load the original card. The kit's card is never edited. The half runs in bench/half_twotone.cir at the driver's plan point, at two levels of available source power per tone. The deck finds the base bias again for each card, so every run has the same collector current. The nominal run and the 12 moved runs make 26 ngspice runs, which go side by side on --jobs workers (by default, the number of cores), one thread each.

| plan point | value |
|---|---|
| emitters (Nx) | 8 |
| collector current | 11 mA |
| VCE | 1.0 V |
| degeneration | 3 ohm |
| source and load resistance | 50 ohm and 33 ohm |
| available power per tone | -32 dBm and -22 dBm |
| corner | typ, 27 C, self-heating off |

Every run reads back the capacitance that its term shapes at the bias point, Cbe for CJE, PE and ME and Cbc for CJC, PC and MC. Its change from the nominal run must have the expected sign and lie within 10 % of the change in depletion capacitance that the factor asks for, or the sweep fails (design review DR8). A patch that missed its line and a patched card that was never loaded both leave the capacitance where it was. tests/sensitivity.test plants each of these in a copy of the tool and requires the read-back to fail.

The page that tests/sensitivity.test regenerated on this commit shows small moves. No junction term moves IMD3 by more than 0.04 dB or gain by more than 0.002 dB, so the junction capacitances add little to IMD3 at this bias. Most of the 87 fF of Cbe at 11 mA is diffusion charge, which no junction term moves, and CJE +10 % raises Cbe by 2.18 fF, 2.5 %. PC and MC move IMD3 most at -22 dBm, and a more nonlinear Cbc (MC up or PC down) raises IMD3, as Linearity of Power AlGaAs/GaAs HBTs, section 5.2, found for MJC and VJC. The tool leaves Cbc out, so it predicts no change for CJC, PC and MC. For CJE, PE and ME its changes have the simulated sign and are as small. A probe outside the tests, with steps of 0.1 % in place of 10 %, moved IMD3 at -22 dBm by less than 0.001 dB for PC and MC. The scatter of the transient is thus under 0.001 dB there, well below the changes that PC and MC make at 10 %.

### The two-tone deck

bench/half_twotone.cir holds one half with ideal sources and resistors, which is right for a characterisation bench. Its control block finds the base bias for the collector current and the VCE you ask for, then runs one transient, settles for two beat periods and writes the collector voltage over one beat period on a uniform grid. pointbias::dft takes the tone amplitudes from a DFT at the exact tone frequencies over that period. You can run the measurement on any wrdata file with this command. The driver's twotone bench uses ngspice's fft instead, on a grid where it leaks nothing, and holds it to this DFT (see Intermodulation, compression and peak VCE).

```
tclsh lib/pointbias/dft.tcl --f1 2.40g --f2 2.44g --start 50n --period 25n FILE
```

### The package

| module | job |
|---|---|
| card | reads cornerHBT.lib and cornerRES.lib, picks a .LIB section, follows its .include and evaluates the npn13G2 terms for Nx, corner and temperature, and R(W, L, T) of rppd, rsil and rhigh |
| gp | maps the VBIC terms, at their temperature, onto the Gummel-Poon terms at a bias point |
| taylor | gm, the Taylor terms I1, I2 and I3 of the collector current, and the Taylor terms of Cbe |
| twotone | the two-tone output table and IMD3 against drive for one half |
| null | d3I/dV3 against current of a device with emitter resistance, its null I0, and the null of a bias sweep |
| spice | runs ngspice in batch on one thread in a run folder of its own, or several side by side, and reads their 'name = value' lines |
| dft | the DFT of a two-tone at its exact frequencies, and IMD3 from it |
| bench | runs the half two-tone deck, alone or side by side, and the null sweep |
| sensitivity | patches a copy of the model card, runs the sweep, reads each moved term back and writes the sensitivity page |
| emitter | the emitter path of every input device on an extracted core, and the port stand-in |
| core | runs the core gain bench on a netlist at one VCC current |
| emit | reads the sizing file, derives the lengths and finger counts, and writes the driver's schematics, symbols and benches |
| corners | the worst value of a figure over the corners in the limit's sense, with its corner, and the corners of a limits file |
| sizing | reads the target, searches and ranks the candidates by the model, confirms them by simulation, and writes the sizing file and its page |
| confirm | runs the whole core at one corner, two-tone and stepped single tone, and interpolates at the 1 dB point |
| xschem | writes xschem symbols and schematics whose device pins are joined by labels, and checks a netlist's subcircuit against its symbol's pins |
| stress | reads the dc bench's operating point file and picks the largest VCE and lv terminal pair |
| loop | finds the crossings of a loop gain and its least phase and gain margins |
| stability | forms a two-port from a two-port or four-port S-parameter file and finds its least Edwards-Sinsky mu |
| ac | reads the ac bench's two sweeps and finds the gain and S22 at 2.4 GHz, the worst S11 over the band and the least mu |
| noise | reads the noise bench's input-referred noise and gives the noise figure at 2.4 GHz |
| plot | draws \|S21\| and \|S11\| of a sweep against frequency as an SVG |
| chart | the SVG frame, axes, grid, curves and legend that plot and drive share |
| spectrum | reads the twotone bench's two fft spectra, checks the grid and the settling, and gives IMD3 referred to -5 dBm per tone |
| compression | reads the p1db bench's steps and gives OP1dB, the VCC current and the peak VCE at the 1 dB point |
| drive | draws output power and IMD3 against drive as two SVGs |
| startup | measures settling, overshoot, ringing, peak supply current and the largest VCE of a start-up run |
| mc | runs the mismatch samples of a bench through signoff sim and writes the spread of each row with samples, with its histogram |
| command | the command line of bin/pointbias |

Each kind of figure is held to a second source by the tests.

| figure | second source | test |
|---|---|---|
| card terms | the library text by hand | tests/card.test |
| R(W, L, T) | ngspice op of the kit resistor, within 1 % | tests/card.test |
| input limits | a value just inside and one just past each limit of the table above, and a missing or garbled kit file | tests/command.test |
| the driver's resistor sizes | every kit resistor of the netlist that xschem wrote, against the PCell minimums | tests/resistors.test |
| gm, I2, I3 and the Cbe terms | fits to an ngspice sweep of the kit device, below and above FC PE | tests/taylor.test |
| VBE at a current, 27 C and 100 C | ngspice op of the kit device, and at 100 C and 11 mA within 0.2 mV, where IKF's temperature scaling shows | tests/taylor.test |
| Cbe terms with the B-C junction reverse biased | an ngspice sweep of the kit device at VBC = -1.8 V and 19.6 mA, c0 within 0.05 % and c1 within 0.5 % | tests/taylor.test |
| the third-order B-E charge term | the two-tone deck at 20 GHz, 30 mA and VCE = 2.0 V, within 2 dB | tests/twotone.test |
| IMD3 | a hand calculation, within 0.01 dB, and the two-tone deck, within 3 dB | tests/imd3.test |
| overdrive ratio | 2 V1 / RL / IC by hand from the printed output power, within 1e-5, and levels of 0.98 and 1.02 with and without the warning | tests/command.test |
| DFT amplitudes | synthetic two-tones with products at -40 and -46 dBc in both orders, within 0.1 dB | tests/dft.test |
| d3I/dV3 of a diode with series resistance | the closed form VT I (VT - 2 I R) / (VT + I R)^5, two currents each side of the null | tests/null.test |
| I0 of the kit device | the bias sweep of bench/null_sweep.cir, 10 and 24 ohm, within 15 % | tests/null.test |
| I0 with a large emitter resistance | the closed form within 2 % and the selft = 0 sweep within 1 %, at Nx = 1 and 100 kohm | tests/null.test |
| null of a sweep | a synthetic diode sweep against VT / (2 R), within 0.1 % | tests/null.test |
| Cbe change of CJE +10 % | a hand calculation of the depletion capacitance, within 1 % | tests/sensitivity.test |
| IMD3 and gain changes | CJE +10 % set by the kit's own vbic_cje in a copy of the typical section, within 2 % | tests/sensitivity.test |
| the tool's changes | the prediction with PE scaled in the card's terms, within 1e-9 dB | tests/sensitivity.test |
| emitter path | a resistor network by hand within 1e-4, and the core's wiring from its drawn squares within 2 % | tests/emitter.test |
| core gain | an ideal core of controlled sources by hand, within 0.1 dB | tests/core.test |
| replica current, resistance and mirror fingers | the sizing by hand, exactly | tests/emit.test |
| emitted resistors | an ngspice op of each netlisted rppd against its target, within 1 % | tests/emit.test |
| emitted capacitors | an ngspice ac run of each node's cap_cmim against the kit's area and edge capacitance, within 0.5 % | tests/emit.test |
| the dc bench's device list | every npn13G2 and sg13_lv device of the netlist that xschem wrote | tests/emit.test |
| largest VCE and lv terminal pair | hand cases with the largest first and last, each of the six pairs, and values just past 1.5 V and 1.65 V | tests/stress.test |
| loop margins | two-pole and three-pole loops by hand, within 0.1 degree and 0.1 dB, and the least margin in both orders | tests/loop.test |
| the driver's loop phase margin | a two-pole hand calculation at typical, within 10 degrees | tests/driver.test |
| mu and the mixed-mode two-ports | hand two-ports within 1e-6, and four-ports built from known halves | tests/stability.test |
| the driver's common-mode mu | a direct run with 25 ohm ports on the tied pins at typical, within 0.5 % | tests/driver.test |
| gain, S11, S22 and mu of the ac bench | bench/ac.sp on a resistive pad of 30 ohm legs and 300 ohm across the output, by hand within 0.001 dB, forward and reversed | tests/ac.test |
| worst S11 and least mu over the sweeps | hand cases with the worst first and last, a tie, and points outside the band or the range left out | tests/ac.test |
| noise figure | bench/noise.sp on a matched 6.02 dB attenuator at 290 K, whose noise figure is its loss, within 0.01 dB | tests/noise.test |
| the driver's S22 | the two loads by hand at typical, within 0.3 dB | tests/driver.test |
| the ac bench's grid | a grid ten times finer at typical, the least mu within 0.5 % and the worst S11 within 0.05 dB | tests/driver.test |
| the plot's axes and curves | a synthetic sweep whose points land on known grid lines, with the curves told apart | tests/plot.test |
| start-up figures | exponential and ringing waveforms by hand, and values just past each band | tests/startup.test |
| the Monte Carlo statistics | the mean and sigma of 10, 12 and 14 by hand, 12 and 2, and samples just past a lower and an upper limit | tests/mc.test |
| the loop bench's bias cell | the netlist of driver_bias that xschem wrote, with the follower's base joined again | tests/emit.test |
| worst value over the corners | hand cases with the worst first and last, in both senses, and a missing corner, a value that is no number and an unknown corner | tests/corners.test |
| the target's rows and corners | signoff/driver.limits.toml | tests/sizing.test |
| least-current pick | hand candidates in both orders, and a tie within 0.1 mA that goes to fewer emitters | tests/sizing.test |
| gain of a sized half | a hand calculation from gm, beta, rb, the degeneration and the load at low frequency, within 0.5 dB | tests/sizing.test |
| IMD3 of a sized half | pointbias::twotone's table within 1e-6 dB, and the half two-tone deck at typical within 3 dB | tests/sizing.test |
| 1 dB point of a stepped single tone | a synthetic compression curve with a known point, in both orders of drive | tests/confirm.test |
| the twotone bench's fft reading | bench/twotone.sp on stand-ins with products at -40.00 and -46.02 dBc in both orders, against pointbias::dft on the same samples within 0.1 dB, and on the driver at typical | tests/spectrum.test, tests/driver.test |
| IMD3 referred to -5 dBm | tones 0.2 dB off by hand, and a cubic stand-in that takes the second transient, within 0.3 dB of its hand value | tests/spectrum.test |
| OP1dB and the VCC current at the P1dB drive | bench/p1db.sp on a cubic stand-in whose point lies above and below the coarse start, within 0.02 dB and 0.02 mA of the hand values, and hand step tables straddled nearer either step | tests/compression.test |
| peak VCE at the P1dB drive | hand step tables with the largest peak first and last, one at 1.5001 V, and a missing device trace | tests/compression.test |
| the p1db bench's reference step | the ac bench's gain at every corner, within 0.05 dB | tests/driver.test |
| the drive plots' curves | hand step tables and run logs in any order, and the product as tone power plus IMD3 by hand | tests/drive.test |
| whole-core gain | the ac gain of bench/core_gain.cir within 0.1 dB, and the two-tone and single-tone gains within 0.3 dB of the ac gain | tests/confirm.test |
| the sizing file and its page | the output of pointbias size on the committed target, the same to the byte | tests/sizing.test |

## Quick start

On a fresh machine with the tools below, run these two commands from the repository root.

```
make size
make test
```

`make size` runs the tool's main job on the committed target. It sizes the driver from design/driver/target.tcl and writes design/driver/sizing.tcl and doc/sizing.md, in about 5 minutes on two cores (see Sizing). `make test` builds every netlist and layout from source into build/, with signoff's rc extraction of each layout, and runs the tests, so it alone passes on a fresh clone, and CI calls it too. It ends with a line of the form 'N passed, N failed'. `make` alone builds without the tests.

Each netlist rule checks what xschem wrote. The netlist must define the cell as one subcircuit whose ports are the symbol's pins in the order of their sim_pinnumber, or the rule fails and removes the file. xschem exits 0 even when its rc file stops early, and its netlist then has the cell's .subckt line commented out. The symbol is a prerequisite of its netlist, so a change of pin order netlists the cell again. design/xschemrc sets PWD when the environment lacks it, because the kit's xschemrc reads it and a process started without a shell does not have it. You check a netlist by hand with `tclsh lib/pointbias/xschem.tcl NETLIST SYMBOL CELL`.

A test that is known to fail stands on signoff/pending as a row pointbias:miss:FILE/TEST with its reason, such as pointbias:miss:emitter/extraction for the test extraction of tests/emitter.test. `make test` prints it as a listed miss and does not count it as failed. A listed test that passes, or that no longer runs, counts as failed, so that you drop its row.

## Tools you need

| tool | used for |
|---|---|
| ngspice | simulation of the testbenches |
| xschem | netlisting the schematics |
| Magic | placing, routing and labelling the layout, and extraction |
| KLayout | drawing the kit's PCells, and the kit's DRC and LVS decks |
| netgen | LVS |
| tclsh with tcllib | the pointbias package and its tests |
| `signoff` | the project's sign-off command, which judges what the build made, and whose `signoff extract` writes the rc extraction that the characterisation tests read |

The builds expect the IHP SG13G2 PDK in $PDK_ROOT/ihp-sg13g2 (PDK_ROOT=/opt/pdk) and PDK=ihp-sg13g2 in the environment. If your shell sets PDK to another kit, set it to ihp-sg13g2 before you run make.

You sign off the driver with this command.

```
signoff run signoff/driver.toml
```

A run takes minutes, so start it in the background. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending, and the run still prints those items. Reports and logs go to build/signoff/driver/.

## Continuous integration

.ci/run installs the Debian packages it needs when they are missing (make, patch, tcl and tcllib) and checks for the other tools. It then runs `make test`, which builds what the tests read, prints signoff/pending and runs `signoff run signoff/driver.toml`, whose exit status decides the run. It prints the time of each step and the total.

.ci/run also runs `make check-antenna` as its own step after `make test`, on the bias cell.

The CI run of commit 41acc0e on a clean clone, held to two cores and with an empty HOME, printed these times. make test ran 1179 tests with 0 failures. signoff's spec check took 296 s of its step, with every bench at the five corners and the 30 mismatch samples of the ac and twotone benches. drc took 20 s, lvs 3 s and pex 43 s for driver_core and driver_bias together, and the six fault entries 31 s.

| step | time |
|---|---|
| install | 0 s |
| make test | 788 s |
| antenna | 3 s |
| pending | 0 s |
| signoff | 328 s |
| total | 1119 s |

The run took 58 s more than the CI run of 5f002aa, which took 1061 s before the bias cell had a layout. Timed alone on two cores outside CI, the new steps of make test take about 6 s to draw and extract the bias cell, 28 s for tests/antenna.test, 13 s for tests/picture.test and under 1 s for tests/replica.test. The antenna step takes 3 s. The whole run stays within the budget of 60 minutes.

## Repository layout

| path | contents |
|---|---|
| bench/ | the ngspice decks of the tool, and the driver's benches that `pointbias emit` writes |
| bin/pointbias | the command |
| design/ | the driver's target and the sizing file that `pointbias size` writes from it, the xschem schematics and symbols that `pointbias emit` writes from the sizing, and design/xschemrc |
| doc/ | the project's design review table, the crossing study, and the generated sizing, sensitivity and Monte Carlo pages |
| layout/ | the KLayout device script, the Magic assembly scripts of driver_core and driver_bias, the step that reads the device sizes from the sizing file, the width table, the ring rule, the antenna check and the picture script |
| lib/pointbias/ | the Tcl package |
| signoff/ | driver.toml, the locked limits driver.limits.toml, crossings.toml for the crossing study, and pending |
| tests/ | tcltest files, with their inputs in tests/cases/ and the fault patches in tests/faults/ |
| .ci/run | the CI script |
| build/ | everything that make and signoff write, never committed |

## The width table

layout/widths.csv holds one row for each current path of the layout. A row gives the path's name, its layer, the largest average current it carries in mA, and either the drawn width in um (metal1 to metal5, rppd) or the number of contacts or vias in parallel (cont, via1 to via4). The current is the largest average at the P1dB drive over the corners. These currents are the plan's estimates, 14 mA a half and 30 mA for the supplies. They lie above what the sizing's whole-core runs give for the pick, 11.42 mA a half at the P1dB drive at fast_hot (doc/sizing.md), so the table keeps them. The layout script takes its metal widths from this table and its resistor sizes from the sizing file, and it stops with an error when a drawn width, or the least number of cuts that a via area holds, falls under the table's. The rows whose names start with bias_ or replica_ are the bias cell's paths. They carry the follower's 0.5 mA, the replica's 0.44 mA and the mirrors' rails, and layout/driver_bias.tcl holds its drawing to them. The replica's head vias keep at least the via density of a core segment's heads, scaled to the replica's width, 9 cuts a head.

The layout draws the degeneration segments and the loads at the sizes in design/driver/sizing.tcl. layout/sizes.tcl passes them to the KLayout device script, and the Magic script reads them itself, so `make layout` redraws the core whenever the sizing changes. A sizing whose counts the floorplan does not draw, two input devices of Nx = 8 a half, a cascode of Nx = 10, dummies of Nx = 8 and two segments a device, is refused in one line. So is a resistor size off the 5 nm grid of the kit's DRC deck (rule 3.1 Offgrid). The width table's rppd rows give the least width that 1.2 mA/um allows (SG13G2 Process Specification, section 2.8), and the layout stops when a drawn segment or load is narrower.

The package pointbias::density holds every row to the current densities of the SG13G2 Process Specification (section 2.15 and the rppd table of section 2.8). A row that is narrower than the layer's minimum width, or that carries more than its width or cut count allows, fails. So does an unreadable row. You check the table with this command, which prints one line for each row and exits 1 on any failure.

```
tclsh lib/pointbias/density.tcl layout/widths.csv
```

tests/density.test holds the committed table to these limits, and checks a row at each limit and just past it with the inputs in tests/cases/. The layout script reads the table through the same package and refuses a table that breaks a limit. tests/layout.test checks the script's width and cut checks, and holds its least cut count of one via area to the cuts that Magic drew there.

## The substrate ring rule

The kit's DRC deck does not see a missing substrate ring, so the project holds the layout to its own rule. The ring must be one closed loop of p+ Activ outside NWell, with Metal1 over its contacts and no stretch longer than 6 um without a contact (LU.d1 of the SG13G2 Layout Rules). Every npn13G2 must lie inside it. You run the rule with this command.

```
make check-ring
```

tests/ring.test runs it on the built layout and on small layouts that tests/cases/ring_cases.py writes, each with one fault.

## The antenna check

layout/check_antenna.py runs the kit's KLayout antenna deck, libs.tech/klayout/tech/drc/rule_decks/antenna.drc, where it lies, on one cell of a GDS file. It reads the report that the deck writes into build/antenna/, prints one line for each violated rule with its count of markers and their place, and exits 1 on any marker. It exits 2, with one line that names the cause, when the GDS, the cell, the deck or klayout is missing, when the deck fails, or when the report is missing or cannot be parsed. It removes the old report before each run. You check the bias cell with this command.

```
make check-antenna
```

A net of gate poly and Metal1 alone, with no diffusion, fails Ant.b_Metal1 from a Metal1 area of 200 times its gate area on: the deck flags 200.00 and passes 199.99. tests/antenna.test holds this and the failures on inputs, with a minimum sg13_lv_nmos that tests/cases/antenna/antenna_cases.py draws from the kit's PCell.

CI runs `make check-antenna` as its own step after `make test`, and the bias cell passes with no marker. The fault entry antenna_planted in signoff/driver.toml applies tests/faults/antenna_planted.patch to a copy, which adds a minimum sg13_lv_nmos to the bias cell whose gate is reached only by a Metal1 run of 40 um by 0.2 um, 410 times its gate area, and requires the check to fail. A long run on a mirror gate would not do, since every mirror gate net touches a drain and the deck allows such a net a ratio of 20000 (design review LR4).

## Faults

signoff plants each fault of the specification in a copy of the project and requires a check to fail. The fault patches are in tests/faults/, and each says in its first lines that it is a deliberate test bug.

| fault | patch | caught by |
|---|---|---|
| substrate ring removed | tests/faults/ring_removed.patch | lvs, and `make check-ring` |
| square dropped in the IMD3 formula | tests/faults/square_dropped.patch | `make check-imd3`, both its tests |
| 3/4 swapped with 9/4 | tests/faults/coefficient_swap.patch | `make check-imd3`, both its tests |
| min and max corner swapped in the worst-case pick | tests/faults/corner_swap.patch | `make check-corners`, the six worst-case tests of tests/corners.test |

`make check-imd3` runs tests/imd3.test, the IMD3 checks against the hand calculation and the two-tone deck. `make check-corners` runs tests/corners.test, whose worst-case picks have the worst value first and last in both senses, so a swapped pick fails six of them. tests/faults.test also plants both tool patches in a copy of the tool and requires both checks to fail. The other faults of the specification stand on signoff/pending until the parts they test are built.

tests/sensitivity.test plants two more patches of its own, tests/faults/sensitivity_patch_missed.patch and tests/faults/sensitivity_card_unloaded.patch, in copies of the tool. Each must fail the read-back of the sensitivity sweep.
