* closed_loop: small-signal gain of the channel at 10 Hz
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
.csparam mismatch_run={MC_MM_SWITCH}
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

* one input array and one feedback unit apart from the channel, so each mismatch sample
* shows its own Cin/Cf ratio
VCAP cap_drive 0 dc 0 ac 1
VCIN cap_drive cin_top 0
VCF cap_drive cf_top 0
XCIN cin_top 0 cin_array
XCF cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv
ac dec 10 1 100
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_10hz_db find gain_db at=10
meas ac phase_10hz_deg find phase_deg at=10
let cap_ratio = mag(i(vcin) / i(vcf))
meas ac cap_ratio_10hz find cap_ratio at=10
let cin_cf_ratio_error_pct = 100 * (cap_ratio_10hz / 100 - 1)
print cin_cf_ratio_error_pct

* again from operating points started 30 mV above and below the output common mode, in the
* monitoring band without mismatch alone, where the start row judges it
if monitoring_band > 0.5 & mismatch_run < 0.5
  set gain_least = "$&gain_10hz_db"
  set gain_most = "$&gain_10hz_db"
  foreach shift 0.03 -0.03
    alterparam start_shift = $shift
    reset
    op
    let start_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
    echo "closed_loop start $shift input_cm_error_mv $&start_error_mv"
    ac dec 10 1 100
    let gain_again_db = db(v(outp) - v(outn))
    meas ac gain_again_10hz_db find gain_again_db at=10
    if gain_again_10hz_db < $gain_least
      set gain_least = "$&gain_again_10hz_db"
    end
    if gain_again_10hz_db > $gain_most
      set gain_most = "$&gain_again_10hz_db"
    end
  end
  let gain_start_spread_db = $gain_most - $gain_least
  print gain_start_spread_db
end
.endc
.end
