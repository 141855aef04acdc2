.subckt tspc_divider vdd clk n0 n1 n2 n3 rstb div vss

* down counter from n to 1, reloaded from n while tc is high
* tc is decoded from state 2 and registered, so it is high during state 1
* the count terms are zero in state 1, so only the load term needs tc

* state complements
xmqb0p qb0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the next-state gates
xmqb0n qb0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement for the next-state gates
cwire_qb0 qb0 vss 2f $ estimated wire load
xmqb1p qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the next-state gates
xmqb1n qb1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement for the next-state gates
cwire_qb1 qb1 vss 2f $ estimated wire load
xmqb2p qb2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the next-state gates
xmqb2n qb2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement for the next-state gates
cwire_qb2 qb2 vss 2f $ estimated wire load
xmqb3p qb3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the next-state gates
xmqb3n qb3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement for the next-state gates
cwire_qb3 qb3 vss 2f $ estimated wire load
* bits 2 and 1 both zero, settled a cycle ahead of bit 0
xmz21n1 z21 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 of the middle bits, 1 um nmos, sized for the series stack
xmz21n2 z21 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor2 of the middle bits, 1 um nmos, sized for the series stack
xmz21p4 vdd q2 z213 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor2 of the middle bits, 1.5 um pmos to offset the weaker series stack
xmz21p5 z213 q1 z21 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor2 of the middle bits, 1.5 um pmos to offset the weaker series stack
cwire_z21 z21 vss 1f $ estimated wire load
xmo21p o21 z21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ or2 of the middle bits
xmo21n o21 z21 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ or2 of the middle bits
cwire_o21 o21 vss 1f $ estimated wire load

* next state, inverted
xmg0n2 d0 tc g01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 toggles, 1 um nmos, sized for the series stack
xmg0n3 g01 n0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 toggles, static input, wide so it adds little series resistance
xmg0n5 d0 run g04 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 toggles, static input, wide so it adds little series resistance
xmg0n6 g04 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 toggles, 1 um nmos, sized for the series stack
xmg0p8 vdd tc g07 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 0 toggles, 1.5 um pmos to offset the weaker series stack
xmg0p9 vdd n0 g07 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 toggles, static input, wide so it adds little series resistance
xmg0p10 g07 run d0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 toggles, static input, wide so it adds little series resistance
xmg0p11 g07 qb0 d0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 0 toggles, 1.5 um pmos to offset the weaker series stack
cwire_d0 d0 vss 1f $ estimated wire load
xmg1n2 d1 tc g11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 1 um nmos, sized for the series stack
xmg1n3 g11 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, static input, wide so it adds little series resistance
xmg1n5 d1 run g14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, static input, wide so it adds little series resistance
xmg1n7 g14 q1 g16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 1 um nmos, sized for the series stack
xmg1n8 g16 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 1 um nmos, sized for the series stack
xmg1n10 g14 qb1 g19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 1 um nmos, sized for the series stack
xmg1n11 g19 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 1 um nmos, sized for the series stack
xmg1p13 vdd tc g112 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1.5 um pmos to offset the weaker series stack
xmg1p14 vdd n1 g112 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, static input, wide so it adds little series resistance
xmg1p15 g112 run d1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, static input, wide so it adds little series resistance
xmg1p17 g112 q1 g116 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1.5 um pmos to offset the weaker series stack
xmg1p18 g112 q0 g116 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1.5 um pmos to offset the weaker series stack
xmg1p19 g116 qb1 d1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1.5 um pmos to offset the weaker series stack
xmg1p20 g116 qb0 d1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 1, 1.5 um pmos to offset the weaker series stack
cwire_d1 d1 vss 1f $ estimated wire load
xmg2n2 d2 tc g21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n3 g21 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, static input, wide so it adds little series resistance
xmg2n5 d2 run g24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, static input, wide so it adds little series resistance
xmg2n7 g24 q2 g26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n8 g26 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n9 g26 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n12 g24 qb2 g210 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n13 g210 qb1 g211 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2n14 g211 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 1 um nmos, sized for the series stack
xmg2p16 vdd tc g215 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p17 vdd n2 g215 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, static input, wide so it adds little series resistance
xmg2p18 g215 run d2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, static input, wide so it adds little series resistance
xmg2p20 g215 q2 g219 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p22 g215 q1 g221 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p23 g221 q0 g219 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p24 g219 qb2 d2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p25 g219 qb1 d2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
xmg2p26 g219 qb0 d2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 2, 1.5 um pmos to offset the weaker series stack
cwire_d2 d2 vss 1f $ estimated wire load
xmg3n2 d3 tc g31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n3 g31 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, static input, wide so it adds little series resistance
xmg3n5 d3 run g34 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, static input, wide so it adds little series resistance
xmg3n7 g34 q3 g36 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n8 g36 o21 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n9 g36 q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n12 g34 qb3 g310 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n13 g310 z21 g311 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3n14 g311 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 1 um nmos, sized for the series stack
xmg3p16 vdd tc g315 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p17 vdd n3 g315 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, static input, wide so it adds little series resistance
xmg3p18 g315 run d3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, static input, wide so it adds little series resistance
xmg3p20 g315 q3 g319 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p22 g315 o21 g321 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p23 g321 q0 g319 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p24 g319 qb3 d3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p25 g319 z21 d3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
xmg3p26 g319 qb0 d3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bit 3, 1.5 um pmos to offset the weaker series stack
cwire_d3 d3 vss 1f $ estimated wire load

