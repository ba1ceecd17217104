v {xschem version=3.4.7 file_version=1.2
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 4 -60 -80 60 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=GND dir=inout sim_pinnumber=2}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in sim_pinnumber=3}
B 5 77.5 -62.5 82.5 -57.5 {name=VB dir=out sim_pinnumber=4}
B 5 77.5 -22.5 82.5 -17.5 {name=VCAS dir=out sim_pinnumber=5}
B 5 77.5 17.5 82.5 22.5 {name=FB dir=out sim_pinnumber=6}
B 5 77.5 57.5 82.5 62.5 {name=FOLLOW dir=in sim_pinnumber=7}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} 65 -95 0 0 0.25 0.25 {}
T {IBIAS} -55 -7 0 0 0.2 0.2 {}
T {VB} 55 -67 0 1 0.2 0.2 {}
T {VCAS} 55 -27 0 1 0.2 0.2 {}
T {FB} 55 13 0 1 0.2 0.2 {}
T {FOLLOW} 55 53 0 1 0.2 0.2 {}
T {VCC} 5 -75 0 0 0.2 0.2 {}
T {GND} 5 55 0 0 0.2 0.2 {}
