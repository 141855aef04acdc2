#!/usr/bin/env python3
"""Model bench and loop bench of signoff/hatchring.toml, one script in two modes."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from hatchring import measure, model, waveform  # noqa: E402
from hatchring.presets import PRESETS, RELEASE, first_div_edge  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
DIVIDE = 12
TARGET_HZ = F_REF * DIVIDE
WINDOW_CYCLES = 30
PHASE_STEP = 2e-9

# the loop mode measures the preset band at three points around the expected lock point
LOOP_TUNING_POINTS = (0.40, 0.50, 0.60)

# the transistor run stops once the model's window drifts by half the lock test's 2 ps a cycle
STOP_DRIFT = 1.0e-12
STOP_LIMITS = (1.2e-6, 3e-6)

DECK = """hatchring closed loop at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ring.spice"
.include "{root}/spice/pll.spice"
.options klu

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
set num_threads=1
tran 20p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt v(ref) v(xpll.div) v(xpll.vctrl) v(clk_out) i(vsupply)
.endc
.end
"""


def write_deck(setting, band, vctrl, stop, step, phase_error):
    code = [(DIVIDE >> bit) & 1 for bit in range(4)]
    vdd = setting.vdd
    ref_delay = first_div_edge(setting.corner, RELEASE) + phase_error
    text = DECK.format(
        corner=setting.corner, header=setting.header, netlist=setting.netlist, root=ROOT,
        vdd=vdd, vbg=setting.vbg, ref_delay=f"{ref_delay:.4e}", ref_high=f"{T_REF / 2 - 375e-12:.4e}",
        t_ref=f"{T_REF:.4e}", band0=vdd * (band & 1), band1=vdd * (band >> 1),
        **{f"n{bit}": vdd * value for bit, value in enumerate(code)},
        release=f"{RELEASE:.4e}", release_end=f"{RELEASE + 100e-12:.4e}",
        vctrl=f"{vctrl:.4f}", stop=f"{stop:.4e}", step=f"{step:.4e}")
    deck = setting.folder / "loop.sp"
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


# model side

def model_settling(times, errors):
    """Settling of the model's record measured as the loop's figures measure the transistors'."""
    window = errors[-WINDOW_CYCLES:]
    return model.settling_time(times, errors - np.mean(window))


def window_drift(errors):
    window = errors[-WINDOW_CYCLES:]
    return float(np.polyfit(np.arange(len(window)), window, 1)[0])


def stop_time(p, band, vctrl, phase_error):
    """Shortest run whose last 30 cycles the model shows settled and drifting by under STOP_DRIFT a cycle."""
    low, high = STOP_LIMITS
    times, errors, _ = model.simulate(p, band, DIVIDE, vctrl, phase_error, high)
    for stop in np.arange(low, high + 1e-9, 0.1e-6):
        inside = times <= stop - RELEASE
        window_start = stop - RELEASE - WINDOW_CYCLES * T_REF
        try:
            settled = model_settling(times[inside], errors[inside])
        except model.ModelError:
            continue
        if settled + 0.2e-6 <= window_start and abs(window_drift(errors[inside])) <= STOP_DRIFT:
            return float(round(stop, 9))
    return high


def write_record(path, times, errors, levels):
    rows = "\n".join(f"{t:.9e} {e:.9e} {v:.9e}" for t, e, v in zip(times, errors, levels))
    path.write_text(f"time phase_error vctrl\n{rows}\n")


# block measurements

def partial_parameters(data):
    """Parameters of the bands measured so far, with no supply path, for runs that need no ripple."""
    def curves(table):
        return {int(band): tuple(np.array(points, dtype=float).T) for band, points in table.items()}

    return model.Parameters(
        f_ref_hz=data["f_ref_hz"], vreg_v=data["vreg_v"], vcal_v=data.get("vcal_v", float("nan")),
        cal_resistance_ohm=data.get("cal_resistance_ohm", float("nan")), tuning=curves(data["tuning"]),
        pump_up_a=curves(data["pump_up_a"]), pump_down_a=curves(data["pump_down_a"]), r_ohm=data["r_ohm"],
        c1_f=data["c1_f"], c2_f=data["c2_f"], reset_s=data["reset_s"], vreg_sensitivity_hz_per_v=0.0,
        ripple_transfer=np.empty((0, 3)))


