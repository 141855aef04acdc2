Retimer: design failures
========================

Inner node names lost in the bench's loop
-----------------------------------------

The first run of the retimer bench at tt (signoff sim of tools/retimer.toml, commit caed8a7 with
the new files) voided itself with 120 errors. The loop over the three retimer copies probed
v(xretimer_$inst.x), and ngspice read inst.x as the name of the variable, so every setup measure
asked for v(xretimer_). The bench now writes the name as xretimer_{$inst}.x.

Ring period at 600 MHz measured past the end of the record
----------------------------------------------------------

The same run took the ring period at the 600 MHz preset over 100 periods from 10 ns, which ends at
177 ns in a 140 ns record, so the measure failed and every figure of that run was lost. The period
is now taken over 60 ring periods (110 ns).

Clock swing above the quiet supply
----------------------------------

The first complete set of runs (commit e44b1eb, all five corners) clocked every retimer copy from
the output buffer on vdd, so at vdd less 0.35 V clk swung 0.35 V above the flip-flop's supply. That
overdrives the clock nmos and reads the clk-to-q delay low. At the fastest point at ss_cold the
copy clocked from vdd gives 181.7 ps and one clocked at the quiet supply's swing 226.9 ps, in the
same run. The bench now adds a fourth copy at vdd less 0.35 V whose
clk comes through two kit inverters on the quiet supply, as from a buffer whose output stage is on
the quiet branch, and its setup and hold slacks are part of the minimum.

Dynamic nodes with a stopped clock
----------------------------------

This is a hazard rather than a failure seen in a run. The flip-flop has no reset because every
rising clk sets its state from d, and div is held low in the divider's reset, so q is low one clk
edge after the ring starts. With clk stopped low, qb floats, and after a long stop it can leak low
and raise q. The pfd then sees one div edge that no ring edge made, which the loop takes as one
phase error at start. A reset was not added for that, because the ring runs whenever the pfd is in
use.

The first div edge moved with the retimer in the loop
-----------------------------------------------------

The loop bench placed the reference 2 ns after a first div edge that it took 0.15 ns after the
release, where the divider gives it whatever the phase of its clock. Retimed, that edge waits for the
next rising clk_out edge and then the flip-flop's delay, so it came 1.68 ns after the release at tt
(loop bench at tt, commit c59f148), and a fixed reference would have started the loop with any step
from 2 to about 3.8 ns. The bench now pauses every 0.5 ns after the release until div has risen and
then moves the reference source's first edge to 2 ns after it, with ngspice's alter of the pulse in
the paused run. The cycles bench, a plain deck, takes the retimed edge of each corner from its
presets.

The divider released before its clock ran
-----------------------------------------

With the buffer on the quiet branch, clk_out's first full pulse came at 5.98 ns at ss and 2.43 ns at
ff in the cycles bench, whose ring starts from a kick (cycles bench at ss and ff, commit 5ac1345
before its release moved). The divider loads its reset state from the clock, and at ff it was
released at 2 ns with no clock yet, so its first edge never came and div first rose 17 ns later.
The count and the correction sign still passed, because the bench reads both from the later edges.
The divider is now released at 8 ns, with the run 6 ns longer.
