Crossings
=========

The three corners of CI pair the slow process with the hot end and the low supply, and the fast
process with the cold end and the high supply. The specification's ranges (1.8 V ±5%, -20 to 85 °C)
and the kit's passive corners also allow the crossings below, at which each block's shortest bench
is run once, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -20 °C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 °C
     - low
   * - tt_passives_high
     - tt
     - 1.80 V
     - 27 °C
     - high
   * - tt_passives_low
     - tt
     - 1.80 V
     - 27 °C
     - low

crossings/hatchring_crossings.toml adds these corners to signoff/hatchring.toml, and
crossings/pump_crossings.toml adds them to signoff/pump.toml. ``make crossings`` runs every bench
below at every crossing, one simulation at a time, each into its own folder under build/crossings.
A bench at one crossing is run as

.. code-block:: sh

   signoff sim crossings/hatchring_crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/BENCH_CROSSING

with ``--samples 0`` for the buffer and pump benches, so the rows that ask for mismatch samples are
judged on the nominal run alone. The cycles bench is also run at tt with ``--at divide=10`` and
``--at divide=14``.

Presets at the crossings
------------------------

The buffer, cycles and supply decks take their band and vctrl preset from benches/presets.spice,
which picks it by the supply alone, so both 1.71 V crossings would get the preset of ss. The crossing
file gives them the band that calibration keeps for N = 12 there, near its 600 MHz point, and the
loop bench takes the same band from hatchring/presets.py.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - vctrl
     - Reason
   * - ss_cold
     - 3
     - 0.435 V
     - band 3 runs at 623 MHz at vcal (0.422 V), the nearest to 600 MHz
   * - ff_hot_low
     - 0
     - 0.665 V
     - band 0 runs at 561 MHz at vcal (0.692 V), the nearest to 600 MHz
   * - tt_passives_high, tt_passives_low
     - 1
     - 0.524 V
     - the preset of tt, picked by the supply

Results
-------

Every figure below comes from the schematic, with the charge pump and cp_bias from their extracted
layout (capacitance only) wherever a bench holds them, since the crossing files include the sign-off
configurations. CPU time is the user and system time of the ``signoff sim`` process and its ngspice
child, on one ngspice thread, on 8 cores shared with other simulations. The commit is the one checked
out when the run started. The regulator, output buffer and supply runs predate the calibration tap
and the wider control window; their blocks and benches are unchanged since, apart from the loop
filter losing its divider, which was off in those runs. The vco and calibration rows at ss_cold and
ff_hot_low are now judged in CI by signoff/crossings.toml. A CPU time of CI in the tables below
marks a figure of the clean-clone run of .ci/run at commit f621e5a, which prints no CPU time per
bench.

Regulator
~~~~~~~~~

The regulator bench has one row, the specification's stretch goal of at most -40 dB of supply
rejection at 1 MHz. Its other figures are the regulated rail and the dropout with the supply 50 mV
low and 6 mA of load, and the power-good thresholds.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSRR at 1 MHz
     - Stretch row
     - vreg, supply 50 mV low, 6 mA
     - Dropout
     - pgood rise, fall
     - CPU time
     - Commit
   * - ss_cold
     - -29.7 dB
     - missed
     - 1.403 V
     - 257 mV
     - 1.294 V, 1.272 V
     - 5.1 s
     - db6050d
   * - ff_hot_low
     - -24.4 dB
     - missed
     - 1.411 V
     - 249 mV
     - 1.288 V, 1.266 V
     - 5.6 s
     - 501ea42
   * - tt_passives_high
     - -29.2 dB
     - missed
     - 1.405 V
     - 345 mV
     - 1.290 V, 1.268 V
     - 3.3 s
     - 501ea42
   * - tt_passives_low
     - -27.9 dB
     - missed
     - 1.406 V
     - 344 mV
     - 1.291 V, 1.270 V
     - 4.1 s
     - 618ef37

The stretch row is missed at every crossing, as it is at the three corners of CI.

Charge pump
~~~~~~~~~~~

