* Common-mode feedback: differential difference pair against vcm

.subckt cmfb out_p out_n vcm vcmfb vbias vdd vss

* tails
XMTP tail_p vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, twin of the vb_cm diode
XMTN tail_n vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, twin of the vb_cm diode

* pairs: output-sensing drains to one diode, vcm-sensing drains to the vcmfb diode
XMOP sensed out_p tail_p vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion for a wider linear range
XMRP vcmfb vcm tail_p vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its partner
XMON sensed out_n tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion for a wider linear range
XMRN vcmfb vcm tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its partner

* diodes
XMDS sensed sensed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twin of the vcmfb diode keeps both drains alike
XMDC vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 with each driven load part

* estimated wiring
CWTP tail_p vss 5f
CWTN tail_n vss 5f
CWS sensed vss 5f
CWC vcmfb vss 20f

.ends cmfb
