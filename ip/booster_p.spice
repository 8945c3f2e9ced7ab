* Gain booster for an NMOS cascode: PMOS-input five-transistor stage

.subckt booster_p sense ref out vbias vdd vss

* tail
XMT tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, same density as the vb_bp diode

* input pair
XMREF mirror ref tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ standard VT in weak inversion, well on the tail: a Vsg that tracks the NMOS cascode's Vgs over the mixed corners, 40 um2 for offset
XMSENSE out sense tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches its partner

* NMOS mirror
XMD mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for gain
XMO out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for gain

.ends booster_p
