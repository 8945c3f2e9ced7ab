* Ideal stand-in of the OTA with its boosters, CMFB and bias: differential gain standin_a0 with
* one pole at standin_pole_hz, input offset standin_vos, common-mode to differential gain
* standin_acd, common-mode gain standin_acc, standin_cp from each input to ground, and the
* thermal noise of standin_rn in series with each input, so the differential input noise is
* 8kT standin_rn

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
RNP in_p sense_p {standin_rn}
RNN in_n sense_n {standin_rn}
CPP in_p 0 {standin_cp}
CPN in_n 0 {standin_cp}
BGAIN 0 internal i = (v(sense_p) - v(sense_n) + {standin_vos}) * 1u
RGAIN internal 0 {standin_a0 / 1u}
CGAIN internal 0 {1u / (6.283185307179586 * standin_pole_hz * standin_a0)}
BCM common 0 v = (v(sense_p) + v(sense_n)) / 2 - v(vcmfb)
BOP out_p 0 v = v(vcmfb) + {standin_acc} * v(common) + (v(internal) + {standin_acd} * v(common)) / 2
BON out_n 0 v = v(vcmfb) + {standin_acc} * v(common) - (v(internal) + {standin_acd} * v(common)) / 2
.ends

.subckt booster_p sense reference out bias vdd vss
ROUT out vss 1meg
.ends

.subckt booster_n sense reference out bias vdd vss
ROUT out vss 1meg
.ends

.subckt cmfb outp outn vcm vcmfb vb_cm vdd vss
EFB vcmfb vss vcm vss 1
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
RREF vref_n vss 1meg
RREFP vref_p vss 1meg
RBP vb_bp vss 1meg
RBN vb_bn vss 1meg
.ends
