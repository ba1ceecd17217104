* emitter path case, an rppd whose node field begins with =
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p1 GND npn13g2 nx=8
X2 cascode_n INN emitter_n1 GND npn13g2 nx=8
X3 cascode_n INN emitter_n2 GND npn13g2 nx=8
X4 cascode_p INP emitter_p2 GND npn13g2 nx=8
Rw0 emitter_p1 GND 6.0
Rw1 emitter_p2 GND 6.0
Rw2 emitter_n1 GND 6.0
X5 emitter_n2 =5u GND rppd l=0.5u w=16.5u b=0 postsim=1
.ends driver_core
