.subckt unit a vss
xm1 a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6
.ends unit

.subckt block a vss
xu1 a vss unit m=2
.ends block
