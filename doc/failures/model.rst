Model bench failures
====================

Filter fitted with the ring on vctrl
------------------------------------

The first AC run for the filter values drove vctrl with the pump, replica bias and ring attached. The
ring's operating point is its balanced, non-oscillating state, and its small-signal response added a
resonance near 10 MHz, so R read 3.4 to 4.1 kohm between 1 and 10 MHz and the R, C1, C2 fit missed
the admittance by 11.7% (model bench at tt, schematic). The filter is now fitted from a run with only
the pump and loop_filter on vctrl, where the fit holds to 3.8%, and the gate load of the ring and
replica is the difference of the two runs' capacitance between 200 MHz and 1 GHz (0.54 pF at tt).

PFD run stopped by a short time step
------------------------------------

The reset-width run with a 10 ps step ceiling stopped at 45 ns with "Timestep too small" at the branch
of the div source, where the div edge led the reference by 1 ns. With a 5 ps ceiling the same edges
run through, so the run keeps 5 ps and its three cases were moved closer together to hold the CPU time
at about 19 s.

Slowest tuning point with too few periods
-----------------------------------------

Band 0 at 0.65 V runs near 330 MHz, and a 24 ns tuning run left only four periods after the 8 ns
settling time, which the measurement refused. The tuning runs now last 28 ns.

Ring period still creeping during the tuning runs
-------------------------------------------------

At ss the model bench stopped on band 3 at 0.65 V, whose period rose from 2050 ps to 2124 ps over the
ten periods after 8 ns (parameter writer run at ss, schematic). Each tuning point starts from the
ring's balanced operating point, and once the ring oscillates vreg sags by about 3 mV over tens of ns
while the replica amplifier moves vbn, so the period creeps up long after the kick. At tt the same
creep was 0.9% over 25 ns. The runs now last 32 ns, and the frequency is read from the last half of
the periods after 12 ns, where they agree within 2%.

vctrl step run too short for the dip
------------------------------------

The first vctrl step runs lasted 160 ns, 120 ns after the step. On the merged ring cells the fit
put the dip's slow time constant at 79 ns at tt and 70 ns at ss, and the measurement refused a time
constant over half the record (loop bench at tt and ss, commit 5cfda3f). The step and held runs now
last 300 ns.

Dip share read twice too high
-----------------------------

The first fit of the dip took the share relative to the final difference from the held run. The
held run sits at the middle of the 20 mV step, so that difference is half the step, and the share
read 7.13 instead of 3.55 at tt (loop bench at tt, commit 0197613). With the doubled share, the
linear loop on the tt parameters of the model bench at commit f01dd78 gave 49° of phase margin and a
1.75 MHz crossover instead of 56° and 1.86 MHz. The
share is now taken relative to the whole step, from the difference's mean before the step to its
final value, and the fit's test builds a step of known share around a held ring.

Settling times of model and transistors apart by more than 20%
--------------------------------------------------------------

After the 2 ns phase step at tt the transistors settled within 100 ps in 520 ns and the model in
660 ns, 26.9% apart (loop bench at tt, commit f01dd78, 1.7 us run). The transistor ring starts from
its kick as the divider is released, and its first div period is 19.08 ns instead of 20 ns, so the
phase error grows from -2192 ps to -3110 ps at the second edge while the model's falls to -1769 ps.
The ring in the loop settles 2 mV higher on vctrl than the model's lock point from the tuning runs
(0.5469 V against 0.5451 V on the zero node). Relative to its final value the transistors' overshoot
is smaller than the model's (131 ps against 241 ps) but decays with about 640 ns against 290 ns,
which puts the 100 ps crossing on a shallow tail where a few ps of difference move the settling
time by 100 ns or more.

A run of the ring alone at the preset band, with vctrl forced at its lock point and stepped by 20 mV
at 40 ns, showed two effects that the model did not hold. The frequency moves at once by the full
static amount, then gives back about 11% of it within 30 ns and recovers over about 150 ns (tt, on
the merged ring cells). The held run's frequency also still rises by about 3 MHz from 30 ns to
300 ns after the kick, and the tuning runs read it between 12 and 32 ns. This is the 2 mV offset on
vctrl, and in the loop it acts as a slow frequency step after the phase step. The model now holds the
dip as a band-pass share of the tuning gain with two time constants, and the loop bench adds the held
run's drift to the model's ring frequency.

