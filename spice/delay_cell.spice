.subckt delay_cell vreg inp inn outp outn vctrl vbn band0 band1 vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xm4 outn outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xm5 outn vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xm6 outp outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xm7 outp vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends delay_cell
