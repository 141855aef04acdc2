hatchring datasheet
===================

hatchring is a clock-multiplier PLL for SKY130 that multiplies a 50 MHz crystal reference by N = 10 to
14 and delivers 500 to 700 MHz, 600 MHz at N = 12, to the 150 fF clock input of an 8-bit 150 MS/s
pipelined ADC. The oscillator is a four-stage ring of differential delay cells with symmetric loads,
whose tail current is set by a replica-bias amplifier, so the swing tracks the control voltage. The
ring, the replica bias and the charge pump run from the block's own regulator, referenced to the chip's
1.2 V bandgap, and the loop-filter capacitors return to that regulated rail. The divider and the logic
run from the 1.8 V supply, the divider on a buffer of its own. The output buffer, the flip-flop that
retimes div and the PFD run from a quiet branch of the clock path's supply, a capacitance multiplier
that passes about 4% of a 5 MHz ripple, so clk_out swings from 0 to the branch's 1.46 V at ss rather
than to vdd. The loop is type II with a crossover of about 2 MHz, and a
2-bit band code switches weighted segments in every delay cell, in the replica and in the pump. The
logic starts the regulator, calibrates the band with vctrl held at a tap, and watches lock. The
output buffer and its quiet branch are enabled with the regulator (reg_en). While they are disabled,
clk_out is held high and the buffer with its branch draws 0.113 to 0.114 uA at ss, against 59 to 94 uA
enabled with the ring held at its balanced point, where the self-biased stages sit at their threshold
(buffer bench, 16 mismatch samples at ss, signoff sim of the code of commit 91ae7a9). The duty cycle
over the same samples, read at half of clk_out's high level, is 48.61 to 52.14%.

clk_out swings from 0 to the quiet branch's level, 1.53 V at tt, 1.47 V at ss and 1.60 V at ff (buffer
bench, same code), so an ADC on 1.8 V must take its clock through a receiver that switches within
that swing. The branch takes about 22200 um2 and, with the ring running, draws 0.31 to 0.33 mA at tt
and ss (clock supply bench, outside CI). When reg_en rises its gate is already at its settled level,
and vquiet comes within 10 mV of it in 5.3 to 5.8 us, after a dip of about 24 mV.

Block diagram
-------------

