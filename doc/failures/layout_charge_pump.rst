Drawn charge pump: design failures
==================================

Tap contacts at the guard ring corners
--------------------------------------

The first DRC run of the drawn pump (`signoff run signoff/pump.toml --only drc`, on a draft before commit 7835378) failed Magic's licon.7 (tap overlap of a tap contact, 0.12 um in one direction) at the four corners of every guard ring, eight errors for the p-tap rings and eight for the n-tap rings. The contacts nearest each corner of the top and bottom sides had 0.10 um of tap on every side. The KLayout deck did not flag them. Those contacts now start 0.12 um from the ring's corner.

Metal1 between neighbouring rows
--------------------------------

The same run failed met1.2 in Magic and m1.2 in KLayout (0.14 um), 12 and 9 errors. The stub to a row's highest source and drain track ended 0.13 um below the stub from the next row's gate contacts to its lowest gate track. A row now starts at least 0.35 um above the highest track of the row below.
