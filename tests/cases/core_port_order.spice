* driver_core with OUTP and OUTN swapped

.subckt driver_core VCC GND INP INN VCAS OUTN OUTP
rload_p VCC OUTP 100
rload_n VCC OUTN 100
.ends driver_core
