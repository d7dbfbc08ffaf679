v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise bench: noise figure of the AS-DFDA from a 50 ohm source, 3 to 15 GHz
By hand: signoff sim signoff/asdfda.toml noise --corner typical} -900 -400 0 0 0.3 0.3 {}
C {asdfda.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 0 -80 1 0 {name=l3 lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} -50 80 3 0 {name=l5 lab=ibias_as}
C {devices/lab_pin.sym} 50 80 3 0 {name=l6 lab=ibias_df}
T {tie the spirals' and resistors' substrate terminal
to ground, as the block's rings will} -900 -240 0 0 0.2 0.2 {}
C {devices/vsource.sym} -860 -150 0 0 {name=VSUB value="DC 0"}
C {devices/lab_pin.sym} -860 -180 0 0 {name=l7 lab=sub!}
C {devices/gnd.sym} -860 -120 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -700 -150 0 0 {name=VVDD value="DC \{vdd\}"}
C {devices/lab_pin.sym} -700 -180 0 0 {name=l9 lab=vdd}
C {devices/gnd.sym} -700 -120 0 0 {name=l10 lab=0}
T {bias as in the sp bench; ideal current sources add no noise} -900 300 0 0 0.2 0.2 {}
C {devices/isource.sym} -860 400 2 0 {name=IAS value="DC \{ibias_as_a\}"}
C {devices/gnd.sym} -860 430 0 0 {name=l11 lab=0}
C {devices/lab_pin.sym} -860 370 0 0 {name=l12 lab=feed_as}
C {devices/vsource.sym} -660 400 0 0 {name=VSENSE_AS value="DC 0"}
C {devices/lab_pin.sym} -660 370 0 0 {name=l13 lab=feed_as}
C {devices/lab_pin.sym} -660 430 0 0 {name=l14 lab=ibias_as}
C {devices/isource.sym} -460 400 2 0 {name=IDF value="DC \{ibias_df_a\}"}
C {devices/gnd.sym} -460 430 0 0 {name=l15 lab=0}
C {devices/lab_pin.sym} -460 370 0 0 {name=l16 lab=feed_df}
C {devices/vsource.sym} -260 400 0 0 {name=VSENSE_DF value="DC 0"}
C {devices/lab_pin.sym} -260 370 0 0 {name=l17 lab=feed_df}
C {devices/lab_pin.sym} -260 430 0 0 {name=l18 lab=ibias_df}
T {drive IN through 50 ohm and load OUT with 50 ohm, both noiseless: the input noise is then the
block's alone, at the corner's temperature, and the post script adds the source's own noise at
290 K, so the figure keeps the definition's 290 K source at every corner's temperature} -580 -280 0 0 0.2 0.2 {}
C {devices/vsource.sym} -580 -150 0 0 {name=VIN value="DC 0 AC 1"}
C {devices/lab_pin.sym} -580 -180 0 0 {name=l19 lab=source}
C {devices/gnd.sym} -580 -120 0 0 {name=l20 lab=0}
C {devices/res.sym} -200 -150 0 0 {name=RIN value="50 noisy=0" format="@name @pinlist @value"}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l21 lab=source}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l22 lab=in}
T {RIN and ROUT leave out res.sym's m=1: the deck's tests read their lines as written} 200 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 300 -150 0 0 {name=ROUT value="50 noisy=0" format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l23 lab=out}
C {devices/gnd.sym} 300 -120 0 0 {name=l24 lab=0}
C {devices/code_shown.sym} -900 560 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* join sub! of every cell into the one net that VSUB ties to ground
.global sub!
.control
set num_threads=1
* sweep 3 to 15 GHz in 100 MHz steps: both band edges are sweep points
noise v(out) VIN lin 121 3g 15g
* write the spectra (plot noise1), not the integrated noise (noise2, the current plot)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
"}
