* driver_core without VCAS

.subckt driver_core VCC GND INP INN OUTP OUTN
rload_p VCC OUTP 100
rload_n VCC OUTN 100
.ends driver_core
