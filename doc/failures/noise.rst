Noise budget failures
=====================

Noise analysis aborted without an AC input
------------------------------------------

The first replica deck named vctrl as the input of its .noise analysis, but the source had only a DC value. ngspice printed a warning, aborted the noise analysis and carried on, and the run stopped only at the later wrdata line with "no such vector onoise_spectrum". Every noise input now has an AC value, and the runner in hatchring/noise.py treats "aborted", "no such vector" and any line starting with "Error" as a failed simulation.

Slew measurement failed in ngspice
----------------------------------

``meas tran ... deriv ... at=`` failed on the PFD receiver and divider outputs, although the crossing times it was given were valid. The slews are now taken in Python from the written waveform, from the two samples on either side of the crossing (5 ps apart).

Regulator load counted twice
----------------------------

The replica deck ran the ring from the same vreg source as the replica and cp_bias, so the bias current it printed already held the ring's current at its balanced point, and the regulator deck was loaded with the ring twice. The ring, the pump and the bias blocks now have their own vreg sources in those decks, and the regulator's load is the sum of the ring's mean current in the transient and the bias and pump currents.

Random jitter estimate over the limit
-------------------------------------

The first complete estimate at tt is above the specification's 12 ps rms (Noise budget, Results at tt). The ring's own devices are somewhat above their share of the budget (4.8 against 3 ps), but two sources that the budget gave 1 and 2 ps are much larger. A per-device breakdown at 1 MHz (.noise with a summary of every device, on the replica and regulator decks of the stand-alone run at tt) shows where they come from:

- The replica amplifier sets vbn inside a loop that compares the replica's low level with vctrl, so within that loop's bandwidth vbn carries the gate-referred noise of the replica's own tail and mirror devices (xtail, xm1, xm2, xst1 in replica_bias). All four ring tails follow vbn, and the ring's frequency moves by about 1.5 GHz per volt of vbn, so this noise modulates the ring's frequency directly.
- The regulator's output noise at 1 MHz is set mainly by the extra current sources into the cascode nodes (xmx1, xmx2) and the vdd bias mirror (xmpb, xmpc), then by the feedback divider and rref. The assumed bandgap noise adds a similar amount through the regulator's gain of 1.17.

Without the replica amplifier's share, the same run would give 9.9 ps, and without the bandgap's share as well, 8.5 ps. These blocks are not part of the noise work, so nothing was changed in them. The likely remedies are an RC filter on vbn between the replica and the ring's tails (outside the replica loop), larger or longer replica tail and mirror devices, lower-noise current sources in the regulator's cascode stage, and a filter on the bandgap pin.
