Loop model
==========

The loop model (hatchring.model) is a phase-domain model of the hatchring PLL. It is stepped from one
reference edge to the next, and every parameter comes from block simulations of the schematic at
the same corner (model bench, `python3 benches/loop.py --mode model`). Linearised at the lock point,
it gives the crossover, the phase margin and the closed-loop transfer of each noise source.

Stepped loop
------------

The PFD sets UP on a rising reference edge and DN on a rising div edge. Once both are set, both are
cleared after the reset width t\ :sub:`r`. An edge that arrives while the flip-flops are held in reset
is lost, as in the kit flip-flops. UP discharges vctrl and DN charges it, so the current into vctrl is

.. math::

   i = I_{dn}(b, v_{ctrl})\,DN - I_{up}(b, v_{ctrl})\,UP

with the measured currents of band b. Both currents flow during the reset pulse, so a mismatch leaves a
static phase error of t\ :sub:`r` (I\ :sub:`dn` − I\ :sub:`up`) / I\ :sub:`up` (div lagging when
positive).

The filter is R in series with C1, and C2 across, both returned to vreg. With the state
x = (v\ :sub:`ctrl`, v\ :sub:`zero`), the pump current i and, during calibration, the tap conductance
g\ :sub:`cal` to v\ :sub:`cal`:

.. math::

   C_2 \dot v_{ctrl} = i - (v_{ctrl} - v_{zero})/R - g_{cal}(v_{ctrl} - v_{cal}), \qquad
   C_1 \dot v_{zero} = (v_{ctrl} - v_{zero})/R

Between events the current is constant and the solution is exact,
x(t) = x\ :sub:`0` + t φ(At)(Ax\ :sub:`0` + b) with φ(z) = (e\ :sup:`z` − 1)/z, so the charge of each
pulse and the relaxation of the two capacitor voltages need no time step. vctrl is clamped to
[0, vreg].

