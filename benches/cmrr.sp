* cmrr: differential against common-mode gain at 50 Hz, one mismatch sample
.include ../ip/channel.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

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

* each gain is per volt of its own drive, read at the electrodes
ac lin 1 50 50
let differential_gain = mag(v(outp) - v(outn)) / mag(v(electrode_p) - v(electrode_n))
alter vinp ac = 1
alter vinn ac = 1
ac lin 1 50 50
let common_gain = mag(v(outp) - v(outn)) / mag((v(electrode_p) + v(electrode_n)) / 2)
let cmrr_50hz_db = db(ac1.differential_gain / common_gain)
print cmrr_50hz_db
.endc
.end
