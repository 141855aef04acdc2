.subckt loop_filter vreg vctrl vcal cal calb vss

* series branch, r and c1
xr_zero vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=11.82 $ 3 k, same width as rb in cp_bias so icp x r tracks
xc1_m3 zero vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=40 $ 72.7 pf, half of c1
xc1_m4 zero vreg sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=40 $ 72.7 pf, stacked over the m3 half
cwire_zero zero vss 5f $ estimated wire load

* c2
* 4.3 pf here, the ring loads and the replica add about 0.5 pf of gate on vctrl
xc2 vctrl vreg sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6 m=2 $ 4.3 pf

* calibration gate
xmn_gate vctrl cal vcal vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the gate over the low half of vcal's range, small to keep release charge low
xmp_gate vctrl calb vcal vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps while vctrl starts near vreg

.ends loop_filter
