* emitter path case, an inductor line
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p1 GND npn13g2 nx=8
X2 cascode_n INN emitter_n1 GND npn13g2 nx=8
X3 cascode_n INN emitter_n2 GND npn13g2 nx=8
X4 cascode_p INP emitter_p2 GND npn13g2 nx=8
Rw0 emitter_p1 GND 6.0
Rw1 emitter_p2 GND 6.0
Rw2 emitter_n1 GND 6.0
Rw3 emitter_n2 GND 6.0
L1 VCC OUTP 1n
.ends driver_core
