Logic flow
==========

The logic (hatchring_logic, rtl/) is placed and routed with the stock OpenROAD-flow-scripts flow on
the sky130hd platform. flow/run.sh calls the flow's make in $FLOW_HOME with flow/config.mk, writes
every file under build/flow (or the folder given as its argument) and removes the results of an earlier
run first, because make would otherwise keep stages built from an older configuration. The run stops
at the flow's final report, so the GDS merge and the flow's own LVS are not run.

``make flow`` runs benches/flow.py, which runs flow/run.sh into build/flow and prints the figures. The
same script is the command bench named flow in the signoff configuration, where it works in the run's
own folder. It exits non-zero when the flow stops or when a report it reads is missing or unreadable.

Synthesis and floorplan
-----------------------

Yosys reads rtl/\*.sv through read_slang (SYNTH_HDL_FRONTEND = slang), which the flow supports as
installed, so no conversion step is needed. ABC_CLOCK_PERIOD_IN_PS is set to 20000 because the flow
otherwise takes the SDC's -period, which is in ns, for picoseconds.

.. list-table:: Floorplan
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Value
   * - core utilisation
     - 35% (CORE_UTILIZATION), aspect ratio 1
   * - core margin
     - 4 um
   * - placement density
     - 0.55
   * - die
     - 160.3 um square
   * - pins
     - the flow's I/O placer on met2 and met3
   * - power grid, taps, routing layers
     - the platform's defaults (met1 to met5)
   * - threads
     - 1 (NUM_CORES)
   * - detailed routing
     - the stock arguments with -no_pin_access (DETAILED_ROUTE_ARGS)

Corners
-------

sky130_fd_sc_hd has no Liberty at the specification's ss and ff points, so the flow times the logic at
the nearest views that lie outside them. Both corners are loaded in every step (CORNERS = slow fast), and
the repair works on both.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Corner
     - Liberty
     - Covers
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - ss, 1.71 V, 85 C
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - ff, 1.89 V, -20 C

Note that the routed netlist is extracted with the platform's one OpenRCX rule set, so both corners
see the same nominal wire parasitics and not maximum RC at slow and minimum RC at fast.

Constraints
-----------

flow/constraint.sdc holds the constraints. The reference (ref_clk) is a 20 ns clock. In lock, div runs
at the reference rate with its rising edge close to ref's, so it is declared as a second 20 ns clock in
phase with ref, and the Gray count is timed from div into the falling-edge sampler of count_sync. A
2 ns inter-clock uncertainty from div to ref covers the phase error while the loop settles. During
calibration div is asynchronous to ref and the Gray code carries the count across. It can then run at
the ring's fastest point over the smallest N, 2123.5 MHz at ff (top band, vctrl at 0 V, divider page)
over N = 10, so the div domain has a max delay of that period, 4.71 ns. The div clock itself stays at
20 ns because clock tree synthesis takes only one clock on the div net (flow failure notes).

div_counter splits its 10-bit increment into groups of four bits. Each upper group steps on a flop
that is set on the edge where every bit below it turns to one, so no carry crosses a group boundary
within a div period. The counts it gives are the same on every edge as those of a plain increment
(an Icarus comparison of the two over 3700 div edges, three wraps of the count included).

Input and output delays count from the mean clock arrival at the registers. The SDC uses
at_mean_arrival from the signoff installation, which adds a reference pin once the tree is built.
SKIP_CTS_REPAIR_TIMING is set, and flow/post_cts.tcl sets clock_tree_built, reads the SDC again and
then runs the timing repair and detailed placement.

.. list-table:: Port budgets (ns, from the mean clock arrival of ref)
   :header-rows: 1
   :widths: 34 12 12 42

   * - Ports
     - Max
     - Min
     - Reason
   * - address, write_data, write_strobe
     - 6.0
     - 0.5
     - register interface, launched on ref by the host
   * - read_data
     - 6.0
     - 0.0
     - combinational from address, taken by the host on the next ref edge
   * - reg_en, pump_en, cal, calb, band, n, bw, filter_switch, rstb
     - 10.0
     - 0.0
     - lines into the analog blocks, which nothing clocks on the analog side
   * - rst_n, bandgap_ready, pgood
     - 20.0
     - none
     - asynchronous into two-flop synchronisers: a one-period bound and no hold check

