* Core of three npn13G2, one on a continuation line

* a device of another cell, which the benches do not watch
.subckt other_cell A B C
XQother A B C 0 npn13G2 Nx=1
.ends other_cell

.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XRload OUTP VCC GND rppd w=16.5e-6 l=6.1e-6 m=1 b=0
xq_top OUTP VCAS mid GND npn13g2 Nx=10
XQlow mid INP
+ tail GND npn13G2 Nx=8
XQtail tail VCC GND GND npn13G2
.ends driver_core
