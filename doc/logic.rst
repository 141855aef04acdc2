Logic
=====

The logic starts the PLL, picks the oscillator band, watches lock and holds the control registers.
It is synthesisable SystemVerilog in rtl/, one module per file, with hatchring_logic as the top. Every
flop is clocked from ref except the div edge counter, which is clocked from div. rst_n resets every flop
at once and is released through a two-flop synchroniser, so the logic leaves reset on the second ref edge
after rst_n rises. Register writes must wait for that edge.

.. list-table:: Modules
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Contents
   * - hatchring_logic
     - top level, wiring only
   * - reset_sync
     - asynchronous assertion and synchronised release of rst_n
   * - bit_sync
     - two-flop synchroniser for bandgap_ready and pgood
   * - div_counter
     - 10-bit count of div rising edges, held in Gray code in its own flops, with the increment cut into
       groups of four bits
   * - count_sync
     - Gray count into the ref domain (falling then rising edge of ref) and back to binary
   * - sequencer
     - start-up, band search and release state machine, and the analog control outputs, the bw and
       filter_switch lines included
   * - band_search
     - distance of each band's count from 64 and the nearest band so far
   * - lock_detect
     - running div and reference counts, lock and loss of lock
   * - registers
     - register block and sticky flags

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - the 50 MHz reference (ref in the PLL netlist; ref is a SystemVerilog keyword)
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - bandgap_ready
     - in
     - 1
     - the chip's bandgap has reached its final voltage
   * - pgood
     - in
     - 1
     - the regulator's power-good comparator
   * - div
     - in
     - 1
     - divider output, asynchronous to ref during calibration
   * - address
     - in
     - 3
     - register address
   * - write_data
     - in
     - 8
     - register write data
   * - write_strobe
     - in
     - 1
     - write enable, sampled on the rising edge of ref
   * - read_data
     - out
     - 8
     - register read data, combinational from address
   * - reg_en
     - out
     - 1
     - regulator and cp_bias enable
   * - pump_en
     - out
     - 1
     - charge pump enable
   * - cal, calb
     - out
     - 1, 1
     - calibration gate that ties vctrl to vcal, and its complement from its own flop
   * - band
     - out
     - 2
     - oscillator and pump band (band0, band1)
   * - n
     - out
     - 4
     - divider modulus (n0 to n3)
   * - bw
     - out
     - 2
     - loop bandwidth setting for the charge pump (bw0, bw1)
   * - filter_switch
     - out
     - 3
     - switches across the loop filter's resistor segments, 1 closes (filter_switch0 to filter_switch2)
   * - rstb
     - out
     - 1
     - divider reset, active low

Every output except read_data comes straight from a flop, so no analog line can glitch. read_data is
combinational from address and the registers. After reset cal is 1, n is 12, bw is 2, every
filter_switch line is 1 and every other output is 0.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 10 10 50

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Function
   * - 0
     - control
     - 0
     - enable
     - 0
     - starts the sequence when set, returns everything to idle when cleared
   * -
     -
     - 1
     - auto_relock
     - 0
     - recalibrate after a loss of lock
   * -
     -
     - 2
     - force_band
     - 0
     - use the band register instead of the band search
   * -
     -
     - 3
     - relock
     - 0
     - writing 1 while enabled recalibrates; reads 0
   * - 1
     - divide
     - 3:0
     - n
     - 12
     - a write outside 10 to 14 is ignored and sets bad_n
   * - 2
     - band
     - 1:0
     - band
     - 0
     - written code is the forced band; reads the band in use
   * - 3
     - status
     - 0
     - bandgap_ready
     - 0
     - synchronised input
   * -
     -
     - 1
     - pgood
     - 0
     - synchronised input
   * -
     -
     - 2
     - cal_done
     - 0
     - calibration has released the loop
   * -
     -
     - 3
     - cal_fail
     - 0
     - no band was within 9 counts of 64
   * -
     -
     - 4
     - reg_fail
     - 0
     - pgood did not rise within 256 cycles of reg_en, or fell later
   * -
     -
     - 5
     - locked
     - 0
     - four windows in step
   * -
     -
     - 6
     - lost_lock
     - 0
     - sticky, set by every loss of lock
   * -
     -
     - 7
     - bad_n
     - 0
     - sticky, set by an ignored divide write
   * - 4
     - mode
     - 1:0
     - bw
     - 2
     - loop bandwidth setting, 0 the narrowest and 3 the widest
   * -
     -
     - 7:2
     -
     - 0
     - read 0 and ignore writes; kept for quad_en and quad_trim, which are not built yet

