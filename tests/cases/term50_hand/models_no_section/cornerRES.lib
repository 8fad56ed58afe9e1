* Hand-written test input: only section res_typ.
.LIB res_typ
  .param rsh_rppd  = 200.0
.include resistors_mod.lib
.ENDL res_typ

