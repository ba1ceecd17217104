v {xschem version=3.4.7 file_version=1.2
* pins with no numbers, netlisted in drawing order
}
K {type=subcircuit
format="@name @pinlist @symname"
}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VCC dir=inout}
