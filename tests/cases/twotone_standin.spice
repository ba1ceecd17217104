* Linear stand-in of the driver for the twotone bench

* A gain of 1 from the input pins to the 100 ohm load, with fixed products
* at 2.36 and 2.48 GHz. A tone of -5 dBm is 0.2514867 V peak at the load.
* The 100 ohm series resistor and the load halve each source, so the
* sources are twice 0.01 and 0.0050003 of that tone, and the products read
* -40.00 dBc below and -46.02 dBc above.
.subckt driver vcc gnd inp inn outp outn ibias
* input pins and DC paths
rinput inp inn 100
rinput_ground inn gnd 1k
rbias ibias gnd 1k

* gain of 2 in front of the series resistor
egain gain outn inp inn 2

* products at 2.36 and 2.48 GHz
vlower lower gain dc 0 sin(0 0.005029734 2.36e9)
vupper upper lower dc 0 sin(0 0.002515041 2.48e9)
rseries upper outp 100

* DC path of the floating output
routput_ground outn gnd 1k
.ends driver
