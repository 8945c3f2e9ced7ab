* loop_boost: loop gain of each of the four booster loops
.include ../ip/ota.spice
.include ../ip/booster_p.spice
.include ../ip/booster_n.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice
.include ../ip/pseudo_res.spice
.include ../ip/element_bias.spice
.include ../ip/well_follower.spice
.include ../ip/cin_array.spice

* Copy of the channel top with each booster output and the cascode gate
* that it drives brought out apart, so that the probes can sit between the two.
.subckt channel_boost inp inn outp outn gn_p gn_n gp_p gp_n cascode_gn_p cascode_gn_n cascode_gp_p cascode_gp_n
+ vcm ibias settle_n hp_mode vdd vss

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
XOTA in_p in_n outp outn sn_p sn_n sp_p sp_n cascode_gn_p cascode_gn_n cascode_gp_p cascode_gp_n vload vcmfb vtail vdd vss ota
XBNP sn_p vref_n gn_p vb_bp vdd vss booster_p
XBNN sn_n vref_n gn_n vb_bp vdd vss booster_p
XBPP sp_p vref_p gp_p vb_bn vdd vss booster_n
XBPN sp_n vref_p gp_n vb_bn vdd vss booster_n
XCMFB outp outn vcm vcmfb vb_cm vdd vss cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss bias

* estimated wiring
CWIP in_p vss 20f
CWIN in_n vss 20f
CWWP well_p vss 50f
CWWN well_n vss 50f

.ends channel_boost

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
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

XDUT inp inn outp outn booster_ncas_p booster_ncas_n booster_pcas_p booster_pcas_n
+ gate_ncas_p gate_ncas_n gate_pcas_p gate_pcas_n vcm ibias settle_n hp_mode vdd 0 channel_boost
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Tian probes, one pair for each loop
VPROBE_NCAS_P gate_ncas_p booster_ncas_p dc 0 ac 0
IPROBE_NCAS_P 0 booster_ncas_p dc 0 ac 0
VPROBE_NCAS_N gate_ncas_n booster_ncas_n dc 0 ac 0
IPROBE_NCAS_N 0 booster_ncas_n dc 0 ac 0
VPROBE_PCAS_P gate_pcas_p booster_pcas_p dc 0 ac 0
IPROBE_PCAS_P 0 booster_pcas_p dc 0 ac 0
VPROBE_PCAS_N gate_pcas_n booster_pcas_n dc 0 ac 0
IPROBE_PCAS_N 0 booster_pcas_n dc 0 ac 0

.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

* Each vector below is named after its loop. A failed measure then cannot
* pick up a value left behind by an earlier loop.
* A loop of the wrong sign starts near +180 degrees and would read as a margin
* above 180, so it prints none.
foreach loop ncas_p ncas_n pcas_p pcas_n
  alter @vprobe_{$loop}[acmag] = 1
  ac dec 40 1m 1g
  set voltage_run = $curplot
  let tv_{$loop} = -v(booster_{$loop}) / v(gate_{$loop})

  alter @vprobe_{$loop}[acmag] = 0
  alter @iprobe_{$loop}[acmag] = 1
  ac dec 40 1m 1g
  let forward_{$loop} = -i(vprobe_{$loop})
  let ti_{$loop} = (1 - forward_{$loop}) / forward_{$loop}
  alter @iprobe_{$loop}[acmag] = 0

  let tv_{$loop} = {$voltage_run}.tv_{$loop}
  let loop_gain_{$loop} = (tv_{$loop} * ti_{$loop} - 1) / (tv_{$loop} + ti_{$loop} + 2)
  let loop_gain_{$loop}_db = db(loop_gain_{$loop})
  let loop_phase_{$loop}_deg = 180 / pi * cph(loop_gain_{$loop})
  meas ac ugf_{$loop}_hz when loop_gain_{$loop}_db=0 fall=1
  meas ac phase_at_ugf_{$loop}_deg find loop_phase_{$loop}_deg at=ugf_{$loop}_hz
  let pm_{$loop}_deg = 180 + phase_at_ugf_{$loop}_deg
  let margin = pm_{$loop}_deg
  if margin < 180
    print pm_{$loop}_deg
  else
    echo $loop loop gain has the wrong sign
  end
end
.endc
.end
