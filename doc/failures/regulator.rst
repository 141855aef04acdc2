Regulator design failures
=========================

Input pair in triode
--------------------

The first cascode bias put the drains of the error amplifier's input pair at 0.46 V, below their tail node by only 20 mV, so the pair worked in triode and vreg settled at 1.44 V. The cascode transistors carry a body-effect threshold of about 0.72 V at 0.45 V source, which the bias string did not mirror. The resistor in the cascode bias string was lengthened (85 to 140 um of 0.35 um high-resistance poly), which puts the drains at 0.65 to 0.68 V over corners.

Mirror load near triode at light load
-------------------------------------

With 4 um wide LVT loads the diode node sat 0.9 V below vdd while the pass gate sits only 0.3 to 0.4 V below vdd at light load. The output-side load then had almost no drain-source voltage, the first-stage gain collapsed and vreg rose by up to 60 mV at no load. The loads were widened to 96 um (L 1 um) so that their gate-source voltage is close to that of the pass device.

Resonance of the current buffer
-------------------------------

With 10 pF of compensation into a cascode carrying 20 uA, the current buffer's input pole (gm of the cascode over the compensation capacitance) fell on top of the inner Miller loop near 10 MHz. Supply rejection peaked at about 0 dB there and the vreg ripple for the 50 mV, 5 MHz square wave reached 39 mV pp at ss. The cascode current was raised to about 50 uA and the capacitor reduced to 8 pF.

Supply feedforward depends on the corner
----------------------------------------

A capacitor from vdd to the current-buffer node makes the pass gate move slightly more than vdd and cancels part of the current that the pass device's output conductance lets through. At 12 pF it brought the ss ripple to 16 mV but raised it to 44 mV at tt and 79 mV at ff, because the intrinsic gain of the pass device at 0.26 to 0.5 V drop differs by corner. It was set to 6 pF, the value with the lowest worst case of the three corners tried (0, 6, 12 and 15 pF), and the ripple target is still missed.

Slow current buffer at ss
-------------------------

With 10 um wide cascodes (gm/id about 12) the current buffer's input node, loaded by the 8 pF Miller and 6 pF feedforward capacitors, settled in about 20 ns. After each supply edge the pass gate then lagged the output by most of the half period, and the vreg ripple for the 50 mV, 5 MHz square wave was 15.1 mV pp at ss. Larger decoupling (800 pF) and larger Miller capacitors did not help, because the ripple is set by the inner loop and not by the output capacitance, and 800 pF cut the phase margin at 0.5 mA and ff to 45 degrees. The cascodes were widened to 80 um (gm/id about 20 at the same current), which brought the ss ripple to 7.9 mV pp without more current or capacitor area.

Power-good comparator at low supply
-----------------------------------

With standard PMOS mirror loads in the comparator and in the bias, the comparator stopped working below about 1.5 V of vdd and pgood fell while vreg was still 1.40 V. The threshold measurement by a supply dip could not reach the trip point. The comparator and bias mirrors were changed to LVT PMOS, after which pgood trips at vreg 1.27 V falling and 1.29 V rising with vdd near 1.3 V.

Output noise over its share of the jitter budget
------------------------------------------------

The first complete noise budget at tt gave the regulator's own devices 5.8 ps rms and the bandgap pin 5.2 ps, against 2 ps for both together (Noise budget, Results at tt). A .noise run of the regulator deck with a summary of every device at 100 kHz, 1 MHz and 3 MHz showed three causes:

- The extra current sources into the cascode nodes (xmx1, xmx2) carried 45 uA each at gm/id 14.4. Their noise current enters the signal path directly and is referred to the input by the gm of the pair, which was only about 150 uS, so at 1 MHz they gave 60 and 63 nV/√Hz on vreg, mostly flicker.
- vcas had only its wire load against about 150 kohm of bias string. At 3 MHz the noise of xmpc and xmpb (124 and 112 nV/√Hz on vreg) reached both cascode gates, and the unequal loading of x1 and x2 turned it into a differential signal.
- The bandgap pin reached vreg at the closed-loop gain, 1.17 at low frequency and 1.76 at 3 MHz.

The changes, in the order they were made:

- vcas got 7.5 pF, a third of it (MIM) to vdd and two thirds (MOS) to vss. The split keeps vcas at a third of the supply ripple at 1 MHz, as before, so the supply feedforward stays tuned.
- xm2 takes vbg through 100 kohm of high-resistance poly and a 15 pF MOS capacitor, a 100 kHz pole on the pin's noise. The resistor's own noise is filtered by the same pole.
- xmx1 and xmx2 are L 8 um devices at gm/id 4.7, biased from their own diode (xmxd, fed by xmpx from pbias). Their thermal noise current is about a third of what it was in power, and their gate area is six times larger.
- The input pair is 20 um wide at L 1 um, four times the old gate area, which quarters its flicker noise at about the same gm.
- The Miller capacitor went from 8 to 8.8 pF. The larger pair had cost 1.7 degrees of phase margin at no load and ff, and the margin is now above its old value at every corner and load (Regulator, Stability).

.. list-table::
   :header-rows: 1

   * - Figure (tt, schematic)
     - Before
     - After
   * - regulator devices, 10 kHz to 25 MHz
     - 5.76 ps rms
     - 1.68 ps rms
   * - bandgap pin (assumed 100 nV/√Hz, 10 kHz corner)
     - 5.16 ps rms
     - 0.53 ps rms
   * - random jitter estimate, all sources
     - 13.1 ps rms
     - 10.7 ps rms
   * - vreg noise at 100 kHz, 1 MHz, 3 MHz
     - 228, 136, 196 nV/√Hz
     - 94, 62, 45 nV/√Hz
   * - vbg to vreg gain at 1 MHz, 3 MHz
     - 1.32, 1.76
     - 0.19, 0.10

