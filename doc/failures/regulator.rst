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

Open
----

The ripple on vreg (8 to 23 mV pp against 5 mV, worst at ff) is set mainly by the output conductance of the pass device at 0.26 to 0.5 V drop, whose intrinsic gain differs by corner, so the fixed supply feedforward cancels it at one corner only. A longer pass device is the remaining option. No-load regulation (up to +3.1% at ss) and no-load phase margin (42.8 degrees at ff) also miss their targets, and a larger internal bleed current is the simplest candidate fix.
