* Bias network: every bias of the channel from the 1 uA reference

.subckt bias ibias vcm settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss

* master diode
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, moderate inversion

* vref_p: supply less the Vsg difference of a dense and a sparse pfet
XMPH pref_gate pref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dense diode, strong inversion
XMNH pref_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA
XMPF vss pref_gate vref_p vref_p sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sparse follower, 0.36 to 0.42 V below the supply over corners
XMPS vref_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA into the follower and the cascode replica

* cascode gate replica below vref_p
XMRC load_cascode load_cascode vref_p vref_p sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA cascode density at 0.5 uA
XMRCS load_cascode ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA

* vload: replica of one load unit and its cascode, drain held at vref_p
XMNL vload ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XMPL load_drain vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of one load unit
XMPLC vload load_cascode load_drain load_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ OTA cascode density at 1 uA

* booster_p tail bias
XMNB vb_bp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XMPB vb_bp vb_bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of the booster_p tail

* NMOS diodes, each fed from vload
XMPT vtail vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNT vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the OTA tail
XMPN vb_bn vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNN vb_bn vb_bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of the booster_n tail
XMPC vb_cm vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNC vb_cm vb_cm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of each CMFB tail

* vref_n: lvt follower of vcm, tracks vcm less the input pair's Vgs
XMRF vdd vcm vref_n vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ sparse lvt, 0.2 to 0.3 V above the input pair's source
XMRFS vref_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.25 uA

* settle gate bias
XMSU vsettle vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ placeholder pull-up

* estimated wiring
CWL vload vss 20f
CWT vtail vss 20f
CWRN vref_n vss 20f
CWRP vref_p vss 20f

.ends bias
