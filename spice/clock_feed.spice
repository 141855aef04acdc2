* filtered 1.8 V branch for the d2s buffer and divider
* rlen and fingers are set per attempt from the bench while the values are being chosen
.subckt clock_feed vdd vdd_clk vss rlen=2 fingers=33

* series resistor, two wide units in parallel
xrfeed1 vdd vdd_clk vss sky130_fd_pr__res_high_po_5p73 l={rlen} $ about 215 ohm at l 2 at ss, the heads a third of it
xrfeed2 vdd vdd_clk vss sky130_fd_pr__res_high_po_5p73 l={rlen} $ second unit halves the drop and the current density
cwire_feed vdd_clk vss 20f $ estimated wire load

* mos capacitor, eight blocks of 20 x 10 um fingers
* l 10 keeps each finger's channel time constant near an estimated 0.25 ns, below a 600 MHz half period
xcfeed1 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ 7.8 fF/um2 at ss, 52 pF at 33 fingers
xcfeed2 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed3 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed4 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed5 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed6 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed7 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1
xcfeed8 vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w={20*fingers} l=10 nf={fingers} ad={5.8*fingers} as={5.8*fingers} pd={40.58*fingers} ps={40.58*fingers} $ as xcfeed1

.ends clock_feed