The pump rows allow at most 10% of the magnitude of Iup - Idn over their mean in every band, for
vctrl from 0.35 to 0.65 V (mismatch_pct) and over the swept window of 0.30 to 0.85 V
(mismatch_window_pct). The figures are of the nominal run of the extracted pump with the wider
switches, while the rows themselves are held to 16 mismatch samples at tt, ss and ff in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - mismatch_pct
     - mismatch_window_pct
     - Iup, Idn in band 1
     - CPU time
     - Commit
   * - ss_cold
     - 0.51%
     - 4.60%
     - 29.60 uA, 29.57 uA
     - 25.5 s
     - 9f52935
   * - ff_hot_low
     - 0.73%
     - 1.20%
     - 41.36 uA, 41.44 uA
     - 17.2 s
     - 9f52935
   * - tt_passives_high
     - 0.48%
     - 1.03%
     - 30.92 uA, 30.95 uA
     - 16.9 s
     - 9f52935
   * - tt_passives_low
     - 0.53%
     - 1.30%
     - 40.11 uA, 40.14 uA
     - 33.1 s
     - 9f52935

The pump current follows the resistor corner, because cp_bias forces a fixed tap of vreg across a
poly resistor of the filter's type.

Oscillator
~~~~~~~~~~

The vco bench is judged on four rows over the control window of 0.30 to 0.80 V: the lowest band's
slowest point at most 500 MHz, the highest band's fastest point at least 700 MHz, at least 5% overlap
of adjacent bands, and no wrong divider period with the ring at its fastest. A band whose ring gives
fewer than three crossings in the 50 ns after 8 ns at the top of the window runs below 40 MHz, and
that bound is its figure.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest frequency
     - Highest frequency
     - Overlap
     - Divider errors
     - Fastest point
     - Rows
     - CPU time
     - Commit
   * - ss_cold
     - below 40 MHz
     - 858.2 MHz
     - 1336%
     - 0
     - 1463.5 MHz
     - met
     - CI
     - f621e5a
   * - ff_hot_low
     - 451.6 MHz
     - 1336.2 MHz
     - 94%
     - 0
     - 1767.7 MHz
     - met
     - CI
     - f621e5a
   * - tt_passives_high
     - 143.5 MHz
     - 1140.2 MHz
     - 299%
     - 0
     - 1709.5 MHz
     - met
     - 206.5 s
     - 9f52935
   * - tt_passives_low
     - 144.1 MHz
     - 1136.7 MHz
     - 293%
     - 0
     - 1676.9 MHz
     - met
     - 178.3 s
     - 9f52935

At ss_cold bands 0 to 2 run below 40 MHz at 0.80 V and band 3 at 50.4 MHz, because the loads' gate
drive vreg - vctrl is then close to their threshold at -20 °C. The loop can still leave that region,
since the ring runs faster as UP discharges vctrl.

Calibration
~~~~~~~~~~~

