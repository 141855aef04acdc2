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
     - jitter_pp_ps
     - out_jitter_pp_ps
     - vreg ripple
     - Ring
     - Run
   * - NMOS band switches
     - 61.5 ps
     - 61.9 ps
     - 8.06 mV
     - 590.2 MHz (band 2, vctrl 0.529 V)
     - commit 1cb706e, ``signoff sim signoff/hatchring.toml supply --corner ss``, schematic, 5 ps steps
   * - Switching on vreg
     - 3.99 ps
     - 36.6 ps
     - 9.06 mV
     - 648.3 MHz (band 3, vctrl 0.531 V)
     - commit ddffe1c, same command, schematic, 5 ps steps

The change costs speed in the upper bands and adds load to the outputs in the lower ones. An idle segment now leaves its drains and its diode gate on the outputs, and the supply switch drops about 20 mV, so the bands at vctrl 0.50 V moved closer together. The top band's fastest point (vctrl 0 V) rose, because nothing is left in series with its tails.

Frequencies at vcal read before vbn settled
-------------------------------------------

The first version of the shortened vco bench took each band's frequency at vcal from its start-up run, 40 to 50 ns after vctrl was stepped down from vreg. The replica amplifier was still slewing vbn up at that time, so the figures read 14 to 17% low. At tt, band 1 gave 533.6 MHz there (commit a552674, ``signoff sim signoff/hatchring.toml vco --corner tt``) against 638.2 MHz with vctrl held at 0.50 V (commit ef56ff9, ``signoff sim signoff/hatchring.toml calibration --corner tt``), both from the schematic. The first presets of the new cells came from those figures and were wrong. A held run at ss in band 3 with vctrl at 0.531 V gave 644.7 MHz at 10 ns and 647.2 MHz at 190 ns, so a held ring settles within a few nanoseconds of its kick. The frequency at vcal now comes from the held runs of the calibration bench, and the start-up runs give only the start time.
