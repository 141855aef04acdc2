CPU time of the benches
=======================

Every bench runs ngspice on one thread. In these decks the evaluation of the SKY130 devices takes
about three quarters of the time, so the number of time steps sets the cost, and the step ceiling and
the stop time of each transient are chosen from what its figures need: 50 steps a cycle of the ring
for frequency and counts, 200 for jitter, and a stop at the last edge that a figure reads. KLU
(`.options klu`) is set in every transient and DC deck, never where .noise runs. It pays on the
closed loop (1.26 times faster on 150 ns of the tt loop) and gains little on the smaller decks.

Gauge and budget
----------------

Machines differ in speed, so CI's CPU is also stated in units of a gauge. tools/gauge/gauge.sp is a
fixed four-stage differential ring of kit devices at tt, run for 1 us at a 20 ps ceiling. It holds
none of the project's cells, so it does not change when they do. .ci/run times it three times alone
before anything else and takes the least, then prints the CPU of every bench and fault of the signoff
runs, largest first, in seconds and in gauge units, and the whole run's CPU in minutes and in gauge
units (tools/cpu_report.py). Every deck prints its own ngspice CPU as cpu_s through
tools/spice_cpu.sh, and every command bench its process's CPU with its children's. signoff itself
reports only the wall time of each check. On this project's 8-core machine the gauge reads 10.38 to
11.58 s when the machine is otherwise idle, and 11.81 and 12.33 s with other simulations beside it.

The whole of CI is budgeted at 80 CPU-minutes on the machine of the clean-clone run of commit
6f94f0d, about 216 on a machine 2.7 times slower and so 108 minutes on its 2 cores, and the longest
bench at 11 CPU-minutes there. That machine had no gauge. The same benches, with the same figures,
took 0.88 of that run's CPU here, so its gauge would have read about 12.8 s. The budget is therefore
375 gauge units for the whole of CI and 52 gauge units for the longest bench.

signoff runs one job a core. Eight copies of the first 150 ns of the tt loop deck run together on
eight cores took 82.8 to 92.4 s each against 65.9 s alone, but over the whole of CI the mix of benches
costs little more with eight jobs than with two: 85.0 against 83.6 CPU-minutes in the two clean-clone
runs below, whose benches took the same figures. The loop run of one bench at one corner varied by up
to 23% between clean-clone runs of the same code, so a single bench's figure is good to about a fifth.

Clean-clone runs
----------------

.. list-table::
   :header-rows: 1

   * - Run
     - Jobs
     - Gauge
     - CPU
     - Gauge units
     - Wall
     - Longest bench
   * - commit 588ab15, before the changes below (the flow's rows failed on the CPU report, and the
       pump configuration did not run)
     - 8
     - 11.34 s
     - 83.0 minutes
     - 439
     - 22.8 minutes
     - loop at ff, 896.0 s (79.0 units)
   * - commit ef18dd0
     - 8
     - 10.97 s
     - 85.0 minutes
     - 465
     - 21.7 minutes
     - loop at ff, 799.3 s (72.9 units)
   * - commit e94ed06 (the code of ef18dd0)
     - 8
     - 10.64 s
     - 83.3 minutes
     - 470
     - 20.7 minutes
     - loop at ff, 734.6 s (69.0 units)
   * - commit a1f1f7d (the code of ef18dd0), `SIGNOFF_JOBS=2`
     - 2
     - 10.38 s
     - 83.6 minutes
     - 483
     - 41.9 minutes
     - loop at ff, 760.9 s (73.3 units)
   * - commit b9fca55, after the changes below and the regulator's ripple canceller
     - 8
     - 11.58 s
     - 86.8 minutes
     - 450
     - 27.5 minutes
     - loop at ff, 778.5 s (67.2 units)
   * - commit 91ae7a9, div retimed, the quiet branch and the divider's own buffer, with other
       simulations beside it on the machine
     - 8
     - 12.33 s
     - 118.2 minutes
     - 575
     - 30 minutes
     - loop at tt, 1123.0 s (91.1 units)
   * - commit 5a077bb, the code of 91ae7a9 with the new locked limits, before the changes of
       this page's last table
     - 8
     - 10.47 s
     - 101.3 minutes
     - 580
     - 25.8 minutes
     - loop at ff, 956.3 s (91.3 units)
   * - commit 7adc4b6, most of those changes, with the gauge timed beside another simulation
     - 8
     - 11.81 s
     - 90.0 minutes
     - 457, low by that share
     - 24.3 minutes
     - loop at ff, 871.2 s
   * - commit ac78f56, after those changes, `SIGNOFF_JOBS=2`
     - 2
     - 10.44 s
     - 83.5 minutes
     - 480
     - 42.5 minutes
     - loop at ff, 855.5 s (81.9 units)
   * - commit 6f94f0d (no gauge yet)
     - 8
     - none
     - 103.5 minutes
     - none
     - 27 minutes
     - loop at ff, 961.3 s
   * - commit c29403a (no gauge yet)
     - 8
     - none
     - 94.7 minutes
     - none
     - 25 minutes
     - not recorded
   * - commit 6c0e4e3 (no gauge yet), on a machine of unknown speed
     - 8
     - none
     - 209.6 minutes
     - none
     - 51 minutes
     - loop at tt, 1160 s