The oscillator runs at the tuning curve of the band in use, interpolated linearly between the measured
points and continued along the end segments outside them, never below 0 Hz. When a supply ripple is
given as tones on vdd, each tone passes through the regulator's measured transfer to vreg and adds
S\ :sub:`vreg` δv\ :sub:`reg`\ (t) to the frequency. The divider gives a rising div edge every N ring
cycles, found from the frequency integrated with the trapezoidal rule on a 50 ps grid between events.
A new modulus is loaded at the next div edge. The clock path sees the ripple on its supply pin
(δv\ :sub:`dd`) and, through the quiet branch's measured transfer, on the branch (δv\ :sub:`q`). The PFD
receives div later by D\ :sub:`div` δv\ :sub:`dd`\ (t) + D\ :sub:`ret` δv\ :sub:`q`\ (t), which the model
applies as a ref edge that much earlier, and clk_out follows the ring by D\ :sub:`buf` δv\ :sub:`q`\ (t).
For this figure the regulator's transfer is taken at the square wave's tones from a run of the
regulator, the bias blocks and the ring under the square wave, started from the running state with
vctrl riding on vreg. vreg is averaged over each ring period and fitted with the tones, a constant and
a straight line. The AC table, taken at the balanced operating point where the ring does not switch,
read the 5 MHz ripple on vreg 35% low at ss (1.54 against 2.39 mV pp in the supply bench's record). clk_out's time error is
read at the ring edges that end each division, against an ideal grid, over the last four ripple
periods of a 4 us locked run. The specification's square wave (50 mV, 5 MHz, falling at 60 ns) is
given as its odd harmonics up to the ninth.

The ring does not follow vctrl with a fixed gain. With vctrl forced against ground and stepped, its
frequency moves at once by the full static amount, then gives about a fifth of it back and recovers
over about 100 ns, as the replica amplifier moves vbn and the regulator answers the ring's change of
current. In the PLL, C1 and C2 return to vreg, so vctrl rides on vreg, and the ring's response to the
pump's charge shows almost none of that dip. The model holds what is left by running the ring at the
tuning curve of an effective control voltage

.. math::

   v_{eff} = v_{ctrl} - a\,(v_r - v_l)

where v\ :sub:`r` and v\ :sub:`l` follow vctrl through first-order lags of τ\ :sub:`r` and
τ\ :sub:`l` (τ\ :sub:`r` ≤ τ\ :sub:`l`). A step of vctrl then moves the frequency by
K\ :sub:`vco` Δv (1 − a(e\ :sup:`−t/τl` − e\ :sup:`−t/τr`)). With a = 0 the ring follows vctrl at
once, and a negative a stands for a rise rather than a dip. a, τ\ :sub:`r` and τ\ :sub:`l` are
fitted to the ring's response to PFD pulses in the PLL's own arrangement (parameter table below).

The tuning runs start each ring from its balanced operating point and read it between 12 and 32 ns,
while vreg still sags and the replica amplifier still moves vbn, so a ring that has run for a while
lies about 3 MHz above the tuning curve at tt. The loop bench therefore adds the frequency of a held
ring started from its running state, less what a tuning run reads, to the model's frequency on the
deck's time axis. That term is a nearly constant offset, held at its ends outside the record.

In calibration the pump is off and the tap's unity-gain buffer pulls vctrl to v\ :sub:`cal` through
the gate. The current into vctrl is the linear term g\ :sub:`cal` (v\ :sub:`cal` − v\ :sub:`ctrl`),
with g\ :sub:`cal` = 1/R\ :sub:`cal`, limited to the buffer's measured sink current I\ :sub:`sink`
and source current I\ :sub:`source`. While the limit holds, the filter sees a constant current and
is solved exactly as with the pump on. The segment ends where vctrl reaches the linear part, found
by bisection on the exact solution, and the gate's conductance takes over from there. The slow time
constant of the linear part is close to (R\ :sub:`cal` + R)(C1 + C2). With the pump off and cal
low, vctrl holds.

vctrl starts at vreg, because C1 and C2 return to vreg, so calibration begins with a slew. While the
buffer sinks its limit, C1's share of the current flows through R and vctrl runs ahead of the zero
node by about I\ :sub:`sink` R. The linear part is therefore entered with the zero node well above
v\ :sub:`cal`, and its tail lasts several slow time constants. The large-signal settling time
(hatchring.model.calibration_settling_time) is the time from both capacitor voltages at vreg until
vctrl stays within 2 mV of v\ :sub:`cal`. The swept current bends over gradually between the linear
part and the limit, so the limited line overstates it there. As a check, the model bench also steps
the filter on the swept current itself with forward Euler in 0.5 ns steps (cal_settle_swept_us).

Lock time is the time from loop enable, in the band calibration picks (the band whose frequency at
v\ :sub:`cal` is nearest 600 MHz) with vctrl at v\ :sub:`cal`, until the phase error at the PFD stays
within ±100 ps. The record must stay settled for at least 1 µs before its end.

Linear loop
-----------

At the lock point of a band, the open-loop gain of the phase loop is

.. math::

   G(s) = \frac{I_{cp} K_{vco} D(s)}{N s} \cdot \frac{1 + sRC_1}{s(C_1 + C_2)(1 + sRC_1C_2/(C_1 + C_2))}
          \cdot e^{-sT_{ref}/2}, \qquad
   D(s) = 1 - a\left(\frac{1}{1 + s\tau_r} - \frac{1}{1 + s\tau_l}\right)

where I\ :sub:`cp` is the mean of the up and down currents at the lock point, K\ :sub:`vco` the
magnitude of the tuning slope there (from a parabola through the three nearest points), D(s) the dip
of the ring's response, and the last factor the sample-and-hold delay of the PFD. K\ :sub:`vco` D(s)
takes the place of K\ :sub:`vco` in the transfers below, except in that of vreg. The bandwidth is the crossover f\ :sub:`c` where
\|G\| = 1, and the phase margin is 180° + arg G(j2πf\ :sub:`c`).

.. list-table:: Closed-loop transfers to the output phase
   :header-rows: 1

   * - Source
     - Input
     - Transfer
   * - reference, divider
     - phase at the PFD (rad)
     - N G/(1 + G)
   * - pump
     - noise current (A)
     - Z(s) 2πK\ :sub:`vco`/s /(1 + G)
   * - resistor
     - voltage in series with R (V)
     - C1/(C1 + C2) /(1 + sRC1C2/(C1 + C2)) · 2πK\ :sub:`vco`/s /(1 + G)
   * - vctrl
     - voltage on vctrl (V)
     - 2πK\ :sub:`vco`/s /(1 + G)
   * - vco
     - free-running phase (rad)
     - 1/(1 + G)
   * - vreg
     - voltage on vreg (V)
     - 2πS\ :sub:`vreg`/s /(1 + G)

The continuous loop acts half a period late on every pulse, while the stepped loop acts at once. On a
2 ns phase step the two differ by up to 18% of the step in the first cycles and by under 3% after
200 ns, and their settling times to 100 ps agree (tests of the model).

Parameters
----------

Each corner's parameters are plain data (hatchring/model_params.json, written by
`make model-params`). The model bench measures them from the schematic through the netlist that
signoff gives, one ngspice run after another.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Measurement
   * - tuning
     - V, Hz
     - ring frequency at 0.35, 0.425, 0.50, 0.575 and 0.65 V in the band that calibration keeps (in
       every band under `make model-params`), with regulator, cp_bias,
       replica bias and buffer load, vctrl forced, each point from its own operating point with a kick,
       read from the last half of the periods between 12 and 32 ns. A point with fewer than four
       periods after 12 ns (under about 200 MHz) runs again to 112 ns, and the last half of its periods
       must agree within 2%
   * - vreg_v
     - V
     - mean regulated rail in the tuning runs, those of the kept band in CI, so the regulator carries
       the ring of the band it runs in; under `make model-params` the mean over every band's runs
   * - f_tap_band_hz
     - Hz
     - ring frequency of each band with vctrl forced to that band's tap reading, from the last half of
       the periods between 12 and 32 ns, as the loop bench reads it; calibration keeps the band whose
       count of these is nearest the target
   * - pump_up_a, pump_down_a
     - V, A
     - DC sweep of vctrl from 0.30 to 0.70 V, with up (sinking, discharges vctrl) or dn
       (sourcing, charges vctrl) held on. The model bench sweeps the preset band alone, and
       `make model-params` sweeps every band (signoff sim -D model_bands=all)
   * - r_ohm, c1_f, c2_f
     - ohm, F
     - AC admittance of pump and loop_filter seen from vctrl, fitted to
       Y = jωC2 + jωC1/(1 + jωRC1) and held within 35% of 3 kohm, 145 pF and 4.8 pF; c2_f adds the
       gate load of the ring and replica bias, read between 200 MHz and 1 GHz
   * - vcal_v, cal_resistance_ohm
     - V, ohm
     - DC sweep of vctrl from 0 to vreg in 35 steps with cal asserted, the pump off, cal_tap on
       cp_bias's nbias and the ring at its balanced point: the zero-current voltage and the inverse
       slope there. vreg at v\ :sub:`cal` must lie within 30 mV of the tuning runs' vreg
   * - vcal_band_v
     - V
     - the same gate's zero-current voltage with each band's lines set, the operating point of vctrl
       with cal asserted and the pump off; the ring and replica of the higher bands load vreg more, so
       the tap reads lower there
   * - cal_sink_a, cal_source_a
     - A
     - largest current out of vctrl with vctrl at least 0.2 V above v\ :sub:`cal`, and into it with
       vctrl at least 0.2 V below, in the same sweep, which must be monotonic. Where the buffer gives
       more than the gate passes, the largest swept current is still taken as the limit, and the
       limited line reaches it only at the end of the sweep
   * - reset_s
     - s
     - width of up and dn at vdd/2 for simultaneous ref and div edges, PFD loaded by the pump; a 1 ns
       lead of either input must lengthen its own line by 1 ns
   * - vreg_sensitivity_hz_per_v
     - Hz/V
     - ring frequency at the lock point of the preset band against vreg, moved by ±30 mV of vbg, with
       vctrl riding on vreg
   * - ripple_transfer
     - Hz, 1, degrees
     - AC transfer from vdd to vreg with the loop's load on vreg and vctrl floating on the filter
   * - divider_delay_s_per_v, retimer_delay_s_per_v, buffer_delay_s_per_v
     - s/V
     - D\ :sub:`div`, D\ :sub:`ret` and D\ :sub:`buf`: delay from the ring's crossing to div against the
       clock path's pin and against the quiet branch, and from the ring's crossing to clk_out against
       the branch. The ring runs at the lock point on the regulator, the branch's own run gives its
       level and current, and a source at that level then moves the branch and the pin by 50 mV one
       at a time (model bench at ss only)
   * - clock_supply_transfer
     - Hz, 1, degrees
     - AC transfer from the clock path's pin to the quiet branch, loaded by the clock path's mean
       current (model bench at ss only)
   * - vbn_share, vbn_rise_s, vbn_lag_s
     - 1, s, s
     - a, τ\ :sub:`r` and τ\ :sub:`l` of the vbn term. A held ring at the band's lock point, with the
       idle pump's load on vreg, runs 300 ns from its kick, and its state at the end (below) starts a
       second run in the PLL's arrangement: vctrl on the loop filter, the pump driven by the PFD from a
       reference and a divider source with 375 ps edges through 50 ohm, and div 300 ps ahead of ref
       in ten cycles from 60 ns. The ring's cycles against the line through its cycles before the
       first pulse are fitted, every 5 ns from 60 to 320 ns, to the cycles that the model's own pump,
       filter and tuning give after the same pulses, with both time constants searched on a grid from
       1 to 300 ns and a found by least squares. The bench prints the fit's rms error and that of the
       model with a = 0 (pulse_fit_rms_ps and pulse_unfitted_rms_ps, in ps at 600 MHz)

