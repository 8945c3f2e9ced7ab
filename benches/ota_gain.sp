* ota_gain: the OTA's own open-loop gain, read inside the closed channel at 1 mHz
.include ../ip/channel.spice

.param vcm_level=0.9
.param start_shift=0
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* electrodes, driven differentially
VINP electrode_p 0 dc {vcm_level} ac 0.5
VINN electrode_n 0 dc {vcm_level} ac -0.5
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
* start_shift moves the inputs' starting point, to show that no figure depends on it
.nodeset v(xdut.in_p)={vcm_level + start_shift} v(xdut.in_n)={vcm_level + start_shift}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv
ac lin 1 1m 1m
let output = v(outp) - v(outn)
let input = v(xdut.in_p) - v(xdut.in_n)
let dc_gain = mag(output) / mag(input)
let dc_gain_db = db(dc_gain)
print dc_gain_db

* again from operating points started 30 mV above and below the output common mode
set gain_least = "$&dc_gain_db"
set gain_most = "$&dc_gain_db"
foreach shift 0.03 -0.03
  alterparam start_shift = $shift
  reset
  op
  let start_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
  echo "ota_gain start $shift input_cm_error_mv $&start_error_mv"
  ac lin 1 1m 1m
  let gain_again_db = db(mag(v(outp) - v(outn)) / mag(v(xdut.in_p) - v(xdut.in_n)))
  if gain_again_db < $gain_least
    set gain_least = "$&gain_again_db"
  end
  if gain_again_db > $gain_most
    set gain_most = "$&gain_again_db"
  end
end
let dc_gain_start_spread_db = $gain_most - $gain_least
print dc_gain_start_spread_db
.endc
.end
