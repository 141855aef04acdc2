# hatchring

hatchring is a 600 MHz clock-multiplier PLL for a SKY130 mixed-signal chip, designed at transistor level. It multiplies a 50 MHz crystal reference by N = 10 to 14 (500 to 700 MHz) and clocks an 8-bit 150 MS/s pipelined ADC. The oscillator is a four-stage ring of differential delay cells with symmetric loads, whose tail current is set by a replica-bias amplifier so that the swing tracks the control voltage. The ring, the replica bias and the charge pump run from the block's own regulator, referenced to the chip's 1.2 V bandgap, and the loop-filter capacitors return to that regulated rail, so supply noise reaches the clock edge only through the regulator's rejection and the ring's residual sensitivity. The PFD, divider and output buffer run from the 1.8 V supply.

```
 vbg 1.2 V -> regulator -> vreg 1.40 V -+-> cp_bias -> charge_pump <- up/dn <- pfd <- ref 50 MHz
                  | pgood               |                 | vctrl            ^
                  v                     |     loop_filter (R, C1, C2 to vreg) | div
                                        |                 | vctrl            |
                                        +-> replica_bias -+ vbn              |
   band[1:0], n[3:0], cal, en --------> +-> ring: 4 x delay_cell -> d2s_buffer -> clk_out (150 fF)
                                                                       +-> tspc_divider
```

## Blocks

Each leaf block is one hand-written SPICE subcircuit in spice/, on the kit's devices, resistors and MIM capacitors, with junction areas and estimated wire loads. spice/ring.spice and spice/pll.spice are the levels above, which the benches include.

| Block | Supply | Ports | Devices |
|---|---|---|---|
| regulator | vdd | vdd vbg en vreg pgood vss | two-stage error amplifier with current-buffer Miller compensation, LVT PMOS pass device, 400 pF MOS decoupling, pgood comparator with hysteresis on its own tap |
| cp_bias | vreg | vreg en nbias pbias vss | PMOS-input OTA forcing a 0.5 V tap of vreg across a poly resistor |
| charge_pump | vreg | vreg up upb dn dnb en band0 band1 nbias pbias vctrl vss | current steering with half-size dummies, source matched to sink by a replica loop, band-switched segments |
| loop_filter | vreg | vreg vctrl vcal cal calb vss | R 3 kOhm, C1 145 pF and C2 4.3 pF of MIM to vreg, calibration gate to a 0.5 V tap |
| replica_bias | vreg | vreg vctrl band0 band1 nbias vbn vss | half-cell replica, LVT-PMOS-input amplifier with its tail from nbias, clamp on vbn |
| delay_cell | vreg | vreg inp inn outp outn vctrl vbn band0 band1 vss | LVT NMOS pair, symmetric LVT PMOS loads, band segments of weight 1 and 2 |
| d2s_buffer | vdd | vdd inp inn out vss | NMOS pair with mirror load, AC coupling into a self-biased inverter, inverter chain |
| tspc_divider | vdd | vdd clk n0 n1 n2 n3 rstb div vss | 4-bit programmable down counter of TSPC flip-flops |
| pfd | vdd | vdd ref div up upb dn dnb vss | identical receivers, kit reset flip-flops, NAND2 and kit delay in the reset path |

The loop has a crossover near 2 MHz at 600 MHz: Icp is 33 uA in band 1 at tt and the ring's gain at the lock point is 1.35 to 1.57 GHz/V. The pump's band segments keep Icp times Kvco within about 7% across the bands at tt.

## Results

The figures below come from the schematic, in the signoff run of the fault check at commit 5feabef (its clean copy runs every bench at its corners), except where another run is named. The regulator's cascodes were widened after that run, which moved only the supply bench's figures, given from its own run.

| Specification row | Limit | Result (worst corner) | tt | ss | ff | Run |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band | at most 500 MHz | 393 MHz (ff) | 328 | 295 | 393 | vco bench |
| highest frequency, highest band | at least 700 MHz | 902 MHz (ss) | 1148 | 902 | 1441 | vco bench |
| overlap of adjacent bands | at least 5% | 63% (tt) | 63 | 66 | 65 | vco bench |
| divider errors at the ring's fastest | 0 | 0 | 0 | 0 | 0 | vco bench (fastest 1703, 1262, 2315 MHz; ss from its rerun) |
| lock at tt, and at every corner | locked | locked | 1 | 1 | 1 | loop bench, 3 us |
| divide count error, ten cycles from lock | 0 | 0 | 0 | 0 | 0 | cycles bench |
| correction sign, early against late | 1 | 1 | 4.1 mV | 4.5 mV | 4.0 mV | cycles bench, mean vctrl difference |
| reference spur at 600 MHz | at most -35 dBc | -67.4 dBc (tt) | -67.4 | -88.2 | -68.6 | loop bench |
| static phase error | at most 150 ps | 41.9 ps (ss) | 30.2 | 41.9 | 12.0 | loop bench |
| total power, regulator included | at most 15 mW | 3.62 mW (tt) | 3.62 | 3.57 | 3.87 | loop bench (the limit is at tt) |
| supply-induced period jitter at the ring | at most 5 ps pp | 3.19 ps (ss) | | 3.19 | | supply bench at ss after the cascode change (4.73 ps before it) |
| duty cycle into 150 fF, 16 mismatch samples | 50 ± 3% | 48.45 to 51.28% | | 48.45 to 51.28 | | buffer bench |
| period jitter at clk_out (stretch) | at most 5 ps pp | 43.5 ps (ss), missed | | 43.5 | | supply bench before the cascode change |
| regulator PSRR at 1 MHz (stretch) | at most -40 dB | -21.1 dB (ff), missed | -24.9 | -25.7 | -21.1 | regulator bench |

The vco bench at ss in that run stopped at its divider measurement, whose window was too short for the slow corner's divider period, and it was rerun with a longer window. The loop bench's settling time from the 2 ns phase error to within 100 ps of the final error was 240 ns at tt, 1100 ns at ss and 720 ns at ff. Its CPU time is in doc/cpu_time.rst.

Every figure above comes from a simulation of the schematic (no layout is drawn yet). Random jitter, lock time from the model, phase margin and bandwidth need the phase-domain model, which is not built yet. signoff/pending lists every row and part that is not met or not built, with its reason.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command, which runs every bench at each corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While parts of the specification are still open the run ends in SIGNOFF OPEN.
- ngspice 45, and the SKY130 kit (sky130A) under PDK_ROOT.
- Python 3.11. The packages in requirements.txt are installed by the make targets themselves.

## Commands

Run the closed loop at the typical corner, print its figures and write the lock-transient plot (doc/plots/lock_transient.png):

    make loop

Run the tests: pytest on the measurement library, then `signoff run` on every configuration in signoff/:

    make test

Other targets: `make tables` regenerates the sizing tables, `make behavioural` runs the behavioural loop, and `make plots` runs the vco bench at the three corners and draws the tuning curves.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | block netlists and the ring and pll levels |
| benches/ | ngspice decks and the scripts that measure their waveforms |
| hatchring/ | measurement library and the corner presets |
| tools/ | sizing-table generator, preset writer and plot scripts |
| tables/ | generated gm/ID and delay tables |
| signoff/ | signoff configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design failures, plots and CPU times |
