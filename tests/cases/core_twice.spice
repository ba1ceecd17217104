* driver_core defined twice

.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
rload_p VCC OUTP 100
.ends driver_core
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
rload_n VCC OUTN 100
.ends driver_core
