driver start-up
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* supply ramp time in ns
.param ramp_ns = 100
.csparam ramp_end = {ramp_ns * 1e-9}

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply ramp and bias reference
* The operating point takes the dc value, and the transient the ramp from
* 0 V, with the reference current applied throughout.
vcc vcc 0 dc {vdd} pwl(0 0 {ramp_ns * 1e-9} {vdd})
ibias 0 ibias dc 100u

* floating 100 ohm source and load
rsource inp inn 100
rload outp outn 100

.control
* one thread a run
set num_threads = 1

* operating point at the full supply
* pointbias::startup reads this file with the waveforms.
op
let vb_op = v(xdut.vb)
let core_op = (@q.xdut.xcore.xq2_p.qnpn13g2[ic] + @q.xdut.xcore.xq2_n.qnpn13g2[ic])
echo "ramp_end $&ramp_end" > startup_point.txt
echo "vb $&vb_op" >> startup_point.txt
echo "core $&core_op" >> startup_point.txt
echo "npn 1 xcore.XQ2_p" >> startup_point.txt
echo "npn 2 xcore.XQ1_p1" >> startup_point.txt
echo "npn 3 xcore.XQ1_p2" >> startup_point.txt
echo "npn 4 xcore.XQ2_n" >> startup_point.txt
echo "npn 5 xcore.XQ1_n1" >> startup_point.txt
echo "npn 6 xcore.XQ1_n2" >> startup_point.txt
echo "npn 7 xcore.XQdummy_left" >> startup_point.txt
echo "npn 8 xcore.XQdummy_right" >> startup_point.txt
echo "npn 9 xbias.XQreplica_cascode" >> startup_point.txt
echo "npn 10 xbias.XQreplica" >> startup_point.txt
echo "npn 11 xbias.XQfollower_feed" >> startup_point.txt
echo "npn 12 xbias.XQfollower" >> startup_point.txt
echo "npn 13 xbias.XQvcas_upper" >> startup_point.txt
echo "npn 14 xbias.XQvcas_lower" >> startup_point.txt
echo "npn 15 xbias.XQvcas_follower" >> startup_point.txt

* ramp from zero
save all @q.xdut.xcore.xq2_p.qnpn13g2[ic] @q.xdut.xcore.xq2_n.qnpn13g2[ic]
let step = ramp_end / 50
if step > 1e-09
  let step = 1e-09
end
tran $&step 3u 0 $&step
let vcc = v(vcc)
let vb = v(xdut.vb)
let core = (@q.xdut.xcore.xq2_p.qnpn13g2[ic] + @q.xdut.xcore.xq2_n.qnpn13g2[ic])
let idd = -i(vcc)
let vce_1 = v(outp) - v(xdut.xcore.cascode_p)
let vce_2 = v(xdut.xcore.cascode_p) - v(xdut.xcore.emitter_p1)
let vce_3 = v(xdut.xcore.cascode_p) - v(xdut.xcore.emitter_p2)
let vce_4 = v(outn) - v(xdut.xcore.cascode_n)
let vce_5 = v(xdut.xcore.cascode_n) - v(xdut.xcore.emitter_n1)
let vce_6 = v(xdut.xcore.cascode_n) - v(xdut.xcore.emitter_n2)
let vce_7 = 0 * time
let vce_8 = 0 * time
let vce_9 = v(xdut.follower_base) - v(xdut.xbias.replica_collector)
let vce_10 = v(xdut.xbias.replica_collector) - v(xdut.xbias.replica_emitter)
let vce_11 = v(vcc) - v(xdut.xbias.follower_collector)
let vce_12 = v(xdut.xbias.follower_collector) - v(xdut.vb)
let vce_13 = v(xdut.xbias.vcas_follower_base) - v(xdut.xbias.vcas_middle)
let vce_14 = v(xdut.xbias.vcas_middle) - v(xdut.xbias.vcas_bottom)
let vce_15 = v(vcc) - v(xdut.vcas)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup_wave.txt vcc vb core idd vce_1 vce_2 vce_3 vce_4 vce_5 vce_6 vce_7 vce_8 vce_9 vce_10 vce_11 vce_12 vce_13 vce_14 vce_15
.endc

.end
