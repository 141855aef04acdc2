Logic and logic bench failures
==============================

Register writes lost after reset
--------------------------------

The first bench wrote enable on the ref edge after rst_n rose. The reset synchroniser releases the
logic two edges later, so the write was taken while the register block was still in reset and the
sequencer never left idle. The bench now waits three ref edges after rst_n rises before it uses the
bus. Software on the chip must wait the same two edges.

Icarus rejected the state enumeration
-------------------------------------

Icarus 13 refused a conditional expression between two members of the sequencer's state enumeration
without a cast, and the reset test could not load random bits into an enumerated state register. The
state is now a plain three-bit vector with named constants, which every tool reads the same way.

Bench stopped on a slow divider
-------------------------------

In the case where every band is scaled below 600 MHz, the divider's half period became longer than the
reference period. The falling edge of div then fell beyond the next reference edge, and the adapter
asked cocotb for a negative wait. Edges beyond the current period are now carried into the next one.

Sticky lost_lock failed the hold after a planned loss
-----------------------------------------------------

The hold check after a relock stopped at once in the auto-relock case and the 693 MHz case, because
lost_lock is sticky and was already set by the loss the case provoked. The hold now fails only when
locked drops or lost_lock rises during the hold.

No band within 15% at ff for N = 10
-----------------------------------

With the model parameters of ff, band 0 at vcal counts 79.3 div edges in a 64-cycle window at N = 10,
24% above 500 MHz, and the other bands are faster still. Calibration keeps band 0 and sets cal_fail, and
the loop locks by moving vctrl, so the logic behaves as specified but the cold start at ff and N = 10
reports cal_fail. The cause is the placement of the oscillator's bands at ff, not the logic.

The fix moved the calibration tap from 5/14 to 5/13 of vreg (0.508 to 0.547 V at tt in the model
bench), so that band 0 at ff runs slower at the tap. A scan of the tuning curves of tt, ss and ff
put the worst distance to the nearest band at 12.2% over N = 10 to 14 with the tap near 0.544 V,
against 28% at 0.50 V. With the parameters that ``make model-params`` wrote at commit d82c1bb, band 0
at ff counts 71.1 edges at N = 10 (11% fast), and the bench gave failures = 0. The cost is at tt,
where 600 MHz now falls halfway between bands 1 and 2 at the tap and calibration keeps band 2. The
tap does not help at the 1.71 V crossings, which stay open (band placement).
