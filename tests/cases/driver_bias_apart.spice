* driver with the bias cell's FB and FOLLOW on two nets

.subckt driver VCC GND INP INN OUTP OUTN IBIAS
xcore VCC GND INP INN VCAS OUTP OUTN driver_core
xbias VCC GND IBIAS VB VCAS follower_base follower_input driver_bias
.ends
