* Ideal channel for the noise bench: gain standin_gain, and the thermal noise of
* standin_ohms (1 + standin_slope start_shift) in series with the positive input

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
RIB ibias vss 1meg
RNOISE inp in_p {standin_ohms * (1 + standin_slope * start_shift)}
EIN in_n 0 inn 0 1
EOP outp vcm in_p in_n {standin_gain / 2}
EON outn vcm in_n in_p {standin_gain / 2}
.ends
