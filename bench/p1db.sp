driver output compression
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply and bias reference
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* one unit tone
* It drives a controlled source whose gain the control block sets from
* the ac gain. An alter of the tone itself would round its frequency to
* six digits.
vtone tone 0 dc 0 ac 1 sin(0 1 2.4g)

* floating 100 ohm source and load
edrive source inn tone 0 1
rsource source inp 100
rload outp outn 100

.control
* one thread a run
set num_threads = 1

* search vectors
* They are made before the first analysis. A vector made after one
* belongs to its plot and is not found once the next analysis runs.
* A level is the output power at the small-signal gain, in dBm.
let gain = 0
let amplitude = 0
let amplitude_v = 0
let drive_dbm = 0
let pout_dbm = 0
let reference_gain = 0
let compression = 0
let steps = 0
let coarse = 0
let phase = 0
let direction = 0
let level = -20
let low_level = -20
let low_compression = 0
let high_level = 0
let high_compression = 0
let bracketed = 0
let queued = 0
let next_level = 0
let chosen = 0
let fraction = 0
let estimate = 0
let done = 0

* small-signal gain
ac lin 1 2.4g 2.4g
let gain = abs(2 * (v(outp) - v(outn)) / (v(source) - v(inn)))
let gain_ac_db = 20 * log10(gain)
echo "gain_ac_db = $&gain_ac_db"

* name every npn13G2 for pointbias::compression
echo "npn 1 xcore.XQ2_p" > p1db_devices.txt
echo "npn 2 xcore.XQ1_p1" >> p1db_devices.txt
echo "npn 3 xcore.XQ1_p2" >> p1db_devices.txt
echo "npn 4 xcore.XQ2_n" >> p1db_devices.txt
echo "npn 5 xcore.XQ1_n1" >> p1db_devices.txt
echo "npn 6 xcore.XQ1_n2" >> p1db_devices.txt
echo "npn 7 xcore.XQdummy_left" >> p1db_devices.txt
echo "npn 8 xcore.XQdummy_right" >> p1db_devices.txt
echo "npn 9 xbias.XQreplica_cascode" >> p1db_devices.txt
echo "npn 10 xbias.XQreplica" >> p1db_devices.txt
echo "npn 11 xbias.XQfollower_feed" >> p1db_devices.txt
echo "npn 12 xbias.XQfollower" >> p1db_devices.txt
echo "npn 13 xbias.XQvcas_upper" >> p1db_devices.txt
echo "npn 14 xbias.XQvcas_lower" >> p1db_devices.txt
echo "npn 15 xbias.XQvcas_follower" >> p1db_devices.txt
echo "steps" > p1db_steps.txt

