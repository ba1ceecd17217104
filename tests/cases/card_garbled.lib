* card test library whose vbic_re has an unbalanced parenthesis

.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = '2*(1.0'
.include card_device.lib
.ENDL hbt_typ
