Divider
=======

The divider counts n cycles of the output buffer's clock for every rising edge of div, for n from 10
to 14. A divide-by-2/3 prescaler runs at the clock rate, and a five-state counter runs at the
prescaler's output rate. The prescaler divides by 3 in s of the five counter states and by 2 in the
others, so n = 2 x 5 + s with s from 0 to 4. Only the two prescaler flip-flops and a local clock
inverter switch at the clock rate. The block has 92 transistors, against 144 in the synchronous down
counter it replaces, and runs on the 1.8 V supply.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - clk
     - input
     - full-swing clock from the divider's own buffer, counted on its falling edges
   * - n0 to n3
     - input
     - modulus n, static, 10 to 14 (n3 is not used)
   * - rstb
     - input
     - reset, active low
   * - div
     - output
     - high for one counter state (2 or 3 clock cycles), into the retiming flip-flop

Prescaler
---------

The prescaler is two TSPC flip-flops clocked by cp, the local inverse of clk. The first holds a and
its input stage is the NOR of a and z, the second holds b and its input stage is the NAND of a and
rstb. z is the NOR of b and mcb, so it is high in the second state when the counter asks for a
division by 3. The inverter on clk is sized with its trip point raised towards the middle of the
clock swing, because at ss and -20 C the output buffer's clock is shallow and its low phase is the
shorter one near 2 GHz. Sampling on the falling edge of clk gives the flip-flops' input stages the
longer phase. clk now carries the inverter's 5.5 um of gate instead of the prescaler's 11.5 um of
clock gates.

.. list-table::
   :header-rows: 1

   * - State
     - a
     - b
     - Next, mcb high
     - Next, mcb low
   * - first
     - 1
     - 1
     - second
     - second
   * - second
     - 0
     - 0
     - first
     - third
   * - third
     - 0
     - 1
     - first
     - first

The fourth state, a high with b low, leads to the second.

Counter
-------

The counter is clocked by ck, a buffered by two inverters, so it steps when the prescaler enters its
first state. The mode for the next decision, two clock cycles later, is then decoded from the new
counter state. Its three flip-flops hold u, v and w with u+ = NOR(v, not w), v+ = not w and w+ = not
u. mcb is a single complex gate, not(n0.u.w + n2.(v + n1.u)), whose static n inputs sit at the
supply side of each stack. div is the NAND3 of u, w and rstb, followed by an inverter.

.. list-table::
   :header-rows: 1

   * - Order
     - uvw
     - div
     - Divide by 3 when
   * - 1
     - 101
     - high
     - n0 = 1, or n2 = n1 = 1
   * - 2
     - 100
     - low
     - n2 = n1 = 1
   * - 3
     - 010
     - low
     - n2 = 1
   * - 4
     - 011
     - low
     - n2 = 1
   * - 5
     - 001
     - low
     - never

The three unused states lead into the cycle within two steps.

Reset and first edge
--------------------

While rstb is low, both prescaler input stages are held high, so the prescaler sits in its first
state from the first falling clock edge on, and ck stays high. u and w are then set and v cleared
through their dynamic nodes, which puts the counter in state 101, and div is held low by the NAND3.
The clock must run during reset for these states to load.

div rises as rstb rises, 146 ps after rstb crosses half the supply at tt (divider bench at tt, the
old counter took 107 ps in the same bench). The next rising edge follows the n-th falling clock edge
after the release, so the first period holds n clock edges as it did with the old counter, and every
later period is exactly n cycles. A one-divider probe at tt, 2.9 GHz and n = 13 counted 13 falling
clock edges in the first period as in the next two.

Retiming
--------

The divider has a d2s buffer of its own on the clock path's 1.8 V pin, fed from ring stage 2, while
clk_out's buffer feeds only the ADC. clk_out's buffer runs on the quiet branch, whose drop leaves a
buffer no margin at the ring's fastest point at ss and -20 C (1463 MHz): there its input pair leaves
saturation and clk_out stops, which would stop div and hold the loop at the rail.

