Charge pump
===========

The charge pump (spice/charge_pump.spice) runs from vreg and takes its bias from cp_bias, which forces
a 5/14 tap of vreg across a poly resistor of the loop filter's type, so Icp times R holds over the
resistor corners. UP discharges vctrl and DN charges it, because the ring speeds up as vctrl falls.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - vreg, vss
     - 1.40 V
     - supply
   * - up, upb, dn, dnb
     - 1.8 V logic
     - steering, from the PFD
   * - en
     - 1.8 V logic
     - pump enable, re-driven on vreg
   * - band0, band1
     - 1.8 V logic
     - band code, re-driven on vreg
   * - nbias, pbias
     - from cp_bias
     - 10 uA references
   * - vctrl
     - 0.30 to 0.85 V (the control window of 0.30 to 0.80 V and 50 mV above it; 0.35 to 0.65 V at first)
     - output to the loop filter

Design
------

Current steering
   The sink and the source run all the time. Each is steered either onto vctrl or onto vrep, which a
   PMOS-input follower holds at the vctrl level, so the mirror outputs never leave that level and no
   charge is shared when a switch closes. Both directions steer through NMOS switches of the same size,
   so they turn on at the same gate level. A half-size dummy on vctrl, driven by the complement,
   takes up the channel charge of each switch. The switches are nfet_01v8_lvt, 3.2 um by 0.15 um,
   because the source-side switch sits at vctrl with its body at vss: at vctrl 0.85 V at ss (gate at
   1.71 V) an nfet_01v8 there has a threshold of 0.86 V, the lvt device 0.70 V (see Matching over the
   wider window).

Replica matching loop
   A replica branch puts 7 source units in series with 7 sink units, through two switches. An
   amplifier moves the source gate (pgate) until the middle node of that branch (match) equals vctrl.
   The replica source then carries the replica sink's current at the drain voltage of the main
   devices, so the source matches the sink at the present vctrl and not at a fixed bias point. The
   amplifier's left branch is mirrored at twice its current into a pgate diode of 8 units, which keeps
   the pole on pgate above the loop's crossover against the gate load of 37 source units (base, segments
   and replica). A 1.75 pF MOS
   capacitor on match sets the dominant pole.

   The left branch carries what the pgate diode needs, whatever the tail gives, so tail current that
   a rising vctrl takes away comes off the right branch and appears as input offset. The input pair
   is 8 um by 0.5 um (lvt), which leaves its tail more headroom at the top of the window, and the
   tail is 5 um by 1 um from pbias (10.9 uA), so that the pair is near balance towards the top of the
   window: match sits 64 mV below vctrl at 0.85 V at ss against 124 mV with the first amplifier.

   The replica switches are 0.84 um wide, nfet_01v8_lvt like the steering switches, and carry about
   the same current per width (8.7 uA against 33 uA in 3.2 um). At 0.42 um (nfet_01v8) the source
   switch ran out of gate drive at vctrl 0.65 V at ss in some mismatch samples, and match then stayed
   up to 50 mV below vctrl (pump failure notes).

Band segments
   Every sink and source device is built from one unit finger (0.84 um by 2 um for nfet_01v8, 1 um by
   2 um for pfet_01v8_lvt), and the weights are finger counts. The base has 23 units, and segments of
   2 and 5 units are switched in their drains. A segment is on while its band bit is low, so the
   current falls as the band code rises. The weights were chosen from the model bench's crossover of
   each band at 600 MHz, so that Icp times Kvco lies within 4% across the bands at the lock point.

.. list-table::
   :header-rows: 1

   * - Band code
     - Units
     - Design ratio to band 1
   * - 0
     - 30
     - 1.071
   * - 1
     - 28
     - 1
   * - 2
     - 25
     - 0.893
   * - 3
     - 23
     - 0.821

Unit size
   The kit draws one threshold offset for each instance, with a spread of 3.4 mV um for nfet_01v8 and
   10.9 mV um for pfet_01v8_lvt over the square root of W times L. The source devices at gm/id 6.1
   therefore set most of the random mismatch, and the 7-unit replicas and the 2-unit segment are the
   smallest instances that carry it. Each unit has 2 um2 (pfet) or 1.7 um2 (nfet) of gate, four times
   the area of a unit at L 1 um with the same W/L. Every spread is therefore half of what such units
   give, while the current per unit and the overdrive stay the same.

