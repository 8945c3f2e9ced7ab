* Pseudo-resistor with fast-settle device, sky130

.subckt pseudo_res a b vsettle

* back-to-back stack
Xstack_a mid a a a sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, so the zero-bias drain junction that dominates R is smallest
Xstack_b mid b b b sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as Xstack_a, mirrored so the stack is symmetric

* settle device
Xsettle b vsettle a a sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of the replica copies in the bias, minimum width for the least junction across Cf, well on a as in the stack

.ends pseudo_res
