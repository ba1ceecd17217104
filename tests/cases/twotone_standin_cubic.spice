* Cubic stand-in of the driver for the twotone bench

* The load sees vout = 2 vin - 3 vin^3 of the input pins' vin. The source
* is twice that, since the 100 ohm series resistor and the 100 ohm load
* halve it. Tones of -5 dBm at the 2 V/V small-signal gain compress by
* 0.48 dB by hand, so the bench runs its second transient.
.subckt driver vcc gnd inp inn outp outn ibias
* input pins and DC paths
rinput inp inn 100
rinput_ground inn gnd 1k
rbias ibias gnd 1k

* cubic in front of the series resistor
bcubic cubic outn v = 2 * (2 * v(inp,inn) - 3 * v(inp,inn) * v(inp,inn) * v(inp,inn))
rseries cubic outp 100

* DC path of the floating output
routput_ground outn gnd 1k
.ends driver
