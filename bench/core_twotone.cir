driver_core two-tone, whole core

* netlist, corner, temperature, targets, timing and saved vectors
* pointbias::confirm writes params.spice beside this deck for each run.
.include params.spice

* targets for the control block
.csparam idd_target = {idd}
.csparam f1_value = {f1}
.csparam pout_dbm = {pout}
.csparam correction_db = {correction}

* supplies
vcc vcc 0 dc 2.5
vcas vcas 0 dc {vcas_v}

* shunt match to the base bias, the kit's rppd
vb vb 0 dc 0.7
xshunt_p inp vb 0 rppd w={shunt_w} l={shunt_l}
xshunt_n inn vb 0 rppd w={shunt_w} l={shunt_l}

* floating 100 ohm source, two tones
* Two unit tones drive a controlled source whose gain the control block sets
* from the ac gain. An alter of the tones themselves would round their
* frequencies to six digits. The 1 uF block keeps DC out of the source when
* the halves differ, as in core_gain.cir.
vtone1 tone1 0 dc 0 ac 1 sin(0 1 {f1})
vtone2 tone2 tone1 dc 0 sin(0 1 {f2})
edrive source_p source_n tone2 0 1
rsource source_p inp 100
cblock source_n inn 1u

* floating 100 ohm load
rload outp outn 100

* device under test
xcore vcc 0 inp inn vcas outp outn driver_core

* settle, then one beat period on a uniform grid
.tran {step} {stop} {start} {step}

.control
* Set one thread here. ngspice starts 2 OpenMP threads by default and does
* not read OMP_NUM_THREADS.
set num_threads = 1
set numdgt = 12
option numdgt = 12

* The search starts low, where every corner converges. A start of 0.9 V
* drives a fast_hot core so hard that its first op fails and logs an error.
* The search vectors are made before the first op. A vector made after an op
* belongs to that op's plot and is gone when the next op starts a new one.
let vb_now = 0.7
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
let vb_v = vb_op
let op_runs = k
print idd_ma
print vb_v
print op_runs

* transducer gain at f1, 20 log10 |2 vout / vs|
ac lin 1 $&f1_value $&f1_value
let gain = abs(2 * (v(outp) - v(outn)) / (v(source_p) - v(source_n)))
let gain_ac_db = 20 * log10(gain)
print gain_ac_db

* drive for pout per tone in the 100 ohm load
* A tone of P watts in 100 ohm has a peak of sqrt(200 P) volts, and the
* source needs 2 / gain of it.
let amplitude = 2 * sqrt(0.2 * 10^((pout_dbm + correction_db) / 10)) / gain
alter edrive gain = $&amplitude

* available power per tone, from the gain the source holds
* The substitution $& passes six digits, so the drive is read back.
let amplitude_v = @edrive[gain]
let drive_dbm = 10 * log10(amplitude_v^2 / 0.8)
print amplitude_v
print drive_dbm

* two tones
run
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata wave.txt vout
.endc
.end
