* Ideal channel for the cmrr bench: differential gain standin_ad, common mode to differential
* standin_acd (1 + standin_slope start_shift), and its inputs standin_shift above the electrodes

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
VSHIFT shift 0 {standin_shift}
EIP in_p shift inp 0 1
EIN in_n shift inn 0 1
RIB ibias vss 1meg
BOP outp 0 v = v(vcm) + {standin_ad} / 2 * (v(inp) - v(inn)) + {standin_acd * (1 + standin_slope * start_shift)} / 2 * ((v(inp) + v(inn)) / 2 - v(vcm))
BON outn 0 v = v(vcm) - {standin_ad} / 2 * (v(inp) - v(inn)) - {standin_acd * (1 + standin_slope * start_shift)} / 2 * ((v(inp) + v(inn)) / 2 - v(vcm))
.ends
