* booster_p_gain: DC gain from sense to out, ref at vref_n, out at the NMOS cascode gate level
.include ../ip/booster_p.spice

VDD vdd 0 {vdd}
VREF ref 0 {ref_level}

* tail bias from a twin of the channel's vb_bp diode
IBIAS vbias 0 1u
XMB vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

XDUT sense ref out vbias vdd 0 booster_p

* about the gate of the 120/1 um NMOS cascode
CLOAD out 0 1p

* Servo: out returns to sense through 1 GH, shifted down by the channel's out-to-ref distance,
* so that out rests at its channel level, and the 1 F capacitor hands sense to the drive. The
* servo path loads out only below about 0.1 Hz, so the gain is read at 1 Hz.
VSHIFT out shifted {out_level - ref_level}
LSERVO shifted sense 1e9
CDRIVE drive sense 1
VDRIVE drive 0 dc 0 ac 1
VLEVEL level 0 {out_level}

.control
op
let out_v = v(out)
print out_v
let off_level = abs(v(out) - v(level))
set off_level = "$&off_level"

* the gain counts only where out sits at its level and falls as sense rises
ac lin 1 1 1
let gain = v(out) / v(sense)
let gain_db = db(gain)
let inverting = real(gain) lt 0
if $off_level lt 0.05 and inverting
  print gain_db
else
  echo "error: gain read off its operating point or without inversion"
end
.endc
.end
