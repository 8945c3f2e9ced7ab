* model pseudo_res: one feedback element in each band, its conductance, capacitances and noise, and the bias point for its DC sweep
.include ../../ip/bias.spice
.include ../../ip/pseudo_res.spice
.include ../../ip/element_bias.spice

.param vcm_level=0.9
.csparam vcm_level={vcm_level}
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

XBIAS ibias vcm vcm vcm settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias

* a is the OTA input side, b the output side, and every figure is the current out of a. The well
* gets an ideal copy of a, as from the follower in the channel, so that the gate loop's current,
* noise and capacitance stay out of a.
VA a_drive 0 dc {vcm_level} ac 1
VASENSE a_drive a 0
VB b 0 dc {vcm_level} ac 0
EWELL well 0 a 0 1
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd 0 element_bias
XRES a b well vsettle vel_p vel_n1 vel_n3 vdd 0 pseudo_res

* the short-circuit current out of a as a voltage, for .noise
HOUT noise_out 0 VASENSE 1

.control
foreach band 1 0
  alterparam monitoring = $band
  reset
  if $band = 1
    set name = monitoring
  else
    set name = diagnostic
  end

  op
  if $band = 1
    let ibias_v = v(ibias)
    let vsettle_v = v(vsettle)
    print ibias_v vsettle_v
  end

* The conductance from b into a is read at 1 mHz, under every high-pass corner. At 10 Hz its
* real part in the diagnostic band reads up to a third low at some operating points.
  alter va acmag = 0
  alter vb acmag = 1
  ac lin 1 1m 1m
  let g_pr_{$name}_ps = -1e12 * real(i(vasense))
  print g_pr_{$name}_ps

  noise v(noise_out) va lin 500 0.5 250
  setplot previous
  wrdata pseudo_res_noise_{$name}.txt onoise_spectrum

* The capacitances at 10 Hz jump by a few fF with the sign of the microvolts across the devices
* at the operating point, so each is the mean of b 1 mV above and 1 mV below a, two states that
* the channel's output swings through.
  set c_a_total = 0
  set c_ab_total = 0
  foreach shift 1e-3 -1e-3
    let b_level = vcm_level + $shift
    alter vb dc = $&b_level
    op
    alter va acmag = 1
    alter vb acmag = 0
    ac lin 1 10 10
    let c_a_total = $c_a_total + 1e15 * imag(i(vasense)) / (2 * pi * 10)
    set c_a_total = "$&c_a_total"
    alter va acmag = 0
    alter vb acmag = 1
    ac lin 1 10 10
    let c_ab_total = $c_ab_total - 1e15 * imag(i(vasense)) / (2 * pi * 10)
    set c_ab_total = "$&c_ab_total"
  end
  let c_a_{$name}_ff = $c_a_total / 2
  let c_ab_{$name}_ff = $c_ab_total / 2
  print c_ab_{$name}_ff c_a_{$name}_ff
end
.endc
.end
