Ring oscillator failures
========================

Tail current collapse at the fast end
-------------------------------------

With a standard-threshold input pair (nfet_01v8, W 8 µm, L 0.3 µm), the top band at vctrl 0.35 V did not oscillate. The ring settled with every output at about 0.5 V and the tail nodes near 0.05 V. The balanced common mode of about 0.96 V left too little gate drive for the pair to carry the top-band tail current, so the tails fell into triode and the stage gain dropped below what a four-stage ring needs. The input pair was changed to nfet_01v8_lvt (W 16 µm, L 0.5 µm), and a cap on vbn was added in replica_bias to bound the tail current.

Soft vbn clamp offsets the replica
----------------------------------

The first cap on vbn was a diode-connected NMOS on the amplifier output. It drew a share of the amplifier's current well inside the control window, so the replica's low level sat 60 to 100 mV above vctrl at vctrl 0.45 V. It was replaced by a differential pair that compares vbn with a reference gate voltage (vmax) and stays off until vbn nears it. The replica now tracks vctrl within a few millivolts at mid-window and about 20 to 40 mV at 0.35 V in the top band.

The vbn cap does not cap frequency
----------------------------------

Limiting the tail current does not stop the ring from speeding up as vctrl falls below the window. With symmetric loads the delay follows the load conductance, which keeps rising with the gate drive of the vctrl-biased device, while a capped current only shrinks the swing. With an ideal vbn fixed at the value needed for vctrl 0.35 V, the top band at tt ran at 1.19 GHz with vctrl 0.35 V and 1.70 GHz with vctrl 0 V. Tightening the cap further reduced the current but moved the frequency at vctrl 0 V by only about 3%. The fastest point is therefore about 1.5 times the top band's frequency at vctrl 0.35 V, and the divider must be shown to count it at each corner.

Frequency window of the tuning deck
-----------------------------------

The first tuning runs counted five crossings in the last 18 ns, so any point below about 280 MHz printed no frequency and shifted the results of later points. The decks now use a 25 ns window and a failed measurement voids the run.

Band lines acting as a second control input
-------------------------------------------

The band segments were first switched by NMOS devices gated straight from band0 and band1, one in series with each segment tail and one between each output and the segment's loads. The lines come from logic on the 1.8 V supply, and an NMOS switch passing a node that swings between about 0.53 and 1.41 V is only partly on near the top of the swing, so the segment's conductance followed the line's level. With every logic line driven through a kit buffer (sky130_fd_sc_hd__buf_2) on the rippled vdd, the supply bench at ss gave the first row of the table below.

The band lines are now re-driven inside every delay cell and inside the replica by two inverters on vreg. The PMOS of the first inverter has its source at vreg, so a 1.8 V high on its gate keeps it off, and the ripple on the line does not reach the re-driven levels. Each load segment takes its supply from vreg through an LVT PMOS switch shared by the two sides, so its drop is common mode. Each tail segment sits directly on the tail node, and its gate is switched between vbn (a transmission gate) and vss (a pull-down). No switch is left in series with a tail or an output. The replica uses the same arrangement at half scale.

.. list-table::
   :header-rows: 1

   * - Cells
     - Band, vctrl
     - jitter_pp_ps
     - out_jitter_pp_ps
     - vreg ripple
     - Ring
     - Run
   * - NMOS band switches
     - 2, 0.529 V
     - 61.5 ps
     - 61.9 ps
     - 8.06 mV
     - 590.2 MHz
     - commit 1cb706e, 5 ps steps
   * - switching on vreg
     - 2, 0.519 V
     - 3.70 ps
     - 29.7 ps
     - 9.26 mV
     - 600.2 MHz
     - commit 75a5935, 8 ps steps
   * - switching on vreg
     - 3, 0.531 V
     - 3.99 ps
     - 36.6 ps
     - 9.06 mV
     - 648.3 MHz
     - commit ddffe1c, 5 ps steps
   * - switching on vreg
     - 3, 0.531 V
     - 4.00 ps
     - 36.3 ps
     - 9.06 mV
     - 648.3 MHz
     - commit 75a5935 with the band and vctrl written into the deck, 8 ps steps

Every row is from the schematic, run with ``signoff sim signoff/hatchring.toml supply --corner ss``. The last two rows show that 8 ps steps (200 a cycle) change the figures by under 0.4 ps, so the bench now runs at 8 ps.

