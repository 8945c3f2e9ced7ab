* Ideal blocks for wells, with a closed loop, known elements and known well diodes

* Signoff runs the deck at gmin=1e-18, and the default gmin across each well diode would add 0.9 pA
* to the current that the bench reads, so the stand-in sets it as signoff does.
.option gmin=1e-18

* n = 20 leaves the reverse current still depending on the well's voltage
.model sky130_fd_pr__model__parasitic__diode_ps2nw d is={standin_is} jsw={standin_jsw} n=20 ns=20

.param standin_cf = {2e-15 * 17.15 * 17.15}

* OTA of gain standin_gain with one pole, on an ideal common-mode loop
.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
BGAIN drive vss v = {standin_gain} * v(vtail) * (v(in_p) - v(in_n))
RPOLE drive pole 1k
CPOLE pole vss {1 / (2 * 3.141592653589793 * 1e3 * standin_pole_hz)}
BOP source_p vss v = v(vcmfb) + v(pole) / 2
BON source_n vss v = v(vcmfb) - v(pole) / 2
ROP source_p out_p 1k
RON source_n out_n 1k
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
BTAIL vtail vss v = v(settle_n) / {vdd}
EVS vsettle vss settle_n vss 1
* the inputs' draw, which crosses the elements
ILEAKP in_p vss {standin_leak_p_fa * 1e-15}
ILEAKN in_n vss {standin_leak_n_fa * 1e-15}
RLOAD vload vdd 1meg
RBP vb_bp vdd 1meg
RBN vb_bn vss 1meg
RCM vb_cm vss 1meg
RREFN vref_n vss 1meg
RREFP vref_p vdd 1meg
.ends

* standin_element_mv from a to b at no current, then standin_siemens times v(vel_n1)
.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
VSHIFT a shifted {standin_element_mv / 1000}
BELEMENT shifted b i = {standin_siemens} * v(vel_n1) * v(shifted, b)
.ends

* vel_n1 at 1 with hp_mode high and at standin_diagnostic_ratio with it low
.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
BELN1 vel_n1 vss v = {standin_diagnostic_ratio} + (1 - {standin_diagnostic_ratio}) * v(hp_mode) / {vdd}
RELN3 vel_n3 vss 1meg
.ends

.subckt well_follower in out vbias vdd vss
BFOLLOW out vss v = v(in) + {standin_follower_mv / 1000}
.ends

* a hundred units of Cf, so the 10 Hz gain is 40 dB
.subckt cin_array top bottom
C1 top bottom {100 * standin_cf}
.ends
