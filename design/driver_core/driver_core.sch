v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P half} 360 -700 0 0 0.4 0.4 {}
T {N half} 1260 -700 0 0 0.4 0.4 {}
T {input row end dummies} 620 60 0 0 0.4 0.4 {}
N 400 -590 400 -610 {lab=VCC}
N 400 -530 400 -490 {lab=OUTP}
N 400 -490 400 -450 {lab=OUTP}
N 400 -490 360 -490 {lab=OUTP}
N 360 -420 340 -420 {lab=VCAS}
N 400 -420 460 -420 {lab=GND}
N 400 -390 400 -320 {lab=cascode_p}
N 250 -320 400 -320 {lab=cascode_p}
N 400 -320 550 -320 {lab=cascode_p}
N 250 -320 250 -270 {lab=cascode_p}
N 550 -320 550 -270 {lab=cascode_p}
N 550 -320 600 -320 {lab=cascode_p}
N 210 -240 190 -240 {lab=INP}
N 250 -240 310 -240 {lab=GND}
N 510 -240 490 -240 {lab=INP}
N 550 -240 610 -240 {lab=GND}
N 160 -130 160 -160 {lab=emitter_p1}
N 160 -70 160 -40 {lab=GND}
N 320 -130 320 -160 {lab=emitter_p1}
N 320 -70 320 -40 {lab=GND}
N 480 -130 480 -160 {lab=emitter_p2}
N 480 -70 480 -40 {lab=GND}
N 640 -130 640 -160 {lab=emitter_p2}
N 640 -70 640 -40 {lab=GND}
N 250 -210 250 -160 {lab=emitter_p1}
N 550 -210 550 -160 {lab=emitter_p2}
N 160 -160 250 -160 {lab=emitter_p1}
N 100 -160 160 -160 {lab=emitter_p1}
N 250 -160 320 -160 {lab=emitter_p1}
N 480 -160 550 -160 {lab=emitter_p2}
N 550 -160 640 -160 {lab=emitter_p2}
N 640 -160 700 -160 {lab=emitter_p2}
N 160 -40 320 -40 {lab=GND}
N 320 -40 480 -40 {lab=GND}
N 480 -40 640 -40 {lab=GND}
N 640 -40 700 -40 {lab=GND}
N 1300 -590 1300 -610 {lab=VCC}
N 1300 -530 1300 -490 {lab=OUTN}
N 1300 -490 1300 -450 {lab=OUTN}
N 1300 -490 1260 -490 {lab=OUTN}
N 1260 -420 1240 -420 {lab=VCAS}
N 1300 -420 1360 -420 {lab=GND}
N 1300 -390 1300 -320 {lab=cascode_n}
N 1150 -320 1300 -320 {lab=cascode_n}
N 1300 -320 1450 -320 {lab=cascode_n}
N 1150 -320 1150 -270 {lab=cascode_n}
N 1450 -320 1450 -270 {lab=cascode_n}
N 1450 -320 1500 -320 {lab=cascode_n}
N 1110 -240 1090 -240 {lab=INN}
N 1150 -240 1210 -240 {lab=GND}
N 1410 -240 1390 -240 {lab=INN}
N 1450 -240 1510 -240 {lab=GND}
N 1060 -130 1060 -160 {lab=emitter_n1}
N 1060 -70 1060 -40 {lab=GND}
N 1220 -130 1220 -160 {lab=emitter_n1}
N 1220 -70 1220 -40 {lab=GND}
N 1380 -130 1380 -160 {lab=emitter_n2}
N 1380 -70 1380 -40 {lab=GND}
N 1540 -130 1540 -160 {lab=emitter_n2}
N 1540 -70 1540 -40 {lab=GND}
N 1150 -210 1150 -160 {lab=emitter_n1}
N 1450 -210 1450 -160 {lab=emitter_n2}
N 1060 -160 1150 -160 {lab=emitter_n1}
N 1000 -160 1060 -160 {lab=emitter_n1}
N 1150 -160 1220 -160 {lab=emitter_n1}
N 1380 -160 1450 -160 {lab=emitter_n2}
N 1450 -160 1540 -160 {lab=emitter_n2}
N 1540 -160 1600 -160 {lab=emitter_n2}
N 1060 -40 1220 -40 {lab=GND}
N 1220 -40 1380 -40 {lab=GND}
N 1380 -40 1540 -40 {lab=GND}
N 1540 -40 1600 -40 {lab=GND}
N 400 50 400 30 {lab=GND}
N 360 80 340 80 {lab=GND}
N 400 110 400 130 {lab=GND}
N 400 80 460 80 {lab=GND}
N 1300 50 1300 30 {lab=GND}
N 1260 80 1240 80 {lab=GND}
N 1300 110 1300 130 {lab=GND}
N 1300 80 1360 80 {lab=GND}
C {devices/iopin.sym} -80 -560 0 0 {name=p1 lab=VCC}
C {devices/iopin.sym} -80 -520 0 0 {name=p2 lab=GND}
C {devices/ipin.sym} -120 -480 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -120 -440 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -120 -400 0 0 {name=p5 lab=VCAS}
C {devices/opin.sym} -80 -360 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -80 -320 0 0 {name=p7 lab=OUTN}
C {sg13g2_pr/rppd.sym} 400 -560 0 0 {name=Rload_p
w=16.5e-6
l=6.1e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 380 -420 0 0 {name=Q2_p
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 230 -240 0 0 {name=Q1_p1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 530 -240 0 0 {name=Q1_p2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 160 -100 0 0 {name=Rdegeneration_p1a
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=Rdegeneration_p1b
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 -100 0 0 {name=Rdegeneration_p2a
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=Rdegeneration_p2b
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1300 -560 0 0 {name=Rload_n
w=16.5e-6
l=6.1e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1280 -420 0 0 {name=Q2_n
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/npn13G2.sym} 1130 -240 0 0 {name=Q1_n1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 1430 -240 0 0 {name=Q1_n2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 1060 -100 0 0 {name=Rdegeneration_n1a
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=Rdegeneration_n1b
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1380 -100 0 0 {name=Rdegeneration_n2a
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1540 -100 0 0 {name=Rdegeneration_n2b
w=17.6e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 380 80 0 0 {name=Qdummy_left
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 1280 80 0 0 {name=Qdummy_right
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 400 -610 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l2 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 460 -420 2 0 {name=l4 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 -320 2 0 {name=l5 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 190 -240 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 310 -240 2 0 {name=l7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 490 -240 0 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 610 -240 2 0 {name=l9 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 700 -160 2 0 {name=l10 sig_type=std_logic lab=emitter_p2}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l31 sig_type=std_logic lab=emitter_p1}
C {devices/lab_pin.sym} 700 -40 2 0 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 -610 1 0 {name=l12 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1260 -490 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1360 -420 2 0 {name=l15 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1500 -320 2 0 {name=l16 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1090 -240 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1210 -240 2 0 {name=l18 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1390 -240 0 0 {name=l19 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1510 -240 2 0 {name=l20 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1600 -160 2 0 {name=l21 sig_type=std_logic lab=emitter_n2}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l32 sig_type=std_logic lab=emitter_n1}
C {devices/lab_pin.sym} 1600 -40 2 0 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 30 1 0 {name=l23 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 80 0 0 {name=l24 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 130 3 0 {name=l25 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 80 2 0 {name=l26 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 30 1 0 {name=l27 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1240 80 0 0 {name=l28 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1300 130 3 0 {name=l29 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1360 80 2 0 {name=l30 sig_type=std_logic lab=GND}
