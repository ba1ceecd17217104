* Netlist without driver_core

.subckt driver_half VCC GND INP INN VCAS OUTP OUTN
rload_p VCC OUTP 100
rload_n VCC OUTN 100
.ends driver_half
