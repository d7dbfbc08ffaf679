* reference deck of benches/tb_cmim.sch: xschem's netlist at 3e86b92 (make benches), its sch_path and sym_path lines dropped
**.subckt tb_cmim
Xcc pcc mcc cmim_w18p2_l18p2_r1_c1
VPcc pcc 0 DC 0
VMcc mcc 0 DC 0 AC 1
XBcc pbcc mbcc cap_cmim w=18.2u l=18.2u m=1
VPBcc pbcc 0 DC 0
VMBcc mbcc 0 DC 0 AC 1
Xblock pblock mblock cmim_w28p8_l28p8_r2_c2
VPblock pblock 0 DC 0
VMblock mblock 0 DC 0 AC 1
XBblock pbblock mbblock cap_cmim w=57.6u l=57.6u m=1
VPBblock pbblock 0 DC 0
VMBblock mbblock 0 DC 0 AC 1
Xdecap pdecap mdecap cmim_w40p8_l40p8_r2_c2
VPdecap pdecap 0 DC 0
VMdecap mdecap 0 DC 0 AC 1
XBdecap pbdecap mbdecap cap_cmim w=81.6u l=81.6u m=1
VPBdecap pbdecap 0 DC 0
VMBdecap mbdecap 0 DC 0 AC 1
**** begin user architecture code

* a default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* 10 points a decade from 100 MHz to 10 GHz: 1 GHz is a sweep point, which the post script reads
ac dec 10 100meg 10g
* a bare file name lands in the run's folder, where the post script reads it
set wr_singlescale
set wr_vecnames
wrdata cmim_ac.txt i(vpcc) i(vmcc) i(vpbcc) i(vpblock) i(vmblock) i(vpbblock) i(vpdecap) i(vmdecap) i(vpbdecap)
.endc


**** end user architecture code
**.ends

* expanding   symbol:  cmim_w18p2_l18p2_r1_c1.sym # of pins=2
.subckt cmim_w18p2_l18p2_r1_c1 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends


* expanding   symbol:  cmim_w28p8_l28p8_r2_c2.sym # of pins=2
.subckt cmim_w28p8_l28p8_r2_c2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=28.8e-6 l=28.8e-6 m=4
.ends


* expanding   symbol:  cmim_w40p8_l40p8_r2_c2.sym # of pins=2
.subckt cmim_w40p8_l40p8_r2_c2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=40.8e-6 l=40.8e-6 m=4
.ends

.end
