* acceptance case: port 2 of 75 ohm
R1 in out 30
VPORT1 in 0 DC 0 AC 1 portnum 1 z0 50
VPORT2 out 0 DC 0 AC 1 portnum 2 z0 75
.control
set num_threads=1
sp lin 5 1g 5g
set wr_singlescale
set wr_vecnames
wrdata sp_sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