up and dn run from the PFD to the charge pump and never enter the logic. Inputs are driven by
sky130_fd_sc_hd__buf_4, outputs carry 10 fF and the maximum transition is 1.5 ns. The setup uncertainty
is 0.2 ns and the hold uncertainty 0.05 ns. A derate of 5% applies early (0.95) and late (1.05) to
every cell and net delay. The repair works to 0.1 ns of setup and hold margin.

Figures
-------

The bench reads these from the flow's own reports of the run.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Figure
     - Source
     - Meaning
   * - setup_slack_ns, hold_slack_ns
     - reports/.../6_corner_slack.rpt, written by flow/corner_slack.tcl in the final report step
     - worst of the slow and fast corners, after OpenRCX extraction
   * - derate_pct
     - results/.../6_1_fill.sdc, the constraints of the final report
     - smallest design-wide early or late derate on cells and nets
   * - route_violations
     - logs/.../5_2_route.json (detailedroute__route__drc_errors)
     - violations left after detailed routing
   * - cell_count, area_um2
     - report_cell_usage in logs/.../6_report.log
     - logic cells and their area, tap and fill cells left out

Results
-------

The figures below come from the routed layout of the logic with the flow's OpenRCX parasitics, not from
signoff's extraction. They were printed by ``signoff sim -j 1 signoff/hatchring.toml flow`` on the code
of commit 86f6a9a (no corner applies).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Bench
   * - setup slack
     - 1.6886 ns
     - 3.6833 ns
     - 1.6886 ns
   * - hold slack
     - 0.2648 ns
     - 0.0829 ns
     - 0.0829 ns
   * - derate
     -
     -
     - 5%
   * - route violations
     -
     -
     - 0
   * - logic cells
     -
     -
     - 779, 9431.5 um^2

The die is 162.9 um square (26548 um^2) and the standard cells, taps included, fill 42% of the core.
The worst setup path (1.69 ns of slack at slow) runs in the ref domain from the synchronised Gray count
through its conversion to binary, the window count and the distance from 64 into best_distance of
band_search, about 18 ns of the 20 ns period. In the div domain the worst path (1.70 ns at slow) runs
from binary[4] through the second group's increment into gray[5]. The worst hold check is the removal
of the synchronised reset at ref_count of lock_detect, at fast.

With the earlier div_counter, whose carry ripples through all ten bits, the same constraints were met
with 0.26 ns of setup slack in the div domain, after the repair had upsized the half adders of the
chain, with 817 cells and 9680.5 um^2 (flow bench on commit 86f6a9a with the earlier div_counter).
Before the mode register and the new bound, commit 1ba0cb2 gave 0.7425 ns of setup slack, 0.1052 ns
of hold slack and 746 cells of 9130 um^2 (flow bench).

Run time
--------

The flow runs on one thread, and detailed routing reuses the pin access points that global routing
stored in its database instead of computing them again. On the same placement the routed DEF, the
final netlist, the slack report and the DRC report came out byte for byte the same as with the stock
arguments on two threads (signoff sim of the flow bench, six runs alternating the two settings on a
shared 8-core machine, commit 6fbb716 with and without the change). The global-route repair moves no
cell on this design. If a later change makes it move one, the stored access points are stale and the
route can be longer, but its violations are still counted by route_violations.

.. list-table:: CPU seconds of each step, flow bench run with the settings above (commit 6fbb716 with the change)
   :header-rows: 1
   :widths: 60 40

   * - Step
     - CPU
   * - synthesis, floorplan, placement and clock tree
     - 16.2
   * - global route (pin access is about 66 s of it)
     - 68.4
   * - detailed route
     - 55.8
   * - fill and final report
     - 6.1
   * - make and the flow's Python helpers
     - 17.2
   * - whole bench
     - 163.7

The two-thread runs with the stock routing arguments took 234.0 to 275.8 s, with pin access run again
in detailed routing (about 70 s) and the threaded steps at 115 to 150% of one core for the same result.

The whole bench took 194.0 s of CPU on commit 86f6a9a and 184.0 s on commit 1ba0cb2, single runs of
the flow bench on a shared machine.

IR drop analysis is switched off (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty), because none of the
figures needs it.