* one transient a step, from a reference step to the 1 dB point
* The reference step sits 20 dB under the coarse start and sets the
* gain against which each step's compression is taken. Coarse steps of
* 3 dB run until the compression crosses 1 dB, and pairs of fine steps
* then close in on it from the estimate.
while steps < 24
  let amplitude = 2 * sqrt(0.2 * 10^(level / 10)) / gain
  alter edrive gain = $&amplitude

  * read the drive back, since the substitution passes six digits
  let amplitude_v = @edrive[gain]
  let drive_dbm = 10 * log10(amplitude_v^2 / 0.8)
  tran 6.51041666667p 39993.4895833p 20000p 6.51041666667p
  let steps = steps + 1
  linearize

  * fundamental of each window by correlation over whole periods
  let vout = v(outp) - v(outn)
  let in_phase = vout * cos(2 * pi * 2.4g * time)
  let quadrature = vout * sin(2 * pi * 2.4g * time)
  let settling_amplitude = 2 * sqrt(mean(in_phase[0,1535])^2 + mean(quadrature[0,1535])^2)
  let final_amplitude = 2 * sqrt(mean(in_phase[1536,3071])^2 + mean(quadrature[1536,3071])^2)
  let settling_pout_dbm = 10 * log10(settling_amplitude^2 / 0.2)
  let pout_dbm = 10 * log10(final_amplitude^2 / 0.2)

  * average VCC current of each window
  let idd = -i(vcc)
  let settling_idd_ma = 1000 * mean(idd[0,1535])
  let idd_ma = 1000 * mean(idd[1536,3071])

  * peak collector-emitter voltage of every npn13G2 over the final window
  let vce = v(outp) - v(xdut.xcore.cascode_p)
  let vce_1 = vecmax(vce[1536,3071])
  let vce = v(xdut.xcore.cascode_p) - v(xdut.xcore.emitter_p1)
  let vce_2 = vecmax(vce[1536,3071])
  let vce = v(xdut.xcore.cascode_p) - v(xdut.xcore.emitter_p2)
  let vce_3 = vecmax(vce[1536,3071])
  let vce = v(outn) - v(xdut.xcore.cascode_n)
  let vce_4 = vecmax(vce[1536,3071])
  let vce = v(xdut.xcore.cascode_n) - v(xdut.xcore.emitter_n1)
  let vce_5 = vecmax(vce[1536,3071])
  let vce = v(xdut.xcore.cascode_n) - v(xdut.xcore.emitter_n2)
  let vce_6 = vecmax(vce[1536,3071])
  let vce = 0 * time
  let vce_7 = vecmax(vce[1536,3071])
  let vce = 0 * time
  let vce_8 = vecmax(vce[1536,3071])
  let vce = v(xdut.follower_base) - v(xdut.xbias.replica_collector)
  let vce_9 = vecmax(vce[1536,3071])
  let vce = v(xdut.xbias.replica_collector) - v(xdut.xbias.replica_emitter)
  let vce_10 = vecmax(vce[1536,3071])
  let vce = v(vcc) - v(xdut.xbias.follower_collector)
  let vce_11 = vecmax(vce[1536,3071])
  let vce = v(xdut.xbias.follower_collector) - v(xdut.vb)
  let vce_12 = vecmax(vce[1536,3071])
  let vce = v(xdut.xbias.vcas_follower_base) - v(xdut.xbias.vcas_middle)
  let vce_13 = vecmax(vce[1536,3071])
  let vce = v(xdut.xbias.vcas_middle) - v(xdut.xbias.vcas_bottom)
  let vce_14 = vecmax(vce[1536,3071])
  let vce = v(vcc) - v(xdut.vcas)
  let vce_15 = vecmax(vce[1536,3071])
  echo "step $&steps level $&level drive_dbm $&drive_dbm pout_dbm $&pout_dbm settling_pout_dbm $&settling_pout_dbm idd_ma $&idd_ma settling_idd_ma $&settling_idd_ma vce_1 $&vce_1 vce_2 $&vce_2 vce_3 $&vce_3 vce_4 $&vce_4 vce_5 $&vce_5 vce_6 $&vce_6 vce_7 $&vce_7 vce_8 $&vce_8 vce_9 $&vce_9 vce_10 $&vce_10 vce_11 $&vce_11 vce_12 $&vce_12 vce_13 $&vce_13 vce_14 $&vce_14 vce_15 $&vce_15" >> p1db_steps.txt

  * compression against the reference step
  if steps = 1
    let reference_gain = pout_dbm - drive_dbm
  end
  let compression = reference_gain - (pout_dbm - drive_dbm)

  * narrow the bracket around 1 dB
  if compression >= 1
    if bracketed = 0 | level < high_level
      let high_level = level
      let high_compression = compression
      let bracketed = 1
    end
  else
    if level > low_level
      let low_level = level
      let low_compression = compression
    end
  end

  * go from the reference to the coarse start
  let chosen = 0
  if phase = 0
    let phase = 1
    let level = 0
    let chosen = 1
  end

  * take coarse steps up, or down when the start is already compressed
  if phase = 1 & chosen = 0
    let coarse = coarse + 1
    if coarse = 1
      let direction = 1
      if compression >= 1
        let direction = -1
      end
    end
    if (direction > 0 & compression >= 1) | (direction < 0 & compression < 1)
      let phase = 2
    else
      let level = level + 3 * direction
      let chosen = 1
      if coarse >= 8 | level <= -20
        echo "error: no 1 dB of compression between the coarse steps, $&compression dB at $&drive_dbm dBm of drive after $&steps steps"
        quit 1
      end
    end
  end

  * stop once the bracket is one fine step wide
  if phase = 2 & chosen = 0
    if high_level - low_level <= 0.099
      let done = 1
      break
    end

    * take the second step of a pair that still lies inside
    if queued = 1
      let queued = 0
      if next_level > low_level + 0.001 & next_level < high_level - 0.001
        let level = next_level
        let chosen = 1
      end
    end

    * estimate the crossing and place a pair around it
    * Compression at third order grows as the drive power, so its log is
    * near linear in dB of drive and a linear estimate falls short.
    if chosen = 0
      let fraction = (1 - low_compression) / (high_compression - low_compression)
      if low_compression > 0
        let fraction = ln(1 / low_compression) / ln(high_compression / low_compression)
      end
      let estimate = low_level + fraction * (high_level - low_level)
      let level = estimate - 0.045
      let next_level = estimate + 0.045
      let queued = 1

      * go straight to the upper step when the lower falls outside
      if level <= low_level + 0.001
        let level = next_level
        let queued = 0
      end
    end
  end
end

* fail a search that ran out of steps
if done = 0
  echo "error: 1 dB of compression still lies between the levels $&low_level and $&high_level dBm after $&steps steps"
  quit 1
end
echo "steps = $&steps"
.endc

.end
