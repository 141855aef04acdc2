Noise budget
============

The random jitter of hatchring is an estimate. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter cannot be read from a simulated waveform. It is built instead from the ring's impulse sensitivity function (ISF), measured with small charge kicks in a transient, and from the device noise of every block, taken with .noise at fixed bias points. Each source is carried to the output phase through its closed-loop transfer from the phase-domain model, and the sources add in power. The specification's limit is 12 ps rms from 10 kHz to 25 MHz at typical (stretch 9 ps), judged on this model estimate.

``jitter_budget`` in hatchring/noise.py does the whole estimate at one corner. The model bench calls it at tt with the header and netlist that signoff gives, the lock point of the band in use and the model's transfers. Every deck runs with the default sparse solver on one thread, because KLU breaks .noise.

Method
------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The ring runs at its lock point with its output buffer and 150 fF as load. vreg, vctrl and vbn come from bench sources, with vbn at the value that the replica bias gives at that vctrl. The transient uses trapezoidal integration with 200 steps a cycle. Twenty kicks of 0.2 fC, about 0.3% of the node's swing charge, are injected into p0. Kick k falls at phase (k + 0.5)/20 of a cycle after a rising crossing of p0 − n0, five periods after the one before, and the phase step it leaves is the mean shift of the p0 − n0 crossings from two periods after it until the next kick. The reference is a run with the same source breakpoints and no charge. A Fourier series of six harmonics is fitted to the steps, and Γ is normalized to the swing charge q_max = C·V, where C is the kick charge over the voltage step it leaves on p0 and V is the peak-to-peak swing of p0. Two more kicked runs of the same ring at commit 081ce77, with 0.1 and 0.4 fC against the unkicked run of that commit, moved the rms of the fitted sensitivity by under 0.2%. Its mean is about 1% of the rms and is known only to within a factor of 2.

The fitted sensitivity was checked against the phase diffusion that a known noise leaves on the ring. ``injection_check`` in hatchring/noise.py drives p0 with a seeded white noise current of 6e-22 A²/Hz (a piecewise-linear source with 100 points a period) and compares the variance of the phase step over one period with the fitted ISF's prediction, (S/2)·rms²·T. On the run folder of commit 1306b6a, whose ring runs are those of the run below, it measured 1.98e-5 and 2.08e-5 rad² over 159 periods with seeds 1 and 2, against 2.11e-5 rad² predicted. The statistical uncertainty of 159 periods is about 11%. Each check run took about 130 s of CPU and is not part of the budget run.

Sources
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Source
     - Analysis
     - Enters the loop as
     - Transfer
   * - ring devices
     - .noise of one delay_cell at eight points of the cycle, every terminal held at its value in the unkicked run, noise current into outp, into outn and into both
     - free-running phase noise after Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits 33(2), 1998): the white part in power across the cycle and the flicker part in amplitude, with the correlation of the two outputs, four cells added in power
     - vco
   * - replica amplifier
     - .noise on vbn of replica_bias and cp_bias with the ring as load
     - frequency modulation through the ring's gain from vbn, measured by steps of 5 mV either side of vbn
     - vco
   * - pump and cp_bias
     - .noise current into vctrl held at the lock point, both directions on
     - that current times the fraction of the reference period in which the pump conducts (reset width times 50 MHz)
     - pump
   * - filter resistor
     - .noise of the filter resistor of loop_filter alone (4kTR)
     - voltage in series with R
     - resistor
   * - regulator
     - .noise on vreg, loaded with the ring, bias and pump currents
     - voltage on vreg
     - vreg
   * - bandgap pin
     - assumed density, times the vbg to vreg gain from .ac of the regulator
     - voltage on vreg
     - vreg
   * - reference
     - assumed phase noise
     - reference phase
     - reference
   * - divider and PFD
     - 0.33
     - edge timing sampled at 50 MHz, the slow part as it is and the wideband part folded below 25 MHz
     - divider
   * - output buffer
     - 0.22
     - edge timing at 600 MHz, folded as for the divider
     - vco

Assumptions
~~~~~~~~~~~

