Regulator rejection at 5 MHz
============================

With the specification's 50 mV, 5 MHz square wave on vdd, vreg carried 6.99 mV pp at ss and 10.5 mV pp at ff in the supply bench, against a goal of about 1 mV pp. The ring turns the ss figure into about 45 ps pp of time error at clk_out in the locked loop.

Open-loop paths at 5 MHz
------------------------

The regulator's loop crosses unity near 1.5 MHz at ss and has −9.6 dB of loop gain at 5 MHz with the ring's 1.6 mA, so the ripple at 5 MHz and above is set by the open-loop paths from vdd to vreg. An .ac run of the regulator alone shows three of them:

- The pass device works near weak inversion with 0.3 to 0.48 V of drop and has 1.6 mS of output conductance at every corner (gm/gds 15 to 18). Its current flows into the decoupling capacitor.
- xcff feeds the supply into x2, and the current buffer passes it to the pass gate, which then moves slightly more than vdd. The gain of this path and the conductance that it must cancel differ by corner, and the buffer's own pole near 10 MHz takes it away above that.
- The pass drain's junction to the n-well at vdd and xcc, whose x2 end follows a third of vdd, couple vdd into vreg directly. With 400 pF on vreg this leaves 2% of vdd on vreg from 30 MHz to 300 MHz, so each 1 ns edge of the square wave steps vreg by about 1 mV.

Attempts
--------

Every attempt was run first on the regulator alone at tt, ss and ff, loaded with 875 ohm (the 1.62 mA that the ring, replica bias and cp_bias draw at ss), with the supply bench's square wave and vreg's peak-to-peak from 80 ns to 870 ns. The margins come from the loop-gain run of Regulator (Stability). The table gives the ripple and the phase margin at no load and ff, the worst of the margins.

.. list-table::
   :header-rows: 1

   * - Change
     - Ripple tt, ss, ff (mV pp)
     - Margin, no load, ff
   * - none (xcff 6 pF, 400 pF on vreg)
     - 8.40, 6.32, 10.5
     - 45.0°
   * - xcff 4 pF
     - 5.51, 7.73, 4.39
     - not run
   * - xcff 5 pF
     - 4.76, 5.41, 4.68
     - not run
   * - xcff 7, 8 and 10 pF
     - 14.4 to 32.7 at every corner
     - not run
   * - 800 pF on vreg, xcff 5 pF
     - 3.74, 3.39, 4.37
     - 41.4°
   * - pass device at L 1 um, W 16000 um, xcff 5 pF
     - 3.30, 4.26, 3.96
     - 22.5°
   * - bleed gate on vdd through 4 pF, xcff 4 pF
     - 2.81, 3.51, 3.54
     - not run
   * - both of the above, 800 pF, xcff 4 pF
     - 1.89, 2.68, 3.31
     - 41.5°
   * - both, 800 pF, xcff 3.3 pF
     - 3.35, 6.01, 1.72
     - 41.6°
   * - both, 800 pF, xcc 10.6 pF, xcff 4 pF
     - 3.00, 5.78, 1.76
     - 45.4°
   * - as above, xcff 4.5 pF
     - 1.63, 3.73, 2.72
     - 45.4°
   * - as above, xcff 4.8 pF (adopted)
     - 2.11, 2.48, 3.49
     - 45.3°

Retuning xcff alone gains 2 to 3 dB at best, because ss and ff want different values. The longer pass device halves the output conductance but moves vreg 4.5 mV at DC and leaves 22.5 degrees of margin at no load, so it was dropped. 800 pF halves the direct path and costs 3.6 degrees of margin at no load and ff, which a larger xcc (10.6 pF instead of 8.8 pF) gives back.

Adopted fix
-----------

