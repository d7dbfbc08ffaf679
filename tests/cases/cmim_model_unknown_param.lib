* cmim_core whose area coefficient names a parameter that no corner section sets
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_nokit CJSW=40E-18)
