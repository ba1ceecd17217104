degenerated npn13G2 half, two-tone

* parameters and the HBT corner section, written by the runner
.include params.spice

* timing
* The step is 1/128 of a period of f1, and the transient keeps its internal
* step at or under it. linearize interpolates linearly between the internal
* points, which read a clean tone 0.008 dB low at 1/64 of a period and
* 0.002 dB low at 1/128.
* The deck settles for two beat periods because with selft = 1 the thermal
* node is slow. In runs of this deck at selft = 1, IMD3 moved 0.5 dB from a
* 5 ns settle to 50 ns, and under 0.001 dB from 50 ns to 200 ns.
.param beat = {1 / abs(f2 - f1)}
.param settle = {2 * beat}
.param step = {beat / (128 * floor(f1 * beat + 0.5))}

* targets for the control block
.csparam ic_target = {ic}
.csparam vce_target = {vce}
.csparam re_value = {re}
.csparam rs_value = {rs}
.csparam rl_value = {rl}

* bias and two tones behind rs
vbias bias 0 dc 0.9
vtone1 tone1 bias dc 0 sin(0 {amp} {f1})
vtone2 tone2 tone1 dc 0 sin(0 {amp} {f2})
rs tone2 b {rs}

* device under test
xq c b e 0 npn13G2 Nx={nx} selft={selft}
re e 0 {re}

* collector load and supply
rl vcc c {rl}
vcc vcc 0 dc 2

* settle, then one beat period
.tran {step} {settle + beat} {settle} {step}

.control
set numdgt = 12

* start from a typical VBE and the target drops
let vbb = 0.85 + ic_target * (re_value + rs_value / 100)
let vcc_dc = vce_target + ic_target * (re_value + rl_value)

* The search vectors are made before the first op. A vector made after an op
* belongs to that op's plot and is gone when the next op starts a new one.
let k = 0
let error_ln = 1
let error_last = 0
let vbb_last = 0
let slope = 0
let ic_now = 0
let vce_now = 0
let ve_now = 0
let vbb_op = 0

* secant search on ln(ic), at most 20 op runs
while k < 20
  alter vbias dc = vbb
  alter vcc dc = vcc_dc
  let vbb_op = vbb
  op
  let k = k + 1
  let ic_now = -i(vcc)
  let ve_now = v(e)
  let vce_now = v(c) - v(e)
  if ic_now < 1e-15
    let ic_now = 1e-15
  end
  let error_ln = ln(ic_now / ic_target)
  if abs(error_ln) < 1e-5 & abs(vce_now - vce_target) < 1e-5
    break
  end

  * step the base bias
  if k = 1
    let vbb_last = vbb
    let error_last = error_ln
    let vbb = vbb - 0.02 * error_ln / abs(error_ln)
  else
    let slope = (error_ln - error_last) / (vbb - vbb_last)
    let vbb_last = vbb
    let error_last = error_ln
    let vbb = vbb - error_ln / slope
  end

  * reset the supply for vce at this current
  let vcc_dc = vce_target + ve_now + ic_now * rl_value
end

* fail on a missed bias
if abs(error_ln) > ln(1.001)
  echo "error: bias search missed ic by more than 0.1 % after $&k op runs, ln(ic/target) = $&error_ln"
  quit 1
end
if abs(vce_now - vce_target) > 1e-3
  echo "error: bias search missed vce by more than 1 mV after $&k op runs, vce = $&vce_now"
  quit 1
end
echo "ic_a = $&ic_now"
echo "vbb_v = $&vbb_op"
echo "vce_v = $&vce_now"
echo "op_runs = $&k"

* junction voltages and capacitances of the device at the bias point
let vbei_now = @q.xq.qnpn13g2[vbe]
let vbci_now = @q.xq.qnpn13g2[vbc]
let cbe_now = @q.xq.qnpn13g2[cbe]
let cbc_now = @q.xq.qnpn13g2[cbc]
echo "vbei_v = $&vbei_now"
echo "vbci_v = $&vbci_now"
echo "cbe_f = $&cbe_now"
echo "cbc_f = $&cbc_now"

* two tones, one beat period on a uniform grid
run
linearize v(c)
wrdata collector.txt v(c)
.endc
.end
