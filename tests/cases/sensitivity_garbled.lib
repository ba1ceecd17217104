* npn13G2 card cut short before its subcircuit
.param vbic_cje = 1.0
.subckt npn13G2_other c b e bn
.model npn13G2_NX_vbic npn
+ cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'
.ends npn13G2_other
