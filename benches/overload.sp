* overload: recovery from an electrode common-mode step and a differential pulse, fast settle asserted by the chip
.include ../ip/channel.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u

* 300 mV common-mode step down at 1 ms, 1 V differential pulse from 30 to 31 ms
VINP electrode_p 0 pwl(0 {vcm_level + 0.3} 1m {vcm_level + 0.3} 1.01m {vcm_level} 30m {vcm_level} 30.01m {vcm_level + 0.5} 31m {vcm_level + 0.5} 31.01m {vcm_level})
VINN electrode_n 0 pwl(0 {vcm_level - 0.3} 1m {vcm_level - 0.3} 1.01m {vcm_level - 0.6} 30m {vcm_level - 0.6} 30.01m {vcm_level - 1.1} 31m {vcm_level - 1.1} 31.01m {vcm_level - 0.6})
RSP electrode_p inp 100k
RSN electrode_n inn 100k

* settle_n low for 20 ms after the end of each overload
VSETTLE settle_drive 0 pwl(0 {vdd} 1.01m {vdd} 1.011m 0 21.01m 0 21.011m {vdd} 30.01m {vdd} 30.011m 0 51.01m 0 51.011m {vdd})
RSETTLE settle_drive settle_n 10k

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

save outp outn xdut.in_p xdut.in_n xdut.vsettle settle_n electrode_p electrode_n
tran 10u 70m 0 20u

* Recovered means the output common mode back within 5 mV of its value before the overload and the difference within 5 mV of zero.
* Each time is taken from the end of its overload, and an error still above 5 mV at the next event or at the end prints no figure.
let output_cm = (v(outp) + v(outn)) / 2
let output_dm = v(outp) - v(outn)
meas tran initial_cm find output_cm at=0.9m
let output_error = (abs(output_cm - initial_cm) + abs(output_dm) + abs(abs(output_cm - initial_cm) - abs(output_dm))) / 2
meas tran step_error_end find output_error at=29.9m
meas tran pulse_error_end find output_error at=70m
meas tran step_recovered when output_error=5m fall=last from=1.01m to=29.9m
meas tran pulse_recovered when output_error=5m fall=last from=31.01m to=70m
if step_error_end < 5m & pulse_error_end < 5m
  let recovery_step_ms = 1000 * (step_recovered - 1.01m)
  let recovery_pulse_ms = 1000 * (pulse_recovered - 31.01m)
  let recovery_ms = max(recovery_step_ms, recovery_pulse_ms)
  print recovery_step_ms recovery_pulse_ms recovery_ms
else
  echo outputs did not recover
end

* OTA input common mode against its output common mode at the end
let input_cm_error = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
meas tran input_cm_error_end_mv find input_cm_error at=70m
let input_cm_error_mv = input_cm_error_end_mv
print input_cm_error_mv
.endc
.end
