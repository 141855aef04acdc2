Ring oscillator failures
========================

Tail current collapse at the fast end
-------------------------------------

With a standard-threshold input pair (nfet_01v8, W 8 µm, L 0.3 µm), the top band at vctrl 0.35 V did not oscillate. The ring settled with every output at about 0.5 V and the tail nodes near 0.05 V. The balanced common mode of about 0.96 V left too little gate drive for the pair to carry the top-band tail current, so the tails fell into triode and the stage gain dropped below what a four-stage ring needs. The input pair was changed to nfet_01v8_lvt (W 16 µm, L 0.5 µm), and a cap on vbn was added in replica_bias to bound the tail current.

Soft vbn clamp offsets the replica
----------------------------------

The first cap on vbn was a diode-connected NMOS on the amplifier output. It drew a share of the amplifier's current well inside the control window, so the replica's low level sat 60 to 100 mV above vctrl at vctrl 0.45 V. It was replaced by a differential pair that compares vbn with a reference gate voltage (vmax) and stays off until vbn nears it. The replica now tracks vctrl within a few millivolts at mid-window and about 20 to 40 mV at 0.35 V in the top band.

The vbn cap does not cap frequency
----------------------------------

Limiting the tail current does not stop the ring from speeding up as vctrl falls below the window. With symmetric loads the delay follows the load conductance, which keeps rising with the gate drive of the vctrl-biased device, while a capped current only shrinks the swing. With an ideal vbn fixed at the value needed for vctrl 0.35 V, the top band at tt ran at 1.19 GHz with vctrl 0.35 V and 1.70 GHz with vctrl 0 V. Tightening the cap further reduced the current but moved the frequency at vctrl 0 V by only about 3%. The fastest point is therefore about 1.5 times the top band's frequency at vctrl 0.35 V, and the divider must be shown to count it at each corner.

Frequency window of the tuning deck
-----------------------------------

The first tuning runs counted five crossings in the last 18 ns, so any point below about 280 MHz printed no frequency and shifted the results of later points. The decks now use a 25 ns window and a failed measurement voids the run.
