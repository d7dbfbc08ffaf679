v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p1db bench: output 1-dB compression point of the AS-DFDA at 3, 9 and 15 GHz
By hand: signoff sim signoff/asdfda.toml p1db --corner typical} -700 -420 0 0 0.3 0.3 {}
T {tie the spirals' and resistors' substrate terminal
to ground, as the block's rings will} 440 -250 0 0 0.2 0.2 {}
T {drive IN with a sine through 50 ohm, amplitude sqrt(8 Rs P) for P available; load OUT with 50 ohm} -700 -150 0 0 0.2 0.2 {}
T {RIN and ROUT leave out res.sym's m=1: the deck's tests read their lines as written} 300 130 0 0 0.2 0.2 {}
T {bias as in the sp bench} -700 170 0 0 0.2 0.2 {}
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
C {devices/vsource.sym} -500 60 0 0 {name=VIN value="DC 0 SIN(0 \{sqrt(8*50*1m*pwr(10, pin_dbm/10))\} \{freq_hz\})"}
C {devices/res.sym} -330 0 3 0 {name=RIN value="50" format="@name @pinlist @value"}
C {devices/res.sym} 400 60 0 0 {name=ROUT value="50" format="@name @pinlist @value"}
C {devices/code_shown.sym} 900 -420 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* go straight to gmin stepping: the references are off at 0 V, and the plain Newton attempt throws
* the bias nets to kilovolts and beyond and fails (the rppd vmax warnings)
.option noopiter
* solve with KLU: twice as fast on the extracted block, the same figures
.option klu
* drive: available power of the 50 ohm source and its frequency, set by the search below
.param pin_dbm=-30 freq_hz=3g
* join sub! of every cell into the one net that VSUB ties to ground
.global sub!
.control
set num_threads=1
* keep the output port alone: the gain needs nothing else
save v(out)
compose frequencies_hz values 3e9 9e9 15e9
* measure the small-signal gain at -30 dBm, then halve -24 to +8 dBm five times: 6 transients
* a frequency, ending in a 1 dB bracket of input power that the post script interpolates
let reference_dbm = -30
let search_low_dbm = -24
let search_high_dbm = 8
let halvings = 5
* settle 20 ns before measuring: twice the slowest bias time constant, the 10 pF IBIAS_AS and
* IBIAS_DF decoupling against the reference's 1/gm (about 0.7 kohm, 7 ns; 10 ns on IBIAS_AS with
* the 5 pF input DC block behind it), where large drive shifts the bias; the dual-feed gates'
* 5 kohm against C_C and the gate is 3 ns
let settle_s = 20e-9
* take the fundamental from 10 whole periods at 64 points a period
let periods = 10
let points = 64
echo freq_hz pin_dbm pout_dbm > p1db_steps.txt
let index = 0
while index < length(frequencies_hz)
  let freq = frequencies_hz[index]
  let low = search_low_dbm
  let high = search_high_dbm
  let step = 0
  while step <= halvings
    if step = 0
      let pin = reference_dbm
    else
      let pin = (low + high) / 2
    end
    alterparam freq_hz = $&freq
    alterparam pin_dbm = $&pin
    reset
    let tstep = 1 / freq / points
    let tstop = settle_s + periods / freq
    * store nothing before the settling time
    tran $&tstep $&tstop $&settle_s $&tstep
    set run = $curplot
    * resample on the exact grid and drop the end point: the mean over whole periods is then the
    * Fourier coefficient
    linearize v(out)
    set grid = $curplot
    let last = length(time) - 2
    let times = time[0,last]
    let samples = v(out)[0,last]
    let cosine_part = 2 * mean(samples * cos(2 * pi * freq * times))
    let sine_part = 2 * mean(samples * sin(2 * pi * freq * times))
    let pout_now = 10 * log10((cosine_part ^ 2 + sine_part ^ 2) / (2 * 50) / 1e-3)
    * carry the result out in a variable: the step's plots go
    set pout_text = $&pout_now
    setplot const
    destroy $run $grid
    let pout = $pout_text
    echo $&freq $&pin $&pout >> p1db_steps.txt
    if step = 0
      let gain_reference = pout - pin
    else
      if gain_reference - (pout - pin) >= 1
        let high = pin
      else
        let low = pin
      end
    end
    let step = step + 1
  end
  let index = index + 1
end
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