The run of commit 91ae7a9 shared the machine with up to four other simulations, so its CPU is high
by an unknown share. The run of commit 5a077bb, the same benches on an idle machine, took 101.3
CPU-minutes, of which the loop bench took 2226 s and the model bench with its fault 1444 s.

The budget is not met. The run of commit ac78f56 takes 480 gauge units against 375, and the loop
bench at ff 82 units against 52 (signoff/pending, ci_cpu and loop_cpu_ff). Its 42.5 minutes of wall
time with two jobs scale to about 115 minutes on a machine 2.7 times slower and 132 minutes on one
3.1 times slower, so CI would not finish in 120 minutes on two cores of the slowest machine seen.
Most of what remains is set by the loop itself. The three transistor loops take 1347 s (129 units),
and each runs until the tail of the 2 ns step (below) leaves the window drifting by at most 0.5 ps a
cycle, at a step ceiling that the edges need (loop bench failure notes). The cycles bench and its fault take 456 s, for two 232.5 ns runs a corner that the
ten counted cycles need. The loop bench's block runs and the model bench with its fault take 1707 s
(164 units), and the shorter or coarser forms of them tried beyond the changes below moved the
figures that the loop's comparison reads (loop CPU and bench CPU failure notes). Meeting the budget would take
removing a bench, a corner or a sample, a coarser step or a looser lock test, none of which the
figures or the specification allow.

CPU by bench
------------

.. list-table:: CPU of each bench and fault, clean-clone runs
   :header-rows: 1

   * - Bench
     - Runs
     - Commit b9fca55, eight jobs
     - Commit 5a077bb, eight jobs
     - Commit ac78f56, two jobs
   * - loop (tt, ss, ff)
     - 3
     - 1929.2 s (730.3, 420.4, 778.5)
     - 2225.9 s (727.6, 542.0, 956.3)
     - 2010.5 s (656.8, 498.2, 855.5)
   * - model (tt, ss, ff)
     - 3
     - 855.2 s
     - 1079.6 s (364.4, 357.4, 357.8)
     - 782.2 s (268.8, 265.8, 247.6)
   * - fault pump_mirror_halved (model at tt)
     - 1
     - 314.0 s
     - 364.8 s
     - 269.3 s
   * - cycles
     - 3
     - 308.8 s
     - 393.2 s
     - 352.4 s
   * - pump (pump configuration, 16 samples at each corner)
     - 48
     - 282.8 s
     - 269.1 s
     - 253.3 s
   * - buffer (16 samples at ss, and tt, ss, ff)
     - 19
     - 251.5 s
     - 261.2 s
     - 231.6 s
   * - calibration
     - 3
     - 190.5 s
     - 277.3 s
     - 174.6 s
   * - supply
     - 1
     - 179.2 s
     - 186.8 s
     - 171.1 s
   * - flow
     - 1
     - 160.5 s
     - 167.5 s
     - 147.1 s
   * - vco
     - 3
     - 188.1 s
     - 229.8 s
     - 142.8 s
   * - fault updn_crossed (cycles at tt)
     - 1
     - 95.9 s
     - 121.4 s
     - 104.1 s
   * - crossings vco (ss_cold, ff_hot_low)
     - 2
     - 121.6 s
     - 133.0 s
     - 99.9 s
   * - logic
     - 1
     - 64.3 s
     - 66.3 s
     - 52.3 s
   * - fault band_search_farthest (logic)
     - 1
     - 59.2 s
     - 67.9 s
     - 50.2 s
   * - crossings calibration
     - 2
     - 56.2 s
     - 61.0 s
     - 42.9 s
   * - startup
     - 3
     - 39.4 s
     - 59.6 s
     - 24.0 s
   * - regulator
     - 3
     - 4.8 s
     - 4.3 s
     - 4.1 s

