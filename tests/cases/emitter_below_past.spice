* emitter path case, emitter_n1 10.17 % under 6.0 ohm
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p1 GND npn13g2 nx=8
X2 cascode_n INN emitter_n1 GND npn13g2 nx=8
X3 cascode_n INN emitter_n2 GND npn13g2 nx=8
X4 cascode_p INP emitter_p2 GND npn13g2 nx=8
XQ2_p OUTP VCAS cascode_p GND npn13g2 nx=10
XQ2_n OUTN VCAS cascode_n GND npn13g2 nx=10
Rw0 emitter_p1 GND 6.2
Rw1 emitter_p2 GND 6.0
Rw2 emitter_n1 GND 5.39
Rw3 emitter_n2 GND 5.6
Rw4 VCC OUTP 100
Rw5 VCC OUTN 100
.ends driver_core