def measure_blocks(runner):
    """Every block at this corner, then the model's parameters as plain data."""
    curves, vreg = blocks.tuning(runner)
    pump = blocks.pump_and_filter(runner)
    reset = blocks.reset_width(runner)
    data = {
        "f_ref_hz": F_REF, "vreg_v": vreg, "vcal_v": pump["vcal_v"],
        "cal_resistance_ohm": pump["cal_resistance_ohm"],
        "tuning": {str(band): curve for band, curve in curves.items()},
        "pump_up_a": {str(band): curve for band, curve in pump["pump_up_a"].items()},
        "pump_down_a": {str(band): curve for band, curve in pump["pump_down_a"].items()},
        "r_ohm": pump["r_ohm"], "c1_f": pump["c1_f"], "c2_f": pump["c2_f"], "reset_s": reset["reset_s"],
    }

    # the lock point of the preset band places the vreg runs
    p = partial_parameters(data)
    band = model.preset_band(p, TARGET_HZ)
    vctrl = model.lock_voltage(p, band, TARGET_HZ)
    sensitivity, nominal = blocks.vreg_sensitivity(runner, band, vctrl, vreg)
    data["vreg_sensitivity_hz_per_v"] = sensitivity
    data["ripple_transfer"] = blocks.ripple_transfer(runner, band, vctrl)
    if not blocks.isfinite_tree(data):
        raise blocks.BlockError("a block measurement is not finite")
    extra = {"gate_load_f": pump["gate_load_f"], "filter_fit_error": pump["filter_fit_error"],
             "ring_power_w": nominal["power_w"]}
    return data, extra


def jitter_estimate(setting, band, lin, power_w):
    """Random jitter from the noise budget, at tt only; prints nothing where the budget is absent."""
    if setting.corner != "tt":
        return
    try:
        from hatchring import noise
    except ImportError:
        print("jitter_rms_ps is not estimated: the noise budget (hatchring.noise) is not in this tree",
              file=sys.stderr)
        return
    frequencies = np.logspace(4, math.log10(25e6), 400)
    budget = noise.jitter_budget(setting.folder, setting.header, setting.netlist, band, lin.vctrl_lock_v,
                                 model.transfers(lin, frequencies), frequencies, power_w)
    print(f"jitter_rms_ps = {budget['jitter_rms_ps']:.6g}")


def model_mode(setting):
    runner = blocks.Runner(setting)
    data, extra = measure_blocks(runner)
    (setting.folder / "model_params.json").write_text(json.dumps(data, indent=1) + "\n")
    p = model.Parameters.from_dict(data)
    band = model.preset_band(p, TARGET_HZ)
    lin = model.linearise(p, band, DIVIDE)
    lock = model.lock_time(p, band, DIVIDE)

    print(f"figures below come from the phase-domain model fitted to block simulations at {setting.corner}")
    print(f"preset_band = {band}")
    print(f"phase_margin_deg = {lin.phase_margin_deg:.6g}")
    print(f"bandwidth_mhz = {lin.bandwidth_hz / 1e6:.6g}")
    print(f"lock_time_us = {lock * 1e6:.6g}")
    print(f"kvco_mhz_per_v = {lin.kvco_hz_per_v / 1e6:.6g}")
    print(f"icp_ua = {lin.icp_a * 1e6:.6g}")
    print(f"vctrl_lock_v = {lin.vctrl_lock_v:.6g}")
    up, down = model.pump_currents(p, band, lin.vctrl_lock_v)
    print(f"pump_mismatch_pct = {100 * (down - up) / lin.icp_a:.6g}")
    print(f"reset_ps = {p.reset_s * 1e12:.6g}")
    print(f"r_kohm = {p.r_ohm / 1e3:.6g}")
    print(f"c1_pf = {p.c1_f * 1e12:.6g}")
    print(f"c2_pf = {p.c2_f * 1e12:.6g}")
    print(f"vcal_v = {p.vcal_v:.6g}")
    print(f"cal_resistance_kohm = {p.cal_resistance_ohm / 1e3:.6g}")
    print(f"vreg_v = {p.vreg_v:.6g}")
    print(f"vreg_sensitivity_mhz_per_v = {p.vreg_sensitivity_hz_per_v / 1e6:.6g}")

    # every band at 600 MHz, as calibration could pick any of them
    for other in range(4):
        try:
            each = model.linearise(p, other, DIVIDE)
        except model.ModelError as error:
            print(f"band {other} at 600 MHz: {error}")
            continue
        print(f"fc_band{other}_mhz = {each.fc_hz / 1e6:.6g}")
        print(f"phase_margin_band{other}_deg = {each.phase_margin_deg:.6g}")
        print(f"vctrl_band{other}_v = {each.vctrl_lock_v:.6g}")

    jitter_estimate(setting, band, lin, extra["ring_power_w"])
    for name, seconds in runner.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(runner.cpu_s.values()):.1f}")


