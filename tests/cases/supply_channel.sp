* Ideal channel for the supply bench: standin_idd_ua from vdd, and a start-up current
* standin_start_ua that decays with a time constant of standin_start_ms

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
BIP in_p 0 v = v(vcm) + {standin_shift}
BIN in_n 0 v = v(vcm) + {standin_shift}
BIDD vdd vss i = 1e-6 * ({standin_idd_ua} + {standin_start_ua} * exp(-time / ({standin_start_ms * 1e-3})))
EOP outp 0 vcm 0 1
EON outn 0 vcm 0 1
.ends
