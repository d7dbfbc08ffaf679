.LIB mos_tt
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_tt
