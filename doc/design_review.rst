Design review
=============

This table tracks the findings of the design review of the plan. It has one row for each finding, DR1 to DR8, and one row for each case of the second review of the plan that was found to hold, numbered from SR1. DR9, DR10 and DR11 come from the review of the first core layout and the changed plan, HO1 and the revised DR4 from the review of the tool against held-out runs, HO3 from its start-up findings, RV1 to RV3 from the review of the sizing's confirmation and the benches, and LR1 to LR5 from the review of the plan's section on the bias cell and the top cell. The failing cases and their figures come from those reviews. Each row names the test or run that covers it. Where no test covers a row yet, the row says so and names the part that will cover it.

What is built
-------------

The driver is sized by ``bin/pointbias size design/driver/target.tcl``, which searches the core's collector current, input devices, degeneration and load, ranks them with the model at the five corners, simulates the best as the whole core at every corner and writes design/driver/sizing.tcl and doc/sizing.md. The whole driver is built at schematic level. ``bin/pointbias emit design/driver/sizing.tcl`` writes its schematics, driver on top with driver_core and the bias cell driver_bias below, and its dc, loop, cm, start-up, ac, noise, twotone and p1db benches. The bias cell holds the nmos and pmos mirrors from IBIAS, the replica with its cascode, the follower onto VB with its collector diode and its 0.5 mA pull-down, the VCAS stack and its follower, the cap from the replica's collector node to GND and the bypass caps of VB and VCAS. The top cell holds the match, two 50 ohm rppd from INP and INN to VB, and the supply decoupling. The driver's top cell has no layout yet.

The core cell driver_core is carried through layout. It holds both cascode halves, two input devices in each half with their own emitter nodes, a pair of rppd degeneration segments under each input device and an rppd load, at the sizes of the sizing file, two dummy npn13G2 and a substrate ring. Its xschem schematic is the emitted one, and ``make layout`` builds its layout from the layout scripts and the width table. ``make extract`` writes signoff's rc extraction of it. In ``signoff run signoff/driver.toml``, drc, lvs and pex pass for driver_core with parasitics = "rc". The bias cell driver_bias is carried through layout the same way, from layout/driver_bias.tcl, with its mirrors as interdigitated rows of two-finger units with end dummies, its npn13G2 row and resistors in ptap rings, and its five cap_cmim over the devices. drc, lvs and pex pass for it too, and the loop rows judge its extraction.

The Tcl package reads the kit's model cards, maps the VBIC terms onto the Gummel-Poon terms, and predicts gain and IMD3 of one half against drive. It finds the I0 null and runs the sensitivity sweep of the junction terms. The half two-tone deck, bench/half_twotone.cir, and its DFT measurement serve the tool's tests. Every bench of the driver is built, and signoff holds the driver's schematic to each row of the specification at every corner until the driver has a layout. The sizing's whole-core runs, pointbias::confirm, read gain, IMD3, OP1dB and the VCC current at the P1dB drive at every corner on the schematic core.

