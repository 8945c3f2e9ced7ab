* model pseudo_res: one feedback element in each band, its conductance, capacitances, noise and DC sweep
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

* a is the OTA input side, b the output side. The well gets an ideal copy of a, as from the
* follower in the channel, so that the gate loop's current, noise and capacitance stay out of a.
VA a_drive 0 dc {vcm_level} ac 1
VASENSE a_drive a 0
VB b_sense 0 {vcm_level}
VBSENSE b b_sense 0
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
  ac lin 1 10 10
  let transfer = i(vbsense)
  let input = i(vasense)
  let g_pr_{$name}_ps = 1e12 * real(transfer)
  let c_ab_{$name}_ff = 1e15 * imag(transfer) / (2 * pi * 10)
  let c_a_{$name}_ff = 1e15 * imag(input) / (2 * pi * 10)
  print g_pr_{$name}_ps c_ab_{$name}_ff c_a_{$name}_ff

  noise v(noise_out) va lin 500 0.5 250
  setplot previous
  wrdata pseudo_res_noise_{$name}.txt onoise_spectrum

* The current out of a is femtoamperes, and a sweep that starts at one end of the range does not
* converge at 0 C, so each half starts at the operating point and steps outward.
  let above = vcm_level + 0.4
  let below = vcm_level - 0.4
  dc va $&vcm_level $&above 1m
  let across = v(a) - v(b)
  let current = i(vasense)
  wrdata pseudo_res_iv_{$name}_above.txt across current
  dc va $&vcm_level $&below -1m
  let across = v(a) - v(b)
  let current = i(vasense)
  wrdata pseudo_res_iv_{$name}_below.txt across current
end
.endc
.end
