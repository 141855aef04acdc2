Divider: design failures
========================

No five-state counter from three inverting flip-flops
-----------------------------------------------------

Every flip-flop of the divider is a TSPC stage whose output is the inverting gate in its input
stage, so each next-state function is negative unate in the state bits. A search over all such gates
of three bits found no cycle of five states. An inverter on w, feeding the gate of u, gives the
cycle 101, 100, 010, 011, 001 (uvw) at the cost of two devices.

Modulus 13 divided by 14 at 2.6 GHz (tt)
----------------------------------------

The divider bench at tt with the sweep starting at 2.6 GHz (schematic, commit 3c6b7c2) passed every
modulus except 13, whose 21 periods were all 14 clock cycles long. A probe of the inner nodes showed
an extra divide-by-3 in state 100. Leaving state 101, mcb had to rise through three series pmos from
an inner node that had been discharged, and it had only reached 1.43 V at the decision edge. z, the
NOR of b and mcb, then sat at 0.78 V against its 0.5 um pull-down and pulled the prescaler's input
node low.

The static n inputs now sit at the supply side of each stack and the switching counter bits next to
mcb, so the inner nodes stay charged and a change of state moves one device. The pmos of the decode
went from 1 to 1.5 um and the pull-downs of z from 0.5 to 1 um.

Prescaler input stages starved by a shallow clock at ss -20 C, 1.66 V
----------------------------------------------------------------------

With the mode decode mended but the prescaler still clocked directly by clk, the divider bench at ss
-20 C and 1.66 V passed every modulus at 1757 MHz except 14, which had one wrong period in 21, and
moduli 12, 13 and 14 had wrong periods at 1933 MHz. At 1.95 GHz clk from the output buffer rose to
1.70 V but fell only to 0.38 V, and its low phase was the shorter one. The input stages of the two
prescaler flip-flops charge their output node through pmos stacks gated by clk, so they could not
finish within it, and b came 340 ps after the clk edge. Widening the three-high stack of the first
flip-flop from 2 to 3 um did not mend it in a one-modulus probe at 1.95 GHz. The 11.5 um of clock
gates on clk also slowed the output buffer.

The prescaler now takes its clock from a local inverter whose trip point is raised towards the
middle of a shallow clk (pmos 4 um, nmos 1.5 um). It samples on the falling edge of clk, so the
input stages get the longer phase, and clk carries 5.5 um of gate instead of 11.5 um. A one-modulus
probe then divided by 14 without error at 1.95 GHz at that corner, with clk swinging from rail to
rail.

Sweep bookkeeping lost after the first transient
------------------------------------------------

The first version of the divider bench kept the highest passing clock of each modulus in vectors
made after the 600 MHz run. Each tran makes a new plot, so the second tran hid them and the sweep
stopped with "vector f is not available". The bench now keeps its bookkeeping in the const plot,
reads each run's counts as tran1.wrongN and destroys the run's plot before the next one.

Output buffer start-up in the divider bench
-------------------------------------------

At ss -20 C clk from the output buffer stayed near the rail for about 20 ns and reached full swing
only after about 35 ns, while the self-bias of its AC-coupled inverter settled. With the dividers
released at 2 ns, the second div edge came late and could have pushed the last measured edges past
the end of the record. The bench now releases the dividers at 40 ns.
