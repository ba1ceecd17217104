* Matched balanced attenuator of 6.0206 dB with the driver's pins

* An H pad for 100 ohm, 16.6667 ohm in each of its four legs and 133.333
* ohm across the middle, so that Zin = 33.333 + 133.333 || 133.333 = 100
* ohm and the voltage halves. rground and rbias are noiseless, so that
* the pad's four legs and its shunt are the only noise sources.
.subckt driver VCC GND INP INN OUTP OUTN IBIAS
rin_p INP MIDP 16.6667
rout_p MIDP OUTP 16.6667
rin_n INN MIDN 16.6667
rout_n MIDN OUTN 16.6667
rshunt MIDP MIDN 133.333
rground INP GND 1meg noisy=0
rbias IBIAS GND 1k noisy=0
.ends driver
