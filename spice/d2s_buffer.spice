.subckt d2s_buffer vdd inp inn out en vss

* input pair with mirror load
xmin1 mir inp tailsw vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tables/gmid_nfet_01v8_l0p15.csv, gm/id 16 at 16 ua, short and narrow, estimated 5 fF per input against the 20 fF allowed
xmin2 amp inn tailsw vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tables/gmid_nfet_01v8_l0p15.csv, gm/id 16 at 16 ua, short and narrow, estimated 5 fF per input against the 20 fF allowed
xmld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, short for a fast mirror pole
xmld2 amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
xtail_switch tailsw en tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, about 150 ohm against the 3.7 kohm tail
xrtail tail vss vss sky130_fd_pr__res_high_po_0p35 l=4 $ about 3.7 kohm tail, because the block has no bias input
cwire_mir mir vss 1f $ estimated wire load
cwire_amp amp vss 1f $ estimated wire load
cwire_tail tail vss 1f $ estimated wire load
cwire_tailsw tailsw vss 1f $ estimated wire load

* ac coupling into a self-biased inverter
* the first inverter sits at its own threshold, so the duty cycle does not depend on the amplifier output level
xccouple amp acin sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.29 pF, high-pass corner far below 450 MHz
xrfb acout acin vss sky130_fd_pr__res_high_po_0p35 l=60 $ about 56 kohm bias feedback
xm1p acout acin head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased, p/n ratio for equal edges
xm1n acout acin foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ self-biased, p/n ratio for equal edges
xhead head enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, four times xm1p so it barely moves the threshold
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, four times xm1n like the header, so the threshold stays centred
xidle acout enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds acout and, through the feedback resistor, acin low while disabled
cwire_acin acin vss 1f $ estimated wire load
cwire_acout acout vss 1f $ estimated wire load

* enable, inverted for the header and the hold-down
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
cwire_head head vss 1f $ estimated wire load
cwire_foot foot vss 1f $ estimated wire load
cwire_enb enb vss 1f $ estimated wire load

* output chain, fanout about three
xm2p s2 acout vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout three, widened to center the duty cycle with the ring as source
xm2n s2 acout vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout three
xm3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fanout three, widened so s3 rises sooner, which centres the duty cycle on the quiet branch at ss
xm3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ fanout three, widened to center the duty cycle with the ring as source
xm4p out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ drives 150 fF, sized to centre the duty cycle over the mismatch samples at ss
xm4n out s3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives 150 fF and the divider clock, the wn 4 row of tables/inverter_delay.csv falls in 89 ps
cwire_s2 s2 vss 1f $ estimated wire load
cwire_s3 s3 vss 2f $ estimated wire load

.ends d2s_buffer
