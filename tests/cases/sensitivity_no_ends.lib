* npn13G2 card whose subcircuit has no end
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ level = 9
+ cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'
+ pe = 0.92