* terminal state 2, or reset
xmgtcn4 dtc qb3 gtc1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state 2 decode, 1 um nmos, sized for the series stack
xmgtcn5 gtc1 qb2 gtc2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state 2 decode, 1 um nmos, sized for the series stack
xmgtcn6 gtc2 q1 gtc3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state 2 decode, 1 um nmos, sized for the series stack
xmgtcn7 gtc3 qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ state 2 decode, 1 um nmos, sized for the series stack
xmgtcn8 dtc rstbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ state 2 decode, static input, wide so it adds little series resistance
xmgtcp10 vdd qb3 gtc9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ state 2 decode, 1.5 um pmos to offset the weaker series stack
xmgtcp11 vdd qb2 gtc9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ state 2 decode, 1.5 um pmos to offset the weaker series stack
xmgtcp12 vdd q1 gtc9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ state 2 decode, 1.5 um pmos to offset the weaker series stack
xmgtcp13 vdd qb0 gtc9 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ state 2 decode, 1.5 um pmos to offset the weaker series stack
xmgtcp14 gtc9 rstbb dtc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ state 2 decode, static input, wide so it adds little series resistance
cwire_dtc dtc vss 1f $ estimated wire load
xmrstp rstbb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset input, minimum size
xmrstn rstbb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset input, minimum size
cwire_rstbb rstbb vss 1f $ estimated wire load

* flip-flops, each inverting
* state bit 0
xmf01 f0s1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmf02 f0x clk f0s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmf03 f0x d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmf04 f0y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmf05 f0y f0x f0s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf06 f0s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf07 q0 f0y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmf08 q0 clk f0s3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmf09 f0s3 f0y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_f0x f0x vss 0.5f $ estimated wire load
cwire_f0y f0y vss 0.5f $ estimated wire load
cwire_q0 q0 vss 2f $ estimated wire load
* state bit 1
xmf11 f1s1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmf12 f1x clk f1s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmf13 f1x d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmf14 f1y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmf15 f1y f1x f1s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf16 f1s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf17 q1 f1y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmf18 q1 clk f1s3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmf19 f1s3 f1y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_f1x f1x vss 0.5f $ estimated wire load
cwire_f1y f1y vss 0.5f $ estimated wire load
cwire_q1 q1 vss 2f $ estimated wire load
* state bit 2
xmf21 f2s1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmf22 f2x clk f2s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmf23 f2x d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmf24 f2y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmf25 f2y f2x f2s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf26 f2s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf27 q2 f2y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmf28 q2 clk f2s3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmf29 f2s3 f2y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_f2x f2x vss 0.5f $ estimated wire load
cwire_f2y f2y vss 0.5f $ estimated wire load
cwire_q2 q2 vss 2f $ estimated wire load
* state bit 3
xmf31 f3s1 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmf32 f3x clk f3s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmf33 f3x d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmf34 f3y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmf35 f3y f3x f3s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf36 f3s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmf37 q3 f3y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmf38 q3 clk f3s3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmf39 f3s3 f3y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_f3x f3x vss 0.5f $ estimated wire load
cwire_f3y f3y vss 0.5f $ estimated wire load
cwire_q3 q3 vss 2f $ estimated wire load
* terminal count
xmftc1 ftcs1 dtc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmftc2 ftcx clk ftcs1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmftc3 ftcx dtc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmftc4 ftcy clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmftc5 ftcy ftcx ftcs2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmftc6 ftcs2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmftc7 tc ftcy vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmftc8 tc clk ftcs3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmftc9 ftcs3 ftcy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_ftcx ftcx vss 0.5f $ estimated wire load
cwire_ftcy ftcy vss 0.5f $ estimated wire load
cwire_tc tc vss 2f $ estimated wire load
* reset release, one clk late so the first edge loads n
xmfrun1 fruns1 rstbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage, transparent while clk is low
xmfrun2 frunx clk fruns1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage clock gate
xmfrun3 frunx rstbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pull-down, half of the pmos pair
xmfrun4 fruny clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmfrun5 fruny frunx fruns2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmfrun6 fruns2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation keeps the output dip short
xmfrun7 run fruny vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the next-state gates
xmfrun8 run clk fruns3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrow to limit the dip at a rising clk
xmfrun9 fruns3 fruny vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
cwire_frunx frunx vss 0.5f $ estimated wire load
cwire_fruny fruny vss 0.5f $ estimated wire load
cwire_run run vss 2f $ estimated wire load

* output, held low in reset
xmgoutn2 divb tc gout1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2 with rstb, 1 um nmos, sized for the series stack
xmgoutn3 gout1 rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand2 with rstb, static input, wide so it adds little series resistance
xmgoutp4 vdd tc divb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand2 with rstb, 1.5 um pmos to offset the weaker series stack
xmgoutp5 vdd rstb divb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand2 with rstb, static input, wide so it adds little series resistance
cwire_divb divb vss 1f $ estimated wire load
xmdivp div divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfd receiver and a long wire
xmdivn div divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pfd receiver and a long wire

.ends tspc_divider