Results
-------

Every figure below comes from the model, fitted to block simulations of the schematic. The tt row
of the first table comes from `signoff sim signoff/hatchring.toml model --corner tt` at commit
60f7ab2, on the merged ring cells and with the vbn dip (a = 3.55, τ\ :sub:`r` = 30.7 ns,
τ\ :sub:`l` = 34.6 ns). The ss and ff rows and the other tables come from `make model-params` at
commit f01dd78, on the ring cells before band switching moved into the vreg domain and without the
dip. The bandwidth row of the specification applies at tt. The figures of the latest CI run, with the
new pump weights and the calibration tap at 5/13 of vreg, are in the table of hatchring (Results).

.. list-table:: Preset band at 600 MHz
   :header-rows: 1

   * - Corner
     - Band
     - vctrl
     - K\ :sub:`vco`
     - I\ :sub:`cp`
     - f\ :sub:`c`
     - Phase margin
     - Lock time
     - CPU
   * - tt
     - 1
     - 0.521 V
     - 1573 MHz/V
     - 33.6 µA
     - 1.91 MHz
     - 56.6°
     - 1.34 µs
     - 465 s
   * - ss
     - 2
     - 0.523 V
     - 1322 MHz/V
     - 25.1 µA
     - 1.54 MHz
     - 64.3°
     - 1.88 µs
     - 255 s
   * - ff
     - 0
     - 0.519 V
     - 1610 MHz/V
     - 45.0 µA
     - 2.42 MHz
     - 60.7°
     - 0.94 µs
     - 255 s

