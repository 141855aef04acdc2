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

The figures are those of the supply bench, read over a window that opens after the start:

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
crosses unity near 1.5 MHz at ss (Regulator, section Stability), so its loop gain at 300 kHz is only
about five, and the vreg ripple there is expected to lie between the quasi-static figure and the
1 MHz figure.

Results
-------

The sweep's points below ran at ss, cp_bias extracted and the rest schematic. The sine points and the
steady pair are runs of tools/supply_sweep.py, the script of ``make supply-sweep``, at commit
2db6de5, and the
square point is ``signoff sim -j 1 signoff/hatchring.toml supply --corner ss`` at commit 4dd4ae1,
whose supply bench is unchanged since. The last column is the change of vreg between the ends of the
window. Every point ran, and none failed.

.. list-table:: Supply ripple of 50 mV pp on vdd at ss
   :header-rows: 1

   * - Ripple
     - Method
     - Window (ns)
     - vreg (mV pp)
     - ring (ps pp)
     - clk_out (ps pp)
     - vreg change (mV)
     - CPU (s)
   * - 100 kHz sine
     - quasi-static
     - 200 to 240
     - 0.362
     - 1.641
     - 1.641
     - 
     - 699 (pair)
   * - 300 kHz sine
     - quasi-static
     - 200 to 240
     - 0.362
     - 1.641
     - 1.642
     - 
     - same pair
   * - 1 MHz sine
     - transient
     - 200 to 1200
     - 2.070
     - 0.879
     - 0.765
     - 0.133
     - 1571
   * - 3 MHz sine
     - transient
     - 200 to 533.3
     - 3.338
     - 1.313
     - 1.444
     - 0.596
     - 850
   * - 5 MHz square, 1 ns edges (specified)
     - supply bench
     - 80 to 470
     - 6.898
     - 2.857
     - 40.014
     - 
     - 645
   * - 10 MHz sine
     - transient
     - 200 to 300
     - 6.234
     - 2.486
     - 3.993
     - 0.591
     - 391
   * - 30 MHz sine
     - transient
     - 200 to 266.7
     - 2.336
     - 1.016
     - 5.729
     - 0.445
     - 435
   * - 100 MHz sine
     - transient
     - 200 to 230
     - 1.543
     - 0.678
     - 17.115
     - 0.254
     - 223

The steady pair read a ring period of 1670.302 ps at 1.71 V and 1671.943 ps at 1.66 V, a buffer delay of
483.67 ps and 501.82 ps, and vreg 0.362 mV apart. The sweep took 4814 s of CPU, the locked loop
1748 s more. The square point's figures equal those that the supply bench's own post script printed in
the same run (2.8567 and 40.014 ps).

Locked loop under ripple
------------------------

The loop bench takes ``--ripple``, which puts the supply bench's square wave (1.71 V down to 1.66 V,
5 MHz, 1 ns edges, from 60 ns) on the loop deck's vdd. Without it the deck is unchanged, byte for
byte. The run is ``signoff sim -j 1 tools/supply_sweep.toml loop_ripple --corner ss``, whose bench is
``python3 benches/loop.py --mode loop --ripple --stop 2e-6``, at commit 4dd4ae1. It measures the
blocks at ss as the loop bench does, then runs the transistor PLL from its lock point with the bench's
2 ns phase error to 2 us on the 33 ps step ceiling of ss, with cp_bias and the charge pump extracted
and the rest schematic. The sweep script reads the last five ripple periods (1 us to 2 us, 50
reference cycles, 600 clk_out periods) from the record. The phase error is the div edge less its ref
edge at the PFD inputs, both at 0.855 V rising, positive when div lags. The time error is the
deviation of the clk_out edges from an ideal 600 MHz grid whose phase is fitted over the window.

.. list-table:: Locked loop at ss with the specified ripple (run of commit 4dd4ae1)
   :header-rows: 1

   * - Figure
     - Value
   * - phase error at the PFD, peak-to-peak
     - 137.7 ps
   * - phase error at the PFD, mean
     - 66.9 ps
   * - clk_out period jitter, peak-to-peak
     - 30.5 ps
   * - clk_out time error, peak-to-peak
     - 104.5 ps
   * - mean phase error, first against last ripple period
     - 3.95 ps apart
   * - CPU
     - 1748 s (blocks 179.5 s, loop 1568.2 s)

The phase error repeats every ripple period from about 0.5 us, jumping at each supply edge and
recovering at the loop's bandwidth, and stays between −1.4 ps and 136.3 ps over the window. The bench's
own figures for its last 30 reference cycles were locked = 1, a settling time of 380 ns and a mean
phase error of 65.6 ps. The clk_out periods lie 16.1 ps long to 14.3 ps short of 1666.67 ps, the
extremes at the supply edges. Between the edges they sit about 2 ps long or short while the loop
corrects the phase. Their median deviation of 1.5 ps includes the interpolation error of the 33 ps
step ceiling, and no run at a finer step separates the two. The design review (F12) reported 139 ps pp
of phase error and 37.5 ps pp of clk_out period from a 3.2 us run with clean band lines. Here the
logic lines come from kit buffers on the rippled vdd, as in every loop bench run.

Reading the sweep
-----------------

vreg follows the ripple most at 10 MHz (6.2 mV pp), above the regulator's unity-gain frequency, and
less at 100 MHz, where the decoupling on vreg takes over. At 1 MHz its 2.07 mV pp is 27.7 dB below the
ripple. The ring's period jitter stays under 2.5 ps pp for every sine, and the specified square wave
gives the largest figure, 2.86 ps.

clk_out's jitter grows with the ripple's slope, not with vreg. The buffer runs on the raw vdd, and its
delay is 18.2 ps longer at 1.66 V than at 1.71 V, so what it adds to one period is its delay change
over that period. A sine at 100 MHz moves vdd by up to 26 mV in a period (17.1 ps), and the square
wave's 1 ns edges move it the full 50 mV in one period (40.0 ps). In the locked loop the same edges
reach the div edge through the divider and the PFD on vdd, so the phase error jumps at each edge and
the loop carries the correction onto clk_out within its bandwidth, which gives the 104.5 ps of time
error.

Note that the steady pair's ring periods differ by 1.64 ps, while the 1 MHz sine, with more vreg
ripple, spreads the ring's periods by only 0.88 ps. The ring's vreg sensitivity at ss in the model
parameters (hatchring/model_params.json, 152.7 MHz/V, about 0.42 ps/mV) accounts for 0.15 ps of the pair's difference. Most of
that difference therefore comes through a path from vdd that is slower than 1 us and that these runs
do not identify, and the 100 kHz and 300 kHz figures are the limit at DC rather than a bound at those
frequencies.

The steady runs show vreg still falling by about 0.3 mV in each 100 ns at 200 ns, by the same amount at
both supply levels. The sine points' vreg change over their windows (0.13 to 0.60 mV) includes this
tail, so their vreg figures can be high by up to that much.

Files
-----

``make supply-sweep`` runs every point and the closed loop, two simulations at a time, writes
doc/supply_sweep.csv and draws doc/plots/supply_rejection.png with tools/plot_supply_rejection.py.
A point whose run or measurement fails stays in the results with the reason in its status, and the
script then exits non-zero. ``--only`` reruns some points, and ``--reuse`` reads the records already
in build/supply_sweep. Neither CI nor signoff/pending reads these results.

.. image:: plots/supply_rejection.png
