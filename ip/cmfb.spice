* Common-mode feedback: differential difference pair against vcm

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss

* tails
XMTP tail_p vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, wide for a low Vdsat at the low output, twin of the vb_cm diode
XMTN tail_n vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, wide for a low Vdsat at the low output, twin of the vb_cm diode

* pairs: output-sensing drains to one diode, vcm-sensing drains to the vcmfb diode
XMOP sensed out_p tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion: a low Vgs leaves the tail room at the low output, odd-order nonlinearity cancels across the pairs
XMRP vcmfb vcm tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its partner
XMON sensed out_n tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion: a low Vgs leaves the tail room at the low output, odd-order nonlinearity cancels across the pairs
XMRN vcmfb vcm tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its partner

* diodes
XMDS sensed sensed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of the vcmfb diode keeps both drains alike
XMDC vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt leaves the high-side pair room at sf, 1.62 V and 0 C, 1:1 with each driven load part

.ends cmfb
