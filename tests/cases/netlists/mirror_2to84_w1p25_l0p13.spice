* reference netlist of schematics/mirror_2to84_w1p25_l0p13.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt mirror_2to84_w1p25_l0p13 IREF OUT S B
*.PININFO IREF:B OUT:B S:B B:B
XMREF IREF IREF S B sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XMOUT OUT IREF S B sg13_lv_nmos w=17.5u l=0.13u ng=14 m=6 rfmode=1
XMD S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=6
.ends
