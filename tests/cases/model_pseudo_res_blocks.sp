* Ideal stand-in of the bias and one pseudo-resistor: standin_ohms between a and b with
* standin_cab across and standin_ca from a to ground, so the conductance, capacitances and
* short-circuit noise 4kT/R are known

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
ESETTLE vsettle vss vdd vss 1
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
R1 a b {standin_ohms}
C1 a b {standin_cab}
C2 a 0 {standin_ca}
RGATE vsettle 0 1g noisy=0
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
RELN1 vel_n1 vss 1meg
RELN3 vel_n3 vss 1meg
.ends

.subckt well_follower in out vbias vdd vss
EFOLLOW out vss in vss 1
.ends
