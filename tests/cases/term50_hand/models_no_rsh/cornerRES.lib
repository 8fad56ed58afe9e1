* Hand-written test input: section res_typ lacks rsh_rppd.
.LIB res_typ
  .param rsh_rhigh = 1360
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 250.0
.include resistors_mod.lib
.ENDL res_wcs
