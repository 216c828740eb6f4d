* deliberately wrong: a negative sheet resistance
.LIB res_typ
  .param rsh_rhigh = -1360
.ENDL res_typ
