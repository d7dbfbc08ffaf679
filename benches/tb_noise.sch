v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise bench: noise figure of the AS-DFDA from a 50 ohm source, 3 to 15 GHz
By hand: signoff sim signoff/asdfda.toml noise --corner typical} -700 -420 0 0 0.3 0.3 {}
T {tie the spirals' and resistors' substrate terminal
to ground, as the block's rings will} 440 -250 0 0 0.2 0.2 {}
T {drive IN through 50 ohm and load OUT with 50 ohm, both noiseless: the input noise is then the
block's alone, at the corner's temperature, and the post script adds the source's own noise at
290 K, so the figure keeps the definition's 290 K source at every corner's temperature} -700 -150 0 0 0.2 0.2 {}
T {RIN and ROUT leave out res.sym's m=1: the deck's tests read their lines as written} 300 130 0 0 0.2 0.2 {}
T {bias as in the sp bench; ideal current sources add no noise} -700 170 0 0 0.2 0.2 {}
N 0 -190 0 -80 {}
N 0 -190 250 -190 {}
N 250 -190 250 -160 {}
N -500 0 -500 30 {}
N -500 0 -360 0 {}
N -300 0 -100 0 {}
N 100 0 400 0 {}
N 400 0 400 30 {}
N -50 80 -50 120 {}
N -200 120 -50 120 {}
N -200 120 -200 160 {}
N -200 220 -200 280 {}
N 50 80 50 120 {}
N 50 120 200 120 {}
N 200 120 200 160 {}
N 200 220 200 280 {}
C {asdfda.sym} 0 0 0 0 {name=Xdut}
C {devices/vsource.sym} 500 -130 0 0 {name=VSUB value="DC 0"}
C {devices/vsource.sym} 250 -130 0 0 {name=VVDD value="DC \{vdd\}"}
C {devices/isource.sym} -200 310 2 0 {name=IAS value="DC \{ibias_as_a\}"}
C {devices/vsource.sym} -200 190 2 0 {name=VSENSE_AS value="DC 0"}
C {devices/isource.sym} 200 310 2 1 {name=IDF value="DC \{ibias_df_a\}"}
C {devices/vsource.sym} 200 190 2 1 {name=VSENSE_DF value="DC 0"}
C {devices/vsource.sym} -500 60 0 0 {name=VIN value="DC 0 AC 1"}
C {devices/res.sym} -330 0 3 0 {name=RIN value="50 noisy=0" format="@name @pinlist @value"}
C {devices/res.sym} 400 60 0 0 {name=ROUT value="50 noisy=0" format="@name @pinlist @value"}
C {devices/code_shown.sym} -700 420 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* go straight to gmin stepping: the references are off at 0 V, and the plain Newton attempt throws
* the bias nets to kilovolts and beyond and fails (the rppd vmax warnings)
.option noopiter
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
C {devices/lab_wire.sym} 120 -190 0 0 {name=l3 lab=vdd}
C {devices/gnd.sym} 250 -100 0 0 {name=l4 lab=0}
C {devices/gnd.sym} 0 80 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l7 lab=sub!}
C {devices/gnd.sym} 500 -100 0 0 {name=l10 lab=0}
C {devices/lab_wire.sym} -430 0 0 0 {name=l19 lab=source}
C {devices/gnd.sym} -500 90 0 0 {name=l11 lab=0}
C {devices/lab_wire.sym} -200 0 0 0 {name=l1 lab=in}
C {devices/lab_wire.sym} 250 0 0 0 {name=l2 lab=out}
C {devices/gnd.sym} 400 90 0 0 {name=l15 lab=0}
C {devices/lab_wire.sym} -120 120 0 0 {name=l5 lab=ibias_as}
C {devices/lab_pin.sym} -200 250 0 1 {name=l12 lab=feed_as}
C {devices/gnd.sym} -200 340 0 0 {name=l20 lab=0}
C {devices/lab_wire.sym} 120 120 0 0 {name=l6 lab=ibias_df}
C {devices/lab_pin.sym} 200 250 0 0 {name=l16 lab=feed_df}
C {devices/gnd.sym} 200 340 0 0 {name=l24 lab=0}
