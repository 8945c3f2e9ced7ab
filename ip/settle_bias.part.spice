* Settle gate bias (fragment of .subckt bias)

* settle_n inverter
Xsettle_inv_n settle_on settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
Xsettle_inv_p settle_on settle_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* mirror gate switch
Xsettle_gate_pass settle_bn settle_on vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbn to gates only, no DC current
Xsettle_gate_off settle_bn settle_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sink gates at vss while idle

* PMOS bias
Xsettle_sink settle_bp settle_bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/20 of ibias
Xsettle_bp_off settle_bp settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the PMOS sources off while idle
Xsettle_diode1 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode2 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode3 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode4 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode5 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_diode6 settle_bp settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit

* follower amplifier
Xsettle_tail1 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_tail2 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_tail3 settle_tail settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_in_ref settle_fold vcm settle_tail settle_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VT leaves tail headroom at 1.62 V
Xsettle_in_fb settle_amp settle_src settle_tail settle_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xsettle_in_ref
Xsettle_load_d settle_fold settle_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to keep the mirror offset low
Xsettle_load_o settle_amp settle_fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xsettle_load_d
Xsettle_comp vdd settle_amp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dominant pole, inverted over the whole vsettle range
Xsettle_out_pass vsettle settle_on settle_amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens while idle so the pull-up never meets the amplifier output; carries no DC current

* replica
Xsettle_rep_src settle_src settle_bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
Xsettle_rep1 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep2 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep3 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep4 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep5 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep6 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep7 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep8 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device
Xsettle_rep9 vss vsettle settle_src settle_src sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the settle device

* idle pull-ups
Xsettle_pullup vsettle settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vsettle to VDD while idle
Xsettle_src_off settle_src settle_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ without it the idle amplifier latches through Xsettle_in_fb and fights the pull-up
