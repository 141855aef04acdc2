.subckt pfd vdd ref div up upb dn dnb vss

* input receivers
* both inputs see the same two inverters and load, because the flip-flop clock-to-q delay depends on clock slew
xrefin ref vss vss vdd vdd refn sky130_fd_sc_hd__inv_1 $ small input load on the ref pin
xrefbuf refn vss vss vdd vdd refclk sky130_fd_sc_hd__inv_2 $ sharp clock edge for the flip-flop
xdivin div vss vss vdd vdd divn sky130_fd_sc_hd__inv_1 $ same as the ref receiver
xdivbuf divn vss vss vdd vdd divclk sky130_fd_sc_hd__inv_2 $ same as the ref receiver
cwire_refn refn vss 1f $ estimated wire load
cwire_refclk refclk vss 2f $ estimated wire load
cwire_divn divn vss 1f $ estimated wire load
cwire_divclk divclk vss 2f $ estimated wire load

* phase detector flip-flops
xffup refclk vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest reset flip-flop, light load
xffdn divclk vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as the up flip-flop
cwire_qup qup vss 2f $ estimated wire load
cwire_qdn qdn vss 2f $ estimated wire load

* reset path
xboth qup qdn vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1 $ low when both outputs are high
xdelay bothb vss vss vdd vdd resetb sky130_fd_sc_hd__dlymetal6s2s_1 $ keeps the reset pulse within 250 to 500 ps from ff to ss
cwire_bothb bothb vss 1f $ estimated wire load
cwire_resetb resetb vss 3f $ estimated wire load

* up outputs
xmu1 ua qup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffers the flip-flop output
xmu2 ua qup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffers the flip-flop output
xmu3 ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter matched to the pass gate delay
xmu4 ub ua vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter matched to the pass gate delay
xmu5 ua vdd ut vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate, sized to equal one inverter
xmu6 ua vss ut vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, sized to equal one inverter
xmu7 upb ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmu8 upb ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmu9 up ut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmu10 up ut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
cwire_ua ua vss 1f $ estimated wire load
cwire_ub ub vss 1f $ estimated wire load
cwire_ut ut vss 1f $ estimated wire load

* dn outputs
xmd1 da qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffers the flip-flop output
xmd2 da qdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffers the flip-flop output
xmd3 db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter matched to the pass gate delay
xmd4 db da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter matched to the pass gate delay
xmd5 da vdd dt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on pass gate, sized to equal one inverter
xmd6 da vss dt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, sized to equal one inverter
xmd7 dnb db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmd8 dnb db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmd9 dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
xmd10 dn dt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF of pump switch and wire, tables/inverter_delay.csv gives 59 and 76 ps at wn 1 into 20 fF
cwire_da da vss 1f $ estimated wire load
cwire_db db vss 1f $ estimated wire load
cwire_dt dt vss 1f $ estimated wire load

.ends pfd
