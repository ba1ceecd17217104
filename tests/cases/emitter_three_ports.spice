* emitter path case whose emitter_p1 has three resistors on it, which the port stand-in refuses
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p1 GND npn13g2 nx=8
X2 cascode_n INN emitter_n1 GND npn13g2 nx=8
X3 cascode_n INN emitter_n2 GND npn13g2 nx=8
X4 cascode_p INP emitter_p2 GND
+ npn13g2 nx=8
X5 GND GND GND GND npn13g2 nx=8
X6 GND GND GND GND npn13g2 nx=8
XQ2_p OUTP VCAS cascode_p GND npn13g2 nx=10
XQ2_n OUTN VCAS cascode_n GND npn13g2 nx=10
Rw0 emitter_p1 tap_p1a 2
Rw20 tap_p1b emitter_p1 2
Rw21 tap_p1a tap_p1b 1
Rw24 emitter_p1 tap_p1a 5
Rw1 emitter_p2 tap_p2 0.32
Rw2 emitter_n1 tap_n1 0.05
Rw3 emitter_n2 tap_n2a 2
Rw22 emitter_n2 tap_n2b 3
Rw23 tap_n2b tap_n2a 1
R4 tap_p1a ground_return 9.6
R5 tap_p1b ground_return 9.6
R6 tap_p2 ground_return 9.6
R7 tap_p2 ground_return 9.6
R8 tap_n1 ground_return 9.6
R9 tap_n1 ground_return 9.6
R10 tap_n2a ground_return 9.6
R11 tap_n2b ground_return
+ 9.6
Rw12 ground_return GND 250m
Rw13 VCC OUTP 100
Rw14 VCC OUTN 100
* the cascode nets reach nothing but the removed devices
Rw15 cascode_p cascode_p__emitter0 0.5
Rw16 cascode_n cascode_n__emitter0 0.5
Cw0 GND INP 9.6e-15
Cw1 GND emitter_p1 1.9e-14
Cw2 GND net_1 1e-15
Rfloat0 net_1 0 1e15
.ends driver_core
