Charge pump, bias and loop filter: design failures
==================================================

Source and sink mismatch from device width
------------------------------------------

The first pump used plain mirrors with widths scaled to each weight (3.5, 0.75 and 1.5 um on the sink side) and a replica half the base size. The source and sink currents differed by 7 to 15% at tt. The kit models give a current density at L = 1 um that depends on finger width (2.71 uA/um at 0.75 um down to 2.15 uA/um at 7 um for pfet_01v8_lvt at one gate voltage), so devices of different widths did not track the replica. Every sink and source device is now built from one unit finger (0.42 um for nfet_01v8, 0.5 um for pfet_01v8_lvt) and the weights are finger counts (base 14, segments 3 and 6, replica 7). The worst mismatch fell to 1.6% over the control window at tt, ss and ff.

The 0.42 um sink finger needs a lower gate voltage than the nbias diode gives, so nbias is turned through a PMOS pair into a local diode of eight unit fingers.

Late turn-on of the PMOS source switch
--------------------------------------

With PMOS steering switches on the source side, the switch conducted only once dnb fell below about 0.15 V. Its source sits near 0.8 V and body effect raises its threshold. With 300 ps edges the dn pulse delivered 7.2 fC against 8.3 fC for up, leaving 1.07 fC net per lock cycle at tt (dev/pump_lockdiag.sp). The source side now steers through NMOS switches of the same size as the sink side. Both directions therefore turn on at the same gate level, and the up-only and dn-only charges agree to 0.001 fC at tt.

mult= on kit capacitors and resistors
-------------------------------------

sky130_fd_pr__cap_mim_m3_1 with mult=2 gave the capacitance of a single device in a trial run, because the kit subcircuit uses mult only in its mismatch term. The same holds for the res_high_po models. The filter uses m= on the MIM instances, which ngspice applies as a true multiplier (checked as 3.64 pF for m=2 against 1.82 pF for one 30 x 30 um device).

Model bins
----------

pfet_01v8_lvt has no bin below L = 0.35 um. The first cp_bias used L = 0.15 um for its enable inverter and failed with "could not find a valid modelname". Every pfet_01v8_lvt now has L of at least 0.35 um.

Mismatch over the row's limit at ff
-----------------------------------

With units of 0.42 um by 1 um (nfet_01v8) and 0.5 um by 1 um (pfet_01v8_lvt), the pump bench gave a
worst |Iup - Idn| over the mean of 9.98% at tt, 9.35% at ss and 10.53% at ff, each in band 2 of sample
8 (`signoff sim -j 2 signoff/pump.toml pump --corner tt,ss,ff`, 16 samples a corner, schematic, commit
ea314c8). The specification's limit is 10%, so the row was missed at ff. Without mismatch the same
bench gave 1.2 to 1.7%.

The replica loop matches the replica source to the replica sink, so what remains is the random
mismatch of the main sink and source instances against their replicas. The kit draws one threshold
offset for each instance, and pfet_01v8_lvt has about 3.2 times the spread of nfet_01v8 for the same
area. At L 1 um the 7-unit source replica (3.5 um2) alone had an estimated spread of 5.8 mV, or 3.6%
of its current at gm/id 6.2 (one standard deviation), and the 4-unit segments of band 2 were the other
small instances.

Every unit now has twice the width and twice the length (0.84 um by 2 um and 1 um by 2 um). The
current per unit and the overdrive stay the same, so the compliance over the window is kept, and
every spread is halved. xmp_nfeed was narrowed from 4.4 to 4.32 um to bring Icp in band 1 back to
33.4 uA at tt. The worst sample is now 4.84% at tt, 4.58% at ss and 5.09% at ff, still sample 8 in
band 2, and 0.5 to 0.9% without mismatch (pump results at commit 61a04fc).

The four-fold gate area on pgate moved the pole there below the matching loop's crossover. A 10 mV step
of vctrl then overshot by 14% at tt and took 96 ns to settle to 0.2 mV, against no overshoot and 46 ns
before. The pgate diode now takes twice the amplifier's left-branch current through 8 units, and the
capacitor on match went from 0.8 to 1.2 pF. The step now settles in 57 ns at tt with 0.8% overshoot.
These figures come from transient runs of the pump bench's circuit, in a deck that is not part of the
project.

