Results
=======

The README's results table gives every row of the specification at tt, ss and ff. This page gives
what lies behind those figures, the crossings beyond the three corners and the drawn blocks. Unless
another run is named, a figure comes from the clean-clone run of .ci/run at commit ef18dd0, in which
the charge pump and cp_bias are simulated from their extracted layout (capacitance only) and every
other block from its schematic. That run came before the regulator's ripple canceller and its
800 pF on vreg, and before div was retimed, clk_out's buffer, the retimer and the PFD moved to the
quiet branch and the divider took a buffer of its own on ring stage 2. Those moved the loop's figures
(static phase error 43.8, 53.9 and 35.0 ps, settling agreement 10.0, 14.3 and 13.8% at tt, ss and ff),
and at tt calibration now keeps band 2; the README's table holds the clean-clone run of commit
91ae7a9 with those changes.

Calibration and the closed loop
-------------------------------

Calibration holds vctrl at vcal from the load replica of cal_tap and keeps band 2 at tt (641.1 against
558.9 MHz in band 1, nearly as far from 600 MHz), band 3 at ss and band 0 at ff for 600 MHz in the
calibration bench. The loop bench finds the band the same way, from each band's count at its own tap
reading (68.15, 64.98 and 57.36 counts against 64 in the bands it keeps at tt, ss and ff, with 59.49 in
band 1 at tt), and runs the transistor PLL there from the
state that the regulator, cp_bias, replica bias and ring hold while the ring oscillates, as on the chip
after calibration. Every deck bench (cycles, supply, buffer) runs in the same band at that band's
600 MHz control voltage: 0.567 V in band 2 at tt, 0.556 V in band 3 at ss and 0.518 V in band 0 at ff
(the loop bench's lock voltages in the clean-clone run of .ci/run at commit 5a077bb). The band
frequencies and counts are those of the clean-clone run at commit ac78f56 (schematic).

A held ring from the running state moves by under 0.01 MHz after its first 400 ns at every corner
(held runs over the loop's whole length in the clean-clone run of commit 588ab15), so the held run
stops at 400 ns. The loop starts at its lock point with a 2 ns reference phase
error and runs until its window drifts by at most 0.5 ps a cycle, and the bench compares its settling
with the model's from the same start. The model's vbn term is fitted to the ring's response to PFD
pulses in the PLL's own arrangement, where vctrl rides on vreg through C1 and C2 and the dip of a vctrl
step forced against ground mostly vanishes. With the forced step the settling missed by 25% at ss and
ff (model failure notes).

At N = 11 at tt the loop locked with 38.6 ps of static phase error, the divider's first period
holding 10.72 cycles (make loop-divide11, commit 1cf2923). The static phase error splits into the
receivers' slew-dependent delay (35.9, 42.2 and 23.8 ps at tt, ss and ff), pump mismatch (under 1 ps)
and leakage (under 0.01 ps), with a remainder from switching charge (static phase error page).

The model bench reads the tap in each band, since the higher bands' rings load vreg and the tap reads
up to 2.7 mV lower there at tt, and keeps the same bands, where its rows are read. The phase margin is
62.5 to 62.6° in every band at tt.

The logic bench runs the RTL around the model in 31 cases, cold starts at N = 10, 12 and 14 with the
model parameters of both 1.71 V crossings among them. All pass but the cold start at ff_hot_low for
N = 10, a listed miss whose band-0 count of 73.3 sits at the band search's tolerance in the model,
which reads that band past its last tuning point (logic page).

Crossings
---------

At the two 1.71 V crossings (signoff/crossings.toml, same run) the range rows are met. Band 0 at
0.80 V runs below 40 MHz at ss_cold and at 451.6 MHz at ff_hot_low, band 3 at 0.30 V at 858 and
1336 MHz, adjacent bands overlap by 1336% and 94%, and the divider counts the ring's fastest point with
no error. Every N from 10 to 14 is therefore reached inside the control window over 1.71 to 1.89 V,
−20 to 85 °C and every process corner.

Calibration keeps a band within its 14% for every N at all five corners and crossings. The largest
error is 11.0% at ss_cold and 12.1% at ff_hot_low (N = 14 and N = 10), so cal_fail stays low over the
whole operating range. ff at 85 °C on 1.89 V (12.5%) and ss at −20 °C on 1.89 V (11.0%) were also run
(signoff sim of the calibration bench at commit f239b2e).

The closed loop locked at both crossings from the band that calibration keeps for N = 12: at ss_cold
with 55.0 ps of static phase error and −58.4 dBc of spur (make crossings, commit 9f52935), and at
ff_hot_low with 44.6 ps and −61.5 dBc (crossing configuration's loop bench, commit 3aabb3c), both on
the schematic with the extracted pump. The whole PLL calibrated on transistors at ss_cold from vctrl at
vreg. vctrl came within 2 mV of vcal at 6.82 us of the 20.48 us wait, and the band search read 41, 50,
59 and 66 counts against 64 and kept band 3 (calibration run on the schematic with the extracted pump,
commit 88919a5). The band kept at −20 °C still reaches every target inside the window at 85 °C, and
the reverse at ss, tt and ff, with at least 44 mV to spare (crossings page).

Drawn blocks and faults
-----------------------

The charge pump measures 3056.6 um2 and cp_bias 3987.7 um2, with 589.9 fF and 267.7 fF of wiring
capacitance. Both pass DRC in the kit's KLayout deck and in Magic's full rules and match their
schematics in LVS (signoff/pump.toml, same run). The routed logic holds 737 standard cells of
9009 um2 (flow page).

The four faults were caught. Crossed UP/DN turned correction_sign_typical to 0, the halved pump mirror
(in the schematic and the layout alike) moved the bandwidth to 1.03 MHz, the farthest-band search
failed 67 checks of the logic bench, and the opened contact in the drawn pump failed lvs.

Plots
-----

doc/plots/lock_transient.png shows the loop at tt, ss and ff against the model,
doc/plots/tuning.png the tuning curves with vcal at the three corners and the two 1.71 V crossings,
doc/plots/phase_noise.png the phase noise by source, doc/plots/supply_rejection.png the supply sweep
and doc/plots/layout_*.png the drawn blocks.

Open items
----------

signoff/pending lists every row and part that is not met or not built, with its reason. The main open
items are clk_out's jitter under supply ripple (the stretch row), the stretch row of regulator PSRR,
clk_out's time error under supply ripple (the clock-path rows), CI's CPU time, which is about a quarter over its budget with the loop
bench at ff the longest (CPU time page), and the rows of the bandwidth settings, the quadrature
outputs and the drawn ring, which are not built yet.
