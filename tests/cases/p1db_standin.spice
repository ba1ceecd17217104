* Cubic stand-in of the driver for the p1db bench

* The deck that includes this file sets a1 in V/V, a3 in 1/V^2, i0 in A
* and k in A/V^2. The open output is a1 vin - a3 vin^3 of the input pins'
* vin, and the 100 ohm in series with it and the 100 ohm load halve it.
* The VCC current is i0 + k vin^2, so its average at an input amplitude A
* is i0 + k A^2 / 2.
.subckt driver vcc gnd inp inn outp outn ibias
* input pins with a DC path at their middle
rinput_p inp gnd 50
rinput_n gnd inn 50
rbias ibias gnd 1k

* open output about a 2.2 V common mode, 50 ohm in each leg
bopen_p open_p gnd v = 2.2 + ({a1} * v(inp,inn) - {a3} * v(inp,inn) * v(inp,inn) * v(inp,inn)) / 2
bopen_n open_n gnd v = 2.2 - ({a1} * v(inp,inn) - {a3} * v(inp,inn) * v(inp,inn) * v(inp,inn)) / 2
rseries_p open_p outp 50
rseries_n open_n outn 50

* supply current
bsupply vcc gnd i = {i0} + {k} * v(inp,inn) * v(inp,inn)

* bias nodes
vvb vb gnd 0.85
vvcas vcas gnd 1.4
vfollower_base follower_base gnd 1.7

* nodes that the bench's VCE lines read
xcore gnd core
xbias gnd bias
.ends driver

* core nodes
* OUTP swings about 2.2 V, so the VCE of OUTP over cascode_p peaks at 1.2 V
* plus the peak of OUTP's swing. cascode_n sits higher, so that the
* matching device on OUTN peaks 0.1 V lower.
.subckt core gnd
vcascode_p cascode_p gnd 1.0
vcascode_n cascode_n gnd 1.1
vemitter_p1 emitter_p1 gnd 0.25
vemitter_p2 emitter_p2 gnd 0.3
vemitter_n1 emitter_n1 gnd 0.35
vemitter_n2 emitter_n2 gnd 0.4
.ends core

* bias nodes, each VCE from 0.7 to 1.1 V
.subckt bias gnd
vreplica_collector replica_collector gnd 0.95
vreplica_emitter replica_emitter gnd 0.1
vfollower_collector follower_collector gnd 1.6
vvcas_follower_base vcas_follower_base gnd 2.1
vvcas_middle vcas_middle gnd 1.25
vvcas_bottom vcas_bottom gnd 0.45
.ends bias
