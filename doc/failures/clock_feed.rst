Filtered clock-path supply
==========================

The d2s buffer and the divider can run from vdd_clk, a branch of vdd filtered by a series resistor
and a MOS capacitor (spice/clock_feed.spice). The resistor is two res_high_po_5p73 units in parallel,
each l long. The capacitor is eight nfet_01v8 blocks with drain, source and body on vss and the gate
on vdd_clk, each of a given number of 20 um by 10 um fingers. benches/supply_filtered.sp is the
supply bench's circuit with the buffer and divider moved onto vdd_clk, and it takes the unit length
and finger count from ``--at feed_rlen=L --at feed_fingers=N``. It also prints the mean, minimum and
peak-to-peak of vdd_clk from 80 ns to 470 ns and the mean drop from vdd. tools/feed.toml adds it to
the project's configuration as the bench supply_filtered, which CI never runs.

The aim is the specification's stretch row on clk_out, at most 5 ps pp of period jitter at ss under
the 50 mV, 5 MHz square wave with 1 ns edges. The supply bench gives 40.0 ps there with the buffer on
the raw vdd and 2.86 ps at the ring.

Choice of values
----------------

The supply sweep's steady pair at ss puts the buffer's delay 18.2 ps longer at 1.66 V than at 1.71 V,
about 0.36 ps/mV. A filter of time constant τ lets vdd_clk move by about 50 mV × T/τ in the first
1.67 ns period after a supply edge, and the rising and falling edges of the ripple give periods long
and short by that delay change. The clk_out spread is therefore expected near the ring's 2.8 ps plus
2 × 0.36 ps/mV × 50 mV × T/τ, which asks for τ of about 40 ns or more. The drop is the clock path's
current times R, and the capacitor needed for a given τ and drop is τ × I / drop.

The values below were measured on the kit models with the corner includes that signoff wrote for
the ss runs (85 °C, high resistors), by an operating point for the resistors and a 1 V/us ramp for
the capacitor, in a one-off probe deck that is not part of the project.

.. list-table::
   :header-rows: 1

   * - Element
     - Value at ss
   * - res_high_po_5p73, l 2 um
     - 215.5 ohm
   * - res_high_po_5p73, l 5.2 um
     - 428.3 ohm
   * - nfet_01v8 capacitor, 33 fingers of 20 x 10 um, gate 1.6 to 1.7 V
     - 51.6 pF (7.8 fF/um2)

Attempts
--------

Every run is ``signoff sim -j 1 tools/feed.toml supply_filtered --corner ss --at feed_rlen=L --at
feed_fingers=N --out build/feed/NAME``, on schematics except cp_bias, which is extracted as in the
supply bench. Attempt 1 ran at commit 7e4e5db, whose deck held the same values as its own defaults.
Attempts 2, 3 and 4 ran at commit 012ca26, and attempts 5 and 6 at commit 3600685, whose deck fed the
buffer's output stage (xm4p) from vdd and the rest of the buffer and the divider from vdd_clk. R and
C are the pair and the eight blocks at the values above, and the gate area is that of the eight
blocks, without the diffusions between fingers. CPU is the user and system time of ``signoff sim``
and its ngspice child.

.. list-table:: Supply ripple of 50 mV pp on vdd at ss, schematic
   :header-rows: 1

   * - Attempt
     - On vdd_clk
     - R (ohm)
     - C (pF)
     - τ (ns)
     - Gate area (um2)
     - vdd_clk mean (V)
     - vdd_clk min (V)
     - Drop (mV)
     - vdd_clk ripple (mV pp)
     - vreg ripple (mV pp)
     - Ring jitter (ps pp)
     - clk_out jitter (ps pp)
     - CPU (s)
   * - 1
     - buffer, divider
     - 108
     - 413
     - 44
     - 52800
     - 1.6451
     - 1.6243
     - 40.6
     - 40.5
     - 6.897
     - 2.786
     - 4.455
     - 550
   * - 2
     - buffer, divider
     - 108
     - 213
     - 23
     - 27200
     - 1.6445
     - 1.6200
     - 41.1
     - 48.9
     - 6.897
     - 2.795
     - 5.953
     - 499
   * - 3
     - buffer, divider
     - 214
     - 213
     - 46
     - 27200
     - 1.6074
     - 1.5864
     - 78.2
     - 40.2
     - 6.897
     - 2.772
     - 4.653
     - 505
   * - 4
     - buffer, divider
     - 108
     - 625
     - 67
     - 80000
     - 1.6466
     - 1.6290
     - 39.0
     - 34.8
     - 6.897
     - 2.797
     - 3.969
     - 508
   * - 5
     - buffer except xm4p, divider
     - 214
     - 213
     - 46
     - 27200
     - 1.6442
     - 1.6242
     - 41.4
     - 39.7
     - 6.897
     - 2.786
     - 12.674
     - 531
   * - 6
     - buffer except xm4p, divider
     - 108
     - 413
     - 44
     - 52800
     - 1.6643
     - 1.6441
     - 21.4
     - 40.3
     - 6.897
     - 2.800
     - 12.681
     - 528