The calibration bench holds every band with cal asserted and the pump off, so that vctrl sits at the
tap's vcal, and compares its frequency with the vco arrangement held at the same voltage (goal 2%).
target_error_pct is the largest error, over N = 10 to 14, of the band nearest N x 50 MHz (row
calibration_target, at most 14%, the band search's tolerance). The ss_cold and ff_hot_low rows come
from ``signoff sim signoff/crossings.toml calibration`` and the tt_passives rows from ``make
crossings``'s command for that bench alone, all with the tap's own diffusion resistor. At ff_hot_low the PLL's ring runs 2.1% slower
than the vco arrangement's at the same vctrl, over the 2% goal, which has no row at the crossings.
The clean-clone run of .ci/run at commit 88919a5, whose crossings' deck holds the PLL alone, read the
same bands at both crossings to within 0.2 MHz (target error 11.01% at ss_cold and 12.14% at
ff_hot_low).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vcal
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Target error
     - Band error
     - CPU time
     - Commit
   * - ss_cold
     - 0.422 to 0.425 V
     - 376.9 MHz
     - 471.3 MHz
     - 550.6 MHz
     - 622.9 MHz
     - 11.01% (N = 14)
     - 0.40%
     - 179.5 s
     - f239b2e
   * - ff_hot_low
     - 0.678 to 0.692 V
     - 560.7 MHz
     - 671.1 MHz
     - 753.3 MHz
     - 830.3 MHz
     - 12.14% (N = 10)
     - 2.13%
     - 194.3 s
     - f239b2e
   * - tt_passives_high
     - 0.564 to 0.567 V
     - 427.9 MHz
     - 530.7 MHz
     - 609.2 MHz
     - 684.4 MHz
     - 6.15%
     - 0.34%
     - 145.9 s
     - d1e6018
   * - tt_passives_low
     - 0.519 to 0.523 V
     - 491.9 MHz
     - 602.4 MHz
     - 689.6 MHz
     - 769.4 MHz
     - 9.52%
     - 0.25%
     - 139.8 s
     - d1e6018

Output buffer
~~~~~~~~~~~~~

The buffer row allows a duty cycle of 47 to 53% at clk_out into 150 fF. The figures are of the
nominal run only. The first runs at the two 1.71 V crossings used the preset of ss, so they are
listed apart from the runs with the crossing's own preset.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Preset
     - Duty cycle
     - Frequency
     - Row
     - CPU time
     - Commit
   * - ss_cold
     - band 3, 0.432 V
     - 50.72%
     - 607.9 MHz
     - met
     - 114.9 s
     - 76e062d
   * - ff_hot_low
     - band 0, 0.65 V
     - 51.62%
     - 615.6 MHz
     - met
     - 61.9 s
     - 618ef37
   * - tt_passives_high
     - band 1, 0.524 V
     - 51.31%
     - 598.1 MHz
     - met
     - 69.4 s
     - 501ea42
   * - tt_passives_low
     - band 1, 0.524 V
     - 51.18%
     - 600.7 MHz
     - met
     - 67.0 s
     - 618ef37
   * - ss_cold
     - band 2, 0.519 V (ss)
     - no figure
     - 254 MHz
     - failed
     - 1687 s
     - db6050d
   * - ff_hot_low
     - band 2, 0.519 V (ss)
     - 52.59%
     - 979.9 MHz
     - met, away from 600 MHz
     - 92.0 s
     - 501ea42

At ss_cold with the preset of ss, the operating point converged neither by gmin stepping nor by
source stepping, and ngspice's transient fallback took most of the 28 minutes of the run. With the
crossing's own preset it converged by true gmin stepping. clk_out
then ran at 254 MHz, so the 23 ns after the buffer's settling time held 6 rising edges against the
13 that the duty-cycle measurement needs, and the post script failed.

Ten reference cycles
~~~~~~~~~~~~~~~~~~~~

The cycles bench runs ten reference cycles on transistors from the preset, once with the reference
1 ns early and once 1 ns late. Its rows ask for no divider cycle after the first to differ from N,
and for a mean vctrl difference, late less early, of more than 1 mV. The divide ratio is the deck
parameter divide (12 unless ``--at divide=N`` sets it). Above N = 12 the run is stretched by N/12,
because the ring starts at its 600 MHz preset and the divider cycle is longer. Each divider cycle is
read on the clock's phase, interpolated between its edges (measurement failure notes). The runs
from commit aacb9a0 hold the calibration tap with its wider buffer, which is off while cal is low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - N
     - Count error
     - vctrl difference
     - Rows
     - CPU time
     - Commit
   * - ss_cold
     - 10
     - 0
     - 2.47 mV
     - met
     - 254.1 s
     - aacb9a0
   * - ss_cold
     - 12
     - 0
     - 3.09 mV
     - met
     - 344.8 s
     - 9f52935
   * - ss_cold
     - 14
     - 0
     - 3.04 mV
     - met
     - 403.6 s
     - aacb9a0
   * - ff_hot_low
     - 10
     - 0
     - 4.34 mV
     - met
     - 245.1 s
     - aacb9a0
   * - ff_hot_low
     - 12
     - 0
     - 5.32 mV
     - met
     - 299.3 s
     - 9f52935
   * - ff_hot_low
     - 14
     - 0
     - 5.08 mV
     - met
     - 393.4 s
     - aacb9a0
   * - tt_passives_high
     - 12
     - 0
     - 3.85 mV
     - met
     - 349.4 s
     - 9f52935
   * - tt_passives_low
     - 12
     - 0
     - 3.95 mV
     - met
     - 314.7 s
     - 9f52935

The presets at the 1.71 V crossings are the bands that calibration keeps for N = 12: band 3 at
0.435 V at ss_cold and band 0 at 0.665 V at ff_hot_low. At N = 10 and 14 the loop pulls the ring from
its 600 MHz preset towards the new lock point during the run.

Closed loop
~~~~~~~~~~~

The loop bench runs the whole transistor PLL from the preset band's lock point with a 2 ns reference
phase error, as in CI, and stops at the first check at which the last 30 reference cycles are settled.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - Locked
     - Static phase error
     - Spur
     - Power
     - Settling, transistors and model
     - CPU time
     - Commit
   * - ss_cold
     - 3 at 0.431 V
     - yes, stopped at 1.852 us
     - 55.0 ps
     - -58.4 dBc
     - 4.21 mW
     - 920 and 960 ns (4.3%)
     - 1654.6 s
     - 9f52935
   * - ff_hot_low
     - 0 at 0.665 V
     - yes, stopped at 1.612 us
     - 44.6 ps
     - -61.5 dBc
     - 3.30 mW
     - 800 and 640 ns (20%)
     - 1369.3 s
     - 3aabb3c

At ff_hot_low the window drifted by -1.50 ps a cycle and the held ring's start-up drift ended at
0.23 MHz. The model agreement of 20% lies at the limit that the specification sets at tt, ss and ff.
The run became possible once the model bench's filter deck loaded vreg with the ring (model failure
notes, Filter fit at ff_hot_low). The cycles runs above show the count and the correction sign there
at N = 10, 12 and 14.

