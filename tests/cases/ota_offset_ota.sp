* Ideal OTA for the ota_offset bench: differential gain standin_gain, input offset
* standin_offset_mv, and an output common mode of standin_cm less vcmfb

.subckt ota in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss
BCM cm 0 v = {standin_cm} - v(vcmfb)
BOP out_p 0 v = v(cm) + {standin_gain} / 2 * (v(in_p) - v(in_n) - {standin_offset_mv} / 1000)
BON out_n 0 v = v(cm) - {standin_gain} / 2 * (v(in_p) - v(in_n) - {standin_offset_mv} / 1000)
RSNP sn_p vss 1meg
RSNN sn_n vss 1meg
RSPP sp_p vdd 1meg
RSPN sp_n vdd 1meg
.ends

* bias twins of the bench as plain resistors
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 600k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 600k
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s 600k
.ends