.. list-table:: Attempts at the settling comparison (loop bench, transistors on the schematic against the model)
   :header-rows: 1

   * - Attempt
     - Run
     - tt
     - ss
     - ff
   * - Model from the common start, no dip or drift
     - commit f01dd78 (tt), 39990b3 (ss, ff)
     - 520 ns against 660 ns, 26.9%
     - 900 ns against 820 ns, 8.9%
     - 660 ns against 560 ns, 15.2%
   * - Model restarted from the transistors' phase error and filter voltages 40 ns after the first
       edge
     - commit 7e46715, reverted in ab699ac
     - 91.7%
     - 32.6%
     - not run
   * - Dip with its share read twice too high, start-up drift, run length from the model alone
     - commit 0197613, merged ring cells
     - not compared, the 1.3 µs run still drifted by −3.07 ps a cycle (560 ns on the transistors)
     - 280 ns against 260 ns, 7.1%
     - not run
   * - Dip, start-up drift and the divider's first count, run 0.4 µs past the model's length
     - commit 46d8742, merged ring cells
     - 640 ns against 420 ns, 34.4%
     - 280 ns against 260 ns, 7.1%
     - 660 ns against 520 ns, 21.2%
   * - The same model after the new pump weights and the new divider, run stopped at the first
       settled check
     - CI run of commit 42f340b
     - 180 ns against 180 ns, 0%
     - 300 ns against 240 ns, 20.0%
     - 540 ns against 400 ns, 25.9%

The model was also run alone on the records of these runs with parts of it left out (not a bench
run). On the tt records of commit 46d8742 it settles in 640 ns with none of the three, 600 ns with the
dip alone, 180 ns with the dip and the drift and 420 ns with all three. On the ss records of commit
0197613 it settles in 760 ns with none of them and 260 ns with all three. The drift is what brings ss
into agreement and what moves tt out of it. At tt the transistors' phase error peaks at 296 ps and
decays toward a static error of 61 ps with about 600 ns, while the model with all three peaks at
200 ps and ends at 6 ps. What sets that tail is not yet known, and the row stays missed at tt and ff.

The regulator was ruled out as the source of the tail. A held ring at tt (band 1, vctrl 0.5213 V,
300 ns, schematic) shows its pass gate settling 2.3 mV below the operating point and vreg dipping
2.1 mV at 30 ns before it recovers over about 300 ns, because the running ring draws more current
than the balanced one of the operating point. The ring's frequency rises by 3.2 MHz over the same
time, since vctrl is held against ground while the swing follows vreg. In the loop, C1 and C2 return
to vreg, so the ring sees only the riding sensitivity of 118 MHz/V, about 0.2 MHz. The tt loop deck
of the CI run of commit 6859ef7 was rerun with the pass gate and vreg preset to their running values
(development run, schematic, 880 s of CPU). The overshoot fell from 295 to 250 ps, and the tail was
unchanged: 105 and 99 ps at 852 ns, 61 and 57 ps at 1212 ns. The tail decays with about 450 ns,
close to the 435 ns of R times C1, and the model's drift term, which is read from a held run with
vctrl against ground, overstates the loop's creep by more than ten times.

In the CI run of commit 42f340b, after the pump's band weights changed to 30, 28, 25 and 23 units and
the divider was replaced, the slow tail at tt was gone: the transistors settled in 180 ns, the same as
the model, and the run stopped at its first check (1.152 us). At ff the transistors still settle
later than the model (540 against 400 ns), and the row stays missed there.


Model agreement at ss on the extracted pump
-------------------------------------------

With the charge pump and cp_bias simulated from their extracted layout, the transistors at ss settle
in 320 ns against the model's 240 ns (25.0%), where the schematic of the same circuits settled in
300 ns (20.0%, met). At ff the figure is 28.6% against 29.6% on the schematic. The runs are the loop
bench with and without --schematic at commits 9fb0b12 and 8c5c868 and the CI run of commit 58e1443.
The extraction puts 33 to 42 fF on nsum and psum, the sources of the steering switches, and the
static phase error rises from 28 to 62 ps at ss. The model takes the pump's DC currents, so the
charge that those nodes exchange with vctrl at each switching event is not in it. No fix is taken
yet: a model term for that charge, fitted from a transient of the pump at each corner, is the next
attempt, and the row stays on the pending list.

