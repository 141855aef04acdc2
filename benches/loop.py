#!/usr/bin/env python3
"""Closed loop on transistors at one corner, the loop bench of signoff/hatchring.toml."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatchring import measure, waveform  # noqa: E402
from hatchring.presets import PRESETS, RELEASE, first_div_edge  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
DIVIDE = 12
WINDOW_CYCLES = 30

DECK = """hatchring closed loop at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ring.spice"
.include "{root}/spice/pll.spice"

vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* reference, 300 ps 10-90% edges through 50 ohm
vreference ref_source 0 pulse(0 {vdd} {ref_delay} 375p 375p {ref_high} {t_ref})
rreference ref_source ref 50

* static logic levels while the sequencer is not in the loop
vreg_en reg_en 0 {vdd}
vpump_en pump_en 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vband0 band0 0 {band0}
vband1 band1 0 {band1}
vn0 n0 0 {n0}
vn1 n1 0 {n1}
vn2 n2 0 {n2}
vn3 n3 0 {n3}
vrstb rstb 0 pwl(0 0 {release} 0 {release_end} {vdd})

xpll vdd vbg ref clk_out reg_en pump_en cal calb band0 band1 n0 n1 n2 n3 rstb pgood 0 pll
cadc clk_out 0 150f

.ic v(xpll.vctrl)={vctrl} v(xpll.p0)=1.3 v(xpll.n0r)=0.7
.save v(ref) v(xpll.div) v(xpll.vctrl) v(clk_out) i(vsupply)
.control
tran 20p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt v(ref) v(xpll.div) v(xpll.vctrl) v(clk_out) i(vsupply)
.endc
.end
"""


def write_deck(folder, corner, vdd, vbg, stop, step, phase_error):
    preset = PRESETS[corner]
    code = [(DIVIDE >> bit) & 1 for bit in range(4)]
    release = RELEASE
    ref_delay = first_div_edge(corner, release) + phase_error
    text = DECK.format(
        corner=corner, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, vbg=vbg, ref_delay=f"{ref_delay:.4e}", ref_high=f"{T_REF / 2 - 375e-12:.4e}", t_ref=f"{T_REF:.4e}",
        band0=vdd * (preset["band"] & 1), band1=vdd * (preset["band"] >> 1),
        **{f"n{bit}": vdd * value for bit, value in enumerate(code)},
        release=f"{release:.4e}", release_end=f"{release + 100e-12:.4e}",
        vctrl=preset["vctrl"], stop=f"{stop:.4e}", step=f"{step:.4e}")
    deck = folder / "loop.sp"
    deck.write_text(text)
    return deck


def run(deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "loop.log").write_text(log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if done.returncode or bad:
        sys.exit(f"ngspice failed on {deck}: {bad[:3] or done.returncode}")
    return cpu


def figures(table, vdd, stop):
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time, table["v(xpll.div)"], vdd / 2, "rise")
    clock = measure.crossings(time, table["v(clk_out)"], vdd / 2, "rise")
    start = stop - WINDOW_CYCLES * T_REF
    pairs = measure.pair_edges(ref, div)
    errors = [(r, d - r) for r, d in pairs]
    last = [(r, d) for r, d in pairs if r >= start]
    window = [d - r for r, d in last]
    window_ref = [r for r, _ in last]
    window_clock = clock[(clock >= window_ref[0]) & (clock < window_ref[-1])]
    cycles = len(window_ref) - 1
    phase_error = measure.static_phase_error(window_ref, [d for _, d in last])
    spread = max(window) - min(window)
    counted = len(window_clock)
    locked = int(len(window) >= WINDOW_CYCLES - 1 and abs(counted - DIVIDE * cycles) <= 1 and spread < 200e-12)
    times = [r for r, _ in errors]
    deviation = [error - phase_error for _, error in errors]
    try:
        settle = measure.settling_time(times, deviation, 100e-12) - times[0]
    except measure.MeasureError:
        settle = float("nan")
    supply = table["i(vsupply)"]
    inside = time >= start
    power = measure.average_power(time[inside], -supply[inside], vdd)
    return {
        "locked": locked,
        "phase_error_ps": abs(phase_error) * 1e12,
        "phase_error_signed_ps": phase_error * 1e12,
        "initial_error_ps": errors[0][1] * 1e12,
        "settle_ns": settle * 1e9,
        "spur_dbc": measure.spur_dbc(window_clock, F_REF),
        "power_mw": power * 1e3,
        "window_spread_ps": spread * 1e12,
        "clock_mhz": (counted / (cycles * T_REF)) / 1e6,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=3e-6)
    parser.add_argument("--step", type=float, default=33e-12)
    parser.add_argument("--phase-error", type=float, default=2e-9)
    options = parser.parse_args()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vbg = float(os.environ.get("SIGNOFF_VBG", "1.2"))
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = write_deck(folder, corner, vdd, vbg, options.stop, options.step, options.phase_error)
    cpu = run(deck)
    table = waveform.read(folder / "loop.txt")
    for name, value in figures(table, vdd, options.stop).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
