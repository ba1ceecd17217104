** driver core with the N degeneration left out
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XRload_p VCC OUTP GND rppd w=16.5e-6 l=6.1e-6 m=1 b=0
XRdegeneration_p1a emitter_p1 GND GND rppd w=16.5e-6 l=0.5e-6 m=1 b=0
XRload_n VCC OUTN GND rppd w=16.5e-6 l=6.1e-6 m=1 b=0
XQ1_n1 cascode_n INN emitter_n1 GND npn13G2 Nx=8
.ends