The status register is read only. Any write to it clears lost_lock and bad_n. Addresses 5 to 7 read 0
and ignore writes. While enable is set, a valid write to divide, any write to band, a change of
force_band and a write of relock each start calibration again. A write to mode never does. A change of force_band is treated as a change of band because it changes the band
in use. band and n reach the outputs only after cal has been held for at least one cycle, so the ring
and pump segments never switch while the pump runs.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 10 40

   * - State
     - reg_en
     - cal
     - pump_en
     - rstb
     - Leaves when
   * - IDLE
     - 0
     - 1
     - 0
     - 0
     - enable and bandgap_ready are both set
   * - WAIT_PGOOD
     - 1
     - 1
     - 0
     - 0
     - pgood is seen, or 256 cycles pass (REG_FAIL)
   * - REG_FAIL
     - 0
     - 1
     - 0
     - 0
     - enable is cleared, or a write that restarts calibration is taken
   * - SETTLE
     - 1
     - 1
     - 0
     - 0
     - 1024 cycles pass
   * - BAND_SETTLE
     - 1
     - 1
     - 0
     - 1
     - 16 cycles pass
   * - COUNT
     - 1
     - 1
     - 0
     - 1
     - 64 cycles pass, then the next band or RELEASE
   * - RELEASE
     - 1
     - 1
     - 0
     - 0
     - 2 cycles pass
   * - TRACK
     - 1
     - 0
     - 1
     - 1
     - a restart, or a loss of lock with auto_relock

cal is asserted from reset, so vctrl is already tied to vcal when the regulator starts. vreg and pgood
both follow the bandgap, so pgood can be high on a low bandgap. The regulator is therefore enabled only
after bandgap_ready, and pgood is then taken through two flip-flops.

The settling wait comes from the large-signal case. vctrl starts at vreg, because C1 and C2 return
to vreg, and the tap's buffer first slews it down at its sink current before the gate's resistance
takes over (Loop model, Stepped loop). At ss the model puts vctrl within 2 mV of vcal 8.70 us
after the buffer starts, and 9.35 us on the swept buffer current, the slowest of the corners
measured. At ss_cold (ss, 1.71 V, −20 °C, capacitors high) the same figures are 7.56 and 8.06 us.
These come from the model bench in ``make model-params`` with the code of commit b2c341b, on the
schematic with the charge pump and cp_bias extracted (Loop model, Calibration path). The whole PLL on
transistors at ss_cold came within 2 mV of vcal at 6.82 us (calibration run, crossings reference
page). The wait of 1024 cycles (20.48 us) is twice the slowest swept settling, rounded up to a
multiple of 256 cycles. It leaves a factor of 2.2 over ss and 2.5 over ss_cold on the swept current.
The logic bench checks at every corner that the wait covers the model's settling time, and checks the
residue at the start of every count (see below).

If pgood falls in any state from SETTLE on, reg_fail is set and the sequencer goes to REG_FAIL, which
turns the regulator off. REG_FAIL is left for IDLE when enable is cleared, or when enable is set and a
write arrives that would restart calibration: relock, a valid divide, any band write or a change of
force_band. With enable and bandgap_ready set, the sequence then starts again at once, and reg_fail is
cleared as WAIT_PGOOD is entered.

Calibration
-----------

Each band is selected in turn, with rstb high, for 16 cycles of settling and then a 64-cycle window.
The count is the difference of the synchronised div count at the two ends of the window. In lock the
count is 64, and the band whose count is nearest 64 is kept, the lower band on a tie. If the nearest
band is more than 9 counts away (15% of 64 is 9.6), cal_fail is set and the nearest band is still kept.
With force_band set, the search is skipped, the forced band is used and cal_fail stays clear.

The divider is then held in reset for two cycles and released on the same edge that releases cal and
enables the pump, because the divider gives its first edge on release and so starts in phase with ref.

Lock detection
--------------

The div count and a free-running reference count reach the comparison with the same latency, so their
difference is constant in lock. The Gray div count is sampled on the falling edge of ref and then on the
rising edge. In lock the div edges sit within a few hundred picoseconds of the rising edge, so the
falling-edge sample never races them. The reference count goes through the same falling-edge and
rising-edge flops.

