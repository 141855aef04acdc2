.subckt retimer vdd clk d q vss

* a true single-phase flip-flop on the rising edge of clk, with an output inverter
* d swings to the divider's supply, above this block's own, which only turns the input pmos off harder

* input stage, x follows not d while clk is low
xmp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pmos stack must pull x up within a low clk phase at 1.35 V
xmp2 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate next to x
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input pull-down
cwire_x x vss 0.5f $ estimated wire load

* precharged stage, y evaluates to d on the rising clk
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the dip on qb short
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast evaluation keeps the dip on qb short
cwire_y y vss 0.5f $ estimated wire load

* output stage, qb is not d while clk is high
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ qb pull-up
xmn4 qb clk n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow to limit the dip on qb at a rising clk with d low
xmn5 n4 y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ qb pull-down, the rising q path
cwire_qb qb vss 0.5f $ estimated wire load

* output inverter
xmp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the pfd receiver and its wire, trip point kept below the qb dip
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pfd receiver and its wire

.ends retimer
