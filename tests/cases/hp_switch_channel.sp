* Ideal channel for hp_switch, with a differential gain for each band

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg

* OTA inputs
BIP in_p vss v = v(vcm) + {standin_shift}
BIN in_n vss v = v(vcm) + {standin_shift}

* input difference through one pole
BDIFF difference vss v = v(inp) - v(inn)
RPOLE difference filtered 1k
CPOLE filtered vss {1 / (2 * 3.141592653589793 * 1e3 * standin_lp_hz)}

* Gain and common-mode step follow hp_mode linearly, so they move only on its 1 us edges.
BHIGH high vss v = v(hp_mode) / {vdd}
BDM dm vss v = ({standin_gain_low} + ({standin_gain_high} - {standin_gain_low}) * v(high)) * v(filtered)
+ + {standin_offset_mv / 1000}
BCM cm vss v = v(vcm) + {standin_cm_mv / 1000} + {standin_step_mv / 1000} * (1 - v(high))
BOP outp vss v = v(cm) + v(dm) / 2
BON outn vss v = v(cm) - v(dm) / 2
.ends