The buffer bench's nominal runs at tt and ff serve only the quadrature rows, which are not built
yet and stand on the pending list. The deck benches' own figures are far below those of earlier
development runs, which were made on a machine shared with other simulations.

The loop bench
--------------

The loop bench finds the band that calibration keeps (one operating point a band and four short ring
runs), measures that band's tuning, pump currents, filter and reset width, runs a held ring from its
kick for the running state and a ring from that state after ten PFD pulses for the vbn term, then
runs the whole transistor PLL from its measured lock point with a 2 ns phase error. ngspice runs in
pipe mode, and the record is checked with the lock tests every 50 ns from the model's settling time
plus the 30-cycle window, each check fetching only the rows written since the one before. The run stops at the first check at which every lock test passes on the
last 30 reference cycles (the window drift at most 0.5 ps a cycle) and the settling time lies at
least 0.1 us before the window, or at 3 us. The same blocks with vctrl held then run from the running
state for 400 ns (the held run), to show that the state holds and to give the model the running
ring's offset from its tuning read. The held runs carry the idle pump's load on vreg. The step
ceiling is 33 ps at tt and ss and 16.7 ps at ff, where the edges of div and clk_out are 78 to 89 ps
long (loop bench failure notes).

.. list-table:: Loop bench by part, clean-clone run of commit ac78f56, two jobs
   :header-rows: 1

   * - Corner
     - Stop
     - Transistor loop
     - Held run
     - Pulse and lag runs
     - Other block runs
     - Whole bench
   * - tt
     - 2.023 us
     - 454.6 s
     - 49.6 s
     - 92.5 s
     - 57.3 s
     - 656.8 s
   * - ss
     - 1.482 us
     - 308.0 s
     - 46.7 s
     - 86.9 s
     - 54.0 s
     - 498.2 s
   * - ff
     - 1.692 us
     - 584.2 s
     - 72.8 s
     - 132.8 s
     - 62.7 s
     - 855.5 s

The tail of the 2 ns step decays with the filter zero, about 0.26 us in the window's drift, so the
window reaches 0.5 ps a cycle about 1 us after the settling time. The ff loop stays over the
longest bench's 52 gauge units and stands on the pending list. A 1 ns step and truncation control in
place of the ff ceiling were tried and moved the figures (loop bench failure notes).

Changes and their cost
----------------------

