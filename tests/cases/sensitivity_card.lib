* npn13G2 card with a term on two lines and two terms on one line
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ level = 9
+ cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'
+ pe = 0.92
+ me = 0.12
+ me = 0.13
+ cjc = '1.53E-15*(Nx*0.25)*vbic_cjc' pc = 0.558
+ mc =
.ends npn13G2
.subckt npn13G2_5t c b e bn t
.model npn13G2_NX_vbic npn
+ cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'
+ pe = 0.92
.ends npn13G2_5t
