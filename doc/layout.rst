Drawn blocks
============

The charge pump and cp_bias are the drawn blocks of hatchring, because the pump's matching sets the
loop's static phase error and reference spur. Each is drawn by one gdstk script in layout/
(layout/charge_pump.py, layout/cp_bias.py) on the kit's layers, and `make gds` writes
build/gds/charge_pump.gds and build/gds/cp_bias.gds. CI builds both from source before signoff runs.
Every device has the schematic's width, length, finger count and kind, every port is labelled on metal
in the top cell, and the substrate is tied to vss alone, with every n-well on vreg.

.. image:: plots/layout_charge_pump.png
   :width: 45%

.. image:: plots/layout_cp_bias.png
   :width: 45%

The pictures come from `make layout-plots` (tools/plot_layout.py, KLayout's Python module, the kit's
layer colours).

Charge pump
-----------

The sink and source mirrors are built from one unit finger each (0.84 um and 1 um wide at L 2), 45
fingers a side: the bias diode, the base of 23 units, the band segments of 2 and 5 units and the replica
of 7. Each side is laid out in three rows, and the third row repeats the first in reverse, so every
device's fingers share a common centroid. Every row ends in shorted dummy fingers, and the odd single
fingers sit at the outer row ends. The steering switches and their half-size dummies are placed side by
side, the two amplifiers' input pairs share their source, and every group has its own guard ring (p-tap
rings on vss around the NMOS groups, n-tap rings on vreg around the PMOS groups), so the switches sit in
a ring apart from the mirrors. Metal1 stubs reach metal2 tracks in the channels, and metal3 trunks join
the tracks.

cp_bias
-------

The NMOS mirrors are placed in one row (dummy, left and right, turn and out, the nbias diode, dummy),
with both mirrors common-centroid on one axis. The PMOS copies of pbias share a row with dummies at both
ends, and the OTA's input pair sits side by side on a shared tail between dummies. The 14 strips of the
reference divider (res_high_po_0p69, L 41.3 um) and the four strips of rb (res_high_po_1p41, L 53 um)
are straight and lie in one resistor window inside a p-tap ring on vss, joined head to head on li. No
dummy strips are drawn beside the resistor array.

Checks
------

signoff/pump.toml checks both cells: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match in netgen after Magic's extraction (sizes within 1%), and a capacitance-only
extraction, which every bench of the loop then simulates (signoff/hatchring.toml gives both cells their
layout key). Antenna and density rules are not run. The planted fault tests/faults/pump_contact_open.patch
removes the poly contact on the gate of xmn_ncopy, the only device on nbias, and lvs must fail on it.

.. list-table:: Drawn blocks (`signoff run -j 2 signoff/pump.toml` at commit 56324a3, extracted layout)
   :header-rows: 1

   * - Figure
     - charge_pump
     - cp_bias
   * - size
     - 45.56 x 67.09 um
     - 63.66 x 62.64 um
   * - area
     - 3056.6 um2
     - 3987.7 um2
   * - wiring capacitance (capacitance only)
     - 589.9 fF
     - 267.7 fF
   * - devices matched by LVS
     - 48, 12 ports
     - 44, 5 ports
   * - DRC, KLayout deck and Magic's full rules
     - no violation
     - no violation

Most of the pump's wiring capacitance lies between vreg and vss (167 fF, read from the extracted
netlist of `signoff extract signoff/pump.toml charge_pump` on the same geometry). Of the signal nets, ngate carries 76 fF, pgate 72 fF, psum 42 fF, nsum 33 fF,
vrep 34 fF and vctrl 19 fF.

The pump's matching row holds on the extracted pair at every corner. The worst of 16 mismatch samples
is 5.11% at tt, 5.04% at ss and 5.07% at ff (limit 10%), against 4.62%, 4.36% and 4.87% on the
schematic (pump bench at commit 0e5fc30). The rise comes from how the kit draws mismatch, not from the
drawing: the extracted netlist holds every finger as its own device, each with its own mismatch draw,
and a schematic with every multi-finger device split into single fingers gave the same rise at tt
(6.19% against 6.31% for the extracted pump with the schematic cp_bias, in development runs of the pump
bench at tt). The contact fault was caught by lvs in the same run.

Extracted against schematic in the loop
---------------------------------------

Every loop figure was run on the schematic of both cells (which has no wire loads) and on their
extracted layout, with the same benches. The schematic runs are `signoff sim signoff/hatchring.toml
loop --corner C --schematic` and `... model --corner tt --schematic` at commit 9fb0b12. The extracted
runs are the same commands without --schematic, at tt at commit 9fb0b12 and at ss and ff at commit
8c5c868, whose circuits and benches are those of 9fb0b12 (it changes only the power that the figure of
merit assumes).

.. list-table:: Loop bench, schematic / extracted pump and cp_bias (band 1, 2 and 0)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - static phase error (ps)
     - 74.2 / 88.9
     - 28.2 / 61.5
     - 38.1 / 59.1
   * - reference spur (dBc)
     - -59.0 / -60.5
     - -62.9 / -61.6
     - -59.2 / -59.9
   * - settling to 100 ps, transistors (ns)
     - 180 / 180
     - 300 / 320
     - 540 / 560
   * - settling, model (ns)
     - 180 / 180
     - 240 / 240
     - 380 / 400
   * - model agreement (%)
     - 0.0 / 0.0
     - 20.0 / 25.0
     - 29.6 / 28.6
   * - window drift (ps a cycle)
     - -1.49 / -1.69
     - 0.76 / 0.82
     - -1.36 / -1.33
   * - power (mW)
     - 3.87 / 3.87
     - 3.88 / 3.88
     - 3.80 / 3.80
   * - run stopped at (us)
     - 1.152 / 1.252
     - 1.052 / 1.052
     - 1.372 / 1.392

.. list-table:: Model bench at tt, schematic / extracted (band 2)
   :header-rows: 1

   * - Figure
     - tt
   * - bandwidth
     - 1.944 / 1.949 MHz
   * - phase margin
     - 55.64 / 55.59 deg
   * - lock time
     - 1.56 / 1.56 us
   * - random jitter (estimate)
     - 9.24 / 9.24 ps

At ff the extracted model bench (same command, commit 8c5c868) gives 55.37 deg of phase margin and a
2.40 MHz crossover.
The CI run of commit 58e1443 gave the same extracted figures at every corner, to the printed digit.

The extracted pump raises the static phase error at every corner, by 15 ps at tt and by 33 ps at ss,
while the spur, the power and the crossover move by less than 1.5 dB, 0.1% and 0.3%. The extraction
adds 33 to 42 fF at nsum and psum, the sources of the steering switches, and the charge that those
nodes exchange with vctrl at every switching event is not in the model, which takes the pump's DC
currents. The transistors' settling grows by one reference cycle (20 ns) at ss and ff, so model
agreement is missed at ss as well as at ff on the extracted pump (25.0% and 28.6%). Apart from model
agreement at ss, no figure that the schematic meets is lost: the phase error stays under its 150 ps
and the phase margin over its 55 deg.
The tt loop ran 0.1 us longer on the extracted pump, because its window drifted by -2.32 ps a cycle at
1.152 us.
