* Ideal OTA, boosters, CMFB and bias for the offset bench: OTA gain standin_gain with an input
* offset of standin_offset_mv, an output common mode of standin_cm less vcmfb, a CMFB gain of
* standin_acm around 1.2 V, and with standin_alive = 0 both outputs stuck at vdd

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
BCM cm 0 v = {standin_cm} - v(vcmfb)
BOP out_p 0 v = {standin_alive} * (v(cm) + {standin_gain} / 2 * (v(in_p) - v(in_n) - {standin_offset_mv / 1000})) + ({1 - standin_alive}) * v(vdd)
BON out_n 0 v = {standin_alive} * (v(cm) - {standin_gain} / 2 * (v(in_p) - v(in_n) - {standin_offset_mv / 1000})) + ({1 - standin_alive}) * v(vdd)
RSNP sn_p vss 1meg
RSNN sn_n vss 1meg
RSPP sp_p vdd 1meg
RSPN sp_n vdd 1meg
.ends

.subckt booster_p sense ref out vbias vdd vss
EOUT out vss ref vss 1
RBIAS vbias vss 1g
.ends

.subckt booster_n sense ref out vbias vdd vss
EOUT out vss ref vss 1
RBIAS vbias vss 1g
.ends

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss
BOUT vcmfb vss v = 1.2 + {standin_acm} * ((v(out_p) + v(out_n)) / 2 - v(vcm))
RBIAS vbias vss 1g
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
VREFN vref_n vss 0.55
VREFP vref_p vss 1.456
.ends
