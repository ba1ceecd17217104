driver_core differential gain at 2.4 GHz

* netlist and target current, written by the runner
.include params.spice

* typical corner at 27 C, the kit's default self-heating
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 27

* targets for the control block
.csparam idd_target = {idd}

* supplies
vcc vcc 0 dc 2.5
vcas vcas 0 dc 1.40

* shunt match to the base bias
vb vb 0 dc 0.9
rshunt_p inp vb 50
rshunt_n inn vb 50

* floating 100 ohm source
* The 1 uF block keeps DC out of the source when the halves differ, as in
* the extraction. Its 66 uohm at 2.4 GHz is negligible against 100 ohm.
vsource source_p source_n dc 0 ac 1
rsource source_p inp 100
cblock source_n inn 1u

* floating 100 ohm load
rload outp outn 100

* device under test
xcore vcc 0 inp inn vcas outp outn driver_core

.control

* The search vectors are made before the first op. A vector made after an op
* belongs to that op's plot and is gone when the next op starts a new one.
let vb_now = 0.9
let vb_op = 0
let vb_last = 0
let k = 0
let steps = 30
let error_ln = 1
let error_last = 0
let slope = 0
let step = 0
let idd_now = 0

* secant search on ln(idd), at most 30 op runs
* Each step is held to 0.1 V and the bias to 0 to 2.5 V, so a target that
* the cell cannot carry ends at a rail and fails below.
while k < steps
  alter vb dc = vb_now
  let vb_op = vb_now
  op
  let k = k + 1
  let idd_now = -i(vcc)
  if idd_now < 1e-15
    let idd_now = 1e-15
  end
  let error_ln = ln(idd_now / idd_target)
  if abs(error_ln) < 1e-5
    break
  end

  * take the first step blind, then the secant
  if k = 1
    let step = -0.02 * error_ln / abs(error_ln)
  else
    let slope = (error_ln - error_last) / (vb_now - vb_last)
    if abs(slope) > 1e-6
      let step = -error_ln / slope
    else
      let step = -0.1 * error_ln / abs(error_ln)
    end
  end
  if abs(step) > 0.1
    let step = 0.1 * step / abs(step)
  end
  let vb_last = vb_now
  let error_last = error_ln
  let vb_now = vb_now + step
  if vb_now > 2.5
    let vb_now = 2.5
  end
  if vb_now < 0
    let vb_now = 0
  end
end

* fail on a missed current
if abs(error_ln) > ln(1.001)
  echo "error: bias search missed the VCC current by more than 0.1 % after $&k op runs, idd = $&idd_now A for $&idd_target A at vb = $&vb_op V"
  quit 1
end
let idd_ma = 1000 * idd_now
echo "idd_ma = $&idd_ma"
echo "vb_v = $&vb_op"
echo "op_runs = $&k"

* transducer gain, 20 log10 |2 vout / vs| for equal source and load
ac lin 1 2.4g 2.4g
let vout = v(outp) - v(outn)
let vs = v(source_p) - v(source_n)
let vin = v(inp) - v(inn)
let gain_db = db(2 * vout / vs)
let phase_deg = 180 / pi * ph(vout / vs)
let input_phase_deg = 180 / pi * ph(vout / vin)
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "input_phase_deg = $&input_phase_deg"
.endc
.end