.. list-table:: Crossover and phase margin of every band at 600 MHz
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 1.92 MHz, 62.8°
     - 1.44 MHz, 64.7° (0.350 V)
     - 2.42 MHz, 60.7°
   * - 1
     - 2.03 MHz, 62.4°
     - 1.42 MHz, 64.7°
     - 2.58 MHz, 60.2°
   * - 2
     - 2.15 MHz, 61.9°
     - 1.54 MHz, 64.3°
     - 2.67 MHz, 59.9° (0.658 V)
   * - 3
     - 2.04 MHz, 62.3°
     - 1.47 MHz, 64.5°
     - 2.48 MHz, 60.5° (0.691 V)

A lock point outside the control window of 0.35 to 0.65 V is given in parentheses. The tuning curve is
continued linearly beyond the measured window there.

.. list-table:: Other parameters
   :header-rows: 1

   * - Corner
     - Reset width
     - R
     - C1
     - C2
     - v\ :sub:`cal`
     - R\ :sub:`cal`
     - Down against up current
     - S\ :sub:`vreg`
   * - tt
     - 340 ps
     - 3.09 kohm
     - 145.4 pF
     - 4.82 pF
     - 0.508 V
     - 18.5 kohm
     - −1.3%
     - 43 MHz/V
   * - ss
     - 467 ps
     - 3.61 kohm
     - 163.1 pF
     - 5.31 pF
     - 0.509 V
     - 22.1 kohm
     - −1.1%
     - −107 MHz/V
   * - ff
     - 259 ps
     - 2.60 kohm
     - 128.6 pF
     - 4.35 pF
     - 0.507 V
     - 15.4 kohm
     - −1.1%
     - 134 MHz/V

