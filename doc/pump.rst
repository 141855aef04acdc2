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
     - 0.35 to 0.65 V
     - output to the loop filter

Design
------

Current steering
   The sink and the source run all the time. Each is steered either onto vctrl or onto vrep, which a
   PMOS-input follower holds at the vctrl level, so the mirror outputs never leave that level and no
   charge is shared when a switch closes. Both directions steer through NMOS switches of the same size,
   so they turn on at the same gate level. A half-size dummy on vctrl, driven by the complement,
   takes up the channel charge of each switch.

Replica matching loop
   A replica branch puts 7 source units in series with 7 sink units, through two switches. An
   amplifier moves the source gate (pgate) until the middle node of that branch (match) equals vctrl.
   The replica source then carries the replica sink's current at the drain voltage of the main
   devices, so the source matches the sink at the present vctrl and not at a fixed bias point. The
   amplifier's left branch is mirrored at twice its current into a pgate diode of 8 units, which keeps
   the pole on pgate above the loop's crossover against the gate load of 37 source units (base, segments
   and replica). A 1.2 pF MOS
   capacitor on match sets the dominant pole.

   The replica switches are twice the width that the replica current alone would give (0.84 um
   against 0.42 um). At 0.42 um the source switch runs out of gate drive at vctrl 0.65 V at ss in
   some mismatch samples, and match then stays up to 50 mV below vctrl. With the wider switches the
   replica source sees a drain voltage about 100 mV lower than the main source at that point, and the
   nominal mismatch over the window stays under 0.9% at ss.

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
it from 0.35 to 0.65 V in 50 mV steps, once with up held on and dn off and once with dn held on and up
off, in every band. The logic lines are driven through kit buffers (sky130_fd_sc_hd__buf_2) on vdd.
vreg comes from a 1.409 V source, the regulator's level in the typical closed-loop run, because the
configuration holds the pump and its bias alone and a DC sweep needs only the rail's level.

The bench prints mismatch_pct, the largest |Iup - Idn| over their mean in any band and at any point of
the window, which the specification's pump_mismatch row holds to 10% over 16 mismatch samples. It also
prints Iup and Idn at vctrl 0.5 V in each band (iup_bandN_ua, idn_bandN_ua), the ratio of each band's
mean current to band 1's (ratio_bandN), and the worst mismatch in each band (mismatch_bandN_pct).

signoff runs the samples of the locked pump_mismatch row at tt only. The project's own row,
pump_mismatch_corners in signoff/pump.toml, holds the same figure to the same limit with 16 samples at
each of tt, ss and ff.

Results
-------

All figures come from the schematic of the charge pump and cp_bias at commit 0e5fc30. The mismatch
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
