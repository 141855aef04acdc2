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

The ADC samples on clk_out, so the figure that matters to it is clk_out's time error against an
ideal 600 MHz grid, not its period jitter. The loop bench takes ``--ripple supply``, ``--ripple
regulator`` or ``--ripple clock``, which put the supply bench's square wave (vdd down by 50 mV, 5 MHz,
1 ns edges, from 60 ns) on the whole supply, on the regulator's input alone (with the band, enable
and reference lines) or on the clock path alone. The clock path is the PFD, the divider and the
output buffer, which have a supply pin of their own at the top level (vdd_clock), and the divider's
modulus lines, which then come from kit buffers on that pin. The three split the time error into
the ring's pushing through vreg and the delays of the divider, PFD and buffer. Without ``--ripple``
the deck ties vdd_clock to vdd and is otherwise unchanged.

A ripple run measures the blocks as the loop bench does and runs the transistor PLL from its lock
point with the bench's 2 ns phase error. It is checked at the end of every ripple period from the
model's settling time plus the 30-cycle window, and stops once the mean phase error of the first and
last of the last four ripple periods agree within 5 ps, or at 5 us. The figures are read over those
four periods (800 ns, 40 reference cycles, 480 clk_out periods). The phase error is the div edge less
its ref edge at the PFD inputs, at vdd/2 rising, positive when div lags. The time error is the
deviation of the clk_out edges from an ideal 600 MHz grid whose phase is fitted over the window.
``make supply-sweep`` runs the three at ss and ff (tools/supply_sweep.toml, benches loop_ripple,
loop_ripple_regulator and loop_ripple_clock). cp_bias and the charge pump are extracted and the rest
schematic.

.. list-table:: Locked loop at ss under the square wave, peak to peak over four ripple periods
   :header-rows: 1

   * - Ripple on
     - Design
     - clk_out time error
     - clk_out period jitter
     - Phase error at the PFD
     - Window
     - CPU
   * - whole supply
     - before
     - 101.5 ps
     - 32.1 ps
     - 131.2 ps
     - 1.46 to 2.26 us
     - 668 s
   * - regulator's input
     - before
     - 59.6 ps
     - 7.0 ps
     - 56.3 ps
     - 1.46 to 2.26 us
     - 682 s
   * - clock path
     - before
     - 50.9 ps
     - 30.5 ps
     - 85.8 ps
     - 1.26 to 2.06 us
     - 629 s
   * - whole supply
     - after
     - 36.7 ps
     - 31.2 ps
     - 71.7 ps
     - 0.86 to 1.66 us
     - 520 s
   * - regulator's input
     - after
     - 30.5 ps
     - 5.4 ps
     - 26.1 ps
     - 0.86 to 1.66 us
     - 535 s
   * - clock path
     - after
     - 51.2 ps
     - 30.8 ps
     - 86.4 ps
     - 0.46 to 1.26 us
     - 438 s
   * - whole supply
     - retimed, quiet branch
     - 32.9 ps
     - 4.7 ps
     - 32.2 ps
     - 0.86 to 1.66 us
     - 658 s
   * - regulator's input
     - retimed, quiet branch
     - 29.5 ps
     - 4.8 ps
     - 25.8 ps
     - 0.86 to 1.66 us
     - 698 s
   * - clock path
     - retimed, quiet branch
     - 13.4 ps
     - 4.4 ps
     - 12.1 ps
     - 0.46 to 1.26 us
     - 617 s

.. list-table:: Locked loop at ff under the square wave, peak to peak over four ripple periods
   :header-rows: 1

   * - Ripple on
     - Design
     - clk_out time error
     - clk_out period jitter
     - Phase error at the PFD
     - Window
     - CPU
   * - whole supply
     - before
     - 71.6 ps
     - 25.7 ps
     - 84.1 ps
     - 1.26 to 2.06 us
     - 977 s
   * - regulator's input
     - before
     - 42.7 ps
     - 3.7 ps
     - 42.9 ps
     - 1.26 to 2.06 us
     - 982 s
   * - clock path
     - before
     - 38.4 ps
     - 26.0 ps
     - 51.0 ps
     - 1.26 to 2.06 us
     - 998 s
   * - whole supply
     - after
     - 55.3 ps
     - 25.5 ps
     - 70.7 ps
     - 1.26 to 2.06 us
     - 940 s
   * - regulator's input
     - after
     - 25.3 ps
     - 2.4 ps
     - 24.5 ps
     - 1.26 to 2.06 us
     - 940 s
   * - clock path
     - after
     - 38.9 ps
     - 25.6 ps
     - 52.8 ps
     - 1.26 to 2.06 us
     - 937 s
   * - whole supply
     - retimed, quiet branch
     - 27.7 ps
     - 3.7 ps
     - 25.8 ps
     - 1.26 to 2.06 us
     - 1171 s
   * - regulator's input
     - retimed, quiet branch
     - 27.1 ps
     - 3.8 ps
     - 25.6 ps
     - 1.26 to 2.06 us
     - 1200 s
   * - clock path
     - retimed, quiet branch
     - 10.4 ps
     - 3.0 ps
     - 8.3 ps
     - 1.26 to 2.06 us
     - 1301 s

