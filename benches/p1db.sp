* p1db bench: output 1-dB compression point of the AS-DFDA at 3, 9 and 15 GHz
* By hand: signoff sim signoff/asdfda.toml p1db --corner typical

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* drive: available power of the 50 ohm source and its frequency, set by the search below
.param pin_dbm=-30 freq_hz=3g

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

* drive IN with a sine through 50 ohm, amplitude sqrt(8 Rs P) for P available; load OUT with 50 ohm
VIN source 0 DC 0 SIN(0 {sqrt(8*50*1m*pwr(10, pin_dbm/10))} {freq_hz})
RIN source in 50
ROUT out 0 50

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
.end