Note that I\ :sub:`cp`\ ·R is 117 mV at ff, 104 mV at tt and 91 mV at ss, so the pump current does
not fully track the filter resistor over the resistor corners.

Calibration path
----------------

The figures below come from the model and from the calibration sweep of the schematic, with the
charge pump and cp_bias extracted and cal_tap in place of the fixed divider. They were printed by the
model bench in `make model-params` at commit 3aabb3c, with the tap's reference from its own diffusion
resistor and the buffer on its 120 µA tail (signoff/hatchring.toml at tt, ss and ff,
crossings/hatchring_crossings.toml at ss_cold and ff_hot_low), and these are the parameters of
commit d1e6018; the parameters written with the code of commit b2c341b give the same figures. The v\ :sub:`cal` and R\ :sub:`cal` columns of the table above
belong to the fixed divider and are superseded by these. The settling time runs from vctrl and the
zero node at vreg to vctrl within 2 mV of v\ :sub:`cal`.

.. list-table:: Calibration path (sweep of the schematic, settling from the model)
   :header-rows: 1

   * - Corner
     - v\ :sub:`cal`
     - R\ :sub:`cal`
     - I\ :sub:`sink`
     - I\ :sub:`source`
     - Settling, limited line
     - Settling, swept current
   * - tt
     - 0.547 V
     - 4.17 kohm
     - 76.3 µA
     - 107.1 µA
     - 6.01 µs
     - 6.31 µs
   * - ss
     - 0.555 V
     - 5.78 kohm
     - 68.5 µA
     - 92.8 µA
     - 8.70 µs
     - 9.35 µs
   * - ff
     - 0.553 V
     - 3.18 kohm
     - 86.8 µA
     - 126.3 µA
     - 4.24 µs
     - 4.38 µs
   * - ss_cold
     - 0.426 V
     - 4.26 kohm
     - 61.2 µA
     - 81.4 µA
     - 7.56 µs
     - 8.05 µs
   * - ff_hot_low
     - 0.690 V
     - 5.02 kohm
     - 98.1 µA
     - 139.1 µA
     - 5.54 µs
     - 5.96 µs

The buffer's tail is 120 µA so that it gives at least 50 µA either way. It sinks 61.2 to 98.1 µA with
vctrl at vreg and sources 81.4 to 139.1 µA with vctrl at 0 V, where the earlier 60 µA tail sank only
31 to 43 µA (same bench at commit 14323d1). The swept current still rises slowly towards both ends,
so the limited line is 3 to 8% fast against the swept current. At ss the buffer outruns the gate on
the source side. It sources 92.8 µA at 0 V, 97% of the gate's linear term there, and the fit takes
that largest swept current as the limit.

The ring and the replica of each band draw their tail currents from vreg, so the tap, which hangs
from vreg, reads a little lower in the higher bands. The model bench therefore also reads the tap in
each band, as the operating point of vctrl with cal asserted, the pump off and that band's lines
set (vcal_band_v), and calibration keeps the band whose frequency at its own reading is
nearest 600 MHz. The loop's lock time starts from that reading, and in calibration the gate pulls
vctrl to the reading of the band in use. The readings come from ``make model-params`` with the code
of commit b2c341b, when each reading came from a sweep of vctrl 25 mV either side in 5 mV steps; the
operating point gives the same readings to the four digits below. The band frequencies below are the
model's tuning curves at each reading. The model bench in CI measures them directly instead, with each
band's ring run at its own reading (f_tap_band_hz), and keeps the band from their counts as the loop
bench does, so it tunes that band alone.

