* cmfb_gain: the CMFB alone, output common mode and output difference to vcmfb
.include ../ip/cmfb.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}

* tail bias from a twin of the channel's vb_cm diode
IBIAS vdd vbias 1u
XMB vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outputs held at vcm, driven together first
VOP out_p 0 dc {vcm_level} ac 1
VON out_n 0 dc {vcm_level} ac 1

XDUT out_p out_n vcm vcmfb vbias vdd 0 cmfb

.control
op
let vcmfb_level = v(vcmfb)
print vcmfb_level

* positive when a rising output common mode raises vcmfb and so lowers the load current
ac lin 1 100 100
let cm_gain = real(v(vcmfb))
let cm_gain_db = db(v(vcmfb))
let cm_gain_sign = cm_gain / abs(cm_gain)
print cm_gain cm_gain_db cm_gain_sign
set common = "$&cm_gain_db"

* per volt of out_p - out_n; balanced pairs leave only rounding here, so the rejection
* means something only with mismatch
alter von ac = -1
ac lin 1 100 100
let dm_gain_db = db(v(vcmfb) / 2)
print dm_gain_db
let dm_rejection_db = $common - dm_gain_db
print dm_rejection_db
.endc
.end