Note that the net charge into vctrl in lock (up and dn both on for 500 ps every 20 ns, band 2, tt)
rose from 0.19 to 0.49 fC a cycle. The likely cause is the junction and overlap capacitance on nsum
and psum, which grew with the units. This moves the lock point by about 17 ps at the PFD. The static
phase error budget at ss (hatchring architecture, section Budgets) sums to 126 ps against the
specification's 150 ps, and the 24 ps in hand cover it. The loop bench has not been run with this
pump.

Replica switch out of gate drive at ss
--------------------------------------

A first version of the loop fix used a 7-unit pgate diode, which balanced the amplifier's input pair
and moved its offset from -22 mV to +9 mV. Sample 2 at ss then gave 18.1% (`signoff sim -j 2
signoff/pump.toml pump --corner tt,ss,ff`, schematic). At vctrl 0.6 to 0.65 V, match stayed up to
50 mV below vctrl and pgate was driven low, so the main source ran 18% over the sink. The replica
source switch (0.42 um by 0.15 um, gate on en at 1.71 V) could not lift match higher. Its source sits
on match, so body effect raises its threshold, and it ran into saturation while the main switch, at
the same current per width and 1.6 um wide, did not. With the 8-unit pgate diode, whose offset is
about -15 mV, the same sample still gave 7.05%. The offset of about -20 mV in the first amplifier had
kept match clear of this limit.

The replica switches are now 0.84 um wide. In the same sample match follows vctrl to 0.615 V at
0.65 V, and Iup and Idn agree within 1% over the window.

Cycle-to-cycle wander of the locked loop at ff
----------------------------------------------

In the CI loop run at ff, the phase error at the PFD jumped between 4 and 21 ps from one reference
cycle to the next over the last 30 cycles, and the period of clk_out spanned 12.2 ps pp against under
2 ps at tt, while vctrl at the reference edges moved by only 0.04 mV. The suspects were the 33 ps step
ceiling on the faster edges of ff, the regulator at 43 degrees of phase margin, and the pump's matching
loop.

The closed loop was run at ff from its preset (band 0, vctrl 0.520 V) with no phase step for 400 ns, on
the schematic, with the loop bench's deck and three step ceilings. vreg and the nodes of the matching
loop were saved as well. The figures below are read after 290 ns, while the loop is still pulling in
with a phase error of 160 to 260 ps.

.. list-table::
   :header-rows: 1

   * - Step ceiling
     - Change of the phase error from cycle to cycle, cycles 14 to 19
     - clk_out period after 300 ns, pp
     - rms change from one period to the next
     - CPU time
   * - 8.33 ps (200 steps a period)
     - -3.9, -6.8, -8.8, -9.8, -10.3, -10.3 ps
     - 6.2 ps
     - 1.3 ps
     - 688 s
   * - 16.7 ps
     - -4.2, -6.8, -9.4, -10.8, -10.7, -11.9 ps
     - 6.6 ps
     - 1.4 ps
     - 449 s
   * - 33 ps
     - -3.2, -17.1, -12.7, -5.7, -13.2, -12.4 ps
     - 15.5 ps
     - 4.9 ps
     - 318 s

At 8.33 ps and 16.7 ps the periods in every reference cycle form the same smooth ramp from 1662.6 to
1668.8 ps, which is vctrl recovering after each pump pulse. At 33 ps the periods scatter by about 6 ps
either side of that ramp, and the phase error after 19 cycles is 200 ps against 164 ps at 8.33 ps. In
all three runs vreg moves by 0.05 mV pp within a reference cycle, the replica node of the matching
loop by 0.25 mV pp and pgate by 0.8 mV pp, and each repeats from cycle to cycle. Neither the regulator
nor the matching loop wanders, so the cause is the time step alone. At ff the 10 to 90% edges are 89 ps
on clk_out and 78 ps on div, and a 33 ps ceiling puts only two or three steps on each.

