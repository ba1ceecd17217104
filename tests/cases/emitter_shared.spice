* emitter path case, the two devices of each half on one emitter node
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p GND npn13g2 nx=8
X2 cascode_n INN emitter_n GND npn13g2 nx=8
X3 cascode_n INN emitter_n GND npn13g2 nx=8
X4 cascode_p INP emitter_p GND npn13g2 nx=8
Rw0 emitter_p GND 3.0
Rw1 emitter_n GND 3.0
.ends driver_core
