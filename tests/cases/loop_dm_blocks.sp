* Ideal blocks for loop_dm: an OTA of differential gain standin_gain v(vtail) with one pole at
* standin_pole_hz, behind standin_ohms at each output, and no common-mode loop. The bias sets vtail
* to 1, or to standin_settle_scale with the fast settle on, and shunts each OTA input in the ratio of
* Cf to the 20 fF wiring, so the feedback factor is Cf / (Cf + 20 fF) at every frequency. The
* inputs then rest standin_shift (standin_settle_shift with the fast settle on) above the outputs.

.param standin_cf = {2e-15 * 17.15 * 17.15}
.param standin_rf = 1e9

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
BGAIN drive 0 v = {standin_gain} * v(vtail) * (v(in_p) - v(in_n))
RPOLE drive pole 1k
CPOLE pole 0 {1 / (2 * 3.141592653589793 * 1e3 * standin_pole_hz)}
BOP source_p 0 v = v(vcmfb) + v(pole) / 2
BON source_n 0 v = v(vcmfb) - v(pole) / 2
ROP source_p out_p {standin_ohms}
RON source_n out_n {standin_ohms}
RSNP sn_p vss 1meg
RSNN sn_n vss 1meg
RSPP sp_p vdd 1meg
RSPN sp_n vdd 1meg
.ends

.subckt booster_p sense ref out vbias vdd vss
ROUT out vss 1meg
.ends

.subckt booster_n sense ref out vbias vdd vss
ROUT out vdd 1meg
.ends

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss
EOUT vcmfb vss vcm vss 1
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
BTAIL vtail vss v = v(settle_n) > {vdd / 2} ? 1 : {standin_settle_scale}
EVS vsettle vss settle_n vss 1

* input shunts, in the ratio of the feedback branch
BREF ref vss v = v(vcm) + (v(settle_n) > {vdd / 2} ? {standin_shift} : {standin_settle_shift}) * {(standin_cf + 20e-15) / 20e-15}
RSHP in_p ref {standin_rf * standin_cf / 20e-15}
RSHN in_n ref {standin_rf * standin_cf / 20e-15}

RLOAD vload vdd 1meg
RBP vb_bp vdd 1meg
RBN vb_bn vss 1meg
RCM vb_cm vss 1meg
RREFN vref_n vss 1meg
RREFP vref_p vdd 1meg
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
R1 a b {standin_rf}
.ends

* the input array is left open, so the electrodes take no part in the loop
.subckt cin_array top bottom
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
RELN1 vel_n1 vss 1meg
RELN3 vel_n3 vss 1meg
.ends

.subckt well_follower in out vbias vdd vss
EFOLLOW out vss in vss 1
.ends
