* ota_gain: the OTA's own open-loop gain, read inside the closed channel at 1 mHz
.include ../ip/channel.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* electrodes, driven differentially
VINP electrode_p 0 dc {vcm_level} ac 0.5
VINN electrode_n 0 dc {vcm_level} ac -0.5
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n vdd 0 channel
.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}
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
.endc
.end
