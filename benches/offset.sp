* offset: OTA input offset with its boosters, CMFB and bias, each output tied to the opposite input
.include ../ip/ota.spice
.include ../ip/booster_p.spice
.include ../ip/booster_n.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

XOTA in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd 0 ota
XBNP sn_p vref_n gn_p vb_bp vdd 0 booster_p
XBNN sn_n vref_n gn_n vb_bp vdd 0 booster_p
XBPP sp_p vref_p gp_p vb_bn vdd 0 booster_n
XBPN sp_n vref_p gp_n vb_bn vdd 0 booster_n
XCMFB out_p out_n vcm vcmfb vb_cm vdd 0 cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias

* unity feedback, 2 pF loads
VFBP out_n in_p 0
VFBN out_p in_n 0
XCLP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN out_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(in_p) + v(in_n)) / 2 - (v(out_p) + v(out_n)) / 2)
print input_cm_error_mv
let offset_mv = 1000 * (v(in_p) - v(in_n))
let output_cm_mv = 1000 * ((v(out_p) + v(out_n)) / 2 - v(vcm))

* The CMFB holds the outputs within tens of mV of vcm. Outputs lost to a rail tie the inputs
* together and read as no offset, so beyond 100 mV the bench gives no figure.
if abs(output_cm_mv) > 100
  echo "error: the outputs sit $&output_cm_mv mV from vcm"
  quit 1
end
print offset_mv
print output_cm_mv
.endc
.end
