Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no circuit simulated.
Each finding below was taken into the plan. The last column names the bench or run that covers it
now, or says that its bench is not built yet. A second reading of the plan added the cases R1 and R2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The first loop values assumed a Kvco of 500 MHz/V. The ring's real gain of 1.4 to 2.4 GHz/V
       gave a crossover of 5.8 to 7.7 MHz and a phase margin of 26 to 38 degrees.
     - blocker
     - Icp 25 uA, R 3 kOhm, C1 145 pF and C2 4.8 pF including the gate load on vctrl.
     - model bench (phase_margin, bandwidth) and the loop bench's settling comparison
   * - O2
     - A control window up to 0.85 V left the loads without overdrive, and band 3 at the low end ran
       near 2 GHz, beyond the divider.
     - serious
     - LVT loads at L of at least 0.35 um, window 0.35 to 0.65 V, vcal 0.50 V, an LVT-PMOS-input
       replica amplifier and a clamp on vbn.
     - vco bench (range_low, range_high, band_overlap, divider_at_fmax)
   * - O3
     - cp_bias forcing 1.2 V across Rb on a 1.40 V rail leaves the forcing PMOS off at ff and -20 C,
       so Icp is zero.
     - minor
     - A PMOS-input OTA forces a 0.5 V tap of a divider on vreg through an NMOS device.
     - loop and cycles benches at ff
   * - O4
     - The kit flip-flops reset on a low RESET_B, so AND plus delay holds the PFD in reset.
     - fatal if built
     - NAND2 into a non-inverting delay into RESET_B.
     - cycles bench (count_error, correct_sign), lock_typical
   * - O5
     - A replica amplifier biased from vbn never starts while vctrl sits at vreg.
     - minor
     - The amplifier's tail is mirrored from nbias.
     - vco bench, every band started from vctrl at vreg with its start time printed
   * - L1
     - Calibration compared a count of divider edges with 32 N, so no band passed and the top band was
       kept.
     - blocker
     - Count divider edges over 64 reference cycles against 64, with a window of 9.6 counts.
     - logic bench, cold starts at N = 10, 12 and 14 with the tuning of tt, ss and ff
   * - L2
     - Bands were counted before vctrl had settled from vreg to vcal through the tap.
     - serious
     - cal is asserted from reset before the regulator starts, and the sequencer waits five time
       constants at ss before the first count and after each band switch.
     - logic bench (settling wait and vctrl at each count in every cold start)
   * - L3
     - pgood compared the regulation tap with vbg, which are equal in regulation.
     - serious
     - A second, higher tap trips at vreg of about 1.29 V with about 20 mV of hysteresis.
     - regulator bench (pgood_rise_v, pgood_fall_v)
   * - L4
     - A 10 mV error in the preset vctrl drifts the phase by more than the 1 ns test error in ten
       cycles, so the sign test could pass a crossed pump.
     - serious
     - Run with the reference 1 ns early and 1 ns late and take the sign of the difference in vctrl.
       The count ignores the first divider cycle.
     - cycles bench and the crossed UP/DN fault
   * - L5
     - A band counter stepping the wrong way still visits every band and keeps the same one, so that
       planted logic fault is never caught.
     - serious
     - Plant an inverted distance comparison, which keeps the farthest band.
     - fault band_search_farthest on the logic bench
   * - B1
     - The buffer runs on the rippled 1.8 V, so clk_out carries 20 to 50 ps of supply jitter, and
       100 pF on vreg leaves 10 to 15 mV of ripple.
     - serious
     - The row is measured at the ring's crossings with the buffer as load, clk_out is printed as a
       stretch row, and vreg carries at least 200 pF.
     - supply bench (jitter_pp_ps, out_jitter_pp_ps)
   * - B2
     - A slow reference edge against a sharp divider edge gives 145 ps of static phase error at tt
       from the flip-flops' slew-dependent delay alone.
     - serious
     - Reference edges of at most 300 ps, identical receivers on ref and div.
     - loop bench phase_error_ps at each corner
   * - B3
     - The closed-loop run on about 450 transistors was estimated at 13 to 55 minutes a corner and
       6 GB of waveforms.
     - serious
     - Runs that save only the measured nodes, on KLU, and stop at the first check (every 0.1 us,
       at most 3 us) where the last 30 reference cycles pass every lock test. The CPU time is
       recorded per corner. The loop bench is still over its 15 minutes at every corner (pending).
     - loop bench cpu_s, tests/test_loop_stop.py
   * - B4
     - At a fixed output frequency Kvco grows with the band's strength, so the crossover moves out of
       1.8 to 2.2 MHz between bands.
     - serious
     - Pump segments switched by the band code hold Icp times Kvco within 10% across bands. With
       30, 28, 25 and 23 units in bands 0 to 3 the crossover at 600 MHz is 1.92 to 1.99 MHz at tt.
     - pump bench (segment currents of each band) and the model bench's crossover and phase margin of every band
   * - R1
     - pgood and vreg both follow vbg. If enable is written while the bandgap is still at 0.9 V,
       vreg regulates to 1.05 V, pgood is high, calibration keeps the top band, and no new
       calibration starts when the bandgap reaches 1.2 V.
     - serious
     - The sequencer gets a bandgap-ready input and waits for it before enabling the regulator. The
       logic bench gets a case where it arrives late.
     - logic bench, case bandgap_late
   * - R2
     - With N = 14 and a band that tops out at 693 MHz, each 64-cycle window counts 63 or 64 edges,
       so the detector reports lock with a 1% frequency error and never flags lost lock.
     - serious
     - The lock detector keeps a running count across windows and flags loss of lock when it differs
       from the reference count by 2 or more.
     - logic bench, case band_short_n14

