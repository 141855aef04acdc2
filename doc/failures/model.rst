Model bench failures
====================

Filter fitted with the ring on vctrl
------------------------------------

The first AC run for the filter values drove vctrl with the pump, replica bias and ring attached. The
ring's operating point is its balanced, non-oscillating state, and its small-signal response added a
resonance near 10 MHz, so R read 3.4 to 4.1 kohm between 1 and 10 MHz and the R, C1, C2 fit missed
the admittance by 11.7% (model bench at tt, schematic). The filter is now fitted from a run with only
the pump and loop_filter on vctrl, where the fit holds to 3.8%, and the gate load of the ring and
replica is the difference of the two runs' capacitance between 200 MHz and 1 GHz (0.54 pF at tt).

PFD run stopped by a short time step
------------------------------------

The reset-width run with a 10 ps step ceiling stopped at 45 ns with "Timestep too small" at the branch
of the div source, where the div edge led the reference by 1 ns. With a 5 ps ceiling the same edges
run through, so the run keeps 5 ps and its three cases were moved closer together to hold the CPU time
at about 19 s.

Slowest tuning point with too few periods
-----------------------------------------

Band 0 at 0.65 V runs near 330 MHz, and a 24 ns tuning run left only four periods after the 8 ns
settling time, which the measurement refused. The tuning runs now last 28 ns.

Ring period still creeping during the tuning runs
-------------------------------------------------

At ss the model bench stopped on band 3 at 0.65 V, whose period rose from 2050 ps to 2124 ps over the
ten periods after 8 ns (parameter writer run at ss, schematic). Each tuning point starts from the
ring's balanced operating point, and once the ring oscillates vreg sags by about 3 mV over tens of ns
while the replica amplifier moves vbn, so the period creeps up long after the kick. At tt the same
creep was 0.9% over 25 ns. The runs now last 32 ns, and the frequency is read from the last half of
the periods after 12 ns, where they agree within 2%.
