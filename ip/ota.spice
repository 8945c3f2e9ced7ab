* Telescopic OTA, all four cascodes gain-boosted by external boosters

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss

* tail
XMT1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of the vtail diode, long L for CM rejection
XMT2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT3 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT4 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT6 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT7 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT8 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT9 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMT10 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* input pair, four fingers a side for the common-centroid array
XMIN1 sn_p in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 512 um2 a side sets the flicker noise
XMIN2 sn_p in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger
XMIN3 sn_p in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger
XMIN4 sn_p in_n tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger
XMIP1 sn_n in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 512 um2 a side sets the flicker noise
XMIP2 sn_n in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger
XMIP3 sn_n in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger
XMIP4 sn_n in_p tail vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ finger

* NMOS cascodes
XMNCP out_p gn_p sn_p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ lvt in weak inversion keeps Vgs under the booster_p headroom at ff_hot despite the body effect
XMNCN out_n gn_n sn_n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ lvt in weak inversion keeps Vgs under the booster_p headroom at ff_hot despite the body effect

* PMOS cascodes, well on source
XMPCP out_p gp_p sp_p sp_p sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt near weak inversion, a low Vsg keeps booster_n's sense device saturated at sf and 0 C
XMPCN out_n gp_n sp_n sp_n sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt near weak inversion, a low Vsg keeps booster_n's sense device saturated at sf and 0 C

* PMOS loads, four fixed units and one CMFB-driven unit a side
XMLFP1 sp_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA unit at the vload replica density, long L for low flicker noise
XMLFP2 sp_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLFP3 sp_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLFP4 sp_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLCP sp_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ CMFB-driven part, a copy of the lvt CMFB diode
XMLFN1 sp_n vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA unit at the vload replica density, long L for low flicker noise
XMLFN2 sp_n vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLFN3 sp_n vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLFN4 sp_n vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit
XMLCN sp_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ CMFB-driven part, a copy of the lvt CMFB diode

.ends ota