div is retimed by a true single-phase flip-flop (spice/retimer.spice) clocked on the rising edge of the
divider's clock, and the flip-flop's output is the PFD's div. The divider changes div after a falling
clock edge, so the flip-flop has half a clock period of setup. The edge that reaches the PFD then
follows the clock by one flip-flop's delay, on the quiet branch with the PFD, where it followed it by
the divider's 1.5 ns (0.80 ps per mV of vdd) before (model bench at ss, clock path run, clean-clone
run of .ci/run at commit b9fca55). The flip-flop runs on the quiet branch with the output buffer and the PFD. It has no reset,
since div is low in the divider's reset and the first rising clk_out loads it. The first div edge
after the release therefore comes on the clock edge that follows the divider's own.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
   * - local clock inverter
     - 2
     - pmos 4 um, nmos 1.5 um
   * - prescaler flip-flop a (NOR input, reset)
     - 13
     - input stack pmos 3 um, other devices 1 to 2 um
   * - prescaler flip-flop b (NAND input, reset)
     - 11
     - 1 to 2 um
   * - mode gate z
     - 4
     - pmos 2 um, nmos 1 um
   * - counter clock buffer
     - 4
     - 0.84/0.42 um, then 2/1 um
   * - counter flip-flops, w complement, reset
     - 34
     - 0.42 to 0.84 um
   * - mode decode mcb
     - 14
     - pmos 1.5 um, nmos 1 um
   * - reset inverter
     - 2
     - 0.42 um
   * - output NAND3 and inverter
     - 8
     - NAND3 nmos 1.5 um, output 2/1 um

Every device is 0.15 um long, with junction areas and perimeters of a 0.29 um diffusion, and each
internal net carries its estimated wire load.

Speed
-----

The ring's fastest point (top band, vctrl at 0 V) must lie at least 20% below what the divider can
count, because a divider that stops leaves div low and the loop at the rail. The divider bench
drives each of five dividers (n = 10 to 14) from its own output buffer, loaded with 150 fF and the
PFD's inv_1 receiver. The buffers take a differential sine at 1.0 V common mode and 0.25 V
amplitude. A modulus passes a clock frequency when 21 div periods after the first each hold exactly
n clock periods. The sweep starts near 1.2 times the ring's fastest point as it was known before
these runs, and steps up until every modulus fails. Every figure below is from the schematic, at
commit c015c46.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd
     - Ring's fastest point
     - Sweep start
     - Every modulus passes up to
     - First failing sweep point
     - Margin
     - CPU time
   * - tt
     - 1.80 V
     - 1691.5 MHz
     - 2029 MHz
     - 3086 MHz
     - 3549 MHz, every modulus
     - 1.82
     - 1302 s
   * - ss
     - 1.71 V
     - 1370.7 MHz
     - 1646 MHz
     - 2410 MHz
     - 2651 MHz, n = 11, 13 and 14
     - 1.76
     - 1275 s
   * - ff
     - 1.89 V
     - 2123.5 MHz
     - 2549 MHz
     - 3877 MHz
     - 4458 MHz, every modulus
     - 1.83
     - 1010 s
   * - ss_cold (ss, -20 C)
     - 1.71 V
     - 1463.5 MHz
     - 1757 MHz
     - 2126 MHz
     - 2339 MHz, every modulus
     - 1.45
     - 738 s
   * - ss_cold (ss, -20 C)
     - 1.66 V
     - 1462.8 MHz
     - 1757 MHz
     - 1933 MHz
     - 2126 MHz, every modulus
     - 1.32
     - about 510 s
   * - ff_hot_low (ff, 85 C)
     - 1.71 V
     - 1767.7 MHz
     - 2122 MHz
     - 3227 MHz
     - 3711 MHz, every modulus
     - 1.83
     - 1079 s

The margin is the highest passing clock over the ring's fastest point. The sweep steps by 15% at tt,
ff and ff_hot_low and by 10% at ss and ss_cold. At ss, moduli 10 and 12 also passed 2651 MHz. The
ring's fastest points come from the vco bench (runs below), except at ss_cold at 1.71 V and at
ff_hot_low, which are from the crossings page. CPU time is the user and system time of the ``signoff
sim`` process and its ngspice child on one thread, on 8 cores shared with other simulations, except
for ss_cold at 1.66 V, whose ngspice child was sampled every 5 s.

