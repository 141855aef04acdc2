Logic flow failures
===================

Per-corner slack not reported
-----------------------------

The first per-corner slack report called ``report_worst_slack -corner slow``, and the final report
stopped with STA-0562, because the OpenSTA inside OpenROAD 26Q2 groups corners into scenes and its
report_worst_slack takes no corner. flow/corner_slack.tcl now asks sta::worst_slack_scene for each
corner named in CORNERS.

Divide counter over its calibration bound
-----------------------------------------

With a 5 ns bound on the div domain, the 10-bit increment of div_counter reached binary[9] 0.11 ns
late at the slow corner before the post-CTS repair (first trial run of flow/run.sh, placed netlist
with placement parasitics). The repair resized three cells and left 0.15 ns. The
bound was then set to 6 ns, 22% inside the 7.7 ns period of the divided ring at 1296 MHz, the fastest
band at ff as the vco bench read it then. The ring's fastest point at ff was later measured at
2123.5 MHz (divider page), and the bound is now that period over N = 10 (next section).

Second clock on div refused by clock tree synthesis
---------------------------------------------------

To time the div domain at the ring's fastest point, a second clock (4.71 ns, high for two of the ten
ring cycles, as the divider gives div at N = 10) was first added on the div port beside the 20 ns
clock of lock, physically exclusive with it. Clock tree synthesis stopped with CTS-0114 (clock
div_fast overlaps a previous clock), because it builds one tree for each clock and both sit on the same
net. The div clock stays at 20 ns for the crossing into the ref domain, and the div domain takes a max
delay of 4.71 ns. The pulse width that the second clock would have checked was read once with OpenSTA
on the routed netlist and its parasitics, with div declared alone at 4.71 ns and 0.94 ns high: the
div_counter flops have 0.55 ns of slack on their 0.43 ns minimum high pulse at slow, and the div
domain's setup slack comes out the same as under the max delay (1.70 ns).

Routing without generated vias
------------------------------

Pin access took about 3 CPU-minutes in global and again in detailed routing. A trial with
DISABLE_VIA_GEN = 1 did not shorten it (3 min 25 s of CPU in detailed routing) and left one
violation after the first stubborn-tile iteration where the stock setting had none. Via generation
stays on. Detailed routing now reuses the access points that global routing stored, so pin access
runs once (flow page, Run time).
