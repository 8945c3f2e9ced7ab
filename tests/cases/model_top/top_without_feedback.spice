* the same top with its feedback capacitor on a node that is no output
.include parts.spice
.include leaf.spice
.subckt channel inp inn outp outn vcm ibias settle_n vdd vss
XCINP in_p inp parts_array
XCINN in_n inn parts_array
XCFP in_p out_x sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ feedback
XCFN in_n outp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XOTHER in_p outn vsettle leaf
CWIP in_p vss 20f
.ends channel