At every first failing point except that of ss, every modulus failed at once. At tt a one-divider
probe at 3549 MHz (n = 10) found clk from the output buffer swinging only from 0.58 to 1.83 V with
1.3 rising edges per ns, so there the buffer stops passing the clock before the divider fails. The
limits in the table are those of the buffer and divider together.

Power
-----

At 600 MHz with n = 12 at tt, the divider draws 125.6 uW from its own supply, against 154.1 uW for
the old counter in the same bench with the dividers released at 2 ns (divider bench at tt,
schematic, the old counter taken from commit 0aea4aa). In the same runs every modulus from 10 to 14
divided exactly over 21 periods at 600 MHz. The first version, without the local clock inverter and
with narrower input stages and decode (commit 3c6b7c2), drew 84.1 uW in the same bench.

Oscillator bench
----------------

The vco bench runs the divider at n = 10 behind the ring at its fastest point (top band, vctrl at 0
V) and counts wrong divider periods. With the new divider it gave the figures below (schematic,
commit c015c46).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest point
     - Divider errors
     - Other rows
     - CPU time
   * - tt
     - 1691.5 MHz
     - 0
     - met
     - 242 s
   * - ss
     - 1370.7 MHz
     - 0
     - met
     - 210 s
   * - ff
     - 2123.5 MHz
     - 0
     - met
     - 206 s
   * - ss_cold, 1.66 V
     - 1462.8 MHz
     - 0
     - met
     - 185 s

The runs were ``signoff sim signoff/hatchring.toml vco --corner CORNER`` for tt, ss and ff, and
``signoff sim crossings/hatchring_crossings.toml vco --corner ss_cold --at vdd=1.66`` for the last.
The old counter's vco runs took 234, 264 and 254 s at tt, ss and ff on the same shared machine (CPU
time of the benches), so the smaller divider saves little there.

In the loop
-----------

The cycles bench with the new divider gave no count error and a mean vctrl difference, late against
early, of 3.87 mV at tt and 3.04 mV at ss_cold (``signoff sim signoff/hatchring.toml cycles --corner
tt`` and the crossing configuration at ss_cold, schematic, the divider of commit c015c46, 386 s and
395 s of CPU). The old counter gave 3.04 mV at ss_cold on the crossings page. The output buffer
bench, which loads clk_out with a divider, gave a duty cycle of 51.25% at tt and 51.23% at ss in its
nominal runs (``--samples 0``, 63 s and 60 s).

The path from clk to div now has six stages (local inverter, prescaler flip-flop, two clock
inverters, counter flip-flop, NAND3 and output inverter) against three in the old counter, and every
stage runs on the 1.8 V supply, so the div edge may move more with supply ripple. The supply bench
measures the ring and clk_out, not div. With the new divider as load it gave 2.86 ps pp at the ring
and 40.0 ps pp at clk_out at ss (``signoff sim signoff/hatchring.toml supply --corner ss``,
schematic, 689 s of CPU), against 2.86 and 40.8 ps in the CI run of commit 6859ef7. The time error
of div under ripple in closed loop is not measured here.

Running the bench
-----------------

benches/divider.sp is not part of the sign-off configuration. crossings/hatchring_crossings.toml
holds a bench entry named divider for it, and ``make divider`` runs it with its default sweep at tt,
ss, ff, ss_cold, ff_hot_low and ss_cold at 1.66 V, each into its own folder under build/divider. A
single run with other sweep settings is, for example

.. code-block:: sh

   signoff sim crossings/hatchring_crossings.toml divider --corner ss_cold --at vdd=1.66 --at fstart=1.757e9 --at fstep=1.1 --at check600=0 -j 1

The parameters are fstart, fstep and fstop for the sweep and check600 for the 600 MHz run. The 600
MHz run prints errors_600, first_delay_ps and power_600_uw, and the sweep prints fmax10_mhz to
fmax14_mhz and their lowest, fmax_mhz. A measurement that finds no edge leaves its period at -1,
which counts as a wrong period.
