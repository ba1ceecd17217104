* card test device with mixed case, quotes, braces and continuation lines

.subckt npn13G2 c b e bn
.param Nx=1 selft=1
+ Area = 'nx*0.5'

Q1 c b e bn npn13G2_NX_vbic

.model npn13G2_NX_vbic npn
* the comment line inside the model is skipped
+ cje = '1E-15*AREA*Vbic_Cje' ; an inline comment
+ re = {10/NX*vbic_re}
+ rth='1*selft*100*(4/Nx)**1'
+ tf = '1p*((temper+273)/300)'
+ ikf = 2.5m
.ends npn13G2
