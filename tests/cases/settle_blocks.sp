* Ideal bias and pseudo-resistor for the settle bench: with settle_n low, vsettle is standin_on
* and the pseudo-resistor conducts like a junction, standin_settle_mohm at zero bias with a
* slope voltage of standin_slope_v, so its current saturates with the input below the output

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
BSETTLE vsettle vss v = {standin_on} * (v(settle_n) < v(vdd) / 2 ? 1 : 0)
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
BRES a b i = v(vsettle) * {standin_slope_v / (standin_settle_mohm * 1e6)} * (exp(v(a, b) / {standin_slope_v}) - 1)
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
RELN1 vel_n1 vss 1meg
RELN3 vel_n3 vss 1meg
.ends

.subckt well_follower in out vbias vdd vss
EFOLLOW out vss in vss 1
.ends
