# Mismatch Monte Carlo

This page is generated. `tclsh lib/pointbias/mc.tcl report --limits signoff/driver.limits.toml --output doc/mc.md --histograms build/mc --run 'make mc at commit b80ee63' build/signoff/driver.sim.ac/spec/values.csv build/signoff/driver.sim.twotone/spec/values.csv` wrote it. To change it, change lib/pointbias/mc.tcl or the specification and run `make mc` again, rather than edit the page.

Each row of `signoff/driver.limits.toml` with samples must hold in every mismatch sample at its corner. This page gives the spread of each such row over many samples, so that you see how far the rows stand from their limits. Each sample is one simulation of the whole block with its own device mismatch, and sample K runs with seed K. The values come from make mc at commit b80ee63.

## Results

The 3-sigma point lies 3 sigma from the mean toward the limit, and its margin is positive when it meets the limit. Sigma is the sample standard deviation, over N - 1.

| row | figure | limit | corner | samples | mean | sigma | least | greatest | 3-sigma point | margin | samples past the limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain | `ac.gain_db` | at least 10 dB | typical, schematic | 300 | 12.623 dB | 0.397 dB | 11.416 dB at sample 152 | 13.532 dB at sample 265 | 11.433 dB, mean less 3 sigma | 1.433 dB | none |
| imd3 | `twotone.imd3_dbc` | at most -36 dBc | typical, schematic | 300 | -41.891 dBc | 0.786 dB | -43.982 dBc at sample 222 | -40.200 dBc at sample 152 | -39.533 dBc, mean plus 3 sigma | 3.533 dB | none |

## Samples past the limit

No sample misses its limit.

## Histograms

Each row's histogram is drawn into the file below, with its limit as a red dashed line and its 3-sigma point as a grey one.

| row | histogram |
| --- | --- |
| gain | `build/mc/gain.svg` |
| imd3 | `build/mc/imd3.svg` |

## Seeds and commands

The values come from these files, and the commands wrote them.

| row | seeds | values file | command |
| --- | --- | --- | --- |
| gain | 1 to 300 | `build/signoff/driver.sim.ac/spec/values.csv` | `signoff sim signoff/driver.toml ac --samples 300` |
| imd3 | 1 to 300 | `build/signoff/driver.sim.twotone/spec/values.csv` | `signoff sim signoff/driver.toml twotone --samples 300` |