.. list-table::
   :header-rows: 1

   * - Change
     - CPU before and after
     - Figures
   * - The held run stops at 600 ns instead of at the loop's stop. Over the whole loop the held
       ring's 100 ns averages move by under 0.01 MHz after its first 400 ns at every corner (run of
       588ab15), and the model holds the held run's last 5 ns average from 600 ns on.
     - held run 188.2, 136.7 and 167.1 s at tt, ss and ff (run of 588ab15), 64.8, 60.3 and 68.9 s
       (run of ef18dd0)
     - phase error, spur, settling and agreement unchanged in every printed digit at all three
       corners; drift_pct 0.0635, 0.0836 and 0.0792% over the whole loop, 0.0621, 0.0829 and 0.0786%
       over 600 ns; running offset 3.201, 4.409 and 1.931 MHz, then 3.188, 4.376 and 1.938 MHz
   * - The model bench reads each band's tap from one operating point of vctrl with cal asserted,
       as the loop bench does, instead of a DC sweep of 11 points a band.
     - 24.2, 20.7 and 26.0 s at tt, ss and ff (run of 588ab15), 3.5 s at tt (signoff sim of the
       model bench, commit ef18dd0)
     - tap readings at tt the same to the four digits of the model page; phase margin, bandwidth and
       lock time at every corner and the jitter estimate the same in every printed digit (runs of
       588ab15 and ef18dd0)
   * - Deck benches run the band that calibration keeps, band 3 at 0.559 V at ss instead of band 2
       at 0.519 V, and the loop bench's lock voltages at tt and ff (0.521 V instead of 0.524 and
       0.523 V).
     - supply 146.3 to 159.6 s, buffer 195.8 to 213.0 s, cycles 285.1 to 288.3 s
     - ring jitter at ss 3.12 ps (was 2.86), clk_out jitter 37.0 ps (was 42.3), duty cycle 48.44 to
       52.15% (was 48.29 to 52.08), cycles' vctrl difference 3.86, 4.14 and 3.38 mV (was 3.88, 4.40
       and 3.37)
   * - The held run stops at 400 ns instead of 600 ns. The model, rerun on the records of the loop
       bench at tt, ss and ff (commit 6fbb716) with the held ring cut at 200 to 600 ns, settles at
       the same reference edge at every corner from 400 ns on, while 300 ns moves tt by one cycle.
     - held run 66.7, 61.1 and 79.2 s at tt, ss and ff (signoff sim of the loop bench, commit 6fbb716),
       43.6, 42.9 and 46.8 s (signoff sim, code of commit d8729c1)
     - settling of the model 620, 360 and 500 ns at both lengths; drift_pct and running_offset_mhz
       are read over the shorter run
   * - The model's vbn lag steps on plain floats instead of numpy scalars, and the logic bench's
       cases share the model's periods while their controls match, write the bus only when a value
       changes and keep their handles and timers.
     - logic bench 93.7 to 77.7 s and its fault 97.1 to 78.2 s, side by side on the same load
       (signoff sim, commit 6fbb716 and the change); about 20 s more from the floats
     - every case, record of cases.jsonl and printed figure the same; the model's settling and phase
       error the same to every digit on the loop records above
   * - The noise estimate's switching-point sweeps stop at the first point past the crossing, and the
       edge-slew run ends at 23 ns, after its last read at 22.25 ns.
     - edge_noise 7.42 to 3.55 s and edge_slew 6.26 to 6.05 s, three runs each alternating
     - every figure of the estimate the same in every printed digit (jitter 6.88006 ps at tt)
   * - The logic's flow runs on one thread, and detailed routing reuses the pin access that global
       routing stored (logic flow reference page).
     - flow bench 234.0 to 275.8 s on two threads, 163.7 to 184.0 s on one (six runs alternating)
     - routed DEF, netlist, slack and DRC reports the same byte for byte; setup and hold slack
       0.7425 and 0.1052 ns, 0 routing violations
   * - The vco, startup and both calibration decks pause every 0.5 ns of simulated time and end at the
       first pause after the last edge that their measures read, with the old stops as the limit. The
       pauses come from a 1 V/ns source, since a stop on time itself puts a breakpoint there and moves
       the steps.
     - vco 70.0, 73.3, 94.2 s to 50.7, 55.3, 56.3 s at tt, ss, ff and 77.6, 75.1 s to 75.5, 44.0 s at
       ss_cold, ff_hot_low; startup 15.2, 13.4, 22.5 s to 8.2, 8.8, 8.9 s; calibration 64.2, 57.5,
       121.1 s to 49.4, 48.5, 100.4 s; the crossings' calibration 33.2, 32.3 s to 25.2, 22.6 s (before and
       after side by side, code of commit c730fde and the change, loaded machine)
     - every vco and startup figure the same in every printed digit; calibration_target and band_error
       the same to five digits but at ss_cold (11.7431 to 11.7436%), where a pause moves later edges by
       about 10 fs; the printed vctrl_bN_v, which no row reads, is now read at the pause and moves by up
       to 0.9 mV
   * - The model bench sweeps the pump in the preset band alone; `make model-params` still sweeps every
       band (-D model_bands=all). The clock path decks save only the vectors they write.
     - pump deck 38.2, 34.3, 42.9 s to 11.1, 10.1, 10.3 s at tt, ss, ff (signoff sim, code of commit
       c730fde and the change); clock path deck about 1.5 s less
     - every figure that a row reads the same in every printed digit at tt, ss and ff; fc_bandN and
       phase_margin_bandN are printed only for the swept band; model_params.json of `make
       model-params` the same at tt
   * - The loop model steps its vbn lags on a drive computed once and reuses the calibration segment's
       filter solution, each step rounding as before.
     - logic bench 69.5 to 58.5 s and its fault 70.9 to 60.1 s (before and after side by side)
     - every case line and figure the same, fault 72 failures as before
   * - The loop bench fetches only the rows written since the last check from its pipe session, and
       waveform tables are parsed in one numpy step.
     - the loop bench's own Python 8.2, 5.4, 8.3 s to 2.6, 2.7, 3.3 s at tt, ss, ff; parsing every
       table of the baseline's signoff folder 7.65 to 4.33 s
     - loop record and every printed figure the same to the digit at tt, ss and ff
   * - The cycles, buffer and supply decks skip plain Newton in their operating points (`noopiter`),
       which never converged there, and the cycles runs end at 232.5 ns instead of 234 ns, after the
       twelfth divider edge at 229.98 ns at the latest.
     - Newton iterations of the cycles run at tt 81525 to 80817, of the buffer's nominal run at ss 14612
       to 14309
     - every printed figure the same, except the buffer's sample 6 operating-point currents at about
       1e-9 relative
   * - The model bench keeps its band as the loop bench does, from the counts of each band's ring at
       its own tap reading, and tunes that band alone, so vreg_v is read with the ring in the band it
       runs in, as in the loop bench; `make model-params` still tunes every band and keeps the mean
       over all of them.
     - tuning and tap ring runs 85.7, 79.1, 100.6 s to 36.6, 33.1, 43.6 s at tt, ss, ff (signoff sim,
       code of commit 7ae7592 and the change)
     - preset band, phase margin, bandwidth, lock time, Kvco, Icp and lock voltage the same in every
       printed digit; vreg_v moves by -0.9, -3.1 and +2.7 mV, and with it clk_time_error_pp_ps at ss from
       22.2965 to 21.4163 ps (ring term 26.8319 to 25.5676 ps) and jitter_rms_ps at tt from 8.98608 to
       8.98271 ps; the planted fault's bandwidth at tt stays 1.17451 MHz
   * - The deck benches' tt preset is band 2 at 0.567 V, the band that calibration keeps there, with ss
       and ff at the loop bench's lock voltages (0.556 and 0.518 V), and the cycles bench's first
       divider edge is the one with the divider on its own buffer.
     - cycles 117.1 s to 122.1 s at tt (signoff sim beside other runs)
     - at ss supply_jitter 0.9969 ps (was 0.97), supply_jitter_out 2.463 ps (was 2.12), duty cycle
       48.60 to 52.15% (was 48.61 to 52.14); cycles' vctrl difference 3.54, 4.18 and 3.37 mV at tt, ss
       and ff (was 3.93, 4.19 and 3.43), with the reference now 1 ns either side of the first divider
       edge where it had been -0.46 and +1.54 ns from it

