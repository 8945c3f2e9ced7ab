* function: 10 Hz ECG tone through the whole channel in transient
.include ../ip/channel.spice

.param vcm_level=0.9
.param interferer_peak=50m
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* electrodes: +-300 mV offsets, 2 mVpp differential at 10 Hz, 50 Hz common mode (50 mV peak unless set)
VINTERFERER interferer 0 sin(0 {interferer_peak} 50)
VOFFP offset_p interferer {vcm_level + 0.3}
VOFFN offset_n interferer {vcm_level - 0.3}
VTONEP electrode_p offset_p sin(0 0.5m 10)
VTONEN electrode_n offset_n sin(0 -0.5m 10)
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
tran 50u 300m 0 100u

* quadrature products at 10 Hz, two whole cycles after 100 ms of settling
let output = v(outp) - v(outn)
let input = v(electrode_p) - v(electrode_n)
let out_sin = output * sin(2 * pi * 10 * time)
let out_cos = output * cos(2 * pi * 10 * time)
let in_sin = input * sin(2 * pi * 10 * time)
let in_cos = input * cos(2 * pi * 10 * time)
meas tran out_s integ out_sin from=100m to=300m
meas tran out_c integ out_cos from=100m to=300m
meas tran in_s integ in_sin from=100m to=300m
meas tran in_c integ in_cos from=100m to=300m
let gain_10hz_db = 20 * log10(sqrt(out_s ^ 2 + out_c ^ 2) / sqrt(in_s ^ 2 + in_c ^ 2))
print gain_10hz_db
wrdata function_output.txt output
let output_cm = (v(outp) + v(outn)) / 2
meas tran output_cm_max max output_cm from=100m to=300m
meas tran output_cm_min min output_cm from=100m to=300m
.endc
.end
