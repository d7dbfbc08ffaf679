* the block begun and never ended
.subckt asdfda IN OUT VDD VSS IBIAS_AS IBIAS_DF
xcin IN net1 cmim_w28p8_l28p8_r2_c2
