* Resistors in place of the kit transistors that bias the booster benches

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
RDIODE d s 1meg
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
RDIODE d s 1meg
.ends
