* band: high-pass and low-pass corners of the channel, at two values of gmin
.include ../ip/channel.spice

.param vcm_level=0.9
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
.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
* both bands in turn, each with its own figures under the shared names and under the band's name
foreach band 1 0
  alterparam monitoring = $band
  reset
  op
  let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
  print input_cm_error_mv

* meas reads a crossing linearly in frequency between points, which at 10 points a decade put
* a corner up to 1.3 % high and the gmin shift up to 1.4 points off, so the sweep has 100
  ac dec 100 1n 10meg
  let gain_db = db(v(outp) - v(outn))
  meas ac midband_db find gain_db at=10
  let corner_db = midband_db - 3
  set corner_level = "$&corner_db"
  meas ac f_hp_hz when gain_db=$corner_level rise=1
  meas ac f_lp_hz when gain_db=$corner_level fall=last
  set f_hp_first = "$&f_hp_hz"
  if $band = 1
    let f_hp_monitoring_hz = f_hp_hz
    print f_hp_monitoring_hz
    wrdata band_gain_monitoring.txt gain_db
  else
    let f_hp_diagnostic_hz = f_hp_hz
    print f_hp_diagnostic_hz
    wrdata band_gain_diagnostic.txt gain_db
  end

* gmin ten times lower must move the high-pass corner by under 10 %
  option gmin=1e-19
  op
  let input_cm_error_low_gmin_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
  print input_cm_error_low_gmin_mv
  ac dec 100 1n 10meg
  let gain_low_gmin_db = db(v(outp) - v(outn))
  meas ac f_hp_low_gmin_hz when gain_low_gmin_db=$corner_level rise=1
  let gmin_shift_pct = 100 * abs(f_hp_low_gmin_hz - $f_hp_first) / $f_hp_first
  print gmin_shift_pct
end
.endc
.end