- The bandgap pin carries 100 nV/√Hz of white noise with a 1/f corner at 10 kHz. No bandgap is simulated, and the bandgap row scales with this figure. For the bandgap alone to stay within the 2 ps that the budget gives the regulator, vbg would need about 40 nV/√Hz.
- The reference is a crystal oscillator with −145 dBc/Hz at 10 kHz, falling at 10 dB a decade to a −155 dBc/Hz floor from 100 kHz.
- The sensitivity of outn is that of p0 half a cycle later, by the symmetry of the cell.
- The bias points are quasi-static: each one is an operating point at the terminal voltages of that instant, so capacitive currents do not shape the device noise.
- The TSPC stages have no static switching point, so the divider's edge noise is that of its output inverter, counted three times for the clocked stage, the NAND and the inverter between clk and div.
- The edge decks and the output buffer's noise deck still hold the divider, the PFD and the buffer on an ideal 1.8 V source, as before div was retimed and the PFD and clk_out's buffer moved to the quiet branch; the ring's deck carries both buffers as its load. The retimer's two stages between clk and div are fewer than the three counted, and the branch's own noise (its 100 kΩ gate resistor behind 4 µs and the followers) is not simulated. By arithmetic, the resistor's 41 nV/√Hz over the 40 kHz filter gives about 10 µV rms on the branch, which moves the buffer's delay by about 0.01 ps at its 0.8 ps/mV on the branch at ss.
- The pump adds noise only while both directions conduct for the reset width in each reference period.
- The output buffer's edge noise is taken at its self-biased inverter, which follows the input pair. The inverters after it are faster and are not counted.

Results at tt
-------------

The figures below are estimates from the model bench at tt in the clean-clone run of .ci/run at commit 6f94f0d, on the schematic with the extracted pump and the model's own transfers (band 1, which calibration keeps at tt at the tap's own reading, vctrl 0.521 V, crossover 1.96 MHz, 62.6° of phase margin with the vbn term fitted to PFD pulses in the PLL's arrangement). With the forced-step vbn dip (clean-clone run at commit d2f04c6) the crossover was 1.95 MHz, the phase margin 56.3° and the total 6.98 ps. The first budget, made before the regulator's noise was lowered and with a closed-form loop in place of the model, gave 13.1 ps, over the limit (Noise budget failures).

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate (ps rms)
     - Budget (ps rms)
     - First budget (ps rms)
   * - ring devices
     - 4.71
     - 3
     - 4.8
   * - replica amplifier
     - 3.02
     - 1
     - 8.5
   * - pump and cp_bias
     - 2.52
     - 1
     - 2.8
   * - filter resistor
     - 2.58
     - 3.5
     - 2.7
   * - regulator devices
     - 1.60
     - 2 (with the bandgap)
     - 5.8
   * - bandgap pin (assumed)
     - 0.50
     -
     - 5.2
   * - reference (assumed)
     - 0.17
     - 0.5
     - 0.17
   * - divider and PFD
     - 0.33
     - 1
     - 0.32
   * - output buffer
     - 0.22
     -
     - 0.23
   * - total, added in power
     - 6.88
     - 5.5
     - 13.1

The estimate meets the specification's 12 ps limit and its 9 ps stretch. In band 2, at vctrl 0.569 V, the same budget gave 9.30 ps (clean-clone run of .ci/run at commit 88919a5, when the model kept band 2 at one tap reading for every band, model failure notes), with 6.48 ps from the replica amplifier against 3.02 ps here (9.24 ps in all in the CI run of commit 23bb81a), because the ring's gain through vbn is larger in band 2 at its lock point. The jitter-power figure of merit is -217.4 dB with 3.87 mW, the whole loop's power from an earlier loop bench run at tt (CI run of commit 23bb81a), as the model bench prints it. The impulse sensitivity has an rms of 0.354 and a mean of 0.074, and the ring's free-running phase noise is -98.3 dBc/Hz at 1 MHz, all from the run of 6f94f0d. The first budget, a stand-alone run of commit 2ce4808 (python3 -m hatchring.noise with a closed-form loop), also gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ring frequency at the lock point (vbn from the replica, 0.784 V)
     - 596.2 MHz
   * - ISF of p0, rms and mean
     - 0.44 and 0.006
   * - node capacitance and swing of p0
     - 85 fF and 0.795 V
   * - ring gain from vbn
     - 1.48 GHz/V
   * - free-running phase noise of the ring devices at 1 MHz
     - −98.1 dBc/Hz
   * - output phase noise at 10 kHz, 100 kHz, 1 MHz, 10 MHz
     - −95.0, −98.7, −94.4, −110.7 dBc/Hz
   * - jitter-power figure of merit, 10 log10((σ/1 s)²(P/1 mW))
     - −212.1 dB with 3.62 mW (loop bench, CI run of commit ee21604)
   * - CPU time of the run, all decks
     - 139 s (ring runs 99 s, divider and PFD edges 36 s)

.. figure:: plots/phase_noise.png

   Output phase noise by source at tt in band 1, estimated in the model bench of the clean-clone run of .ci/run at commit 6f94f0d. tools/plot_phase_noise.py draws it from the noise_budget.json that ``jitter_budget`` writes into its run folder.