The counts are aligned once when the pump is enabled and are never restarted at window boundaries.
locked is set after four consecutive 64-cycle windows in which the difference stays within one count.
Loss of lock is declared when the difference reaches two. A steady 1% frequency error therefore
reaches two counts within 200 cycles, which a comparison of single windows against 64 never sees.

Until the counts have stayed in step for one whole window, a difference of two only realigns them. This
keeps a pull-in from a band that starts far from lock from being called a loss. A loss sets lost_lock,
clears locked and, with auto_relock, restarts calibration from SETTLE. Without auto_relock the detector
realigns and can set locked again, while lost_lock stays set.

Loop bandwidth
--------------

The bw field of the mode register sets the loop bandwidth. The charge pump scales Icp and the loop
filter shorts segments of its resistor R. R is a fixed 2.1 kOhm segment in series with segments of
1.8, 1.2 and 0.9 kOhm, and filter_switch0, 1 and 2 close the switches across them, in that order.

The logic decodes the filter's switch lines itself, with cal folded in, and sends the pump the binary
setting on bw[1:0]. Each filter_switch line is then its own flop and moves only when its own switch
changes. Decoded on the analog side from bw and cal, a write from 1 to 2, which moves both bits, could
pass through 0 or 3 for the skew between the lines and open and close a switch with the loop locked.
The analog side re-drives every line on vreg, as it does the band lines.

.. list-table:: Filter switches and R
   :header-rows: 1
   :widths: 10 10 20 15 45

   * - cal
     - bw
     - filter_switch[2:0]
     - R
     - Icp against bw 2
   * - 1
     - any
     - 111
     - 2.1 kOhm
     - pump off
   * - 0
     - 0
     - 000
     - 6.0 kOhm
     - 1/4
   * - 0
     - 1
     - 001
     - 4.2 kOhm
     - 1/2
   * - 0
     - 2
     - 011
     - 3.0 kOhm
     - 1
   * - 0
     - 3
     - 111
     - 2.1 kOhm
     - 2

A mode write is taken on the ref edge that samples it, and bw and filter_switch follow together on
the next edge. filter_switch goes to 111 on the edge that asserts cal and to the setting's code on
the edge that releases cal and enables the pump. vctrl therefore settles onto vcal through the
smallest R in every setting, and the settling wait does not depend on bw. For the same reason a bw
write never starts calibration. In lock it changes the pump current and R with cal low, and locked
stays set. During calibration it reaches bw at once and the filter switches at release, and the
sequence keeps its timing and its band.

Verification
------------

``make lint`` runs Verilator with -Wall and Yosys with read_slang (-Wextra, -Wconversion, -Werror,
then proc, check and a latch search), and fails on any warning. ``make logic`` runs benches/logic.py,
the command bench named logic in the signoff configuration, which prints failures, listed_misses,
cases and unknown_outputs, and then one line per case.

Cases that are known to fail are listed in tests/logic/listed_misses.txt, one a line with the case's
name and its reason. A listed case that fails is printed with its reason and counted in
listed_misses instead of failures. A listed case that passes is printed as passing, and a listed name
that is no case stops the bench with an error.

The reset test (tests/logic/reset_test.sv) runs in Icarus. It asserts rst_n between ref edges from the
simulator's unknown start and from five sets of seeded random contents written into every flop. It
counts unknown output bits, read_data at all eight addresses included, at once, after three edges in
reset and ten edges after release.

The cases are cocotb tests on Icarus around the loop model. At every rising edge of ref the adapter
(tests/logic/analog.py) passes band, n, pump_en and cal to the model's Loop, advances it by one
reference period and drives div's rising edges at the returned times, with a falling edge half a div
period later. div is held low while rstb is low or the regulator is off. pgood rises 20 cycles after
reg_en unless a case holds it low. Every limit is a count of reference cycles. The parameters are those
of hatchring/model_params.json at each named corner (tt, ss and ff, and the crossings ss_cold and
ff_hot_low), or of the file named by LOGIC_MODEL_PARAMS. The model starts every case with vctrl at
vreg, and its calibration path, slewed by the tap's buffer, acts only while pgood is high, because the
buffer runs from vreg on cp_bias's current. When LOGIC_TRACE names a file, the outputs, status and
model state of every cycle are appended to it.

These rules are checked at every cycle of every case:

* calb is the complement of cal, and the pump is never enabled during cal.
* reg_en is never set while bandgap_ready is low.
* No band count runs without pgood.
* band and n change only after a cycle with cal set and the pump off.
* filter_switch is 111 while cal is set, and the code of the bw setting otherwise.
* When the settling wait ends, vctrl is within 2 mV of the tap's reading in the band held through
  the wait.
