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
bound now is 6 ns, still 22% inside the 7.7 ns period of the fastest divided ring (1296 MHz at ff, vco
bench, over N = 10), so the repair no longer has to squeeze it.

Routing without generated vias
------------------------------

Pin access took about 3 CPU-minutes in global and again in detailed routing. A trial with
DISABLE_VIA_GEN = 1 did not shorten it (3 min 25 s of CPU in detailed routing) and left one
violation after the first stubborn-tile iteration where the stock setting had none. Via generation
stays on. Detailed routing now reuses the access points that global routing stored, so pin access
runs once (flow page, Run time).
