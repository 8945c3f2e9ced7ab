* Gain booster for a PMOS cascode: NMOS-input five-transistor stage

.subckt booster_n sense ref out vbias vdd vss

* tail
XMT tail vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, twin of the vb_bn diode

* input pair
XMREF mirror ref tail vss sky130_fd_pr__nfet_01v8 w=1.6 l=13 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID near 10, long for a large Vgs that lowers the output floor, 21 um2 for offset
XMSENSE out sense tail vss sky130_fd_pr__nfet_01v8 w=1.6 l=13 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID near 10, long for a large Vgs that lowers the output floor, 21 um2 for offset

* PMOS mirror
XMD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pair room under the diode
XMO out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode

* compensation
XCC out vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF dominant pole, the cascode gate alone leaves the loop without one

.ends booster_n
