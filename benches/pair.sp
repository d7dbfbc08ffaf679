* pair bench: drain currents of the mirrored pair after extraction
* By hand: signoff sim signoff/primitives.toml pair --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2

Xpair dl dr g 0 0 pair_nmos_f10_w1p25_l0p13_m3
VDL dl 0 DC {vdd}
VDR dr 0 DC {vdd}
VG g 0 DC 0

.control
set num_threads=1
* sweep VG over the one point 0.8 V: a dc run gives wrdata a scale to write, where op gives none
dc VG 0.8 0.8 0.1
set wr_singlescale
set wr_vecnames
wrdata pair_dc.txt i(vdl) i(vdr)
.endc
.end