The change costs speed in the upper bands. An idle segment now leaves its drains and its diode gates on the outputs, and the supply switch of an active segment drops 20 mV at vctrl 0.50 V and 30 mV at 0.35 V (tt, band 3, scratch run of commit 75a5935 from the schematic). Against the CI run of commit ee21604, the top band at vctrl 0.35 V fell from 1148 to 1056 MHz at tt, from 901 to 886 MHz at ss and from 1441 to 1297 MHz at ff, and the bottom band at 0.65 V fell by about 3% (vco bench at commit ef56ff9, schematic). The ring's fastest point (top band, vctrl 0 V) went from 1262 to 1371 MHz at ss and from 2315 to 2124 MHz at ff, and stayed near 1.7 GHz at tt (1703 and 1692 MHz).

Frequencies at vcal read before vbn settled
-------------------------------------------

The first version of the shortened vco bench took each band's frequency at vcal from its start-up run, 40 to 50 ns after vctrl was stepped down from vreg. The replica amplifier was still slewing vbn up at that time, so the figures read 14 to 17% low. At tt, band 1 gave 533.6 MHz there (commit a552674, ``signoff sim signoff/hatchring.toml vco --corner tt``) against 638.2 MHz with vctrl held at 0.50 V (commit ef56ff9, ``signoff sim signoff/hatchring.toml calibration --corner tt``), both from the schematic. The first presets of the new cells came from those figures and were wrong. A held run at ss in band 3 with vctrl at 0.531 V gave 644.7 MHz at 10 ns and 647.2 MHz at 190 ns, so a held ring settles within a few nanoseconds of its kick. The frequency at vcal now comes from the held runs of the calibration bench, and the start-up runs give only the start time.

Divider margin at the cold slow crossing
----------------------------------------

At ss, -20 °C and 1.66 V (the ripple's low supply) the ring's fastest point is 1463.2 MHz with the new cells, and the divider counted it at N = 10 with no wrong period (commits 9de802c and 31af805, ``signoff sim signoff/hatchring.toml vco --corner ss --at temp=-20 --at vdd=1.66``, schematic). The margin is small. With the output buffer driven by a 0.3 V sine at 1.0 V common mode, the buffer and divider at N = 10 counted correctly at 1.45 and 1.50 GHz and gave periods of 14 clock cycles at 1.55 GHz, and the divider driven straight from a kit buffer gave no output at 1.6 GHz (scratch runs at the same crossing, schematic). The fastest point therefore sits within about 3% of the divider's limit, against the 20% that the hatchring architecture (section Blocks, replica_bias) sets for the vbn cap.

The vbn clamp does not help in the expected direction. Widening the clamp's reference diode (xrd) from 0.6 to 1.2 µm lowered vbn at the fastest point from 0.951 to 0.864 V and raised the ring to 1716.6 MHz, because a smaller swing on loads that are fully on is faster. Loosening it (xrd at 0.42 µm, vbn 0.999 V, and the same with twice the reference current, vbn 1.082 V) gave 1443.7 MHz in both cases, only 1.3% slower. The clamp cannot open the margin, and the fix must come from a faster divider or from a floor on vctrl in the filter (scratch runs of the fastest point at the same crossing, schematic).

Slow bands at the cold slow crossing
------------------------------------

At the same crossing the loads have little overdrive at the top of the window. With vctrl held at 0.50 V the bands run at 272, 350, 409 and 470 MHz (calibration bench, commit 75a5935, ``signoff sim signoff/hatchring.toml calibration --corner ss --at temp=-20 --at vdd=1.66``, schematic), and band 0 gives 102 MHz at 0.65 V. Calibration then keeps band 3, and 600 MHz needs vctrl near 0.43 V, which is still inside the window. The crossing is not one of the corners that the range rows are judged at.

Calibration bench left out of the sign-off run
----------------------------------------------

The calibration bench was first held by a [[goal]] on calibration.band_error_pct. signoff runs only the
benches that a specification row uses, so the CI run of commit 6859ef7 never ran the bench and the
goals check stopped with an error for a figure it had not measured. The bench is now held by a row of
the project's own (calibration_band_error, at most 2% at every corner), which makes signoff run it at
tt, ss and ff.
