* t
.subckt tdiv a b
R1 a b 1k
.ends