Calibration on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration run holds the whole PLL in calibration at ss_cold (cal asserted, pump off, N = 12)
from vctrl and the filter's zero node at vreg, as after reset, and steps the band code with the
sequencer's timing: the 1024-cycle settling wait, then for each band 16 cycles of settling and a
64-cycle count window. The post script counts divider edges in each window and reads vctrl against
vcal at the start of each.

The run at ss_cold (``signoff sim -j 1 --samples 0 crossings/hatchring_crossings.toml calibration_run
--corner ss_cold``, the command of ``make crossings``, at commit 88919a5; 26.88 us of the whole PLL at
a 40 ps step ceiling) took 4813 s of CPU. vctrl fell from vreg (1.41 V) to within 2 mV of vcal at
6.82 us, where the model's slew-limited calibration path with the parameters of ss_cold gives 7.56 us,
so the sequencer's 1024-cycle wait (20.48 us) leaves three times the time needed. The table gives the
divider's counts in each band's 64-cycle window and vctrl against vcal at the window's start.

.. list-table::
   :header-rows: 1

   * - Band
     - Count (target 64)
     - vctrl - vcal
     - Band at the tap, calibration bench
   * - 0
     - 41
     - -0.054 mV
     - 376.9 MHz, 40.2 counts
   * - 1
     - 50
     - -0.043 mV
     - 471.3 MHz, 50.3 counts
   * - 2
     - 59
     - -0.066 mV
     - 550.6 MHz, 58.7 counts
   * - 3
     - 66
     - 0.030 mV
     - 622.9 MHz, 66.4 counts

The search keeps band 3, two counts from the target and inside its tolerance of 9, so cal_fail stays
low. The counts agree to within one with the bands that the calibration bench reads at the tap with
vctrl already there (crossing configuration, same commit), so the settling wait and the 16-cycle band
settling leave nothing of the slow start in the windows. vcal sits at 0.426 V through the band steps.

Supply ripple
~~~~~~~~~~~~~

The supply bench puts the specification's ripple (a 50 mV, 5 MHz square wave with 1 ns edges) on
the 1.8 V input and measures the period jitter of the ring and of clk_out. Its row allows 5 ps peak
to peak at the ring, and the stretch row the same at clk_out. The bench takes about 13 minutes, so
it is run at the two 1.71 V crossings only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ring
     - Ring jitter
     - Row
     - clk_out jitter
     - Stretch row
     - vreg ripple
     - CPU time
     - Commit
   * - ss_cold
     - 607.9 MHz
     - 4.84 ps
     - met
     - 51.9 ps
     - missed
     - 7.3 mV pp
     - 764 s
     - 76e062d
   * - ff_hot_low
     - 615.3 MHz
     - 0.91 ps
     - met
     - 28.2 ps
     - missed
     - 6.5 mV pp
     - 769 s
     - fbf5089

