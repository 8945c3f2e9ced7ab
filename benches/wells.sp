* wells: operating point and high-pass corner with the substrate junction of every input-side n-well
.include ../ip/ota.spice
.include ../ip/booster_p.spice
.include ../ip/booster_n.spice
.include ../ip/cmfb.spice
.include ../ip/bias.spice
.include ../ip/pseudo_res.spice
.include ../ip/element_bias.spice
.include ../ip/well_follower.spice
.include ../ip/cin_array.spice

* The kit's ps2nw corner parameters live only in its older corner files.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1

* Planned well of one element's input side: the ten gate-loop diodes drawn as one ten-finger
* device (10 x 8 um of gate and 11 diffusions of 0.5 um, 86 um long), XMA (16.5 um) and the
* settle device (1.5 um) folded into three rows of about 35 um at a 0.8 um row pitch beside one
* n-tap row, inside an n-well of 36 x 4 um: 144 um2 and 80 um of edge.
.param well_area=144 well_edge=80

* Copy of the channel top with the wells' junctions to the substrate, which neither the pfet
* models nor the extraction make.
.subckt channel_wells inp inn outp outn vcm ibias settle_n hp_mode vdd vss

* input and feedback capacitors
XCINP in_p inp cin_array
XCINN in_n inn cin_array
XCFP in_p outn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCFN in_n outp sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* feedback elements, their input-side wells on followers of the inputs
XRFP in_p outn well_p vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XRFN in_n outp well_n vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XFWP in_p well_p vb_bn vdd vss well_follower
XFWN in_n well_n vb_bn vdd vss well_follower
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd vss element_bias

* well junctions, anode on the substrate
DWELLP vss well_p sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area} pj={well_edge}
DWELLN vss well_n sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area} pj={well_edge}

* amplifier
XOTA in_p in_n outp outn sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd vss ota
XBNP sn_p vref_n gn_p vb_bp vdd vss booster_p
XBNN sn_n vref_n gn_n vb_bp vdd vss booster_p
XBPP sp_p vref_p gp_p vb_bn vdd vss booster_n
XBPN sp_n vref_p gp_n vb_bn vdd vss booster_n
XCMFB outp outn vcm vcmfb vb_cm vdd vss cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd vss bias

* estimated wiring
CWIP in_p vss 20f
CWIN in_n vss 20f
CWWP well_p vss 50f
CWWN well_n vss 50f

.ends channel_wells

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

* band: hp_mode high for the monitoring band, low for the diagnostic band
.param monitoring=1
VHP hp_drive 0 {monitoring * vdd}
RHP hp_drive hp_mode 10k

* electrodes, driven differentially
VINP electrode_p 0 dc {vcm_level} ac 0.5
VINN electrode_n 0 dc {vcm_level} ac -0.5
RSP electrode_p inp 100k
RSN electrode_n inn 100k

XDUT inp inn outp outn vcm ibias settle_n hp_mode vdd 0 channel_wells
.nodeset v(xdut.in_p)={vcm_level} v(xdut.in_n)={vcm_level}
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let input_cm_error_mv = 1000 * ((v(xdut.in_p) + v(xdut.in_n)) / 2 - (v(outp) + v(outn)) / 2)
print input_cm_error_mv

* DC across each element, input side minus its output side
let element_dc_mv = 1000 * (v(xdut.in_p) - v(outn))
print element_dc_mv
let element_dc_mv = 1000 * (v(xdut.in_n) - v(outp))
print element_dc_mv
* each well's reverse current, drawn from its follower
let well_leak_fa = -1e15 * (@d.xdut.dwellp[id] + @d.xdut.dwelln[id]) / 2
print well_leak_fa

* high-pass corner, 3 dB under the gain at 10 Hz
ac dec 100 1m 100
let gain_db = db(v(outp) - v(outn))
meas ac midband_db find gain_db at=10
let corner_db = midband_db - 3
set corner_level = "$&corner_db"
meas ac f_hp_hz when gain_db=$corner_level rise=1
.endc
.end
