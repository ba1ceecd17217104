* A sizing candidate's core, two input devices of Nx = 10 a half with 19.99 um
* segments and a 116 ohm load, which pointbias size wrote. Its bias search at
* fast_hot failed from a start of 0.9 V on VB.
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
* P half
XRload_p VCC OUTP GND rppd w=16.5e-6 l=7.095e-6 m=1 b=0
XQ2_p OUTP VCAS cascode_p GND npn13G2 Nx=10
XQ1_p1 cascode_p INP emitter_p1 GND npn13G2 Nx=10
XQ1_p2 cascode_p INP emitter_p2 GND npn13G2 Nx=10
XRdegeneration_p1a emitter_p1 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p1b emitter_p1 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p2a emitter_p2 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p2b emitter_p2 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
* N half
XRload_n VCC OUTN GND rppd w=16.5e-6 l=7.095e-6 m=1 b=0
XQ2_n OUTN VCAS cascode_n GND npn13G2 Nx=10
XQ1_n1 cascode_n INN emitter_n1 GND npn13G2 Nx=10
XQ1_n2 cascode_n INN emitter_n2 GND npn13G2 Nx=10
XRdegeneration_n1a emitter_n1 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n1b emitter_n1 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n2a emitter_n2 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n2b emitter_n2 GND GND rppd w=19.99e-6 l=0.5e-6 m=1 b=0
* input row end dummies
XQdummy_left GND GND GND GND npn13G2 Nx=10
XQdummy_right GND GND GND GND npn13G2 Nx=10
.ends
