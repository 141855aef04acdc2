.subckt cal_tap vreg cal nbias vcal vss

* bias, on only while cal is asserted
xmn_bias pb nbias bsw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy of the nbias diode
xmn_bsw bsw cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable in the source, under 10 mv at 10 ua
xmp_bias pb pb vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua diode, wide so the tail copy keeps a low saturation voltage
xmp_off pb cal vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail off while cal is low
cwire_pb pb vss 2f $ estimated wire load

* load replica
* a load device of the delay cell at a fixed share of the reference current, so vreg - vcal is the
* source-gate voltage at which a calibrated ring's loads carry that current density whatever |vtp| is
xmp_load rg rg vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ the loads' length, 14 ua/um, which centres the four bands on 500 to 700 mhz between ss and ff
xmn_sink1 rs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy of the nbias diode
xmn_sink2 rs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy
xmn_sink3 rs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy
xmn_sink4 rs nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy
xmn_ssw rg cal rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable in the drain, adds no degeneration
cwire_rg rg vss 2f $ estimated wire load
cwire_rs rs vss 2f $ estimated wire load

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
