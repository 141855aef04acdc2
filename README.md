# hatchring

hatchring is a 600 MHz clock-multiplier PLL for a SKY130 mixed-signal chip, designed at transistor level. It multiplies a 50 MHz crystal reference by N = 10 to 14 (500 to 700 MHz) and clocks an 8-bit 150 MS/s pipelined ADC. The oscillator is a four-stage ring of differential delay cells with symmetric loads, whose tail current is set by a replica-bias amplifier so that the swing tracks the control voltage. The ring, the replica bias and the charge pump run from the block's own regulator, referenced to the chip's 1.2 V bandgap, and the loop-filter capacitors return to that regulated rail, so supply noise reaches the clock edge only through the regulator's rejection and the ring's residual sensitivity. The divider, on a buffer of its own, and the logic run from the 1.8 V supply, while clk_out's buffer, the flip-flop that retimes div and the PFD run from a quiet branch of it, a capacitance multiplier that passes about 4% of a 5 MHz ripple. The logic starts the regulator, calibrates the band code with vctrl held at a tap, and watches lock.

```
 vbg 1.2 V -> regulator -> vreg 1.40 V -+-> cp_bias -> charge_pump <- up/dn <- pfd <- ref 50 MHz
                  | pgood               |                 | vctrl            ^
                  v                     |     loop_filter (R, C1, C2 to vreg) | div
 logic <- ref: sequencer, band search,  |                 | vctrl            |
        lock detection, registers       +-> replica_bias -+ vbn           retimer <- tspc_divider
   band[1:0], n[3:0], cal, en --------> +-> ring: 4 x delay_cell                   ^
                                               stage 3 -> d2s_buffer -> clk_out    | clk_div
                                               stage 2 -> d2s_buffer --------------+

 vdd -> clock_supply -> vquiet (clk_out's buffer, retimer, pfd)
```

## Blocks

Each leaf block is one hand-written SPICE subcircuit in spice/, on the kit's devices, resistors and MIM capacitors, with junction areas and estimated wire loads. spice/ring.spice and spice/pll.spice are the levels above, which the benches include. The charge pump and cp_bias are also drawn, each by one gdstk script in layout/, and every bench simulates their extracted layout (doc/layout.rst). The logic is synthesisable SystemVerilog in rtl/ (doc/logic.rst), placed and routed by the kit's stock OpenROAD flow (doc/flow.rst).