The attempts' values of L and N were 2 and 33 (1 and 6), 2 and 17 (2), 5.2 and 17 (3 and 5) and 2 and
50 (4). vdd_clk's ripple includes its settling from the operating point at the start of the window,
because the operating point lacks the buffer's switching current. The ring's figures and vreg do
not depend on the feed, as expected, since the ring, the regulator and the replica bias stay on
vdd and vreg.

The clock path draws about 0.37 mA from vdd_clk at ss (40.6 mV over 108 ohm), and without the output
stage about 0.20 mA. The clk_out spreads follow the estimate above to within 0.3 to 0.6 ps.

Results of each attempt
-----------------------

Attempt 1 meets the stretch row with 4.46 ps, at 40.6 mV of drop and about 53000 um² of gate. Half the
capacitance at the same resistor (attempt 2) halves τ and misses the row with 5.95 ps. Twice the
resistor with half the capacitance (attempt 3) keeps τ and gives 4.65 ps, but doubles the drop to
78.2 mV and takes the clock path down to 1.586 V under the ripple. Attempt 4 shows how far a larger
capacitor goes, 3.97 ps for 80000 um² of gate.

The split feed fails. With xm4p on vdd, clk_out spreads by 12.7 ps at both time constants, so the
output stage alone turns the ripple's edges into about 10 ps pp. It halves the drop, but the output
stage drives 150 fF at 600 MHz and its delay moves with its own supply as much as the front end's
does. The output stage therefore belongs on vdd_clk, and the split was taken out of the files again
at commit 604df8e.

Other corners
-------------

Attempt 1's values were also run at tt (1.8 V, 27 °C) with ``signoff sim -j 1 tools/feed.toml
supply_filtered --corner tt --at feed_rlen=2 --at feed_fingers=33 --out build/feed/tt`` at commit
604df8e, whose deck equals that of commit 012ca26. The stretch row is judged at ss only.

The same values at ff, with ``--corner ff --out build/feed/ff`` from the same commit, did not finish.
ngspice's operating point failed gmin and source stepping and fell back to a transient operating
point, and after 22 min of CPU the run had written nothing more and was stopped. Whether the plain
supply bench meets the same fallback at ff was not checked, so the ff figures of the feed are still
missing.

.. list-table:: Attempt 1 at tt, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - vdd_clk mean and minimum
     - 1.7381 V and 1.7164 V
   * - drop from vdd
     - 37.5 mV
   * - vdd_clk ripple
     - 43.0 mV pp
   * - vreg ripple
     - 8.842 mV pp
   * - ring jitter
     - 2.777 ps pp
   * - clk_out jitter
     - 3.922 ps pp
   * - CPU
     - 525 s

Supply margin at the drop
-------------------------

In attempt 1 the clock path sees 1.645 V on average and 1.624 V at the bottom of the ripple at ss. The
duty cycle of clk_out over the 233 whole periods from 80 ns, read at 0.855 V from the run's record,
stayed between 50.76% and 51.11% (50.67% to 51.12% over attempts 1 to 3), so the buffer keeps its
self-biased threshold at that supply. These are nominal devices and no mismatch run was made with the
feed. clk_out's high level is vdd_clk, about 41 mV below vdd at ss.

The divider counted at 600 MHz in every run, but its count at the ring's fastest point was not
simulated on vdd_clk. The divider's speed sweep gives, at ss_cold, a margin of 1.45 at 1.71 V and 1.32
at 1.66 V over the ring's fastest point. Extrapolated linearly to 1.62 V it would be about 1.22,
just above the required 1.2, so the vco bench at ss_cold with the feed is the case that decides
whether 40 mV of drop can be accepted.

Deck parameters
---------------

The first deck gave feed_rlen and feed_fingers their own ``.param`` defaults. signoff writes the
``--at`` values ahead of the deck's text and a later ``.param`` wins in ngspice, so the first runs of
attempts 2 and 3 would have simulated attempt 1's values. They were stopped after about 30 s and
started again once the deck's defaults were removed (commit 012ca26). The deck now needs both values
from ``--at``, and a run without them ends with an ngspice error.

Decision
--------

The feed of attempt 1, with the whole buffer and the divider on vdd_clk, is the one to adopt in the
product, and 33 fingers a block is the smallest capacitor that met the row. It is not adopted yet,
for three reasons. It adds about 53000 um² of gate to a block estimated at about 140000 um² in all. Its
40 mV of drop must first be shown harmless by the vco bench at ss_cold and by the buffer bench's
mismatch run on vdd_clk. And the PFD, which also runs on the raw vdd, must move onto vdd_clk with
them for the closed loop, where each supply edge reaches the div edge.
