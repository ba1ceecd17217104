driver two-tone intermodulation
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply and bias reference
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* output power per tone, in dBm into the 100 ohm load
.param tone_dbm = -5
.csparam target_dbm = {tone_dbm}

* two unit tones
* They drive a controlled source whose gain the control block sets from
* the ac gain. An alter of the tones themselves would round their
* frequencies to six digits.
vtone1 tone1 0 dc 0 ac 1 sin(0 1 2.4g)
vtone2 tone2 tone1 dc 0 sin(0 1 2.44g)

* floating 100 ohm source and load
edrive source inn tone2 0 1
rsource source inp 100
rload outp outn 100

.control
* one thread a run
set num_threads = 1

* search vectors
* They are made before the first analysis. A vector made after one
* belongs to its plot and is not found once the next analysis runs.
let gain = 0
let amplitude = 0
let amplitude_v = 0
let drive_dbm = 0
let pout_dbm = 0
let missed_db = 0
let transients = 0

* small-signal gain at the lower tone
ac lin 1 2.4g 2.4g
let gain = abs(2 * (v(outp) - v(outn)) / (v(source) - v(inn)))
let gain_ac_db = 20 * log10(gain)
echo "gain_ac_db = $&gain_ac_db"

* drive for the target at the small-signal gain
* A tone of P watts in 100 ohm has a peak of sqrt(200 P) volts, and the
* source needs 2 / gain of it.
let amplitude = 2 * sqrt(0.2 * 10^(target_dbm / 10)) / gain

* one transient, and a second at a corrected drive
* The second runs only when the tones land more than 0.25 dB from the
* target. pointbias::spectrum refers IMD3 to the target.
set specwindow = none
while transients < 2
  alter edrive gain = $&amplitude

  * read the drive back, since the substitution passes six digits
  let amplitude_v = @edrive[gain]
  let drive_dbm = 10 * log10(amplitude_v^2 / 0.8)
  tran 3.0517578125p 74996.9482421875p 25000p 3.0517578125p
  let transients = transients + 1

  * split the grid into the settling beat and the final beat
  linearize v(outp) v(outn)
  set beats = $curplot
  let vout = v(outp) - v(outn)
  let settling_time = time[0,8191]
  let settling_vout = vout[0,8191]
  let final_time = time[8192,16383]
  let final_vout = vout[8192,16383]

  * spectrum of the settling beat
  setplot new
  let time = {$beats}.settling_time
  let vout = {$beats}.settling_vout
  setscale time
  fft vout
  let magnitude = abs(vout)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata twotone_settling.txt magnitude

  * waveform and spectrum of the final beat
  setplot new
  let time = {$beats}.final_time
  let vout = {$beats}.final_vout
  setscale time

  * Write the waveform with no header, as pointbias::dft reads it.
  set wr_singlescale
  unset wr_vecnames
  option numdgt=7
  wrdata twotone_wave.txt vout
  fft vout
  let magnitude = abs(vout)
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata twotone_spectrum.txt magnitude

  * tone power, the mean of both tones in dB
  let pout_dbm = 5 * log10(magnitude[60]^2 * magnitude[61]^2 / 0.04)
  let missed_db = target_dbm - pout_dbm
  if abs(missed_db) <= 0.25
    break
  end
  let amplitude = amplitude * 10^(missed_db / 20)
end

* drive and target
echo "drive_dbm = $&drive_dbm"
echo "transients = $&transients"
echo "target_dbm $&target_dbm" > twotone_target.txt
.endc

.end
