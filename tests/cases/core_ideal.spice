* Ideal driver core

* Each half takes 1 kohm from its input to ground and sinks
* 11m * exp((v - 0.8) / 0.1) A from its output, so it carries 11 mA at an
* input of 0.8 V with gm = 0.11 S. Each output has 100 ohm to VCC, and
* VCAS takes 10 kohm to ground. Nothing else draws from VCC.
.subckt driver_core VCC GND INP INN VCAS OUTP OUTN
rinput_p INP GND 1k
rinput_n INN GND 1k
bcurrent_p OUTP GND i = 11m * exp((v(INP) - 0.8) / 0.1)
bcurrent_n OUTN GND i = 11m * exp((v(INN) - 0.8) / 0.1)
rload_p VCC OUTP 100
rload_n VCC OUTN 100
rcascode VCAS GND 10k
.ends driver_core
