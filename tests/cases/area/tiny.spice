.subckt unit a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ strip 0.3
.ends unit

.subckt block a b c vss
xm2 a b c vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.2 as=1.2
+ pd=8.6 ps=8.6
xr1 a b vss sky130_fd_pr__res_high_po_0p69 l=10
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
xc2 a b sky130_fd_pr__cap_mim_m3_2 w=10 l=5
xinv a vss vss c c b sky130_fd_sc_hd__inv_1
xu1 a b vss unit
xu2 b a vss unit
cwire_a a vss 1f $ estimated wire load
.ends block

.subckt top a b c vss
xb1 a b c vss block
xb2 b a c vss block
cwire_top a vss 2f $ estimated wire load
.ends top
