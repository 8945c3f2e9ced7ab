* Feedback element: two pfet_01v8 in series, each gate held a replica Vsg below its own outer terminal

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss

* element
* XMA and the settle device share one diffusion on a, so each carries half of its junction
XMA mid gate_a a well sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.105 pd=1.42 ps=0.71 $ longest bin that passes the model check at ss
XMB mid gate_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin of XMA, so the current is odd in v(a) - v(b)

* settle device, in the driven well so that its drain junction on b reaches the follower and not a
Xsettle b vsettle a well sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.105 pd=1.42 ps=0.71 $ twin of the replica copies in the bias

* gate of XMA: down one dense diode, up one follower, down one diode, so its Vsg matches
* the element's current density times the ratio of the three densities
XD1a1 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same W bin as the element, so the loop tracks it over process
XD1a2 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a3 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a4 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a5 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a6 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a7 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a8 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a9 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1a10 n1_a n1_a well well sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI1a n1_a vel_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of the vel_n1 diode, 0.4 nA or about 70 pA by hp_mode
XM2a1 vss n1_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four copies at 1 nA each, still in weak inversion
XM2a2 vss n1_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XM2a3 vss n1_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XM2a4 vss n1_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI2a n2_a vel_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of the vel_p diode, 4 nA
XD3a1 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XD1
XD3a2 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a3 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a4 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a5 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a6 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a7 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a8 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a9 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3a10 gate_a gate_a n2_a n2_a sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI3a1 gate_a vel_n3 i3_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units of the vel_n3 diode in series, 100 pA
XI3a2 i3_a1 vel_n3 i3_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XI3a3 i3_a2 vel_n3 i3_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XI3a4 i3_a3 vel_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit

* gate of XMB: down one dense diode, up one follower, down one diode, so its Vsg matches
* the element's current density times the ratio of the three densities
XD1b1 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same W bin as the element, so the loop tracks it over process
XD1b2 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b3 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b4 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b5 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b6 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b7 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b8 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b9 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD1b10 n1_b n1_b b b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI1b n1_b vel_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of the vel_n1 diode, 0.4 nA or about 70 pA by hp_mode
XM2b1 vss n1_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four copies at 1 nA each, still in weak inversion
XM2b2 vss n1_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XM2b3 vss n1_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XM2b4 vss n1_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI2b n2_b vel_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of the vel_p diode, 4 nA
XD3b1 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XD1
XD3b2 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b3 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b4 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b5 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b6 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b7 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b8 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b9 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XD3b10 gate_b gate_b n2_b n2_b sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy
XI3b1 gate_b vel_n3 i3_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units of the vel_n3 diode in series, 100 pA
XI3b2 i3_b1 vel_n3 i3_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XI3b3 i3_b2 vel_n3 i3_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XI3b4 i3_b3 vel_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit

.ends pseudo_res
