CPU time of the benches
=======================

Every bench runs ngspice on one thread. The closed-loop bench simulates 3 us of the whole transistor
PLL (about 410 transistors of the project's own and the kit cells of the PFD) with a 33 ps step
ceiling, saving only the nodes it measures. Its CPU time is printed by the bench as cpu_s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Run
   * - loop
     - tt
     - 1856 s
     - CI run of commit ee21604, 8 cores shared by up to 8 runs
   * - loop
     - ss
     - 1813 s
     - same run
   * - loop
     - ff
     - 2291 s
     - same run
   * - loop
     - tt, ss, ff
     - 2296 s, 2215 s, 2757 s
     - signoff run of the fault check at commit 5feabef, with one more simulation beside it
   * - loop
     - tt
     - 1602 s
     - development run with a stand-in output buffer, fewer runs beside it
   * - cycles (two runs of 225 ns)
     - tt, ss, ff
     - 250 s, 330 s, 420 s (wall)
     - signoff sim of one bench at one corner
   * - vco (14 runs)
     - tt
     - about 9 minutes (wall)
     - signoff sim of one bench at one corner
   * - supply (480 ns)
     - ss
     - about 12 minutes (wall)
     - signoff sim of one bench at one corner
   * - buffer (85 ns, 16 samples)
     - ss
     - 2.2 to 2.6 minutes a sample
     - development runs of the buffer bench

The loop bench takes 27 to 46 minutes a corner (30 to 38 in CI), over the plan's budget of 20 minutes and, on a loaded
machine, over the 30 minutes beyond which the specification allows a behavioural settling run beside the
cycles bench instead. The whole transistor loop is kept at every corner for now, and the bench is given
90 minutes before signoff stops it, because in CI the three corners run in parallel with the other benches.
