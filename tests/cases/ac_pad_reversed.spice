* Resistive differential pad with the driver's pins, reversed

* 300 ohm across the inputs and 30 ohm legs from each input to its
* output, the pad of ac_pad.spice turned round. The pad floats between the
* bench's ports, so rground gives it the one DC path to ground and carries
* no current. rbias takes the bench's bias reference current.
.subckt driver VCC GND INP INN OUTP OUTN IBIAS
rshunt INP INN 300
rleg_p INP OUTP 30
rleg_n INN OUTN 30
rground INP GND 1meg
rbias IBIAS GND 1k
.ends driver
