* split bench: amplitude and phase balance of the two active-split outputs ASL and ASR
* By hand: signoff sim signoff/asdfda.toml split --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u

Xdut in out vdd 0 ibias_as ibias_df asdfda
* tie the spirals' and resistors' substrate terminal to ground, as the block's rings will
.global sub!
VSUB sub! 0 DC 0
VVDD vdd 0 DC {vdd}

* bias as in the sp bench
IAS 0 feed_as DC {ibias_as_a}
VSENSE_AS feed_as ibias_as DC 0
IDF 0 feed_df DC {ibias_df_a}
VSENSE_DF feed_df ibias_df DC 0

* drive IN with 1 V AC through 50 ohm, load OUT with 50 ohm
VIN source 0 DC 0 AC 1
RIN source in 50
ROUT out 0 50

.control
set num_threads=1
* sweep 3 to 15 GHz in 100 MHz steps: both band edges are sweep points
ac lin 121 3g 15g
set wr_singlescale
set wr_vecnames
wrdata split_ac.txt v(xdut.asl) v(xdut.asr)
.endc
.end
