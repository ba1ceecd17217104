* emitter path case, no npn13g2 with its base on INP or INN
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 GND GND GND GND npn13g2 nx=8
XQ2_p OUTP VCAS cascode_p GND npn13g2 nx=10
XQ2_n OUTN VCAS cascode_n GND npn13g2 nx=10
Rw0 emitter_p1 GND 6.0
Rw1 VCC OUTP 100
Rw2 VCC OUTN 100
.ends driver_core
