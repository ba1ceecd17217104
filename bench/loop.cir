driver replica loop gain
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* bias cell with the follower's base on its own pin
* This copy of driver_bias differs from the cell in the follower's base
* alone, so that the bench can break the loop there. tests/emit.test
* holds it to the netlist of the cell.
.subckt driver_bias_loop VCC GND IBIAS VB VCAS follower_base follower_input
* nmos mirror from IBIAS
XRnmos_cascode IBIAS nmos_gate GND rppd w=1e-6 l=11.015e-6 m=1 b=0
XMnmos_reference_cascode nmos_gate IBIAS nmos_reference_middle GND sg13_lv_nmos w=20e-6 l=2e-6 ng=8 m=1
XMnmos_reference nmos_reference_middle nmos_gate GND GND sg13_lv_nmos w=20e-6 l=2e-6 ng=8 m=1
XMnmos_feed_cascode pmos_cascode_gate IBIAS nmos_feed_middle GND sg13_lv_nmos w=25e-6 l=2e-6 ng=10 m=1
XMnmos_feed nmos_feed_middle nmos_gate GND GND sg13_lv_nmos w=25e-6 l=2e-6 ng=10 m=1
XMnmos_pull_cascode VB IBIAS nmos_pull_middle GND sg13_lv_nmos w=100e-6 l=2e-6 ng=40 m=1
XMnmos_pull nmos_pull_middle nmos_gate GND GND sg13_lv_nmos w=100e-6 l=2e-6 ng=40 m=1
* pmos mirror to the replica
XMpmos_reference pmos_reference_middle pmos_gate VCC VCC sg13_lv_pmos w=10e-6 l=1e-6 ng=4 m=1
XMpmos_reference_cascode pmos_gate pmos_cascode_gate pmos_reference_middle VCC sg13_lv_pmos w=10e-6 l=1e-6 ng=4 m=1
XRpmos_cascode pmos_gate pmos_cascode_gate GND rppd w=1e-6 l=9.07e-6 m=1 b=0
XMpmos_output pmos_output_middle pmos_gate VCC VCC sg13_lv_pmos w=35e-6 l=1e-6 ng=14 m=1
XMpmos_output_cascode follower_base pmos_cascode_gate pmos_output_middle VCC sg13_lv_pmos w=35e-6 l=1e-6 ng=14 m=1
XMpmos_vcas_feed vcas_follower_base pmos_gate VCC VCC sg13_lv_pmos w=10e-6 l=1e-6 ng=4 m=1
* replica and follower
XQreplica_cascode follower_base VCAS replica_collector GND npn13G2 Nx=1
XQreplica replica_collector VB replica_emitter GND npn13G2 Nx=1
XRreplica replica_emitter GND GND rppd w=5.985e-6 l=0.6e-6 m=1 b=0
XQfollower_feed VCC VCC follower_collector GND npn13G2 Nx=1
XQfollower follower_collector follower_input VB GND npn13G2 Nx=1
* VCAS stack
XQvcas_upper vcas_follower_base vcas_follower_base vcas_middle GND npn13G2 Nx=1
XQvcas_lower vcas_middle vcas_middle vcas_bottom GND npn13G2 Nx=1
XRvcas vcas_bottom GND GND rppd w=1e-6 l=19e-6 m=1 b=0
XQvcas_follower VCC vcas_follower_base VCAS GND npn13G2 Nx=1
XRvcas_pull VCAS GND GND rppd w=1e-6 l=54.22e-6 m=1 b=0
* compensation and bypass
XCfollower_base_1 follower_base GND cap_cmim w=58e-6 l=58e-6 m=1
XCfollower_base_2 follower_base GND cap_cmim w=58e-6 l=58e-6 m=1
XCvb_1 VB GND cap_cmim w=58e-6 l=58e-6 m=1
XCvb_2 VB GND cap_cmim w=58e-6 l=58e-6 m=1
XCvcas_1 VCAS GND cap_cmim w=58e-6 l=58e-6 m=1
.ends

* driver with the broken bias cell
.subckt driver_loop VCC GND INP INN OUTP OUTN IBIAS follower_base follower_input
* core and bias
xcore VCC GND INP INN VCAS OUTP OUTN driver_core
xbias VCC GND IBIAS VB VCAS follower_base follower_input driver_bias_loop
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
let pull_down_ma = @n.xdut.xbias.xmnmos_pull.nsg13_lv_nmos[ids] * 1000
echo "vb_v = $&vb_v"
echo "replica_ma = $&replica_ma"
echo "follower_ma = $&follower_ma"
echo "pull_down_ma = $&pull_down_ma"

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
