Regulator
=========

The regulator (spice/regulator.spice) supplies vreg, 1.40 V, to the ring, the replica bias, cp_bias and the pump from the 1.8 V input. It is a two-stage low-dropout regulator referenced to the chip's bandgap at the vbg pin. An NMOS-input error amplifier with its output referenced to vdd drives the gate of an LVT PMOS pass device, and the Miller capacitor is fed back through a cascode current buffer. A comparator on a second tap of the feedback divider gives pgood.

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Function
   * - vdd, vss
     - 1.8 V ±5%
     - input supply
   * - vbg
     - 1.2 V
     - bandgap pin, no DC current drawn
   * - en
     - 1.8 V logic
     - enable, high to run
   * - vreg
     - 1.40 V, up to 6 mA
     - regulated output
   * - pgood
     - 1.8 V logic
     - high while vreg is above the power-good threshold, low while en is low

Design
------

Reference and bias
   vbg minus the gate-source voltage of xmref across a 64 kohm poly resistor sets a reference current of about 7 uA, which the PMOS mirror on pbias copies into the NMOS bias (nbias), the cascode gate string (vcas) and the diode of the cascode current sources (xbias). en switches the reference branch.

Error amplifier
   The input pair (xm1 on the divider's fb tap, xm2 on the filtered vbg) carries about 14.5 uA. Its drains are the sources of two cascodes (xmc1, xmc2), and xmx1 and xmx2 add 44 uA each there, which raises the cascodes' gm so that the current buffer stays fast at ss. The cascodes feed a PMOS mirror to vdd, whose output is the pass gate pg. xmx1 and xmx2 are long devices at high overdrive because their noise current enters the signal path directly.

Compensation
   The Miller capacitor (10.6 pF) runs from vreg to x2, the low-impedance source of xmc2. A 4.8 pF capacitor from vdd to x2 feeds the supply forward to the pass gate. vcas carries 7.5 pF, one third to vdd and two thirds to vss. That filters the noise of the bias string above about 130 kHz and keeps vcas at a third of the supply ripple, which the feedforward capacitor is tuned for.

Bandgap filter
   xm2 takes vbg through about 100 kohm of high-resistance poly and a 15 pF MOS capacitor, a pole near 100 kHz. The comparator takes vbg directly.

Output
   The pass device is 8000 um wide at L 0.5 um and stays in saturation at 6 mA with 0.26 V of drop at ss. About 800 pF of MOS capacitance decouples vreg.

Ripple canceller
   At 5 MHz the loop gain is below one, so the supply ripple reaches vreg through the pass device's output conductance (about 1.6 mS at every corner). xmbleed, the 120 uA minimum load, takes its gate from nbias through 400 kohm of poly and from vdd through a 4 pF MIM capacitor, so about 0.9 of the ripple reaches its gate and its extra current cancels most of what the pass device lets through. The cancellation depends on the load current and is deepest at loads above the IP's own, so at the IP's own load the stretch row is missed at tt, ss and ff. xmbleed's DC current is unchanged.

Power good
   The divider has 70 units of high-resistance poly, with fb 60 units above vss and the comparator taps at 65 and 66 units. While pgood is high the comparator watches the upper tap, so pgood rises at vreg of about 1.29 V and falls at about 1.27 V. gout is held low while en is low, so pgood cannot pulse high when the regulator is enabled.

Bench results
-------------

The figures below come from the schematic in ``signoff sim signoff/hatchring.toml regulator --corner C`` at commit 8babedc (the regulator of commit 746f118). The supply rejection at 1 MHz is the stretch row of the specification (at most −40 dB). The bench loads vreg with 3.5 mA, more than twice the IP's own load, so its tt figure overstates the rejection in use.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - psrr_1mhz_db
     - −49.8
     - −28.1
     - −37.0
   * - psrr_5mhz_db
     - −31.3
     - −24.3
     - −29.0
   * - vreg_low_v (vdd 50 mV low, 6 mA)
     - 1.4053
     - 1.4047
     - 1.4059
   * - dropout_mv
     - 344.7
     - 255.3
     - 434.1
   * - pgood_rise_v
     - 1.2904
     - 1.2906
     - 1.2903
   * - pgood_fall_v
     - 1.2684
     - 1.2692
     - 1.2680

Stability
---------

No signoff bench measures the regulator's loop. The margins below come from an ngspice .ac run of the regulator of commit 746f118 in which the gate of xm1 is taken off fb, fed through 1 kF from an AC source and tied to fb through 1 MH, so that the loop is closed at DC and open at every frequency of interest. The loop gain is −v(fb)/v(gate), and the load is a current source on vreg. The loop's own blocks draw about 1.5 mA and the ring up to 6 mA.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - none (bleed only)
     - 51.0°
     - 61.6°
     - 45.3°
   * - 0.5 mA
     - 62.1°
     - 68.4°
     - 55.6°
   * - 1.5 mA
     - 74.5°
     - 79.0°
     - 68.9°
   * - 6 mA
     - 84.2°
     - 86.5°
     - 81.0°

Start-up
--------

The sequencer enables the regulator after bandgap_ready and waits at most 256 reference cycles (5.12 us) for pgood. The bandgap filter's 1.5 us time constant, the charging of vcas and of the 800 pF on vreg set the start. In transient runs of the regulator of commit 746f118 with 1.5 mA of load, pgood rises at the times below after en.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - vbg settled 4 us before en
     - 1.52 us
     - 1.83 us
     - 1.20 us
   * - vbg ramped from 0 over the 1 us before en
     - not rerun
     - 2.95 us
     - not rerun

Noise
-----

Within the loop's bandwidth vreg carries the amplifier's input noise times 1.17, and above it the decoupling filters it. The largest sources are the mirror loads, the cascode current sources and the input pair, in about equal parts. The bandgap pin's noise is filtered before it reaches xm2. The regulator and bandgap rows of the jitter estimate, with the changes that brought them down, are in Regulator design failures (Output noise over its share of the jitter budget).
