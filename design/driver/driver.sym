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
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout sim_pinnumber=2}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in sim_pinnumber=3}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in sim_pinnumber=4}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out sim_pinnumber=5}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out sim_pinnumber=6}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in sim_pinnumber=7}
T {@symname} -55 -90 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
T {INP} -55 -47 0 0 0.2 0.2 {}
T {INN} -55 -7 0 0 0.2 0.2 {}
T {IBIAS} -55 33 0 0 0.2 0.2 {}
T {OUTP} 55 -27 0 1 0.2 0.2 {}
T {OUTN} 55 13 0 1 0.2 0.2 {}
T {VCC} 5 -55 0 0 0.2 0.2 {}
T {GND} 5 35 0 0 0.2 0.2 {}
