* Well follower: five-transistor unity-gain buffer that drives an n-well to the OTA input

* The input pair sits in an isolated p-well (deep n-well) tied to tail, so its gate-to-body
* capacitance is bootstrapped and stays off the OTA input.

.subckt well_follower in out vbias vdd vss

* tail
XMT tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 125 nA under the 2/4 vbias diode

* input pair, two units a side, gates only on the OTA input
XMIN1 mirror in tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1600 um2 a side for offset
XMFB1 out out tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMIN
XMIN2 mirror in tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit
XMFB2 out out tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit

* PMOS mirror, four strings of three units a side
* Keep the strings long: at W/L of 8/3 a side the diode sits near the output's 0.9 V at ff_hot,
* where the wells' junctions leak most, so the pair and mirror see almost no Vds difference there.
* No cascodes: with them the follower's offset fell to 0.7 mV at every corner, but the AC solution
* of the channel then moved by up to 0.05 dB with the solver's pivoting.
XMD1a mirror mirror d1a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 6144 um2 a side, so the mirror adds less offset than the pair
XMD1b d1a mirror d1b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD1c d1b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD2a mirror mirror d2a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD2b d2a mirror d2b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD2c d2b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD3a mirror mirror d3a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD3b d3a mirror d3b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD3c d3b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD4a mirror mirror d4a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD4b d4a mirror d4b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMD4c d4b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO1a out mirror o1a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the diode strings
XMO1b o1a mirror o1b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO1c o1b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO2a out mirror o2a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO2b o2a mirror o2b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO2c o2b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO3a out mirror o3a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO3b o3a mirror o3b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO3c o3b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO4a out mirror o4a vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO4b o4a mirror o4b vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit
XMO4c o4b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit

.ends well_follower
