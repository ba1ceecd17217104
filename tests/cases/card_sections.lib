* card test library with two corners over one device file

.LIB hbt_typ
.param vbic_cje = 1.0
  .param VBIC_RE = 1.0
.include card_device.lib
.ENDL hbt_typ

.lib hbt_wcs
.param vbic_cje = 1.5 vbic_re = 2.0
.include card_device.lib
.endl hbt_wcs
