* driver_core header on continuation lines, in lower case

.subckt driver_core vcc gnd inp inn
+ vcas outp outn
rload_p vcc outp 100
rload_n vcc outn 100
.ends driver_core
