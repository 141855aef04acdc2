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

With the 4 us gate filter vquiet takes 26 us at tt and 29 us at ss from the start of a 1 us vdd
ramp to come within 10 mV of its final value (ring stopped), which is longer than the 20 us
lock-time budget. The filter's time constant is set by the 5 MHz triangle on the gate, so a faster
start needs the resistor bypassed while the loop is held in reset. That needs an enable port, which
has not been added.
