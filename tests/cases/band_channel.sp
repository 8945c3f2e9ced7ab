* Ideal channel for the band bench: gain standin_gain between a high-pass pole at standin_hp_hz
* (standin_hp_diag_hz with hp_mode low)
* and a low-pass pole at standin_lp_hz, inputs standin_shift above vcm, and a leak of standin_leak
* times gmin on the high-pass node, so that lowering gmin moves the high-pass pole by a known step

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
BIP in_p 0 v = v(vcm) + {standin_shift}
BIN in_n 0 v = v(vcm) + {standin_shift}

* high pass
EDRIVE drive 0 inp inn 1
CHP drive hp 1p
BHP hp 0 i = v(hp) * 6.283185307179586e-12 * (v(hp_mode) > v(vdd) / 2 ? {standin_hp_hz} : {standin_hp_diag_hz})

* gmin leak
* A junction held 1 V in reverse conducts gmin alone, so FSENSE mirrors standin_leak times the
* current of one that follows the high-pass node. A second junction at a fixed 1 V takes out the
* constant part, and the reverse bias keeps a negative leak from finding a forward solution.
EFOLLOW follow reverse hp 0 1
VREVERSE reverse 0 -1
VSENSE follow sense 0
DSENSE sense 0 junction
VFIXED reverse fixed 0
DFIXED fixed 0 junction
FSENSE hp 0 VSENSE {standin_leak}
FFIXED hp 0 VFIXED {-standin_leak}
.model junction d is=1e-30

* low pass
ELP lp_drive 0 hp 0 1
RLP lp_drive lp 1k
CLP lp 0 {1 / (6.283185307179586 * 1e3 * standin_lp_hz)}

BOP outp 0 v = v(vcm) + {standin_alive * standin_gain} / 2 * v(lp)
BON outn 0 v = v(vcm) - {standin_alive * standin_gain} / 2 * v(lp)
.ends
