v {xschem version=3.4.7 file_version=1.2
* written by pointbias emit from design/driver/sizing.tcl
* Edit the sizing file and run bin/pointbias emit design/driver/sizing.tcl again, not this file.
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VCAS}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=OUTN}
T {P half} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=Rload_p
w=16.5e-6
l=7.48e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 510 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 570 3 0 {name=l2 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 400 540 0 0 {name=Q2_p
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 420 510 1 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 540 0 0 {name=l4 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 570 3 0 {name=l5 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 420 540 2 0 {name=l6 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 540 0 0 {name=Q1_p1
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 720 510 1 0 {name=l7 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 680 540 0 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 570 3 0 {name=l9 sig_type=std_logic lab=emitter_p1}
C {devices/lab_pin.sym} 720 540 2 0 {name=l10 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 540 0 0 {name=Q1_p2
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 1020 510 1 0 {name=l11 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 980 540 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1020 570 3 0 {name=l13 sig_type=std_logic lab=emitter_p2}
C {devices/lab_pin.sym} 1020 540 2 0 {name=l14 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1300 540 0 0 {name=Rdegeneration_p1a
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 510 1 0 {name=l15 sig_type=std_logic lab=emitter_p1}
C {devices/lab_pin.sym} 1300 570 3 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1600 540 0 0 {name=Rdegeneration_p1b
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 510 1 0 {name=l17 sig_type=std_logic lab=emitter_p1}
C {devices/lab_pin.sym} 1600 570 3 0 {name=l18 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1900 540 0 0 {name=Rdegeneration_p2a
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 510 1 0 {name=l19 sig_type=std_logic lab=emitter_p2}
C {devices/lab_pin.sym} 1900 570 3 0 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 2200 540 0 0 {name=Rdegeneration_p2b
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 510 1 0 {name=l21 sig_type=std_logic lab=emitter_p2}
C {devices/lab_pin.sym} 2200 570 3 0 {name=l22 sig_type=std_logic lab=GND}
T {N half} 0 710 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=Rload_n
w=16.5e-6
l=7.48e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 770 1 0 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 830 3 0 {name=l24 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=Q2_n
model=npn13G2
spiceprefix=X
Nx=10
}
C {devices/lab_pin.sym} 420 770 1 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 800 0 0 {name=l26 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 830 3 0 {name=l27 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 420 800 2 0 {name=l28 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 800 0 0 {name=Q1_n1
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 720 770 1 0 {name=l29 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 680 800 0 0 {name=l30 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 830 3 0 {name=l31 sig_type=std_logic lab=emitter_n1}
C {devices/lab_pin.sym} 720 800 2 0 {name=l32 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=Q1_n2
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 1020 770 1 0 {name=l33 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 980 800 0 0 {name=l34 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1020 830 3 0 {name=l35 sig_type=std_logic lab=emitter_n2}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l36 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=Rdegeneration_n1a
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 770 1 0 {name=l37 sig_type=std_logic lab=emitter_n1}
C {devices/lab_pin.sym} 1300 830 3 0 {name=l38 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Rdegeneration_n1b
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 770 1 0 {name=l39 sig_type=std_logic lab=emitter_n1}
C {devices/lab_pin.sym} 1600 830 3 0 {name=l40 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1900 800 0 0 {name=Rdegeneration_n2a
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 770 1 0 {name=l41 sig_type=std_logic lab=emitter_n2}
C {devices/lab_pin.sym} 1900 830 3 0 {name=l42 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=Rdegeneration_n2b
w=22.72e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2200 770 1 0 {name=l43 sig_type=std_logic lab=emitter_n2}
C {devices/lab_pin.sym} 2200 830 3 0 {name=l44 sig_type=std_logic lab=GND}
T {input row end dummies} 0 970 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 1060 0 0 {name=Qdummy_left
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 120 1030 1 0 {name=l45 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l46 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 120 1090 3 0 {name=l47 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 120 1060 2 0 {name=l48 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 1060 0 0 {name=Qdummy_right
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 420 1030 1 0 {name=l49 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 380 1060 0 0 {name=l50 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 1090 3 0 {name=l51 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 1060 2 0 {name=l52 sig_type=std_logic lab=GND}
