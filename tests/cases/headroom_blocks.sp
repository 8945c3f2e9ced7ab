* Ideal channel and blocks for the headroom bench: every listed device is a level-1 MOSFET held by
* its own sources at Vdsat = standin_vdsat and Vds = Vdsat + margin, the margin standin_rest_mv in
* the channel and standin_swing_mv in the held amplifier, except the devices standin_one_id and
* standin_two_id at standin_one_place and standin_two_place (0 channel, 1 held). The OTA inputs
* sit standin_shift_mv above its outputs, which sit standin_cm_mv above vcm.

* Device ids count through the bench's lists in the order that it reads them (nfet, nfet_lvt,
* pfet, pfet_lvt), from 1. A booster's devices carry side p's id in id and side n's in id_n.
.func standin_margin(id, place) {id == standin_one_id && place == standin_one_place ? standin_one_mv :
+ (id == standin_two_id && place == standin_two_place ? standin_two_mv : (place ? standin_swing_mv : standin_rest_mv))}

.model standin_nmos nmos level=1 vto=0.5 kp=100u
.model standin_pmos pmos level=1 vto=-0.5 kp=100u

* The terminals stay open, so the circuit's nodes keep what the blocks give them. The side
* node reads 1 in a booster on side n.
.subckt sky130_fd_pr__nfet_01v8 d g s b side id=0 id_n=0 place=1
VGS gate 0 {0.5 + standin_vdsat}
BDS drain 0 v = {standin_vdsat} + (v(side) > 0.5 ? {standin_margin(id_n, place)} : {standin_margin(id, place)}) / 1000
Msky130_fd_pr__nfet_01v8 drain gate 0 0 standin_nmos
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b side id=0 id_n=0 place=1
VGS gate 0 {0.5 + standin_vdsat}
BDS drain 0 v = {standin_vdsat} + (v(side) > 0.5 ? {standin_margin(id_n, place)} : {standin_margin(id, place)}) / 1000
Msky130_fd_pr__nfet_01v8_lvt drain gate 0 0 standin_nmos
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b side id=0 id_n=0 place=1
VGS gate 0 {-0.5 - standin_vdsat}
BDS drain 0 v = -{standin_vdsat} - (v(side) > 0.5 ? {standin_margin(id_n, place)} : {standin_margin(id, place)}) / 1000
Msky130_fd_pr__pfet_01v8 drain gate 0 0 standin_pmos
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b side id=0 id_n=0 place=1
VGS gate 0 {-0.5 - standin_vdsat}
BDS drain 0 v = -{standin_vdsat} - (v(side) > 0.5 ? {standin_margin(id_n, place)} : {standin_margin(id, place)}) / 1000
Msky130_fd_pr__pfet_01v8_lvt drain gate 0 0 standin_pmos
.ends

* The cascode sources of side n sit 10 mV above those of side p, and the references between them.
.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss place=1
BOP out_p vss v = v(vcmfb) + 5000 * v(in_p, in_n)
BON out_n vss v = v(vcmfb) - 5000 * v(in_p, in_n)
VSNP sn_p vss 0.29
VSNN sn_n vss 0.31
VSPP sp_p vss 1.45
VSPN sp_n vss 1.47
RTAIL tail vss 1meg

XMT1 tail vtail vss vss vss sky130_fd_pr__nfet_01v8 id=1 place={place}
XMIP1 sn_n in_p tail vss vss sky130_fd_pr__nfet_01v8 id=2 place={place}
XMIN1 sn_p in_n tail vss vss sky130_fd_pr__nfet_01v8 id=3 place={place}
XMNCP out_p gn_p sn_p vss vss sky130_fd_pr__nfet_01v8_lvt id=20 place={place}
XMNCN out_n gn_n sn_n vss vss sky130_fd_pr__nfet_01v8_lvt id=21 place={place}
XMLFP1 sp_p vload vdd vdd vss sky130_fd_pr__pfet_01v8 id=22 place={place}
XMLFN1 sp_n vload vdd vdd vss sky130_fd_pr__pfet_01v8 id=23 place={place}
XMLCP sp_p vcmfb vdd vdd vss sky130_fd_pr__pfet_01v8_lvt id=30 place={place}
XMLCN sp_n vcmfb vdd vdd vss sky130_fd_pr__pfet_01v8_lvt id=31 place={place}
XMPCP out_p gp_p sp_p sp_p vss sky130_fd_pr__pfet_01v8_lvt id=34 place={place}
XMPCN out_n gp_n sp_n sp_n vss sky130_fd_pr__pfet_01v8_lvt id=35 place={place}
.ends

