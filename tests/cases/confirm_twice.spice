* Core with one npn13G2 defined twice
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XQ1 OUTP INP GND GND npn13G2 Nx=8
XQ1 OUTN INN GND GND npn13G2 Nx=8
.ends driver_core
