* deliberately garbled: the sheet resistance is a word
.LIB res_typ
  .param rsh_rhigh = fast
.ENDL res_typ
