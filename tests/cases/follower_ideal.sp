* Ideal well follower: out = in + standin_offset_mv with standin_idd_na drawn from vdd, and with
* standin_alive = 0 an output stuck at vss

.subckt well_follower in out vbias vdd vss
BOUT out vss v = {standin_alive} * (v(in) + {standin_offset_mv / 1000})
BIDD vdd vss i = {standin_idd_na * 1e-9}
RBIAS vbias vss 1g
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
RDIODE d s 1meg
.ends
