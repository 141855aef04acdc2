Static phase error
==================

The loop settles where the charge that the pump gives vctrl over one reference period is zero. Three
causes move that point away from zero phase error (div edge minus ref edge, each read where it crosses
vdd/2):

- The receivers. ref reaches the PFD through 50 ohm with 300 ps 10-90% edges, while div comes from
  the TSPC divider with edges of under 100 ps. The PFD's input inverters switch at a different point
  of each edge, so the flip-flops are clocked together only when div lags ref.
- Pump mismatch. Up and dn are both on for the reset pulse of every cycle, so Idn - Iup over that
  overlap must be made up by a longer up pulse.
- Leakage on vctrl from the pump and the calibration gate when off, and from the junctions and gates
  on vctrl.

The charge exchanged when the pump's steering switches turn on and off, and any difference between the
up and dn paths of the PFD, leave a fourth part, which is read as the remainder.

Charge balance
--------------

The charge-balance testbench (benches/phase_error_causes.py) holds the blocks around vctrl as
spice/pll.spice connects them: regulator, cp_bias, PFD, charge pump, calibration tap, replica bias and
divider, with the tie-off lines from kit buffers. The charge pump and cp_bias are the extracted layout
netlists, and every other block is its schematic. vctrl is held by a source at the lock voltage of the
band that calibration keeps, both found as the loop bench finds them. The loop filter is left out of
the transients, because any move of vreg that is not periodic in a reference period reaches the vctrl
source through C1 and C2. The ring runs on a held control line of its own, so it still loads vreg.

The divider is clocked at 600 MHz by a bench source through 50 ohm with 100 ps edges and the load of
clk_out, and div drives the PFD with its own edges. ref comes from the loop deck's source (50 ohm, 375
ps pulse edges) with a period 12 ps shorter than div's, so the phase error rises by 12 ps a cycle over
26 cycles, from about -75 ps to 200 ps after two cycles of settling. The pump settles within each
cycle, so each cycle is taken as a static point. The mean current into vctrl over the reference period
centred on each div edge is fitted by a line through the three points either side of its zero, which
gives the balance point and the slope (read as Icp over T\ :sub:`ref`). A zero outside the sweep fails
the run.

One cause is changed at a time:

- Receivers. A second run takes ref from a twin of the divider, clocked 12 ps a cycle faster, with
  the same load as div. The receiver term is the balance point with ref through 50 ohm less the
  balance point with the twin.
- Leakage. The operating point with ref and div low and both flip-flops cleared gives the current
  into vctrl with every block on it, the loop filter (calibration gate off) and the ring included.
  The term is I\ :sub:`leak` T\ :sub:`ref` / Icp. The filter's and ring's share is added to both
  balance points, since the transients hold only the rest.
- Mismatch. The term is (Idn - Iup) t\ :sub:`overlap` / Icp, with Iup and Idn from the held-current
  sweep of the pump and filter measurement (benches/blocks.py) at the lock voltage, and
  t\ :sub:`overlap` the time that up and dn are both above vdd/2 at the balance point.

The remainder, named switching below, is the balance point less the three terms.

Results
-------

All figures come from the schematic with the extracted pump and cp_bias, at N = 12.

.. list-table:: Static phase error by cause (ps, div lagging ref when positive)
   :header-rows: 1

   * - Term
     - tt (band 1)
     - ss (band 3)
     - ff (band 0)
   * - receivers
     - 35.9
     - 42.2
     - 23.8
   * - pump mismatch
     - 0.26
     - 0.95
     - 0.05
   * - leakage
     - -0.002
     - -0.008
     - -0.001
   * - sum of the three
     - 36.2
     - 43.1
     - 23.9
   * - switching (remainder)
     - 11.4
     - 14.9
     - 4.7
   * - charge balance, ref through 50 ohm
     - 47.6
     - 58.0
     - 28.6
   * - charge balance, ref from the twin divider
     - 11.7
     - 15.8
     - 4.8
   * - loop bench (window mean)
     - 64.9
     - 42.8
     - 31.6
   * - loop bench window drift (ps a cycle)
     - -0.41
     - 0.46
     - -0.40

.. list-table:: Quantities behind the terms
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - lock voltage (V)
     - 0.5213
     - 0.5588
     - 0.5215
   * - Iup, Idn held (uA)
     - 35.00, 35.03
     - 25.19, 25.24
     - 43.99, 44.00
   * - Icp from the slope (uA)
     - 34.1
     - 25.5
     - 46.0
   * - up and dn overlap at balance (ps)
     - 337
     - 463
     - 258
   * - leakage into vctrl (pA)
     - -2.7
     - -10.8
     - -2.8
   * - CPU time of the run (s)
     - 560
     - 529
     - 530

The runs are ``make phase-error``, which calls ``signoff sim -j 1 --samples 0 tools/phase_error.toml
phase_error_causes --corner CORNER`` for each corner. tt ran at commit d93ee3f and ss and ff at commit
4831dd5, whose bench is the same. The loop bench's figure is its phase_error_signed_ps, the mean over
the last 30 reference cycles, from ``signoff sim -j 1 signoff/hatchring.toml loop --corner CORNER`` at
commit 4831dd5, in the same band and at the same lock voltage (CPU time 529 s at tt, 585 s at ss and
969 s at ff). It locked at every corner.

