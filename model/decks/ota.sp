* model ota: the OTA with its boosters, CMFB and bias, open loop, for A(f), Cp, common-mode gains and noise
.include ../../ip/ota.spice
.include ../../ip/booster_p.spice
.include ../../ip/booster_n.spice
.include ../../ip/cmfb.spice
.include ../../ip/bias.spice
.include parameters.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

XOTA in_p in_n out_p out_n sn_p sn_n sp_p sp_n gn_p gn_n gp_p gp_n vload vcmfb vtail vdd 0 ota
XBNP sn_p vref_n gn_p vb_bp vdd 0 booster_p
XBNN sn_n vref_n gn_n vb_bp vdd 0 booster_p
XBPP sp_p vref_p gp_p vb_bn vdd 0 booster_n
XBPN sp_n vref_p gp_n vb_bn vdd 0 booster_n
XCMFB out_p out_n vcm vcmfb vb_cm vdd 0 cmfb
XBIAS ibias vcm in_p in_n settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias

* Each output feeds the opposite input through 1e15 Ohm, which carries no DC current, and the
* drive reaches the inputs through 1 F, so the inputs sit at the outputs' common mode.
RFBP out_n in_p 1e15 noisy=0
RFBN out_p in_n 1e15 noisy=0
VDM dm 0 dc 0 ac 1
VCMIN cm 0 dc 0 ac 0
EDP drive_p 0 vol = v(cm) + v(dm) / 2
EDN drive_n 0 vol = v(cm) - v(dm) / 2
VSENSE drive_p couple_p 0
CCP couple_p in_p 1
CCN drive_n in_n 1

* the next stage's 2 pF and the feedback network as the channel's outputs see it
XCLP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCLN out_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CFBP out_p 0 {feedback_load}
CFBN out_n 0 {feedback_load}

* outputs shorted to AC ground for the input admittance alone (1 F in that run)
CSHORTP out_p 0 1e-30
CSHORTN out_n 0 1e-30

.control
op
let offset_mv = 1000 * (v(in_p) - v(in_n))
print offset_mv
let input_cm_error_mv = 1000 * ((v(in_p) + v(in_n)) / 2 - (v(out_p) + v(out_n)) / 2)
print input_cm_error_mv

* differential drive: A(f)
ac dec 20 1m 100meg
let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
wrdata ota_gain.txt gain

* Cp: the input's admittance with the outputs held, so that no output-to-input coupling is
* multiplied by the open-loop gain (that coupling belongs to Cf in the channel)
alter cshortp = 1
alter cshortn = 1
ac lin 1 10 10
let input_admittance = (i(vsense) - (v(in_p) - v(out_n)) / 1e15) / v(in_p)
let cp_ota_pf = 1e12 * imag(input_admittance) / (2 * pi * 10)
let gp_ota_ps = 1e12 * real(input_admittance)
print cp_ota_pf gp_ota_ps
alter cshortp = 1e-30
alter cshortn = 1e-30

* common-mode drive: output difference and common mode per volt of input common mode
alter vdm acmag = 0
alter vcmin acmag = 1
ac dec 20 1m 100meg
let cm_to_dm = (v(out_p) - v(out_n)) / ((v(in_p) + v(in_n)) / 2)
let cm_to_cm = (v(out_p) + v(out_n)) / 2 / ((v(in_p) + v(in_n)) / 2)
wrdata ota_cm.txt cm_to_dm cm_to_cm

* noise of the output difference, referred to the differential drive
alter vdm acmag = 1
alter vcmin acmag = 0
noise v(out_p, out_n) vdm lin 500 0.5 250
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc
.end
