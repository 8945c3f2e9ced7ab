.subckt leaf a b c
R9 a b 2
.ends
