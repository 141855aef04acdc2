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
   The Miller capacitor (8.8 pF) runs from vreg to x2, the low-impedance source of xmc2. A 6 pF capacitor from vdd to x2 feeds the supply forward to the pass gate. vcas carries 7.5 pF, one third to vdd and two thirds to vss. That filters the noise of the bias string above about 130 kHz and keeps vcas at a third of the supply ripple, which the feedforward capacitor is tuned for.

Bandgap filter
   xm2 takes vbg through about 100 kohm of high-resistance poly and a 15 pF MOS capacitor, a pole near 100 kHz. The comparator takes vbg directly.

Output
   The pass device is 8000 um wide at L 0.5 um and stays in saturation at 6 mA with 0.26 V of drop at ss. About 400 pF of MOS capacitance decouples vreg, and xmbleed draws about 120 uA as a minimum load.

Power good
   The divider has 70 units of high-resistance poly, with fb 60 units above vss and the comparator taps at 65 and 66 units. While pgood is high the comparator watches the upper tap, so pgood rises at vreg of about 1.29 V and falls at about 1.27 V. gout is held low while en is low, so pgood cannot pulse high when the regulator is enabled.

Bench results
-------------

The figures below come from the schematic in ``signoff sim signoff/hatchring.toml regulator --corner C`` at commit e966354. The supply rejection is the stretch row of the specification (at most −40 dB at 1 MHz).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - psrr_1mhz_db
     - −28.1
     - −30.4
     - −27.4
   * - vreg_low_v (vdd 50 mV low, 6 mA)
     - 1.4053
     - 1.4047
     - 1.4059
   * - dropout_mv
     - 344.7
     - 255.3
     - 434.1
   * - pgood_rise_v
     - 1.2903
     - 1.2905
     - 1.2900
   * - pgood_fall_v
     - 1.2690
     - 1.2690
     - 1.2688

Stability
---------

No signoff bench measures the regulator's loop. The margins below come from an ngspice .ac run of commit e966354 in which the gate of xm1 is taken off fb, fed through 1 kF from an AC source and tied to fb through 1 MH, so that the loop is closed at DC and open at every frequency of interest. The loop gain is −v(fb)/v(gate), and the load is a current source on vreg. The loop's own blocks draw about 1.5 mA and the ring up to 6 mA.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - ss
     - ff
   * - none (bleed only)
     - 50.7° at 1.15 MHz
     - 60.1° at 0.82 MHz
     - 45.0° at 1.49 MHz
   * - 0.5 mA
     - 67.9° at 1.90 MHz
     - 73.7° at 1.41 MHz
     - 61.2° at 2.49 MHz
   * - 1.5 mA
     - 79.3° at 2.08 MHz
     - 82.9° at 1.51 MHz
     - 74.6° at 2.84 MHz
   * - 6 mA
     - 86.7° at 2.13 MHz
     - 88.4° at 1.52 MHz
     - 84.4° at 2.95 MHz

Start-up
--------

The sequencer enables the regulator after bandgap_ready and waits at most 256 reference cycles (5.12 us) for pgood. The bandgap filter's 1.5 us time constant and the charging of vcas set the start. In transient runs of commit e966354 with 1.5 mA of load, pgood rises at the times below after en.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - vbg settled 4 us before en
     - 1.16 us
     - 1.41 us
     - 0.93 us
   * - vbg ramped from 0 over the 1 us before en
     - 2.54 us
     - 2.94 us
     - 2.15 us

Noise
-----

Within the loop's bandwidth vreg carries the amplifier's input noise times 1.17, and above it the decoupling filters it. The largest sources are the mirror loads, the cascode current sources and the input pair, in about equal parts. The bandgap pin's noise is filtered before it reaches xm2. The regulator and bandgap rows of the jitter estimate, with the changes that brought them down, are in Regulator design failures (Output noise over its share of the jitter budget).
