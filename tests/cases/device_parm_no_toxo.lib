.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ epsroxo       =  3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
