* reference deck of benches/tb_mirror.sch: xschem's netlist at 3e86b92 (make benches), its sch_path and sym_path lines dropped
**.subckt tb_mirror
IREF 0 sense DC 0
VSENSE sense iref_as DC 0
FAS_BARE 0 iref_as_bare VSENSE 1
FDF 0 iref_df VSENSE 1
FDF_BARE 0 iref_df_bare VSENSE 1
Xas iref_as out_as 0 0 mirror_2to120_w1p25_l0p13
VOUT_AS out_as 0 DC {vdd}
XRAS iref_as_bare iref_as_bare 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XOAS out_as_bare iref_as_bare 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=10 m=12 rfmode=1
VOUT_AS_BARE out_as_bare 0 DC {vdd}
Xdf iref_df out_df 0 0 mirror_2to84_w1p25_l0p13
VOUT_DF out_df 0 DC {vdd}
XRDF iref_df_bare iref_df_bare 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XODF out_df_bare iref_df_bare 0 0 sg13_lv_nmos w=17.5u l=0.13u ng=14 m=6 rfmode=1
VOUT_DF_BARE out_df_bare 0 DC {vdd}
**** begin user architecture code

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep IREF over the one point 286 uA, the power split's reference current: a dc run gives
* wrdata a scale to write, where op gives none
dc IREF 286u 286u 1u
set wr_singlescale
set wr_vecnames
wrdata mirror_dc.txt i(vout_as) i(vout_as_bare) i(vout_df) i(vout_df_bare)
.endc


**** end user architecture code
**.ends

* expanding   symbol:  mirror_2to120_w1p25_l0p13.sym # of pins=4
.subckt mirror_2to120_w1p25_l0p13 IREF OUT S B
*.iopin IREF
*.iopin OUT
*.iopin S
*.iopin B
XMREF IREF IREF S B sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XMOUT OUT IREF S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=12 rfmode=1
XMD S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=10
.ends


* expanding   symbol:  mirror_2to84_w1p25_l0p13.sym # of pins=4
.subckt mirror_2to84_w1p25_l0p13 IREF OUT S B
*.iopin IREF
*.iopin OUT
*.iopin S
*.iopin B
XMREF IREF IREF S B sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XMOUT OUT IREF S B sg13_lv_nmos w=17.5u l=0.13u ng=14 m=6 rfmode=1
XMD S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=6
.ends

.end
