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
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VB}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VCAS}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=FB}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=FOLLOW}
T {nmos mirror from IBIAS} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=Rnmos_cascode
w=1e-6
l=11.015e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 510 1 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 570 3 0 {name=l2 sig_type=std_logic lab=nmos_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=Mnmos_reference_cascode
l=2e-6
w=20e-6
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 510 1 0 {name=l3 sig_type=std_logic lab=nmos_gate}
C {devices/lab_pin.sym} 380 540 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 420 570 3 0 {name=l5 sig_type=std_logic lab=nmos_reference_middle}
C {devices/lab_pin.sym} 420 540 2 0 {name=l6 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=Mnmos_reference
l=2e-6
w=20e-6
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 510 1 0 {name=l7 sig_type=std_logic lab=nmos_reference_middle}
C {devices/lab_pin.sym} 680 540 0 0 {name=l8 sig_type=std_logic lab=nmos_gate}
C {devices/lab_pin.sym} 720 570 3 0 {name=l9 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 720 540 2 0 {name=l10 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 540 0 0 {name=Mnmos_feed_cascode
l=2e-6
w=25e-6
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 510 1 0 {name=l11 sig_type=std_logic lab=pmos_cascode_gate}
C {devices/lab_pin.sym} 980 540 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1020 570 3 0 {name=l13 sig_type=std_logic lab=nmos_feed_middle}
C {devices/lab_pin.sym} 1020 540 2 0 {name=l14 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=Mnmos_feed
l=2e-6
w=25e-6
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 510 1 0 {name=l15 sig_type=std_logic lab=nmos_feed_middle}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l16 sig_type=std_logic lab=nmos_gate}
C {devices/lab_pin.sym} 1320 570 3 0 {name=l17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1320 540 2 0 {name=l18 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=Mnmos_pull_cascode
l=2e-6
w=100e-6
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 510 1 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1620 570 3 0 {name=l21 sig_type=std_logic lab=nmos_pull_middle}
C {devices/lab_pin.sym} 1620 540 2 0 {name=l22 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 540 0 0 {name=Mnmos_pull
l=2e-6
w=100e-6
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 510 1 0 {name=l23 sig_type=std_logic lab=nmos_pull_middle}
C {devices/lab_pin.sym} 1880 540 0 0 {name=l24 sig_type=std_logic lab=nmos_gate}
C {devices/lab_pin.sym} 1920 570 3 0 {name=l25 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1920 540 2 0 {name=l26 sig_type=std_logic lab=GND}
T {pmos mirror to the replica} 0 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=Mpmos_reference
l=1e-6
w=10e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 830 3 0 {name=l27 sig_type=std_logic lab=pmos_reference_middle}
C {devices/lab_pin.sym} 80 800 0 0 {name=l28 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 120 770 1 0 {name=l29 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 120 800 2 0 {name=l30 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mpmos_reference_cascode
l=1e-6
w=10e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 830 3 0 {name=l31 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 380 800 0 0 {name=l32 sig_type=std_logic lab=pmos_cascode_gate}
C {devices/lab_pin.sym} 420 770 1 0 {name=l33 sig_type=std_logic lab=pmos_reference_middle}
C {devices/lab_pin.sym} 420 800 2 0 {name=l34 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=Rpmos_cascode
w=1e-6
l=9.07e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 770 1 0 {name=l35 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 700 830 3 0 {name=l36 sig_type=std_logic lab=pmos_cascode_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mpmos_output
l=1e-6
w=35e-6
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 830 3 0 {name=l37 sig_type=std_logic lab=pmos_output_middle}
C {devices/lab_pin.sym} 980 800 0 0 {name=l38 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1020 770 1 0 {name=l39 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l40 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=Mpmos_output_cascode
l=1e-6
w=35e-6
ng=14
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 830 3 0 {name=l41 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l42 sig_type=std_logic lab=pmos_cascode_gate}
C {devices/lab_pin.sym} 1320 770 1 0 {name=l43 sig_type=std_logic lab=pmos_output_middle}
C {devices/lab_pin.sym} 1320 800 2 0 {name=l44 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=Mpmos_vcas_feed
l=1e-6
w=10e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 830 3 0 {name=l45 sig_type=std_logic lab=vcas_follower_base}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l46 sig_type=std_logic lab=pmos_gate}
C {devices/lab_pin.sym} 1620 770 1 0 {name=l47 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1620 800 2 0 {name=l48 sig_type=std_logic lab=VCC}
T {replica and follower} 0 970 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 1060 0 0 {name=Qreplica_cascode
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 1030 1 0 {name=l49 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l50 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 1090 3 0 {name=l51 sig_type=std_logic lab=replica_collector}
C {devices/lab_pin.sym} 120 1060 2 0 {name=l52 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 1060 0 0 {name=Qreplica
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 420 1030 1 0 {name=l53 sig_type=std_logic lab=replica_collector}
C {devices/lab_pin.sym} 380 1060 0 0 {name=l54 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 420 1090 3 0 {name=l55 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 420 1060 2 0 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 700 1060 0 0 {name=Rreplica
w=6.86e-6
l=0.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 1030 1 0 {name=l57 sig_type=std_logic lab=replica_emitter}
C {devices/lab_pin.sym} 700 1090 3 0 {name=l58 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 1060 0 0 {name=Qfollower_feed
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1020 1030 1 0 {name=l59 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l60 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1020 1090 3 0 {name=l61 sig_type=std_logic lab=follower_collector}
C {devices/lab_pin.sym} 1020 1060 2 0 {name=l62 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1300 1060 0 0 {name=Qfollower
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1320 1030 1 0 {name=l63 sig_type=std_logic lab=follower_collector}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l64 sig_type=std_logic lab=FOLLOW}
C {devices/lab_pin.sym} 1320 1090 3 0 {name=l65 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1320 1060 2 0 {name=l66 sig_type=std_logic lab=GND}
T {VCAS stack} 0 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 1320 0 0 {name=Qvcas_upper
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 120 1290 1 0 {name=l67 sig_type=std_logic lab=vcas_follower_base}
C {devices/lab_pin.sym} 80 1320 0 0 {name=l68 sig_type=std_logic lab=vcas_follower_base}
C {devices/lab_pin.sym} 120 1350 3 0 {name=l69 sig_type=std_logic lab=vcas_middle}
C {devices/lab_pin.sym} 120 1320 2 0 {name=l70 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 1320 0 0 {name=Qvcas_lower
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 420 1290 1 0 {name=l71 sig_type=std_logic lab=vcas_middle}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l72 sig_type=std_logic lab=vcas_middle}
C {devices/lab_pin.sym} 420 1350 3 0 {name=l73 sig_type=std_logic lab=vcas_bottom}
C {devices/lab_pin.sym} 420 1320 2 0 {name=l74 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 700 1320 0 0 {name=Rvcas
w=1e-6
l=19e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 1290 1 0 {name=l75 sig_type=std_logic lab=vcas_bottom}
C {devices/lab_pin.sym} 700 1350 3 0 {name=l76 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 1320 0 0 {name=Qvcas_follower
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1020 1290 1 0 {name=l77 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l78 sig_type=std_logic lab=vcas_follower_base}
C {devices/lab_pin.sym} 1020 1350 3 0 {name=l79 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1020 1320 2 0 {name=l80 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} 1300 1320 0 0 {name=Rvcas_pull
w=1e-6
l=54.22e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 1290 1 0 {name=l81 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1300 1350 3 0 {name=l82 sig_type=std_logic lab=GND}
T {compensation and bypass} 0 1490 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1580 0 0 {name=Cfollower_base_1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1550 1 0 {name=l83 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 100 1610 3 0 {name=l84 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1580 0 0 {name=Cfollower_base_2
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1550 1 0 {name=l85 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 400 1610 3 0 {name=l86 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 1580 0 0 {name=Cvb_1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1550 1 0 {name=l87 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 700 1610 3 0 {name=l88 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 1580 0 0 {name=Cvb_2
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1550 1 0 {name=l89 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1000 1610 3 0 {name=l90 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1300 1580 0 0 {name=Cvcas_1
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1550 1 0 {name=l91 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1300 1610 3 0 {name=l92 sig_type=std_logic lab=GND}
