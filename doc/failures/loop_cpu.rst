Loop bench CPU failures
=======================

Pump sweeps without the ring
----------------------------

The pump's DC sweeps carry the ring and replica on vctrl, and each sweep costs about 13 s at tt. With
the ring left out, the up and dn currents of every band moved by 0.76% to 0.96% over the control
window (0.35 to 0.65 V) and vcal from 0.5470 V to 0.5492 V, against the 0.1% that would have allowed
the cut. These came from the pump deck of the model bench run alone at tt on the schematic, compared
with the model bench at tt of commit 0aea4aa. The ring was put back in the sweeps.

Pipe-mode stop repeated after resume
------------------------------------

A `stop when time > T` breakpoint stays set after it fires, so the first `resume` in a trial deck
stopped again one time point later. The loop bench now sends `delete all` before it sets the next
check's breakpoint. A test on an RC deck checks that a paused and resumed run gives the same time
points and values as one run to the end.

A 25 ps step at ff
------------------

The ff loop runs on a 16.7 ps step ceiling because 33 ps scattered the phase error. One run at 25 ps
with the settled-check stop (loop bench at ff, commit 53b4c0c, schematic) stopped at 1.472 us and cost
1100 s of CPU in the transistor run. Its record was compared with the 16.7 ps record of the CI run of
commit 6859ef7, read over the same 30-cycle window ending at 1.472 us.

.. list-table:: Same window at ff, 25 ps against 16.7 ps
   :header-rows: 1

   * - Figure
     - 25 ps
     - 16.7 ps
   * - phase error
     - 37.3 ps
     - 38.9 ps
   * - window spread
     - 42.8 ps
     - 42.5 ps
   * - drift
     - -1.29 ps a cycle
     - -1.35 ps a cycle
   * - spur
     - -58.2 dBc
     - -59.6 dBc
   * - clock period standard deviation
     - 1.36 ps
     - 0.36 ps

Over nine windows ending every 20 ns from 1.302 to 1.462 us, the 25 ps run read the phase error 1.6 to
1.8 ps lower and the spur 0.8 to 1.2 dB higher every time, while the drifts agreed within 0.15 ps a
cycle. These offsets are steady rather than noise, and the clock periods still scatter four times as
much, so ff keeps 16.7 ps.

Transistor tail sets the run length at tt
-----------------------------------------

At tt the model settles in 420 ns, so the first check fell at 0.952 us, but the transistors' phase error
was still drifting there by -7.2 ps a cycle. The drift fell to -2.04 ps a cycle at 1.452 us and
-1.54 ps a cycle at 1.552 us, the first check to pass (loop bench at tt, commit eaec20f, schematic). The
run therefore stopped only 48 ns short of the CI run's 1.6 us, and the bench took 1000 s of CPU, over
its 15 minutes. The slow tail is the one described in Model bench failures (Settling times of model
and transistors apart by more than 20%), and the run cannot stop sooner without easing the drift test.

Figures read on an earlier window
---------------------------------

The settled-check stop ends the run at the first check whose window drifts by at most 2 ps a cycle, so
the window now closes while the phase error is still falling. Every figure below is from the
schematic. The earlier runs are the CI run of commit 6859ef7, and the later ones the loop bench at tt
(commit eaec20f), ss (commit 93d8e70) and ff (commit c9a5f7d).

.. list-table:: Loop bench figures before and after the settled-check stop
   :header-rows: 1

   * - Corner
     - Stop
     - Phase error
     - Window spread
     - Drift a cycle
     - Spur
     - Settling, transistors and model
   * - tt
     - 1.6 us, 1.552 us
     - 61.3 ps, 64.8 ps
     - 44.9 ps, 48.0 ps
     - -1.32 ps, -1.54 ps
     - -62.1 dBc, -60.8 dBc
     - 640 and 420 ns, both runs
   * - ss
     - 1.6 us, 1.292 us
     - 71.4 ps, 92.4 ps
     - 30.5 ps, 54.9 ps
     - -1.00 ps, -1.83 ps
     - -64.7 dBc, -59.4 dBc
     - 280 and 260 ns, then 300 and 260 ns
   * - ff
     - 1.8 us, 1.372 us
     - 25.5 ps, 47.8 ps
     - 13.0 ps, 65.6 ps
     - -0.36 ps, -2.00 ps
     - -72.8 dBc, -55.9 dBc
     - 660 and 520 ns, then 620 and 500 ns

The ff run stopped with a drift of -1.999 ps a cycle, just inside the lock test. Its settling times
now differ by 19.4% instead of 21.2%, which meets the specification's 20% only because the shorter
record moves both settling times, not because the model improved. The 16.7 ps record of the CI run
read over the same window gives the same figures within 0.12 ps and 0.01 dB, although the time points
differ from 1 ns on, since the run's end time is now the 3 us limit.

A 1 ns phase step
-----------------

The 2 ns step's slow tail decays with a time constant of about 0.26 us in the window's drift, so half
the step would reach the 0.5 ps a cycle limit about 0.18 us sooner. Two runs tried it, each with the
held run cut to 600 ns (loop bench at tt, ss and ff, signoff sim of the code of commit ef18dd0 with the step and
the settling band changed, schematic with the extracted pump, six runs side by side).

