* closed_loop: small-signal gain of the channel at 10 Hz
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
ac dec 10 1 100
let gain_db = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_10hz_db find gain_db at=10
meas ac phase_10hz_deg find phase_deg at=10
.endc
.end
