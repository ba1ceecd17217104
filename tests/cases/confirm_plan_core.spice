* The plan's core, two input devices of Nx = 8 a half with 17.6 um segments
* and a 16.5 um by 6.1 um load, as xschem netlisted it before the sizing.
* A step near its compression at 22 mA moves the VCC current by more than
* 0.01 mA after only 10 ns of settling, and a two-tone of +1 dBm a tone
* misses its level by more than 0.25 dB at first and takes a second run.
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
XRload_p VCC OUTP GND rppd w=16.5e-6 l=6.1e-6 m=1 b=0
XQ2_p OUTP VCAS cascode_p GND npn13G2 Nx=10
XQ1_p1 cascode_p INP emitter_p1 GND npn13G2 Nx=8
XQ1_p2 cascode_p INP emitter_p2 GND npn13G2 Nx=8
XRdegeneration_p1a emitter_p1 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p1b emitter_p1 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p2a emitter_p2 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_p2b emitter_p2 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRload_n VCC OUTN GND rppd w=16.5e-6 l=6.1e-6 m=1 b=0
XQ2_n OUTN VCAS cascode_n GND npn13G2 Nx=10
XQ1_n1 cascode_n INN emitter_n1 GND npn13G2 Nx=8
XQ1_n2 cascode_n INN emitter_n2 GND npn13G2 Nx=8
XRdegeneration_n1a emitter_n1 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n1b emitter_n1 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n2a emitter_n2 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XRdegeneration_n2b emitter_n2 GND GND rppd w=17.6e-6 l=0.5e-6 m=1 b=0
XQdummy_left GND GND GND GND npn13G2 Nx=8
XQdummy_right GND GND GND GND npn13G2 Nx=8
.ends
