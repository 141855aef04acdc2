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
     - loop bench settling; model bench (phase_margin, bandwidth) not built yet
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
     - vco bench, each band started from vctrl at vreg
   * - L1
     - Calibration compared a count of divider edges with 32 N, so no band passed and the top band was
       kept.
     - blocker
     - Count divider edges over 64 reference cycles against 64, with a window of 9.6 counts.
     - logic bench, not built yet
   * - L2
     - Bands were counted before vctrl had settled from vreg to vcal through the tap.
     - serious
     - cal is asserted from reset before the regulator starts, and the sequencer waits five time
       constants at ss before the first count and after each band switch.
     - logic bench, not built yet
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
     - logic fault, not built yet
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
     - 3 us runs saving only the measured nodes, and the CPU time recorded per corner.
     - loop bench cpu_s
   * - B4
     - At a fixed output frequency Kvco grows with the band's strength, so the crossover moves out of
       1.8 to 2.2 MHz between bands.
     - serious
     - Pump segments switched by the band code hold Icp times Kvco within 10% across bands.
     - pump segment currents in the loop bench; model bench per-band table not built yet
   * - R1
     - pgood and vreg both follow vbg. If enable is written while the bandgap is still at 0.9 V,
       vreg regulates to 1.05 V, pgood is high, calibration keeps the top band, and no new
       calibration starts when the bandgap reaches 1.2 V.
     - serious
     - The sequencer gets a bandgap-ready input and waits for it before enabling the regulator. The
       logic bench gets a case where it arrives late.
     - logic bench, not built yet
   * - R2
     - With N = 14 and a band that tops out at 693 MHz, each 64-cycle window counts 63 or 64 edges,
       so the detector reports lock with a 1% frequency error and never flags lost lock.
     - serious
     - The lock detector keeps a running count across windows and flags loss of lock when it differs
       from the reference count by 2 or more.
     - logic bench, not built yet
