* noise bench: noise figure of the AS-DFDA from a 50 ohm source, 3 to 15 GHz
* By hand: signoff sim signoff/asdfda.toml noise --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u

Xdut in out vdd 0 ibias_as ibias_df asdfda
* tie the spirals' and resistors' substrate terminal to ground, as the block's rings will
.global sub!
VSUB sub! 0 DC 0
VVDD vdd 0 DC {vdd}

* bias as in the sp bench; ideal current sources add no noise
IAS 0 feed_as DC {ibias_as_a}
VSENSE_AS feed_as ibias_as DC 0
IDF 0 feed_df DC {ibias_df_a}
VSENSE_DF feed_df ibias_df DC 0

* drive IN through 50 ohm and load OUT with 50 ohm, both noiseless: the input noise is then the
* block's alone, at the corner's temperature, and the post script adds the source's own noise at
* 290 K, so the figure keeps the definition's 290 K source at every corner's temperature
VIN source 0 DC 0 AC 1
RIN source in 50 noisy=0
ROUT out 0 50 noisy=0

.control
set num_threads=1
* sweep 3 to 15 GHz in 100 MHz steps: both band edges are sweep points
noise v(out) VIN lin 121 3g 15g
* write the spectra (plot noise1), not the integrated noise (noise2, the current plot)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