The jitter figures are estimates from stand-alone runs of ``python3 -m hatchring.noise`` (band 1, vctrl 0.544 V, vreg 1.409 V, the planned closed-form loop) at commit 1c69aa5 (before) and commit e966354 (after), with a header of the kit's tt includes in the form that signoff writes and a netlist of the leaf files and the PFD's kit cells. Only the regulator and bandgap rows changed. The densities come from the regulator deck of those runs, loaded with 1.27 mA. After the change the largest contributors at 1 MHz are the mirror loads (xml1, xml2, 22 nV/√Hz each), the current sources (21 nV/√Hz each) and the input pair (19 and 20 nV/√Hz).

The regulator bench and the loop's phase margin moved as below (before and after, schematic). The bench figures come from ``signoff sim signoff/hatchring.toml regulator --corner C`` at commits 1c69aa5 and e966354, the margins from the loop-gain run described in Regulator (Stability) on the same commits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - psrr_1mhz_db
     - −25.2, −28.1
     - −25.2, −30.4
     - −21.2, −27.4
   * - vreg_low_v
     - 1.4057, 1.4053
     - 1.4051, 1.4047
     - 1.4063, 1.4059
   * - dropout_mv
     - 344.3, 344.7
     - 254.9, 255.3
     - 433.7, 434.1
   * - pgood_rise_v
     - 1.2905, 1.2903
     - 1.2905, 1.2905
     - 1.2904, 1.2900
   * - pgood_fall_v
     - 1.2697, 1.2690
     - 1.2700, 1.2690
     - 1.2695, 1.2688
   * - phase margin, no load
     - 48.7°, 50.7°
     - 59.0°, 60.1°
     - 42.8°, 45.0°
   * - phase margin, 1.5 mA
     - 77.8°, 79.3°
     - 81.5°, 82.9°
     - 73.1°, 74.6°
   * - phase margin, 6 mA
     - 86.1°, 86.7°
     - 87.7°, 88.4°
     - 84.0°, 84.4°

A load step from none to 1.5 mA in 10 ns and back (ngspice transient of the regulator alone, same commits) dips vreg to 1.290 and 1.298 V at ss and to 1.309 and 1.315 V at ff, and the release peaks at 1.531 and 1.523 V at ss and 1.505 and 1.498 V at ff, before and after.

vreg_low_v is 0.4 mV lower at every corner because the amplifier's systematic offset is smaller, and dropout_mv follows it. pgood_fall_v is 0.7 to 1.0 mV lower, which is the resolution of the bench's 10 ns step. The same supply dip at tt with a 1 ns step gives 1.2693 V at both commits.

The supply bench at ss (``signoff sim signoff/hatchring.toml supply --corner ss``, schematic, commit e966354) gives jitter_pp_ps 2.57 ps against the specification's 5 ps, vreg ripple 7.4 mV pp and out_jitter_pp_ps 40.1 ps.

vcas capacitor against one rail only
------------------------------------

A 3 pF MOS capacitor from vcas to vss alone cut the noise as intended, but in regulator bench runs of that intermediate schematic it raised psrr_1mhz_db from −25.2 to −13.7 dB at tt (−12.1 at ss, −16.0 at ff). In an .ac run of the regulator bench's circuit, vcas had followed the supply by a factor of 0.33 at 1 MHz, and the 6 pF feedforward capacitor had been chosen with that in place. A capacitor to vdd alone made it −10.4 dB at tt. The capacitor is therefore split in the ratio that gives the old factor (0.34 now).

Bandgap filter bypass and the operating point
---------------------------------------------

A first bandgap filter had 1 Mohm and 20 pF with a PMOS switch across the resistor, closed while pgood was low, so that vreg could start without waiting for the filter. The switch closes a loop from vreg through the comparator back to the reference, and the operating point of the noise deck then converged only after gmin stepping. The noise budget runner treats the "Dynamic gmin stepping failed" warning as a failed simulation. The switch was dropped and the filter sized so that start-up needs no bypass (100 kohm, 15 pF, 1.5 us).

The vcas capacitors also slow the start, because xmpc charges them with 6 uA. With 15 pF on vcas (commit c78a85f with the gout hold described below), pgood rose 1.3 to 2.0 us after en over the corners, with vbg settled before en. At 7.5 pF it rises within 1.4 us (Regulator, Start-up), at a cost of 0.04 ps on the regulator row.

pgood pulse at enable
---------------------

While en is low the comparator has no tail current, and its PMOS mirror pulls gout high. When en rose, the NAND passed the high gbuf at once, and pgood was high for about 30 ns (start-up run of commit 1c69aa5 at ff) until the comparator's bias came up and pulled gout low. That is longer than a reference period, so the sequencer could take pgood before vreg had risen. An NMOS device now holds gout low while en is low, driven from en through a minimum inverter. In the start-up runs of Regulator (Start-up) pgood stays below 8 uV after en at every corner until vreg passes 1.29 V.

Open
----

The ripple on vreg (7.4 mV pp at ss after the noise work, up to 23 mV pp at ff before it, against 5 mV) is set mainly by the output conductance of the pass device at 0.26 to 0.5 V drop, whose intrinsic gain differs by corner, so the fixed supply feedforward cancels it at one corner only. A longer pass device is the remaining option. No-load regulation (+2.8% at ss) and no-load phase margin (45.0 degrees at ff), both from the loop-gain run of Regulator (Stability), also miss their targets, and a larger internal bleed current is the simplest candidate fix.
