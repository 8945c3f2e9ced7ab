.subckt leaf a b c
R1 a b 1
.ends
