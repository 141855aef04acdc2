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
which picks it by the supply alone. Both 1.71 V crossings would therefore get the preset of ss
(band 2, vctrl 0.519 V), which is below 410 MHz at ss_cold (band 2 gives 408.7 MHz at 0.50 V)
and near 980 MHz at ff_hot_low.
The crossing file overrides the preset at those two crossings with a band and vctrl taken from the
vco and calibration runs below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band
     - vctrl
     - Reason
   * - ss_cold
     - 3
     - 0.432 V
     - band 3 runs at 761, 470 and 201 MHz at 0.35, 0.50 and 0.65 V, and a quadratic through them gives 600 MHz at 0.432 V
   * - ff_hot_low
     - 0
     - 0.65 V
     - band 0 runs at 619 MHz at the top of the window, so 600 MHz is out of reach
   * - tt_passives_high, tt_passives_low
     - 1
     - 0.524 V
     - the preset of tt, picked by the supply

Results
-------

Every figure below comes from the schematic (no layout is drawn yet). CPU time is the user and
system time of the ``signoff sim`` process and its ngspice child, on one ngspice thread, on 8 cores
shared with other simulations. The commit is the one checked out when the run started. From commit
db6050d on, only the crossing files, the Makefile, the cycles bench with its test and this page
changed, so every other bench is the same at all the commits named here, and the cycles bench is
the same from commit ac1bd45 on.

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

The pump row allows at most 10% of the magnitude of Iup - Idn over their mean, for vctrl from 0.35
to 0.65 V in every band. The figures are of the nominal run of the schematic, while the row itself
is held to 16 mismatch samples of the extracted pump.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst mismatch
     - Row
     - Iup, Idn in band 1
     - CPU time
     - Commit
   * - ss_cold
     - 1.52% (band 1)
     - met
     - 28.59 uA, 28.30 uA
     - 26.5 s
     - db6050d
   * - ff_hot_low
     - 0.57% (band 0)
     - met
     - 39.64 uA, 39.54 uA
     - 5.7 s
     - 501ea42
   * - tt_passives_high
     - 0.55% (band 1)
     - met
     - 29.75 uA, 29.61 uA
     - 6.5 s
     - 501ea42
   * - tt_passives_low
     - 0.80% (band 0)
     - met
     - 38.57 uA, 38.36 uA
     - 6.5 s
     - 618ef37

The pump current follows the resistor corner (29.8 uA in band 1 with high passives, 38.6 uA with low
ones), because cp_bias forces a fixed tap of vreg across a poly resistor of the filter's type.

Oscillator
~~~~~~~~~~

The vco bench is judged on four rows: the lowest band's slowest point at most 500 MHz, the highest
band's fastest point at least 700 MHz, at least 5% overlap of adjacent bands, and no wrong divider
period with the ring at its fastest.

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
     - 101.6 MHz
     - 761.5 MHz
     - 241%
     - 0
     - 1463.5 MHz
     - met
     - 216 s
     - ac1bd45
   * - ff_hot_low
     - 619.4 MHz
     - 1271.5 MHz
     - 37%
     - 0
     - 1767.7 MHz
     - range_low missed
     - 212 s
     - 501ea42
   * - tt_passives_high
     - 314.9 MHz
     - 1056.1 MHz
     - 87%
     - 0
     - 1709.5 MHz
     - met
     - 229 s
     - 501ea42
   * - tt_passives_low
     - 316.3 MHz
     - 1053.7 MHz
     - 84%
     - 0
     - 1676.9 MHz
     - met
     - 238 s
     - 618ef37

Calibration
~~~~~~~~~~~

The calibration bench compares each band's frequency at the calibration tap with the vco bench's
frequency at vctrl 0.50 V. The goal allows 2% between them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - Largest difference
     - Goal
     - CPU time
     - Commit
   * - ss_cold
     - 271.4 MHz
     - 349.1 MHz
     - 408.7 MHz
     - 470.1 MHz
     - 0.15%
     - met
     - 189 s
     - db6050d
   * - ff_hot_low
     - 795.6 MHz
     - 909.2 MHz
     - 1002.2 MHz
     - 1080.8 MHz
     - 0.63%
     - met
     - 228 s
     - 501ea42
   * - tt_passives_high
     - 526.7 MHz
     - 636.4 MHz
     - 724.2 MHz
     - 802.6 MHz
     - 0.09%
     - met
     - 226 s
     - 501ea42
   * - tt_passives_low
     - 526.2 MHz
     - 637.6 MHz
     - 726.8 MHz
     - 806.3 MHz
     - 0.15%
     - met
     - 235 s
     - 618ef37

