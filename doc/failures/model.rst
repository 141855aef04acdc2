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

Settling times of model and transistors apart by more than 20%
--------------------------------------------------------------

After the 2 ns phase step at tt the transistors settled within 100 ps in 520 ns and the model in
660 ns, 26.9% apart (loop bench at tt, commit f01dd78, 1.7 us run). Three causes were seen in the
records. The transistor ring starts from its kick as the divider is released, and its first div
period is 19.08 ns instead of 20 ns, so the phase error grows from -2192 ps to -3110 ps at the second
edge while the model's falls to -1769 ps. The ring in the loop settles 2 mV higher on vctrl than the
model's lock point from the tuning runs (0.5469 V against 0.5451 V on the zero node). The transistors'
overshoot decays more slowly, from 169 ps at 320 ns to 77 ps at 1.1 us, which puts the 100 ps crossing
on a shallow tail where a few ps of difference move the settling time by 100 ns or more.

Starting the model from the transistors' phase error and filter voltages 40 ns after the first edge
made it worse (91.7% at tt, 32.6% at ss), because the 2 mV offset then enters the model as a frequency
step, so the model keeps the common start. Relative to its final value the transistors' overshoot is
smaller than the model's (131 ps against 241 ps) but decays with about 640 ns against 290 ns. The ring
follows vctrl through the replica amplifier and vreg, whose settling shows as the period creep in the
tuning runs, and the model has no such path. Which of these sets the difference at tt is not yet
known, and the row stays missed at tt while it met at ss (8.9%) and ff (15.2%).