* No output is unknown.

The tap reads a little lower in the higher bands, whose ring and replica draw more tail current from
vreg (0.5464 to 0.5437 V over bands 0 to 3 at tt, 0.6896 to 0.6755 V at ff_hot_low), and the model
takes each band's own reading (Loop model, Calibration path). When the search steps to the next band,
vctrl therefore starts its band settling up to that step away from the new reading, and its 16 cycles
take up only part of it; the bench reports the step at the first count (tap step), which reaches
2.7 mV in band_short_n14, where the wait held band 3. At the tuning slope of about 1.7 GHz/V that is
about 0.5 of a count, against the search's tolerance of 9.

A case expects the band whose count at its own vcal, f(band, vcal(band)) / (N f_ref) times 64, is nearest 64, or a
band within one count of it, because two such bands can go either way on the edge count. A hold after
lock runs 300 cycles (600 in slow_start), in which locked must stay set, lost_lock must not rise and the
model's phase error at the end must be within 200 ps.

.. list-table:: Cases
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Checks
   * - cold_tt_n10 to cold_ff_hot_low_n14
     - cold start at tt, ss, ff, ss_cold and ff_hot_low with N = 10, 12 and 14: the settling wait is at
       least the model's large-signal settling time at the corner, the model has a band within 15%, the
       kept band is its nearest, cal_fail is clear, locked within 2844 cycles, then the hold
   * - cal_from_vreg_ss_cold
     - vctrl from vreg with the slew-limited calibration path at ss_cold and N = 12: halfway through the
       model's settling time vctrl is within 1 mV of the model's path and still 10 mV or more above
       vcal, and the kept band is exactly the model's nearest band
   * - cal_impossible
     - every tuning curve scaled so that band 3 at vctrl 0 runs 20% below 600 MHz: cal_fail set, the
       nearest band kept, locked never set in 1500 cycles
   * - bandgap_late
     - bandgap_ready held low for 500 cycles after enable: reg_en stays low, rises two to six cycles after
       bandgap_ready, and the cold start completes
   * - band_short_n14
     - N = 14 with the nearest band capped at 693 MHz: that band kept, never locked, lost_lock within 202
       cycles of the detector's last realignment (200 cycles of drift and the status read) and within 264
       cycles of the band reaching its top, because the last realignment can follow that by up to a window
       while the phase catches up; then N = 12 is written, which recalibrates from vctrl at its bottom rail
       and locks
   * - relock_auto
     - locked with auto_relock, three div edges dropped: lost_lock set, recalibration, relock, lost_lock
       still set, cleared by a status write
   * - write_n_locked
     - n = 10 written while locked: recalibration, n becomes 10 under cal, relock in the nearest band
   * - force_band_locked
     - a band code written while locked recalibrates; setting force_band while locked recalibrates and
       uses the forced band, which locks; clearing it recalibrates back to the searched band
   * - slow_start
     - forced band and N whose frequency at vcal is nearest 70% of the target and whose tuning reaches
       it: locks, and the 600-cycle hold shows no loss
   * - bad_n_write
     - 9, 15 and 0 written to divide while locked: divide still reads 12, n stays 12, bad_n set, no
       recalibration, bad_n cleared by a status write
   * - regulator_never_good
     - pgood held low: reg_fail 256 to 262 cycles after reg_en, the divider never released, the pump never
       enabled
   * - pgood_lost
     - pgood dropped while locked: reg_fail, regulator off, cal asserted, locked cleared, no restart for
       100 cycles, then a relock write restarts the sequence, which locks again
   * - reset_mid_cal
     - rst_n asserted during the count of band 1: reset outputs at once, no restart without enable, then
       a full cold start
   * - mode_reset_value
     - mode reads 2 after reset and addresses 5 to 7 read 0; bw 0, 1, 3 and 2 written in idle with the
       kept bits set: each reads back without them, bw follows, every filter switch stays closed and the
       sequencer stays idle
   * - bw_write_locked
     - bw 3, 1, 0 and 2 written while locked at tt and N = 12: bw and filter_switch follow within three
       cycles, cal, pump_en, locked and lost_lock do not move, no restart is raised, then the hold
   * - bw_cal_every_setting
     - cold start in bw 2, then bw 0, 1 and 3 each written while locked and followed by a relock: every
       filter switch closes on the edge that asserts cal, and the setting's switches open on the edge that
       releases it; then the relock and the hold
   * - bw_write_during_cal
     - bw 3 written 100 cycles into the settling wait and bw 1 during the count of band 1: bw follows,
       the switches stay closed until the release and then take bw 1's code, no restart is raised, the
       wait lasts 1027 cycles from the bench's pgood (1024 and three of synchronisation), the search
       320 and the release 2 as without the writes, and the band kept, cal_fail and lock are those of a
       cold start