Review of the first loop
------------------------

The first closed loop on transistors was read as a design review: every block netlist and bench, the
measurement library and its tests, and a CI run on a clean clone. The changed plan that followed (bias
enabled with the regulator, band switching in the ring's domain, bandgap_ready, running lock counts,
buffered logic lines) was read once more by arithmetic. The rows below give each finding, its fix and
what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - cp_bias was enabled by pump_en and grounded nbias when off, so the replica amplifier and the vbn
       clamp lost their bias and every band count of the calibration was wrong.
     - fatal
     - cp_bias is enabled with the regulator (reg_en).
     - calibration bench: the pll with cal high and pump_en low against vctrl forced to the tap's
       voltage (0.544 V since the tap moved to 5/13 of vreg) in every band, held to 2% by the project's
       row calibration_band_error at tt, ss and ff (0.064, 0.053 and 0.073% in the CI run of commit
       23bb81a)
   * - F2
     - The band segments' NMOS switches were gated by the 1.8 V band lines and conducted only partly
       over the swing, so ripple on the lines moved the ring period.
     - fatal
     - The band lines are re-driven by inverters on vreg in every cell and in the replica. Load
       segments take their supply through LVT PMOS switches, and tail segments are switched at their
       gates. Every bench drives its logic lines through kit buffers on its own vdd.
     - supply bench with every line buffered on the rippled vdd (ring jitter at ss from 61.5 ps before
       the fix to 3.70 ps after)
   * - F3
     - clk_out carries 30 to 40 ps pp of supply jitter through the buffer on the raw 1.8 V.
     - serious, stretch row
     - Not fixed yet. The supply sweep measures it at every ripple frequency (clk_out 0.8 to 17.1 ps
       pp for sine ripple from 1 MHz to 100 MHz, 40.0 ps under the specified square wave, ss). A
       filtered feed of the whole buffer and the divider (108 ohm, 413 pF) gave 4.46 ps at ss in a
       development run, and is not adopted yet (clock feed failure notes).
     - supply bench, out_jitter_pp_ps (stretch row, open); make supply-sweep (sweep at commit 2db6de5)
   * - F4
     - At ss, -20 C and 1.66 V the ring's fastest point lies within a few percent of the divider's
       counting limit.
     - serious
     - Fixed with a new divider (an architecture change). A tighter vbn clamp speeds the ring up
       (smaller swing on fully-on loads), so the margin had to come from the divider. A divide-by-2/3
       TSPC prescaler on a local inverted clock runs at the clock rate, and a five-state counter at
       half of it, with N = 2 x 5 + s for s from 0 to 4 (92 transistors against 144). Every
       modulus counts to 1933 MHz at ss, -20 C and 1.66 V, 1.32 times the ring's fastest point
       there, and 1.45 to 1.83 times it at tt, ss, ff and ss or ff at 1.71 V (divider page).
     - vco bench at tt, ss, ff and at that crossing (divider_errors 0); development bench
       benches/divider.sp at the corners and crossings
   * - F5
     - The cycles bench accepted a record that stopped after three of ten cycles.
     - serious, verification
     - Records that end early or hold too few divider edges are refused.
     - tests/test_cycles.py
   * - F6
     - The loop bench called a drifting loop locked and turned a failed settling time into nan.
     - serious, verification
     - Lock needs a finite settling time, the exact clock count, a bounded drift and no slip in the
       window. Slips during pull-in are counted and the run is still measured.
     - tests/test_loop_figures.py
   * - F7
     - A lost clock pulse passed both lock and the spur row.
     - serious, verification
     - spur_dbc refuses a period more than 25% from the median, and lock needs the exact count.
     - tests/test_measure.py, tests/test_loop_figures.py
   * - F8
     - The duty row came from an ngspice loop that keeps a failed measurement's old value.
     - moderate, verification
     - The buffer bench writes clk_out and its post script measures the duty cycle with the tested
       function. Step-modulated jitter cases were added.
     - tests/test_measure.py and the buffer bench
   * - F9
     - Review rows claimed pump segment currents and starts in every band that no bench ran.
     - moderate
     - The pump bench prints the segment currents of every band, and the vco bench starts every band.
     - pump bench, vco bench
   * - F10
     - The locked loop at ff scattered by several ps from cycle to cycle in a noiseless run, and the
       ss window was still drifting.
     - moderate
     - Runs at 8.3, 16.7 and 33 ps steps showed the scatter comes from the 33 ps step on ff's 78 to
       89 ps edges, not from a loop inside the blocks. The step ceiling follows the corner's edge rate,
       and the static phase error is read only from a window whose drift is bounded. A 25 ps ceiling
       at ff read the phase error 1.6 to 1.8 ps low and the spur about 1 dB high in every window, so
       ff keeps 16.7 ps.
     - loop bench (drift and lock figures at every corner)
   * - F11
     - The README's main command exited with an error on a fresh clone and wrote no plot.
     - serious, for users
     - make loop runs the bench, prints its figures and draws the plot whatever the state of other rows.
     - make loop on a clean clone
   * - F12
     - Supply ripple reaches clk_out through the 1.8 V blocks in closed loop.
     - serious, for the ADC
     - Not fixed yet. The locked loop at ss under the specified ripple swings the phase error at the
       PFD by 137.7 ps pp and clk_out's period by 30.5 ps pp, with 104.5 ps pp of time error against
       an ideal 600 MHz grid. The fix is the filtered feed of F3.
     - make supply-sweep, its locked-loop run (loop bench with --ripple at ss, commit 4dd4ae1)
   * - A1
     - The running lock count reached the comparison two edges late and declared a locked loop lost.
     - serious
     - The reference count is delayed through the same two stages as the Gray-coded div count, and the
       div count is sampled on the falling edge of ref.
     - logic bench, cold starts and case slow_start
   * - A2
     - The plan's bench table left cp_bias out of the oscillator benches.
     - minor
     - The benches hold cp_bias.
     - vco, supply, buffer and calibration benches
   * - A3
     - The pump row's reason did not count the receivers.
     - minor
     - The pump row's reason counts them.
     - pump bench
   * - A4
     - Setting force_band while locked switched the band with the pump running.
     - minor
     - Any change of the band in use restarts calibration.
     - logic bench, case force_band_locked
   * - A5
     - Buffered logic lines add devices to the long runs.
     - minor
     - Where vdd is clean and the lines static, one high and one low kit buffer feed them all.
     - loop and cycles benches
   * - N1
     - The first noise budget estimated 13.1 ps rms at tt, over the 12 ps limit, with the regulator's
       cascode current sources and the bandgap pin giving 11 ps between them.
     - serious
     - The cascode current sources run at L 4 with low gm from their own diode, the input pair is
       larger, and an RC filter of 1.5 us on the bandgap input removes most of the pin's noise above about 100 kHz.
     - model bench, jitter_rms_ps at tt (noise budget)
   * - P1
     - The pump's worst mismatch sample reached 10.5% at ff.
     - serious
     - Every pump unit has four times the gate area at the same W/L, and the replica switches are wider.
     - pump bench, 16 samples at tt, ss and ff
   * - C1
     - At ff the slowest band at vcal runs at 642 MHz, so a cold start at N = 10 finds no band within
       15% and sets cal_fail, although the loop still locks by moving vctrl. At ff, 85 C and 1.71 V the
       slowest band runs at 619 MHz even at 0.65 V, so 500 to 619 MHz cannot be reached there, and at
       ss, -20 C the bands at vcal run at 272 to 470 MHz.
     - serious
     - Partly fixed. The calibration tap moved from 5/14 to 5/13 of vreg (0.508 to 0.544 V at tt), so
       that at tt, ss and ff a band lies within 12.2% of every target from 500 to 700 MHz (band 0 at
       the tap runs at 560 MHz at ff, calibration bench). The crossings stay open, because the bands at
       the tap spread by 2.4 between them, more than the 2-bit band code spans. A tap that tracks the
       loads' threshold, or a wider band span, is the next step.
     - logic bench at tt, ss and ff (cold_ff_n10, cold_ss_n14); calibration bench at tt and ff; vco
       and calibration benches at the crossings (open)

