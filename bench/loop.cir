driver replica loop gain
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* driver with the bias cell's FB and FOLLOW apart
* The bias cell is placed by its own name, so that signoff can put its
* extraction in its place. tests/emit.test holds this copy to the
* driver's netlist.
.subckt driver_loop VCC GND INP INN OUTP OUTN IBIAS follower_base follower_input
* core and bias
xcore VCC GND INP INN VCAS OUTP OUTN driver_core
xbias VCC GND IBIAS VB VCAS follower_base follower_input driver_bias
* input match
XRmatch_p INP VB GND rppd w=4e-6 l=0.5e-6 m=1 b=0
XRmatch_n INN VB GND rppd w=4e-6 l=0.5e-6 m=1 b=0
* supply decoupling
XCvcc_1 VCC GND cap_cmim w=58e-6 l=58e-6 m=1
XCvcc_2 VCC GND cap_cmim w=58e-6 l=58e-6 m=1
.ends

* device under test
xdut vcc 0 inp inn outp outn ibias follower_base follower_input driver_loop

* supply and bias reference
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* floating 100 ohm source and load
rsource inp inn 100
rload outp outn 100

* loop break at the follower's base
* The inductor closes the loop at dc and opens it from 1 kHz up, and the
* capacitor puts the injected signal on the follower's base alone.
lbreak follower_base follower_input 1g
cbreak follower_input injection 1
vinjection injection 0 dc 0 ac 1

* test current into the replica's collector node, off for the loop gain
inode 0 follower_base dc 0 ac 0

.control
* one thread a run
set num_threads = 1

* operating point of the loop's devices
op
let vb_v = v(xdut.vb)
let replica_ma = @q.xdut.xbias.xqreplica.qnpn13g2[ic] * 1000
let follower_ma = @q.xdut.xbias.xqfollower.qnpn13g2[ic] * 1000
echo "vb_v = $&vb_v"
echo "replica_ma = $&replica_ma"
echo "follower_ma = $&follower_ma"

* loop gain, returned over injected
* pointbias::loop reads this file and finds the crossings.
ac dec 50 1k 20g
let t = -v(follower_base) / v(follower_input)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_gain.txt t

* resistance of the replica's collector node, with the loop open
alter @vinjection[acmag] = 0
alter @inode[acmag] = 1
ac lin 1 1k 1k
let collector_node_kohm = mag(v(follower_base)) / 1000
echo "collector_node_kohm = $&collector_node_kohm"
.endc

.end
