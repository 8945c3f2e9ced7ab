* ECG channel: capacitively coupled amplifier with a gain-boosted telescopic OTA

.include ota.spice
.include booster_p.spice
.include booster_n.spice
.include cmfb.spice
.include bias.spice
.include pseudo_res.spice
.include element_bias.spice
.include well_follower.spice
.include cin_array.spice

.subckt channel inp inn outp outn vcm ibias settle_n hp_mode vdd vss

* input and feedback capacitors, top plates on the OTA inputs
XCINP in_p inp cin_array
XCINN in_n inn cin_array
XCFP in_p outn sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ one 17 x 17 um unit (0.6 pF), the same unit as Cin so the ratio is exactly 100
XCFN in_n outp sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ one 17 x 17 um unit (0.6 pF), the same unit as Cin so the ratio is exactly 100

* feedback elements across the feedback capacitors, their input-side wells on followers of the inputs
XRFP in_p outn well_p vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XRFN in_n outp well_n vsettle vel_p vel_n1 vel_n3 vdd vss pseudo_res
XFWP in_p well_p vb_bn vdd vss well_follower
XFWN in_n well_n vb_bn vdd vss well_follower
XEB ibias hp_mode vel_p vel_n1 vel_n3 vdd vss element_bias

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

.ends channel