Review table
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - covered by
   * - DR1
     - The bias replica and its emitter follower sit above the 1.5 V vce_peak row at every corner, and the replica above the model's vce_max of 1.6 V. The hotter replica also sets the core current 6 to 10 % low.
     - serious
     - The replica is cascoded by an npn13G2 whose base is on VCAS, and the follower's collector is fed through a diode-connected npn13G2. Every npn13G2 is listed with its VCE.
     - tests/driver.test runs the dc bench on the schematic at all five corners with ``signoff sim signoff/driver.toml dc --schematic`` and holds every npn13G2 at or under 1.5 V VCE at rest. Its run on this commit gave 1.082 to 1.282 V for the largest, the replica's cascode at slow_cold. The README gives the figures of every corner. doc/sizing.md lists every npn13G2 of the core with its peak and least VCE at the P1dB drive from the sizing's whole-core runs, and the largest peak is 1.276 V, the cascodes at fast_cold. The p1db bench covers the whole driver under drive through the vce_peak row. In the CI run of its change it gave 1.138 to 1.298 V at the P1dB drive on the schematic, the largest on the replica's cascode at slow_cold.
   * - DR2
     - Sizing rppd from rsh alone ignores the model's end resistance and width correction. The 3 ohm degeneration came out 4.6 ohm and the gain fell below 10 dB at slow_hot.
     - serious
     - The card module reads the whole rppd model, and one R(W, L, T) function serves sizing, emit and layout.
     - tests/card.test holds R(W, L, T) of the card module within 1 % of an ngspice op of the kit resistor, for rppd at 10 um by 0.5 um and 1 um by 20 um, at 100 C and at res_wcs, and for one rsil and one rhigh. Its run on this commit agreed within 0.001 % at every point, and gave 19.98 ohm for 10 um by 0.5 um. tests/resistors.test holds the degeneration of each input device and the loads of driver_core to an ngspice op, within 2 % of the sizing's 4.40 ohm and 122 ohm. pointbias emit solves the lengths of the bias cell's and the match's rppd from the same function, and tests/emit.test holds each emitted resistor within 1 % of an ngspice op. pointbias size solves the core's segment widths and load lengths from the same function, and the layout draws the sizing file's sizes.
   * - DR3
     - With the degeneration halved in layout, the core current rises and IMD3 at -5 dBm output improves, so the IMD3 row cannot fail. A fault entry left pending would block every release.
     - serious
     - The fault is caught by LVS, by the supply_current_drive row and by the project's IMD3 check at the clean design's drive.
     - No test yet. Three fault entries on one patch will cover it, with the project's IMD3 check. The faults, the benches and the IMD3 check are not built yet.
   * - DR4
     - ngspice's default fft applies a Hanning window and builds its frequency scale from N - 1 steps, so a true -46 dBc product reads -34 dBc and fails the IMD3 row.
     - serious
     - Tone amplitudes come from a DFT at the exact tone frequencies over one beat period. The fft is not used for figures.
     - tests/dft.test feeds pointbias::dft synthetic two-tones with products at -40 and -46 dBc, in both orders, built in Tcl and made by ngspice through wrdata, and requires both sidebands within 0.1 dB. The driver's twotone bench uses ngspice's fft on a grid where it leaks nothing (DR4, revised, below), and pointbias::dft is its second source.
   * - DR5
     - A fault entry on the IMD3 row would re-run the whole row, 35 twotone runs, on every landing. That takes the faults over their 10 min budget and CI to about 66 min against its 60 min limit.
     - serious
     - The IMD3 fault check is the project's own single run, and the twotone bench makes one transient unless the tone power misses. The budget is redone from measured times, and no sample, corner or fault is dropped.
     - The CI time printed by .ci/run, which prints the time of each step and the total. The CI run of commit 5974222 on two cores took 1231 s in all, and signoff's spec check took 255 s for every bench at the five corners with the 30 samples of the ac and twotone benches. The README gives each bench's time at each corner and per sample. The IMD3 fault check is not built yet.
   * - DR6
     - Widths sized for the 11 mA rest current overload the rppd and its head contacts at the P1dB drive, and signoff does not check current density.
     - moderate
     - Every path is sized for the largest average current at P1dB over the corners, from one table. The layout script reads its widths from that table.
     - tests/density.test holds layout/widths.csv to the current densities of the SG13G2 Process Specification, section 2.15 and the rppd table of section 2.8.
   * - DR7
     - The I0 null moves with the self-heating switch and with VCE, so VT/(2R) can match the self-heated run only because two errors cancel.
     - moderate
     - The sweep's VCE and method are fixed. The tool adds its high-injection term and is held to the selft = 0 run. The selft = 1 null is printed beside the tool's electrothermal estimate, and a residual beyond 15 % is listed as a miss.
     - tests/null.test runs bench/null_sweep.cir at VCE = 1.0 V with selft = 0 and selft = 1 for 10 and 24 ohm. It holds the tool's I0 within 15 % of the selft = 0 null and its electrothermal estimate within 15 % of the selft = 1 null, and prints all four beside each other. The README's section on the I0 null gives the figures.
   * - DR8
     - A sensitivity run whose patch missed, or whose patched card was never loaded, looks like a real run, because cornerHBT.lib can load the original card by a relative include.
     - moderate
     - Each run reads back the moved term at the bias point and fails unless it moved with the expected sign and size.
     - tests/sensitivity.test. Every run of the sweep reads back Cbe or Cbc at the bias point and fails unless the change lies within 10 % of the depletion change that the factor asks for. The test plants a patch that is never written into the card, and benches that load the kit's card in place of the copy, each in a copy of the tool, and requires both to fail the read-back. Each run's copy of cornerHBT.lib names every included file by its absolute path.
   * - DR9
     - The core was extracted with signoff's default "c", so no wire resistance reached any bench. With "rc", the Metal3 tie that joined the P devices across the ABBA row, and Magic's joining of both devices' emitter wires into one node, put 5.19 and 4.97 ohm in the halves instead of 3.03 ohm. At the same current the gain fell from 12.4 dB on the schematic to 10.85 dB on the extraction.
     - serious
     - signoff/driver.toml sets parasitics = "rc" for every drawn cell. Each input device has its own emitter node (emitter_p1, emitter_p2, emitter_n1 and emitter_n2) with its own pair of segments under it, in the schematic and the layout, and no tie crosses the row. The degeneration of a half counts the layout's wiring, which the sizing's target records from the emitter-path figure.
     - tests/emitter.test measures the emitter path of every input device on the rc extraction and holds it within 10 % of twice the sizing's degeneration a half. tests/core.test holds the core's gain on the extraction within 0.5 dB of the schematic's at the sizing's 14 mA. On signoff's extraction as it stands both fail, because signoff places each npn13G2's emitter port on one emitter finger and adds about 1.2 ohm a device. Both misses stand on signoff/pending as tool rows. The stand-in sets that port resistor to the strap's hand calculation. It holds every device within 0.61 % of 4.714 ohm, and the gain within 0.12 dB.
   * - DR10
     - The plan's own budget does not close at the P1dB drive. 28 mA of core current with 0.7 mA for the replica, 1.0 mA for the follower and 0.5 mA for the mirrors is 30.2 mA. A schematic run put fast_hot at 29.9 mA at the exact 1 dB point, rising 0.93 mA for each dB of drive.
     - serious
     - The follower pull-down is halved to 0.5 mA. The sizing budgets the supply current at all five corners with 1 mA of margin before extraction, and reads the current at the exact 1 dB point of a stepped single tone.
     - pointbias size runs the core's stepped single tone at every corner, reads the average VCC current at the exact 1 dB point by linear interpolation between steps 0.09 dB apart, adds the base currents and the bias circuit's current, and keeps 1 mA of margin under 30 mA. tests/sizing.test runs it on the committed target, and its run on this commit gave 24.61 mA at fast_hot for the pick, 7 mA a half. A run of the same confirmation outside the tests gave 29.42 mA at fast_hot for the plan's 11 mA a half, which keeps only 0.58 mA. The dc bench gives 15.37 to 16.04 mA at rest on the schematic. The p1db bench interpolates the whole driver's average VCC current at the exact 1 dB point from steps at most 0.1 dB apart, for the supply_current_drive row. In the CI run of its change it gave 19.88 to 24.80 mA on the schematic, the most at fast_hot, 0.19 mA above the sizing's figure.
   * - DR11
     - The emitter-path figure as first written compared each device with its own rppd, while the ground return is shared. The 17.6 um Metal2 GND strap labelled at one end added 0.16 to 0.47 ohm along the row, so the far devices sat 16 to 18 % above their rppd.
     - moderate
     - The figure is taken with the same current forced into all four emitter nodes at once and held to twice the half's degeneration with its wiring, which the sizing file gives (2.357 ohm). Each plate pair has its own Via1 and Via2 stack to a ground plane of Metal3, Metal4 and Metal5 over the row, with the GND label at its centre. The replica's resistor is scaled from the core half's degeneration with its wiring, 2.357 ohm, to 37.71 ohm. The replica's layout is not drawn yet, so its own wiring waits for it.
     - tests/emitter.test forces 1 mA into all four emitter nodes at once and holds each device within 10 % of 4.714 ohm and the two devices of a half within 5 % of each other. It also holds each figure within 2 % of a hand calculation from the drawn squares and the sheet and cut resistances of the kit's Magic extraction deck. tests/driver.test holds the core's current within 5 % of the replica's scaled current at all five corners on the schematic, from the dc bench. Its run on this commit gave +0.54 to +2.57 %, the core above the replica, because the core's schematic holds the segments without their wiring.
   * - HO1
     - Near the IMD3 null of a half with no external degeneration, the predictor is 10 to 17 dB optimistic, so a sizing that rests on the predicted null would pick a bias that the device does not support.
     - serious
     - The sizing ranks by the model and decides by simulation. Every candidate within 1 mA of the least predicted VCC current at the P1dB drive, and the pick's nearest rejected neighbour, are simulated at the five corners, and the simulated figures decide.
     - tests/sizing.test runs ``pointbias size`` on the committed target and requires the committed sizing file and doc/sizing.md, which lists each simulated candidate with its predicted and simulated figures. Its run on this commit simulated four candidates. The model's worst IMD3 of the pick, -39.40 dBc, lay 0.54 dB above the simulation's -39.94 dBc, on the pessimistic side. The test also holds a sized half's IMD3 within 3 dB of the half two-tone deck at typical, and the whole core's IMD3, gain and OP1dB within 3, 1 and 2 dB of the model there.
   * - HO3
     - A VCC ramp of 10 ns, with IBIAS applied, gave a largest VCE of 1.92 V at slow_cold and 2.07 V at fast_hot once VCC had settled. The review took the VCAS bypass, charged from the stack current, as the cause.
     - moderate
     - The start-up bench ramps VCC in 100 ns, and the own rows startup_vce (1.5 V) and startup_ring (1 %) hold it at every corner. The 10 ns case was run at every corner outside CI and is not mended. The cause is the follower's base, whose compensation caps only the pmos mirror charges, so VB reaches its rest value about 38 ns after the ramp starts at typical. VCAS reached 1.34 V by the end of the 10 ns ramp. The README states a ramp of 80 ns or longer as a requirement of the driver, and signoff/pending lists the 10 ns case as pointbias:miss:startup_10ns.
     - The rows in every run of ``signoff run signoff/driver.toml``, on the schematic until the driver has a layout. ``signoff sim signoff/driver.toml startup --samples 0`` on the change that added them met both at every corner, largest VCE 1.300 V at slow_cold. The sweep ``--at ramp_ns=10,20,30,40,50,60,70,80`` on the same change gave 1.931 to 2.071 V at 10 ns, in xbias.XQfollower, and 1.318 V at slow_cold at 80 ns. The README gives the whole sweep.
   * - LR1
     - With every core segment at twice its width, the core current at typical rises from 13.94 to 16.19 mA and the gain from 12.30 to 14.15 dB. At the clean design's input drive IMD3 moves only 0.24 dB, so an IMD3 check at that drive never fails. At -5 dBm output per tone it moves 3.56 dB in the improving direction, 2.97 dB with signoff's emitter-port resistance.
     - serious
     - The project's IMD3 check runs at -5 dBm output per tone on the faulted extraction and fails when IMD3 lies more than 1.5 dB from the clean fixture in either direction.
     - Not covered yet. The fault needs the whole driver's layout, and the issue that plants the layout faults builds the check and its fault entry.
   * - LR2
     - The faulted driver draws about 26.0 mA at the 1 dB point at fast_hot, 4 mA under the 30 mA row, so a fault entry on spec:supply_current_drive cannot fail without a weaker design.
     - serious
     - The second catch is the own row bias_tracking, the dc bench's core current against 32 times the replica's within 5 % at every corner. The bias cell's layout draws the replica's resistor short by the replica's own wiring, 4.813 ohm on its extraction, so that the replica tracks the core on the extraction.
     - Not covered yet. The row judges the whole driver's extraction, which the issue that lays out the top cell builds. The replica's wiring is the target's bias replica wiring_ohm, measured with ``signoff extract signoff/driver.toml driver_bias`` on the layout drawn at the sizing's 6.86 um, where it read the same as at the 6.955 um of the sizing before it. tests/replica.test holds the wiring on the extraction within 2 % of the sizing's figure.
   * - LR3
     - Placing the compensation, VB and VCAS capacitors in the top cell takes them out of driver_bias, whose extraction the loop rows judge. Without the two compensation caps the phase margin is 17.7 degrees at fast_hot.
     - serious
     - The five cap_cmim stay in driver_bias, in its schematic and its layout, over the cell's own devices. The loop bench breaks the loop between the cell's pins FB and FOLLOW and instantiates the cell itself, so signoff judges the loop rows on its extraction. On the extraction the caps' wiring, about 9 to 10 ohm from the replica's collector node to each compensation cap, adds a zero near 1.6 GHz, and the loop's phase stays above -180 degrees up to 200 GHz. pointbias::loop then gives the gain margin as the loop's attenuation where the phase comes nearest -180 degrees, and says so on its own line.
     - The loop rows, with cell = "driver_bias", in every run of ``signoff run signoff/driver.toml``. tests/loop.test holds the nearest-approach figure to hand values, with two dips in both orders and a phase 0.005 degrees short of -180 degrees and past it. The README gives the loop figures of the extraction beside the schematic's.
   * - LR4
     - The kit's antenna deck allows a metal ratio of 20000 on a gate net that touches diffusion, and every mirror gate net has a drain on it, so a planted long run on a mirror gate cannot fail the check.
     - moderate
     - The planted case adds its own minimum sg13_lv_nmos whose gate is reached only by a Metal1 run of 40 um by 0.2 um, 410 times its gate area, with no diffusion on that net.
     - ``make check-antenna`` in every CI run, and the fault entry antenna_planted in signoff/driver.toml, which applies tests/faults/antenna_planted.patch and requires the check to fail. tests/antenna.test holds the check at a ratio of 200.00 and 199.99 and on missing and garbled inputs.
   * - LR5
     - The kit deck's only substrate tie rule (LU.b) is met by the nmos rows' own ring, so removing the driver's outer ring fails no drc rule, and LVS still passes while the inner rings tie the substrate.
     - moderate
     - The outer-ring fault is caught by the project's ring rule, which names the outer ring around the driver's outline. The core's ring faults stay as they are. The bias cell's nmos rows and npn row each sit in their own ptap ring.
     - Not covered yet. The outer ring and its fault entry come with the whole driver's layout.
   * - RV1
     - Halves misstate the large-signal figures. A half with a 33 ohm load read the VCC current at P1dB 2.3 to 2.5 mA low and OP1dB 0.8 to 1.4 dB high, because the floating 100 ohm load carries no DC and no even-order current.
     - serious
     - The sizing confirms on the whole core, both halves with their rppd shunts, an ideal VB and VCAS and a floating 100 ohm load, at the five corners, and reports the cascode's least VCE at the P1dB drive.
     - pointbias::confirm, with tests/confirm.test, which holds its two-tone and single-tone gains to the ac gain and bench/core_gain.cir and its 1 dB point to a synthetic curve. doc/sizing.md gives the cascodes' least VCE at the P1dB drive, 0.178 V at fast_hot for the pick.
   * - RV2
     - signoff runs a row with samples at the typical corner only, so the locked gain and imd3 rows, with 30 samples each, judged no other corner, and the twotone bench ran nowhere else.
     - serious
     - The locked limits add gain_corners and imd3_corners, with no samples, judged at all five corners.
     - The rows themselves, in every run of ``signoff run signoff/driver.toml``. In the CI run of the twotone bench's change, imd3_corners was met on the schematic at every corner, worst -39.87 dBc at slow_cold, and imd3 over the 30 samples at typical, worst -40.21 dBc at sample 25.
   * - RV3
     - One whole 25 ns period at a 3.0518 ps step gives 8193 points after linearize, which the fft pads to 20 MHz bins, so the tone bins read nothing.
     - moderate
     - The step is exactly 25 ns / 8192 and the stop the start plus 8191 steps, and the bench fails unless it holds 8192 points and bins 60 and 61 are its two largest.
     - pointbias::spectrum fails a spectrum of other than 4097 bins, whose bin 1 is not within 0.1 % of 40 MHz, or whose tones are not its two largest bins. tests/spectrum.test holds it to spectra of 4096 and 4098 bins, a 50 ns span and a spur above a tone, each of which must fail.
   * - DR4, revised
     - The fft is usable on one whole beat of exactly 8192 points with no window and the bins read by index, where a synthetic two-tone with -40.00 and -46.02 dBc products reads -40.0001 and -46.0208 dBc.
     - none
     - The twotone bench uses ngspice's fft on that grid, and the project's DFT is its second source.
     - tests/spectrum.test runs bench/twotone.sp on behavioural stand-ins with products at -40.00 and -46.02 dBc in both orders. The fft read -39.9999 and -46.0201 dBc, and pointbias::dft on the same samples agreed within 0.0001 dB. tests/driver.test compares the fft with the DFT on the driver's run at typical within 0.1 dB.
   * - SR1
     - The stability row cannot see the common mode, where the pair with no tail has its full gain, because the ac bench has only differential ports and VB and VCAS are virtual grounds. Nor can it see the closed loop of the replica, its cascode and the emitter follower, whose poles may leave little phase margin.
     - serious
     - The follower carries a 0.5 mA pull-down on VB, and 10.1 pF of cap_cmim go from the replica's collector node to GND. Both were sized with the loop bench, and the review's 20.2 pF was halved. The driver has 10.1 pF of its own supply decoupling.
     - The own rows loop_phase_margin, loop_gain_margin and cm_stability in signoff/driver.toml, at every corner. The run of ``signoff run signoff/driver.toml`` on the commit that laid out the bias cell passed the loop rows on the bias cell's extraction, with a least phase margin of 64.29 degrees at fast_hot and a least gain margin of 42.39 dB at fast_cold, taken where the phase comes nearest -180 degrees (LR3). ``signoff sim signoff/driver.toml cm --schematic`` gave a least mu of 1.1984 at fast_hot, and that row stands on signoff/pending until the driver has a layout. The own rows startup_vce and startup_ring judge the start-up run at every corner. tests/driver.test compares the loop's phase margin with the hand calculation below and the least mu with a second simulation. bench/twotone_ideal_vb.sp holds VB and VCAS by ideal sources at a reference driver's rest voltages, and tests/driver.test holds IMD3 with the real bias network within 1 dB of it at typical. In the CI run of its change the two gave -41.73 and -41.92 dBc, 0.19 dB apart.

