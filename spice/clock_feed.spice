* filtered 1.8 V branch for the d2s buffer and divider
* rlen and fingers are set per attempt from the bench while the values are being chosen
.subckt clock_feed vdd vdd_clk vss rlen=2 fingers=33

* series resistor, two wide units in parallel
* wide poly keeps the end resistance low and the current density far below the kit's limit
xrfeed1 vdd vdd_clk vss sky130_fd_pr__res_high_po_5p73 l={rlen} $ about 185 ohm at l 2 and ss, 68 ohm of it the heads
xrfeed2 vdd vdd_clk vss sky130_fd_pr__res_high_po_5p73 l={rlen} $ second unit halves the drop
cwire_feed vdd_clk vss 20f $ estimated wire load

* mos capacitor, eight blocks of 20 x 10 um fingers
* l 10 keeps the channel's series resistance near 150 ohm a finger, well inside a 600 MHz half period
xcfeed1 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ 7.5 fF/um2 at ss, 50 pF at 33 fingers
xcfeed2 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed3 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed4 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed5 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed6 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed7 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed8 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1

.ends clock_feed

* d2s buffer with its output stage on its own supply pin, for the split-feed attempt
.subckt d2s_buffer_split vdd vdd_out inp inn out vss

* input pair with mirror load
xmin1 mir inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in d2s_buffer
xmin2 amp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as in d2s_buffer
xmld1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in d2s_buffer
xmld2 amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in d2s_buffer
xrtail tail vss vss sky130_fd_pr__res_high_po_0p35 l=4 $ as in d2s_buffer
cwire_mir mir vss 1f $ estimated wire load
cwire_amp amp vss 1f $ estimated wire load
cwire_tail tail vss 1f $ estimated wire load

* ac coupling into a self-biased inverter
* the first inverter sits at its own threshold, so the duty cycle does not depend on the amplifier output level
xccouple amp acin sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as in d2s_buffer
xrfb acout acin vss sky130_fd_pr__res_high_po_0p35 l=60 $ as in d2s_buffer
xm1p acout acin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in d2s_buffer
xm1n acout acin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as in d2s_buffer
cwire_acin acin vss 1f $ estimated wire load
cwire_acout acout vss 1f $ estimated wire load

* output chain, fanout about three
xm2p s2 acout vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as in d2s_buffer
xm2n s2 acout vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as in d2s_buffer
xm3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as in d2s_buffer
xm3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as in d2s_buffer
xm4p out s3 vdd_out vdd_out sky130_fd_pr__pfet_01v8 w=23 l=0.15 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ as in d2s_buffer
xm4n out s3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as in d2s_buffer
cwire_s2 s2 vss 1f $ estimated wire load
cwire_s3 s3 vss 2f $ estimated wire load

.ends d2s_buffer_split