Filter fit at ff_hot_low
------------------------

The model bench and the loop bench stop at ff_hot_low (ff, 1.71 V, 85 °C, passives low) in their fit
of the loop filter: R, C1 and C2 miss the admittance into vctrl by 8.0% against the 5% the fit
accepts (make model-params and make crossings, commits 14323d1 to 4142551). The zero branch reads
3.02 kOhm below 100 kHz and 2.72 kOhm at 4 MHz there, while it is flat to 600 kHz at tt, ss and ff.
Development decks of the filter alone, with the pump and the calibration tap removed, without the
calibration gate, and with an ideal 3 kOhm resistor in place of the poly one, all show the same
departure. The earlier reading of this note, that it came from the MIM capacitors' model at 85 °C,
was wrong: the MIM model is a capacitor with its plate and via resistance and nothing else, and every
one of those decks, like the model bench's, held the regulator with no load. Unloaded at ff and 85 °C,
the regulator leaves regulation (vreg 1.55 V against 1.42 V loaded, operating point of a development
deck of regulator, cp_bias and tap), so its output impedance, in series with C1 and C2, which return
to vreg, entered the zero branch.

The filter deck of the model bench now loads vreg with the replica bias and ring on a held control
line of their own, which draw their tail currents from vreg as the running ring does and add no gate
to vctrl. The fit then misses by 1.3% at ff_hot_low (R 2.69 kOhm, C1 128.6 pF, C2 4.36 pF with the
gates) and by 1.4% at tt, where it missed by 2.8% before; R at tt moved from 3.08 to 3.03 kOhm
(signoff sim of the model bench at commit f239b2e with the loaded filter deck, and the clean-clone
run of .ci/run at commit 6c0e4e3 before it).

Band kept at one tap reading
----------------------------

With the tap taking its current from a resistor of its own, the model bench kept band 2 at tt, where
the calibration bench on transistors keeps band 1, and read its rows there: the noise budget gave
9.30 ps, over the specification's 9 ps stretch, where band 1 had given 6.95 ps (clean-clone runs of
.ci/run at commits 88919a5 and 6c0e4e3). The model read every band at one v\ :sub:`cal` of 0.5467 V,
from a sweep with band 0's lines, and put bands 1 and 2 at 560.0 and 639.5 MHz, 0.5 MHz nearer band 2.
In the PLL the tap reads 0.5445 and 0.5439 V in those bands (calibration bench, same run), because
the ring and replica of the higher bands draw more tail current from vreg and the tap hangs from vreg;
at those readings the bands run at 564.3 and 647.0 MHz, and band 1 is nearer by 11 MHz.

The model bench now reads the tap in each band from a narrow sweep with that band's lines set
(0.5464, 0.5452, 0.5444 and 0.5437 V at tt, within 0.8 mV of the PLL's readings), calibration keeps
the band nearest at its own reading, and the loop model pulls vctrl to the present band's reading in
calibration. It keeps band 1 at tt, where the noise budget gives 6.98 ps, and the same bands as
before at the other four (``make model-params`` with the code of commit b2c341b).

Settling compared on the start-up tail
--------------------------------------

The loop bench started the transistor loop from ngspice's operating point, where the ring sits at its
balanced, non-oscillating point and the regulator, cp_bias, replica bias and pump bias are set for
it. Once the ring ran, vreg sagged by a few mV and the replica amplifier moved vbn over about a
microsecond, so a held ring's frequency rose by 3.18 MHz (0.53%) at tt and the loop tracked this as
a slow frequency step. In the loop bench at tt at commit 3aabb3c (schematic with the extracted pump
and cp_bias) the window drifted by −3.41 ps a cycle at the first check (0.952 µs) and by −1.54 ps at
the stop (1.252 µs), and the settling comparison was decided on that tail. On the chip the ring runs
through calibration before the pump is enabled, and no such tail exists. The attempts below each ran
`signoff sim signoff/hatchring.toml loop --corner X` (transistors on the schematic with the extracted
pump and cp_bias).

1. Start from a held ring's state (commit 3b85ab8, preset bands). The bias blocks and the ring start
   from the state at the end of a held run, and lock needs a window drift of at most 0.5 ps a cycle
   instead of 2 ps. At tt the window drift fell to −0.41 ps a cycle and agreement held at 0%; ss in
   band 2 agreed to 17.6%, and ff stopped on the divider's first period (G4 in the review table).
2. The band calibration keeps (commit 75ad340). ss moved to band 3, where the transistors settled in
   460 ns and the model in 300 ns (34.8%); tt and ff agreed to 0% and 13.3%.
3. The vbn dip fitted with its final step held to the tuning curve's (offline on the records of
   attempt 2 at ss). The fit moved to a = 0.46, τ\ :sub:`r` = 19 ns, τ\ :sub:`l` = 62 ns, and the model
   still settled in 300 ns.
