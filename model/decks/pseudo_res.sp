* model pseudo_res: one pseudo-resistor in normal operation, its conductance, capacitances, noise and I-V
.include ../../ip/bias.spice
.include ../../ip/pseudo_res.spice

.param vcm_level=0.9
VDD vdd 0 {vdd}
VCM vcm 0 {vcm_level}
IBIAS vdd ibias 1u
VSETTLE settle_n 0 {vdd}

XBIAS ibias vcm vcm vcm settle_n vtail vload vb_bp vb_bn vb_cm vref_n vref_p vsettle vdd 0 bias

* a is the OTA input side, b the output side; the current into b's source is the transfer current
VA a 0 dc {vcm_level} ac 1
VB b_sense 0 {vcm_level}
VBSENSE b b_sense 0
XRES a b vsettle pseudo_res

* the short-circuit current at b as a voltage, for .noise
HOUT noise_out 0 VBSENSE 1

.control
op
ac lin 1 10 10
let transfer = i(vbsense)
let input = -i(va)
let g_pr_ps = 1e12 * real(transfer)
let c_ab_ff = 1e15 * imag(transfer) / (2 * pi * 10)
let c_a_ff = 1e15 * imag(input) / (2 * pi * 10)
print g_pr_ps c_ab_ff c_a_ff

noise v(noise_out) va lin 500 0.5 250
setplot previous
wrdata pseudo_res_noise.txt onoise_spectrum

* the current from a to b against the voltage across, 0.4 V either way of vcm, for the long records
dc va 0.5 1.3 0.005
let across = v(a) - v(b)
let current = i(vbsense)
wrdata pseudo_res_iv.txt across current
.endc
.end
