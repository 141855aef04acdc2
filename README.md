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

The loop crossover at 600 MHz, computed as Icp R Kvco / (2 pi N), is 2.0 MHz at tt with Icp 33 uA in band 1 and the ring's gain of 1.50 GHz/V at its lock point (1.35 to 1.57 GHz/V over the corners). The model that will measure it is not built yet. The pump's band segments keep Icp times Kvco within about 7% across the bands at tt.

## Results

The figures below come from the schematic, in the CI run of commit ee21604 (`bash .ci/run` on a clean clone, which runs `signoff run signoff/hatchring.toml`).

| Specification row | Limit | Worst | tt | ss | ff | Bench |
|---|---|---|---|---|---|---|
| lowest frequency, lowest band | at most 500 MHz | 393 MHz | 328 | 295 | 393 | vco |
| highest frequency, highest band | at least 700 MHz | 901 MHz | 1148 | 901 | 1441 | vco |
| overlap of adjacent bands | at least 5% | 63% | 63 | 66 | 65 | vco |
| divider errors at the ring's fastest | 0 | 0 | 0 | 0 | 0 | vco (fastest 1703, 1262 and 2315 MHz) |
| lock, at tt and at every corner | locked | locked | locked | locked | locked | loop, 3 us |
| divide count error, ten cycles from lock | 0 | 0 | 0 | 0 | 0 | cycles |
| correction sign, early against late | 1 | 1 | 4.1 mV | 4.5 mV | 4.0 mV | cycles (mean vctrl difference) |
| reference spur at 600 MHz | at most -35 dBc | -67.2 dBc | -67.2 | -89.1 | -72.9 | loop |
| static phase error | at most 150 ps | 42.2 ps | 30.3 | 42.2 | 12.2 | loop |
| total power, regulator included | at most 15 mW at tt | 3.62 mW | 3.62 | 3.57 | 3.87 | loop |
| supply-induced period jitter at the ring | at most 5 ps pp at ss | 3.19 ps | | 3.19 | | supply (vreg ripple 8.7 mV pp) |
| duty cycle into 150 fF, 16 mismatch samples | 50 ± 3% at ss | 48.45 to 51.28% | | 48.45 to 51.28 | | buffer |
| period jitter at clk_out (stretch) | at most 5 ps pp | 41.6 ps, missed | | 41.6 | | supply |
| regulator PSRR at 1 MHz (stretch) | at most -40 dB | -21.2 dB, missed | -25.2 | -25.2 | -21.2 | regulator |

The loop bench starts from the corner's preset band and vctrl with a 2 ns reference phase error. The phase error at the PFD settled to within 100 ps of its final value in 240 ns at tt, 1120 ns at ss and 700 ns at ff, and doc/plots/lock_transient.png shows the transient at tt. The regulator bench also gives the pgood thresholds (1.290 V rising and 1.270 V falling at every corner) and the dropout with 6 mA at the ripple's low phase (255 mV at ss). The CPU time of each bench is in doc/cpu_time.rst, and the tuning curves of the same run are in doc/plots/tuning.png (tools/plot_tuning.py).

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
