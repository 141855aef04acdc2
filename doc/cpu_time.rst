CPU time of the benches
=======================

Every bench runs ngspice on one thread. In these decks the evaluation of the SKY130 devices takes
about three quarters of the time, so the number of time steps sets the cost, and the step ceiling and
the stop time of each transient are chosen from what its figures need: 50 steps a cycle of the ring
for frequency and counts, 200 for jitter, and a stop at the last edge that a figure reads. KLU
(`.options klu`) is set in every transient and DC deck, never where .noise runs. It pays on the
closed loop (1.26 times faster on 150 ns of the tt loop) and gains little on the smaller decks.

The loop bench finds the band that calibration keeps (one operating point a band and four short ring
runs), measures that band's tuning, pump currents, filter and reset width, runs a held ring from its
kick for the running state and a ring from that state after ten PFD pulses for the vbn term, then
runs the whole transistor PLL from its measured lock point with a 2 ns phase error. ngspice runs in
pipe mode, and the record is checked with the lock tests every 50 ns from the model's settling time
plus the 30-cycle window. The run stops at the first check at which every lock test passes on the
last 30 reference cycles (the window drift at most 0.5 ps a cycle) and the settling time lies at
least 0.1 us before the window, or at 3 us. The same blocks with vctrl held then run again from the
running state for the loop run's length, to show that the state holds (the held run). The held runs
carry the idle pump's load on vreg, which costs about half as much again as the ring alone. The step
ceiling is 33 ps at tt and ss and 16.7 ps at ff, where the edges of div and clk_out are 78 to 89 ps
long (a 25 ps run at ff read the phase error 1.6 to 1.8 ps low and the spur 1 dB high in every
window, loop bench failure notes). A 50 ps ceiling on the held ring read it 0.15% slow at ff, so the
held runs keep 33 ps.

In the clean-clone run of .ci/run at commit 6f94f0d the loop bench took 774.7 s at tt (loop 433.0 s
to 1.712 us, held run 189.4 s, pulse run 49.8 s), 635.8 s at ss (loop 336.9 s to 1.422 us) and
961.3 s at ff (loop 608.1 s to 1.672 us, held run 198.2 s). The tail of the 2 ns step decays with the
filter zero's time constant, about 0.5 us, and the loop runs until its window drifts by 0.5 ps a
cycle, so it runs 0.3 to 0.5 us longer than before the start from the running state. ff is 61 s over
the 15 minutes a corner, and stands on the pending list.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
     - Run
   * - loop (blocks, then the transistor loop to its settled check)
     - tt
     - 774.7 s (blocks 341.7 s, loop 433.0 s, stopped at 1.712 us)
     - CI run of commit 6f94f0d, eight jobs, extracted pump
   * - loop
     - ss
     - 635.8 s (blocks 298.8 s, loop 336.9 s, stopped at 1.422 us)
     - same run
   * - loop
     - ff
     - 961.3 s (blocks 353.2 s, loop 608.1 s, stopped at 1.672 us)
     - same run
   * - model (block measurements and model, the noise budget not counted)
     - tt, ss, ff
     - 272.9 s, 267.1 s, 304.4 s
     - same run
   * - noise budget, inside the model bench at tt
     - tt
     - 194 s
     - CI run of commit 23bb81a, eight jobs
   * - flow (the logic through OpenROAD on two threads)
     - none
     - 626 s
     - CI run of commit 58e1443
   * - cycles (two runs of 228 ns at 33 ps)
     - tt, ss, ff
     - 198 s, 234 s, 391 s
     - signoff sim of the cycles bench at commits d36dee5 and 6c0f499
   * - vco (window ends, fastest point, four start-up runs)
     - tt
     - 245 s
     - signoff sim of the vco bench at commit 4c5f2c7
   * - calibration (four bands, both arrangements)
     - tt, ss, ff
     - 140 s, 167 s, 191 s
     - signoff sim of the calibration bench at commits 4c5f2c7 and 66dcb61
   * - supply (470 ns at 8 ps steps)
     - ss
     - 664 s
     - signoff sim of the supply bench at commit 6c0f499
   * - buffer (68 ns at 20 ps, 16 samples)
     - ss
     - 727 s in all
     - signoff sim -j 2 of the buffer bench at commit 6c0f499
   * - pump (DC sweeps, 16 samples)
     - tt
     - 72 s
     - signoff sim -j 1 of the pump bench at commit 6c0f499
   * - logic (reset test and 20 cases)
     - none
     - about 147 s
     - python3 benches/logic.py, development run
   * - regulator
     - tt
     - 6 s
     - signoff sim of the regulator bench at commit 6c0f499

The faults rerun their rows. The crossed UP/DN fault is judged by correction_sign_typical, a row of
the project's own at tt, so it costs one cycles run (227 s at tt with the fault, commit d36dee5)
instead of three. The halved pump mirror reruns the model bench at tt, and the farthest-band search
reruns the logic bench.

The time step of the cycles bench at ff is set by the solver's error control on the fast edges, so
the 33 ps ceiling saved only about 17% there. The supply bench keeps both ripple periods, because its
clk_out figure is the spread over four supply edges and one period read 29.7 ps against 40.8 ps.

CPU time depends on how many runs share the machine. The first 150 ns of the tt loop deck took 65.9 s
of CPU alone, the same with one other run beside it, and 82.8 to 92.4 s in each of eight copies run
together on this machine's eight cores. signoff runs one job a core (`SIGNOFF_JOBS` defaults to
`nproc` in the Makefile), so that CI takes about 50 minutes on eight cores and stays within its
120 minutes on two, and the CPU total that .ci/run prints on eight cores is inflated by that load
against the 2-core machine the budget is set for.

The vco and calibration benches at ss_cold and ff_hot_low (signoff/crossings.toml) take the window
ends, the fastest point and the calibration arrangement. The crossings' calibration deck
(benches/calibration_tap.sp) holds only the PLL in calibration, since their one row reads the bands
at the tap, while the deck of the three corners also holds the vco arrangement for the band error.
At ss_cold it took 61.8 s of CPU against 179.5 s for the deck with both arrangements, with the same
bands (signoff sim at commit 3e78914 and f239b2e). The four start-up runs that used to close
the vco bench moved to a bench of their own at the three corners, so the crossings do not repeat them.
The pump bench reads both of its matching figures from one pair of sweeps over the window.

The whole of CI, every bench, fault and configuration with pytest and the lint, took 103.5 minutes of
CPU (user 6147 s, system 63 s) and 27 minutes of wall time on 8 cores with eight signoff jobs in the
clean-clone run of .ci/run at commit 6f94f0d, as .ci/run prints at its end. The run at commit d2f04c6,
before the loop started from the running state and the vbn term took its pulse run, took 84.7
CPU-minutes, with the loop bench at 432.0, 339.5 and 635.3 s at tt, ss and ff.

The clean-clone run at commit 6c0e4e3 took 209.6 CPU-minutes and 51 minutes on the same 8 cores with
eight jobs, and its tt loop took 1160 s for the same 1.252 us, 2.7 times as much. Whether that
machine was slower or more loaded is not known; the CI run of commit 58e1443 took 160.7 minutes with
two jobs. The run of 6f94f0d meets the plan's 150 CPU-minutes, and the loop's 15 minutes a corner at tt and ss
but not at ff; on a machine like that of 6c0e4e3's run it would not. The deck benches' times in the table come from
development runs on a machine shared with other simulations, so they are approximate.
