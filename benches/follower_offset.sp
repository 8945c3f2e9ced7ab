* follower_offset: well follower offset and supply current at the operating point
.include ../ip/well_follower.spice

.param vin_level=0.9
VDD vdd 0 {vdd}
VIN in 0 {vin_level}

* tail bias from a twin of the channel's vb_bn diode, its reference on a supply of its own
VREF vref 0 {vdd}
IBIAS vref vbias 1u
XMB vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

XDUT in out vbias vdd 0 well_follower

* the feedback element's well and its load current
COUT out 0 0.3p
ILOAD out 0 2n

.control
op
let follower_offset_mv = 1000 * (v(out) - v(in))
let follower_idd_na = -1e9 * i(vdd)
let off_level = abs(v(out) - v(in))
set off_level = "$&off_level"

* an output more than 50 mV from in is a dead or latched follower, not an offset
if $off_level lt 0.05
  print follower_offset_mv
  print follower_idd_na
else
  echo "error: out does not follow in"
end
.endc
.end
