Calibration: design failures
============================

Fixed tap against the loads' threshold
--------------------------------------

With vcal at a fixed 5/13 of vreg (0.544 V), the four bands at the tap ran at 215 to 384 MHz at
ss_cold and at 741 to 1023 MHz at ff_hot_low (calibration bench at both crossings, commit 0aea4aa),
so the band search set cal_fail at both. At a fixed vctrl the loads' current follows
(vreg - vctrl - |VTp|)^2, and |VTp| of the LVT PMOS moves by about 0.12 V either way between those
crossings, which gave band 0 a spread of 3.4 at the tap.

vcal now comes from a diode-connected load replica carrying 40 uA from cp_bias, followed by a
unity-gain buffer (cal_tap), so a calibrated ring carries a load current density set by the
reference whatever |VTp| is.

Spread left by the tracking tap
-------------------------------

A band within 14% of every target from 500 to 700 MHz at every corner needs the span of the bands
at the tap, f3/f0, to reach 1.056 times the spread of the tap's frequency over the corners (band 3
at the slowest corner at least 602 MHz, band 0 at the fastest at most 570 MHz). The table gives the
three replica sizes tried, each from the calibration bench at all five corners (schematic, extracted
pump and cp_bias, commit 2fb5c2b with the replica width changed). The figure is target_error_pct.

.. list-table::
   :header-rows: 1

   * - Replica (40 uA)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - band 0 spread
   * - w 3.5 um (one load unit)
     - 6.1%
     - 19.9%
     - 10.8%
     - 26.2%
     - 9.9%
     - 1.83
   * - w 3.0 um
     - 10.1%
     - 13.1%
     - 9.7%
     - 19.0%
     - 19.1%
     - 1.77
   * - w 2.9 um (kept)
     - 8.2%
     - 11.6%
     - 10.7%
     - 17.4%
     - 21.2%
     - 1.76

The replica's width only moves every band together. Band 0 at the tap spreads by 1.76 over the five
corners (344 MHz at ss_cold, 606 MHz at ff_hot_low), while the bands span 1.58 to 1.68 at each
corner, against the 1.86 that 14% would need. Two terms make up the spread. The reference current
is 0.5 V over the high-resistance poly Rb, whose sheet resistance moves by +13.8% and -14.8% at the
kit's resistor corners, so the tap's current differs by 1.36 between resistors high and low (nbias
8.3 uA at ss and ss_cold against 11.3 uA at ff and ff_hot_low). At one process and resistor corner
the hot ring is faster at the tap by 10 to 15% (ff_hot_low against ff, ss against ss_cold), because
the swing vreg - vcal follows |VTp|.

Two wider changes were tried in a development deck with the unit widths of the loads, tails and
segments scaled as parameters (not kept). With every unit at 0.6 of its width and the replica at
60 uA, the target error was 33.1% at ss_cold and 18.2% at ff_hot_low; at 80 uA it was 25.7% and
27.5%. Narrower units were meant to reduce the loads' share of the output capacitance, but the band span at
tt stayed at 1.51 to 1.57 against 1.58 at full width, because the tails and switches scale with
them. A 2-bit binary-weighted code with its first step under 1.326
(the step at which the error between two bands reaches 14%) spans at most 1.98 with no self-loading
at all, so the crossings need either a reference current that does not follow the resistor corner or
a band code with more steps. The first of these is what the next section builds.

Tap current from a resistor of its own
--------------------------------------

The tap now takes its 37 uA from 0.2 V (one seventh of vreg) over an n+ diffusion resistor inside
cal_tap, instead of four copies of nbias. n+ diffusion moves by 7% either way at the kit's resistor
corners against 14% for the high-resistance poly, and its temperature coefficient of +1.4e-3 per
kelvin lowers the current at 85 C, where the ring at a given current density is fastest. The figures
are target_error_pct and each band's frequency at the tap from the calibration bench at each corner
(schematic, extracted pump and cp_bias), on the working tree of commit f239b2e with the resistor's
length as given; ff_hot_high is ff at 85 C on 1.89 V and ss_cold_high ss at -20 C on 1.89 V, from a
development configuration.

.. list-table::
   :header-rows: 1

   * - Resistor (4 units, w 2 um)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
     - band 0 spread
   * - l 20.8 um (40 uA)
     - 7.8%
     - 8.0%
     - 14.9%
     - 6.5%
     - 17.2%
     - 1.46
   * - l 22 um
     - 7.0%
     - 10.8%
     - 10.5%
     - 9.7%
     - 13.6%
     - 1.48
   * - l 22.5 um (kept)
     - 8.5%
     - 11.9%
     - 9.4%
     - 11.0%
     - 12.1%
     - 1.49

With the resistor at 22.5 um, band 0 at the fastest corner runs at 560.7 MHz (ff_hot_low) against the
570 MHz that 14% allows at N = 10, and band 3 at the slowest at 616.9 MHz (ss) against the 602 MHz
that N = 14 needs, so both ends keep about 2% of the band search's tolerance. ff_hot_high gave 12.5%
and ss_cold_high 11.0%. The length was chosen by the frequency's dependence on the resistor seen
between the first two rows (f goes as R to the power -0.69).

Two forcing stages failed first. A five-transistor amplifier with its output on the gate of an LVT
forcing device could not reach that gate: with inputs near 0.2 V its tail sat near 0.76 V, the
output's device on the feedback side ran at 59 mV source-drain, and the forcing node settled 24 mV
and then (with a wider input pair) 56 mV under vref (op of a development deck of the tap at tt). A
native forcing device moved its gate down to 0.1 to 0.24 V, under the range of the amplifier's
output, and the forcing node then sat 20 to 60 mV over vref. The amplifier now has a mirrored output
stage, as cp_bias has, which reaches the LVT device's gate at 0.76 to 0.83 V, and the forcing node
lies within 6 mV of vref at the five corners. With cal rising, vcal comes within 1% of its final
value in about 130 ns with no overshoot at ss_cold (transient of the tap with a 1 pF load).

Tap buffer that sank less than the slew needs
---------------------------------------------

The first buffer of cal_tap had a 60 uA tail from six copies of nbias. Swept through the gate from
vctrl at vreg, it sank 36.0 uA at tt and 30.4 uA at ss_cold, and sourced 48.8 and 41.4 uA (development
deck of the tap, the filter's gate and a 1.2 kOhm load on vreg, at all five corners), under the 50 uA
that the slew from vreg needs. The tail ran out of headroom: with vcal near 0.55 V the input pair put
the tail's drain near 1.2 V, 0.2 V below vreg, and the tail at 10 uA/um of W/L 24 needed more. The
tail is now twelve copies of a wider bias diode at L 0.5 (120 uA, W/L 192), the input pair 40 um and
the mirror 8 um, and the same sweep gives 58.2 to 99.0 uA of sink and 81.9 to 141.3 uA of source over
the five corners, with the buffer's offset at 2 to 8 mV. The model's settling from vreg fell from
12.9 to 8.7 us at ss, and the sequencer's wait from 1536 to 1024 cycles.
