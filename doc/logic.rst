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
     - 10-bit count of div rising edges, held in Gray code in its own flops
   * - count_sync
     - Gray count into the ref domain (falling then rising edge of ref) and back to binary
   * - sequencer
     - start-up, band search and release state machine, and the analog control outputs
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
     - 2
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
   * - rstb
     - out
     - 1
     - divider reset, active low

Every output comes straight from a flop. After reset cal is 1, n is 12 and every other output is 0.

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

The status register is read only. Any write to it clears lost_lock and bad_n. While enable is set, a
valid write to divide, any write to band, a change of force_band and a write of relock each start
calibration again. A change of force_band is treated as a change of band because it changes the band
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
     - enable is cleared, or a relock is written
   * - SETTLE
     - 1
     - 1
     - 0
     - 0
     - 2048 cycles pass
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

The settling wait must cover five time constants of (tap + gate + R)(C1 + C2) at ss, because vctrl
starts near vreg and is counted against vcal. With about 17 kOhm of tap and gate, 3 kOhm of R and
about 150 pF, the time constant is 3.0 us. The wait of 2048 cycles (40.96 us) covers five time constants
up to 8.2 us, 2.7 times the typical value, which leaves room for the resistor and capacitor corners. The
bench checks the residue directly at the start of every count (see below).

If pgood falls in any state from SETTLE on, reg_fail is set and the sequencer goes to REG_FAIL, which
turns the regulator off. A relock write or clearing enable is needed to start again.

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

Verification
------------

``make lint`` runs Verilator with -Wall and Yosys with read_slang (-Wextra, -Wconversion, -Werror,
then proc, check and a latch search), and fails on any warning. ``make logic`` runs benches/logic.py,
the command bench named logic in the signoff configuration, which prints failures, cases and
unknown_outputs, and then one line per case.

The reset test (tests/logic/reset_test.sv) runs in Icarus. It asserts rst_n between ref edges from the
simulator's unknown start and from five sets of seeded random contents written into every flop. It
counts unknown output bits, read_data at all four addresses included, at once, after three edges in
reset and ten edges after release.

The cases are cocotb tests on Icarus around the loop model. At every rising edge of ref the adapter
(tests/logic/analog.py) passes band, n, pump_en and cal to the model's Loop, advances it by one
reference period and drives div's rising edges at the returned times, with a falling edge half a div
period later. div is held low while rstb is low or the regulator is off. pgood rises 20 cycles after
reg_en unless a case holds it low. Every limit is a count of reference cycles. The parameters are those
of hatchring/model_params.json at each named corner, or of the file named by LOGIC_MODEL_PARAMS. When
LOGIC_TRACE names a file, the outputs, status and model state of every cycle are appended to it.

These rules are checked at every cycle of every case:

* calb is the complement of cal, and the pump is never enabled during cal.
* reg_en is never set while bandgap_ready is low.
* No band count runs without pgood.
* band and n change only after a cycle with cal set and the pump off.
* At the start of each band count vctrl is within exp(-5) of the step from vreg to vcal.
* No output is unknown.

A case expects the band whose count at vcal, f(band, vcal) / (N f_ref) times 64, is nearest 64, or a
band within one count of it, because two such bands can go either way on the edge count. A hold after
lock runs 300 cycles (600 in slow_start), in which locked must stay set, lost_lock must not rise and the
model's phase error at the end must be within 200 ps.

.. list-table:: Cases
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Checks
   * - cold_tt_n10 to cold_ff_n14
     - cold start at tt, ss and ff with N = 10, 12 and 14: the settling wait is at least five time
       constants of the corner, the model has a band within 15%, the kept band is its nearest, cal_fail is
       clear, locked within 4000 cycles, then the hold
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

The planted fault tests/faults/band_search_farthest.patch inverts the distance comparison in
band_search, so the band farthest from 64 is kept. It must fail the logic bench.

Results
-------

The figures below come from the model, not the schematic. They were printed by
``python3 benches/logic.py`` on commit d82c1bb, with the loop model and the parameters that
``make model-params`` wrote from the model bench's block measurements at tt, ss and ff of the same
commit (calibration tap at 5/13 of vreg, pump weights 30, 28, 25 and 23 units). The run printed
failures = 0, cases = 20 and unknown_outputs = 0.

