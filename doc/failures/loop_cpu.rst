Loop bench CPU failures
=======================

Pump sweeps without the ring
----------------------------

The pump's DC sweeps carry the ring and replica on vctrl, and each sweep costs about 13 s at tt. With
the ring left out, the up and dn currents of every band moved by 0.76% to 0.96% over the control
window (0.35 to 0.65 V) and vcal from 0.5470 V to 0.5492 V, against the 0.1% that would have allowed
the cut. These came from the pump deck of the model bench run alone at tt on the schematic, compared
with the model bench at tt of commit 0aea4aa. The ring was put back in the sweeps.

Pipe-mode stop repeated after resume
------------------------------------

A `stop when time > T` breakpoint stays set after it fires, so the first `resume` in a trial deck
stopped again one time point later. The loop bench now sends `delete all` before it sets the next
check's breakpoint. A test on an RC deck checks that a paused and resumed run gives the same time
points and values as one run to the end.