The band frequencies are the ones at the calibration tap.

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
because the ring starts at its 600 MHz preset and the divider cycle is longer.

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
     - 12
     - 0
     - 3.04 mV
     - met
     - 366 s
     - 618ef37
   * - ff_hot_low
     - 12
     - 0
     - 5.23 mV
     - met
     - 387 s
     - 618ef37
   * - tt_passives_high
     - 12
     - 0
     - 3.82 mV
     - met
     - 381 s
     - 76e062d
   * - tt_passives_low
     - 12
     - 0
     - 3.92 mV
     - met
     - 404 s
     - 76e062d
   * - tt
     - 10
     - 0
     - 3.11 mV
     - met
     - 465 s
     - 76e062d
   * - tt
     - 14
     - 0
     - 3.77 mV
     - met
     - 573 s
     - 76e062d

At ff_hot_low the ring starts at 607 MHz with vctrl at 0.65 V, and the loop drives vctrl out of the
control window (up to 0.689 V in the late run, 0.666 V at its end) to bring the ring to 596 MHz. At
ss_cold the ring starts at 633 MHz and ends near 607 MHz with vctrl at 0.435 V. In the four runs at
N = 12 the twelfth divider edge comes at least 5.4 ns before the end of the record.

The ring starts at its 600 MHz preset at N = 10 and 14 as well, so the loop pulls it towards the new
lock point during the run. At N = 10 it falls from 593 to 498 MHz while vctrl rises from 0.524 to
0.59 V, and at N = 14 it rises from 627 to 706 MHz while vctrl falls to 0.45 V. At N = 14 the twelfth
divider edge came at 231.7 ns (early) and 233.9 ns (late), past the 228 ns of the N = 12 run, which
is why the run is stretched above N = 12.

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

Oscillator range at ff_hot_low
   At ff, 85 °C and 1.71 V, band 0 runs at 619.4 MHz with vctrl at the top of the control window
   (0.65 V), so range_low is missed and no band reaches 500 to 619 MHz. N = 10 and 11 cannot lock
   there, and N = 12 only with vctrl above the window, as the cycles run shows. At the top of the
   window the LVT loads have only vreg - vctrl (about 0.75 V) of gate drive, close to their
   threshold, so their current rises as the threshold falls with temperature and the slow end of
   each band moves up when hot. At ss the slowest point was 295 MHz at 85 °C (CI run of commit
   ee21604, before the band switching change, which lowered it by about 3%) against 101.6 MHz at
   -20 °C here. The crossing is within the specification's ranges, so the ring must be mended for
   it (a slower band 0 when hot, or a window that reaches higher), and the case kept as a row.

Calibration at both 1.71 V crossings
   The band search counts divider edges over 64 reference cycles and flags a failed calibration when
   the nearest band is more than 9 counts from 64. The band frequencies at the tap give 50 counts for
   band 3 at ss_cold (470.1 MHz) and 85 counts for band 0 at ff_hot_low (795.6 MHz), so cal_fail
   would be asserted at both. At ss_cold the band kept (3) still reaches 600 MHz at vctrl near
   0.43 V. At ff_hot_low the band kept (0) reaches it only outside the window. These counts are
   worked out from the calibration bench's frequencies, not simulated in the logic bench.

   After the tap moved from 5/14 to 5/13 of vreg, which mended calibration at ff for N = 10, the
   bands at the tap run at 215.0, 281.9, 329.8 and 383.5 MHz at ss_cold and at 741.4, 853.7, 944.3
   and 1022.6 MHz at ff_hot_low (calibration bench at commit 0aea4aa, band_error_pct 0.14 and 0.69%,
   schematic). cal_fail would still be asserted at both crossings. The spread follows the loads'
   threshold, and a tap that tracks it is listed as open.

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
reads lower as the ring draws more current from vreg (0.537 to 0.549 V over the sweep at tt, 0.629 to
0.672 V at ff_hot_low), so the vcal of a band is taken where the tap's reading equals the vctrl it was
read at, which is the state that calibration holds. The table gives that vcal for band 3 and band 0
(it rises from band 3 to band 0) and each band's frequency there.