Cycles to locked count from the enable write, so they hold the 2048-cycle settling wait, the four
band counts and at least the four lock windows. The settling wait was 13.0 time constants of the
calibration path at tt, 9.7 at ss and 17.7 at ff, and vctrl was never more than 0.039 mV from vcal at
the start of a count.

.. list-table:: Results of the logic bench (model, parameters of tt, ss and ff)
   :header-rows: 1
   :widths: 18 8 8 22 10 34

   * - Case
     - Result
     - Band kept
     - Counts at vcal, bands 0 to 3
     - Cycles to locked
     - Notes
   * - cold_tt_n10
     - pass
     - 0
     - 58.5, 71.6, 81.8, 91.2
     - 2654
     - phase error -1.2 ps after the hold
   * - cold_tt_n12
     - pass
     - 1
     - 48.8, 59.7, 68.2, 76.0
     - 2653
     - phase error -1.2 ps after the hold
   * - cold_tt_n14
     - pass
     - 3
     - 41.8, 51.2, 58.4, 65.1
     - 2654
     - phase error -1.0 ps after the hold
   * - cold_ss_n10
     - pass
     - 1
     - 51.1, 62.2, 70.9, 78.8
     - 2654
     - phase error -2.3 ps after the hold
   * - cold_ss_n12
     - pass
     - 3
     - 42.6, 51.8, 59.1, 65.7
     - 2653
     - phase error -2.3 ps after the hold
   * - cold_ss_n14
     - pass
     - 3
     - 36.5, 44.4, 50.7, 56.3
     - 2654
     - phase error -1.6 ps after the hold
   * - cold_ff_n10
     - pass
     - 0
     - 71.1, 87.0, 99.3, 110.7
     - 2654
     - phase error -0.9 ps after the hold
   * - cold_ff_n12
     - pass
     - 0
     - 59.3, 72.5, 82.7, 92.3
     - 2653
     - phase error -0.7 ps after the hold
   * - cold_ff_n14
     - pass
     - 1
     - 50.8, 62.2, 70.9, 79.1
     - 2654
     - phase error -0.5 ps after the hold
   * - cal_impossible
     - pass
     - 3
     - 14.4, 17.6, 20.1, 22.4
     - 
     - cal_fail set, never locked in 1500 cycles
   * - bandgap_late
     - pass
     - 2
     - 48.8, 59.7, 68.2, 76.0
     - 
     - reg_en followed bandgap_ready
   * - band_short_n14
     - pass
     - 1
     - 48.8, 59.7, 68.2, 73.9
     - 
     - lost_lock 77 cycles after the band reached its top, 77 after the last realignment, never locked; relocked at N = 12 from vctrl at 0.383 V
   * - relock_auto
     - pass
     - 1
     - 48.8, 59.7, 68.2, 76.0
     - 2653
     - relocked 2626 cycles after the loss
   * - write_n_locked
     - pass
     - 0
     - 58.5, 71.6, 81.8, 91.2
     - 2653
     - relocked at N = 10, 2622 cycles after the write
   * - force_band_locked
     - pass
     - 1
     - 48.8, 59.7, 68.2, 76.0
     - 2653
     - forced band 0 locked, then band 1 again
   * - slow_start
     - pass
     - 0
     - 
     - 2344
     - band 0 forced at N = 13, starting at 0.704 of the target, no loss in 600 cycles
   * - bad_n_write
     - pass
     - 
     - 
     - 2653
     - bad_n set, n stayed 12, no recalibration
   * - regulator_never_good
     - pass
     - 
     - 
     - 
     - reg_fail 256 cycles after reg_en
   * - pgood_lost
     - pass
     - 1
     - 48.8, 59.7, 68.2, 76.0
     - 2653
     - relocked 2650 cycles after the relock write
   * - reset_mid_cal
     - pass
     - 1
     - 48.8, 59.7, 68.2, 76.0
     - 
     - locked after the reset and a new enable

The fault run applied tests/faults/band_search_farthest.patch to a clone of the same commit and ran
benches/logic.py with the same model files. It printed failures = 50, with the farthest band kept in
the cold starts (cold_tt_n10 kept band 3 at 91.2 counts against band 0 at 58.5).
