.subckt loop_filter vreg vctrl vcal cal calb vss

* series branch, r and c1
xr_zero vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=11.82 $ 3 k, same width as rb in cp_bias so icp x r tracks
xc1_m3 zero vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 $ 72.7 pf, half of c1
xc1_m4 zero vreg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=40 $ 72.7 pf, stacked over the m3 half
cwire_zero zero vss 5f $ estimated wire load

* c2
* 4.3 pf here, the ring loads and the replica add about 0.5 pf of gate on vctrl
xc2 vctrl vreg sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6 m=2 $ 4.3 pf

* calibration divider, 5/13 of vreg (0.544 v), on only while cal is asserted
xr_top1 vreg top1 vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5.24 k unit, 16.1 k thevenin
xr_top2 top1 top2 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top3 top2 top3 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top4 top3 top4 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top5 top4 top5 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top6 top5 top6 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top7 top6 top7 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_top8 top7 vcal vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_bot1 vcal bot1 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_bot2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_bot3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_bot4 bot3 bot4 vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xr_bot5 bot4 foot vss sky130_fd_pr__res_high_po_0p69 l=10 $ divider unit
xmn_foot foot cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 80 ohm, moves vcal by under 1 mv
cwire_vcal vcal vss 2f $ estimated wire load
cwire_foot foot vss 1f $ estimated wire load

* calibration gate
xmn_gate vctrl cal vcal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the gate near 0.54 v, small to keep release charge low
xmp_gate vctrl calb vcal vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps while vctrl starts near vreg

.ends loop_filter