In the four mode cases the model has no bw yet, so the setting is followed only as far as the logic's
outputs and the loop's response to it is not judged.

The planted fault tests/faults/band_search_farthest.patch inverts the distance comparison in
band_search, so the band farthest from 64 is kept. It must fail the logic bench.

Results
-------

The figures below come from the model, not the schematic. They were printed by ``make logic`` at
commit 7de8cdc with the 1024-cycle wait and the parameters that ``make model-params`` wrote with the
code of that commit from the model bench's block measurements at tt, ss, ff, ss_cold and ff_hot_low
(Loop model, Calibration path), the vbn term fitted to PFD pulses in the PLL's arrangement:
failures = 0, listed_misses = 1, cases = 27 and unknown_outputs = 0.

The mode register (commit 86f6a9a) left the printed line of each of those 27 cases the same, its checks
and cycles included, and added the four mode cases. ``signoff sim -j 1 signoff/hatchring.toml logic``
on that commit printed failures = 0, listed_misses = 1, cases = 31 and unknown_outputs = 0. It ran
72501 reference cycles against 62258 and took 78.3 s of CPU against 64.8 s for commit 1ba0cb2, in two
runs one after the other on a shared 8-core machine.

One case is listed as a miss. In the cold start at ff_hot_low for N = 10 band 0 counts 73.3 against 64
in the model, at the band search's tolerance of 9, so the window's whole count is 73 or 74 by its
phase. With the parameters of the forced-step vbn dip it read 73 and passed; with the pulse-fitted
term it reads 74 and calibration sets cal_fail. The model reads band 0 at its tap of 0.690 V on the
tuning curve continued past its last measured point at 0.65 V, while the calibration bench on
transistors puts N = 10 at 12.1% there (71.7 counts). The case stays in tests/logic/listed_misses.txt
until the model bench measures the tuning over the whole window of 0.30 to 0.80 V.

Cycles to locked count from the enable write, so they hold the 1024-cycle settling wait, the four
band counts and at least the four lock windows. vctrl was within 0.001 mV of the tap's reading when
every settling wait ended.

