Supply rejection over ripple frequency
======================================

Supply ripple reaches the output clock by two paths. The regulator passes part of it to vreg, which
supplies the ring, the replica bias and cp_bias, so the ring's period moves with vreg. The d2s buffer,
the divider and the PFD run on the raw 1.8 V, so the buffer's delay moves with vdd itself and adds its
change over each period to clk_out. The specification's supply row holds the ring's period jitter at
ss under a 50 mV, 5 MHz square wave with 1 ns edges, which the supply bench measures in open loop. The
sweep below repeats that bench over ripple frequency, and one closed-loop run gives what the ADC sees
with the specified ripple on vdd.

Every figure on this page comes from transistor simulations at ss (1.71 V, 85 °C, high resistors and
capacitors). cp_bias is simulated from its extracted layout, and in the closed loop the charge pump
too, because signoff/hatchring.toml gives their layout keys (each run's cells.spice says "extracted by
Magic" for them). Every other block is its schematic.

Method
------

Each point runs the supply bench's circuit: the regulator, cp_bias, the loop filter holding vctrl with
the pump idle, the replica bias and the ring, with the d2s buffer, the 150 fF load and the divider on
clk_out, and every logic line through a kit buffer on the rippled vdd. The ripple is 50 mV pp and
takes vdd from 1.71 V down to 1.66 V. tools/supply_sweep.py writes one deck for each point from
benches/supply.sp, changing only the supply source, the stop time and the include paths, and runs it
with ``signoff sim -j 1 tools/supply_sweep.toml supply_point --corner ss -D point=NAME``. The 5 MHz
square point is the supply bench itself, ``signoff sim -j 1 signoff/hatchring.toml supply --corner
ss``. Every run uses 8 ps steps, as the supply bench does.

The figures are read over a window of whole ripple periods, and are those of the supply bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - vreg ripple
     - peak-to-peak of vreg over the window
   * - ring jitter
     - peak-to-peak spread of the periods between rising crossings of p3 − n3r through 0 V
   * - clk_out jitter
     - peak-to-peak spread of the periods between rising crossings of clk_out through 0.855 V

A sine starts at its peak at 60 ns, so the supply has no step. The ring's start from its initial
condition lifts vreg by about 2 mV until about 130 ns, so the sine points are read from 200 ns over
one to three periods. The square point keeps the supply bench's window from 80 ns to 470 ns. The
result of each sine point gives how far vreg ends from where it began over its window, since a
settled response repeats every period.

A whole period at 100 kHz or 300 kHz would take 10 or 3.3 us at 8 ps steps. These two points are
quasi-static instead. Two runs hold vdd steady at 1.71 V and at 1.66 V and give, from 200 ns to 240 ns,
the mean vreg, the mean ring period and the mean delay from a ring crossing to its clk_out edge. For
a sine of 50 mV pp at frequency f, the vreg ripple is the difference of the two vreg levels and the
ring's spread is the difference ΔT of the two periods. clk_out adds the buffer's delay change Δd over
one period T, which is in quadrature with the ring's term, so its spread is
sqrt(ΔT² + (2π f T Δd)²). Note that the steady runs give the regulator's rejection at DC. Its loop
crosses unity near 1.5 MHz at ss (regulator page, stability), so its loop gain at 300 kHz is only
about five, and the vreg ripple there is expected to lie between the quasi-static figure and the
1 MHz figure.

Results
-------

RESULTS_TABLE

LOOP_SECTION

Reading the sweep
-----------------

READING

Files
-----

``make supply-sweep`` runs every point and the closed loop, two simulations at a time, writes
doc/supply_sweep.csv and draws doc/plots/supply_rejection.png with tools/plot_supply_rejection.py.
A point whose run or measurement fails stays in the results with the reason in its status, and the
script then exits non-zero. ``--only`` reruns some points, and ``--reuse`` reads the records already
in build/supply_sweep. Neither CI nor signoff/pending reads these results.

.. image:: plots/supply_rejection.png
