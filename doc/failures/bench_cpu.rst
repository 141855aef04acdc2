Bench CPU failures
==================

Each case below is a cut in a deck bench's run length or step ceiling that moved one of its
figures, and what was kept instead.

Supply bench cut to one ripple period
-------------------------------------

The supply bench runs two 200 ns ripple periods after its 80 ns settling time. Reading the record of
the full run (ss, schematic, ``signoff sim signoff/hatchring.toml supply --corner ss`` at commit
0aea4aa) only up to 280 ns, which still holds one falling and one rising supply edge, left the ring's
jitter_pp_ps at 2.81 ps against 2.86 ps, but dropped out_jitter_pp_ps from 40.8 ps to 29.7 ps. At
clk_out the buffer and divider run on the rippled 1.8 V, so the period that straddles a supply edge
is off by 12.2, 17.6, 19.7 and 21.1 ps at the four edges, depending on where each edge falls within
the clock period. The figure is the spread between the worst rising-edge and falling-edge periods,
so it needs all four edges. The bench keeps both ripple periods and stops at 470 ns, 10 ns after the
last edge, where both figures are unchanged in every printed digit.

Buffer bench sample 9 without an operating point
------------------------------------------------

At ss, mismatch sample 9 of the buffer bench gave no duty cycle, so the duty_cycle row was not
measured (``signoff sim signoff/hatchring.toml buffer --corner ss``, schematic, at commit 0aea4aa with
the sparse solver and at commit 6c0f499 with KLU alike). The operating point converged neither by
gmin stepping nor by source stepping, and ngspice's transient fallback then found an operating point
without the .ic constraints. It left vctrl at 1.23 V, where the ring does not run, and clk_out stayed
low, so the post script refused the record with no rising crossing. The other 15 samples were not
affected. Without the .ic on the buffer's amp and acin nodes the operating point of this sample
converges, and without the ring's .ic it still fails. Raising itl1, gminsteps and srcsteps, raising
gmin to 1e-10, or adding node sets for the ring and buffer taken from sample 8 did not help. Every
sample passed in the CI run of commit 6859ef7, and the only circuit change since then removed one
resistor from the calibration divider, so the mismatch draw of sample 9 has probably moved with the
device count. No fix is taken yet, because the .ic on amp and acin is what lets the coupling settle
within the bench's 45 ns.

The fix forces only amp. With acin left to settle at the self-biased inverter's own threshold
(0.859 V in sample 9, against the 0.867 V that had been forced), sample 9 found its operating point
and gave 51.48%, and sample 10 gave 51.577% against 51.573% with both nodes forced (development runs
of the sample decks of ``signoff sim signoff/hatchring.toml buffer --corner ss`` at commit 6c0f499,
schematic).

With the new divider merged, sample 1 lost its operating point in the same way (CI run of commit
42f340b on a clean clone, "Transient op failed, timestep too small"). Without any initial condition
on amp the operating point of that sample still failed, so the cause was not the forced node. With
`rshunt=1e9`, which puts 1 Gohm from every node to ground, the operating point converged by dynamic
gmin stepping, and samples 11 and 16 gave 52.313% and 50.471% against 52.296% and 50.451% without it
(development runs of the sample decks of that CI run, schematic). The divider's dynamic nodes, which
float in DC, are the likely cause, and the buffer bench now sets rshunt.

Device bypass and gear integration in the closed loop
-----------------------------------------------------

Two solver settings were tried on the first 150 ns of the tt loop deck (the loop bench's deck of the CI
run of commit 23bb81a, schematic, 33 ps ceiling, run alone with ngspice). A run at a 16.7 ps ceiling
served as the reference. The plain deck took 65.9 s and ended with clk_out's edges 63 ps from the
reference and vctrl within 1.0 mV of it.

