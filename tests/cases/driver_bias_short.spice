* driver with the bias cell placed on its five earlier pins

.subckt driver VCC GND INP INN OUTP OUTN IBIAS
xcore VCC GND INP INN VCAS OUTP OUTN driver_core
xbias VCC GND IBIAS VB VCAS driver_bias
.ends