Testbench
---------

The pump bench (benches/pump.sp, configuration signoff/pump.toml) holds vctrl with a source and sweeps
it in 50 mV steps from 0.30 to 0.85 V, the control window of 0.30 to 0.80 V and 50 mV above it,
once with up held on and dn off and once with dn held on and up off, in every band. The two ends
(window_low and window_high) are set once at the top of the deck's control block. mismatch_pct reads
the points from 0.35 to 0.65 V of the same sweeps. The logic lines are driven through kit buffers
(sky130_fd_sc_hd__buf_2) on vdd.
vreg comes from a 1.409 V source, the regulator's level in the typical closed-loop run, because the
configuration holds the pump and its bias alone and a DC sweep needs only the rail's level.

The bench prints mismatch_pct, the largest |Iup - Idn| over their mean in any band and at any point of
the window, which the specification's pump_mismatch row holds to 10% over 16 mismatch samples. It also
prints Iup and Idn at vctrl 0.5 V in each band (iup_bandN_ua, idn_bandN_ua), the ratio of each band's
mean current to band 1's (ratio_bandN), and the worst mismatch in each band (mismatch_bandN_pct).

It prints mismatch_window_pct, the same largest spread over the window as built, and
mismatch_window_bandN_pct for each band; the locked row pump_mismatch_window holds mismatch_window_pct
to 10% with 16 samples at each of tt, ss and ff. Each run's log also holds the spread at every point
of the window in each band (lines "window band N spread_pct ..."), which are no figures. A sweep cut
short prints no figure, so the row fails instead of judging part of the window.

signoff runs the samples of the locked pump_mismatch row at tt only. The project's own row,
pump_mismatch_corners in signoff/pump.toml, holds the same figure to the same limit with 16 samples at
each of tt, ss and ff.

Matching over the wider window
------------------------------

vcal tracks the loads' threshold, so the control window widens from 0.35 to 0.65 V to 0.30 to
0.80 V; the pump is swept to 0.85 V, and the locked row pump_mismatch_window holds the spread to 10% over it (16 samples at
tt, ss and ff). All figures below are from the extracted charge pump and cp_bias (Magic, capacitance
only). Before: pump at commit c5f3a23, `signoff sim -j 1 signoff/pump.toml pump --corner C --samples
16`. After: pump at commit 79a549b, `signoff run -j 3 signoff/pump.toml` (SIGNOFF PASS: drc, lvs, pex,
the three pump rows and the pump_contact_open fault).

.. list-table:: Worst of 16 mismatch samples
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_window_pct, 0.30 to 0.85 V, before
     - 62.48% (holds 0.30 to 0.75 V)
     - 148.57% (holds 0.30 to 0.70 V)
     - 6.56%
   * - mismatch_window_pct, after
     - 5.53% (sample 4)
     - 5.44% (sample 4)
     - 5.61% (sample 4)
   * - mismatch_pct, 0.35 to 0.65 V, before
     - 5.11%
     - 5.04%
     - 5.07%
   * - mismatch_pct, after
     - 5.41%
     - 5.27%
     - 5.51%

Before the change the spread broke at the high end, through source compliance: the source-side
steering switch (nfet_01v8 at vctrl, body at vss, gate at vdd) ran out of gate drive and put the
main source into triode, while the replica source stayed in saturation (pump failure notes). The
worst sample at each point of the window, before, in band 0 (%):

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - 0.30
     - 0.50
     - 0.65
     - 0.70
     - 0.75
     - 0.80
     - 0.85
   * - tt
     - 3.82
     - 4.00
     - 4.23
     - 4.39
     - 4.70
     - 15.13
     - 62.48
   * - ss
     - 3.69
     - 3.84
     - 4.13
     - 7.23
     - 48.02
     - 101.44
     - 148.57
   * - ff
     - 3.90
     - 4.08
     - 4.30
     - 4.44
     - 4.66
     - 5.03
     - 5.67

After, the largest spread over the samples at each point, in every band (%):