Review of the operating range
-----------------------------

The landed design was read again against the specification's whole operating range, and the plan's
new section on the operating range and calibration was read by arithmetic. The rows below give the
findings on the range, the calibration path and the loop bench, their fixes and what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ff, 85 °C and 1.71 V band 0 ran no lower than 619 MHz inside the 0.35 to 0.65 V window, so
       N = 10 to 12 could not lock there, and with vcal at a fixed 0.544 V the bands ran at 215 to
       384 MHz at ss_cold and 741 to 1023 MHz at ff_hot_low, so calibration set cal_fail at both
       crossings.
     - fatal
     - vcal comes from a buffered load replica (cal_tap), the control window is 0.30 to 0.80 V, and
       the pump was widened to match over it. The range rows now hold at both crossings (band 0 at
       0.80 V runs at 452 MHz at ff_hot_low, band 3 at 0.30 V at 858 MHz at ss_cold). With the
       replica's current from nbias the bands at the tap still spread by 1.76 over the five corners,
       since nbias follows the high-resistance poly's corner; the replica now takes 37 uA from 0.2 V
       over an n+ diffusion resistor of its own, the spread is 1.49, and calibration_target holds at
       all five corners (8.5, 11.9, 9.4, 11.0 and 12.1% at tt, ss, ff, ss_cold and ff_hot_low,
       signoff sim of the calibration bench at commit f239b2e).
     - signoff/crossings.toml (vco and calibration benches at ss_cold and ff_hot_low), calibration
       bench at tt, ss and ff, pump bench (pump_mismatch_window)
   * - G2
     - With the specified 50 mV, 5 MHz square wave on vdd the locked loop at ss moved the phase error
       at the PFD by 137.7 ps pp and clk_out's time error against an ideal 600 MHz grid by 104.5 ps pp
       (supply rejection page, commit 4dd4ae1), while the ring's period jitter read 2.86 ps. On a
       40 MHz input that costs the ADC 8 to 11 dB of SNR.
     - serious, for the ADC
     - The clock path (PFD, divider, buffer) has a supply pin of its own, so split runs measure each
       term. At ss the whole ripple gives 101.5 ps pp, the ripple on the regulator's input alone
       59.6 ps pp and on the clock path alone 50.9 ps pp (loop bench ripple runs, code of commit
       220a1f9). The regulator now cancels its pass device's output conductance and carries 800 pF,
       which cuts vreg's 5 MHz ripple from 6.99 to 2.39 mV pp at ss. div is now retimed on the
       divider's clock, and clk_out's buffer, the retimer and the PFD run on a quiet branch. With
       both, the whole ripple gives 32.9 ps pp at ss and 27.7 ps pp at ff, the clock path alone 13.4
       and 10.4 ps pp, and clk_out's period jitter under 5 ps (loop bench ripple runs, code of commit
       b877b18). The ring's pushing is the rest (V2), and clock_time_error stays open on the pending
       list.
     - loop bench ripple runs at ss and ff (make supply-sweep); model bench clk_time_error_pp_ps at ss
       (clock_time_error, stretch row of the project's own configuration)
   * - V2
     - The clock-path plan left out the ring's own pushing: 6.9 mV pp of vreg ripple at ss times the
       ring's vreg sensitivity integrates to about 45 ps pp, and at 2.5 times the crossover the loop
       passes it.
     - serious
     - The ring term is budgeted and measured on its own: the ripple on the regulator's input alone
       gives 59.6 ps pp of time error at ss on transistors and 58.5 ps pp in the model. The regulator's
       ripple canceller and doubled decoupling lower vreg's 5 MHz ripple by 9.3 dB at ss, 10.8 dB at tt
       and 6.9 dB at ff (regulator rejection failure notes), short of the 15 dB that 1 mV pp needs.
       With the clock path quiet the ring's term is most of what is left, 29.5 ps pp at ss on
       transistors (code of commit b877b18); the model reads it 26.7 ps since it takes the regulator's
       transfer with the ring running (model bench at ss, commit e858e68).
     - model bench (clk_time_error_ring_pp_ps), loop bench ripple run on the regulator at ss and ff,
       supply bench (vreg ripple), regulator bench (psrr_1mhz_db, psrr_5mhz_db)
   * - V3
     - A passive RC branch quiet enough for 10 ps pp needs 1.8 to 3.7 nF within the divider's drop
       budget, two to four times the whole IP.
     - serious
     - The quiet branch is a capacitance multiplier (a native nfet_03v3_nvt follower whose gate sits on
       a poly and MOS RC from vdd) that feeds the buffer, the retimer and the PFD, while the divider
       stays on vdd. Built as spice/clock_supply.spice with three native followers in series and a 4 us
       gate filter, it leaves 2.3 to 2.4 mV pp of 5 MHz ripple and moves the buffer's delay by 0.95 to
       1.86 ps over the square wave, against about 18 ps on vdd, but it drops 240 to 287 mV. An
       enable now holds its gate at vdd while the PLL is off, so it starts with the PLL. It is in the
       PLL for clk_out's buffer, the retimer and the PFD. The divider keeps a buffer of its own on the
       pin, because on the branch at ss and -20 C clk_out's buffer stops at the ring's fastest point
       (1463 MHz), where its input pair leaves saturation.
     - supply bench (supply_jitter_out), vco bench (divider_at_fmax at every corner and crossing),
       buffer bench (duty_cycle), clock supply bench (tools/clock_supply.toml, outside CI)
   * - G3
     - The transistor loop started from ngspice's operating point with the ring balanced, so vreg sagged
       and the replica amplifier moved vbn for about a microsecond after the ring started (a held
       ring's frequency rose by 0.53% at tt). The window still drifted by −1.69 ps a cycle at tt, and
       the settling comparison was decided on that tail (25% at ss and ff).
     - serious, verification
     - The loop starts from the state of a held, running ring: every node of the regulator, cp_bias
       and replica bias averaged over 20 ring periods and the ring's nodes, set with .ic. The held run
       carries the idle pump's load on vreg, without which vreg still sagged by 3 mV. A held ring from
       the same state over the loop's length moves by at most 0.084% (drift_pct, under 0.1%), and lock
       and the static phase error need a window drift of at most 0.5 ps a cycle. The vbn term is now
       fitted to PFD pulses in the PLL's arrangement, where vctrl rides on vreg and the dip of a forced
       step mostly vanishes (model failure notes). Settling agreed to 8.8, 10.0 and 16.7% at tt, ss and
       ff (loop bench at commit 1cf2923).
     - loop bench at tt, ss and ff (drift_pct, drift_ps_per_cycle, settle_error_pct);
       tests/test_running_state.py, tests/test_loop_stop.py, the pulse-fit tests in tests/test_model.py
   * - G4
     - At N = 11 and 13 the loop locked at tt, but the bench exited on "10 clock edges in the first div
       period against 11": the divider's first period after release holds N − 1 clock edges when the
       release falls just after a clock edge, and the model's start assumed N.
     - serious, verification
     - The first count is taken as the divider gives it, between N − 1 and N cycles, and a missing
       clock edge in either of the first two div periods is still refused. The loop bench takes the
       modulus from signoff's --at divide=N.
     - tests/test_moduli_and_band.py (first count, lock judgement and deck at N = 10 to 14); make
       loop-divide11 (loop at N = 11 at tt, commit 1cf2923: first count 10.72, locked in band 1 with
       38.6 ps of static phase error, −59.6 dBc of spur and a window drift of −0.36 ps a cycle, settling
       600 against the model's 480 ns)
   * - G5
     - The datasheet claimed the whole operating range while 500 to 619 MHz was out of reach at
       ff_hot_low and calibration failed at both crossings.
     - moderate
     - The datasheet and the README state, for each N, the band calibration keeps and its error at
       all five corners. Since the tap takes its current from its own diffusion resistor, every N is
       reached and calibrated within the band search's tolerance over the whole operating range, and
       both say so, naming the run.
     - datasheet (Operating conditions), README, calibration bench at tt, ss, ff, ss_cold and
       ff_hot_low
   * - G6
     - The loop bench ran in preset bands (1 at tt, 2 at ss), while calibration keeps band 3 at ss for
       600 MHz, so the signed-off loop did not run where the chip runs.
     - serious, verification
     - The loop bench finds the band itself as the band search does: the tap's reading in each band
       as the operating point of vctrl with cal asserted, each band's ring at its own reading, and the
       div edges over the 64-cycle window compared with 64, band 0 first and a later band only when
       strictly nearer. It prints the readings, counts and the band kept: band 1 at tt (count 59.97),
       band 3 at ss (65.34) and band 0 at ff (57.97), as the calibration bench keeps them.
     - loop bench at every corner (band, count_band0 to count_band3);
       tests/test_moduli_and_band.py (counts and the band search's rule)
   * - V1
     - A diode-connected replica alone sinks only its bias current, so vctrl, which starts at vreg
       because C1 and C2 return to vreg, would take 34 to 64 us to settle at ss -20 °C against the
       sequencer's 41 us wait.
     - serious
     - The replica drives vcal through a unity-gain buffer with a 120 uA tail, which sinks at least
       61 uA and sources at least 81 uA at every corner and crossing (model parameters of commit
       3aabb3c). The model's calibration path is slew-limited, its settling from vreg is at most
       9.3 us (ss, from the swept current, clean-clone run of .ci/run at commit 88919a5), and the
       sequencer waits 1024 cycles (20.5 us). The logic bench starts a case from vctrl at vreg at
       ss_cold.
     - model bench (calibration fit), logic bench, calibration run on transistors at ss_cold (crossings
       reference page)
   * - V4
     - The vco and calibration benches at two more corners add about 14 CPU-minutes to CI, which was
       already over its budget.
     - serious against the budget
     - The crossing configuration runs the vco bench without its start-up runs, which moved to a bench
       of their own at the three corners, and signoff runs one job a core.
     - CPU time page
   * - R8
     - The supply and buffer benches took band 2 at 0.519 V at ss, the preset picked by the supply,
       while calibration keeps band 3 at ss for 600 MHz and the loop bench runs there, so the supply
       and duty-cycle rows were read in a band the chip does not use at ss.
     - serious, verification
     - Every deck bench takes the band that calibration keeps at its corner and the loop bench's lock
       voltage there: band 2 at 0.567 V at tt, band 3 at 0.556 V at ss and band 0 at 0.518 V at ff.
       At ss the ring's supply jitter reads 1.00 ps, clk_out's 2.46 ps and the duty cycle 48.60 to
       52.15% (clean-clone run of .ci/run at commit ac78f56, schematic).
     - supply, buffer and cycles benches at every corner (supply_jitter, duty_cycle, divide_count,
       correction_sign)
   * - D1
     - The results table gave 1 MHz regulator rejection as met at tt, with vreg loaded by 3.5 mA,
       over twice the IP's own load.
     - serious
     - The tt cell reads missed at the IP's own load.
     - results table, regulator page