At ss_cold the ring's jitter is within 0.16 ps of the limit.

Misses
------

Regulator supply rejection
   The stretch row of -40 dB at 1 MHz is missed at every crossing, worst at ff_hot_low (-24.4 dB), as
   it is at the three corners of CI.

Output jitter with supply ripple
   The stretch row at clk_out is missed at both 1.71 V crossings (51.9 ps at ss_cold and 28.2 ps at
   ff_hot_low), because the buffer runs on the rippled 1.8 V, as at ss in CI.

Buffer bench with the preset of ss at ss_cold
   With band 2 at 0.519 V the operating point did not converge and the run gave no duty cycle (see
   Output buffer). With the crossing's own preset it converged and met the row. Because the decks
   pick their preset by the supply alone, every crossing at 1.71 V needs a preset of its own.

Divider at the crossings
   The divider was replaced by a divide-by-2/3 prescaler and a five-state counter (divider page).
   With it the vco bench at ss -20 °C and 1.66 V counted the ring's fastest point (1462.8 MHz) with
   no error, and every modulus counted to 1933 MHz there in the divider's development bench, 1.32
   times the fastest point. At ss_cold (1.71 V) the ratio is 1.45 and at ff_hot_low 1.83 (commit
   c015c46, schematic).

Tuning curves and the calibration tap
-------------------------------------

The tuning bench holds vctrl at every point from 0.30 to 0.85 V in 50 mV steps, in every band, with
the regulator, cp_bias, the calibration tap, the replica bias and the output buffer in place, and reads
the ring's frequency and vcal at each point. A point below about 90 MHz gives too few periods in the
record and is left out, which at ss_cold removes every point above 0.65 V in bands 0 to 2. The tap
reads lower as the ring draws more current from vreg (0.537 to 0.549 V over the sweep at tt, 0.662 to
0.704 V at ff_hot_low), so the vcal of a band is taken where the tap's reading equals the vctrl it was
read at, which is the state that calibration holds. The table gives that vcal for band 3 and band 0
(it rises from band 3 to band 0) and each band's frequency there.

The runs are of the schematic with cp_bias from its extracted layout, at commit 3aabb3c, each with
``signoff sim -j 1 --samples 0 crossings/hatchring_crossings.toml tuning`` and the options given.
``make tuning`` runs all eight, three at a time, into build/tuning. The ss corner is at 1.71 V with
passives high, so ss_cold is that corner at -20 °C, and a run with ``--corner ss --at temp=-20`` gave
a table identical to ss_cold's.

.. list-table::
   :header-rows: 1

   * - Run
     - Options
     - Process, vdd, temperature, passives
     - vcal
     - Band 0
     - Band 1
     - Band 2
     - Band 3
   * - tt
     - ``--corner tt``
     - tt, 1.80 V, 27 °C, typical
     - 0.541 to 0.546 V
     - 457.9 MHz
     - 564.5 MHz
     - 646.7 MHz
     - 724.2 MHz
   * - ss
     - ``--corner ss``
     - ss, 1.71 V, 85 °C, high
     - 0.549 to 0.554 V
     - 391.4 MHz
     - 481.5 MHz
     - 552.2 MHz
     - 617.7 MHz
   * - ff
     - ``--corner ff``
     - ff, 1.89 V, -20 °C, low
     - 0.548 to 0.552 V
     - 544.1 MHz
     - 671.7 MHz
     - 768.5 MHz
     - 860.9 MHz
   * - ss_cold
     - ``--corner ss_cold``
     - ss, 1.71 V, -20 °C, high
     - 0.421 to 0.425 V
     - 377.6 MHz
     - 471.5 MHz
     - 549.8 MHz
     - 621.6 MHz
   * - ff_hot_low
     - ``--corner ff_hot_low``
     - ff, 1.71 V, 85 °C, low
     - 0.675 to 0.691 V
     - 563.0 MHz
     - 673.0 MHz
     - 754.8 MHz
     - 831.8 MHz
   * - tt_cold
     - ``--corner tt --at temp=-20``
     - tt, 1.80 V, -20 °C, typical
     - 0.488 to 0.492 V
     - 454.1 MHz
     - 564.6 MHz
     - 651.9 MHz
     - 734.1 MHz
   * - tt_hot
     - ``--corner tt --at temp=85``
     - tt, 1.80 V, 85 °C, typical
     - 0.613 to 0.621 V
     - 465.8 MHz
     - 567.4 MHz
     - 644.3 MHz
     - 716.6 MHz
   * - ff_hot
     - ``--corner ff --at temp=85``
     - ff, 1.89 V, 85 °C, low
     - 0.679 to 0.698 V
     - 565.4 MHz
     - 675.0 MHz
     - 756.6 MHz
     - 833.5 MHz

