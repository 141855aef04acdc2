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
   A replica branch puts 7 source units in series with 7 sink units, through switches scaled from the
   main ones. An amplifier moves the source gate (pgate) until the middle node of that branch equals
   vctrl. The replica source then carries the replica sink's current at the drain voltage of the main
   devices, so the source matches the sink at the present vctrl and not at a fixed bias point. A 0.8 pF
   MOS capacitor on the middle node sets the loop's dominant pole.

Band segments
   Every sink and source device is built from one unit finger (0.42 um for nfet_01v8, 0.5 um for
   pfet_01v8_lvt, both at L 1 um), and the weights are finger counts. The base has 19 units, and
   segments of 4 and 8 units are switched in their drains. A segment is on while its band bit is low,
   so the current falls as the band code rises, which holds Icp times Kvco near constant across the
   bands at the lock point.

.. list-table::
   :header-rows: 1

   * - Band code
     - Units
     - Design ratio to band 1
   * - 0
     - 31
     - 1.148
   * - 1
     - 27
     - 1
   * - 2
     - 23
     - 0.852
   * - 3
     - 19
     - 0.704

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

Results
-------

All figures come from the schematic of the charge pump and cp_bias.
The mismatch row comes from `signoff sim signoff/pump.toml pump --corner tt,ss,ff` (16 samples a
corner) and the nominal figures from the same command with `--samples 0`, both at commit ea314c8.
CI runs the samples at tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_pct, worst of 16 samples
     - 9.98% (sample 8)
     - 9.35% (sample 8)
     - 10.53% (sample 8), missed
   * - mismatch_pct, no mismatch
     - 1.56%
     - 1.71%
     - 1.22%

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
     - 38.31, 37.78 uA
     - 1.147
     - 33.48, 32.97 uA
     - 1.144
     - 44.82, 44.33 uA
     - 1.150
   * - 1
     - 33.39, 32.97 uA
     - 1
     - 29.28, 28.83 uA
     - 1
     - 38.94, 38.61 uA
     - 1
   * - 2
     - 28.51, 28.27 uA
     - 0.856
     - 24.97, 24.70 uA
     - 0.855
     - 33.29, 33.13 uA
     - 0.856
   * - 3
     - 23.58, 23.45 uA
     - 0.709
     - 20.75, 20.56 uA
     - 0.711
     - 27.40, 27.40 uA
     - 0.707

The ratios follow the finger counts within 1% at every corner. Whether they hold Icp times Kvco within
10% across the bands depends on each band's Kvco at its own lock point, which the vco bench gives.
A sample takes about 3.5 s of CPU (eight DC sweeps of seven points).
