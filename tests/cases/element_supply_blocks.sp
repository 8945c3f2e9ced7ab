* Ideal blocks for element_supply, each drawing a set current from its own vdd

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
IDRAW vdd vss {standin_bias_ua * 1e-6}
EBN vb_bn vss vdd vss 0.5
EVS vsettle vss settle_n vss 1
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
IDRAW vdd vss {standin_element_bias_ua * 1e-6}
EELP vel_p vss vdd vss 0.5
EELN1 vel_n1 vss hp_mode vss 0.5
EELN3 vel_n3 vss vdd vss 0.5
.ends

.subckt well_follower in out vbias vdd vss
IDRAW vdd vss {standin_follower_ua * 1e-6}
EFOLLOW out vss in vss 1
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
IDRAW vdd vss {standin_element_ua * 1e-6}
R1 a b 1g
.ends