| Block | Supply | Ports | Devices |
|---|---|---|---|
| regulator | vdd | vdd vbg en vreg pgood vss | two-stage error amplifier with current-buffer Miller compensation, low-noise cascode current sources, RC filter on the bandgap input, LVT PMOS pass device, 800 pF MOS decoupling, a ripple canceller on its bleed, pgood comparator with hysteresis on its own tap (doc/regulator.rst) |
| cp_bias | vreg | vreg en nbias pbias vss | PMOS-input OTA forcing a 0.5 V tap of vreg across a poly resistor, enabled with the regulator |
| charge_pump | vreg | vreg up upb dn dnb en band0 band1 nbias pbias vctrl vss | current steering with half-size dummies, source matched to sink by a replica loop, band-switched segments of large unit devices (doc/pump.rst) |
| loop_filter | vreg | vreg vctrl vcal cal calb vss | R 3 kOhm, C1 145 pF and C2 4.3 pF of MIM to vreg, calibration gate from vctrl to vcal |
| cal_tap | vreg | vreg cal nbias vcal vss | diode-connected load replica (the loads' LVT PMOS and length) at 37 uA, set by 0.2 V over an n+ diffusion resistor of its own, unity-gain buffer with a 120 uA tail that sinks and sources, on only while cal is asserted |
| replica_bias | vreg | vreg vctrl band0 band1 nbias vbn vss | half-cell replica, LVT-PMOS-input amplifier with its tail from nbias, clamp on vbn, band lines re-driven on vreg |
| delay_cell | vreg | vreg inp inn outp outn vctrl vbn band0 band1 vss | LVT NMOS pair, symmetric LVT PMOS loads, band segments of weight 1 and 2 switched in the vreg domain (supply switches on the loads, gate switches on the tails) |
| d2s_buffer | vquiet (clk_out), vdd (the divider's) | vdd inp inn out en vss | NMOS pair with mirror load, AC coupling into a self-biased inverter, inverter chain, enable; two placed, clk_out's on ring stage 3 and the divider's on stage 2 |
| tspc_divider | vdd | vdd clk n0 n1 n2 n3 rstb div vss | divide-by-2/3 TSPC prescaler and a five-state counter, N = 10 to 14 (doc/divider.rst) |
| retimer | vquiet | vdd clk d q vss | TSPC flip-flop that retimes div on the divider's clock |
| clock_supply | vdd | vdd en vquiet vss | capacitance multiplier for the clock path: three native followers in series on a 4 us poly and MOS gate filter, bypassed while en is low, 60 pF of decoupling |
| pfd | vquiet | vdd ref div up upb dn dnb vss | identical receivers, kit reset flip-flops, NAND2 and kit delay in the reset path |

The loop is type II with a crossover of about 2 MHz at 600 MHz. The phase-domain model (hatchring/model.py, doc/model.rst) is fitted at each corner to block simulations of the schematic and gives the crossover, phase margin, lock time and the closed-loop transfer of every noise source. The noise budget (hatchring/noise.py, doc/noise_budget.rst) estimates the random jitter from the ring's impulse sensitivity and from .noise of every block.

## Results

The figures below come from the clean-clone run of .ci/run at commit ac78f56 (`bash .ci/run` with CI=true, SIGNOFF_JOBS=2 and an empty HOME, which runs `signoff run` on signoff/crossings.toml, signoff/hatchring.toml and signoff/pump.toml with two jobs on the 8-core machine). The charge pump and cp_bias are simulated from their extracted layout (capacitance only) in every bench, and every other block from its schematic. The model's rows come from the model fitted to block simulations of that same netlist.

| Specification row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency, lowest band, window 0.30 to 0.80 V | at most 500 MHz | 142 | 138 | 166 | vco |
| highest frequency, highest band | at least 700 MHz | 1133 | 947 | 1396 | vco |
| overlap of adjacent bands | at least 5% | 297 | 246 | 318 | vco |
| divider errors at the ring's fastest | 0 | 0 | 0 | 0 | vco (div retimed, the divider on its own buffer) |
| nearest band to N x 50 MHz at calibration, N = 10 to 14 | at most 14% | 9.4 | 12.6 | 10.5 | calibration |
| lock, at tt and at every corner | locked | locked | locked | locked | loop (band 2, 3 and 0, the bands calibration keeps; stopped at 2.023, 1.482 and 1.692 us) |
| divide count error, ten cycles from lock | 0 | 0 | 0 | 0 | cycles |
| correction sign, early against late | 1 | 1 (3.54 mV) | 1 (4.18 mV) | 1 (3.37 mV) | cycles (mean vctrl difference, bands 2, 3 and 0) |
| reference spur at 600 MHz | at most -35 dBc | -57.0 | -54.2 | -59.5 | loop |
| static phase error | at most 150 ps | 43.8 | 53.9 | 35.0 | loop (window drift -0.43, -0.47 and -0.43 ps a cycle) |
| total power, regulator included | at most 15 mW at tt | 4.25 | 4.25 | 4.09 | loop |
| settling, model against transistors | at most 20% | 10.0 (720 against 800 ns) | 14.3 (240 against 280 ns) | 13.8 (500 against 580 ns) | loop |
| phase margin with the PFD's sampling delay | at least 55 deg | 60.5 | 63.5 | 59.8 | model (band 2, 3 and 0) |
| bandwidth (crossover) at 600 MHz | 1.8 to 2.2 MHz at tt | 2.08 | 1.65 | 2.62 | model |
| lock time from a preset band | at most 20 us | 1.54 | 1.42 | 1.20 | model |
| integrated random jitter, 10 kHz to 25 MHz | at most 12 ps at tt (stretch 9) | 8.98, an estimate |  |  | model (noise budget, band 2) |
| supply-induced period jitter at the ring | at most 5 ps pp at ss |  | 1.00 |  | supply (band 3 at 0.556 V) |
| duty cycle into 150 fF, 16 mismatch samples | 50 ± 3% at ss |  | 48.60 to 52.15 |  | buffer (band 3 at 0.556 V, read at half of clk_out's level on the quiet branch, not yet at the ADC's receiver) |
| period jitter at clk_out (stretch) | at most 5 ps pp at ss |  | 2.46 |  | supply (band 3 at 0.556 V, buffer on the quiet branch) |
| clk_out time error under the 50 mV, 5 MHz square wave (stretch, the project's own row) | at most 10 ps pp at ss |  | 21.4, missed |  | model (ring, divider and buffer terms from block runs) |
| the same on transistors, locked loop, and the SNR it allows on a 40 MHz input | goal 10 ps pp |  | 32.9 (47.7 to 52.4 dB) | 27.7 (49.2 to 53.9 dB) | loop ripple runs, make supply-sweep, code of commit b877b18, with the divider still clocked from clk_out (doc/supply_rejection.rst) |
| regulator PSRR at 1 MHz (stretch) | at most -40 dB | missed at the IP's own vreg load (about 1.45 mA); -49.8 with the bench's 3.5 mA | -28.1, missed | -37.0, missed | regulator (vreg loaded with 3.5 mA) |
| logic bench failures, cases, unknown outputs after reset | 0, at least 5, 0 | 0 failures, 31 cases, 0 unknown |  |  | logic (one listed miss, cold_ff_hot_low_n10) |
| setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 1.689 and 0.083 ns |  |  | flow (0 routing violations) |
| pump mismatch over 16 samples, 0.35 to 0.65 V, extracted pump and cp_bias | at most 10% | 5.41 | 5.27 | 5.51 | pump |
| pump mismatch over 16 samples, 0.30 to 0.85 V | at most 10% | 5.53 | 5.44 | 5.61 | pump |
| calibration against the vco arrangement | at most 2% (the project's own row) | 0.25 | 0.29 | 0.28 | calibration |
| every band starts from vctrl at vreg, no kick | at most 40 ns (the project's own row) | 30.0 | 35.8 | 24.2 | startup |

The calibration and loop figures behind the table, the two 1.71 V crossings, the drawn blocks, the faults and the open items are described in doc/results.rst. The datasheet (doc/datasheet.rst) gathers the pins, registers, operating conditions, results, power by block and area. signoff/pending lists every row and part that is not met or not built, with its reason.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command, which runs every bench at each corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still open the run ends in SIGNOFF OPEN.
- ngspice 45, and the SKY130 kit (sky130A) under PDK_ROOT.
- Icarus Verilog, Verilator and Yosys with read_slang, for the logic bench and its lint.
- OpenROAD with OpenROAD-flow-scripts, whose flow folder FLOW_HOME names, for the logic's flow.
- Magic, netgen and KLayout, which signoff uses for the drawn blocks' DRC, LVS and extraction, and a Python with KLayout's module (PYTHON_EXE) for the layout pictures.
- Python 3.11. The packages in requirements.txt (numpy, pytest, matplotlib, cocotb, gdstk) are installed by the make targets themselves.

## Commands

Run the closed loop at tt, ss and ff side by side, print its figures and write the lock-transient plot of the three (doc/plots/lock_transient.png):

    make -j3 loop

Run the tests: pytest, the logic lint, then `signoff run` on every configuration in signoff/:

    make test

signoff runs one job a core (`nproc`), and `make test SIGNOFF_JOBS=2` runs as on a 2-core machine. CI first times a fixed gauge deck alone (tools/gauge/gauge.sp, `make gauge`), and ends by printing the CPU of every bench and fault, largest first, and the whole run's CPU in minutes and in units of the gauge (`make cpu-report` prints the same for the last signoff runs). The budget is 375 gauge units for the whole of CI and 52 for the longest bench, which is 80 and 11 CPU-minutes on the machine of the clean-clone run of commit 6f94f0d. It is not met: the clean-clone run at commit ac78f56 with two jobs took 83.5 CPU-minutes, 480 gauge units (gauge 10.44 s), and 42.5 minutes of wall time, which scales to about 115 to 132 minutes on two cores of a machine 2.7 to 3.1 times slower. The three transistor loops alone take 129 units, and the loop bench at ff is the longest at 82 units (doc/cpu_time.rst, signoff/pending).

Other targets: `make loop-divide11` runs the closed loop at N = 11 at tt, `make phase-error` splits the static phase error into its causes at tt, ss and ff and runs the loop at ss with the pump bench's worst mismatch sample (doc/static_phase_error.rst), `make logic` runs the logic bench alone, `make lint` lints the RTL, `make model-params` regenerates hatchring/model_params.json (the model parameters of tt, ss, ff and the two 1.71 V crossings that the logic bench uses) from the model bench's block measurements, `make crossings` runs each block's shortest bench at the four crossings, the closed loop and the cycles at N = 10 and 14 at the two 1.71 V crossings and the calibration run on transistors at ss_cold, outside CI, `make divider` sweeps the divider's clock at the corners and crossings, `make gds` draws the charge pump and cp_bias into build/gds, `make layout-plots` draws their pictures, `make flow` runs the logic's OpenROAD flow, `make supply-sweep` sweeps the supply ripple over frequency at ss and runs the locked loop with the ripple on the whole supply, the regulator alone and the clock path alone at ss and ff (doc/supply_rejection.rst), `make retimer` and `make clock-supply` run the benches of the retiming flip-flop and the quiet clock supply on their own (their decks still clock the divider from clk_out, as before the divider had a buffer of its own), `make area` estimates every block's area and `make power` measures the power of every block at tt (both in the datasheet), `make tables` regenerates the sizing tables, `make behavioural` runs the behavioural loop, `make tuning` sweeps every band over the window with vcal at the corners, the crossings and the other end of the temperature range, and `make plots` draws the tuning curves from those runs and writes the temperature drift after calibration (doc/temperature_drift.csv).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | block netlists and the ring and pll levels |
| rtl/ | sequencer, band search, lock detection and register block in SystemVerilog |
| layout/ | gdstk scripts of the drawn charge pump and cp_bias |
| flow/ | the logic's OpenROAD flow configuration, constraints and run script |
| benches/ | ngspice decks, the model and loop bench, the logic bench and the scripts that measure their waveforms |
| hatchring/ | measurement library, loop figures, phase-domain model, noise budget, corner presets and the generated model parameters |
| tools/ | sizing-table generator, model-parameter and preset writers, plot scripts |
| tables/ | generated gm/ID and delay tables |
| signoff/ | signoff configurations, the locked limits and the pending list |
| crossings/ | configurations of the crossing corners and the long runs made outside CI |
| tests/ | pytest tests, the logic testbenches in tests/logic/, inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, reference pages of the blocks, the model, the noise budget, the logic and the crossings, design failures, plots and CPU times |
