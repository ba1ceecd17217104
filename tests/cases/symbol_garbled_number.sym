v {xschem version=3.4.7 file_version=1.2
* a pin number that is no number
}
K {type=subcircuit
format="@name @pinlist @symname"
}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out sim_pinnumber=three}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in sim_pinnumber=2}
B 5 -2.5 -42.5 2.5 -37.5 {name=VCC dir=inout sim_pinnumber=1}
