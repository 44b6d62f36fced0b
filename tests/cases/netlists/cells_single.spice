.subckt core a b
xstage a b stage
.ends
.subckt stage a b
r1 a b 1k
.ends
