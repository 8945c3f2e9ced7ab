* Ideal CMFB for the cmfb_gain bench: vcmfb moves standin_acm per volt of output common mode and
* standin_adm per volt of output difference, and a resistor stands in for the bias diode

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss
BOUT vcmfb vss v = 1.2 + {standin_acm} * ((v(out_p) + v(out_n)) / 2 - v(vcm)) + {standin_adm} * (v(out_p) - v(out_n))
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
RDS d s 500k
.ends