The receivers give 73 to 83% of the balance at every corner. Without mismatch samples the pump's held
up and dn currents differ by 0.02 to 0.2%, so the overlap term stays under 1 ps, and the leakage is 3
to 11 pA. The remainder is charge that passes only while the pump switches, such as the charge that
the extracted nsum and psum nodes exchange with vctrl (Drawn blocks, section Extracted against
schematic in the loop), together with any difference between the PFD's up and dn paths. The testbench
does not separate the two.

The charge balance differs from the loop bench's window mean by -17.3 ps at tt, +15.2 ps at ss and
-3.0 ps at ff. At tt and ff the loop's phase error still falls by 0.41 and 0.40 ps a cycle over its
window, and at ss it still rises by 0.46 ps a cycle, in every case toward the charge balance. The
testbench also holds vctrl and vreg still and clocks the divider from a clean source, while in the
loop the ring ripples vreg at 600 MHz. None of these was measured on its own, so the difference is
left unsplit.

Pump mismatch sample in the loop
--------------------------------

The pump bench (signoff/pump.toml) draws 16 mismatch samples at ss, one seed each, and sample 4 has
the largest mismatch (mismatch_pct 5.273%, mismatch_window_pct 5.444%, clean-clone CI run of commit
1f9b79e, whose pump, cp_bias and pump bench are those of commit 4831dd5). ngspice draws the kit's
mismatch in the order in which it expands the devices, so the loop deck places the pump bench's seven
kit buffers, cp_bias and charge pump first, in the pump bench's order, inside a copy of pll
(pll_sample) that is the first instance of the deck. The same DC run of mismatch_pct on a copy of that
deck with the pump wired as in the pump bench and every other block tied to vss checks the draw.

The draw of the pump bench cannot be reproduced in a deck that holds the whole PLL. With every block
in place, seed 4 gives the pump a mismatch of 1.849% instead of 5.273%, and the loop filter left out
changes nothing. With the calibration tap left out, seed 4 gives 5.2729699766% against the pump
bench's 5.2729699763% (``signoff sim -j 1 --samples 0 tools/phase_error.toml pump_sample_check
--corner ss``, commit 4831dd5, 304 s of CPU time for all 18 checks). The calibration tap is the only
block that holds sky130_fd_pr__res_generic_nd. In ad hoc copies of the CI deck of the pump bench's
sample 4, a single instance of that resistor placed after the pump moved the figure to the same
1.849%, while the regulator, PFD and loop filter placed after the pump, and the kit's schematic of
sky130_fd_sc_hd__buf_2 in place of its extraction, left it unchanged. The resistor's draw therefore
comes ahead of the pump's even when the resistor follows the pump, so no order of the whole PLL's
blocks gives the pump bench's sample. Among the pump bench's 16 seeds, the worst pump of the whole PLL
is that of seed 11 (4.106%).

.. list-table:: mismatch_pct of the pump in the loop deck's order at ss, seeds of the pump bench (%)
   :header-rows: 1

   * - Seed
     - Whole PLL
     - Pump bench
   * - 1
     - 3.613
     - 1.868
   * - 2
     - 1.807
     - 0.642
   * - 3
     - 1.963
     - 0.961
   * - 4
     - 1.849
     - 5.273
   * - 5
     - 1.496
     - 2.508
   * - 6
     - 3.646
     - 1.273
   * - 7
     - 3.206
     - 0.600
   * - 8
     - 1.551
     - 4.017
   * - 9
     - 0.427
     - 2.495
   * - 10
     - 2.396
     - 3.184
   * - 11
     - 4.106
     - 3.088
   * - 12
     - 1.789
     - 4.416
   * - 13
     - 2.326
     - 2.701
   * - 14
     - 1.522
     - 2.173
   * - 15
     - 2.315
     - 0.998
   * - 16
     - 1.184
     - 2.568

The loop was therefore run at ss with seed 4 on the PLL without its calibration tap, the nearest deck
that holds the pump bench's sample 4. With cal low the tap is off (its bias, buffer and divider are
cut), and in lock it only loads nbias with a gate and holds vcal, which the filter's open calibration
gate then leaves floating. The mismatch switch is global, so every other device of the loop carries
the draw of seed 4 as well, the PFD's receivers among them. The block runs that place the band, the
lock voltage and the running state use the corner's header without mismatch, and only the closed-loop
deck carries the sample. The run takes the loop bench's own flow, stop rule and figures (``signoff sim
-j 1 --samples 0 tools/phase_error.toml loop_pump_sample
--corner ss``, seed 4, commit 4831dd5, schematic with the extracted pump and cp_bias).

.. list-table:: Closed loop at ss on the pump's mismatch sample 4 (band 3, N = 12)
   :header-rows: 1

   * - Figure
     - Value
   * - locked
     - yes, no slip
   * - static phase error
     - 67.7 ps (div lagging)
   * - reference spur
     - -74.7 dBc
   * - window drift
     - -0.43 ps a cycle
   * - settling to 100 ps
     - 720 ns
   * - run stopped at
     - 2.112 us
   * - CPU time (loop run, whole bench)
     - 484 s, 770 s

The sample's static phase error lies 24.9 ps above the loop bench's 42.8 ps at ss without mismatch,
its spur is 1.1 dB above that run's -75.8 dBc, and its window drift has the same size and the opposite
sign. A 5.27% excess of Idn over Iup over the 463 ps overlap at ss would give 0.0527 x 463 ps = 24.4
ps. That is consistent with the figure, but the run does not separate the pump's share from that of
the other devices' draw, and the pump bench's mismatch_pct is the worst spread over 0.35 to 0.65 V in
any band rather than the signed mismatch of band 3 at the lock voltage.