4. The held runs with the pump, the loop filter and the calibration tap on vreg (development copy of
   the bench at ss). A loop deck that saved vreg showed it sagging by 3 mV over the first 20 ns from
   the old state, since the idle, enabled pump draws its bias from vreg and the held run had none of
   it; vctrl, returned to vreg through C1 and C2, followed. With the loads the transistors settled in
   400 ns against the model's 300 ns (25%). Runs of the held deck with one load at a time showed that
   the pump alone sets vreg (0.64 mV lower, the ring 1.4 MHz slower at ss); the filter only held vreg to
   the vctrl source through its 168 pF, which the PLL does not do, so the held runs keep the pump alone.
5. The vbn term fitted in the PLL's arrangement (commit 1cf2923). With the consistent state, the
   ring's cycles after ten PFD pulses into the loop filter agreed with the model without any vbn term
   to 2% at ss, while the forced step had fitted a = 4.13: the dip that a step of vctrl against ground
   shows is cancelled when vctrl rides on vreg. The fit gives a between 0.06 and 0.08 at the three
   corners, with an rms error of 1.4 to 2.0 ps against 26 to 38 ps for the model with a = 0, and the
   settling agreed to 8.8% at tt, 10.0% at ss and 16.7% at ff.

.. list-table:: Loop bench before and after (transistors, schematic with the extracted pump and cp_bias)
   :header-rows: 1

   * - Corner
     - Run
     - Band
     - Stop
     - Static phase error
     - Window drift
     - Spur
     - Settling, transistors and model
     - Agreement
     - CPU
   * - tt
     - before, CI run of commit 1f9b79e
     - 1
     - 1.252 µs
     - 76.7 ps
     - −1.54 ps a cycle
     - −62.2 dBc
     - 180 and 180 ns
     - 0%
     - 403 s
   * - tt
     - after, commit 1cf2923
     - 1
     - 1.732 µs
     - 64.6 ps
     - −0.42 ps a cycle
     - −74.4 dBc
     - 680 and 620 ns
     - 8.8%
     - 817 s
   * - ss
     - before, CI run of commit 1f9b79e
     - 2
     - 1.052 µs
     - 53.8 ps
     - 0.97 ps a cycle
     - −64.4 dBc
     - 320 and 240 ns
     - 25.0%
     - 329 s
   * - ss
     - after, commit 1cf2923
     - 3
     - 1.472 µs
     - 42.0 ps
     - 0.47 ps a cycle
     - −73.3 dBc
     - 400 and 360 ns
     - 10.0%
     - 620 s
   * - ff
     - before, CI run of commit 1f9b79e
     - 0
     - 1.392 µs
     - 45.1 ps
     - −1.39 ps a cycle
     - −59.7 dBc
     - 560 and 420 ns
     - 25.0%
     - 573 s
   * - ff
     - after, commit 1cf2923
     - 0
     - 1.672 µs
     - 32.4 ps
     - −0.47 ps a cycle
     - −70.8 dBc
     - 600 and 500 ns
     - 16.7%
     - 1011 s

The transistors now settle more slowly at tt (680 against 180 ns) because the old start's vreg sag
happened to pull the loop in, and the phase step's tail decays with the zero's time constant
(R C1, about 0.5 µs), which the model shares. The loop runs longer to reach a window drift of 0.5 ps
a cycle, so the bench's CPU time rose.
