* reference netlist of schematics/cmim_w28p8_l28p8_r2_c2.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt cmim_w28p8_l28p8_r2_c2 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XC1 PLUS MINUS cap_cmim w=28.8e-6 l=28.8e-6 m=4
.ends
