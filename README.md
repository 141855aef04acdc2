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

RESULTS_TABLE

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
