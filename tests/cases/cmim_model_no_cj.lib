* cmim_core without its area coefficient CJ
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJSW=40E-18)
