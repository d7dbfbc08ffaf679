* sp bench: S-parameters, stability and DC power of the AS-DFDA between 50 ohm ports
* By hand: signoff sim signoff/asdfda.toml sp --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u

Xdut in out vdd 0 ibias_as ibias_df asdfda
* tie the spirals' and resistors' substrate terminal to ground, as the block's rings will
.global sub!
VSUB sub! 0 DC 0
VVDD vdd 0 DC {vdd}

* feed each bias pin from a current source through a 0 V sense source: the op file holds the
* current that reaches the pin and the pin's voltage (an I source drives its current out of its
* second node)
IAS 0 feed_as DC {ibias_as_a}
VSENSE_AS feed_as ibias_as DC 0
IDF 0 feed_df DC {ibias_df_a}
VSENSE_DF feed_df ibias_df DC 0

* port sources: 50 ohm each, held at 0 V DC (the block's own DC blocks face them)
VPORT1 in 0 DC 0 AC 1 portnum 1 z0 50
VPORT2 out 0 DC 0 AC 1 portnum 2 z0 50

.control
set num_threads=1
* sweep one sense source over its one point 0 V: the operating point under the fixed scale name
* v-sweep (after op, wrdata writes a scale whose name follows the netlist)
dc VSENSE_AS 0 0 1
* a bare file name lands in the run's folder, where the post script reads it
set wr_singlescale
set wr_vecnames
wrdata sp_op.txt v(vdd) i(vvdd) v(ibias_as) i(vsense_as) v(ibias_df) i(vsense_df)
* sweep 0.1 to 40 GHz in 100 MHz steps: 3, 15 and 22 GHz are sweep points, and a 100 ps delay
* turns S21 by 3.6 deg a step, far under the 90 deg step at which the post script refuses a group delay
sp lin 400 0.1g 40g
wrdata sp_sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