.. list-table:: Tap reading and band frequency by band, band kept and loop from its v\ :sub:`cal` (model, same runs)
   :header-rows: 1

   * - Corner
     - v\ :sub:`cal`, bands 0 to 3
     - Frequency there, bands 0 to 3
     - Band kept
     - f\ :sub:`c`
     - Phase margin
     - Lock time
   * - tt
     - 0.5464, 0.5452, 0.5444, 0.5437 V
     - 458.2, 562.3, 643.4, 718.5 MHz
     - 1
     - 1.95 MHz
     - 56.3°
     - 1.52 µs
   * - ss
     - 0.5544, 0.5530, 0.5521, 0.5512 V
     - 391.8, 479.9, 548.8, 611.7 MHz
     - 3
     - 1.53 MHz
     - 57.3°
     - 1.56 µs
   * - ff
     - 0.5524, 0.5513, 0.5507, 0.5500 V
     - 544.3, 669.4, 765.7, 856.2 MHz
     - 0
     - 2.38 MHz
     - 55.3°
     - 1.16 µs
   * - ss_cold
     - 0.4261, 0.4252, 0.4246, 0.4240 V
     - 375.5, 466.7, 545.5, 615.1 MHz
     - 3
     - 1.90 MHz
     - 56.0°
     - 1.50 µs
   * - ff_hot_low
     - 0.6896, 0.6829, 0.6788, 0.6755 V
     - 572.5, 679.1, 759.1, 834.0 MHz
     - 0
     - 1.65 MHz
     - 59.9°
     - 1.00 µs

