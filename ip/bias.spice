* Bias network: every bias of the channel from the 1 uA reference

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss

* master diode
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA reference, moderate inversion

* vref_p: supply less the Vsg difference of a dense and a sparse pfet
XMPH pref_gate pref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dense diode, strong inversion
XMNH pref_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA
XMPF vss pref_gate vref_p vref_p sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, vref_p 0.29 to 0.36 V below the supply, room for the PMOS cascodes at the high swing end
XMPS vref_p vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA into the follower and the cascode replica

* cascode gate replica below vref_p
XMRC load_cascode load_cascode vref_p vref_p sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA cascode density at 0.5 uA
XMRCS load_cascode ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA

* vload: replica of one load unit and its cascode, drain held at vref_p
XMNL vload ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XMPL load_drain vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of one load unit
XMPLC vload load_cascode load_drain load_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ OTA cascode density at 1 uA

* booster_p tail bias
XMNB vb_bp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XMPB vb_bp vb_bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of the booster_p tail

* NMOS diodes, each fed from vload
XMPT vtail vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNT vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the OTA tail
XMPN vb_bn vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNN vb_bn vb_bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of the booster_n tail
XMPC vb_cm vload vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA
XMNC vb_cm vb_cm vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of each CMFB tail

* vref_n: lvt followers of the OTA inputs, so the input devices' Vds holds under an input common mode
XMRFP vdd in_p vref_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sparse lvt, vref_n 0.25 to 0.3 V above the input pair's source
XMRFN vdd in_n vref_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twin of XMRFP, the pair's common source drops the difference
XMRFS vref_n ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 60 nA for both followers

* settle control
Xsettle_inv_n settle_on settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
Xsettle_inv_p settle_on settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only

* settle mirror
* The sink is switched at its drain. A switch on its gate line briefly shorted ibias at each settle_n edge.
Xsettle_sink settle_sink ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 60 nA, a 1/17 copy of ibias
Xsettle_sink_on settle_bp settle_on settle_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries only the sink current
Xsettle_bp_off settle_bp settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the mirror gates at vdd while idle
Xsettle_diode1 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, about 7.5 nA, long for matching
Xsettle_diode2 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode3 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode4 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode5 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode6 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode7 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode8 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit

* replica amplifier
Xsettle_tail1 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_tail2 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_tail3 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_in_ref settle_fold vcm settle_tail settle_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VT leaves tail headroom at 1.62 V
Xsettle_in_fb settle_amp settle_src settle_tail settle_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xsettle_in_ref
Xsettle_load_d settle_fold settle_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to keep the mirror offset low
Xsettle_load_o settle_amp settle_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xsettle_load_d
Xsettle_comp vdd settle_amp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dominant pole, 130 kHz crossover with 83 degrees of margin
Xsettle_out_pass vsettle settle_on settle_amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens while idle so the pull-up never fights the amplifier

* replica of the settle device
* Ten copies at one mirror unit of eight give each copy about 0.75 nA, so the settle device near
* zero Vds sits inside 30 to 100 MOhm at every corner and crossing.
Xsettle_rep_src settle_src settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_rep1 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep2 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep3 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep4 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep5 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep6 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep7 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep8 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep9 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep10 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device

* idle pull-ups
Xsettle_pullup vsettle settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vsettle to vdd while idle
Xsettle_src_off settle_src settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks the replica high so each settle pulse starts with vsettle low

* estimated wiring
CWL vload vss 20f
CWT vtail vss 20f
CWRN vref_n vss 20f
CWRP vref_p vss 20f
CWSO settle_on vss 10f
CWSK settle_sink vss 2f
CWSB settle_bp vss 5f
CWST settle_tail vss 5f
CWSF settle_fold vss 5f
CWSA settle_amp vss 5f
CWSS settle_src vss 10f
CWSV vsettle vss 20f

.ends bias
