npn13G2 with emitter resistance, bias sweep for the I0 null

* parameters and the HBT corner section, written by the runner
.include params.spice

* tolerances
* The null comes from a third difference of the collector current, so the
* solution must hold far more digits than the defaults give. In runs of this
* deck at selft = 1, reltol = 1e-4 put false sign changes above 1 mA, while
* 1e-6 and 1e-7 agreed on the null to 0.001 %.
.options reltol=1e-7 abstol=1e-16 vntol=1e-10
.temp {temp}

* base drive
vb b 0 dc 0.8

* collector held at vce above the emitter terminal
* The controlled source returns the collector current to ground, so the
* emitter resistor carries the whole emitter current. A plain source from
* collector to emitter would carry the collector current back round the
* resistor.
vce hold 0 dc {vce}
ehold c hold e 0 1

* device under test
xq c b e 0 npn13G2 Nx={nx} selft={selft}
re e 0 {re}

* base sweep
.dc vb {start} {stop} {step}

.control
set numdgt = 15
run
let ic = -i(vce)
let points = length(ic)
let ic_first = ic[0]
let ic_last = ic[length(ic) - 1]
echo "points = $&points"
echo "ic_first_a = $&ic_first"
echo "ic_last_a = $&ic_last"
wrdata sweep.txt ic
.endc
.end
