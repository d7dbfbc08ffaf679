* ind bench: inductance, Q and self-resonance of the spiral cells from the model on the extracted netlists
* By hand: signoff sim signoff/primitives.toml ind --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2

* tie the cells' substrate node to ground: the block's substrate rings hold it there
.global sub!
VSUB sub! 0 DC 0

* drive LA with 1 V AC, LB at ground: Z = 1 / Y11 with the far end shorted, as a choke sits
XLG la_lg 0 ind_w6_s2p1_d39p1_n2
VLG la_lg 0 DC 0 AC 1
XLINT la_lint 0 ind_w8_s2p1_d63p9_n2
VLINT la_lint 0 DC 0 AC 1
XLD la_ld 0 ind_w8_s2p1_d83p1_n2
VLD la_ld 0 DC 0 AC 1
XCHOKE la_choke 0 ind_w4_s2p1_d103p68_n4
VCHOKE la_choke 0 DC 0 AC 1
XHALF la_half 0 ind_w4_s2p1_d32p32_n2
VHALF la_half 0 DC 0 AC 1
XLDEND la_ldend 0 ind_w6_s2p1_d43p66_n2
VLDEND la_ldend 0 DC 0 AC 1

.control
set num_threads=1
* sweep 1 to 100 GHz in 1 GHz steps: 1, 5, 10 and 20 GHz are sweep points
ac lin 100 1g 100g
set wr_singlescale
set wr_vecnames
wrdata ind_ac.txt i(vlg) i(vlint) i(vld) i(vchoke) i(vhalf) i(vldend)
.endc
.end