.. list-table::
   :header-rows: 1

   * - Corner, band
     - 0.30
     - 0.40
     - 0.50
     - 0.60
     - 0.70
     - 0.75
     - 0.80
     - 0.85
   * - tt, 0 / 1 / 2 / 3
     - 4.52 / 5.01 / 4.90 / 5.53
     - 4.39 / 4.86 / 4.72 / 5.33
     - 4.35 / 4.81 / 4.62 / 5.21
     - 4.32 / 4.75 / 4.49 / 5.04
     - 4.19 / 4.60 / 4.26 / 4.76
     - 4.04 / 4.43 / 4.06 / 4.54
     - 3.77 / 4.14 / 3.77 / 4.22
     - 3.48 / 3.67 / 3.32 / 3.76
   * - ss, 0 / 1 / 2 / 3
     - 4.50 / 4.96 / 4.84 / 5.44
     - 4.27 / 4.73 / 4.59 / 5.18
     - 4.22 / 4.66 / 4.48 / 5.05
     - 4.18 / 4.60 / 4.36 / 4.89
     - 4.05 / 4.45 / 4.15 / 4.63
     - 3.89 / 4.28 / 3.96 / 4.43
     - 3.54 / 3.93 / 3.65 / 4.11
     - 3.52 / 3.72 / 3.10 / 3.57
   * - ff, 0 / 1 / 2 / 3
     - 4.59 / 5.09 / 4.96 / 5.61
     - 4.49 / 4.98 / 4.82 / 5.45
     - 4.46 / 4.93 / 4.73 / 5.33
     - 4.42 / 4.87 / 4.59 / 5.16
     - 4.29 / 4.71 / 4.35 / 4.87
     - 4.13 / 4.53 / 4.15 / 4.63
     - 3.87 / 4.25 / 3.85 / 4.31
     - 3.51 / 3.81 / 3.42 / 3.85

The row now holds over the whole window, 0.30 to 0.85 V, at all three corners, with the worst sample
at the low end. In the worst sample at ss (sample 4, band 3) the spread stays under 10% from 0.20 to
0.90 V and is 59% at 0.95 V, where the source side runs out of compliance again (operating points of
the pump bench's circuit on that sample's extracted netlist, in a deck that is not part of the
project).

Band currents at vctrl 0.5 V without mismatch, Iup and Idn in uA (before: the bench at commit c5f3a23
on the extracted pump of that commit, after: `signoff sim -j 3 signoff/pump.toml pump --corner
tt,ss,ff --samples 0` at commit 79a549b):

.. list-table::
   :header-rows: 1

   * - Band
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - 0
     - 37.18, 37.05
     - 37.24, 37.27
     - 32.42, 32.32
     - 32.49, 32.53
     - 43.62, 43.47
     - 43.68, 43.70
   * - 1
     - 34.71, 34.60
     - 34.76, 34.80
     - 30.26, 30.18
     - 30.33, 30.38
     - 40.72, 40.58
     - 40.77, 40.80
   * - 2
     - 31.01, 30.95
     - 31.06, 31.12
     - 27.04, 27.00
     - 27.10, 27.17
     - 36.38, 36.29
     - 36.42, 36.49
   * - 3
     - 28.54, 28.49
     - 28.58, 28.65
     - 24.89, 24.86
     - 24.94, 25.01
     - 33.48, 33.41
     - 33.52, 33.58

Icp (the mean of Iup and Idn) rose by 0.3 to 0.5% in every band, and the ratios to band 1 are 1.0712,
0.8939 and 0.8227 at tt against 1.0711, 0.8940 and 0.8228 before. The pump now measures 3056.6 um2
with 589.9 fF of wiring capacitance, against 2718.5 um2 and 542.7 fF: the larger capacitor on match
raised the height of the analog PMOS row, and the lvt switches sit in a ring of their own.

The matching loop, in transient runs of the pump bench's circuit at tt (band 2, up and dn on for
500 ps every 20 ns, vctrl stepped by 10 mV at 0.5 V, schematic, deck not part of the project), settles
to 0.2 mV in 63 ns with 0.5% overshoot, against 60 ns and 0.7% before, and the net charge into vctrl
is 0.36 fC a cycle against 0.48 fC. At ss with vctrl at 0.85 V it settles in 53 ns and puts 0.84 fC a
cycle into vctrl. Neither the loop bench nor the cycles bench has been run with this pump.

Results
-------