.subckt booster_p sense ref out vbias vdd vss place=1
BSIDE side vss v = v(sense) > v(ref) ? 1 : 0
VOUT out vss 0.9
RTAIL tail vdd 1meg
RMIRROR mirror vss 1meg

XMT tail vbias vdd vdd side sky130_fd_pr__pfet_01v8 id=24 id_n=25 place={place}
XMREF mirror ref tail tail side sky130_fd_pr__pfet_01v8 id=26 id_n=28 place={place}
XMSENSE out sense tail tail side sky130_fd_pr__pfet_01v8 id=27 id_n=29 place={place}
XMD mirror mirror vss vss side sky130_fd_pr__nfet_01v8 id=4 id_n=6 place={place}
XMO out mirror vss vss side sky130_fd_pr__nfet_01v8 id=5 id_n=7 place={place}
.ends

.subckt booster_n sense ref out vbias vdd vss place=1
BSIDE side vss v = v(sense) > v(ref) ? 1 : 0
VOUT out vss 0.9
RTAIL tail vss 1meg
RMIRROR mirror vdd 1meg

XMT tail vbias vss vss side sky130_fd_pr__nfet_01v8 id=8 id_n=11 place={place}
XMREF mirror ref tail vss side sky130_fd_pr__nfet_01v8 id=9 id_n=12 place={place}
XMSENSE out sense tail vss side sky130_fd_pr__nfet_01v8 id=10 id_n=13 place={place}
XMD mirror mirror vdd vdd side sky130_fd_pr__pfet_01v8_lvt id=36 id_n=38 place={place}
XMO out mirror vdd vdd side sky130_fd_pr__pfet_01v8_lvt id=37 id_n=39 place={place}
.ends

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss place=1
BOUT vcmfb vss v = v(vcm) + {standin_cm_mv / 1000}
RSENSED sensed vdd 1meg
RTAILP tail_p vss 1meg
RTAILN tail_n vss 1meg

XMTP tail_p vbias vss vss vss sky130_fd_pr__nfet_01v8 id=14 place={place}
XMTN tail_n vbias vss vss vss sky130_fd_pr__nfet_01v8 id=15 place={place}
XMOP sensed out_p tail_p vss vss sky130_fd_pr__nfet_01v8 id=16 place={place}
XMRP vcmfb vcm tail_p vss vss sky130_fd_pr__nfet_01v8 id=17 place={place}
XMON sensed out_n tail_n vss vss sky130_fd_pr__nfet_01v8 id=18 place={place}
XMRN vcmfb vcm tail_n vss vss sky130_fd_pr__nfet_01v8 id=19 place={place}
XMDS sensed sensed vdd vdd vss sky130_fd_pr__pfet_01v8_lvt id=32 place={place}
XMDC vcmfb vcmfb vdd vdd vss sky130_fd_pr__pfet_01v8_lvt id=33 place={place}
.ends

.subckt bias ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss
RIB ibias vss 1meg
VTAIL vtail vss 0.6
VLOAD vload vss 1
VBP vb_bp vss 1
VBN vb_bn vss 0.6
VBCM vb_cm vss 0.6
VREFN vref_n vss 0.3
VREFP vref_p vss 1.46
VSETTLE vsettle vss 0
.ends

.subckt pseudo_res a b well vsettle vel_p vel_n1 vel_n3 vdd vss
VSHIFT a mid {standin_shift_mv / 1000}
RPSEUDO mid b 1g
.ends

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss
CINP in_p inp 60p
CINN in_n inn 60p
CFP in_p outn 0.6p
CFN in_n outp 0.6p
XRFP in_p outn well_p vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XRFN in_n outp well_n vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XFWP in_p well_p vb_bn vdd vss well_follower
XFWN in_n well_n vb_bn vdd vss well_follower
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd vss element_bias

XOTA in_p in_n outp outn sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss ota place=0
XBNP sn_p vref_n gn_p vb_bp vdd vss booster_p place=0
XBNN sn_n vref_n gn_n vb_bp vdd vss booster_p place=0
XBPP sp_p vref_p gp_p vb_bn vdd vss booster_n place=0
XBPN sp_n vref_p gp_n vb_bn vdd vss booster_n place=0
XCMFB outp outn vcm vcmfb vb_cm vdd vss cmfb place=0
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss bias
.ends

.subckt element_bias ibias hp_mode vel_p vel_n1 vel_n3 vdd vss
RELP vel_p vss 1meg
RELN1 vel_n1 vss 1meg
RELN3 vel_n3 vss 1meg
.ends

.subckt well_follower in out vbias vdd vss
EFOLLOW out vss in vss 1
.ends
