* acceptance case: matched pi attenuator of 50 ohm, 6.02 dB (S21 = 0.5): 150 ohm shunts, 37.5 ohm series
R1 in 0 150
R2 in out 37.5
R3 out 0 150
VPORT1 in 0 DC 0 AC 1 portnum 1 z0 50
VPORT2 out 0 DC 0 AC 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 5 1g 5g
set wr_singlescale
set wr_vecnames
wrdata sp_sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