These figures are for the pump before the wider window (nfet_01v8 switches of 1.6 um, a 4 um input
pair). All figures come from the schematic of the charge pump and cp_bias at commit 0e5fc30. The mismatch
rows come from `signoff sim -j 1 signoff/pump.toml pump --corner C`, which runs the 16 samples at
each of tt, ss and ff. The nominal figures come from `signoff sim -j 2 signoff/pump.toml pump --corner
tt,ss,ff --samples 0`.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_pct, worst of 16 samples
     - 4.62% (sample 8)
     - 4.36% (sample 8)
     - 4.87% (sample 8)
   * - mismatch_pct, no mismatch
     - 0.58%
     - 0.79%
     - 0.46%

Band currents at vctrl 0.5 V, with no mismatch:

.. list-table::
   :header-rows: 1

   * - Band
     - tt Iup, Idn
     - tt ratio
     - ss Iup, Idn
     - ss ratio
     - ff Iup, Idn
     - ff ratio
   * - 0
     - 37.18, 37.06 uA
     - 1.071
     - 32.49, 32.37 uA
     - 1.070
     - 43.52, 43.42 uA
     - 1.073
   * - 1
     - 34.71, 34.60 uA
     - 1
     - 30.38, 30.25 uA
     - 1
     - 40.56, 40.50 uA
     - 1
   * - 2
     - 31.01, 30.95 uA
     - 0.894
     - 27.13, 27.05 uA
     - 0.894
     - 36.25, 36.23 uA
     - 0.894
   * - 3
     - 28.54, 28.49 uA
     - 0.823
     - 25.02, 24.93 uA
     - 0.824
     - 33.29, 33.31 uA
     - 0.822

The ratios follow the finger counts within 0.2% at every corner. With them the model bench gives a
crossover at 600 MHz of 1.99, 1.95, 1.94 and 1.92 MHz in bands 0 to 3 at tt, 1.65 to 1.55 MHz at ss
and 2.39 to 2.36 MHz at ff (`signoff sim signoff/hatchring.toml model --corner C` at the same commit,
model), against 2.04 to 1.64 MHz at tt with the weights 31, 27, 23 and 19 before.
A sample takes about 4.4 s of CPU (eight DC sweeps of seven points).

Note that the samples also move the absolute current. Iup in band 0 spans 33.0 to 40.6 uA over the 16
samples at tt, with a standard deviation of 2.4 uA (the tt run above). It follows the current into ngate, which cp_bias, the
nbias copy and the pturn and nfeed devices set, and it does not enter mismatch_pct.

Headroom
   The margins below are drain-source voltage less the saturation voltage of the base devices, at the
   edges of the window, in band 1 with no mismatch. They come from DC operating points of the pump
   bench's circuit with up or dn held on, in a deck that is not part of the project.

   .. list-table::
      :header-rows: 1

      * - Device, vctrl
        - ss
        - ff
      * - sink (xmn_base), 0.35 V
        - 142 mV
        - 187 mV
      * - source (xmp_base), 0.65 V
        - 360 mV
        - 435 mV
      * - replica source (xmp_rep), 0.65 V
        - 464 mV
        - 501 mV

Matching loop and switch transients
   These figures come from transient runs of the pump bench's circuit in band 2, in a deck that is
   not part of the project. Up and dn are both on for 500 ps every 20 ns for 200 ns, as in lock, with
   vctrl held at 0.5 V by a source. vctrl then steps by 10 mV in 2 ns, and the settling time is the
   time until match less vctrl stays within 0.2 mV of its final value.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - settling after a 10 mV step
        - 57 ns
        - 67 ns
        - 48 ns
      * - overshoot of match
        - 0.8%
        - 0.7%
        - 0.9%
      * - pgate ripple from the pulses, pp
        - 0.058 mV
        - 0.088 mV
        - 0.054 mV
      * - ngate ripple from the pulses, pp
        - 0.49 mV
        - 0.58 mV
        - 0.54 mV
      * - net charge into vctrl per cycle
        - 0.49 fC
        - 0.51 fC
        - 0.41 fC

   A 50 mV step settles to within 1 mV in 58 ns at tt and 67 ns at ss. The net charge per cycle moves
   the lock point by about 17 ps at the PFD in band 2. It was 0.19 fC at tt with units at L 1 um,
   which points to the switch transients on nsum and psum, whose junction and overlap capacitances
   grew with the units.

The cycles bench (`signoff sim signoff/hatchring.toml cycles --corner tt`, schematic, commit 61a04fc)
gives count_error 0 and correct_sign 1 with this pump, and vctrl_step_mv 4.14.
