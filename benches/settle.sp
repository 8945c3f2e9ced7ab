* settle: resistance of one pseudo-resistor with settle_n low, and its current with the input 150 mV low
.include ../ip/channel.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 0

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

XBIAS ibias vcm vcm vcm settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias

* a is the OTA input side, b the output side at vcm
VA a 0 dc {vcm_level} ac 1
VB b 0 {vcm_level}
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd 0 element_bias
XRES a b a vsettle vel_p vel_n1 vel_n3 vdd 0 pseudo_res

.control
op
ac lin 1 1 1
let settle_mohm = 1e-6 / mag(i(va))
print settle_mohm

* input 150 mV below the output, the slow direction for the device on the output side
alter va dc = 0.75
op
let settle_low_na = 1e9 * abs(i(va))
print settle_low_na
.endc
.end
