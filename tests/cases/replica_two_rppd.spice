* replica wiring case, a second rppd has an end on the replica's emitter net
.subckt driver_bias VCC GND IBIAS VB VCAS FB FOLLOW
XQreplica replica_collector VB replica_emitter GND npn13g2 nx=1
XQreplica_cascode FB VCAS replica_collector GND npn13g2 nx=1
X1 replica_emitter__emitter0xt0 GND__label1xt9 GND__label1xt8 rppd l=0.6u w=6.86u b=0 postsim=1
X2 VCAS__label4xt0 GND__label1xt3 GND__label1xt4 rppd l=19u w=1u b=0 postsim=1
X3 VB__label3xt1 IBIAS__label2xt1 nmos_middle GND__label1xt4 sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=2u pre_layout=0
X4 FB__label5xt0 GND__label1xt5 cap_cmim l=58u w=58u
X5 replica_emitter__emitter0xt1 GND__label1xt6 GND__label1xt6 rppd l=0.6u w=6.86u b=0 postsim=1
Rw0 replica_emitter replica_emitter__emitter0xn1 1.5
Rw1 replica_emitter__emitter0xn1 replica_emitter__emitter0xt0 3.0
Rw2 replica_emitter__emitter0xn1 replica_emitter__emitter0xt0 6.0
* a stub off the emitter path carries no current
Rw3 replica_emitter__emitter0xn1 replica_emitter__emitter0xt1 100
Rw4 GND__label1xt9 GND__label1xn1 1.0
Rw5 GND__label1xn1 GND 3.0
Rw6 GND__label1xn1 GND__label1xn2 1.0
Rw7 GND__label1xn2 GND
+ 2.0
* the body of the replica's resistor and the other rppd reach GND as well
Rw8 GND__label1xt8 GND 0.5
Rw9 GND__label1xt3 GND 4.0
Rw10 GND__label1xt4 GND__label1xt3 2.0
* nets that reach nothing but the dropped devices
Rw11 VCAS VCAS__label4xt0 0.7
Rw12 VB VB__label3xt1 0.3
Rw13 IBIAS IBIAS__label2xt1 12.5
Rw14 FB FB__label5xt0 1e12
Cw0 GND replica_emitter 1.5e-15
Cw1 GND__label1xt9 replica_collector 2e-16
.ends driver_bias