`.options bypass=1` took 47 s, with its edges 48 ps from the reference but vctrl 2.0 mV away. It
moved a tuning run's frequency by 0.2% at 20 ps steps, against 0.09% between 20 ps and 5 ps steps.
The loop bench at tt with bypass in the loop deck alone held its phase error drifting at -2.40, -2.46
and -2.42 ps a cycle at the checks at 0.952, 1.052 and 1.152 us, where the plain deck fell from -3.37
to -1.55 ps a cycle and stopped, so the loop never met the drift test. Bypass is not used.

`method=gear` took 97 s against 65.9 s and is not used either.

CPU report of the first gauged run
----------------------------------

The first clean-clone run with the CPU report (commit 588ab15) failed the flow's four rows, because
flow.py's local CPU figure took the name of the CPU module, and the report listed no command bench,
because signoff keeps a command's output in command.log rather than run.log. The flow bench's local
figure was renamed and the report reads both logs. That run's figures of every other bench are the
baseline of the CPU time page.

One run forked into the early and late cycles runs
--------------------------------------------------

The early and late cycles runs are the same circuit up to the reference's first edge, so a run paused
there and restored twice would save about 17 ns of each pair. ngspice 45 crashed (segmentation fault)
on `snload` after `remcirc`, and a pause by itself already changes the run: `stop when time > 7n` with
a `resume` moved the waveform from 7.015 ns on, with vctrl up to 12 uV apart by 30 ns at tt (cycles deck
of commit c730fde, schematic). Replacing the second run's `alterparam` and `reset` by an `alter` of the
reference source was slower, because the second operating point then starts from the end of the first
run (10.14 against 11.03 s on a 10 ns pair). Both runs keep their own operating point.

Shorter settling in the buffer and supply benches
-------------------------------------------------

Read from the buffer bench's records at ss (commit c730fde, schematic, 16 samples and the nominal run),
a 40 ns settling time with a 63 ns stop moved the duty cycle up by as much as 0.051 (worst sample 52.1645%
against 52.1535%), and 33 ns with a 56 ns stop by 0.154. A 45 ns settling time with a 62 or 64 ns stop
leaves fewer than twelve periods. The bench keeps 45 ns and 68 ns.

Starting the supply bench's square wave 20 ns earlier (ripple from 40 ns, reads from 60 ns, stop at
450 ns) moved jitter_pp_ps from 0.9969 to 1.3079 ps and out_jitter_pp_ps from 2.4630 to 2.5493 ps at ss,
because the ring's period and vctrl are still creeping at 60 ns (1651.80 to 1651.89 ps between 55 and
60 ns). The bench keeps its 80 ns settling time.

Solver settings in the buffer, cycles and pump decks
----------------------------------------------------

The cycles runs reject about 11% of their time points, every one for truncation error, so a higher
Newton limit a time point (`itl4=20`) gave the same counts. In the buffer deck at ss, `gminfactor=100`
took 14907 iterations and `gminfactor=1000` 14285, against 14309 with `noopiter`, and `gminsteps=0`
fell back to a transient operating point that ran for over 10 minutes before it was stopped. In the pump
deck (tt, sample 1, extracted), `gminfactor=100`, `itl2=25` and the sparse solver in place of KLU each
took as many iterations or more and moved the ninth or tenth printed digit of a mismatch figure. The
pump's DC sweeps cost about 91 Newton iterations a point at tt and 159 at ff, because every point is
solved from scratch by dynamic gmin stepping, and an `op` loop gives the same result at the same count.
`rshunt=1e9` in the pump deck, with and without `noopiter`, still stepped gmin at every point, took
5.3 and 6.3 s against 4.0 s, and moved the window spread by up to 1% of itself (1.40249 to 1.4118% in
band 0 at 0.30 V). None of these is used.

KLU in the noise decks
----------------------

The ring probe deck of the jitter estimate took 12.3 s with KLU against 11.9 s without it (tt,
schematic, commit c730fde), so the noise decks keep the default solver.
