* card test library with a model of no parameters

.lib hbt_typ
.subckt npn13G2 c b e bn
.param Nx=1
Q1 c b e bn npn13G2_bare
.model npn13G2_bare npn
.ends npn13G2
.endl hbt_typ
