Supply sweep failures
=====================

Ripple shape switched inside the supply deck
--------------------------------------------

The first version of the sweep gave benches/supply.sp parameters for the ripple's shape and frequency
and chose its supply source with ``.if (ripple_sine == 1)``. ngspice evaluates the condition of ``.if``
while it reads the netlist, before the kit's parameters are defined, so the run stopped at once with
"Undefined parameter [crdlm2]" and a fatal error (signoff sim of a draft of the supply deck at ss,
never committed). The supply bench's deck was left as it was, and the sweep now writes one deck
for each point from it, replacing only the source, the stop time and the relative includes.

Parameters from signoff sim --at lose to the deck's own
-------------------------------------------------------

signoff writes the parameters of ``--at`` into run.sp ahead of the deck's text, and a later ``.param``
of the same name replaces them in ngspice. In the same run, ``--at ripple_shape=1`` was followed in
run.sp by the deck's default ``.param ripple_shape=0``, and a trial deck with ``.param divide=10``
followed by ``.param divide=12`` printed 12. A deck default would therefore have run every point with
the specified square wave without any error. The sweep passes nothing through ``--at``, since each
point has its own deck.

Sine points read from 80 ns
---------------------------

The first pass read the sine points from 80 ns, as the supply bench reads the square wave. At 1 MHz
and 3 MHz vreg then ended its whole-period window 1.22 mV and 3.28 mV away from where it began, against
2.68 mV and 3.34 mV pp (runs of commit 4dd4ae1 at ss, cp_bias extracted, the rest schematic). The ring's
start from its initial condition lifts vreg by about 2 mV, with a peak near 35 ns that has decayed by
about 130 ns, and the window opened on that tail. The sine points and the steady pair are now read
from 200 ns, and every sine point's result gives the difference of vreg across its window.
