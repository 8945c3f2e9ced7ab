* ota_offset: OTA input offset with ideal cascode gates, each output tied to the opposite input
.include ../ip/ota.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}

* tail and load units from diode-connected twins at 1 uA
ITAIL vdd vtail 1u
XTAIL vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ILOAD vload 0 1u
XLOAD vload vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gates: gn where booster_p holds it at every corner, and gp from a tenth of the PMOS
* cascode at its own current density with its source 0.35 V below the supply, as vref_p sits
VGN gn 0 1.03
VREFP vdd pref 0.35
XGP gp gp pref pref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
IGP gp 0 0.5u

XOTA in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn gn gp gp vload vcmfb vtail vdd 0 ota

* unity feedback
VFBP out_n in_p 0
VFBN out_p in_n 0

* ideal common-mode servo on vcmfb: a rising output common mode turns the driven loads down
VCM vcm 0 {vcm_level}
BCM vcmfb 0 v = {vdd} / 2 + {vdd} / 2 * tanh(1e4 * ((v(out_p) + v(out_n)) / 2 - v(vcm)))

.control
op
let offset_mv = 1000 * (v(in_p) - v(in_n))
let output_cm_v = (v(out_p) + v(out_n)) / 2

* an operating point that the servo does not hold is no offset
if abs(output_cm_v - v(vcm)) > 1e-3
  echo "error: the servo does not hold the output common mode ($&output_cm_v V)"
  quit 1
end
print offset_mv
print output_cm_v
.endc
.end
