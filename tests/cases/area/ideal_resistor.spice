.subckt block a b vss
r1 a b 1k
.ends block
