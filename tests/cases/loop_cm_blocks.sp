* Ideal blocks for loop_cm: the CMFB moves vcmfb standin_cmfb_gain per volt of output common mode
* above vcm, with one pole at standin_cmfb_pole_hz, behind 1 MOhm. The OTA loads vcmfb with 9 MOhm
* and moves its output common mode -standin_ota_gain per volt of vcmfb, with one pole at
* standin_ota_pole_hz, and has no differential gain. The bias holds the OTA inputs standin_shift
* above the outputs.

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
VREST rest vss 1.2
RIN vcmfb rest 9meg
BGAIN drive vss v = 0.9 - {standin_ota_gain} * (v(vcmfb) - 1.2)
RPOLE drive pole 1e3
CPOLE pole vss {1 / (2 * 3.141592653589793 * 1e3 * standin_ota_pole_hz)}
EOP out_p vss pole vss 1
EON out_n vss pole vss 1
RSNP sn_p vss 1meg
RSNN sn_n vss 1meg
RSPP sp_p vdd 1meg
RSPN sp_n vdd 1meg
.ends

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss
BSENSE drive vss v = 1.2 + {standin_cmfb_gain} * ((v(out_p) + v(out_n)) / 2 - v(vcm))
RPOLE drive pole 1e3
CPOLE pole vss {1 / (2 * 3.141592653589793 * 1e3 * standin_cmfb_pole_hz)}
EOUT source vss pole vss 1
ROUT source vcmfb 1meg
.ends

.subckt booster_p sense ref out vbias vdd vss
ROUT out vss 1meg
.ends

.subckt booster_n sense ref out vbias vdd vss
ROUT out vdd 1meg
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
EVS vsettle vss settle_n vss 1

* input shunts equal to the pseudo-resistors
BREF ref vss v = v(vcm) + {2 * standin_shift}
RSHP in_p ref 1g
RSHN in_n ref 1g

RTAIL vtail vss 1meg
RLOAD vload vdd 1meg
RBP vb_bp vdd 1meg
RBN vb_bn vss 1meg
RCM vb_cm vss 1meg
RREFN vref_n vss 1meg
RREFP vref_p vdd 1meg
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
R1 a b 1g
.ends

* the input array is left open, so the electrodes take no part in the loops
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
