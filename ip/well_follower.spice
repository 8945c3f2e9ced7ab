* Well follower: two-stage unity-gain buffer that drives an n-well to the OTA input

* The input pair and its cascodes sit in one isolated p-well (deep n-well) tied to tail. Keep that
* well off vss: with the substrate as body, the capacitance at in rises from 20 fF to about 0.9 pF.

.subckt well_follower in out vbias vdd vss

* tail
XMT tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 120 nA against the 1 uA 2/4 diode, 60 nA a side

* input pair
XMIN drain_in in tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 for 0.12 mV sigma, weak inversion for the most gm per nA, body on tail bootstraps the gate
XMFB drain_fb out tail tail sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twin of XMIN

* input cascodes, gates on in so that both pair drains sit one Vgs below in
XMCI first in drain_in tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt and wide: 0.12 V under the pair's Vgs keeps the pair saturated, 20 um2 adds 15 fF to in
XMCF mirror in drain_fb tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of XMCI

* mirror degeneration, 8 x 16 squares a side
XRD1 rdiode1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, 0.09 V at 60 nA cuts the mirror's gm to a third
XRD2 rdiode2 vss rdiode1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD3 rdiode3 vss rdiode2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD4 rdiode4 vss rdiode3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD5 rdiode5 vss rdiode4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD6 rdiode6 vss rdiode5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD7 rdiode7 vss rdiode6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit
XRD8 source_diode vss rdiode7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack unit, 128 um2 keeps the stack's own share under 0.03 mV
XRO1 rout1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD1
XRO2 rout2 vss rout1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD2
XRO3 rout3 vss rout2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD3
XRO4 rout4 vss rout3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD4
XRO5 rout5 vss rout4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD5
XRO6 rout6 vss rout5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD6
XRO7 rout7 vss rout6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD7
XRO8 source_out vss rout7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XRD8

* PMOS mirror, low-voltage cascoded so that both mirror drains sit at one voltage
XMD1 mdiode mirror source_diode vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ lvt for headroom at 1.62 V and 0 C, 2 x 1024 um2 for 0.07 mV a side, W/L 2 keeps in at 1.2 V inside the range at sf
XMD2 cascode_diode mirror mdiode vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ second half of the diode-side device
XMO1 mout mirror source_out vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ twin of XMD1
XMO2 cascode_out mirror mout vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ twin of XMD2
XMKD mirror vcasc cascode_diode vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion, low Vsg
XMKO first vcasc cascode_out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of XMKD

* cascode bias
XMB vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strongly inverted: the mirror's Vsd runs 0.10 V at 0 C to 0.16 V at 70 C, the cascodes keep 0.09 V
XMS1 vcasc vbias sink_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series for 30 nA
XMS2 sink_mid vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the bias sink

* second stage
XM2 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion keeps first inside the cascodes' window at 70 C, gm 2 to 3 uS
XMSK out vbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 200 nA, sets gm of XM2 for the second pole

* Miller compensation with a nulling resistor
XMZP zn vss first vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with XMZN 0.8 to 2.8 times 1/gm of XM2 at every corner: PMOS carries the hot corners, NMOS the cold
XMZN zn vdd first vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMZP
XMCA1 out zn out out sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regular pfet accumulates at small bias, lvt does not
XMCB1 zn out zn zn sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reversed twin: zn sits 0.1 V below to 0.6 V above out across corners
XMCA2 out zn out out sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3 pairs, 5 to 7.5 pF, put the crossover at 17 to 25 kHz, a third of the input pair's fT
XMCB2 zn out zn zn sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reversed twin
XMCA3 out zn out out sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ third pair
XMCB3 zn out zn zn sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reversed twin

.ends well_follower
