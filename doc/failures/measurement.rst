Measurement failures
====================

Each case below is a measurement that accepted a record it should have refused, or that gave a
figure from the wrong part of a record. The findings F5 to F8 are those of the design review of the
first loop on transistors.

Short record in the cycles bench
--------------------------------

A late record that stopped after three of ten cycles gave count_error = 0 and correct_sign = 1 (F5).
The count needed only four divider edges, and the vctrl difference was averaged over a fixed window
with linear interpolation, which holds the last sample beyond the end of a record. Both records must
now reach the deck's stop time less one step and hold twelve divider edges, so that ten divider
cycles are counted after the first, and the averaging refuses a record that does not span its window.

Drifting loop called locked
---------------------------

The loop bench judged lock by a spread of under 200 ps in the last 30 reference cycles and a clock
count within one of N times the cycles (F6). Div edges ramping by 180 ps over the window passed, and
a settling measurement that failed became nan with lock still given. Lock now needs the phase error
settled within 100 ps of its window mean before the window opens, a drift (the slope of a straight
line through the window's phase errors) of at most 2 ps per reference cycle, every window ref edge
paired with exactly one div edge, and the exact clock count. The figures are computed in
hatchring/loop_figures.py.

Lost clock pulse accepted
-------------------------

With one clk_out pulse missing in the window the count was off by one and accepted, and the spur fit
gave -43.4 to -23.6 dBc depending on where the pulse was lost (F7). The fit takes a missing edge as a
large phase step. spur_dbc now refuses any period more than 25% from the median period, so a lost
pulse (a period near double) and an extra one (two periods near half) both fail. Because a lost and an
extra pulse in one window keep the count exact, lock also needs that spur measurement to succeed.

Clock count between ref edges
-----------------------------

Counting clk_out edges between the window's first and last ref edges is exact only while no clock
edge lies within a few ps of either ref edge. In a locked loop the clock edge that triggers a div
edge comes one divider delay before it, so with a phase error close to that delay the count came
out one short by chance. The count now runs from the window's first div edge to its last, which the
divider itself places, and a test covers a clock edge 2 ps either side of the ref edges.

Cycle slips stopped the loop figures
------------------------------------

The pairing of div edges with ref edges raised an error at the first ref edge without a div edge, so
a pull-in that slipped a cycle gave no figures at all. Each ref edge now owns the div edges within
half a reference period of it. An empty period or one with two div edges counts as a slip, and the
pairing goes on at the next edge. Lock is judged in the window after the slips.

Duty cycle from an unchecked ngspice loop
-----------------------------------------

The buffer bench computed duty_pct in a while loop of meas statements in the deck (F8). A meas that
fails in ngspice keeps its previous value, so a lost edge would have been averaged in silently. The
deck now writes clk_out with wrdata, and benches/buffer_post.py computes the duty cycle with
measure.duty_cycle over whole periods, failing when too few periods follow the settling time.

Duty cycle read while the coupling settled
------------------------------------------

The buffer bench read the duty cycle over 20 periods from 40 ns, but the d2s buffer's coupling
capacitor, which starts from the operating point with the amplifier output at the rail, settles with
a time constant near 20 ns. In the bench's nominal ss deck at commit 6a46d78, run with the coupling
nodes saved (schematic, 85 ns), the duty cycle of single periods rose from 48.96% at 40.6 ns to
50.92% at 80.6 ns and was heading for about 51.2%, while the bench printed 50.06%. The deck now
starts the coupling capacitor charged near its settled value (both plates set with .ic), measures
from 45 ns and ends at 68 ns. The nominal ss run (`signoff sim signoff/hatchring.toml buffer --corner
ss --samples 0`, schematic) then prints 51.26%. The row's 16 mismatch samples (the same command
without `--samples`) give 49.38 to 52.14%, where the old deck had read 48.45 to 51.28% in CI. Across
the measured periods the duty cycle of a sample still moved by at most 0.09% (sample 5, falling).

Jitter tests that a two-period measurement passes
-------------------------------------------------

The period jitter tests changed a single period among equal ones, which a measurement of the
difference between neighbouring periods passes as well (F8). The tests now include a step modulation (60 periods 1 ps long, then 60
periods 1 ps short, 2 ps peak to peak) in both orders, unequal steps in both orders, and a long and
a short period 100 periods apart, which the first two periods do not show.

Crossed-pump fault turned into a crash
--------------------------------------

Once the cycles bench refused records with fewer than twelve divider edges, the planted fault that
crosses UP and DN no longer failed the correction-sign row. The loop runs away within the ten cycles,
a whole record then holds only ten divider edges, and the post script stopped with an error, which
voided both figures (CI run of commit 6859ef7). A record that ends early is still refused whole. A
whole record with too few divider edges now gives the vctrl step and the sign, and leaves count_error
unmeasured with its reason printed, so the divide_count row fails as unmeasured while the sign row
shows the fault.

Divider cycle read one long while the ring was pulled
-----------------------------------------------------

The cycles bench at ss_cold with N = 14 (make crossings, commit c3f11a3) printed count_error = 1 in
both the early and the late run, in the fourth divider cycle. The ring starts at its 600 MHz preset
and the loop pulls it towards 700 MHz, so its period fell from 1.55 to 1.43 ns over the run, while
the divider's edge follows its clock edge by about 1.5 ns. The count of clock edges between two
divider edges moved by one as that delay crossed a clock period, although every divider cycle lasted
14 clock periods. count_error now reads each divider cycle on the clock's phase, interpolated between
its edges, and the same records give 0 at both crossings for N = 10 and 14. A test drives a clock from
600 to 700 MHz with a divider edge 1.6 ns after every twelfth clock edge, where the edge count gives 12
and 13 and the phase gives 12.