The replica loop of SR1
-----------------------

The loop has two poles. The first is at the replica's collector node, where the bench's node resistance meets the two compensation caps. The second is at VB, where the follower's output resistance meets the two VB bypass caps. With the follower carrying only base current, about 520 ohm, and 10 pF on VB, the second pole would sit near 31 MHz, so the pull-down moves it up.

The hand calculation below is the one that tests/driver.test makes at the typical corner. It takes the loop devices' currents and the node resistance from the loop bench's run, the internal emitter resistance of an npn13G2 with Nx = 1 from the card, and a cap_cmim of 58 um by 58 um as 1.5 fF/um2 over its area and 40 aF/um along its edge. The follower's gain into VB is taken as 1. The bench figures are from the run of ``signoff sim signoff/driver.toml loop --schematic`` on this commit.

.. list-table::
   :header-rows: 1
   :widths: 40 36 24

   * - quantity
     - formula
     - value
   * - loop transconductance
     - 1 / (25.87 mV / 0.4367 mA + 28.52 ohm + 37.71 ohm)
     - 7.970 mS
   * - collector node
     - 23.021 kohm with 2 x 5.055 pF
     - pole at 0.684 MHz
   * - follower output resistance
     - 25.87 mV / 0.5216 mA + 28.52 ohm
     - 78.11 ohm
   * - VB
     - 78.11 ohm with 2 x 5.055 pF
     - pole at 201.5 MHz
   * - loop gain at dc
     - 7.970 mS x 23.021 kohm
     - 45.3 dB, bench 44.0 dB at 1 kHz
   * - unity gain
     - where the two-pole gain is 1
     - 110.1 MHz, bench 96.1 MHz
   * - phase margin
     - 180 - atan(110.1 / 0.684) - atan(110.1 / 201.5) degrees
     - 61.71 degrees, bench 63.15 degrees

The hand phase margin lies 1.44 degrees under the bench's, within the test's 10 degrees. The hand gain runs 1.3 dB high, and so it places unity gain 15 % higher and takes more phase at the second pole. It counts the replica's intrinsic transconductance as IC / VT and the follower's gain as 1. In a hand run outside the tests at the plan's operating point, with a replica of 0.6836 mA, the model gave the replica 21.2 mS against 26.4 mS for IC / VT, and the follower a gain of 0.966 at 1 kHz.

The pull-down also keeps VB low in impedance at the 40 MHz tone spacing. In a hand sweep outside the tests, VB's impedance at 40 MHz with the loop closed was at most 41.9 ohm over typical, slow_hot and fast_hot at the plan's sizing, and 68.7 ohm with the review's 20.2 pF, because the larger cap leaves less loop gain at 40 MHz. The README gives the sweep.
