driver noise figure
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply and bias reference
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* floating 100 ohm source and load, both noiseless
* pointbias::noise adds the source's noise at 290 K itself, so the
* figure does not follow the corner's temperature. The load's noise is
* no part of the block's.
vsource source inn dc 0 ac 1
rsource source inp 100 noisy=0
rload outp outn 100 noisy=0

.control
* one thread a run
set num_threads = 1

* input-referred noise at 2.4 GHz
noise v(outp,outn) vsource lin 1 2.4g 2.4g
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
let noise_points = length(frequency)
echo "noise_points = $&noise_points"
.endc

.end
