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

Mismatch near the row's limit
-----------------------------

With mismatch, the pump bench gives a worst |Iup - Idn| over the mean of 9.98% at tt, 9.35% at ss and
10.53% at ff, each in band 2 of sample 8 (signoff sim of the pump bench at tt, ss and ff, 16 samples a
corner, schematic). The specification's limit is 10%, so the row is met at tt by 0.02 points and
missed at ff. Without
mismatch the same bench gives 1.2 to 1.7%. The spread comes from the random mismatch of the unit fingers
(0.42 um by 1 um for the sink, 0.5 um by 1 um for the source). The replica loop does not remove it,
because it matches the replica source to the replica sink and not the main devices to each other. In
sample 8, band 2 (the base with the 4-unit segment) is the worst at every corner. A larger unit area is
the candidate fix and has not been tried, so this stays open. CI runs the samples at tt only.
