CPU time of the benches
=======================

Every bench runs ngspice on one thread. The loop bench measures the preset band's tuning, pump currents,
filter, reset width and the ring's response to a vctrl step, then simulates the whole transistor PLL
from its measured lock point with KLU, saving only the nodes it measures. Its run length is the
shortest at which the model's last 30 reference cycles are settled, plus 0.4 us. The step ceiling is
33 ps at tt and ss and 16.7 ps at ff, where the edges of div and clk_out are 78 to 89 ps long. The
command benches print their CPU time as cpu_s. The deck benches' times come from the development runs
named in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Run
   * - loop (blocks and transistor loop, 1.6 us)
     - tt
     - 1301 s (287 s and 1014 s)
     - CI run of commit 6859ef7, 8 cores shared
   * - loop (1.6 us)
     - ss
     - 1272 s
     - same run
   * - loop (1.8 us at 16.7 ps)
     - ff
     - 2116 s
     - same run
   * - loop, tt
     - tt
     - 1305 s of user time for the whole of `make loop`
     - make loop on a clean clone of commit dda74e5, empty HOME
   * - model (block measurements and model)
     - tt, ss, ff
     - 577 s, 564 s, 610 s
     - CI run of commit 6859ef7
   * - noise budget, inside the model bench at tt
     - tt
     - about 180 s
     - development runs of the regulator change, python3 -m hatchring.noise
   * - vco (window ends, fastest point, four start-up runs)
     - tt, ss, ff
     - 234 s, 264 s, 254 s
     - signoff sim of one bench at one corner, development runs
   * - calibration (eight held runs)
     - tt, ss, ff
     - 213 s, 237 s, 251 s
     - signoff sim of one bench at one corner, development runs
   * - cycles (two runs of 228 ns)
     - tt, ss, ff
     - 1080 s for the three
     - signoff sim -j 2, development run
   * - supply (480 ns at 8 ps steps)
     - ss
     - 651 s
     - signoff sim of one bench at one corner, development run
   * - buffer (68 ns, 16 samples)
     - ss
     - about 67 s a sample, 1071 s in all
     - signoff sim -j 2, development run
   * - pump (DC sweeps, 16 samples at three corners)
     - tt, ss, ff
     - 179 s for the 48 samples
     - signoff sim -j 2, development run
   * - logic (reset test and 20 cases)
     - none
     - 135 s
     - python3 benches/logic.py, development run
   * - regulator
     - tt, ss, ff
     - about 5 s each
     - signoff sim of one bench at one corner, development runs

The whole of CI, every bench, fault and configuration with pytest and the lint, took 237.9 minutes of CPU (53 minutes on 8 cores) in
the CI run of commit 6859ef7, as .ci/run prints at its end. That is over the plan's 150 CPU-minutes, so
CI may not finish in 120 minutes on a 2-core machine. The loop bench is over its 15 minutes at every
corner, because the vctrl-step runs add about 140 s to the block measurements and ff needs the finer
step. Both are on the pending list.
