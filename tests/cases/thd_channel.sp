* Ideal channel for the thd bench: with y = standin_gain * (v(inp) - v(inn)), the output difference
* is -y + standin_c2 * y^2 + standin_c3 * y^3 + standin_c4 * y^4 + standin_c5 * y^5, around
* standin_cm_mv above vcm. The OTA inputs start at vcm + start_offset and ramp at standin_rate_mv_s.

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
BIP in_p 0 v = v(vcm) + {start_offset} + {standin_rate_mv_s / 1000} * time
BIN in_n 0 v = v(vcm) + {start_offset} + {standin_rate_mv_s / 1000} * time

BLINEAR linear 0 v = {standin_gain} * (v(inp) - v(inn))
BDM dm 0 v = -v(linear) + {standin_c2} * v(linear) * v(linear) + {standin_c3} * v(linear) * v(linear) * v(linear)
+ + {standin_c4} * v(linear) * v(linear) * v(linear) * v(linear)
+ + {standin_c5} * v(linear) * v(linear) * v(linear) * v(linear) * v(linear)
BOP outp 0 v = v(vcm) + {standin_cm_mv / 1000} + v(dm) / 2
BON outn 0 v = v(vcm) + {standin_cm_mv / 1000} - v(dm) / 2
.ends