"Before" is the code of commit 220a1f9 at ss and of commit 1737bad at ff, which hold the same circuit
(signoff sim of the three benches). "After" is the
regulator with its ripple canceller and 800 pF on vreg, with the output buffer's enable, at the code of
commit e7d1cb0. "Retimed, quiet branch" adds the flip-flop that retimes div on clk_out and the quiet
branch that feeds the output buffer, the flip-flop and the PFD, at the code of commit b877b18. In every
run the last four ripple periods repeated within 1.9 to 4.9 ps. The CPU is each bench's whole run on
the 8-core machine with other simulations beside it. Every figure is from the schematic with the
extracted pump and cp_bias.

With div retimed and the clock path's edges on the quiet branch, the clock path alone gives 13.4 ps pp
at ss and 10.4 ps at ff, against 51.2 and 38.9 ps. clk_out's period jitter falls from about 31 ps pp to
under 5 ps in every run, since the buffer's delay no longer follows vdd. The ring's pushing through vreg
is now most of the time error, 29.5 ps pp at ss and 27.1 ps at ff. The clock path's 13.4 ps at ss is
partly the loop still settling from its 2 ns step, because its run stops at the first whole ripple
period that repeats: fitted against a grid with a slow quadratic drift, clk_out's time error in that
window spans 9.7 ps, and over each single ripple period 5 to 13 ps.

.. list-table:: clk_out time error at ss under the square wave in the model, peak to peak
   :header-rows: 1

   * - Term
     - Regulator before (code of commit 1737bad)
     - Regulator after (code of commit d8729c1)
   * - ring through vreg alone
     - 58.5 ps (transistors 59.6 ps)
     - 17.3 ps (transistors 30.5 ps)
   * - clock path alone
     - not printed then
     - 29.9 ps (transistors 51.2 ps)
   * - all (clk_time_error_pp_ps)
     - 87.8 ps (transistors 101.5 ps)
     - 23.4 ps (transistors 36.7 ps)
   * - phase error at the PFD
     - 107.5 ps (transistors 131.2 ps)
     - 47.4 ps (transistors 71.7 ps)

The model bench prints these at ss from the block runs it makes there (signoff sim of the model
bench). With the old regulator the model agreed with the transistors within 14% on the whole and 2% on
the ring's term. With the new one it reads 36% low on the whole and 43% low on the ring's term: the
regulator's small-signal transfer, which the model takes, no longer holds the ripple that the square
wave's 1 ns edges leave on vreg once the canceller has removed most of the rest, and the regulator-side
run also carries the ripple on the band and enable lines. The clock_time_error row of the project's
own configuration (at most 10 ps pp, stretch) is open on the pending list.

On a 40 MHz input, SNR from time error alone is −20 log(2π f σ). Between a triangle and a square of
the same peak-to-peak value, the 32.9 ps pp at ss with div retimed and the quiet branch is 9.5 to
16.5 ps rms, which limits the SNR to 47.7 to 52.4 dB against the ADC's own 49.9 dB. The 36.7 ps pp
with the new regulator alone gave 46.7 to 51.5 dB, and the 101.5 ps pp before it 37.9 to 42.7 dB. At ff
the 27.7 ps pp gives 49.2 to 53.9 dB, against 43.2 to 47.9 dB for 55.3 ps pp and 40.9 to 45.7 dB for
71.6 ps pp.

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

``make supply-sweep`` runs every point and the six locked-loop runs, two simulations at a time, writes
doc/supply_sweep.csv and draws doc/plots/supply_rejection.png with tools/plot_supply_rejection.py.
A point whose run or measurement fails stays in the results with the reason in its status, and the
script then exits non-zero. ``--only`` reruns some points, and ``--reuse`` reads the records already
in build/supply_sweep. Neither CI nor signoff/pending reads these results.

.. image:: plots/supply_rejection.png
