* card test library that includes a file that does not exist

.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.include card_absent_device.lib
.ENDL hbt_typ
