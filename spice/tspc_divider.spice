.subckt tspc_divider vdd clk n0 n1 n2 n3 rstb div vss

* a divide-by-2/3 prescaler at the clk rate and a five-state counter at its output rate
* n = 2*5 + s, and the prescaler divides by 3 in s of the five counter states (n3 is not used)
* reset holds the prescaler in its first state and the counter in the output state, so div rises
* as rstb rises and again n clk edges later

* local clock, the prescaler samples on the falling edge of clk
* the d2s buffer's low phase is the shorter and shallower one at its fastest, so it becomes the
* evaluation phase here and the input stages get the longer one
xmcpp cp clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the eight prescaler clock gates, trip point raised towards the middle of a shallow clk
xmcpn cp clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the eight prescaler clock gates
cwire_cp cp vss 2f $ estimated wire load

* prescaler, state a (high in its first state) and b (low in its second)
* a+ = nor(a, z) with reset forcing a high, b+ = nand(a, rstb), z = nor(b, mcb)
xmpa1 pa1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor input, wide for the three-high pmos stack
xmpa2 pa2 z pa1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor input, wide for the three-high pmos stack
xmpa3 xa cp pa2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock gate next to the output node, wide for the stack
xmpa4 pa2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up, static, minimum size
xmna1 xa a na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor input
xmna2 xa z na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor input
xmna3 na1 rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset, static, wide so it adds little series resistance
xmpa5 ya cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while cp is low
xmna4 ya xa na2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the output dip short
xmna5 na2 cp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the output dip short
xmpa6 a ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output pull-up into both stage inputs and the counter clock
xmna6 a cp na3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow to limit the dip at a rising cp
xmna7 na3 ya vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-down
cwire_xa xa vss 0.5f $ estimated wire load
cwire_ya ya vss 0.5f $ estimated wire load
cwire_a a vss 2f $ estimated wire load

xmpb1 pb1 cp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input stage clock gate
xmpb2 xb a pb1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand input
xmpb3 xb rstb pb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up, static, minimum size
xmnb1 xb a nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand input, sized for the series stack
xmnb2 nb1 rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset, static, wide so it adds little series resistance
xmpb4 yb cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while cp is low
xmnb3 yb xb nb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the output dip short
xmnb4 nb2 cp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the output dip short
xmpb5 b yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up into the mode gate
xmnb5 b cp nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow to limit the dip at a rising cp
xmnb6 nb3 yb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-down
cwire_xb xb vss 0.5f $ estimated wire load
cwire_yb yb vss 0.5f $ estimated wire load
cwire_b b vss 1f $ estimated wire load

* mode gate, z high in the second state when the counter asks for a third
xmpz1 pz1 mcb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settled long before b moves, so placed at the supply
xmpz2 z b pz1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late input next to the output
xmnz1 z b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down, wide so z falls before the prescaler's next edge
xmnz2 z mcb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down, wide so z falls before the prescaler's next edge
cwire_z z vss 1f $ estimated wire load

* counter clock from a, two inverters keep its load off the prescaler
xmpk1 ak a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small first stage, light load on a
xmnk1 ak a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small first stage, light load on a
xmpk2 ck ak vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives twelve counter clock gates
xmnk2 ck ak vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives twelve counter clock gates
cwire_ak ak vss 1f $ estimated wire load
cwire_ck ck vss 3f $ estimated wire load

* counter, states uvw 101 100 010 011 001, each flip-flop inverting
* u+ = nor(v, wb), v+ = wb, w+ = not u
xmwbp wb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the u gate, half rate
xmwbn wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement for the u gate, half rate
cwire_wb wb vss 1f $ estimated wire load

xmpu1 pu1 v vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor input, half rate
xmpu2 pu2 wb pu1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor input, half rate
xmpu3 xu ck pu2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage clock gate
xmnu1 xu v vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor input, minimum size
xmnu2 xu wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor input, minimum size
xmpu4 yu ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while ck is low
xmnu3 yu xu nu1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmnu4 nu1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmnu5 yu rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset sets u, ck is held high in reset
xmpu5 u yu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up
xmnu6 u ck nu2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
xmnu7 nu2 yu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
cwire_xu xu vss 0.5f $ estimated wire load
cwire_yu yu vss 0.5f $ estimated wire load
cwire_u u vss 2f $ estimated wire load

xmpv1 pv1 w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage, half rate
xmpv2 xv ck pv1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage clock gate
xmnv1 xv w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input pull-down, minimum size
xmpv3 yv ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while ck is low
xmpv4 yv rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset clears v, w is set in reset so xv is low and nothing fights it
xmnv2 yv xv nv1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmnv3 nv1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmpv5 v yv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up
xmnv4 v ck nv2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
xmnv5 nv2 yv vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
cwire_xv xv vss 0.5f $ estimated wire load
cwire_yv yv vss 0.5f $ estimated wire load
cwire_v v vss 1f $ estimated wire load

xmpw1 pw1 u vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage, half rate
xmpw2 xw ck pw1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage clock gate
xmnw1 xw u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input pull-down, minimum size
xmpw3 yw ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while ck is low
xmnw2 yw xw nw1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmnw3 nw1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ evaluation
xmnw4 yw rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset sets w, ck is held high in reset
xmpw4 w yw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output pull-up
xmnw5 w ck nw2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
xmnw6 nw2 yw vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-down
cwire_xw xw vss 0.5f $ estimated wire load
cwire_yw yw vss 0.5f $ estimated wire load
cwire_w w vss 2f $ estimated wire load

* divide by 3 in state 101 for odd n, in 010 and 011 with n2, and also in 101 and 100 with n2 and n1
* mcb = not(n0.u.w + n2.(v + n1.u)), static through a counter state
* the inputs that switch last sit next to mcb, so the static n inputs keep the inner nodes charged
xmmn1 mcb u mm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, three-high stack
xmmn2 mm1 w mm2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, three-high stack
xmmn3 mm2 n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, static input
xmmn4 mcb v mm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode
xmmn5 mcb u mm4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, three-high stack
xmmn6 mm4 n1 mm3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, static input
xmmn7 mm3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mode decode, static input
xmmp1 mp2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, static input
xmmp2 mp2 u vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, three-high stack
xmmp3 mp1 v mp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, three-high stack
xmmp4 mp1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, static input
xmmp5 mcb n0 mp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, static input
xmmp6 mcb u mp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, three-high stack
xmmp7 mcb w mp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mode decode, three-high stack
cwire_mp1 mp1 vss 0.5f $ estimated wire load
cwire_mp2 mp2 vss 0.5f $ estimated wire load
cwire_mcb mcb vss 1f $ estimated wire load

* reset for the counter
xmrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset input, minimum size
xmrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset input, minimum size
cwire_rst rst vss 1f $ estimated wire load

* output, high in state 101, held low in reset
xmon1 divb u on1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand3, wide for the three-high stack
xmon2 on1 w on2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand3, wide for the three-high stack
xmon3 on2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand3, wide for the three-high stack
xmop1 divb u vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
xmop2 divb w vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
xmop3 divb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand3 pull-up
cwire_divb divb vss 1f $ estimated wire load
xmdivp div divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfd receiver and a long wire
xmdivn div divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pfd receiver and a long wire

.ends tspc_divider
