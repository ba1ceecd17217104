# Driver sizing

This page is generated. `bin/pointbias size design/driver/target.tcl --output design/driver/sizing.tcl --report doc/sizing.md` wrote it, with the sizing file beside it, and you change the target and run the command again rather than edit the page. The predicted figures come from the analytic model of one half, and the simulated ones from whole-core runs at each corner (pointbias::confirm), which decide.

## The pick

| item | value |
|---|---|
| input devices a half | 2 of Nx = 8, 16 emitters |
| cascode a half | Nx = 10 |
| collector current a half | 7.000 mA |
| degeneration a device | 2 rppd of 22.720 um by 0.500 um, 8.800 ohm each at typical |
| degeneration a half with the wiring | 2.357 ohm at typical, wiring 0.314 ohm a device from tests/emitter.test, stand-in, on the layout of 22.72 um segments |
| replica's resistor | rppd of 6.860 um by 0.600 um, 32.905 ohm at typical, for the replica's 37.712 ohm less 4.813 ohm of wiring from signoff extract of the bias cell drawn with the replica's rppd at 6.955 um by 0.6 um, replica emitter to Rreplica 2.515 ohm and Rreplica to GND 2.298 ohm |
| load a half | rppd of 16.500 um by 7.480 um, 122.02 ohm at typical |
| core's VCC current at the P1dB drive | 22.84 mA at fast_hot, 11.42 mA a half |
| binding row | gain at slow_hot, 1.193 dB past the limit with 1 dB kept, so 0.193 dB to spare |

## The search

The model centred 145 candidates. It left out 59 of them, whose replica's emitter resistance, the half's degeneration times the emitter ratio, lies at or under the replica's 4.813 ohm of wiring, and predicted that 19 of the rest meet every row with its margin at every corner. It left out 155 device choices and currents that emit cannot build, since the bias mirror needs a whole number of fingers. The candidates within 1.0 mA of the least predicted VCC current at the P1dB drive were simulated, and the pick is the one with the least simulated current that meets every row with its margin. Currents within 0.1 mA count as equal, so that the one with fewer emitters wins. 4 candidates were simulated in all, and the simulation rejected 0 that the model accepted.

| candidate | predicted VCC current at the P1dB drive | simulated | simulation |
|---|---|---|---|
| 2 input devices of Nx = 8 a half at 8.000 mA, 2.70 ohm of segments a half, 116 ohm of load | 24.60 mA, fast_hot | 25.13 mA, fast_hot | meets every row |
| 2 input devices of Nx = 8 a half at 7.000 mA, 2.20 ohm of segments a half, 122 ohm of load | 24.95 mA, fast_hot | 24.61 mA, fast_hot | meets every row |
| 2 input devices of Nx = 10 a half at 7.500 mA, 2.50 ohm of segments a half, 116 ohm of load | 25.14 mA, fast_hot | 25.36 mA, fast_hot | meets every row |
| 2 input devices of Nx = 8 a half at 6.500 mA, 3.40 ohm of segments a half, 144 ohm of load | 20.56 mA, fast_hot | 21.23 mA, fast_hot | misses gain at slow_hot, best 10.207 dB against 11.000 dB with its margin |

## Rows

The worst corner of each row, in the limit's sense, and the margin of the simulated figure to the limit.

| row | limit | margin kept | predicted, worst corner | simulated, worst corner | simulated margin | met |
|---|---|---|---|---|---|---|
| gain | at least 10 dB | 1 dB | 11.34 dB, slow_hot | 11.19 dB, slow_hot | 1.19 dB | yes |
| imd3 | at most -36 dBc | 3 dB | -39.40 dBc, fast_cold | -39.94 dBc, slow_cold | 3.94 dB | yes |
| op1db | at least 2 dBm | 2 dB | 4.47 dBm, fast_hot | 5.35 dBm, slow_cold | 3.35 dB | yes |
| supply_current | at most 30 mA | 1 mA | 15.39 mA, slow_hot | 15.40 mA, slow_hot | 14.60 mA | yes |
| supply_current_drive | at most 30 mA | 1 mA | 24.95 mA, fast_hot | 24.61 mA, fast_hot | 5.39 mA | yes |
| vce_peak | at most 1.5 V | 0 V | 1.345 V, fast_cold | 1.276 V, fast_cold | 0.224 V | yes |