# loop mode

def loop_mode(setting, options):
    runner = blocks.Runner(setting)
    band = PRESETS[setting.corner]["band"]
    curves, vreg = blocks.tuning(runner, bands=(band,), points=LOOP_TUNING_POINTS)
    pump = blocks.pump_and_filter(runner, bands=(band,), calibration=False)
    reset = blocks.reset_width(runner)

    # only the preset band is measured, so the parameters skip the checks of a full corner
    p = partial_parameters({
        "f_ref_hz": F_REF, "vreg_v": vreg, "tuning": curves, "pump_up_a": pump["pump_up_a"],
        "pump_down_a": pump["pump_down_a"], "r_ohm": pump["r_ohm"], "c1_f": pump["c1_f"], "c2_f": pump["c2_f"],
        "reset_s": reset["reset_s"]})
    vctrl = model.lock_voltage(p, band, TARGET_HZ)
    if not blocks.WINDOW[0] <= vctrl <= blocks.WINDOW[1]:
        raise blocks.BlockError(f"band {band} locks at {vctrl:.3f} V, outside the control window")
    stop = options.stop or stop_time(p, band, vctrl, -options.phase_error)

    deck = write_deck(setting, band, vctrl, stop, options.step, options.phase_error)
    cpu = run(deck)
    table = waveform.read(setting.folder / "loop.txt")
    result = figures(table, setting.vdd, stop)

    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.6g}")
    print(f"stop_us = {stop * 1e6:.6g}")
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    print(f"cpu_loop_s = {cpu:.1f}")

    # model from the same vctrl and the same first phase error; the transistor ring also starts from its kick
    # here, and its period creeps for tens of ns, which the model does not hold
    start_error = result["initial_error_ps"] * 1e-12
    first_ref = first_div_edge(setting.corner, RELEASE) + options.phase_error
    times, errors, levels = model.simulate(p, band, DIVIDE, vctrl, start_error, stop - first_ref)
    write_record(setting.folder / "model_lock.txt", times + first_ref, errors, levels)
    model_settle = model_settling(times, errors)
    settle = result.get("settle_ns")
    if settle is None or not math.isfinite(settle):
        sys.exit("the transistor loop did not settle, so no settling comparison can be made")
    transistor_settle = settle * 1e-9

    print(f"settle_transistor_ns = {transistor_settle * 1e9:.6g}")
    print(f"settle_model_ns = {model_settle * 1e9:.6g}")
    print(f"settle_error_pct = {100 * abs(model_settle - transistor_settle) / transistor_settle:.6g}")
    print(f"cpu_blocks_s = {sum(runner.cpu_s.values()):.1f}")
    print(f"cpu_s = {cpu + sum(runner.cpu_s.values()):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("model", "loop"), default="loop")
    parser.add_argument("--stop", type=float, default=None, help="transistor run length; chosen from the model if absent")
    parser.add_argument("--step", type=float, default=33e-12)
    parser.add_argument("--phase-error", type=float, default=PHASE_STEP)
    options = parser.parse_args()
    setting = blocks.setting_from_environment()
    try:
        if options.mode == "model":
            model_mode(setting)
        else:
            loop_mode(setting, options)
    except (blocks.BlockError, model.ModelError, measure.MeasureError, waveform.WaveformError) as error:
        sys.exit(f"{options.mode} bench failed at {setting.corner}: {error}")


if __name__ == "__main__":
    main()
