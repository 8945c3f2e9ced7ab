* Ideal stand-in of the channel top's capacitors on in_p: standin_cin, standin_cf and standin_wire

.subckt top_cin plate ground
C1 plate ground {standin_cin}
.ends

.subckt top_cf plate ground
C1 plate ground {standin_cf}
.ends

.subckt top_wire plate ground
C1 plate ground {standin_wire}
.ends
