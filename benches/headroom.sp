* channel operating point and stack headroom
.include ../ip/channel.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* electrodes through 100 kOhm
VINP electrode_p 0 {vcm_level}
VINN electrode_n 0 {vcm_level}
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n vdd 0 channel
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm = (v(xdut.in_p) + v(xdut.in_n)) / 2
let output_cm = (v(outp) + v(outn)) / 2
print input_cm output_cm
let input_cm_error_mv = 1000 * (input_cm - output_cm)
print input_cm_error_mv
print v(outp) v(outn) v(xdut.in_p) v(xdut.in_n) v(xdut.sn_p) v(xdut.sn_n) v(xdut.sp_p) v(xdut.sp_n)
print v(xdut.gn_p) v(xdut.gn_n) v(xdut.gp_p) v(xdut.gp_n) v(xdut.vload) v(xdut.vcmfb) v(xdut.vtail)
print v(xdut.vref_n) v(xdut.vref_p) v(xdut.vb_bp) v(xdut.vb_bn) v(xdut.vb_cm) v(xdut.xota.tail)
print i(vdd)
.endc
.end
