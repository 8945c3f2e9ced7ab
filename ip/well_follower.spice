* Well follower: unity-gain buffer from an OTA input to its element's n-well

.subckt well_follower in out vbias vdd vss

* tail
XMT tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 125 nA under the 2/4 vbias diode

* input pair, gates only on the OTA input
XMIN mirror in tail vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 for offset
XMFB out out tail vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMIN

* PMOS mirror
XMD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long for matching
XMO out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMD

.ends well_follower
