* cmrr: differential against common-mode gain at 50 Hz, one mismatch sample
.include ../ip/channel.spice

.param vcm_level=0.9
.param start_shift=0
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
.csparam monitoring_band={monitoring}
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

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

* each gain is per volt of its own drive, read at the electrodes
ac lin 1 50 50
let differential_gain = mag(v(outp) - v(outn)) / mag(v(electrode_p) - v(electrode_n))
set differential = "$&differential_gain"
alter vinp ac = 1
alter vinn ac = 1
ac lin 1 50 50
let common_gain = mag(v(outp) - v(outn)) / mag((v(electrode_p) + v(electrode_n)) / 2)
let cmrr_50hz_db = db($differential / common_gain)
print cmrr_50hz_db

* again from operating points started 30 mV above and below the output common mode, in the
* monitoring band alone, where the start rows judge it
if monitoring_band > 0.5
  set cmrr_least = "$&cmrr_50hz_db"
  set cmrr_most = "$&cmrr_50hz_db"
  foreach shift 0.03 -0.03
    alterparam start_shift = $shift
    reset
    op
    let start_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
    echo "cmrr start $shift input_cm_error_mv $&start_error_mv"
    alter vinp ac = 0.5
    alter vinn ac = -0.5
    ac lin 1 50 50
    let differential_gain = mag(v(outp) - v(outn)) / mag(v(electrode_p) - v(electrode_n))
    set differential = "$&differential_gain"
    alter vinp ac = 1
    alter vinn ac = 1
    ac lin 1 50 50
    let common_gain = mag(v(outp) - v(outn)) / mag((v(electrode_p) + v(electrode_n)) / 2)
    let cmrr_again_db = db($differential / common_gain)
    if cmrr_again_db < $cmrr_least
      set cmrr_least = "$&cmrr_again_db"
    end
    if cmrr_again_db > $cmrr_most
      set cmrr_most = "$&cmrr_again_db"
    end
  end
  let cmrr_start_spread_db = $cmrr_most - $cmrr_least
  print cmrr_start_spread_db
end
.endc
.end
