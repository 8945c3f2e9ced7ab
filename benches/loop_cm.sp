* loop_cm: loop gain of the common-mode feedback loop
.include ../ip/ota.spice
.include ../ip/booster_p.spice
.include ../ip/booster_n.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice
.include ../ip/pseudo_res.spice
.include ../ip/element_bias.spice
.include ../ip/well_follower.spice
.include ../ip/cin_array.spice

* Copy of the channel top with the CMFB output and the OTA's vcmfb port
* brought out apart, so that the probes can sit between the two.
.subckt channel_cm inp inn outp outn vcmfb_cmfb vcmfb_ota vcm ibias settle_n hp_mode vdd vss

* input and feedback capacitors
XCINP in_p inp cin_array
XCINN in_n inn cin_array
XCFP in_p outn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCFN in_n outp sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* feedback elements, their input-side wells on followers of the inputs
XRFP in_p outn well_p vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XRFN in_n outp well_n vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XFWP in_p well_p vb_bn vdd vss well_follower
XFWN in_n well_n vb_bn vdd vss well_follower
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd vss element_bias

* amplifier
XOTA in_p in_n outp outn sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb_ota vtail vdd vss ota
XBNP sn_p vref_n gn_p vb_bp vdd vss booster_p
XBNN sn_n vref_n gn_n vb_bp vdd vss booster_p
XBPP sp_p vref_p gp_p vb_bn vdd vss booster_n
XBPN sp_n vref_p gp_n vb_bn vdd vss booster_n
XCMFB outp outn vcm vcmfb_cmfb vb_cm vdd vss cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss bias

* estimated wiring
CWIP in_p vss 20f
CWIN in_n vss 20f
CWWP well_p vss 50f
CWWN well_n vss 50f

.ends channel_cm

.param vcm_level=0.9
VDD vdd 0 {vdd}
* 10 mV step of the reference at 10 us for the transient
VCM vcm 0 dc {vcm_level} pwl(0 {vcm_level} 10u {vcm_level} 10.1u {vcm_level + 0.01})
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* electrodes
VINP electrode_p 0 dc {vcm_level}
VINN electrode_n 0 dc {vcm_level}
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcmfb_cmfb vcmfb_ota vcm ibias settle_n hp_mode vdd 0 channel_cm
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Tian probes
VPROBE vcmfb_ota vcmfb_cmfb dc 0 ac 0
IPROBE 0 vcmfb_cmfb dc 0 ac 0

.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

* voltage injection
alter @vprobe[acmag] = 1
ac dec 40 1m 1g
set voltage_run = $curplot
let tv = -v(vcmfb_cmfb) / v(vcmfb_ota)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 1g
let forward = -i(vprobe)
let ti = (1 - forward) / forward

* loop gain and margin
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_gain_db=0 fall=1
meas ac phase_at_ugf_deg find loop_phase_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf_deg
* A loop of the wrong sign starts near +180 degrees and would read as a margin above 180,
* so it prints none.
if pm_deg < 180
  print pm_deg
else
  echo loop gain has the wrong sign
end

* output common mode after the 10 mV step, probes idle
alter @iprobe[acmag] = 0
tran 20n 60u
let output_cm = (v(outp) + v(outn)) / 2
meas tran cm_before find output_cm at=9u
meas tran cm_after find output_cm at=60u

* Both figures are taken against the value at 60 us. A common mode that has not taken the
* 10 mV step to within the 0.5 mV band by then is still moving, so it prints neither.
if abs(cm_after - cm_before - 10m) < 0.5m
  meas tran cm_peak max output_cm from=10u to=60u
  let cm_step_peak_pct = 100 * (cm_peak - cm_before) / (cm_after - cm_before)
  print cm_step_peak_pct
  let cm_step_error = abs(output_cm - cm_after)
  meas tran cm_step_settled when cm_step_error=0.5m fall=last
  let cm_step_settle_us = 1e6 * (cm_step_settled - 10.1u)
  print cm_step_settle_us
else
  echo output common mode did not take the step
end
.endc
.end