At tt, 600 MHz lies between bands 1 and 2. With one v\ :sub:`cal` of 0.5467 V for every band, the
model read them at 560.0 and 639.5 MHz, 6.7% and 6.6% away, and kept band 2 by a small margin, while
the calibration bench on the schematic (564.3 and 647.0 MHz, the PLL's tap at 0.5445 and 0.5439 V)
kept band 1. At each band's own reading the model gives 562.3 and 643.4 MHz and keeps band 1 as well.
Phase margin over the four bands at tt spans 56.2 to 56.5°. The lock times at ss and ss_cold rose from
1.28 and 1.34 µs, since the loop now starts from band 3's reading, 3.6 and 2.4 mV below the first.

The parameters at ff_hot_low come from the model bench since its filter deck loads vreg with the ring
and replica bias (model failure notes, Filter fit at ff_hot_low); before that the unloaded regulator
left regulation there and its output impedance spoilt the fit.

Model against transistors
-------------------------

The loop bench (`python3 benches/loop.py --mode loop`) runs the transistor PLL in the band that
calibration keeps at its corner, and compares its settling with the model's from the same start.

It first finds that band as the band search does. The tap's reading in each band is the operating
point of vctrl with the pump off and cal asserted, each band's ring runs at its own reading, and the
div edges that each would give over the 64-cycle count window are compared with 64: band 0 is taken
first and a later band only when strictly nearer, as in band_search. The bench prints the readings,
frequencies and counts, and the band it keeps (band). At N = 12 it keeps band 1 at tt, band 3 at ss and
band 0 at ff, as the calibration bench does. It then measures that band's tuning at 0.40, 0.50 and
0.60 V, its pump currents, the filter, the reset width and the vbn term (parameter table), and starts
the loop at the lock voltage of that tuning with a 2 ns reference phase error.

On the chip the ring runs through calibration before the pump is enabled, so the loop starts where
the blocks stand while the ring oscillates. At the end of the 300 ns held run of the vbn measurement,
every node of the regulator, cp_bias and replica bias (vreg, vbn, nbias, pbias and their internal
nodes) is averaged over the last 20 ring periods, since they ripple at the ring frequency, and the
ring's own nodes are taken at the last time point. These voltages are set with .ic on the matching
nodes inside pll, so the ring swings from the first time step and needs no kick. The held run carries
the idle pump's load on vreg, because the pump's bias comes from vreg, and without it vreg sagged by
3 mV over the loop's first 20 ns at ss. The same blocks with vctrl held are then run again from that
state for the length of the loop run, and the bench prints the largest move of that ring's 5 ns
frequency averages (drift_pct, which must stay under 0.1%), its change from start to end
(drift_end_mhz) and its offset from the tuning read (running_offset_mhz). The offset is added to the
model's frequency on the deck's time axis.

The static logic lines (reg_en, pump_en, cal, calb, band0, band1 and n0 to n3) are driven by one kit
buffer (sky130_fd_sc_hd__buf_2) held high and one held low, both on vdd. rstb stays a bench source. The
modulus is 12 unless signoff's `--at divide=N` sets another from 10 to 14. The step ceiling is 33 ps at
tt and ss and 16.7 ps at ff, whose div and clk_out edges take 78 to 89 ps.

ngspice runs in pipe mode, and the record is checked every 50 ns from the model's settling time plus
the 30-cycle window. The run stops at the first check at which every lock test passes on the last 30
reference cycles, the window drifts by at most 0.5 ps a cycle, and the settling time lies at least
0.1 µs before the window, or at 3 µs. The figures come from hatchring.loop_figures on the rising edges
of ref, div and clk_out, and the power is averaged over the window. The bench fails when a figure that
a row of the specification reads cannot be measured, and an unlocked loop prints locked = 0.

The model then runs from the same vctrl and the same first phase error, with the held ring's offset
and with the divider's first count read from the transistor run. The first div edge follows the
release of rstb at any phase of the clock, so the first div period holds between N − 1 and N ring
cycles (11.21 at tt in the run below). The model's edges pass through the same loop figures, with N
clock edges spread evenly over each div period. Both settling times are the time from the first ref
edge until the phase error stays within 100 ps of its mean over the last 30 cycles.

.. list-table:: Loop bench at commit 1cf2923, transistors on the schematic with the extracted pump
   and cp_bias (`signoff sim signoff/hatchring.toml loop --corner X`, checks every 0.1 µs)
   :header-rows: 1

   * - Corner
     - Band
     - Stop
     - Static phase error
     - Window drift
     - Spur
     - Held drift
     - Settling, transistors and model
     - Agreement
     - CPU
   * - tt
     - 1
     - 1.732 µs
     - 64.6 ps
     - −0.42 ps a cycle
     - −74.4 dBc
     - 0.063%
     - 680 and 620 ns
     - 8.8%
     - 817 s
   * - ss
     - 3
     - 1.472 µs
     - 42.0 ps
     - 0.47 ps a cycle
     - −73.3 dBc
     - 0.084%
     - 400 and 360 ns
     - 10.0%
     - 620 s
   * - ff
     - 0
     - 1.672 µs
     - 32.4 ps
     - −0.47 ps a cycle
     - −70.8 dBc
     - 0.079%
     - 600 and 500 ns
     - 16.7%
     - 1011 s

In the clean-clone run of .ci/run at commit 6f94f0d, with checks every 50 ns, the same bench
stopped at 1.712, 1.422 and 1.672 µs and agreed to 8.8, 10.0 and 16.7% (680 against 620 ns, 400
against 360 ns and 600 against 500 ns). The rows hold, but the shapes still differ. At tt and ff the
transistors' phase error overshoots to 322 and 365 ps against the model's 200 and 209 ps, and vctrl
settles 0.8 and 1.2 mV lower than the model's, so the ring in the loop runs about 1.3 and 2.2 MHz
slower at a given vctrl than the held ring whose offset the model takes. At ss both settle to the
same vctrl. That gap was not traced further.

The failure notes of the model bench give the runs before these, and why the settling comparison
missed at ss and ff until the vbn term was fitted in the PLL's arrangement.

.. figure:: plots/lock_transient.png

   vctrl and the phase error at the PFD after the 2 ns phase step at tt, ss and ff, transistors
   (schematic with the extracted pump and cp_bias) against the model, from the loop bench in the run
   named in its title (tools/plot_lock.py on the run folders).

Random jitter is estimated by the noise budget from these transfers. It is not a result of this model
alone. The model bench at tt passes the model's transfers, vreg and the reset width to the budget. In
the CI run of commit 23bb81a it printed an estimate of 9.24 ps rms from 10 kHz to 25 MHz in band 2, led
by the replica amplifier (6.5 ps) and the ring devices (5.2 ps), against 7.0 ps in band 1 at commit
60f7ab2. Its jitter-power figure of merit of -214.7 dB takes the whole loop's 3.93 mW from the 1.8 V
supply, measured by the loop bench at tt (commit 46d8742), since the model bench runs no whole loop.
The budget's noise_budget.json is written into the run folder,
where tools/plot_phase_noise.py reads it.