The runs are of the schematic with cp_bias from its extracted layout, at commit 8b2269f, each with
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
     - 0.541 to 0.545 V
     - 459.1 MHz
     - 565.8 MHz
     - 648.0 MHz
     - 725.6 MHz
   * - ss
     - ``--corner ss``
     - ss, 1.71 V, 85 °C, high
     - 0.548 to 0.553 V
     - 392.9 MHz
     - 483.2 MHz
     - 554.0 MHz
     - 619.5 MHz
   * - ff
     - ``--corner ff``
     - ff, 1.89 V, -20 °C, low
     - 0.543 to 0.547 V
     - 553.7 MHz
     - 682.3 MHz
     - 780.1 MHz
     - 873.1 MHz
   * - ss_cold
     - ``--corner ss_cold``
     - ss, 1.71 V, -20 °C, high
     - 0.444 to 0.447 V
     - 344.4 MHz
     - 434.5 MHz
     - 507.8 MHz
     - 577.1 MHz
   * - ff_hot_low
     - ``--corner ff_hot_low``
     - ff, 1.71 V, 85 °C, low
     - 0.639 to 0.656 V
     - 608.5 MHz
     - 721.1 MHz
     - 806.7 MHz
     - 885.4 MHz
   * - tt_cold
     - ``--corner tt --at temp=-20``
     - tt, 1.80 V, -20 °C, typical
     - 0.499 to 0.503 V
     - 436.2 MHz
     - 544.8 MHz
     - 629.6 MHz
     - 710.9 MHz
   * - tt_hot
     - ``--corner tt --at temp=85``
     - tt, 1.80 V, 85 °C, typical
     - 0.598 to 0.605 V
     - 485.4 MHz
     - 588.5 MHz
     - 667.5 MHz
     - 740.5 MHz
   * - ff_hot
     - ``--corner ff --at temp=85``
     - ff, 1.89 V, 85 °C, low
     - 0.642 to 0.662 V
     - 612.4 MHz
     - 724.5 MHz
     - 809.9 MHz
     - 888.4 MHz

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
for ff (schematic with cp_bias extracted, commit 8b2269f). The table gives the margin in mV with the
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
     - 131 (1)
     - 169 (1)
     - 154 (2)
     - 188 (2)
     - 175 (3)
   * - tt
     - 85 °C
     - -20 °C
     - 165 (0)
     - 198 (1)
     - 171 (1)
     - 190 (2)
     - 166 (2)
   * - ss
     - -20 °C
     - 85 °C
     - 212 (2)
     - 205 (3)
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
     - 39 (0)
     - 84 (0)
     - 128 (0)
     - 89 (1)
     - 128 (1)
   * - ff
     - 85 °C
     - -20 °C
     - 223 (0)
     - 249 (0)
     - 221 (0)
     - 194 (0)
     - 236 (1)

Every target stays inside the window. Warming moves the lock point up towards 0.80 V, because the
loads' threshold falls and they conduct more at a given vctrl, and cooling moves it down. The smallest
margin is at ff calibrated cold and running hot at N = 10, where band 0 reaches 500 MHz at 0.761 V.
At ff and 85 °C band 0 runs at 612 MHz at vcal, 22% above 500 MHz, so a calibration there at N = 10
is outside the band search's tolerance and sets cal_fail; the row for that direction assumes that
band 0 is kept all the same.

Where a margin is negative, the band kept does not reach the target inside the window, where the
pump's matching is held. Once the ring can no longer follow, the divider count drifts away from the
reference count, and the lock detector sets lost_lock and clears locked (Logic, Lock detection). With auto_relock set, the
sequencer recalibrates at the new temperature and relocks in the band that is nearest there, and the
clock is off its frequency until then. Without auto_relock the loop stays out of lock until a relock
is written.
