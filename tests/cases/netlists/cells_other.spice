.SUBCKT Core a b
r1 a b 2k
.ends
