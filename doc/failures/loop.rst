Loop and bench failures
=======================

Oscillator gain below the plan
------------------------------

The ring's gain at the 600 MHz lock point came out at 1.35 to 1.57 GHz/V (tuning runs of the ring at
tt, ss and ff with a 1.40 V bench supply) against the 2 GHz/V the loop values were planned for. With
25 uA the crossover would have been about 1.5 MHz at tt, below the 1.8 to 2.2 MHz of the
specification's bandwidth. The pump's unit fingers were scaled by 4/3 (base 19, segments 4 and 8),
which gives 33 uA in band 1 at tt, and the band weights were kept because Icp times Kvco then stays
within about 7% across the bands at tt.

Preset far from the lock point
------------------------------

The first closed-loop run at tt started from the lock voltage of the ring's own bench (vctrl 0.518 V).
In the loop the ring ran at 655 MHz there, because the regulator holds vreg at 1.409 V and not at the
bench's 1.40 V, and the phase error swung out to -4.6 ns before the loop pulled in. The presets are
now the vctrl that each corner's own closed-loop run settles to.

Tuning points taken during the regulator's recovery
---------------------------------------------------

The first vco bench stepped vctrl from vreg into the window in every run. The replica amplifier then
needs about 30 ns to slew vbn, and the ring's 1.2 mA load step pulls vreg down by 50 mV, which the
regulator recovers only over about a microsecond. Frequencies read at 20 to 44 ns were wrong by up to a
factor of two. Each tuning point now starts from its own operating point with a short kick, and one
separate run starts the slowest band from vctrl at vreg with no kick to show that the ring starts.

Results lost between plots
--------------------------

ngspice keeps a vector made by `let` in the plot of the analysis that was current, so the values of
earlier runs were not found after the next `tran`. The vco bench reads each run's result from its own
plot (tran1 to tran14) once all runs are done.

Correction read after the loop had corrected
--------------------------------------------

The cycles bench first compared vctrl of the early and late runs at the end of the ten cycles. After a
phase step a type-II loop returns vctrl to its lock value, so at ff, where the loop is fastest, the
difference had fallen from 9.5 mV in the second cycle to 0.11 mV at the end, and correct_sign read 0 for a
sound design (clean copy of the fault check, signoff run at commit 5feabef). The difference is
now averaged over the ten cycles, which gave 4.0 to 4.5 mV at tt, ss and ff on the same waveforms.

PFD left set by the operating point
-----------------------------------

With the new divider merged, the cycles bench at ss gave count_error unmeasured and correct_sign 0
(vctrl_step_mv -39.4, CI run of commit 42f340b on a clean clone, schematic). The early record held
11 divider edges because vctrl rose by 76 mV in the first 22 ns and the ring slowed from 1621 to
2090 ps a period. The operating point had left the dn flip-flop of the PFD set (qdn at 1.71 V, qup
low), so the early run's first ref edge only cleared that state, and the first div edge then held dn
on for a whole reference period. The flip-flops' state at the operating point is whatever their
latches settle into, and any change elsewhere in the netlist can move it. The cycles and loop decks
now start both slave latches of the PFD cleared with an initial condition. The cycles bench at ss
then gave count_error 0 and vctrl_step_mv 4.44 (correct_sign 1), in a development run of
`signoff sim signoff/hatchring.toml cycles --corner ss`.

The retimed first count outside the model's bound
-------------------------------------------------

With div retimed and the divider on its own buffer, the loop bench at tt measured 10.99 ring cycles
from the first div edge to the second at N = 12 (signoff sim of the loop bench at tt, commit
e858e68), since the retimed first edge comes on the clock edge after the divider's own, one cycle
early less the period's drift. The model refused any first count more than one cycle from N, so the
bench stopped after its transistor run with no model comparison. The model now takes a first count
within one and a half cycles of N, and the same bench at commit 660db54 gave a settling agreement of
10% at tt.

Cycles reference placed from a stale divider edge
-------------------------------------------------

The cycles bench places its reference 1 ns before or after the first divider edge from the delay in
hatchring/presets.py, which had been measured before the divider took a buffer of its own. div then
came 0.35 to 0.45 ns earlier, so the early and late runs put the reference 0.46 ns ahead and 1.54 ns
behind it (cycles bench records of the clean-clone run of commit 5a077bb, schematic). The delays were
measured again in cycles runs with the new presets (0.669, 0.826 and 0.507 ns after the release at tt,
ss and ff), and the two references now cross 0.81 ns ahead of and 1.19 ns behind the first divider
edge at tt, 1 ns either side of the same point (signoff sim of the cycles bench, commit c730fde), with vctrl differences of 3.54, 4.18 and 3.37 mV and
every count right (clean-clone run of commit ac78f56).
