* Ideal channel for the function bench: gain standin_gain between a high-pass pole at standin_hp_hz
* and a low-pass pole at standin_lp_hz, an output common mode standin_cm_mv above vcm that follows
* the electrodes' common mode by standin_cm_gain, and inputs standin_shift above vcm

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
BIP in_p 0 v = v(vcm) + {standin_shift}
BIN in_n 0 v = v(vcm) + {standin_shift}

* high pass
EDRIVE drive 0 inp inn 1
CHP drive hp 1p
RHP hp 0 {1 / (6.283185307179586 * 1e-12 * standin_hp_hz)}

* low pass
ELP lp_drive 0 hp 0 1
RLP lp_drive lp 1k
CLP lp 0 {1 / (6.283185307179586 * 1e3 * standin_lp_hz)}

BCM cm 0 v = v(vcm) + {standin_cm_mv / 1000} + {standin_cm_gain} * ((v(inp) + v(inn)) / 2 - v(vcm))
BOP outp 0 v = v(cm) + {standin_alive * standin_gain} / 2 * v(lp)
BON outn 0 v = v(cm) - {standin_alive * standin_gain} / 2 * v(lp)
.ends
