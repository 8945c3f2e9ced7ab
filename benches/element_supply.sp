* element_supply: supply current of the feedback elements' bias, gate loops and well followers
.include ../ip/bias.spice
.include ../ip/pseudo_res.spice
.include ../ip/element_bias.spice
.include ../ip/well_follower.spice

.param vcm_level=0.9
.param monitoring=1
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* the channel's bias on its own supply, the element's blocks on theirs
VDDE vdd_element 0 {vdd}
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd_element 0 element_bias
XFWP in_p well_p vb_bn vdd_element 0 well_follower
XFWN in_n well_n vb_bn vdd_element 0 well_follower
XRFP in_p outn well_p vsettle vel_p vel_n1 vel_n3 vdd_element 0 pseudo_res
XRFN in_n outp well_n vsettle vel_p vel_n1 vel_n3 vdd_element 0 pseudo_res

* OTA inputs and outputs held at the common mode
VINP in_p 0 {vcm_level}
VINN in_n 0 {vcm_level}
VOUTP outp 0 {vcm_level}
VOUTN outn 0 {vcm_level}

.control
op
let element_idd_ua = -1e6 * i(vdde)
print element_idd_ua
.endc
.end
