driver common-mode stability
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply through 1 nH and 0.2 ohm, and bias reference
* The series impedance stands for the bond wire, so that the block's own
* decoupling holds VCC at high frequency.
vsupply supply 0 {vdd}
rsupply supply supply_wire 0.2
lsupply supply_wire vcc 1n
ibias 0 ibias dc 100u

* four 50 ohm ports, ac coupled
* The two ports of a pair form a 25 ohm common-mode port and a 100 ohm
* differential one. The blocking capacitors keep the ports off the bias.
cport1 inp port1 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cport2 inn port2 1
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cport3 outp port3 1
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
cport4 outn port4 1
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

.control
* one thread a run
set num_threads = 1

* four-port S-parameters
* pointbias::stability reads this file and forms the common-mode two-port.
sp dec 50 100meg 20g
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cm_sparameters.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
