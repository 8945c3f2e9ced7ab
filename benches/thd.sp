* thd: harmonic distortion of the channel at 10 Hz
.include ../ip/channel.spice

.param vcm_level=0.9
.param tone_peak=3m
.param interferer_peak=0
.param start_offset=0
.param settle_time=0.2 window_periods=5
.csparam settle_time={settle_time}
.csparam window_periods={window_periods}
.csparam tone_peak={tone_peak}
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u

* fast settle held off
VSETTLE settle_drive 0 {vdd}
RSETTLE settle_drive settle_n 10k

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* electrodes: 3 mV peak differential at 10 Hz, 50 Hz common mode (none unless set)
* The interferer lands on the fifth harmonic, so with it on thd_db also counts its conversion to a difference.
VINTERFERER interferer 0 sin(0 {interferer_peak} 50)
VELECTRODE electrode_cm interferer {vcm_level}
VTONEP electrode_p electrode_cm sin(0 {tone_peak / 2} 10)
VTONEN electrode_n electrode_cm sin(0 {-tone_peak / 2} 10)
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
.param start_shift={start_offset}
.ic v(xdut.in_p)={vcm_level + start_shift} v(xdut.in_n)={vcm_level + start_shift}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

* window of whole 10 Hz periods after settling, as variables since vectors stay in the op plot
let window_end = settle_time + window_periods / 10
let first_end = settle_time + 0.1
let last_start = window_end - 0.1
set window_from = "$&settle_time"
set window_to = "$&window_end"
set first_to = "$&first_end"
set last_from = "$&last_start"

* The run uses .ic without uic: its operating point holds the OTA inputs at the set common mode, then lets them go.
* A 100 us step gives 200 points in each period of the fifth harmonic.
if window_periods >= 2 & window_periods = floor(window_periods)
  save outp outn electrode_p electrode_n xdut.in_p xdut.in_n
  tran 100u $window_to 0 100u

  * quadrature integrals of harmonics 1 to 5
  let output = v(outp) - v(outn)
  let input = v(electrode_p) - v(electrode_n)
  let phase = 2 * pi * 10 * time
  let window = window_periods / 10
  foreach k 1 2 3 4 5
    let product_sin = output * sin($k * phase)
    let product_cos = output * cos($k * phase)
    meas tran output_sin_$k integ product_sin from=$window_from to=$window_to
    meas tran output_cos_$k integ product_cos from=$window_from to=$window_to
    let harmonic_$k = 2 / window * sqrt(output_sin_$k ^ 2 + output_cos_$k ^ 2)
  end
  let product_sin = input * sin(phase)
  let product_cos = input * cos(phase)
  meas tran input_sin integ product_sin from=$window_from to=$window_to
  meas tran input_cos integ product_cos from=$window_from to=$window_to
  let input_fundamental = 2 / window * sqrt(input_sin ^ 2 + input_cos ^ 2)

  * OTA input common mode, first and last period
  let input_cm = (v(xdut.in_p) + v(xdut.in_n)) / 2
  meas tran input_cm_first integ input_cm from=$window_from to=$first_to
  meas tran input_cm_last integ input_cm from=$last_from to=$window_to

  * meas integ cuts its range at the last point without a word. The input tone is known, so an input read
  * more than 1 % off it means a run that stopped early or wrong integrals, and prints nothing.
  if abs(input_fundamental / tone_peak - 1) < 0.01
    let input_cm_drift_mv = 1000 * (input_cm_last - input_cm_first) / 0.1
    print input_cm_drift_mv
    if harmonic_1 > 0
      let gain_db = 20 * log10(harmonic_1 / input_fundamental)
      print gain_db
    else
      echo no fundamental at the outputs
    end

    * An output below the input is feedthrough around a dead amplifier, whose distortion would mean nothing.
    if harmonic_1 >= input_fundamental
      let thd_db = 20 * log10(sqrt(harmonic_2 ^ 2 + harmonic_3 ^ 2 + harmonic_4 ^ 2 + harmonic_5 ^ 2) / harmonic_1)
      let hd3_db = 20 * log10(harmonic_3 / harmonic_1)
      print thd_db
      print hd3_db
    else
      echo output fundamental below the input, no distortion figures
    end
  else
    echo transient incomplete or input tone misread
  end
else
  echo window_periods must be a whole number of at least 2
end
.endc
.end
