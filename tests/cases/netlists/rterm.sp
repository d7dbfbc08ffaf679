* reference deck of benches/tb_rterm.sch: xschem's netlist at 3e86b92 (make benches), its sch_path and sym_path lines dropped
**.subckt tb_rterm
VF f 0 DC 0
Xw12 dw12 0 rppd_w12_l2p04
VDw12 f dw12 DC 0
XBw12 bw12 0 0 rppd w=12u l=2.04u m=1 b=0
VBw12 f bw12 DC 0
Xw6 dw6 0 rppd_w6_l2p275
VDw6 f dw6 DC 0
XBw6 bw6 0 0 rppd w=6u l=2.275u m=1 b=0
VBw6 f bw6 DC 0
Xw2 dw2 0 rppd_w2_l38p42
VDw2 f dw2 DC 0
XBw2 bw2 0 0 rppd w=2u l=38.42u m=1 b=0
VBw2 f bw2 DC 0
Xw6l3p2 dw6l3p2 0 rppd_w6_l3p2
VDw6l3p2 f dw6l3p2 DC 0
XBw6l3p2 bw6l3p2 0 0 rppd w=6u l=3.2u m=1 b=0
VBw6l3p2 f bw6l3p2 DC 0
**** begin user architecture code

* default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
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


**** end user architecture code
**.ends

* expanding   symbol:  rppd_w12_l2p04.sym # of pins=2
.subckt rppd_w12_l2p04 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=12e-6 l=2.04e-6 m=1 b=0
.ends


* expanding   symbol:  rppd_w6_l2p275.sym # of pins=2
.subckt rppd_w6_l2p275 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=6e-6 l=2.275e-6 m=1 b=0
.ends


* expanding   symbol:  rppd_w2_l38p42.sym # of pins=2
.subckt rppd_w2_l38p42 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=2e-6 l=38.42e-6 m=1 b=0
.ends


* expanding   symbol:  rppd_w6_l3p2.sym # of pins=2
.subckt rppd_w6_l3p2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=6e-6 l=3.2e-6 m=1 b=0
.ends

.end
