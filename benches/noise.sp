* noise: input-referred noise from 0.5 to 250 Hz, electrode resistors noiseless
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

* electrode p carries the whole differential drive, so inoise is the differential figure
VINP electrode_p 0 dc {vcm_level} ac 1
VINN electrode_n 0 dc {vcm_level}
RSP electrode_p inp 100k noisy=0
RSN electrode_n inn 100k noisy=0

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
* start_shift moves the inputs' starting point, to show that no figure depends on it
.nodeset v(xdut.in_p)={vcm_level + start_shift} v(xdut.in_n)={vcm_level + start_shift}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv
noise v(outp, outn) vinp lin 500 0.5 250 1
let noise_uvrms = 1e6 * inoise_total
print noise_uvrms

* again from operating points started 30 mV above and below the output common mode, in the
* monitoring band alone, where the start rows judge it
if monitoring_band > 0.5
  set noise_least = "$&noise_uvrms"
  set noise_most = "$&noise_uvrms"
  foreach shift 0.03 -0.03
    alterparam start_shift = $shift
    reset
    op
    let start_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
    echo "noise start $shift input_cm_error_mv $&start_error_mv"
    noise v(outp, outn) vinp lin 500 0.5 250 1
    let noise_again_uvrms = 1e6 * inoise_total
    if noise_again_uvrms < $noise_least
      set noise_least = "$&noise_again_uvrms"
    end
    if noise_again_uvrms > $noise_most
      set noise_most = "$&noise_again_uvrms"
    end
  end
  let noise_start_spread_pct = 100 * ($noise_most - $noise_least) / $noise_least
  print noise_start_spread_pct
end
.endc
.end
