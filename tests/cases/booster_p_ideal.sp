* Ideal booster_p: out = standin_rest - standin_gain * (sense - ref)

.subckt booster_p sense ref out vbias vdd vss
BOUT out vss v = {standin_rest} - {standin_gain} * (v(sense) - v(ref))
RBIAS vbias vss 1g
.ends
