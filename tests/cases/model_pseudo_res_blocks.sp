* Ideal stand-in of the bias, the element's bias and one feedback element. The element is
* standin_ohms between a and b in the monitoring band and standin_diagnostic_ohms in the
* diagnostic band, with standin_cab across and standin_ca from a to ground, so its conductance,
* capacitances and short-circuit noise 4kT/R are known in each band. The band comes from hp_mode
* through vel_n1.

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
ESETTLE vsettle vss vdd vss 1
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
EBAND vel_n1 vss hp_mode vss 1
RELN3 vel_n3 vss 1meg
.ends

* The monitoring band's share sits in parallel with the diagnostic resistor, through a noiseless
* behavioral switch on vel_n1; ngspice's own switch stays at roff in .ac.
.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
R1 a b {standin_diagnostic_ohms}
R2 a switched {1 / (1 / standin_ohms - 1 / standin_diagnostic_ohms)}
RSWITCH switched b r = 'v(vel_n1) > 0.9 ? 1e-3 : 1e30'
C1 a b {standin_cab}
C2 a 0 {standin_ca}
RGATE vsettle 0 1g noisy=0
.ends