No block was changed. Figures read cycle by cycle at ff need a step ceiling of at most 16.7 ps (100
steps a clk_out period), which costs about 1.4 times the CPU time of 33 ps.

Crossover spread across the bands
---------------------------------

With the weights 31, 27, 23 and 19 units the model bench gave a crossover at 600 MHz of 2.04, 1.89,
1.82 and 1.64 MHz in bands 0 to 3 at tt (commit 0aea4aa, model), a spread of 24%. Kvco at 600 MHz
grows faster with the band than the segments took the current down, and with the new calibration
tap tt runs in band 2, 0.9% above the bandwidth row's 1.8 MHz. The weights are now 30, 28, 25 and 23
units, chosen from those crossovers, which gave 1.99, 1.95, 1.94 and 1.92 MHz at tt and a worst
pump mismatch of 4.62, 4.36 and 4.87% over 16 samples at tt, ss and ff (commit 0e5fc30, model and
pump bench).

Source compliance over the wider window
---------------------------------------

With the control window widened to 0.30 to 0.85 V (vcal now tracks the loads' threshold), the pump as
it stood at commit c5f3a23 missed the locked row pump_mismatch_window: the worst of 16 samples was
62.5% at tt and 148.6% at ss, and 6.56% at ff, where it held (`signoff sim -j 1 signoff/pump.toml
pump --corner C --samples 16`, extracted pump and cp_bias, bench at commit c5f3a23). The row held
from 0.30 to 0.75 V at tt and to 0.70 V at ss. The low end was not the limit: at 0.30 V the worst
sample was under 4.6% at every corner.

The cause was the source side's compliance, in two places. The source-side steering switch
(xmn_dn, nfet_01v8, 1.6 um) sits at vctrl with its body at vss and its gate at vdd. At ss (85 C,
1.71 V) with vctrl at 0.85 V its threshold is 0.86 V, so it has no gate drive left. With dn held on
at ss and no mismatch, psum rose 0.43 V above vctrl at 0.75 V and 0.52 V at 0.85 V, the main source
went into triode, and the replica source, whose own switch runs at half the current per width, no
longer stood for it: Idn fell from 30.3 uA to 25.8 uA at 0.75 V and to 7.1 uA at 0.85 V against an
Iup of 30.7 uA. Second, the matching amplifier's tail lost headroom as vctrl rose, and because its
left branch carries a fixed current for the pgate diode, the lost tail current became input offset:
match sat 44 mV below vctrl at 0.65 V and 124 mV below at 0.85 V at ss.

Trials on the schematic at ss without mismatch, band 1, in a deck that is not part of the project
(largest spread at 0.85 V): the switches as nfet_01v8_lvt at 1.6 um gave 15.5% (0.31 V across the
switch), at 3.2 um 2.1% (75 mV), at 4.8 um 1.9%. With the 3.2 um lvt switches, an 8 um input pair and
a 5 um tail the spread was 1.2% at 0.85 V and 0.4% at 0.30 V, with match 64 mV below vctrl at 0.85 V;
a 6 um tail balanced the pair better at the top but raised the spread at the low end (1.6% at 0.25 V).

The fix: all eight steering, dummy and replica switches are nfet_01v8_lvt, the steering switches 3.2
um and their dummies 1.6 um, the replica switches stay 0.84 um (now at about the steering switches'
current per width), the input pair of the matching amplifier is 8 um and its tail 5 um. The wider
pair raised the overshoot of match after a 10 mV step of vctrl from 0.7% to 4.4% and the settling to
0.2 mV from 60 to 72 ns at tt (transient of the pump bench's circuit, band 2, pulses of 500 ps every
20 ns, deck not part of the project), so the capacitor on match went from 1.2 to 1.75 pF, which gives
0.5% and 63 ns. The row now holds over the whole window at tt, ss and ff (pump reference page, Matching over
the wider window), and Icp at 0.5 V moved by under 0.5% in every band.
