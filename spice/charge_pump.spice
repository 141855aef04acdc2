.subckt charge_pump vreg up upb dn dnb en band0 band1 nbias pbias vctrl vss

* logic inputs to vreg levels
xmp_enb enb en vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 1.8 v input keeps the pmos off
xmn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xmp_b0b band0b band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmn_b0b band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xmp_b1b band1b band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmn_b1b band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* local sink gate, cut by en
* the sink units run below the gate voltage of the nbias diode, so nbias is turned through a pmos pair into a local diode of the same units
xmn_ncopy nturn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua, copy of the nbias diode, gm/id 9.5 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_nsw pturn en nturn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side enable, no degeneration
xmp_pturn pturn pturn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua diode, pbias size, gm/id 6.6 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmp_nfeed ngate pturn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4.32 l=1 ad=1.253 as=1.253 pd=9.22 ps=9.22 $ 10.1 ua into ngate, 8% wider than xmp_pturn to offset the low drain voltage of the sinks, gm/id 6.6 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmn_ngate ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=2 nf=8 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 8 unit fingers of 0.84 um at l 2, 1.27 ua each, gm/id 11.4 simulated, l 2 for matching
xmn_noff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks off while disabled
xmn_ndec vss ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.4 pf on ngate against switch kicks

* sink, base of 23 units and segments of 2 and 5, so that icp times kvco at 600 mhz is within 4% across the bands
* every sink and source device is built from one unit finger, so the weights are finger counts
xmn_base nsum ngate vss vss sky130_fd_pr__nfet_01v8 w=19.32 l=2 nf=23 ad=5.603 as=5.603 pd=39.22 ps=39.22 $ 23 units, 28.6 ua, gm/id 11.5 simulated, l 2 for matching
xmn_seg0 nseg0 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 units, 2.5 ua, on for band0 low
xmn_sel0 nseg0 band0b nsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the drain so it adds no degeneration
xmn_seg1 nseg1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 nf=5 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 5 units, 6.2 ua, on for band1 low
xmn_sel1 nseg1 band1b nsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the drain so it adds no degeneration

* source, same weights
xmp_base psum pgate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=23 l=2 nf=23 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 23 units of 1 um at l 2, 28.6 ua, gm/id 6.1 simulated, 2 um2 units because pfet_01v8_lvt has about 3x the vth spread of nfet_01v8
xmp_seg0 pseg0 pgate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units, 2.5 ua, on for band0 low
xmp_sel0 pseg0 band0 psum vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, on with band0 at 0 v
xmp_seg1 pseg1 pgate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 units, 6.2 ua, on for band1 low
xmp_sel1 pseg1 band1 psum vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, on with band1 at 0 v

* steering switches and dummies
* off-going current goes to vrep, held at vctrl, so nsum and psum never leave the vctrl level
* both directions use the same nmos switch, so they turn on at the same gate level and their injection cancels in lock
* lvt and 3.2 um wide: the source-side switch sits at vctrl with its body at vss, and at vctrl 0.85 v at ss (gate at 1.71 v)
* an nfet_01v8 there has a threshold of 0.86 v and no gate drive left, the lvt device 0.70 v
xmn_up vctrl up nsum vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 75 mv across it at vctrl 0.85 v at ss, 30 ua
xmn_upoff vrep upb nsum vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matched to xmn_up
xmn_updummy vctrl upb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ half of xmn_up, cancels its channel charge
xmn_dn vctrl dn psum vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ same as xmn_up
xmn_dnoff vrep dnb psum vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matched to xmn_dn
xmn_dndummy vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ half of xmn_dn, cancels its channel charge

* replica branch for source and sink matching
xmp_rep prep pgate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7 units, 8.7 ua, about a third of the base source, gm/id 6.1 simulated, l 2 for matching
xmn_repsource match en prep vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt like xmn_dn, at about its current per width (8.7 ua against 33 ua in 3.2 um)
xmn_repsink match en nrep vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to xmn_repsource
xmn_rep nrep ngate vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=2 nf=7 ad=1.705 as=1.705 pd=12.34 ps=12.34 $ 7 units, 8.7 ua, about a third of the base sink, gm/id 11.5 simulated, l 2 for matching
xmp_mdec vreg match vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22 l=10 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ about 1.75 pf, dominant pole of the matching loop, under 1% overshoot with the wider pair and the gate load on pgate

* matching amplifier, moves pgate until the replica node equals vctrl
* the left branch carries what the pgate diode needs (4.9 ua) whatever the tail gives, so the tail current that
* the rising vctrl takes away comes off the right branch and becomes input offset: the tail is sized for balance
* near the top of the window and the pair is wide, to leave the tail more headroom there
xmp_atail atail pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10.9 ua tail from pbias with headroom, about 9.8 ua at vctrl 0.85 v, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xmp_ainp aleft match atail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id about 14 at 4.9 ua, lvt and wide for the 0.30 to 0.85 v window
xmp_ainn aright vctrl atail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmp_ainp
xmn_aleft aleft aleft vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.9 ua diode, gm/id 12.6 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_aright aright aright vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.8 ua diode, balances the pair, gm/id 13.8 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_acopy pgate aleft vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9.8 ua into the pgate diode, twice xmn_aleft, gm/id 12.8 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmp_adiode pgate pgate vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units, 9.8 ua, gm/id 6.1 simulated, puts the pgate pole above the loop crossover
xmp_poff pgate en vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sources off while disabled

* vrep follower
xmp_btail btail pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 ua design tail, 31 ua in lock with 0.23 v across it, covers the full unbalanced pump current
xmp_binp bleft vctrl btail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id 8.9 at 15 ua, lvt for the 0.35 to 0.65 v window
xmp_binn vrep vrep btail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xmp_binp, tables/gmid_pfet_01v8_lvt_l0p5.csv gm/id 8.9 at 16 ua
xmn_bleft bleft bleft vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 ua mirror diode, gm/id 10.7 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmn_bout vrep bleft vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 ua mirror output, gm/id 10.7 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xmp_rdec vreg vrep vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, holds vrep through short pulses

.ends charge_pump
