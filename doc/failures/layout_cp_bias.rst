Drawn cp_bias: layout failures
==============================

Each entry below is a DRC failure of layout/cp_bias.py met in `signoff run signoff/pump.toml --only drc`, with its fix. LVS matched on its first run (44 devices and 5 ports).

Gate pads of short paired gates
-------------------------------

Islands with two 0.15 um gates (xmn_noff with xmn_doff, xmn_stoff with xmn_enb) failed poly.2 and npc.2 in both KLayout and Magic. Their gate pitch is 0.44 um, so two side by side pads of 0.33 um poly left 0.11 um between them. Every second pad on an island with gates shorter than 0.35 um is now raised by 0.65 um, which clears the npc squares by 0.28 um. The pad's poly reaches 0.05 um past the licon across the gate (licon.8) and 0.08 um along it (licon.8a), which leaves 0.23 um to the neighbouring gate.

mcon outside its li stub
------------------------

ct.4 flagged 119 mcons in the first run. The li stubs from the source and drain strips stopped 0.085 um short of the track instead of covering its mcon, from a sign error in the stub end. The stub end now lies past the track on the far side.

Stubs of one net too close together
-----------------------------------

mcon.2 and li.3 failed where a dummy's gate stub from the tier below and a strip stub from the tier above, both on vss, landed 0.2 um apart on one track. The script's own spacing check skipped pairs of the same net. It now merges each net's shapes first and fails on any two pieces closer than the rule, whatever their nets. Stubs whose centres are less than 0.36 um apart on a track share one mcon and are joined on li.

Implant spacing between bands of one tier
-----------------------------------------

Once the narrow bands were placed side by side, the 0.6 um gap between two p-tap rings (and between two n-tap rings) left 0.35 um between their psdm (nsdm) frames, under the 0.38 um of psdm.1 (nsdm.1). The gap is now 0.7 um.
