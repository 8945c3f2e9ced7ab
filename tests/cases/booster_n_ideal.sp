* Ideal booster_n: out = standin_rest - standin_gain * (sense - ref)

.subckt booster_n sense ref out vbias vdd vss
BOUT out vss v = {standin_rest} - {standin_gain} * (v(sense) - v(ref))
RBIAS vbias vss 1g
.ends