.. list-table:: Results of the logic bench (model, parameters of tt, ss, ff, ss_cold and ff_hot_low)
   :header-rows: 1
   :widths: 18 8 8 22 10 34

   * - Case
     - Result
     - Band kept
     - Counts at each band's vcal, bands 0 to 3
     - Cycles to locked
     - Notes
   * - cold_tt_n10
     - pass
     - 0
     - 58.7, 72.0, 82.4, 92.0
     - 1630
     - settling 6.01 us, phase error 0.2 ps after the hold
   * - cold_tt_n12
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     - 1629
     - settling 6.01 us, phase error 0.3 ps after the hold
   * - cold_tt_n14
     - pass
     - 3
     - 41.9, 51.4, 58.8, 65.7
     - 1630
     - settling 6.01 us, phase error 0.6 ps after the hold
   * - cold_ss_n10
     - pass
     - 1
     - 50.2, 61.4, 70.2, 78.3
     - 1630
     - settling 8.7 us, phase error 0.5 ps after the hold
   * - cold_ss_n12
     - pass
     - 3
     - 41.8, 51.2, 58.5, 65.3
     - 1629
     - settling 8.7 us, phase error 1.0 ps after the hold
   * - cold_ss_n14
     - pass
     - 3
     - 35.8, 43.9, 50.2, 55.9
     - 1630
     - settling 8.7 us, phase error 1.5 ps after the hold
   * - cold_ff_n10
     - pass
     - 0
     - 69.7, 85.7, 98.0, 109.6
     - 1630
     - settling 4.24 us, phase error -0.0 ps after the hold
   * - cold_ff_n12
     - pass
     - 0
     - 58.1, 71.4, 81.7, 91.3
     - 1629
     - settling 4.24 us, phase error 0.1 ps after the hold
   * - cold_ff_n14
     - pass
     - 1
     - 49.8, 61.2, 70.0, 78.3
     - 1630
     - settling 4.24 us, phase error 0.1 ps after the hold
   * - cold_ss_cold_n10
     - pass
     - 1
     - 48.1, 59.7, 69.8, 78.7
     - 1630
     - settling 7.56 us, phase error -0.1 ps after the hold
   * - cold_ss_cold_n12
     - pass
     - 3
     - 40.0, 49.8, 58.2, 65.6
     - 1629
     - settling 7.56 us, phase error 1.6 ps after the hold
   * - cold_ss_cold_n14
     - pass
     - 3
     - 34.3, 42.7, 49.9, 56.2
     - 1630
     - settling 7.56 us, phase error 2.1 ps after the hold
   * - cold_ff_hot_low_n10
     - listed miss, cal_fail
     - 0
     - 73.3, 86.9, 97.2, 106.7
     - 1630
     - settling 5.54 us, phase error -0.3 ps after the hold
   * - cold_ff_hot_low_n12
     - pass
     - 0
     - 61.1, 72.4, 81.0, 89.0
     - 1629
     - settling 5.54 us, phase error 0.0 ps after the hold
   * - cold_ff_hot_low_n14
     - pass
     - 1
     - 52.3, 62.1, 69.4, 76.2
     - 1630
     - settling 5.54 us, phase error 0.1 ps after the hold
   * - cal_from_vreg_ss_cold
     - pass
     - 3
     - 40.0, 49.8, 58.2, 65.6
     -
     - settling 7.56 us, vctrl 0.4661 V halfway
   * - cal_impossible
     - pass
     - 3
     - 14.4, 17.6, 20.2, 22.6
     -
     -
   * - bandgap_late
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     -
     - phase error 0.3 ps after the hold
   * - band_short_n14
     - pass
     - 1
     - 48.9, 60.0, 68.6, 73.9
     -
     - lost_lock 258 cycles after the band's top and 201 after the last realignment, vctrl 0.081 V before the relock, relock in 1603 cycles, tap step 2.701 mV at the first count, phase error 0.3 ps after the hold
   * - relock_auto
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     - 1629
     - relock in 1602 cycles, tap step 1.152 mV at the first count, phase error 0.3 ps after the hold
   * - write_n_locked
     - pass
     - 0
     - 58.7, 72.0, 82.4, 92.0
     - 1629
     - relock in 1598 cycles, tap step 1.152 mV at the first count, phase error 0.2 ps after the hold
   * - force_band_locked
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     - 1629
     - relock in 1602 cycles, tap step 1.152 mV at the first count, phase error 0.3 ps after the hold
   * - slow_start
     - pass
     -
     -
     - 1320
     - band 0 at N = 13, 70.5% of the target at vcal, phase error 0.4 ps after the hold
   * - bad_n_write
     - pass
     -
     -
     - 1629
     - phase error 0.3 ps after the hold
   * - regulator_never_good
     - pass
     -
     -
     -
     - reg_fail 256 cycles after reg_en
   * - pgood_lost
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     - 1629
     - relock in 1626 cycles, tap step 1.152 mV at the first count, phase error 0.3 ps after the hold
   * - reset_mid_cal
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     -
     - phase error 0.3 ps after the hold
   * - mode_reset_value
     - pass
     -
     -
     -
     - 30 cycles
   * - bw_write_locked
     - pass
     -
     -
     - 1629
     - phase error 0.3 ps after the hold
   * - bw_cal_every_setting
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     - 1629
     - locked 257 cycles after the last release, tap step 1.152 mV at the first count, phase error 0.3 ps
       after the hold
   * - bw_write_during_cal
     - pass
     - 1
     - 48.9, 60.0, 68.6, 76.6
     -
     - settling wait 1027 cycles from pgood, search 320, release 2, phase error 0.3 ps after the hold

Applied to a copy of commit 86f6a9a, the fault still fails the bench with failures = 72. The
farthest band is kept in every cold start, the listed cold_ff_hot_low_n10 included, and in
bw_cal_every_setting and bw_write_during_cal. The first fault run was made on the earlier commit
c25bf8b, with the 1536-cycle wait and the parameters of commit 14323d1. It applied tests/faults/band_search_farthest.patch to a clone of that commit with the
same model files and ran benches/logic.py. It printed failures = 64 against 5 without the fault, with
the farthest band kept in every cold start that has parameters (cold_tt_n10 kept band 3 at 91.4
counts against band 0 at 58.7).
