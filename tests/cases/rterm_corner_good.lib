* res corners in the kit's form, with made-up values, for the reader's tests
.LIB res_typ
  .param rsh_rhigh = 1000
  .param rsh_rppd  = 300.0
.include rterm_model_good.lib
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 270.0
.include rterm_model_good.lib
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rppd  = 330.0
.include rterm_model_good.lib
.ENDL res_wcs