The tuning plot (doc/plots/tuning.png, drawn by tools/plot_tuning.py in ``make plots``) shows every
band of the first five runs with vcal, the targets from 500 to 700 MHz and the ends of the control
window.

Temperature drift after calibration
-----------------------------------

A chip calibrates once at start-up, and the loop then holds lock while the die warms or cools. For
each process the band kept at one end of the temperature range must still reach N × 50 MHz inside
the control window (0.30 to 0.80 V) at the other end. tools/temperature_drift.py takes the band that
calibration keeps at one temperature (the one whose frequency at that temperature's vcal is nearest
the target), finds the vctrl at which the same band reaches the target at the other temperature,
interpolated linearly on its tuning curve, and gives the distance from it to the nearer end of the
window. Supply and passives are those of the process's corner at both ends.

The ends are the tuning runs above: tt_cold and tt_hot for tt, ss_cold and ss for ss, ff and ff_hot
for ff (schematic with cp_bias extracted, commit 3aabb3c). The table gives the margin in mV with the
band kept in parentheses. doc/temperature_drift.csv holds the same rows with the kept band's vcal and
frequency and the vctrl reached.

.. list-table::
   :header-rows: 1

   * - Process
     - Calibrated at
     - Running at
     - N = 10
     - N = 11
     - N = 12
     - N = 13
     - N = 14
   * - tt
     - -20 °C
     - 85 °C
     - 208 (0)
     - 170 (1)
     - 207 (1)
     - 189 (2)
     - 176 (3)
   * - tt
     - 85 °C
     - -20 °C
     - 164 (0)
     - 198 (1)
     - 171 (1)
     - 190 (2)
     - 204 (3)
   * - ss
     - -20 °C
     - 85 °C
     - 237 (1)
     - 248 (2)
     - 239 (3)
     - 226 (3)
     - 190 (3)
   * - ss
     - 85 °C
     - -20 °C
     - 106 (1)
     - 122 (2)
     - 132 (3)
     - 107 (3)
     - 81 (3)
   * - ff
     - -20 °C
     - 85 °C
     - 44 (0)
     - 88 (0)
     - 132 (0)
     - 92 (1)
     - 131 (1)
   * - ff
     - 85 °C
     - -20 °C
     - 223 (0)
     - 248 (0)
     - 221 (0)
     - 239 (1)
     - 236 (1)

Every target stays inside the window. Warming moves the lock point up towards 0.80 V, because the
loads' threshold falls and they conduct more at a given vctrl, and cooling moves it down. The smallest
margin is at ff calibrated cold and running hot at N = 10, where band 0 reaches 500 MHz at 0.756 V
(44 mV under the window's top). At ff and 85 °C band 0 runs at 565 MHz at vcal, 13% above 500 MHz,
inside the band search's tolerance.

Where a margin is negative, the band kept does not reach the target inside the window, where the
pump's matching is held. Once the ring can no longer follow, the divider count drifts away from the
reference count, and the lock detector sets lost_lock and clears locked (Logic, Lock detection). With auto_relock set, the
sequencer recalibrates at the new temperature and relocks in the band that is nearest there, and the
clock is off its frequency until then. Without auto_relock the loop stays out of lock until a relock
is written.
