* hp_switch: hp_mode toggled while a 10 Hz tone runs through the channel
.include ../ip/channel.spice

.param vcm_level=0.9
.param tone_peak=2m
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u

* fast settle held off
VSETTLE settle_drive 0 {vdd}
RSETTLE settle_drive settle_n 10k

* monitoring, then diagnostic from 100 ms, then monitoring again from 300 ms, with 1 us edges
VHP hp_drive 0 pwl(0 {vdd} 100m {vdd} 100.001m 0 300m 0 300.001m {vdd})
RHP hp_drive hp_mode 10k

* electrodes: a 10 Hz tone, differential, through 100 kOhm
VTONEP electrode_p 0 sin({vcm_level} {tone_peak / 2} 10)
VTONEN electrode_n 0 sin({vcm_level} {-tone_peak / 2} 10)
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv
let start_cm = (v(outp) + v(outn)) / 2
set start_level = "$&start_cm"

save outp outn electrode_p electrode_n
tran 50u 500m 0 50u

* 10 Hz gain over the whole period that ends each band's stretch
let output = v(outp) - v(outn)
let input = v(electrode_p) - v(electrode_n)
let out_sin = output * sin(2 * pi * 10 * time)
let out_cos = output * cos(2 * pi * 10 * time)
let in_sin = input * sin(2 * pi * 10 * time)
let in_cos = input * cos(2 * pi * 10 * time)
meas tran diag_out_s integ out_sin from=200m to=300m
meas tran diag_out_c integ out_cos from=200m to=300m
meas tran diag_in_s integ in_sin from=200m to=300m
meas tran diag_in_c integ in_cos from=200m to=300m
meas tran mon_out_s integ out_sin from=400m to=500m
meas tran mon_out_c integ out_cos from=400m to=500m
meas tran mon_in_s integ in_sin from=400m to=500m
meas tran mon_in_c integ in_cos from=400m to=500m
let gain_diagnostic_db = 20 * log10(sqrt(diag_out_s ^ 2 + diag_out_c ^ 2) / sqrt(diag_in_s ^ 2 + diag_in_c ^ 2))
let gain_monitoring_db = 20 * log10(sqrt(mon_out_s ^ 2 + mon_out_c ^ 2) / sqrt(mon_in_s ^ 2 + mon_in_c ^ 2))
print gain_diagnostic_db gain_monitoring_db

* each output's largest distance from the output common mode before the switches
let distance_p = abs(v(outp) - $start_level)
let distance_n = abs(v(outn) - $start_level)
meas tran peak_p max distance_p from=100m to=500m
meas tran peak_n max distance_n from=100m to=500m
let output_peak_mv = 1000 * max(peak_p, peak_n)
print output_peak_mv
.endc
.end