.. list-table:: Loop bench with a 1 ns step, against the 2 ns step of the same code
   :header-rows: 1

   * - Corner
     - 2 ns, 100 ps band
     - 1 ns, 50 ps band
     - 1 ns, 100 ps band
   * - tt stop, settling (transistors, model), agreement
     - 1.712 us, 680 and 620 ns, 8.8%
     - 1.541 us, 680 and 560 ns, 17.6%
     - 1.551 us, 500 and 220 ns, 56%
   * - ss stop, settling, agreement
     - 1.422 us, 400 and 360 ns, 10.0%
     - 1.961 us, 920 and 940 ns, 2.2%
     - 2.021 us, 680 and 660 ns, 2.9%
   * - ff stop, settling, agreement
     - 1.672 us, 600 and 500 ns, 16.7%
     - not finished
     - 1.561 us, 460 and 140 ns, 69.6%
   * - CPU at tt, ss, ff
     - 574.8, 450.3, 747.0 s
     - 502.7, 569.0 s, ff stopped
     - 513.8, 570.7, 719.3 s

The settling band scaled with the step (5%) would read the same settling time in a linear loop, but
the running state's own start, the held ring's rise of 0.1 to 0.2 MHz over its first 200 ns, moves the
phase by tens of picoseconds whatever the step. With 1 ns that disturbance is no longer small against
the band, so at ss the phase error settled only at 920 ns and the run went on to 1.961 us. With the
100 ps band kept, the band is 10% of the step and the model settles far sooner than the transistors
(56% and 69.6% apart at tt and ff), so the settling comparison no longer reads the same response.
The loop keeps the 2 ns step and the 100 ps band.

Truncation control in place of the 16.7 ps ceiling at ff
--------------------------------------------------------

The ff loop takes its steps at the 16.7 ps ceiling all the way, although only the div and clk_out
edges need them. Two runs let the solver's truncation error control pick the steps at the edges
instead, with a 33 ps ceiling and a tighter trtol in the loop deck alone (loop bench at ff, signoff
sim of the code of commit a1f1f7d with those two changes, schematic with the extracted pump).

.. list-table:: Loop bench at ff, 33 ps ceiling with trtol, against the 16.7 ps ceiling
   :header-rows: 1

   * - Run
     - Stop
     - Phase error
     - Spur
     - Settling (transistors, model)
     - Loop CPU
   * - 16.7 ps, trtol 7 (clean-clone run of commit ef18dd0)
     - 1.672 us
     - 32.4 ps
     - -70.8 dBc
     - 600 and 500 ns
     - 585.8 s
   * - 33 ps, trtol 3
     - 1.572 us
     - 37.7 ps
     - -68.1 dBc
     - 600 and 500 ns
     - 448.9 s
   * - 33 ps, trtol 1
     - 1.722 us
     - 28.0 ps
     - -64.9 dBc
     - 600 and 500 ns
     - 707.7 s

Neither reproduces the 16.7 ps record: the phase error moves by 5.4 and -4.4 ps and the spur by up
to 6 dB, in opposite directions, and trtol 1 costs more than the fixed ceiling. ff keeps 16.7 ps.

Coarser ceilings at ff
----------------------

The ff loop was run again with a plain ceiling of 25 ps and of 33 ps (trtol 7), each stopped at the
1.672 us of the 16.7 ps run, from the same running state and lock point (loop.py --step and --stop at
ff, code of commit 6fbb716, one run beside three other benches on the 8-core machine, so the CPU
figures are loaded ones).

.. list-table:: Loop bench at ff, stopped at 1.672 us, against the 16.7 ps ceiling
   :header-rows: 1

   * - Ceiling
     - Locked
     - Phase error
     - Window drift
     - Spur
     - Window spread
     - Loop CPU
   * - 16.7 ps (signoff sim, same code)
     - yes
     - 32.4 ps
     - -0.47 ps a cycle
     - -70.8 dBc
     - 15.9 ps
     - 652.7 s
   * - 25 ps
     - yes
     - 30.7 ps
     - -0.42 ps a cycle
     - -67.2 dBc
     - 17.8 ps
     - 508.6 s
   * - 33 ps
     - no
     - not measured
     - -1.21 ps a cycle
     - -54.2 dBc
     - 34.9 ps
     - 480.9 s

At 33 ps the ff loop does not hold lock by the stop at all, and at 25 ps the phase error moves by
1.7 ps and the spur by 3.6 dB, so the ff record depends on the ceiling down to 16.7 ps. The CPU
does not fall in proportion to the ceiling either (22% for 33% fewer steps), because the solver's
own error control cuts the step around the fast edges. ff keeps 16.7 ps.

Shorter or coarser block runs of the loop bench
-----------------------------------------------

The loop bench's own block runs were tried shorter and at coarser steps at tt, against the records of
the code of commit c730fde (schematic, extracted pump), whose figures equal the clean-clone run of
commit 5a077bb. The held run cut from its record, which has the same steps up to the cut, gave
running_offset_mhz 2.25156, 2.24383 and 2.21612 at 350, 300 and 200 ns against 2.25696 at 400 ns. The
held run at a 50 ps ceiling took 46.0 s against 54 to 60 s and moved drift_pct from 0.0997 to 0.1587%
and the running offset to 1.48436 MHz. The lag run at 50 ps saved about 1.5 s but moved the ring's
nodes at 300 ns by up to 591 mV, because the ring's phase there changes, so the loop would start from
another state. The pulse run cut to 300 and 280 ns moved vbn_share from 0.0648 to 0.0590 and 0.0544 and
vbn_lag from 50.9 to 57.7 and 65.5 ns. The PFD's reset run stopped with "Timestep too small" at a 10 ps
ceiling. Every block run keeps its length and ceiling.
