v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sp bench: S-parameters, stability and DC power of the AS-DFDA between 50 ohm ports
By hand: signoff sim signoff/asdfda.toml sp --corner typical} -700 -420 0 0 0.3 0.3 {}
T {tie the spirals' and resistors' substrate terminal
to ground, as the block's rings will} 440 -250 0 0 0.2 0.2 {}
T {port sources: 50 ohm each, held at 0 V DC
(the block's own DC blocks face them)} -700 -150 0 0 0.2 0.2 {}
T {feed each bias pin from a current source through a 0 V sense source:
the op file holds the current that reaches the pin and the pin's voltage
(an I source drives its current out of its second node)} -700 170 0 0 0.2 0.2 {}
N 0 -190 0 -80 {}
N 0 -190 250 -190 {}
N 250 -190 250 -160 {}
N -400 0 -400 30 {}
N -400 0 -100 0 {}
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
C {devices/vsource.sym} -400 60 0 0 {name=VPORT1 value="DC 0 AC 1 portnum 1 z0 50"}
C {devices/vsource.sym} 400 60 0 0 {name=VPORT2 value="DC 0 AC 1 portnum 2 z0 50"}
C {devices/code_shown.sym} -700 420 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* start both bias nets at 0.8 V: the reference is off at 0 V, and its 286 uA through a nanosiemens
* or less throws the first Newton step to kilovolts and beyond (the rppd vmax warnings)
.nodeset v(ibias_as)=0.8 v(ibias_df)=0.8
* converge that direct operating point to 1e-6: the default 1e-3 leaves it up to 0.004 dB in S21
* off the point that gmin stepping finds
.option reltol=1e-6
* solve with KLU: twice as fast on the extracted block, the same figures
.option klu
* join sub! of every cell into the one net that VSUB ties to ground
.global sub!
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
"}
C {devices/lab_wire.sym} 120 -190 0 0 {name=l3 lab=vdd}
C {devices/gnd.sym} 250 -100 0 0 {name=l4 lab=0}
C {devices/gnd.sym} 0 80 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l7 lab=sub!}
C {devices/gnd.sym} 500 -100 0 0 {name=l10 lab=0}
C {devices/lab_wire.sym} -250 0 0 0 {name=l1 lab=in}
C {devices/gnd.sym} -400 90 0 0 {name=l11 lab=0}
C {devices/lab_wire.sym} 250 0 0 0 {name=l2 lab=out}
C {devices/gnd.sym} 400 90 0 0 {name=l15 lab=0}
C {devices/lab_wire.sym} -120 120 0 0 {name=l5 lab=ibias_as}
C {devices/lab_pin.sym} -200 250 0 1 {name=l12 lab=feed_as}
C {devices/gnd.sym} -200 340 0 0 {name=l20 lab=0}
C {devices/lab_wire.sym} 120 120 0 0 {name=l6 lab=ibias_df}
C {devices/lab_pin.sym} 200 250 0 0 {name=l16 lab=feed_df}
C {devices/gnd.sym} 200 340 0 0 {name=l22 lab=0}
