driver dc operating point
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply and bias reference
* The reference current is pushed into IBIAS from ground, so that the
* VCC current is the block's alone.
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* floating 100 ohm load
rload outp outn 100

.control
* one thread a run
set num_threads = 1

op

* supply current and bias nodes
let idd_ma = -i(vcc) * 1000
let vb_v = v(xdut.vb)
let vcas_v = v(xdut.vcas)
echo "idd_ma = $&idd_ma"
echo "vb_v = $&vb_v"
echo "vcas_v = $&vcas_v"

* core current against the replica's, scaled by the emitter count
let core_ma = (@q.xdut.xcore.xq2_p.qnpn13g2[ic] + @q.xdut.xcore.xq2_n.qnpn13g2[ic]) * 1000
let replica_scaled_ma = @q.xdut.xbias.xqreplica_cascode.qnpn13g2[ic] * 32 * 1000
let tracking_pct = 100 * (core_ma / replica_scaled_ma - 1)
echo "core_ma = $&core_ma"
echo "replica_scaled_ma = $&replica_scaled_ma"
echo "tracking_pct = $&tracking_pct"

* terminal voltages of every npn13G2 and sg13_lv device
* pointbias::stress reads this file and picks the largest.
echo "devices 15 11" > operating_point.txt
let t1 = v(outp)
let t2 = v(xdut.vcas)
let t3 = v(xdut.xcore.cascode_p)
echo "npn xcore.XQ2_p $&t1 $&t2 $&t3" >> operating_point.txt
let t4 = v(xdut.xcore.cascode_p)
let t5 = v(inp)
let t6 = v(xdut.xcore.emitter_p1)
echo "npn xcore.XQ1_p1 $&t4 $&t5 $&t6" >> operating_point.txt
let t7 = v(xdut.xcore.cascode_p)
let t8 = v(inp)
let t9 = v(xdut.xcore.emitter_p2)
echo "npn xcore.XQ1_p2 $&t7 $&t8 $&t9" >> operating_point.txt
let t10 = v(outn)
let t11 = v(xdut.vcas)
let t12 = v(xdut.xcore.cascode_n)
echo "npn xcore.XQ2_n $&t10 $&t11 $&t12" >> operating_point.txt
let t13 = v(xdut.xcore.cascode_n)
let t14 = v(inn)
let t15 = v(xdut.xcore.emitter_n1)
echo "npn xcore.XQ1_n1 $&t13 $&t14 $&t15" >> operating_point.txt
let t16 = v(xdut.xcore.cascode_n)
let t17 = v(inn)
let t18 = v(xdut.xcore.emitter_n2)
echo "npn xcore.XQ1_n2 $&t16 $&t17 $&t18" >> operating_point.txt
let t19 = 0
let t20 = 0
let t21 = 0
echo "npn xcore.XQdummy_left $&t19 $&t20 $&t21" >> operating_point.txt
let t22 = 0
let t23 = 0
let t24 = 0
echo "npn xcore.XQdummy_right $&t22 $&t23 $&t24" >> operating_point.txt
let t25 = v(xdut.xbias.nmos_gate)
let t26 = v(ibias)
let t27 = v(xdut.xbias.nmos_reference_middle)
let t28 = 0
echo "lv xbias.XMnmos_reference_cascode $&t25 $&t26 $&t27 $&t28" >> operating_point.txt
let t29 = v(xdut.xbias.nmos_reference_middle)
let t30 = v(xdut.xbias.nmos_gate)
let t31 = 0
let t32 = 0
echo "lv xbias.XMnmos_reference $&t29 $&t30 $&t31 $&t32" >> operating_point.txt
let t33 = v(xdut.xbias.pmos_cascode_gate)
let t34 = v(ibias)
let t35 = v(xdut.xbias.nmos_feed_middle)
let t36 = 0
echo "lv xbias.XMnmos_feed_cascode $&t33 $&t34 $&t35 $&t36" >> operating_point.txt
let t37 = v(xdut.xbias.nmos_feed_middle)
let t38 = v(xdut.xbias.nmos_gate)
let t39 = 0
let t40 = 0
echo "lv xbias.XMnmos_feed $&t37 $&t38 $&t39 $&t40" >> operating_point.txt
let t41 = v(xdut.vb)
let t42 = v(ibias)
let t43 = v(xdut.xbias.nmos_pull_middle)
let t44 = 0
echo "lv xbias.XMnmos_pull_cascode $&t41 $&t42 $&t43 $&t44" >> operating_point.txt
let t45 = v(xdut.xbias.nmos_pull_middle)
let t46 = v(xdut.xbias.nmos_gate)
let t47 = 0
let t48 = 0
echo "lv xbias.XMnmos_pull $&t45 $&t46 $&t47 $&t48" >> operating_point.txt
let t49 = v(xdut.xbias.pmos_reference_middle)
let t50 = v(xdut.xbias.pmos_gate)
let t51 = v(vcc)
let t52 = v(vcc)
echo "lv xbias.XMpmos_reference $&t49 $&t50 $&t51 $&t52" >> operating_point.txt
let t53 = v(xdut.xbias.pmos_gate)
let t54 = v(xdut.xbias.pmos_cascode_gate)
let t55 = v(xdut.xbias.pmos_reference_middle)
let t56 = v(vcc)
echo "lv xbias.XMpmos_reference_cascode $&t53 $&t54 $&t55 $&t56" >> operating_point.txt
let t57 = v(xdut.xbias.pmos_output_middle)
let t58 = v(xdut.xbias.pmos_gate)
let t59 = v(vcc)
let t60 = v(vcc)
echo "lv xbias.XMpmos_output $&t57 $&t58 $&t59 $&t60" >> operating_point.txt
let t61 = v(xdut.follower_base)
let t62 = v(xdut.xbias.pmos_cascode_gate)
let t63 = v(xdut.xbias.pmos_output_middle)
let t64 = v(vcc)
echo "lv xbias.XMpmos_output_cascode $&t61 $&t62 $&t63 $&t64" >> operating_point.txt
let t65 = v(xdut.xbias.vcas_follower_base)
let t66 = v(xdut.xbias.pmos_gate)
let t67 = v(vcc)
let t68 = v(vcc)
echo "lv xbias.XMpmos_vcas_feed $&t65 $&t66 $&t67 $&t68" >> operating_point.txt
let t69 = v(xdut.follower_base)
let t70 = v(xdut.vcas)
let t71 = v(xdut.xbias.replica_collector)
echo "npn xbias.XQreplica_cascode $&t69 $&t70 $&t71" >> operating_point.txt
let t72 = v(xdut.xbias.replica_collector)
let t73 = v(xdut.vb)
let t74 = v(xdut.xbias.replica_emitter)
echo "npn xbias.XQreplica $&t72 $&t73 $&t74" >> operating_point.txt
let t75 = v(vcc)
let t76 = v(vcc)
let t77 = v(xdut.xbias.follower_collector)
echo "npn xbias.XQfollower_feed $&t75 $&t76 $&t77" >> operating_point.txt
let t78 = v(xdut.xbias.follower_collector)
let t79 = v(xdut.follower_base)
let t80 = v(xdut.vb)
echo "npn xbias.XQfollower $&t78 $&t79 $&t80" >> operating_point.txt
let t81 = v(xdut.xbias.vcas_follower_base)
let t82 = v(xdut.xbias.vcas_follower_base)
let t83 = v(xdut.xbias.vcas_middle)
echo "npn xbias.XQvcas_upper $&t81 $&t82 $&t83" >> operating_point.txt
let t84 = v(xdut.xbias.vcas_middle)
let t85 = v(xdut.xbias.vcas_middle)
let t86 = v(xdut.xbias.vcas_bottom)
echo "npn xbias.XQvcas_lower $&t84 $&t85 $&t86" >> operating_point.txt
let t87 = v(vcc)
let t88 = v(xdut.xbias.vcas_follower_base)
let t89 = v(xdut.vcas)
echo "npn xbias.XQvcas_follower $&t87 $&t88 $&t89" >> operating_point.txt
.endc

.end
