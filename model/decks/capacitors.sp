* model capacitors: the channel top's input, feedback and wiring capacitors at in_p, one at a time at 10 Hz
.include top_capacitors.spice

VDRIVE drive 0 dc 0 ac 1
VCIN drive cin_top 0
VCF drive cf_top 0
VWIRE drive wire_top 0
XCIN cin_top 0 top_cin
XCF cf_top 0 top_cf
XWIRE wire_top 0 top_wire

.control
ac lin 1 10 10
let cin_pf = 1e12 * imag(i(vcin)) / (2 * pi * 10)
let cf_pf = 1e12 * imag(i(vcf)) / (2 * pi * 10)
let wire_pf = 1e12 * imag(i(vwire)) / (2 * pi * 10)
print cin_pf cf_pf wire_pf
.endc
.end
