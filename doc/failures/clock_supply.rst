Quiet clock supply: design failures
===================================

The quiet branch (spice/clock_supply.spice) is a capacitance multiplier. A native follower from vdd
has its gate on a poly resistor and MOS capacitor, and vquiet carries MOS decoupling for the clock
edges. benches/clock_supply.sp loads it with the whole d2s buffer (driving 150 fF, the divider's clock
and 10 fF of wire), a dfxtp_1 retiming flip-flop clocked from clk_out and the PFD at 50 MHz. It runs
through tools/clock_supply.toml, which CI never runs, with
``signoff sim -j 1 tools/clock_supply.toml clock_supply --corner C --samples 0 --out DIR``.

One native device passes too much of vdd
----------------------------------------

A single nfet_03v3_nvt at its longest bin (l 0.9 um) and 0.4 mA passed 3.2 to 3.5 mV of a 50 mV vdd
step to its source at tt and ss (operating points in a probe deck on the kit models, 200 to 1600 um
wide), about 6.5%. That alone exceeds the 2 mV pp target, and a decoupling capacitor cannot filter it
at 5 MHz, because the follower's source resistance is only about 130 ohm. The kit models stop at
l 0.9 um, so three devices are placed in series with one gate. At 1600 um each they pass 1.32 mV
(tt) and 1.46 mV (ss) of the step. The stack costs about 60 mV of extra drop.

The drop is set by the body effect
----------------------------------

The native device sits in the substrate, so its source at about 1.5 V raises its threshold. The drop
from vdd at 0.4 mA is 0.22 to 0.31 V for one device, falling only about 35 mV for each doubling of the
width. With the stack it is 266 mV at tt and 240 mV at ss in the bench. No node above vdd is
available for the gate, so the drop can only be traded against width and stack depth.

Gate pulled away from its settled value
---------------------------------------

The first bench started the gate at the mean of the rippled vdd with an initial condition. The clock
loads then pulled vquiet down from its unloaded operating point, and the follower's gate-source
capacitance (comparable to the 40 pF filter) dragged the gate 12 mV below vdd's mean, from where it
crept back by 0.4 mV per ripple period. The bench now holds the gate at vdd's mean through a switch
until 200 ns, when vquiet has settled, and the gate moves by under 0.01 mV from one ripple period to
the next.

Ripple sampled at the clock edges
---------------------------------

vquiet sampled at every rising input edge swung by 4.9 mV pp at tt and 5.3 mV at ss. Most of it is
not the 5 MHz ripple but the 50 MHz pattern of the PFD's, the flip-flop's and the divider's pulses,
which falls on a different clock edge in each reference period. The bench therefore reports the 5 MHz
ripple from vquiet averaged over each 20 ns reference period (12 clock periods) and prints the
edge-sampled figure beside it.

Start-up
--------

With the 4 us gate filter vquiet took 26 us at tt and 29 us at ss from the start of a 1 us vdd
ramp to come within 10 mV of its final value (ring stopped), which is longer than the 20 us
lock-time budget. The branch now has an enable: while en is low, a pfet across the filter holds the
gate at vdd, which is also its settled level, so vquiet is up when en rises. From en rising with the
ring running, vquiet comes within 10 mV of its settled level in 5.34 us at tt and 5.82 us at ss, after
a dip of 24.6 and 23.6 mV while the load step drags the gate down through the followers'
gate-source capacitance (clock supply bench at tt and ss, with the enable). The branch then draws
325 and 308 uA, and 0.65 uA with en low.

A buffer on the branch stops at the ring's fastest point
--------------------------------------------------------

With the whole clock path on the branch, the vco bench's divider at the ring's fastest point gave no
div edge at ss_cold (signoff sim of the crossings' vco bench, commit b877b18). The branch sits at
about 1.45 V there, 0.26 V below vdd, and at 1463 MHz clk_out stayed between 1.44 and 1.46 V: the
buffer's input pair, loaded by a pmos mirror from the branch, leaves saturation. With the input
stage moved to vdd the later stages still swung only part of the way, and doubling their widths gave
a clock from 0.45 to 1.44 V, which the divider on vdd did not count. The divider therefore takes a
buffer of its own on the clock path's pin, fed from ring stage 2, and clocks the retimer, while
clk_out's buffer on the branch drives only the ADC; at the 600 MHz operating point at ss_cold
clk_out still swings from 0 to 1.44 V. The fast run and the loads of the clock supply bench are still
those of the arrangement before, with the divider clocked from clk_out.
