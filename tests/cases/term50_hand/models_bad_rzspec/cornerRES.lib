* Hand-written test input: round rppd numbers for a closed-form check.
.LIB res_typ
  .param rsh_rppd  = 200.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 250.0
.include resistors_mod.lib
.ENDL res_wcs
