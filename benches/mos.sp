* mos bench: fT of the drawn MOS cells after extraction against the bare kit device of the same size
* Specification row mos_ft_ratio_min (signoff/primitives.limits.toml); architecture section 9, D23, D27a.
* Each drawn cell (ports D G S B) stands beside the bare sg13_lv_nmos of the same w, l, ng, m and rfmode.
* Beside both stands the same transistor finger by finger, as the extraction writes it (ng=1,
* pre_layout=0), with no wiring: drawn over it is the wiring's cost alone (informational, no row);
* its fT over the bare device's is the kit's per-finger against its multi-finger model form.
* m on one ng=1 device gives the same currents as that many parallel devices (scratch run, typical).
* Junction areas are left to the kit (as=0): the extraction's shared-diffusion as/ad/ps/pd move fT
* by under 0.5% (scratch run, typical), through the rfmode model's junction resistors rjunso, rjundo.
* fT is where the short-circuit current gain h21 = i(drain)/i(gate) falls to 1: the gate is driven by
* VGS 0.8 V DC plus an AC source, the drain is held at VDS = vdd by a DC source, so it is at AC ground.
* signoff supplies models, corner, temperature and the cells; this deck holds none of them.
* The post script (python3 benches/figures.py mos) reads mos_ac.txt and prints the figures.
* By hand: signoff sim signoff/primitives.toml mos --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param vgs_v=0.8

* active-split device: 10 fingers x 1.25 um, m = 3 (architecture D11)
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
* 40 points a decade from 100 MHz to 1 THz (161 points): at 100 MHz |h21| ~ fT/f is some hundreds
* for the 40-70 GHz that the kit model gives these devices, so the sweep starts well above 1, and
* 1 THz is over ten times that, past any fT of a 0.13 um NMOS. 6% steps keep the log-log
* interpolation of a 1/f slope exact to well under 0.1%.
ac dec 40 100meg 1t
* ngspice's control language has no getenv, and an unset $NAME in a file name becomes empty
* (/mos_ac.txt). signoff runs ngspice in the run's folder, the post's $SIGNOFF_DIR, without that
* variable: a bare name lands there. By hand it lands in the current folder, which figures.py
* reads when SIGNOFF_DIR is not set.
set wr_singlescale
set wr_vecnames
wrdata mos_ac.txt i(vdf10) i(vgf10) i(vdb10) i(vgb10) i(vdw10) i(vgw10) i(vdf14) i(vgf14) i(vdb14) i(vgb14) i(vdw14) i(vgw14)
.endc
.end
