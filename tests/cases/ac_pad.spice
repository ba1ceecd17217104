* Resistive differential pad with the driver's pins

* 30 ohm legs from each input to its output and 300 ohm across the
* outputs. The pad floats between the bench's ports, so rground gives it
* the one DC path to ground and carries no current. rbias takes the
* bench's bias reference current.
.subckt driver VCC GND INP INN OUTP OUTN IBIAS
rleg_p INP OUTP 30
rleg_n INN OUTN 30
rshunt OUTP OUTN 300
rground INP GND 1meg
rbias IBIAS GND 1k
.ends driver