::

    vbg 1.2 V -> regulator -> vreg 1.40 V -+-> cp_bias -> charge_pump <- up/dn <- pfd <- ref 50 MHz
                     | pgood               |                 | vctrl            ^
                     v                     |     loop_filter (R, C1, C2 to vreg) | div
    logic <- ref: sequencer, band search,  |                 | vctrl            |
           lock detection, registers       +-> replica_bias -+ vbn           retimer <- tspc_divider
      band[1:0], n[3:0], cal, en --------> +-> ring: 4 x delay_cell                   ^
                                                  stage 3 -> d2s_buffer -> clk_out    | clk_div
                                                  stage 2 -> d2s_buffer --------------+

    vdd_clock -> clock_supply -> vquiet (clk_out's buffer, retimer, pfd); the divider and its buffer on vdd_clock

Pins
----

The analog part is the subcircuit pll (spice/pll.spice) and the logic is the module hatchring_logic
(rtl/hatchring_logic.sv). The control lines between them are listed in both tables. Every logic level
is a 1.8 V CMOS level on vdd. The divider output div, which the logic counts, is an inner net of pll and
not yet one of its pins.

.. list-table:: Analog part (pll)
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 1.8 V
     - supply of the regulator and the logic
   * - vdd_clock
     - supply
     - 1.8 V
     - supply of the clock path, tied to vdd on the chip; a pin of its own so that supply ripple on
       either can be simulated apart. It feeds the divider and the quiet branch (clock_supply), which
       feeds clk_out's buffer, the retimer and the PFD
   * - vss
     - supply
     - ground
     - ground and substrate
   * - vbg
     - in
     - analog, 1.2 V
     - the chip's bandgap voltage, filtered inside the regulator and drawing no DC current
   * - ref
     - in
     - vdd
     - 50 MHz reference into the PFD
   * - clk_out
     - out
     - vdd
     - output clock, 500 to 700 MHz, for a 150 fF load, swinging from 0 to the quiet branch's level
   * - reg_en
     - in
     - vdd
     - enables the regulator, cp_bias, the output buffer and the quiet branch's gate filter
   * - pump_en
     - in
     - vdd
     - enables the charge pump
   * - cal, calb
     - in
     - vdd
     - calibration gate that holds vctrl at vcal, from the load replica of cal_tap, and its complement
   * - band0, band1
     - in
     - vdd
     - band code of the ring, the replica bias and the pump
   * - n0 to n3
     - in
     - vdd
     - divider modulus, 10 to 14
   * - rstb
     - in
     - vdd
     - divider reset, active low
   * - pgood
     - out
     - vdd
     - high while vreg is above the power-good threshold, low while reg_en is low

.. list-table:: Logic (hatchring_logic)
   :header-rows: 1
   :widths: 18 10 14 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - ref_clk
     - in
     - vdd
     - the 50 MHz reference, the same net as ref
   * - rst_n
     - in
     - asynchronous
     - reset, active low, released on the second ref_clk edge after it rises
   * - bandgap_ready
     - in
     - asynchronous
     - the chip's bandgap has reached its final voltage
   * - pgood
     - in
     - asynchronous
     - from the regulator
   * - div
     - in
     - div
     - divider output, counted in its own clock domain
   * - address[2:0]
     - in
     - ref_clk
     - register address
   * - write_data[7:0]
     - in
     - ref_clk
     - register write data
   * - write_strobe
     - in
     - ref_clk
     - write enable, sampled on the rising edge of ref_clk
   * - read_data[7:0]
     - out
     - ref_clk
     - register read data, combinational from address
   * - reg_en, pump_en
     - out
     - ref_clk
     - regulator and pump enables
   * - cal, calb
     - out
     - ref_clk
     - calibration gate and its complement, each from its own flop
   * - band[1:0]
     - out
     - ref_clk
     - band code (band0, band1)
   * - n[3:0]
     - out
     - ref_clk
     - divider modulus (n0 to n3)
   * - bw[1:0]
     - out
     - ref_clk
     - loop bandwidth setting for the charge pump (bw0, bw1)
   * - filter_switch[2:0]
     - out
     - ref_clk
     - switches across the loop filter's resistor segments, 1 closes; all closed while cal is high
   * - rstb
     - out
     - ref_clk
     - divider reset, active low

Every logic output except read_data comes from a flip-flop. bw and filter_switch have no pins on pll
yet, because the pump and the loop filter that take them have no bandwidth setting so far. The logic
reference page gives the filter's switch code for each setting.

Registers
---------

Writes are sampled on the rising edge of ref_clk while write_strobe is high. After reset the logic is
idle with cal asserted and n at 12.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 58

   * - Address
     - Bits
     - Access
     - Reset
     - Function
   * - 0
     - 0
     - read/write
     - 0
     - enable, starts the start-up sequence when set and returns every output to idle when cleared
   * - 0
     - 1
     - read/write
     - 0
     - auto_relock, recalibrates after a loss of lock
   * - 0
     - 2
     - read/write
     - 0
     - force_band, uses the band register instead of the band search
   * - 0
     - 3
     - write
     - 0
     - relock, a write with bits 0 and 3 set recalibrates; reads 0
   * - 1
     - 3:0
     - read/write
     - 12
     - divider modulus N; a write outside 10 to 14 is ignored and sets bad_n
   * - 2
     - 1:0
     - read/write
     - 0
     - a write sets the forced band, a read returns the band in use
   * - 3
     - 0
     - read
     - 0
     - bandgap_ready, synchronised
   * - 3
     - 1
     - read
     - 0
     - pgood, synchronised
   * - 3
     - 2
     - read
     - 0
     - cal_done, calibration has released the loop
   * - 3
     - 3
     - read
     - 0
     - cal_fail, no band came within 9 counts of 64
   * - 3
     - 4
     - read
     - 0
     - reg_fail, pgood did not rise within 256 cycles of reg_en, or fell later
   * - 3
     - 5
     - read
     - 0
     - locked, four lock windows in step
   * - 3
     - 6
     - read, cleared by a write
     - 0
     - lost_lock, sticky, set by every loss of lock
   * - 3
     - 7
     - read, cleared by a write
     - 0
     - bad_n, sticky, set by an ignored divide write
   * - 4
     - 1:0
     - read/write
     - 2
     - bw, loop bandwidth setting from 0 (narrowest) to 3 (widest)
   * - 4
     - 7:2
     - read
     - 0
     - kept for quad_en and quad_trim, which are not built yet; writes are ignored

Unused bits read 0, and so do addresses 5 to 7. While enable is set, a valid write to the divide
register, any write to the band register and a change of force_band each start calibration again. A
write to the mode register never does, whether the loop is locked or calibrating. The sequence and the band search are
described in the logic reference page.

During calibration the gate in the loop filter holds vctrl at vcal, which cal_tap sets from a
diode-connected copy of the delay cell's load. The copy carries 37 uA from 0.2 V over an n+ diffusion
resistor, so a calibrated ring's loads run at one current density whatever the PMOS threshold is, and
the resistor's small corner spread and positive temperature coefficient hold the bands' frequencies at
vcal within a factor of 1.49 over the corners and crossings. A unity-gain buffer drives vcal with at
least 58 uA of sink and 82 uA of source, so vctrl slews from vreg to vcal within the sequencer's wait.
The tap is off while cal is low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.8 V ±5%
   * - Temperature
     - -20 to 85 °C
     -
   * - Bandgap input vbg
     - 1.2 V
     - the chip's bandgap
   * - Reference
     - 50 MHz
     - crystal
   * - Modulus N
     - 10 to 14
     - 500 to 700 MHz, 600 MHz at N = 12
   * - Output load
     - 150 fF
     - the ADC's clock input
   * - Loop bandwidth and phase margin
     - 2 MHz, at least 55°
     - at 600 MHz

The three corners of sign-off are tt (1.8 V, 27 °C, typical passives), ss (1.71 V, 85 °C, high
resistance and capacitance) and ff (1.89 V, -20 °C, low resistance and capacitance).

Every N from 10 to 14 is reached inside the control window (0.30 to 0.80 V) at the three corners and
at the two crossings where the ring is slowest and fastest for a given vctrl, ss_cold (ss, 1.71 V,
-20 °C, passives high) and ff_hot_low (ff, 1.71 V, 85 °C, passives low): the vco bench's range rows
hold at all five. Calibration keeps a band within its 14% tolerance for every N at all five, so
cal_fail stays low over the whole operating range; ff at 85 °C on 1.89 V (12.5%) and ss at -20 °C on
1.89 V (11.0%) were also run (signoff sim of the calibration bench at commit f239b2e, development
corners).

.. list-table:: Band kept at calibration and its error against N x 50 MHz (calibration bench of the clean-clone run of .ci/run at commit d2f04c6, schematic with the extracted pump; the crossings from signoff/crossings.toml in the same run)
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot_low
   * - 10
     - 0, 8.5%
     - 1, 3.7%
     - 0, 8.7%
     - 1, 5.7%
     - 0, 12.1%
   * - 11
     - 1, 2.6%
     - 2, 0.3%
     - 0, 1.2%
     - 2, 0.1%
     - 0, 1.9%
   * - 12
     - 1, 5.9%
     - 3, 2.8%
     - 0, 9.4%
     - 3, 3.8%
     - 0, 6.6%
   * - 13
     - 2, 0.5%
     - 3, 5.1%
     - 1, 3.3%
     - 3, 4.2%
     - 1, 3.2%
   * - 14
     - 3, 3.5%
     - 3, 11.9%
     - 1, 4.1%
     - 3, 11.0%
     - 1, 4.1%

The bands at the tap run at 457.7, 564.3, 647.0 and 724.6 MHz at tt, 391.4 to 616.9 MHz at ss, 543.7
to 862.5 MHz at ff, 376.9 to 622.9 MHz at ss_cold and 560.7 to 830.5 MHz at ff_hot_low (same run).

Results
-------

Each limit is the specification's. The figures come from the clean-clone run of .ci/run at commit
6f94f0d (`bash .ci/run` with an empty HOME, `signoff run` on signoff/crossings.toml,
signoff/hatchring.toml and signoff/pump.toml). The four rows that moved when the deck benches took
the band that calibration keeps come from the run of commit ef18dd0, which gave every other figure of
the table again in every printed digit. The regulator's ripple canceller and the buffer's enable
came later and moved some of these figures; the README's results table holds them from the
clean-clone run of commit b9fca55. The charge pump and
cp_bias are simulated from their extracted layout (capacitance only) wherever a bench holds them, and
every other block from its schematic. Frequencies are in MHz, times in the unit of the limit.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 17 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
     - Run and source
   * - lowest frequency, lowest band, window 0.30 to 0.80 V
     - at most 500 MHz
     - 144
     - 140
     - 168
     - vco
     - CI 6f94f0d, schematic
   * - highest frequency, highest band
     - at least 700 MHz
     - 1138
     - 951
     - 1402
     - vco
     - CI 6f94f0d, schematic
   * - overlap of adjacent bands
     - at least 5%
     - 296
     - 244
     - 316
     - vco
     - CI 6f94f0d, schematic
   * - divider errors at the ring's fastest
     - 0
     - 0
     - 0
     - 0
     - vco
     - CI 6f94f0d, schematic
   * - nearest band to N x 50 MHz at calibration, N = 10 to 14
     - at most 14%
     - 8.5
     - 11.9
     - 9.4
     - calibration
     - CI 6f94f0d, schematic
   * - lock, at tt and at every corner
     - locked
     - locked
     - locked
     - locked
     - loop (band 1, 3 and 0, the bands calibration keeps; stopped at 1.712, 1.422 and 1.672 us)
     - CI 6f94f0d, schematic
   * - divide count error, ten cycles from lock
     - 0
     - 0
     - 0
     - 0
     - cycles
     - CI 6f94f0d, schematic
   * - correction sign, early against late
     - 1
     - 1 (3.86 mV)
     - 1 (4.14 mV)
     - 1 (3.38 mV)
     - cycles (mean vctrl difference)
     - CI ef18dd0, schematic
   * - reference spur at 600 MHz
     - at most -35 dBc
     - -79.3
     - -72.6
     - -70.8
     - loop
     - CI 6f94f0d, schematic
   * - static phase error
     - at most 150 ps
     - 65.4
     - 40.6
     - 32.4
     - loop (window drift -0.43, 0.49 and -0.47 ps a cycle)
     - CI 6f94f0d, schematic
   * - total power, regulator included
     - at most 15 mW at tt
     - 3.86
     - 3.99
     - 3.78
     - loop
     - CI 6f94f0d, schematic
   * - settling, model against transistors
     - at most 20%
     - 8.8 (620 against 680 ns)
     - 10.0 (360 against 400 ns)
     - 16.7 (500 against 600 ns)
     - loop
     - CI 6f94f0d, schematic
   * - phase margin with the PFD's sampling delay
     - at least 55 deg
     - 62.6
     - 62.3
     - 62.0
     - model (band 1, 3 and 0)
     - CI 6f94f0d, model
   * - bandwidth (crossover) at 600 MHz
     - 1.8 to 2.2 MHz at tt
     - 1.96
     - 1.64
     - 2.47
     - model
     - CI 6f94f0d, model
   * - lock time from a preset band
     - at most 20 us
     - 1.44
     - 1.56
     - 1.06
     - model
     - CI 6f94f0d, model
   * - integrated random jitter, 10 kHz to 25 MHz
     - at most 12 ps at tt (stretch 9)
     - 6.88, an estimate
     -
     -
     - model (noise budget, band 1)
     - CI 6f94f0d, model
   * - supply-induced period jitter at the ring
     - at most 5 ps pp at ss
     -
     - 1.00
     -
     - supply (band 3 at 0.556 V)
     - CI ac78f56, schematic
   * - duty cycle into 150 fF, 16 mismatch samples
     - 50 ± 3% at ss
     -
     - 48.60 to 52.15
     -
     - buffer (band 3 at 0.556 V, read at half of clk_out's level)
     - CI ac78f56, schematic
   * - period jitter at clk_out (stretch)
     - at most 5 ps pp at ss
     -
     - 2.46
     -
     - supply (band 3 at 0.556 V, buffer on the quiet branch)
     - CI ac78f56, schematic
   * - regulator PSRR at 1 MHz (stretch)
     - at most -40 dB
     - -28.1, missed
     - -30.2, missed
     - -27.5, missed
     - regulator
     - CI 6f94f0d, schematic
   * - logic bench failures, cases, unknown outputs after reset
     - 0, at least 5, 0
     - 0 failures, 27 cases, 0 unknown
     -
     -
     - logic (one listed miss, cold_ff_hot_low_n10)
     - CI 6f94f0d, RTL and flow
   * - setup and hold slack of the routed logic, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.743 and 0.105 ns
     -
     -
     - flow (0 routing violations)
     - CI 6f94f0d, RTL and flow
   * - pump mismatch over 16 samples, 0.35 to 0.65 V, extracted pump and cp_bias
     - at most 10%
     - 5.41
     - 5.27
     - 5.51
     - pump
     - CI 6f94f0d, extracted layout
   * - pump mismatch over 16 samples, 0.30 to 0.85 V
     - at most 10%
     - 5.53
     - 5.44
     - 5.61
     - pump
     - CI 6f94f0d, extracted layout
   * - calibration against the vco arrangement
     - at most 2% (the project's own row)
     - 0.28
     - 0.33
     - 0.30
     - calibration
     - CI 6f94f0d, schematic
   * - every band starts from vctrl at vreg, no kick
     - at most 40 ns (the project's own row)
     - 31.4
     - 36.0
     - 24.3
     - startup
     - CI 6f94f0d, schematic

The random jitter is an estimate from the ring's impulse sensitivity and the .noise of every block
(noise budget reference page), because ngspice has no periodic noise analysis. Rows marked missed are
stretch rows. At tt the model bench reads the tap in each band, since the higher bands' rings load
vreg, and keeps band 1 as the calibration bench does (562.3 against 643.4 MHz at each band's own
reading); the phase margin is 62.5 to 62.6° in every band at tt. The loop bench finds the band the
same way from the band search's counts and runs in it at every corner. The phase margin rose from
56.3° when the model's vbn term was fitted to a vctrl step forced against ground; fitted to PFD pulses
in the PLL's own arrangement, where vctrl rides on vreg, it is almost nil (model reference page).

Plots
-----

.. figure:: plots/tuning.png
   :width: 100%

   Tuning curves of the four bands over the control window at tt, ss, ff and the two 1.71 V crossings,
   with vcal, the targets from 500 to 700 MHz and the window's ends (schematic with cp_bias extracted,
   tuning bench at commit 3aabb3c, `make tuning` and `make plots`).

.. figure:: plots/lock_transient.png
   :width: 80%

   Lock transient at tt, ss and ff in the band calibration keeps, from the running state with a 2 ns
   reference phase error, transistors against the model (schematic with the extracted pump and cp_bias,
   `make -j3 loop` on a clean clone of commit d235a6f).

.. figure:: plots/phase_noise.png
   :width: 80%

   Output phase noise at 600 MHz by source at tt in band 1, the band calibration keeps, an estimate from
   the noise budget (model bench of the clean-clone run of .ci/run at commit 6f94f0d).

.. figure:: plots/layout_charge_pump.png
   :width: 45%

   Charge pump layout (`make layout-plots` at commit 56324a3, the pump with the wider switches).

.. figure:: plots/layout_cp_bias.png
   :width: 45%

   cp_bias layout (`make layout-plots` at commit 9fb0b12).

.. figure:: plots/supply_rejection.png
   :width: 80%

   vreg ripple and the period jitter of the ring and of clk_out at ss against the frequency of a 50 mV
   ripple on vdd (schematic with the extracted cp_bias, `make supply-sweep` at commit 2db6de5; the
   supply rejection reference page gives the method).

Power by block
--------------

The figures below come from the schematic, in `make power` at commit cd66174, which runs
`signoff sim -j 1 signoff/power/hatchring_power.toml power --corner tt` on benches/power.sp (364 s of
CPU). The deck runs the oscillator path at tt on a clean 1.8 V supply with the band and vctrl preset of
tt (band 1, 0.524 V), so the ring runs at 598.1 MHz. A 0 V source sits in the supply pin of every
block. The PFD and the charge pump run as in lock, with both PFD inputs driven by the 50 MHz reference,
so each cycle gives only the reset-width pulses, and the divider drives a kit inverter in place of the
PFD's div receiver. Every current is averaged over 84 ring periods (seven divider periods) from
167.1 ns, when vreg has settled at 1.4135 V. vctrl moved by -0.16 mV over that window.

A block on vreg is charged its vreg current times the 1.8 V supply, because the regulator's pass device
drops the rest. The regulator's own share is its vdd current less the current it delivers on vreg, and
covers its bias, error amplifier, feedback divider, 120 uA bleed and pgood comparator.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16

   * - Block
     - Supply
     - Current (mA)
     - Power (mW)
   * - regulator, own share
     - vdd
     - 0.255
     - 0.459
   * - cp_bias
     - vreg
     - 0.043
     - 0.077
   * - charge_pump
     - vreg
     - 0.114
     - 0.205
   * - loop_filter (cal low, as in lock)
     - vreg
     - 0.0000012
     - 0.0000021
   * - replica_bias
     - vreg
     - 0.212
     - 0.382
   * - ring (four delay cells)
     - vreg
     - 1.077
     - 1.939
   * - d2s_buffer with 150 fF
     - vdd
     - 0.355
     - 0.639
   * - tspc_divider at N = 12
     - vdd
     - 0.070
     - 0.126
   * - pfd
     - vdd
     - 0.017
     - 0.030
   * - total
     - vdd
     - 2.143
     - 3.857

The total is 0.013 mW (0.3%) under the 3.87 mW of the loop bench at tt in the CI run of commit
23bb81a. The two runs differ in several ways, none of which was measured on its own. In the loop bench
the divider drives the PFD's own receiver and the PFD sees the static phase error of 75.6 ps, its
window lies near 1.15 us with vctrl where the loop holds it, and its total includes the two kit buffers
that drive the static lines. The pump and cp_bias schematics of that commit also carried estimated wire
loads that were removed once the blocks were drawn.

The calibration tap (its divider, reference current, load replica and buffer) draws only while cal is
asserted, so it is not part of the locked total.

Area
----

The charge pump and cp_bias are drawn, and their areas come from signoff's LVS of the extracted layout
(`signoff run signoff/pump.toml --only lvs` at commit 9fb0b12), the bounding box of each top cell. Every other block is a schematic, so its
area is an estimate from its devices, made by `make area` (tools/area_estimate.py), which writes
doc/area.csv. Each transistor's diffusion rectangle (finger width by the gates and source/drain strips
of its fingers, the strip length taken from AD over W) and each poly resistor's body is grown by a halo
on every side. MIM capacitors count their plate area, the second MIM layer being stacked over the first,
and the PFD's kit cells count their LEF size. The halo, 1.556 um, is the one that makes the estimates of
the two drawn blocks add up to their measured total. The MIM capacitance in the table uses the kit's
typical density of 2.0 fF/um2 and 0.19 fF/um of perimeter.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 20 20

   * - Block
     - Placed
     - Devices
     - MIM (pF)
     - Estimate (um2)
     - Measured (um2)
   * - regulator
     - 1
     - 124
     - 22.0
     - 150901
     -
   * - cp_bias
     - 1
     - 44
     -
     - 4545
     - 3987.7
   * - charge_pump
     - 1
     - 48
     -
     - 2500
     - 3056.6
   * - loop_filter
     - 1
     - 6
     - 150.1
     - 38230
     -
   * - cal_tap
     - 1
     - 37
     -
     - 3046
     -
   * - replica_bias
     - 1
     - 38
     -
     - 1161
     -
   * - delay_cell
     - 4
     - 33
     -
     - 1081
     -
   * - d2s_buffer
     - 2
     - 21
     - 0.3
     - 862
     -
   * - tspc_divider
     - 1
     - 92
     -
     - 1494
     -
   * - retimer
     - 1
     - 11
     -
     - 186
     -
   * - clock_supply
     - 1
     - 10
     -
     - 22220
     -
   * - pfd
     - 1
     - 20
     -
     - 401
     -
   * - total
     -
     -
     -
     - 230730
     -

The total counts the drawn blocks at their measured area and the delay cell four times, and comes to
about 0.23 mm2. It is an estimate of the blocks alone. Routing between the blocks and the pads are not
included. The logic, placed and routed by the stock OpenROAD flow, holds 737 standard cells of
9009 um2 on a die of 160.3 um square at 35% core utilisation (about 25700 um2, flow bench at commit
d781be2, logic flow reference page), which brings the whole to about 0.26 mm2. The regulator's 800 pF MOS decoupling
capacitor, doubled to cut the 5 MHz ripple on vreg, takes about 121000 um2 of the estimate and the loop filter's 145 pF C1, stacked on both MIM
layers, about 36000 um2. The quiet branch's three native followers and its 100 pF of MOS gate and
decoupling capacitance take about 22200 um2. The halo fits cp_bias 14% high and the charge pump 18% low, which is the
uncertainty to expect for the analog blocks. The halo makes the grown transistors and resistors 3.51
times their bare area in the charge pump and 4.13 times in cp_bias, but only 1.24 times in the
regulator, whose large devices have little edge for their area. The divider and the PFD's own
inverters are minimum-size devices, grown 19 to 20 times, which a layout would pack more densely than
the guard-ringed mirrors of the drawn blocks, so their estimates are high.
