* cmim bench: capacitance of the drawn cmim arrays at 1 GHz against the bare kit cap_cmim of the same area
* By hand: signoff sim signoff/primitives.toml cmim --corner typical

* a default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2

* drive each bottom plate (MINUS), hold each top plate (PLUS) at AC ground through VP: i(VP) is
* the current through the capacitor alone, and the driving source's also carries the bottom
* plate's shunt to substrate, which the post script prints apart
* beside each cell one bare cap_cmim of the cell's total MIM area, its units side by side

* coupling capacitor C_C: 1 x 1 unit of 18.2 x 18.2 um
Xcc pcc mcc cmim_w18p2_l18p2_r1_c1
VPcc pcc 0 DC 0
VMcc mcc 0 DC 0 AC 1
XBcc pbcc mbcc cap_cmim w=18.2u l=18.2u
VPBcc pbcc 0 DC 0
VMBcc mbcc 0 DC 0 AC 1

* DC block: 2 x 2 units of 28.8 x 28.8 um
Xblock pblock mblock cmim_w28p8_l28p8_r2_c2
VPblock pblock 0 DC 0
VMblock mblock 0 DC 0 AC 1
XBblock pbblock mbblock cap_cmim w=57.6u l=57.6u
VPBblock pbblock 0 DC 0
VMBblock mbblock 0 DC 0 AC 1

* supply decoupling capacitor: 2 x 2 units of 40.8 x 40.8 um
Xdecap pdecap mdecap cmim_w40p8_l40p8_r2_c2
VPdecap pdecap 0 DC 0
VMdecap mdecap 0 DC 0 AC 1
XBdecap pbdecap mbdecap cap_cmim w=81.6u l=81.6u
VPBdecap pbdecap 0 DC 0
VMBdecap mbdecap 0 DC 0 AC 1

.control
set num_threads=1
* 10 points a decade from 100 MHz to 10 GHz: 1 GHz is a sweep point, which the post script reads
ac dec 10 100meg 10g
* a bare file name lands in the run's folder, where the post script reads it
set wr_singlescale
set wr_vecnames
wrdata cmim_ac.txt i(vpcc) i(vmcc) i(vpbcc) i(vpblock) i(vmblock) i(vpbblock) i(vpdecap) i(vmdecap) i(vpbdecap)
.endc
.end
