# pointbias

pointbias is a Tcl tool that sizes bipolar RF gain stages on IHP SG13G2 and builds them into signed-off blocks. Its first block is a differential cascode transmit driver for 2.4 GHz that runs from 2.5 V. The driver's core cell, driver_core, holds the npn13G2 input pair with its dummies, the cascode devices, the rppd degeneration and load resistors, and the substrate ring. This first release carries driver_core through schematic, layout and sign-off. The input match, the bias replica and the sizing tool follow.

## The driver core

driver_core is the core of the 2.4 GHz driver. Each half is a cascode. Two npn13G2 input devices with 8 emitters each carry the signal current through an npn13G2 cascode with 10 emitters into an rppd load on VCC. The input devices' emitters go to ground through an rppd degeneration of four segments in parallel. The two halves form a pseudo-differential pair with no tail, so you bias the bases at INP and INN and the cascode bases at VCAS from outside the cell.

| port | direction | description |
|---|---|---|
| VCC | supply | 2.5 V |
| GND | supply | ground and substrate |
| INP, INN | input | bases of the input devices |
| VCAS | input | bases of both cascodes |
| OUTP, OUTN | output | cascode collectors, each with its load to VCC |

| device | per half | size |
|---|---|---|
| input npn13G2 | 2 | Nx = 8 |
| cascode npn13G2 | 1 | Nx = 10 |
| degeneration rppd | 4 in parallel | w = 16.5 um, l = 0.5 um, about 3.03 ohm together |
| load rppd | 1 | w = 16.5 um, l = 6.1 um, about 100 ohm |
| dummy npn13G2 | one at each end of the input row | Nx = 8, every terminal on GND |

The resistances are the kit model's at the typical corner, from tests/resistors.test.

The layout places the four input devices as a common-centroid row, P N N P, at a 21 um pitch with a dummy at each end. Each input device has its own pair of degeneration segments under it, so the segments interleave in the same order. The emitters of each half are tied into one node, the P half on Metal3 across the row. Two Metal2 buses join the input collectors to the cascodes above them, and the loads sit over the cascodes. A continuous p+ substrate ring on GND surrounds the cell. Every port is labelled on metal in the top cell. VCC and GND are on Metal2, INP, INN and VCAS on Metal3, and OUTP and OUTN on Metal1.

## Quick start

On a fresh machine with the tools below, run these two commands from the repository root.

```
make
make test
```

`make` builds every netlist and layout from source into build/. `make test` runs the tests, and CI calls it too.

## Tools you need

| tool | used for |
|---|---|
| ngspice | simulation of the testbenches |
| xschem | netlisting the schematics |
| Magic | placing, routing and labelling the layout, and extraction |
| KLayout | drawing the kit's PCells, and the kit's DRC and LVS decks |
| netgen | LVS |
| tclsh with tcllib | the pointbias package and its tests |
| `signoff` | the project's sign-off command, which judges what the build made |

The builds expect the IHP SG13G2 PDK in $PDK_ROOT/ihp-sg13g2 (PDK_ROOT=/opt/pdk) and PDK=ihp-sg13g2 in the environment. If your shell sets PDK to another kit, set it to ihp-sg13g2 before you run make.

You sign off the driver with this command.

```
signoff run signoff/driver.toml
```

A run takes minutes, so start it in the background. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed on signoff/pending, and the run still prints those items. Reports and logs go to build/signoff/driver/.

## Continuous integration

.ci/run installs the Debian packages it needs when they are missing (make, tcl and tcllib) and checks for the other tools. It then runs `make` and `make test`, prints signoff/pending and runs `signoff run signoff/driver.toml`, whose exit status decides the run. It prints the time of each step and the total.

## Repository layout

| path | contents |
|---|---|
| design/ | the xschem schematics and symbols, and design/xschemrc |
| doc/ | the project's design review table |
| layout/ | the KLayout device script, the Magic assembly scripts and the width table |
| lib/pointbias/ | the Tcl package |
| signoff/ | driver.toml, the locked limits driver.limits.toml, and pending |
| tests/ | tcltest files, with their inputs in tests/cases/ and the fault patches in tests/faults/ |
| .ci/run | the CI script |
| build/ | everything that make and signoff write, never committed |

## The width table

layout/widths.csv holds one row for each current path of the layout. A row gives the path's name, its layer, the largest average current it carries in mA, and either the drawn width in um (metal1 to metal5, rppd) or the number of contacts or vias in parallel (cont, via1 to via4). The current is the largest average at the P1dB drive over the corners. These currents are the plan's estimates, 14 mA a half and 30 mA for the supplies, because no bench of the project has measured them yet. The layout script takes its widths from this table, and it stops with an error when a drawn width, or the least number of cuts that a via area holds, falls under the table's.

The package pointbias::density holds every row to the current densities of the SG13G2 Process Specification (section 2.15 and the rppd table of section 2.8). A row that is narrower than the layer's minimum width, or that carries more than its width or cut count allows, fails. So does an unreadable row. You check the table with this command, which prints one line for each row and exits 1 on any failure.

```
tclsh lib/pointbias/density.tcl layout/widths.csv
```

tests/density.test holds the committed table to these limits, and checks a row at each limit and just past it with the inputs in tests/cases/. The layout script reads the table through the same package and refuses a table that breaks a limit. tests/layout.test checks the script's width and cut checks, and holds its least cut count of one via area to the cuts that Magic drew there.

## The substrate ring rule

The kit's DRC deck does not see a missing substrate ring, so the project holds the layout to its own rule. The ring must be one closed loop of p+ Activ outside NWell, with Metal1 over its contacts and no stretch longer than 6 um without a contact (LU.d1 of the SG13G2 Layout Rules). Every npn13G2 must lie inside it. You run the rule with this command.

```
make check-ring
```

tests/ring.test runs it on the built layout and on small layouts that tests/cases/ring_cases.py writes, each with one fault.

## Faults

signoff plants each fault of the specification in a copy of the project and requires a check to fail. The fault patches are in tests/faults/, and each says in its first lines that it is a deliberate test bug.

| fault | patch | caught by |
|---|---|---|
| substrate ring removed | tests/faults/ring_removed.patch | lvs, and `make check-ring` |

The other faults of the specification stand on signoff/pending until the parts they test are built.
