.subckt cp_bias vreg en nbias pbias vss

* enable
xmp_enb enb en vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, en at 1.8 v keeps it off
xmn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* reference divider, 5/14 of vreg
xr_top1 vreg top1 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit, 5 ua divider
xr_top2 top1 top2 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top3 top2 top3 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top4 top3 top4 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top5 top4 top5 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top6 top5 top6 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top7 top6 top7 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top8 top7 top8 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top9 top8 tap vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_bot1 tap bot1 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_bot2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_bot3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_bot4 bot3 bot4 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_bot5 bot4 foot vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xmn_foot foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 ohm, under 0.2% of the lower leg

* forcing device and rb
xmp_ref pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias diode, 10 ua, interface size, gm/id 6.5 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmn_force pbias drive force vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tables/gmid_nfet_01v8_lvt_l0p5.csv, gm/id 21.5 at 10 ua, lvt and wide so the gate stays near 1.1 v, within the ota swing
xr_b1 force rb1 vss sky130_fd_pr__res_high_po_1p41 l=53 $ rb 4 x 12.5 k, filter width, 0.5 v gives 10 ua
xr_b2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=53 $ rb unit
xr_b3 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=53 $ rb unit
xr_b4 rb3 vss vss sky130_fd_pr__res_high_po_1p41 l=53 $ rb unit

* ota, pmos input with mirrored output
xmp_tail tail pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8.9 ua tail from pbias, gm/id 6.2 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmp_inl left tap tail vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id 10.9 at 4.1 ua, 1.0 ua/um
xmp_inr right force tail vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmp_inl, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 10.5 at 4.7 ua
xmn_left left left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.1 ua diode, l 1 for matching, gm/id 13.4 simulated, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_right right right vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmn_left, 4.7 ua, gm/id 12.8 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_turn turn right vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the right branch, gm/id 12.8 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmp_turn turn turn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.7 ua diode, gm/id 6.5 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmp_out drive turn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources the right branch current, gm/id 6.3 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmn_out drive left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the left branch current, gm/id 13.3 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_comp vss drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf mos cap, dominant pole on drive

* nbias diode
xmp_copy nbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua copy of pbias, gm/id 6.5 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmn_ref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias diode, 10 ua, interface size, gm/id 9.5 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv

* bias decoupling
xmp_pdec vreg pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, holds pbias against pump switch kicks
xmn_ndec vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, holds nbias against pump switch kicks

* start-up
* the loop has a zero-current state, so pbias is pulled down until nbias comes up
xmp_start start enb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long weak pull-up, under 1 ua
xmn_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once nbias is up
xmn_stoff start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start-up off while disabled
xmn_kick pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ few ua kick into pbias

* shutdown clamps
xmp_poff pbias en vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias to vreg while disabled
xmn_noff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nbias to vss while disabled
xmn_doff drive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forcing device off while disabled

.ends cp_bias