## Figures at each corner

Each cell gives the predicted figure, then the simulated one.

| corner | gain | IMD3 | OP1dB | VCC current at rest | VCC current at the P1dB drive | largest VCE |
|---|---|---|---|---|---|---|
| typical | 12.39 / 12.27 dB | -40.38 / -41.79 dBc | 4.92 / 6.20 dBm | 15.33 / 15.33 mA | 20.37 / 21.80 mA | 1.197 / 1.153 V |
| slow_cold | 12.85 / 12.68 dB | -39.46 / -39.94 dBc | 4.50 / 5.35 dBm | 15.33 / 15.33 mA | 18.87 / 19.86 mA | 1.227 / 1.139 V |
| slow_hot | 11.34 / 11.19 dB | -41.73 / -42.47 dBc | 4.58 / 5.37 dBm | 15.39 / 15.40 mA | 21.20 / 20.70 mA | 0.957 / 1.007 V |
| fast_cold | 13.32 / 13.22 dB | -39.40 / -41.09 dBc | 4.48 / 6.74 dBm | 15.30 / 15.30 mA | 19.99 / 22.89 mA | 1.345 / 1.276 V |
| fast_hot | 11.44 / 11.40 dB | -44.13 / -46.90 dBc | 4.47 / 7.03 dBm | 15.32 / 15.32 mA | 24.95 / 24.61 mA | 0.948 / 1.138 V |

## The nearest rejected neighbour

The neighbour is 2 input devices of Nx = 8 a half at 6.500 mA, 3.40 ohm of segments a half, 144 ohm of load. The model rejected it on imd3 at fast_cold, best -38.107 dBc against -39.000 dBc with its margin, and it misses gain at slow_hot, best 10.207 dB against 11.000 dB with its margin in simulation.

| row | limit | margin kept | predicted, worst corner | simulated, worst corner | simulated margin | met |
|---|---|---|---|---|---|---|
| gain | at least 10 dB | 1 dB | 10.41 dB, slow_hot | 10.21 dB, slow_hot | 0.21 dB | no |
| imd3 | at most -36 dBc | 3 dB | -38.11 dBc, fast_cold | -38.85 dBc, slow_cold | 2.85 dB | no |
| op1db | at least 2 dBm | 2 dB | 3.12 dBm, slow_hot | 4.45 dBm, slow_hot | 2.45 dB | yes |
| supply_current | at most 30 mA | 1 mA | 14.35 mA, slow_hot | 14.36 mA, slow_hot | 15.64 mA | yes |
| supply_current_drive | at most 30 mA | 1 mA | 20.56 mA, fast_hot | 21.23 mA, fast_hot | 8.77 mA | yes |
| vce_peak | at most 1.5 V | 0 V | 1.268 V, fast_cold | 1.198 V, fast_cold | 0.302 V | yes |

## Devices

Every npn13G2 of the core in the pick's runs. The dummies have every terminal on GND.

| device | VCE at rest, typical | largest VCE at rest, corner | peak VCE at the P1dB drive, corner | least VCE at the P1dB drive, corner |
|---|---|---|---|---|
| XQ2_p | 1.102 V | 1.218 V, fast_cold | 1.276 V, fast_cold | 0.179 V, fast_hot |
| XQ1_p1 | 0.528 V | 0.604 V, fast_hot | 0.750 V, fast_hot | 0.312 V, slow_cold |
| XQ1_p2 | 0.528 V | 0.604 V, fast_hot | 0.750 V, fast_hot | 0.312 V, slow_cold |
| XQ2_n | 1.102 V | 1.218 V, fast_cold | 1.276 V, fast_cold | 0.178 V, fast_hot |
| XQ1_n1 | 0.528 V | 0.604 V, fast_hot | 0.750 V, fast_hot | 0.312 V, slow_cold |
| XQ1_n2 | 0.528 V | 0.604 V, fast_hot | 0.750 V, fast_hot | 0.312 V, slow_cold |
| XQdummy_left | 0.000 V | 0.000 V, typical | 0.000 V, typical | 0.000 V, typical |
| XQdummy_right | 0.000 V | 0.000 V, typical | 0.000 V, typical | 0.000 V, typical |
