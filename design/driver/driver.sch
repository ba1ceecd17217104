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
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=IBIAS}
T {core and bias} 0 450 0 0 0.4 0.4 {}
C {driver_core/driver_core.sym} 100 540 0 0 {name=xcore
}
C {devices/lab_pin.sym} 100 460 1 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 620 3 0 {name=l2 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 20 500 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 540 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 580 0 0 {name=l5 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 180 520 2 0 {name=l6 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 560 2 0 {name=l7 sig_type=std_logic lab=OUTN}
C {driver_bias/driver_bias.sym} 400 540 0 0 {name=xbias
}
C {devices/lab_pin.sym} 400 440 1 0 {name=l8 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 400 640 3 0 {name=l9 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 540 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 480 2 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 480 520 2 0 {name=l12 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 560 2 0 {name=l13 sig_type=std_logic lab=follower_base}
C {devices/lab_pin.sym} 480 600 2 0 {name=l14 sig_type=std_logic lab=follower_base}
T {input match} 0 710 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=Rmatch_p
w=4e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 770 1 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 100 830 3 0 {name=l16 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=Rmatch_n
w=4e-6
l=0.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 770 1 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 400 830 3 0 {name=l18 sig_type=std_logic lab=VB}
T {supply decoupling} 0 970 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1060 0 0 {name=Cvcc_1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1030 1 0 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 100 1090 3 0 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1060 0 0 {name=Cvcc_2
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1030 1 0 {name=l21 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 400 1090 3 0 {name=l22 sig_type=std_logic lab=GND}
