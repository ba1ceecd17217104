* emitter path case, two kit rppd segments a device, w = 16.5 um and l = 0.5 um
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
X1 cascode_p INP emitter_p1 GND npn13g2 nx=8
X2 cascode_n INN emitter_n1 GND npn13g2 nx=8
X3 cascode_n INN emitter_n2 GND npn13g2 nx=8
X4 cascode_p INP emitter_p2 GND npn13g2 nx=8
X5 emitter_p1 GND GND rppd l=0.5u w=16.5u b=0 postsim=1
X6 GND emitter_p1 GND rppd l=0.5u w=16.5u b=0 postsim=1
X7 emitter_p2 GND GND rppd l=0.5u w=16.5u b=0 postsim=1
X8 GND emitter_p2 GND rppd l=0.5u w=16.5u
+ b=0 postsim=1
X9 emitter_n1 GND GND rppd l=0.5u w=16.5u b=0 postsim=1
X10 GND emitter_n1 GND rppd l=0.5u w=16.5u b=0 postsim=1
X11 emitter_n2 GND GND rppd l=0.5u w=16.5u b=0 postsim=1
X12 GND emitter_n2 GND rppd l=0.5u w=16.5u b=0 postsim=1
X13 VCC OUTP GND rppd l=6.1u w=16.5u b=0 postsim=1
X14 VCC OUTN GND rppd l=6.1u w=16.5u b=0 postsim=1
.ends driver_core