The bleed transistor (xmbleed, about 120 uA, gm about 1.7 mS) is turned into a supply canceller. Its gate is fed from nbias through 400 kohm of high-resistance poly and coupled to vdd through a 4 pF MIM capacitor, a high pass near 100 kHz that puts 0.9 of the ripple on the gate. When vdd rises the bleed draws about as much more current as the pass device's output conductance lets through, and its DC bias and current are unchanged. The decoupling is doubled to about 800 pF of MOS capacitor, xcc goes from 8.8 to 10.6 pF and xcff from 6 to 4.8 pF.

The figures below are schematic runs of ``signoff sim signoff/hatchring.toml BENCH --corner C`` before and after the change. psrr_5mhz_db is a new line of the regulator bench. Its before figures, and the supply bench's before figures at tt, come from the deck that signoff wrote for the new schematic with the old regulator netlist in its place.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - supply vreg_ripple_mv
     - 8.84, 2.56
     - 6.99, 2.39
     - 10.55, 4.78
   * - supply jitter_pp_ps
     - 2.78, 0.92
     - 3.12, 1.00
     - 1.90, 0.95
   * - supply out_jitter_pp_ps
     - 31.70, 30.25
     - 36.97, 33.17
     - 25.31, 24.95
   * - regulator psrr_1mhz_db
     - −28.1, −49.8
     - −30.2, −28.1
     - −27.5, −37.0
   * - regulator psrr_5mhz_db
     - −19.9, −31.3
     - −22.7, −24.3
     - −18.1, −29.0
   * - regulator vreg_low_v
     - 1.4053, 1.4053
     - 1.4047, 1.4047
     - 1.4059, 1.4059
   * - regulator dropout_mv
     - 344.7, 344.7
     - 255.34, 255.34
     - 434.12, 434.12
   * - regulator pgood_rise_v
     - 1.2902, 1.2904
     - 1.2904, 1.2906
     - 1.2900, 1.2903
   * - regulator pgood_fall_v
     - 1.2690, 1.2684
     - 1.2697, 1.2692
     - 1.2687, 1.2680
   * - startup start_max_ns
     - 31.42, 31.21
     - 36.01, 36.01
     - 24.34, 24.29

vreg at DC with the ring's load is unchanged to 10 uV (1.41285, 1.41375 and 1.41242 V at tt, ss and ff). The pgood thresholds move by less than the 10 ns step of the bench's supply dip. The supply current is unchanged.

The margins of the loop with the change are below (no load, 0.5, 1.5 and 6 mA).

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - none (bleed only)
     - 51.0° at 0.82 MHz
     - 61.6° at 0.57 MHz
     - 45.3° at 1.05 MHz
   * - 0.5 mA
     - 62.1° at 1.48 MHz
     - 68.4° at 1.12 MHz
     - 55.6° at 1.90 MHz
   * - 1.5 mA
     - 74.5° at 1.71 MHz
     - 79.0° at 1.25 MHz
     - 68.9° at 2.29 MHz
   * - 6 mA
     - 84.2° at 1.79 MHz
     - 86.5° at 1.28 MHz
     - 81.0° at 2.47 MHz

With vbg settled and 1.5 mA of load, pgood now rises 1.52, 1.83 and 1.20 us after en at tt, ss and ff (1.16, 1.41 and 0.93 us before) with twice the decoupling to charge, and the start-up overshoot of vreg falls from 1.480 to 1.447 V at ss. With vbg ramped over the microsecond before en, pgood rises after 2.95 us at ss, as before. The area estimate of tools/area_estimate.py grows from 86600 to 150900 um2, almost all of it the added MOS capacitor.

Open
----

The ripple fell by 10.8 dB at tt, 9.3 dB at ss and 6.9 dB at ff, short of the 15 dB that the 1 mV goal needs. psrr_1mhz_db is 2.1 dB worse at ss, and psrr_5mhz_db gains only 1.6 dB there. The regulator bench loads vreg with 3.5 mA, while the cancellation was tuned with the ring's 1.6 mA. The remainder is the direct path (about 0.5 mV per edge with 800 pF) and the corner spread of the feedforward. A faster current buffer or a loop that crosses unity well above 5 MHz would be needed for the rest.
