* corner library without an include of the npn13G2 card
.LIB hbt_typ
.param vbic_cje = 1.0
.include sg13g2_hbt_stat.lib
.ENDL hbt_typ
