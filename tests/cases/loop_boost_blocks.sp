* Ideal blocks for loop_boost: each cascode's source follows its gate with gain
* standin_LOOP_gain and one pole at standin_LOOP_pole_hz, and each gate takes 9 MOhm. The boosters
* drive their outputs -standin_booster_p_gain (or -standin_booster_n_gain) per volt of sense above
* ref, with one pole at standin_booster_pole_hz, behind 1 MOhm. The OTA outputs sit at vcm, and the
* bias holds the OTA inputs standin_shift above them.

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
EOP out_p vss vcmfb vss 1
EON out_n vss vcmfb vss 1

* NMOS cascodes, gates resting at 1 V over sources at 0.5 V
VNREST nrest vss 1
RGNP gn_p nrest 9meg
RGNN gn_n nrest 9meg
BNP ncas_p vss v = 0.5 + {standin_ncas_p_gain} * (v(gn_p) - 1)
BNN ncas_n vss v = 0.5 + {standin_ncas_n_gain} * (v(gn_n) - 1)
RNP ncas_p sn_p 1e3
RNN ncas_n sn_n 1e3
CNP sn_p vss {1 / (2 * 3.141592653589793 * 1e3 * standin_ncas_p_pole_hz)}
CNN sn_n vss {1 / (2 * 3.141592653589793 * 1e3 * standin_ncas_n_pole_hz)}

* PMOS cascodes, gates resting at 1.1 V under sources at 1.5 V
VPREST prest vss 1.1
RGPP gp_p prest 9meg
RGPN gp_n prest 9meg
BPP pcas_p vss v = 1.5 + {standin_pcas_p_gain} * (v(gp_p) - 1.1)
BPN pcas_n vss v = 1.5 + {standin_pcas_n_gain} * (v(gp_n) - 1.1)
RPP pcas_p sp_p 1e3
RPN pcas_n sp_n 1e3
CPP sp_p vss {1 / (2 * 3.141592653589793 * 1e3 * standin_pcas_p_pole_hz)}
CPN sp_n vss {1 / (2 * 3.141592653589793 * 1e3 * standin_pcas_n_pole_hz)}
.ends

* The sense node is read through a buffer, so the cascode's pole stays its own.
.subckt booster_p sense ref out vbias vdd vss
BGAIN drive vss v = 1 - {standin_booster_p_gain} * (v(sense) - v(ref))
RPOLE drive pole 1e3
CPOLE pole vss {1 / (2 * 3.141592653589793 * 1e3 * standin_booster_pole_hz)}
EOUT source vss pole vss 1
ROUT source out 1meg
RBIAS vbias vss 1g
.ends

.subckt booster_n sense ref out vbias vdd vss
BGAIN drive vss v = 1.1 - {standin_booster_n_gain} * (v(sense) - v(ref))
RPOLE drive pole 1e3
CPOLE pole vss {1 / (2 * 3.141592653589793 * 1e3 * standin_booster_pole_hz)}
EOUT source vss pole vss 1
ROUT source out 1meg
RBIAS vbias vss 1g
.ends

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss
EOUT vcmfb vss vcm vss 1
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
EVS vsettle vss settle_n vss 1
VREFN vref_n vss 0.5
VREFP vref_p vss 1.5

* input shunts equal to the pseudo-resistors
BREF ref vss v = v(vcm) + {2 * standin_shift}
RSHP in_p ref 1g
RSHN in_n ref 1g

RTAIL vtail vss 1meg
RLOAD vload vdd 1meg
RBP vb_bp vdd 1meg
RBN vb_bn vss 1meg
RCM vb_cm vss 1meg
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
