Digital blocks: design failures
===============================

PFD reset pulse too long at ss
------------------------------

With sky130_fd_sc_hd__dlygate4sd1_1 in the reset path, the pulse during which up and dn are both high was
337 ps at tt but 541 ps at ss, above the 500 ps limit. A plain buffer (buf_1) brought ss to 423 ps but left
ff at 238 ps, below 250 ps. The delay cell is now sky130_fd_sc_hd__dlymetal6s2s_1, which gives 255 ps (ff),
337 ps (tt) and 464 ps (ss). The ff margin is only 5 ps, so any added load on the reset net must be checked
at ff.

Timestep too small in the PFD testbench
---------------------------------------

The first PFD testbench wrote its PWL break points with four significant digits, so edges of ref and div a
few picoseconds apart were rounded onto neighbouring break points and ngspice stopped with "timestep too
small" at 32 ns. The break points are now written with seven digits and the edges are moved off round
nanoseconds.

Divider bit 3 missed its borrow
-------------------------------

The first divider decoded the borrow into bits 2 and 3 with a NAND of the lower complements and an
inverter before the next-state gate, four gate delays after the flip-flop. At 2.1 GHz (tt) bit 3 did not
toggle on the 1000 to 0111 step, and the count restarted from 1111. The borrow terms are now folded into
the next-state gates. Bit 0 enters each gate directly, and the middle bits come from a NOR2 that settles
one cycle ahead, because bits 1 and 2 only change on the edges where bit 0 becomes 1.

Divider held no fixed state in reset
------------------------------------

Removing tc from the count branches (the count terms are zero in state 1, so only the load term needs tc)
left the count branches active while rstb held tc high. The state then cycled between two values, for
example 14 and 15 for N = 10. A flip-flop now registers rstb into run, which gates the count branches, so
the state is exactly n during reset and the first edge after release loads n again.

Swapped NOR2 sense in the divider
---------------------------------

The NOR2 of bits 2 and 1 was first named as its complement, so the bit 3 gate used "both zero" where it
needed "either one" and the reverse. The period stayed at N because the states were still visited once
each, in a permuted order (10, 1, 0, 7, 6 and so on for N = 10), so a period check alone did not show it.
The state trace at 2.1 GHz (tt) did, where the wrong order also lengthened the critical path and the
period became 18 cycles. The names now follow the logic (z21 for the NOR2 output, o21 for its inverse),
and the next-state equations were checked against a bit-level model for every start state. A divider
testbench that checks only the period cannot catch a wrong state order, so the state sequence must be
looked at whenever the next-state gates change.

Buffer duty cycle off centre with the ring as source
----------------------------------------------------

The output chain was first sized for equal edges and gave 49.2 % at 600 MHz (tt) from a sine source, but
48.9 % at tt and ss with the ring driving it, because the ring outputs are not sines and carry a
common-mode component at twice the clock frequency. The pmos of stages 2 and 4 and the nmos of stage 3,
which set the rising output edge, were widened by about 15 %. The duty cycle with the ring is now
50.05 % (ss) and 50.72 % (tt), and 50.9 % from the sine source, so the sine testbench alone must not be
used to centre the buffer.
