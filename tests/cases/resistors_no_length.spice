** driver core with a load that gives no length
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XRload_p VCC OUTP GND rppd w=16.5e-6 m=1 b=0
.ends
