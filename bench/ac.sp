driver small-signal S-parameters
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.

* device under test
xdut vcc 0 inp inn outp outn ibias driver

* supply and bias reference
vcc vcc 0 {vdd}
ibias 0 ibias dc 100u

* two floating 100 ohm ports
* Each port lies between the pins of a pair, as an ideal balun would, so
* it drives and reads the differential mode alone. The cm bench holds the
* common mode.
vport1 inp inn dc 0 ac 1 portnum 1 z0 100
vport2 outp outn dc 0 ac 1 portnum 2 z0 100

.control
* one thread a run
set num_threads = 1

* S-parameters from 0.1 to 20 GHz
* A decade sweep to 20g stops at 19.95 GHz, so this one runs on to
* 20.9 GHz. pointbias::ac takes the least mu from 0.1 to 20 GHz over this
* sweep and the next.
sp dec 100 100meg 21g
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ac_wide.txt S_1_1 S_1_2 S_2_1 S_2_2
let wide_points = length(frequency)
echo "wide_points = $&wide_points"

* S-parameters over the input band in 10 MHz steps
* The step puts a point on 2.4 GHz exactly.
sp lin 151 1.5g 3g
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ac_band.txt S_1_1 S_1_2 S_2_1 S_2_2
let band_points = length(frequency)
echo "band_points = $&band_points"
.endc

.end
