* Ideal stand-ins for the kit devices that benches use around the channel

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {2e-15 * (w + 0.15) * (l + 0.15)}
.ends
.param MC_MM_SWITCH=0
