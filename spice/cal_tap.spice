.subckt cal_tap vreg cal nbias vcal vss

* bias, on only while cal is asserted
xmn_bias pb nbias bsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy of the nbias diode
xmn_bsw bsw cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable in the source, under 10 mv at 10 ua
xmp_bias pb pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua diode, wide so the tail copy keeps a low saturation voltage
xmp_off pb cal vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off while cal is low
cwire_pb pb vss 2f $ estimated wire load

* load replica
* a load device of the delay cell at a fixed current, so vreg - vcal is the source-gate voltage at
* which a calibrated ring's loads carry that current density whatever |vtp| is
xmp_load rg rg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ the loads' length, 13 ua/um
xmn_ssw rg cal rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable in the drain, adds no degeneration
cwire_rg rg vss 2f $ estimated wire load

* reference current, 0.2 v over an n+ diffusion resistor
* the tap's current comes from a resistor of its own rather than from nbias: the high-resistance poly
* moves by 14% either way at the resistor corners, n+ diffusion by 7%, and its positive temperature
* coefficient lowers the current where the hot ring is fast
xr_top1 vreg dt1 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit, 10 ua divider, on only with cal
xr_top2 dt1 dt2 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top3 dt2 dt3 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top4 dt3 dt4 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top5 dt4 dt5 vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xr_top6 dt5 vref vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit, vref at 1/7 of vreg, 0.2 v
xr_bot1 vref dfoot vss sky130_fd_pr__res_high_po_0p69 l=41.3 $ 20 k unit
xmn_dfoot dfoot cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 ohm, under 1% of the lower leg
xmn_force rd drive fs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 37 ua, 0.9 ua/um keeps its saturation voltage near 0.1 v under vcal at ss -20 c
xr_nd1 fs nd1 vss sky130_fd_pr__res_generic_nd w=2 l=22.5 $ 4 x 1.35 k, 2 um wide so width tolerance adds little
xr_nd2 nd1 nd2 vss sky130_fd_pr__res_generic_nd w=2 l=22.5 $ unit
xr_nd3 nd2 nd3 vss sky130_fd_pr__res_generic_nd w=2 l=22.5 $ unit
xr_nd4 nd3 vss vss sky130_fd_pr__res_generic_nd w=2 l=22.5 $ unit, 5.4 k in all; 0.2 v gives 37 ua, which puts band 0 under 570 mhz at the fastest corner and band 3 over 602 mhz at the slowest

* forcing amplifier, pmos input near 0.2 v and a mirrored output that reaches the forcing gate
xmp_otail otail pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua copy of the bias diode
xmp_oref oleft vref otail otail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body at the source, weak inversion for a low source-gate voltage over inputs near 0.2 v, l 1 for matching
xmp_ofb oright fs otail otail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp_oref
xmn_oleft oleft oleft vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 ua diode, lvt and wide so the input pair keeps its source-drain voltage, l 1 for matching
xmn_oright oright oright vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmn_oleft
xmn_oturn oturn oright vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of the right branch
xmp_oturn oturn oturn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua diode, l 1 for matching
xmp_oout drive oturn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources the right branch current, reaches within 0.2 v of vreg
xmn_oout drive oleft vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the left branch current
xmn_ocomp vss drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, dominant pole on drive
xmn_ooff drive pboff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forcing device off while cal is low
xmp_pboff pboff cal vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter of cal on vreg
xmn_pboff pboff cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
cwire_fs fs vss 3f $ estimated wire load
cwire_rd rd vss 3f $ estimated wire load

* unity-gain buffer, pmos input for an input near 0.4 v
* the tail is both the sink and the source current that slews vctrl down from vreg, so it is
* 120 ua to leave at least 50 ua either way with nbias at the high resistor corner
xmp_tail tail pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=8 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 12 copies of the bias diode, 120 ua, vsd sat about 0.15 v
xmp_inp mir rg tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ body at the source for headroom at the fast hot corner, weak inversion
xmp_inn vcal vcal tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmp_inp
xmn_mir mir mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 ua mirror, l 1 for gain and matching
xmn_out vcal mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmn_mir
cwire_tail tail vss 3f $ estimated wire load
cwire_mir mir vss 2f $ estimated wire load
cwire_vcal vcal vss 5f $ estimated wire load

.ends cal_tap
