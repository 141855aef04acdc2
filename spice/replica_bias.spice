.subckt replica_bias vreg vctrl band0 band1 nbias vbn vss

* half-cell replica at half scale, input held on
xin rep vreg rtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of one input device
xtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ tables/gmid_nfet_01v8_l0p5.csv, gm/id 10.4 at 82 ua, half of the base tail
xld rep rep vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id 4.3 at 41 ua, half of one base diode load
xlc rep vctrl vreg vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ tables/gmid_pfet_01v8_lvt_l0p5.csv, gm/id 4.1 at 44 ua, half of one base vctrl load

* band lines to vreg levels
xbi0p band0b band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, as in the delay cell
xbi0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbt0p band0t band0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbt0n band0t band0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbi1p band1b band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbi1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xbt1p band1t band1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbt1n band1t band1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
cwire_band0b band0b vss 2f $ estimated wire load
cwire_band0t band0t vss 2f $ estimated wire load
cwire_band1b band1b vss 2f $ estimated wire load
cwire_band1t band1t vss 2f $ estimated wire load

* replica segment of weight 1
xsw1 rsrc1 band0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of the cell's load switch, same drop at half the current
xld1 rep rep rsrc1 vreg sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ half of the cell's segment diode
xlc1 rep vctrl rsrc1 vreg sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ half of the cell's segment vctrl load
xst1 rtail rgate1 vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ tables/gmid_nfet_01v8_l0p5.csv, gm/id 10.7 at 39 ua, half of the cell's segment tail
xgn1 rgate1 band0t vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the cell's gate switch
xgp1 rgate1 band0b vbn vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the cell's gate switch
xgo1 rgate1 band0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the idle tail off
cwire_rsrc1 rsrc1 vss 2f $ estimated wire load
cwire_rgate1 rgate1 vss 2f $ estimated wire load

* replica segment of weight 2
xsw2 rsrc2 band1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of the cell's load switch
xld2 rep rep rsrc2 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half of the cell's segment diode
xlc2 rep vctrl rsrc2 vreg sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half of the cell's segment vctrl load
xst2 rtail rgate2 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ half of the cell's segment tail
xgn2 rgate2 band1t vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the cell's gate switch
xgp2 rgate2 band1b vbn vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the cell's gate switch
xgo2 rgate2 band1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the idle tail off
cwire_rsrc2 rsrc2 vss 2f $ estimated wire load
cwire_rgate2 rgate2 vss 2f $ estimated wire load

* amplifier bias from nbias
xbn pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the 10 uA nbias diode, gm/id 9.5 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xbp pb pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode for the pmos tails, gm/id 6.6 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xat atail pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua design tail, 14 ua in lock with 0.19 v across it, runs with vctrl at vreg so the loop starts

* lvt pmos input amplifier, vbn rises when rep sits above vctrl
xa1 vbn vctrl atail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7.4 ua, gm/id 10.0 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv, input range down to 0 V
xa2 amir rep atail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xa1, 6.4 ua
xm1 vbn amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 1 mirror for low offset, gm/id 11.4 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
xm2 amir amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1

* vbn cap
* The pair pulls vbn down once it passes vmax, the gate voltage at which a tail unit
* carries about 1.4 times its current at vctrl 0.35 V (tt), to bound the ring current.
xrp vmax pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 14 ua reference, gm/id 7.0 simulated, l 1, longer than the 0.5 of tables/gmid_pfet_01v8_lvt_l0p5.csv
xrd vmax vmax vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ tables/gmid_nfet_01v8_l0p5.csv, gm/id 5.9 at 14 ua, tail device density at the cap
xc1 vbn vbn csrc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a sharp knee
xc2 vreg vmax csrc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xc1
xct csrc nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, above the amplifier tail so the cap wins, gm/id 9.1 simulated, l 1, longer than the 0.5 of tables/gmid_nfet_01v8_l0p5.csv
.ends replica_bias
