* rterm bench: drawn rppd cells against the bare kit rppd
* By hand: signoff sim signoff/primitives.toml rterm --corner typical

* default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2

* force one voltage on every resistor, each through a 0 V source that reads its current
VF f 0 DC 0

* pair each drawn cell with the bare kit rppd of its w and l, whose body goes to ground as the
* extraction ties the cell's substrate

* input gate-line termination, 50 ohm: w 12 um, l 2.04 um
Xw12 dw12 0 rppd_w12_l2p04
VDw12 f dw12 DC 0
XBw12 bw12 0 0 rppd w=12u l=2.04u b=0
VBw12 f bw12 DC 0

* idle drain-line termination, 110 ohm: w 6 um, l 2.275 um
Xw6 dw6 0 rppd_w6_l2p275
VDw6 f dw6 DC 0
XBw6 bw6 0 0 rppd w=6u l=2.275u b=0
VBw6 f bw6 DC 0

* dual-feed gate bias, 5 kohm: w 2 um, l 38.42 um
Xw2 dw2 0 rppd_w2_l38p42
VDw2 f dw2 DC 0
XBw2 bw2 0 0 rppd w=2u l=38.42u b=0
VBw2 f bw2 DC 0

* centre of the dual-feed drain line, 150 ohm: w 6 um, l 3.2 um
Xw6l3p2 dw6l3p2 0 rppd_w6_l3p2
VDw6l3p2 f dw6l3p2 DC 0
XBw6l3p2 bw6l3p2 0 0 rppd w=6u l=3.2u b=0
VBw6l3p2 f bw6l3p2 DC 0

.control
set num_threads=1
* sweep two points through zero: the chord dV/dI holds no offset, and 10 mV is too little for
* the model's velocity saturation and depletion terms to count
dc VF -10m 10m 20m
* write to a bare name: it lands in the run's folder, which the post reads as $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata rterm_dc.txt v(f) i(vdw12) i(vbw12) i(vdw6) i(vbw6) i(vdw2) i(vbw2) i(vdw6l3p2) i(vbw6l3p2)
.endc
.end
