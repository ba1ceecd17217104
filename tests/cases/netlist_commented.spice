* driver_core written with its top subcircuit commented out

**.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
rload_p VCC OUTP 100
rload_n VCC OUTN 100
**.ends
.end
