* model pseudo_res_sweep: DC sweep of one feedback element in each band, its bias held at the bias block's operating point
.include ../../ip/pseudo_res.spice
.include ../../ip/element_bias.spice
.include element_point.spice

* The bias block's vref_p loop needs gmin stepping at every point of a DC sweep, about a second
* each, so ibias and vsettle are held at the values that pseudo_res.sp prints instead.
.param vcm_level=0.9
.csparam vcm_level={vcm_level}
VDD vdd 0 {vdd}
VIBIAS ibias 0 {ibias_level}
VSETTLE vsettle 0 {vsettle_level}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* a is the OTA input side at its virtual ground, with its well on an ideal copy of a, and b the
* output side, which is swept as the output moves it in the channel
VA a_drive 0 {vcm_level}
VASENSE a_drive a 0
VB b 0 {vcm_level}
EWELL well 0 a 0 1
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd 0 element_bias
XRES a b well vsettle vel_p vel_n1 vel_n3 vdd 0 pseudo_res

.control
let up = vcm_level + 0.4
let down = vcm_level - 0.4
set start = "$&vcm_level"
set up = "$&up"
set down = "$&down"
foreach band 1 0
  alterparam monitoring = $band
  reset
  if $band = 1
    set name = monitoring
  else
    set name = diagnostic
  end

* The current out of a is femtoamperes, and a sweep that starts at one end of the range does not
* converge at 0 C, so each half starts at the operating point and steps outward.
  dc vb $start $down -1m
  let across = v(a) - v(b)
  let current = i(vasense)
  wrdata pseudo_res_iv_{$name}_positive.txt across current
  dc vb $start $up 1m
  let across = v(a) - v(b)
  let current = i(vasense)
  wrdata pseudo_res_iv_{$name}_negative.txt across current
end
.endc
.end
