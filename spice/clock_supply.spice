.subckt clock_supply vdd en vquiet vss

* gate filter from vdd
xrgate vdd gate vss sky130_fd_pr__res_xhigh_po_0p35 l=18 $ about 100 kohm, with the gate capacitor a time constant near 4 us so the 5 MHz triangle on the gate stays under 1 mV pp
xcgate1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=250 l=10 nf=25 ad=72.5 as=72.5 pd=530 ps=530 $ about 20 pF, a large gate capacitor keeps the follower's own gate-drain coupling of vdd steps near 0.6 mV
xcgate2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=250 l=10 nf=25 ad=72.5 as=72.5 pd=530 ps=530 $ as xcgate1
cwire_gate gate vss 5f $ estimated wire load

* filter bypass while disabled
* en low holds the gate at vdd, its settled level, so vquiet is already up when en rises
xbypass gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 kohm on, near 0.3 us with the gate capacitance, and long so its leakage when off adds no measurable ripple

* native follower, three in series
* the stack acts as one device of three times the length, because a single nvt at its longest bin
* (l 0.9) passes about 6.5% of a vdd step to its source, and three pass about 3%
xfollow1 vdd gate mid1 vss sky130_fd_pr__nfet_03v3_nvt w=1600 l=0.9 nf=32 ad=240 as=240 pd=1720 ps=1720 $ 50 um fingers, wide for a small drop at 0.4 mA, about 0.26 V at ss with the stack
xfollow2 mid1 gate mid2 vss sky130_fd_pr__nfet_03v3_nvt w=1600 l=0.9 nf=32 ad=240 as=240 pd=1720 ps=1720 $ as xfollow1
xfollow3 mid2 gate vquiet vss sky130_fd_pr__nfet_03v3_nvt w=1600 l=0.9 nf=32 ad=240 as=240 pd=1720 ps=1720 $ as xfollow1
cwire_mid1 mid1 vss 10f $ estimated wire load
cwire_mid2 mid2 vss 10f $ estimated wire load

* decoupling for the clock edges
* l 5 keeps each finger's channel fast against the 600 MHz edges
xcdecap1 vss vquiet vss vss sky130_fd_pr__nfet_01v8 w=500 l=5 nf=25 ad=145 as=145 pd=1015 ps=1015 $ about 20 pF, the buffer's output stage takes about 0.3 pC an edge, about 5 mV from the three
xcdecap2 vss vquiet vss vss sky130_fd_pr__nfet_01v8 w=500 l=5 nf=25 ad=145 as=145 pd=1015 ps=1015 $ as xcdecap1
xcdecap3 vss vquiet vss vss sky130_fd_pr__nfet_01v8 w=500 l=5 nf=25 ad=145 as=145 pd=1015 ps=1015 $ as xcdecap1
cwire_vquiet vquiet vss 20f $ estimated wire load

.ends clock_supply