The regulator's ripple canceller (regulator page) also moved the loop bench's stops, to 1.972,
1.052 and 1.712 us at tt, ss and ff from 1.712, 1.422 and 1.672 us, with 499.8, 246.0 and 642.2 s in
the transistor loop (signoff sim, code of commit d8729c1, beside other simulations). A 25 ps and a
33 ps ceiling at ff were tried again and moved the ff record (loop bench failure notes).

The faults rerun their rows. The crossed UP/DN fault is judged by correction_sign_typical, a row of
the project's own at tt, so it costs one cycles run instead of three. The halved pump mirror reruns the
model bench at tt, and the farthest-band search reruns the logic bench.

The time step of the cycles bench at ff is set by the solver's error control on the fast edges, so
the 33 ps ceiling saved only about 17% there. The supply bench keeps both ripple periods, because its
clk_out figure is the spread over four supply edges and one period read 29.7 ps against 40.8 ps.

The vco and calibration benches at ss_cold and ff_hot_low (signoff/crossings.toml) take the window
ends, the fastest point and the calibration arrangement. The crossings' calibration deck
(benches/calibration_tap.sp) holds only the PLL in calibration, since their one row reads the bands
at the tap, while the deck of the three corners also holds the vco arrangement for the band error.
The four start-up runs that used to close the vco bench moved to a bench of their own at the three
corners, so the crossings do not repeat them. The pump bench reads both of its matching figures from
one pair of sweeps over the window.
