* pair bench: drain currents of the mirrored pair after extraction
* Both drains at VDS = vdd, the shared gate at VGS 0.8 V, source and ring at 0. The post script
* (python3 benches/figures.py pair) reads pair_dc.txt and prints each drain current and
* |Id left - Id right| over their mean. Mismatch is off: what is left is the layout's own asymmetry.
* Sweep VG over the one point 0.8 V: a dc run gives wrdata a scale to write, where op gives none.
* By hand: signoff sim signoff/primitives.toml pair --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2

Xpair dl dr g 0 0 pair_nmos_f10_w1p25_l0p13_m3
VDL dl 0 DC {vdd}
VDR dr 0 DC {vdd}
VG g 0 DC 0

.control
set num_threads=1
dc VG 0.8 0.8 0.1
set wr_singlescale
set wr_vecnames
wrdata pair_dc.txt i(vdl) i(vdr)
.endc
.end
