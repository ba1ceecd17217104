** driver core with one load 0.49 um long and one degeneration 0.45 um wide
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XRload_p VCC OUTP GND rppd w=16.5e-6 l=0.49e-6 m=1 b=0
XRdegeneration_p1a emitter_p1 GND GND rppd w=0.45u l=0.5e-6 m=1 b=0
XRdegeneration_p1b emitter_p1 GND GND rppd w=0.5u l=0.5e-6 m=1 b=0
XRload_n VCC OUTN GND rhigh w=0.5e-6 l=0.96e-6 m=1 b=0
.ends
