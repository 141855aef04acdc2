.subckt block a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6
.ends block
