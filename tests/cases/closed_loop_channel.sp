* Ideal channel for closed_loop and ota_gain: OTA gain standin_ota (1 + standin_slope start_shift)
* between in_p, in_n and the outputs, closed-loop gain standin_gain (1 + standin_slope start_shift),
* and no output at all with standin_alive = 0

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
EIP in_p vcm inp inn {0.5 / (standin_ota / standin_gain)}
EIN in_n vcm inn inp {0.5 / (standin_ota / standin_gain)}
BOP outp 0 v = v(vcm) + {standin_alive * standin_ota * (1 + standin_slope * start_shift)} / 2 * (v(in_p) - v(in_n))
BON outn 0 v = v(vcm) - {standin_alive * standin_ota * (1 + standin_slope * start_shift)} / 2 * (v(in_p) - v(in_n))
.ends

* the input array as standin_units units, for a known Cin/Cf ratio
.subckt cin_array top bottom
C1 top bottom {standin_units * 2e-15 * 17.15 * 17.15}
.ends
