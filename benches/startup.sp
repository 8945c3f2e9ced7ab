* startup: power-on with the fast settle held for the first 20 ms
.include ../ip/channel.spice

.param vcm_level=0.9
.param ramp=100u
.param release=20.09m

* supply, reference current and vcm come up together
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCM vcm 0 pwl(0 0 {ramp} {vcm_level})
IBIAS vdd ibias pwl(0 0 {ramp} 1u)

* settle_n low until 20 ms after VDD reaches 90 %
VSETTLE settle_drive 0 pwl(0 0 {release} 0 {release + 1u} {vdd})
RSETTLE settle_drive settle_n 10k

* band: hp_mode high for the monitoring band, low for the diagnostic band, rising with the supply
.param monitoring=1
VHP hp_drive 0 pwl(0 0 {ramp} {monitoring * vdd})
RHP hp_drive hp_mode 10k

* electrodes at +-300 mV offsets through 100 kOhm
VINP electrode_p 0 {vcm_level + 0.3}
VINN electrode_n 0 {vcm_level - 0.3}
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
save outp outn vcm xdut.in_p xdut.in_n xdut.vsettle settle_n vdd
tran 10u 60m 0 20u

* Settled means the output common mode within 5 mV of its final value and the output difference within 5 mV of zero.
* The CMFB leaves the common mode about 10 mV from vcm, so a final common mode more than 25 mV from vcm counts as a failed start and prints no figure.
let output_cm = (v(outp) + v(outn)) / 2
let output_dm = v(outp) - v(outn)
meas tran final_cm find output_cm at=60m
meas tran final_dm find output_dm at=60m
meas tran final_vcm find v(vcm) at=60m
let output_error = (abs(output_cm - final_cm) + abs(output_dm) + abs(abs(output_cm - final_cm) - abs(output_dm))) / 2
meas tran settle_time when output_error=5m fall=last
if abs(final_cm - final_vcm) < 25m & abs(final_dm) < 5m
  let settle_ms = 1000 * settle_time
  print settle_ms
else
  echo outputs did not reach the operating point
end

* OTA input common mode against its output common mode, after release
let input_cm_error = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
meas tran input_cm_error_40ms_mv find input_cm_error at=40m
meas tran input_cm_error_mv find input_cm_error at=60m
print input_cm_error_mv
.endc
.end
