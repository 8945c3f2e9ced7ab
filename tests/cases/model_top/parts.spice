.subckt parts_array top bottom
C1 top bottom 1p
.ends
