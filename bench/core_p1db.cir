driver_core single tone, one drive step, whole core

* netlist, corner, temperature, target, level, timing and saved vectors
* pointbias::confirm writes params.spice beside this deck for each step.
.include params.spice

* targets for the control block
.csparam idd_target = {idd}
.csparam frequency = {freq}
.csparam level_dbm = {level}

* supplies
vcc vcc 0 dc 2.5
vcas vcas 0 dc {vcas_v}

* shunt match to the base bias, the kit's rppd
vb vb 0 dc 0.7
xshunt_p inp vb 0 rppd w={shunt_w} l={shunt_l}
xshunt_n inn vb 0 rppd w={shunt_w} l={shunt_l}

* floating 100 ohm source, one tone
* A unit tone drives a controlled source whose gain the control block sets
* from the ac gain. An alter of the tone itself would round its frequency
* to six digits. The 1 uF block keeps DC out of the source when the halves
* differ, as in core_gain.cir.
vtone tone 0 dc 0 ac 1 sin(0 1 {freq})
edrive source_p source_n tone 0 1
rsource source_p inp 100
cblock source_n inn 1u

* floating 100 ohm load
rload outp outn 100

* device under test
xcore vcc 0 inp inn vcas outp outn driver_core

* settle, then two windows on a uniform grid
.tran {step} {stop} {start} {step}

.control
* Set one thread here. ngspice starts 2 OpenMP threads by default and does
* not read OMP_NUM_THREADS.
set num_threads = 1
set numdgt = 12
option numdgt = 12
set wr_singlescale
set wr_vecnames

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

* base currents at rest, drawn from VB and VCAS
let ivb_ma = -1000 * i(vb)
let ivcas_ma = -1000 * i(vcas)
print ivb_ma
print ivcas_ma

* rest point, every saved node
wrdata rest.txt all

* transducer gain at the tone, 20 log10 |2 vout / vs|
ac lin 1 $&frequency $&frequency
let gain = abs(2 * (v(outp) - v(outn)) / (v(source_p) - v(source_n)))
let gain_ac_db = 20 * log10(gain)
print gain_ac_db

* drive for the level, the output power at the ac gain
* A tone of P watts in 100 ohm has a peak of sqrt(200 P) volts, and the
* source needs 2 / gain of it.
let amplitude = 2 * sqrt(0.2 * 10^(level_dbm / 10)) / gain
alter edrive gain = $&amplitude

* available power, from the gain the source holds
* The substitution $& passes six digits, so the drive is read back.
let amplitude_v = @edrive[gain]
let drive_dbm = 10 * log10(amplitude_v^2 / 0.8)
print amplitude_v
print drive_dbm

* one tone
run
linearize
wrdata wave.txt all
.endc
.end
