* mos bench: fT of the drawn MOS cells after extraction against the bare kit device of the same size
* By hand: signoff sim signoff/primitives.toml mos --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param vgs_v=0.8

* drive each gate with DC plus AC, hold each drain at vdd: h21 = i(drain)/i(gate) at AC short
* drawn cell, bare device, and the same transistor finger by finger as the extraction writes it
* (ng 1, pre_layout 0) with no wiring: drawn over it is the wiring's cost alone, printed and unjudged
* leave junction areas to the kit (as=0): the extraction's shared-diffusion as, ad, ps, pd move fT
* by under 0.5 % (scratch run, typical), through the rfmode model's junction resistors rjunso, rjundo
* m on one ng=1 device gives the same currents as that many parallel devices (scratch run, typical)

* active-split device: 10 fingers x 1.25 um, m = 3
Xf10 d10 g10 0 0 nmos_f10_w1p25_l0p13_m3
VDf10 d10 0 DC {vdd}
VGf10 g10 0 DC {vgs_v} AC 1
XB10 db10 gb10 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
VDb10 db10 0 DC {vdd}
VGb10 gb10 0 DC {vgs_v} AC 1
XW10 dw10 gw10 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1 m=30 rfmode=1 pre_layout=0
VDw10 dw10 0 DC {vdd}
VGw10 gw10 0 DC {vgs_v} AC 1

* dual-feed device: 14 fingers x 1.25 um, m = 3
Xf14 d14 g14 0 0 nmos_f14_w1p25_l0p13_m3
VDf14 d14 0 DC {vdd}
VGf14 g14 0 DC {vgs_v} AC 1
XB14 db14 gb14 0 0 sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
VDb14 db14 0 DC {vdd}
VGb14 gb14 0 DC {vgs_v} AC 1
XW14 dw14 gw14 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1 m=42 rfmode=1 pre_layout=0
VDw14 dw14 0 DC {vdd}
VGw14 gw14 0 DC {vgs_v} AC 1

.control
set num_threads=1
* sweep 40 points a decade from 100 MHz to 1 THz: |h21| starts in the hundreds, fT of 40 to 70 GHz
* lies well inside, and 6 % steps keep the log-log interpolation of a 1/f slope within 0.1 %
ac dec 40 100meg 1t
* write to a bare file name: the control language has no getenv, an unset $NAME in a name becomes
* empty (/mos_ac.txt), and signoff runs ngspice in the run's folder, the post's $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata mos_ac.txt i(vdf10) i(vgf10) i(vdb10) i(vgb10) i(vdw10) i(vgw10) i(vdf14) i(vgf14) i(vdb14) i(vgb14) i(vdw14) i(vgw14)
.endc
.end
