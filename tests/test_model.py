import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchring import model
from hatchring.model import ModelError
from hatchring.waveform import WaveformError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402

ICP = 33e-6
KVCO = 1.5e9
R = 3e3
C1 = 145e-12
C2 = 4.8e-12
N = 12
F_REF = 50e6
VLOCK = 0.52


def corner(icp=ICP, kvco=KVCO, mismatch=0.0, reset=300e-12):
    """A corner with straight tuning lines through 600 MHz at VLOCK in every band."""
    volts = [0.30, 0.40, 0.50, 0.60, 0.70]
    tuning, up, down = {}, {}, {}
    for band in range(4):
        offset = (band - 1) * 0.08
        tuning[str(band)] = [[v, 600e6 - kvco * (v - VLOCK - offset)] for v in volts]
        up[str(band)] = [[v, icp] for v in volts]
        down[str(band)] = [[v, icp * (1 + mismatch)] for v in volts]
    return {
        "f_ref_hz": F_REF, "vreg_v": 1.409, "vcal_v": 0.50, "cal_resistance_ohm": 17000.0,
        "cal_sink_a": 33e-6, "cal_source_a": 49e-6,
        "tuning": tuning, "pump_up_a": up, "pump_down_a": down,
        "r_ohm": R, "c1_f": C1, "c2_f": C2, "reset_s": reset,
        "vreg_sensitivity_hz_per_v": 1.2e8,
        "ripple_transfer": [[1e3, 0.01, -10.0], [1e6, 0.05, -60.0], [1e8, 0.2, -120.0]],
    }


def closed_form(icp, kvco, r, c1, c2, divide, f_ref):
    """Crossover of K (1 + s tz) / (s^2 (1 + s tp)) from its cubic in omega squared, and its phase margin."""
    gain = icp * kvco / (divide * (c1 + c2))
    zero = r * c1
    pole = r * c1 * c2 / (c1 + c2)
    roots = np.roots([pole ** 2, 1.0, -(gain * zero) ** 2, -gain ** 2])
    square = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    omega = math.sqrt(square)
    margin = math.atan(omega * zero) - math.atan(omega * pole) - omega / (2 * f_ref)
    return omega / (2 * math.pi), math.degrees(margin)


def step_response(lin, times):
    """Phase error after a unit phase step, 1 / (s (1 + G)), with a first-order Pade delay."""
    gain = lin.icp_a * lin.kvco_hz_per_v / (lin.divide * (lin.c1_f + lin.c2_f))
    quarter = lin.delay_s / 2
    plant = np.polymul([lin.pole_s, 1.0, 0.0, 0.0], [quarter, 1.0])
    feedback = gain * np.polymul([lin.zero_s, 1.0], [-quarter, 1.0])
    denominator = np.polyadd(plant, feedback)
    numerator = np.polymul([lin.pole_s, 1.0, 0.0], [quarter, 1.0])
    poles = np.roots(denominator)
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(derivative, poles)
    return np.real(sum(res * np.exp(pole * times) for res, pole in zip(residues, poles)))


# linear loop

def test_crossover_and_margin_match_closed_form():
    p = model.Parameters.from_dict(corner())
    lin = model.linearise(p, 1)
    fc, margin = closed_form(ICP, KVCO, R, C1, C2, N, F_REF)
    assert lin.vctrl_lock_v == pytest.approx(VLOCK, abs=1e-6)
    assert lin.kvco_hz_per_v == pytest.approx(KVCO, rel=1e-6)
    assert lin.icp_a == pytest.approx(ICP, rel=1e-9)
    assert lin.fc_hz == pytest.approx(fc, rel=1e-4)
    assert lin.bandwidth_hz == lin.fc_hz
    assert lin.phase_margin_deg == pytest.approx(margin, abs=0.01)
    assert abs(model.open_loop(lin, lin.fc_hz)) == pytest.approx(1.0, rel=1e-6)
    assert 1.9e6 < lin.fc_hz < 2.1e6
    assert 60 < lin.phase_margin_deg < 64


def test_sampling_delay_costs_phase_in_proportion_to_crossover():
    lin = model.linear_loop(ICP, KVCO, R, C1, C2, N, F_REF)
    undelayed = math.degrees(math.atan(2 * math.pi * lin.fc_hz * lin.zero_s)
                             - math.atan(2 * math.pi * lin.fc_hz * lin.pole_s))
    assert undelayed - lin.phase_margin_deg == pytest.approx(180 * lin.fc_hz / F_REF, rel=1e-9)
    angle = math.degrees(np.angle(model.open_loop(lin, lin.fc_hz)))
    assert 180 + angle == pytest.approx(lin.phase_margin_deg, abs=1e-6)


def test_doubled_pump_current_moves_bandwidth_as_closed_form():
    single = model.linear_loop(ICP, KVCO, R, C1, C2, N, F_REF)
    double = model.linear_loop(2 * ICP, KVCO, R, C1, C2, N, F_REF)
    expected = closed_form(2 * ICP, KVCO, R, C1, C2, N, F_REF)[0] / closed_form(ICP, KVCO, R, C1, C2, N, F_REF)[0]
    assert double.fc_hz / single.fc_hz == pytest.approx(expected, rel=1e-4)
    assert 1.8 < double.fc_hz / single.fc_hz < 2.1
    half = model.linear_loop(ICP / 2, KVCO, R, C1, C2, N, F_REF)
    assert half.fc_hz < 1.1e6


def test_kvco_is_read_from_the_band_in_use():
    data = corner()
    data["tuning"]["2"] = [[v, 600e6 - 2 * KVCO * (v - VLOCK)] for v in (0.3, 0.5, 0.7)]
    p = model.Parameters.from_dict(data)
    assert model.linearise(p, 2).kvco_hz_per_v == pytest.approx(2 * KVCO, rel=1e-6)
    assert model.linearise(p, 1).kvco_hz_per_v == pytest.approx(KVCO, rel=1e-6)


def test_transfers_at_low_and_high_offsets():
    lin = model.linear_loop(ICP, KVCO, R, C1, C2, N, F_REF, vreg_sensitivity_hz_per_v=1.2e8)
    f = np.array([1e3, 1e8])
    h = model.transfers(lin, f)
    assert set(h) == {"reference", "divider", "pump", "resistor", "vctrl", "vco", "vreg"}
    assert abs(h["reference"][0]) == pytest.approx(N, rel=1e-3)
    assert abs(h["reference"][1]) < 0.1
    assert abs(h["vco"][0]) < 1e-3
    assert abs(h["vco"][1]) == pytest.approx(1.0, rel=1e-2)
    # inside the band the pump current maps to phase through N 2 pi / Icp
    assert abs(h["pump"][0]) == pytest.approx(N * 2 * math.pi / ICP, rel=1e-3)
    ratio = abs(h["vreg"][1] / h["vctrl"][1])
    assert ratio == pytest.approx(1.2e8 / KVCO, rel=1e-9)


# stepped loop

def test_phase_step_settles_as_the_linear_loop():
    p = model.Parameters.from_dict(corner())
    lin = model.linearise(p, 1)
    step = 2e-9
    times, errors, levels = model.simulate(p, 1, N, VLOCK, step, 4e-6)
    predicted = step * step_response(lin, times)

    # the pulses act at once where the continuous loop waits half a period, so the first cycles differ most
    assert np.max(np.abs(errors - predicted)) < 0.2 * step
    assert np.max(np.abs(errors - predicted)[times >= 200e-9]) < 0.03 * step
    settled = model.settling_time(times, errors)
    expected = model.settling_time(times, predicted)
    assert settled == pytest.approx(expected, rel=0.1)
    assert levels[-1] == pytest.approx(VLOCK, abs=1e-3)


def test_late_and_early_steps_are_corrected_in_opposite_directions():
    p = model.Parameters.from_dict(corner())
    _, _, late = model.simulate(p, 1, N, VLOCK, 1e-9, 100e-9)
    _, _, early = model.simulate(p, 1, N, VLOCK, -1e-9, 100e-9)
    # a late div edge means the reference leads, so up discharges vctrl and the ring speeds up
    assert late[2] < VLOCK < early[2]


def test_pump_mismatch_gives_static_offset_through_reset():
    reset = 400e-12
    p = model.Parameters.from_dict(corner(mismatch=0.1, reset=reset))
    times, errors, _ = model.simulate(p, 1, N, VLOCK, 0.0, 8e-6)
    assert np.mean(errors[-50:]) == pytest.approx(0.1 * reset, rel=0.05)
    q = model.Parameters.from_dict(corner(mismatch=-0.1, reset=reset))
    _, errors, _ = model.simulate(q, 1, N, VLOCK, 0.0, 8e-6)
    assert np.mean(errors[-50:]) == pytest.approx(-0.1 * reset / 0.9, rel=0.05)


def test_advance_returns_div_edges_and_keeps_time():
    p = model.Parameters.from_dict(corner())
    loop = model.Loop(p, 1, N, VLOCK, phase_error_s=0.5e-9)
    edges = loop.advance()
    assert loop.time == pytest.approx(20e-9)
    assert len(edges) == 1 and edges[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert loop.phase_error_s == pytest.approx(edges[0])


def test_vbn_lag_steps_match_the_plain_recurrence():
    data = corner()
    data.update(vbn_share=0.1, vbn_rise_s=16e-9, vbn_lag_s=300e-9)
    loop = model.Loop(model.Parameters.from_dict(data), 1, N, VLOCK)
    rng = np.random.default_rng(3)
    offsets = np.linspace(0.0, 7.3e-9, 147)
    vctrl = VLOCK + np.cumsum(rng.normal(0.0, 1e-3, len(offsets)))
    spans, middle = np.diff(offsets), 0.5 * (vctrl[1:] + vctrl[:-1])
    for lag in (16e-9, 300e-9):
        expected = [0.61]
        for span, value in zip(spans.tolist(), middle.tolist()):
            weight = math.exp(-span / lag)
            expected.append(weight * expected[-1] + (1 - weight) * value)
        followed = loop._follow(vctrl, spans, middle, 0.61, lag)
        assert followed.tolist() == pytest.approx(expected, rel=1e-15, abs=0.0)


def test_divide_change_moves_lock_frequency():
    p = model.Parameters.from_dict(corner())
    loop = model.Loop(p, 1, N, VLOCK)
    loop.set_controls(divide=13)
    for _ in range(400):
        loop.advance()
    assert model.frequency(p, 1, loop.vctrl) == pytest.approx(650e6, rel=1e-3)
    assert abs(loop.phase_error_s) < 20e-12


def test_pump_off_holds_vctrl():
    p = model.Parameters.from_dict(corner())
    loop = model.Loop(p, 1, N, 0.45, pump_enabled=False, phase_error_s=3e-9)
    for _ in range(20):
        loop.advance()
    assert loop.vctrl == pytest.approx(0.45, abs=1e-12)


def test_calibration_relaxes_with_its_two_time_constants():
    # limits far beyond the gate's current leave the linear path alone
    data = corner()
    data.update(cal_sink_a=1.0, cal_source_a=1.0)
    p = model.Parameters.from_dict(data)
    start = p.vreg_v
    loop = model.Loop(p, 1, N, start, pump_enabled=False, cal=True)
    conductance, gate = 1 / R, 1 / data["cal_resistance_ohm"]
    b = (conductance + gate) / C2 + conductance / C1
    c = conductance * gate / (C1 * C2)
    slow = (-b + math.sqrt(b * b - 4 * c)) / 2
    fast = (-b - math.sqrt(b * b - 4 * c)) / 2
    drop = start - p.vcal_v
    slope = -gate * drop / C2
    a_slow = (slope - fast * drop) / (slow - fast)
    a_fast = drop - a_slow
    for _ in range(100):
        loop.advance()
        expected = p.vcal_v + a_slow * math.exp(slow * loop.time) + a_fast * math.exp(fast * loop.time)
        assert loop.vctrl == pytest.approx(expected, abs=1e-4 * drop)
    # the slow time constant is the tap, gate and R into C1 + C2
    assert -1 / slow == pytest.approx((data["cal_resistance_ohm"] + R) * (C1 + C2), rel=0.02)


def slewing(sink=60e-6, source=60e-6, r_ohm=1.0, cal_resistance_ohm=1.0):
    """A corner whose calibration path is a pure slew: both resistances negligible."""
    data = corner()
    data.update(cal_sink_a=sink, cal_source_a=source, r_ohm=r_ohm, cal_resistance_ohm=cal_resistance_ohm)
    return model.Parameters.from_dict(data)


def test_calibration_from_vreg_is_a_pure_slew():
    p = slewing()
    expected = (C1 + C2) * (p.vreg_v - p.vcal_v - model.CAL_SETTLED_V) / 60e-6
    assert model.calibration_settling_time(p) == pytest.approx(expected, rel=1e-3)
    assert 2.0e-6 < expected < 2.3e-6


def test_calibration_time_follows_the_limit_that_drives_it():
    fast = model.calibration_settling_time(slewing())
    assert model.calibration_settling_time(slewing(sink=30e-6)) == pytest.approx(2 * fast, rel=1e-3)
    assert model.calibration_settling_time(slewing(source=30e-6)) == pytest.approx(fast, rel=1e-3)

    # from the bottom rail the source limit drives it
    p = slewing(source=30e-6)
    upward = (C1 + C2) * (p.vcal_v - model.CAL_SETTLED_V) / 30e-6
    assert model.calibration_settling_time(p, start_v=0.0) == pytest.approx(upward, rel=1e-3)


def test_calibration_slew_then_linear_tail():
    # R and the gate give a linear region of 33 uA x 7 kohm about vcal, entered with C1 lagging by I R
    data = corner()
    data.update(cal_resistance_ohm=7e3)
    p = model.Parameters.from_dict(data)
    tau = (R + 7e3) * (C1 + C2)
    slew = (C1 + C2) * (p.vreg_v - p.vcal_v - 33e-6 * 7e3) / 33e-6
    settled = model.calibration_settling_time(p)
    assert slew + 3 * tau < settled < slew + 6 * tau
    times = np.linspace(0.0, 2 * settled, 400)
    levels = model.calibration_path(p, p.vreg_v, times)
    assert np.all(np.diff(levels) <= 1e-12)
    assert abs(levels[-1] - p.vcal_v) < 1e-4

    # the stepped loop follows the same path
    loop = model.Loop(p, 1, N, p.vreg_v, pump_enabled=False, cal=True)
    for _ in range(int(settled * F_REF)):
        loop.advance()
    assert loop.vctrl == pytest.approx(model.calibration_path(p, p.vreg_v, [loop.time])[0], abs=1e-9)

    # while it slews, the charge leaves at the limit and vctrl leads vzero by C1's share of it across R
    share = C1 / (C1 + C2)
    early = model.calibration_path(p, p.vreg_v, [1e-6])[0]
    assert early == pytest.approx(p.vreg_v - 33e-6 * (1e-6 / (C1 + C2) + R * share ** 2), abs=1e-5)


def test_calibration_that_never_settles_fails():
    with pytest.raises(ModelError):
        model.calibration_settling_time(slewing(), tolerance_v=0.0)


def dip_response(kvco, share, rise, lag, step, duration):
    """Cycles lost over duration after a vctrl step of step volts, from the closed-form dip."""
    return kvco * share * step * (lag * (1 - math.exp(-duration / lag)) - rise * (1 - math.exp(-duration / rise)))


def test_vbn_dip_slows_the_ring_after_a_vctrl_step():
    data = corner()
    data.update({"vbn_share": 2.0, "vbn_rise_s": 10e-9, "vbn_lag_s": 40e-9})
    p = model.Parameters.from_dict(data)
    step = 0.02
    plain = model.Loop(p, 1, N, VLOCK, pump_enabled=False)
    stepped = model.Loop(p, 1, N, VLOCK, pump_enabled=False)
    stepped._rising = stepped._lagging = VLOCK - step
    for _ in range(10):
        plain.advance()
        stepped.advance()

    # the effective vctrl lies below vctrl while the dip lasts, so the ring runs fast and div comes early
    gained = dip_response(KVCO, 2.0, 10e-9, 40e-9, step, 200e-9)
    shift = stepped.div_edges[-1] - plain.div_edges[-1]
    assert shift == pytest.approx(-gained / 600e6, rel=0.02)
    assert -3.2e-9 < shift < -2.7e-9


def test_vbn_dip_costs_phase_margin_at_crossover():
    plain = model.linear_loop(ICP, KVCO, R, C1, C2, N, F_REF)
    dipped = model.linear_loop(ICP, KVCO, R, C1, C2, N, F_REF, vbn_share=2.0, vbn_lag_s=40e-9, vbn_rise_s=10e-9)
    omega = 2 * math.pi * dipped.fc_hz
    factor = 1 - 2.0 * (1 / (1 + 1j * omega * 10e-9) - 1 / (1 + 1j * omega * 40e-9))
    assert abs(model.open_loop(dipped, dipped.fc_hz)) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(np.angle(model.open_loop(dipped, dipped.fc_hz))) == pytest.approx(
        dipped.phase_margin_deg, abs=1e-6)
    undipped_here = model._phase_margin(plain, dipped.fc_hz)
    assert dipped.phase_margin_deg - undipped_here == pytest.approx(math.degrees(np.angle(factor)), abs=1e-6)
    assert dipped.phase_margin_deg < plain.phase_margin_deg - 5


def test_drift_table_adds_to_the_ring_frequency():
    p = model.Parameters.from_dict(corner())
    loop = model.Loop(p, 1, N, VLOCK, pump_enabled=False, drift=([-1.0, 1.0], [6e6, 6e6]))
    edges = loop.advance()
    assert edges[-1] == pytest.approx(N / 606e6, abs=2e-12)
    with pytest.raises(ModelError):
        model.Loop(p, 1, N, VLOCK, drift=([1.0, 0.0], [0.0, 0.0]))


def test_vctrl_is_clamped_to_the_rails():
    p = model.Parameters.from_dict(corner())
    assert model.frequency(p, 1, -1.0) == model.frequency(p, 1, 0.0)
    assert model.frequency(p, 1, 5.0) == model.frequency(p, 1, p.vreg_v)
    loop = model.Loop(p, 1, N, 3.0, pump_enabled=False)
    assert loop.vctrl == p.vreg_v


def test_lock_time_from_vcal():
    p = model.Parameters.from_dict(corner())
    assert model.preset_band(p) == 1
    time = model.lock_time(p, 1)
    assert 0.3e-6 < time < 10e-6
    with pytest.raises(ModelError):
        model.lock_time(p, 1, divide=9)


def test_settling_time_refuses_a_record_that_never_settles():
    times = np.arange(10) * 20e-9
    with pytest.raises(ModelError):
        model.settling_time(times, np.full(10, 150e-12))
    assert model.settling_time(times, [2e-9] + [0.0] * 9) == pytest.approx(20e-9)


# parameters

@pytest.mark.parametrize("key", ["r_ohm", "c1_f", "c2_f", "tuning", "pump_up_a", "reset_s", "ripple_transfer",
                                 "vreg_sensitivity_hz_per_v", "cal_resistance_ohm", "cal_sink_a",
                                 "cal_source_a"])
def test_missing_parameter_fails(key):
    data = corner()
    del data[key]
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)


@pytest.mark.parametrize("key, value", [("r_ohm", -3e3), ("c1_f", 0.0), ("c2_f", "4.8p"), ("reset_s", float("nan")),
                                        ("vcal_v", 2.0), ("reset_s", 15e-9), ("f_ref_hz", True),
                                        ("cal_sink_a", 0.0), ("cal_sink_a", "60u"), ("cal_source_a", -60e-6),
                                        ("cal_source_a", float("inf"))])
def test_wrong_parameter_fails(key, value):
    data = corner()
    data[key] = value
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)


def test_wrong_tables_fail():
    data = corner()
    del data["tuning"]["2"]
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)
    data = corner()
    data["tuning"]["1"] = list(reversed(data["tuning"]["1"]))
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)
    data = corner()
    data["pump_down_a"]["0"] = [[0.5, -33e-6]]
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)
    data = corner()
    data["ripple_transfer"] = [[1e6, 0.1]]
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)


@pytest.mark.parametrize("values", [{"vbn_share": -10.5, "vbn_lag_s": 40e-9, "vbn_rise_s": 0.0},
                                    {"vbn_share": 1.0, "vbn_lag_s": 10e-9, "vbn_rise_s": 40e-9},
                                    {"vbn_share": 1.0, "vbn_lag_s": 2e-6, "vbn_rise_s": 0.0},
                                    {"vbn_share": 1.0}])
def test_wrong_vbn_lag_fails(values):
    data = corner()
    data.update(values)
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)


def test_band_out_of_reach_fails():
    data = corner()
    data["tuning"]["3"] = [[0.3, 900e6], [0.7, 800e6]]
    p = model.Parameters.from_dict(data)
    with pytest.raises(ModelError):
        model.linearise(p, 3)
    with pytest.raises(ModelError):
        model.linearise(p, 4)


def test_load_parameters(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"generated": "test", "corners": {"tt": corner()}}))
    p = model.load_parameters(path, "tt")
    assert p.c1_f == C1
    assert model.Parameters.from_dict(copy.deepcopy(p.to_dict())).to_dict() == p.to_dict()
    with pytest.raises(ModelError):
        model.load_parameters(path, "ss")
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "missing.json", "tt")
    path.write_text(json.dumps({"generated": "test", "corners": {"tt": corner()},
                                "failed": {"ff_hot_low": "model bench failed at ff_hot_low: filter fit"}}))
    with pytest.raises(ModelError, match="filter fit"):
        model.load_parameters(path, "ff_hot_low")
    path.write_text("{not json")
    with pytest.raises(ModelError):
        model.load_parameters(path, "tt")


# block measurements of the model bench

def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


def ring_table(path, frequency_hz, stop=blocks.TUNING_STOP):
    time = np.arange(0.0, stop, 10e-12)
    swing = 0.3 * np.sin(2 * np.pi * frequency_hz * time)
    return write_table(path, ["time", "v(p3)", "v(n3)", "v(vreg)", "v(vctrl)", "i(vsupply)"],
                       [time, 0.9 + swing, 0.9 - swing, np.full_like(time, 1.41), np.full_like(time, 0.5),
                        np.full_like(time, -2e-3)])


def test_ring_frequency_from_crossings(tmp_path):
    ring_table(tmp_path / "fast.txt", 612.5e6)
    ring_table(tmp_path / "slow.txt", 306.25e6)
    fast = blocks.ring_run(tmp_path, "fast", 1.8)
    assert fast["f_hz"] == pytest.approx(612.5e6, rel=1e-5)
    assert fast["vreg_v"] == pytest.approx(1.41)
    assert fast["power_w"] == pytest.approx(3.6e-3, rel=1e-9)
    assert blocks.ring_run(tmp_path, "slow", 1.8)["f_hz"] == pytest.approx(306.25e6, rel=1e-5)


def test_ring_record_that_stops_early_or_barely_runs_fails(tmp_path):
    ring_table(tmp_path / "short.txt", 600e6, stop=25e-9)
    with pytest.raises(blocks.BlockError):
        blocks.ring_run(tmp_path, "short", 1.8)
    ring_table(tmp_path / "stalled.txt", 180e6)
    with pytest.raises(blocks.BlockError):
        blocks.ring_run(tmp_path, "stalled", 1.8)
    (tmp_path / "garbled.txt").write_text("time v(p3)\n0 0.9 1\n")
    with pytest.raises(WaveformError):
        blocks.ring_run(tmp_path, "garbled", 1.8)


def test_slow_ring_is_read_from_its_longer_run(tmp_path):
    ring_table(tmp_path / "short.txt", 150e6)
    assert len(blocks.ring_edges(tmp_path, "short")) < 5
    ring_table(tmp_path / "long.txt", 150e6, stop=blocks.SLOW_TUNING_STOP)
    assert blocks.ring_run(tmp_path, "long", 1.8, blocks.SLOW_TUNING_STOP)["f_hz"] == pytest.approx(150e6, rel=1e-5)
    with pytest.raises(blocks.BlockError):
        blocks.ring_run(tmp_path, "short", 1.8, blocks.SLOW_TUNING_STOP)


def admittance_table(path, r, c1, c2, gates=0.0):
    f = np.logspace(3, 9, 61)
    omega = 2 * np.pi * f
    y = 1j * omega * (c2 + gates) + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    return write_table(path, ["frequency", "admittance_re", "admittance_im"], [f, y.real, y.imag])


def test_filter_values_from_admittance(tmp_path):
    bare = admittance_table(tmp_path / "bare.txt", 3.1e3, 145e-12, 4.3e-12)
    loaded = admittance_table(tmp_path / "loaded.txt", 3.1e3, 145e-12, 4.3e-12, gates=0.5e-12)
    values = blocks.filter_fit(bare, loaded)
    assert values["r_ohm"] == pytest.approx(3.1e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(145e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(4.8e-12, rel=1e-3)
    assert values["gate_load_f"] == pytest.approx(0.5e-12, rel=1e-3)


def test_filter_far_from_its_netlist_values_fails(tmp_path):
    loaded = admittance_table(tmp_path / "loaded.txt", 3e3, 145e-12, 4.3e-12, gates=0.5e-12)
    for name, values in (("double_r", (6e3, 145e-12, 4.3e-12)), ("half_c1", (3e3, 72e-12, 4.3e-12))):
        bare = admittance_table(tmp_path / f"{name}.txt", *values)
        if name == "half_c1":
            loaded = admittance_table(tmp_path / "loaded_half.txt", *values, gates=0.5e-12)
        with pytest.raises(blocks.BlockError):
            blocks.filter_fit(bare, loaded)
    write_table(tmp_path / "short.txt", ["frequency", "admittance_re", "admittance_im"],
                [np.logspace(3, 6, 10), np.ones(10), np.ones(10)])
    with pytest.raises(blocks.BlockError):
        blocks.filter_fit(tmp_path / "short.txt", loaded)


def sweep(path, current):
    start, stop, step = blocks.PUMP_SWEEP
    volts = np.arange(start, stop + step / 2, step)
    return write_table(path, ["v-sweep", "i(vctrl)"], [volts, current(volts)])


def calibration_sweep(path, current, vreg=1.41, rail=None):
    volts = np.linspace(0.0, vreg, blocks.CAL_STEPS + 1)
    return write_table(path, ["v-sweep", "i(vctrl)", "v(vreg)"],
                       [volts, current(volts), np.full_like(volts, vreg if rail is None else rail)])


def buffer_current(v, vcal=0.58, resistance=7e3, sink=33e-6, source=49e-6):
    """Current into vctrl from the bench source: the gate's line, limited by the buffer."""
    return -np.clip((v - vcal) / resistance, -source, sink)


def test_calibration_tap_resistance_and_limits(tmp_path):
    values = blocks.calibration_fit(calibration_sweep(tmp_path / "cal.txt", buffer_current), 1.41)
    assert values["vcal_v"] == pytest.approx(0.58, abs=1e-9)
    assert values["cal_resistance_ohm"] == pytest.approx(7e3, rel=1e-6)
    assert values["cal_sink_a"] == pytest.approx(33e-6, rel=1e-9)
    assert values["cal_source_a"] == pytest.approx(49e-6, rel=1e-9)


def test_buffer_that_outruns_the_gate_gives_the_swept_ends_as_limits(tmp_path):
    path = calibration_sweep(tmp_path / "cal.txt", lambda v: buffer_current(v, sink=1e-3, source=1e-3), 1.41)
    values = blocks.calibration_fit(path, 1.41)
    assert values["cal_sink_a"] == pytest.approx((1.41 - 0.58) / 7e3, rel=1e-6)
    assert values["cal_source_a"] == pytest.approx(0.58 / 7e3, rel=1e-6)


@pytest.mark.parametrize("current, vreg, rail", [
    (lambda v: -buffer_current(v), 1.41, None),
    (lambda v: buffer_current(v, vcal=1.3), 1.41, None),
    (buffer_current, 1.2, None),
    (buffer_current, 1.41, 1.3),
])
def test_calibration_sweep_that_cannot_be_used_fails(tmp_path, current, vreg, rail):
    # backwards, vcal near the rail, cut short, vreg not that of the tuning runs
    path = calibration_sweep(tmp_path / "cal.txt", current, vreg, rail)
    with pytest.raises(blocks.BlockError):
        blocks.calibration_fit(path, 1.41)


def test_swept_settling_matches_the_model_on_a_limited_line():
    data = corner()
    data.update(cal_resistance_ohm=7e3, vcal_v=0.58)
    p = model.Parameters.from_dict(data)
    volts = np.linspace(0.0, p.vreg_v, 141)
    sweep = np.column_stack([volts, -buffer_current(volts)])
    swept = blocks.swept_settling_time(sweep, p, model.CAL_SETTLED_V)
    assert swept == pytest.approx(model.calibration_settling_time(p), rel=0.01)


def test_pump_direction_and_magnitude(tmp_path):
    up = sweep(tmp_path / "up.txt", lambda v: -33e-6 - 1e-6 * v)
    down = sweep(tmp_path / "dn.txt", lambda v: 32e-6 + 0 * v)
    assert blocks.pump_curve(up, "up")[0] == [0.3, pytest.approx(33.3e-6)]
    assert blocks.pump_curve(down, "dn")[-1] == [0.7, pytest.approx(32e-6)]
    with pytest.raises(blocks.BlockError):
        blocks.pump_curve(up, "dn")
    with pytest.raises(blocks.BlockError):
        blocks.pump_curve(down, "up")
    write_table(tmp_path / "cut.txt", ["v-sweep", "i(vctrl)"], [np.array([0.3, 0.325]), np.array([-1e-5, -1e-5])])
    with pytest.raises(blocks.BlockError):
        blocks.pump_curve(tmp_path / "cut.txt", "up")


def test_pulse_width_needs_exactly_one_pulse():
    time = np.arange(0, 10e-9, 5e-12)
    value = np.where((time >= 2e-9) & (time < 2.34e-9), 1.8, 0.0)
    assert blocks.pulse_width(time, value, 0.9, 1e-9, 5e-9) == pytest.approx(0.34e-9, abs=6e-12)
    twice = value + np.where((time >= 3e-9) & (time < 3.5e-9), 1.8, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_width(time, twice, 0.9, 1e-9, 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_width(time, np.zeros_like(time), 0.9, 1e-9, 5e-9)


def pulsed(p, share, lag, rise):
    """Cycles that the model's own ring gains after the pulse run's PFD pulses, with a vbn term."""
    edges, leads = blocks.pulse_edges()
    times = np.arange(blocks.PULSE_START, blocks.PULSE_STOP, blocks.PULSE_SAMPLE)
    direct, term = model.pulse_cycles(p, 1, 0.5, edges, leads, times)
    return edges, leads, times, direct + share * term(lag, rise)


@pytest.mark.parametrize("share, rise_index, lag_index", [(2.0, 15, 30), (0.4, None, 20), (-1.5, 40, 44)])
def test_pulse_fit_recovers_the_vbn_term(share, rise_index, lag_index):
    p = model.Parameters.from_dict(corner())
    lag = blocks.PULSE_GRID[lag_index]
    rise = 0.0 if rise_index is None else blocks.PULSE_GRID[rise_index]
    edges, leads, times, cycles = pulsed(p, share, lag, rise)
    result = model.fit_ring_lag(p, 1, 0.5, edges, leads, times, cycles, blocks.PULSE_GRID)
    assert result["vbn_share"] == pytest.approx(share, rel=1e-6)
    assert result["vbn_lag_s"] == pytest.approx(lag, rel=1e-9)
    assert result["vbn_rise_s"] == pytest.approx(rise, rel=1e-9)
    assert result["lag_fit_rms_cycles"] < 1e-9


def test_pulse_run_slows_the_ring_by_the_charge_on_the_filter():
    # ten dn pulses of 300 ps add their charge to c1 and c2, and the ring then runs slower by kvco times
    # that voltage; the cycles lost grow by that rate after the last pulse
    p = model.Parameters.from_dict(corner())
    edges, leads, times, cycles = pulsed(p, 0.0, 0.0, 0.0)
    up, down = model.pump_currents(p, 1, 0.5)
    charge = np.sum(leads) * down + np.count_nonzero(edges < times[-1]) * (down - up) * p.reset_s
    kvco = (model.frequency(p, 1, 0.501) - model.frequency(p, 1, 0.499)) / 2e-3
    rate = np.polyfit(times[-4:], cycles[-4:], 1)[0]
    assert rate == pytest.approx(kvco * charge / (p.c1_f + p.c2_f), rel=0.05)
    assert cycles[0] == pytest.approx(0.0, abs=1e-3)


def ring_with_pulses(lost, frequency=600e6, stop=blocks.PULSE_STOP):
    """Rising ring edges at a fixed frequency, losing cycles by lost(t) from the first pulse on."""
    edges, time = [], 2e-9
    while time < stop:
        edges.append(time)
        time += 1 / (frequency * (1 + lost(time)))
    return np.array(edges)


def test_pulse_response_reads_cycles_against_the_line_before_the_pulses():
    slowing = 0.01

    def lost(time):
        return -slowing if time > blocks.PULSE_START else 0.0

    times, cycles = blocks.pulse_response(ring_with_pulses(lost))
    expected = -slowing * 600e6 * (times - blocks.PULSE_START)
    assert np.max(np.abs(cycles - expected)) < 0.02
    assert times[0] == blocks.PULSE_START


def test_pulse_response_refuses_short_records():
    with pytest.raises(blocks.BlockError):
        blocks.pulse_response(ring_with_pulses(lambda time: 0.0, stop=300e-9))
    edges = ring_with_pulses(lambda time: 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_response(edges[(edges < 30e-9) | (edges > 55e-9)])


def test_pulse_edges_lead_in_ten_cycles_only():
    edges, leads = blocks.pulse_edges()
    assert np.count_nonzero(leads) == 10
    assert np.all(leads[(edges >= 60e-9) & (edges < 260e-9)] == 300e-12)
    assert edges[0] == pytest.approx(20e-9) and edges[-1] < blocks.PULSE_STOP


def test_startup_drift_is_read_against_the_tuning_window():
    edges = [2e-9]
    while edges[-1] < 300e-9:
        edges.append(edges[-1] + 1 / (600e6 + 3e6 * (1 - math.exp(-edges[-1] / 100e-9))))
    edges = np.array(edges)
    middles, rates = 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)
    drift = np.array(blocks.startup_drift((middles, rates)))

    # the tuning runs read the last half of the periods between 12 and 32 ns, about 27 ns after the kick
    read = 600e6 + 3e6 * (1 - math.exp(-27e-9 / 100e-9))
    expected = 600e6 + 3e6 * (1 - np.exp(-drift[:, 0] / 100e-9)) - read
    assert np.max(np.abs(drift[:, 1] - expected)) < 0.05e6
    assert drift[-1, 1] > 2e6
    assert drift[0, 0] == pytest.approx(blocks.TUNING_START + blocks.DRIFT_SPACING / 2)


def divider_edges(lead_fraction, period=1 / 600e6, delay=250e-12):
    """Clock edges every period from 2 ns; div edges a delay after every twelfth, and a first one at release."""
    import loop

    clock = 2e-9 + period * np.arange(60)
    counted = clock[11::12] + delay
    release = clock[0] + delay - lead_fraction * period
    return loop, np.concatenate([[release], counted]), clock


@pytest.mark.parametrize("lead_fraction", [0.3, 0.7, 0.1, 0.05])
def test_first_count_places_the_release_edge(lead_fraction):
    # below 0.15 the release falls after the first clock edge, and the first interval holds 11 edges
    # the release edge lies (1 - lead_fraction) periods after where a counted edge would be
    loop, div, clock = divider_edges(lead_fraction)
    assert loop.first_count(div, clock) == pytest.approx(11 + lead_fraction, abs=1e-9)


def test_first_count_refuses_short_or_uneven_records():
    loop, div, clock = divider_edges(0.3)
    with pytest.raises(blocks.measure.MeasureError):
        loop.first_count(div[:2], clock)
    with pytest.raises(blocks.measure.MeasureError):
        loop.first_count(div, np.delete(clock, 5))
    loop, div, clock = divider_edges(0.1)
    with pytest.raises(blocks.measure.MeasureError):
        loop.first_count(div, np.delete(clock, 5))
    with pytest.raises(blocks.measure.MeasureError):
        loop.first_count(div, np.delete(clock, [5, 17]))


# the tap's reading in each band

def with_band_taps(readings):
    data = corner()
    data["vcal_band_v"] = list(readings)
    return model.Parameters.from_dict(data)


def test_band_choice_takes_each_bands_own_tap_reading():
    # with one vcal of 0.50 V band 1 is nearest 600 MHz; at its own reading of 0.57 V it runs 75 MHz
    # slow, while band 2 at 0.64 V runs 60 MHz slow
    p = with_band_taps([0.50, 0.57, 0.64, 0.50])
    assert model.preset_band(model.Parameters.from_dict(corner())) == 1
    distance = {band: abs(model.frequency(p, band, p.vcal_band_v[band]) - 600e6) for band in range(4)}
    assert model.preset_band(p) == min(distance, key=distance.get) == 2
    assert model.band_vcal(p, 2) == 0.64
    assert model.band_vcal(model.Parameters.from_dict(corner()), 2) == 0.50


def test_band_tap_readings_survive_the_dictionary_and_are_checked():
    p = with_band_taps([0.501, 0.499, 0.498, 0.497])
    assert model.Parameters.from_dict(p.to_dict()).vcal_band_v == (0.501, 0.499, 0.498, 0.497)
    assert "vcal_band_v" not in model.Parameters.from_dict(corner()).to_dict()
    for readings in ([0.5, 0.5, 0.5], [0.5, 0.5, 0.5, 1.5], [0.5, 0.5, "0.5", 0.5], 0.5):
        data = corner()
        data["vcal_band_v"] = readings
        with pytest.raises(ModelError):
            model.Parameters.from_dict(data)


def test_calibration_pulls_vctrl_to_the_present_bands_reading():
    data = corner()
    data.update(cal_sink_a=1.0, cal_source_a=1.0, vcal_band_v=[0.50, 0.49, 0.48, 0.47])
    p = model.Parameters.from_dict(data)
    loop = model.Loop(p, 2, N, 0.50, pump_enabled=False, cal=True)
    for _ in range(3000):
        loop.advance()
    assert loop.vctrl == pytest.approx(0.48, abs=1e-5)
    path = model.calibration_path(p, p.vreg_v, [60e-6], band=3)
    assert path[0] == pytest.approx(0.47, abs=1e-5)




# pump swept in some bands only

def test_pump_tables_of_some_bands_are_taken_and_kept():
    data = corner()
    for key in ("pump_up_a", "pump_down_a"):
        data[key] = {"2": data[key]["2"]}
    p = model.Parameters.from_dict(data)
    assert sorted(p.pump_up_a) == [2]
    assert model.pump_currents(p, 2, VLOCK) == pytest.approx((ICP, ICP))
    assert model.linearise(p, 2, N).icp_a == pytest.approx(ICP)
    with pytest.raises(ModelError, match="not measured"):
        model.pump_currents(p, 1, VLOCK)
    with pytest.raises(ModelError):
        model.linearise(p, 1, N)
    assert sorted(model.Parameters.from_dict(p.to_dict()).pump_down_a) == [2]
    assert model.preset_band(p) == 1


@pytest.mark.parametrize("up, down", [({}, {}), ({"2": [[0.5, ICP]]}, {"1": [[0.5, ICP]]}),
                                      ({"4": [[0.5, ICP]]}, {"4": [[0.5, ICP]]})])
def test_pump_tables_need_the_same_known_bands(up, down):
    data = corner()
    data.update(pump_up_a=up, pump_down_a=down)
    with pytest.raises(ModelError):
        model.Parameters.from_dict(data)


# parameters of the band that calibration keeps

# each band's ring at its tap reading [0.50, 0.57, 0.64, 0.50], a little off the corner's straight lines
TAP_FREQUENCIES = [512e6, 526e6, 541e6, 868e6]


def kept_band_only(band=2):
    data = corner()
    for key in ("tuning", "pump_up_a", "pump_down_a"):
        data[key] = {str(band): data[key][str(band)]}
    data.update(vcal_band_v=[0.50, 0.57, 0.64, 0.50], f_tap_band_hz=list(TAP_FREQUENCIES))
    return data


def test_one_band_set_runs_its_band_and_refuses_the_others():
    p = model.Parameters.from_dict(kept_band_only())
    assert sorted(p.tuning) == [2]
    assert model.Parameters.from_dict(p.to_dict()).to_dict() == p.to_dict()
    assert model.linearise(p, 2, N).vctrl_lock_v == pytest.approx(VLOCK + 0.08)
    assert model.lock_time(p, 2, N) > 0
    for call in (lambda: model.frequency(p, 1, 0.5), lambda: model.lock_voltage(p, 3, 600e6),
                 lambda: model.linearise(p, 0, N)):
        with pytest.raises(ModelError, match="not measured"):
            call()
    loop = model.Loop(p, 2, N, 0.64, pump_enabled=False, cal=True)
    loop.set_controls(band=1)
    with pytest.raises(ModelError, match="not measured"):
        loop.advance()


def test_one_band_set_needs_every_tap_frequency():
    data = kept_band_only()
    del data["f_tap_band_hz"]
    with pytest.raises(ModelError, match="f_tap_band_hz"):
        model.Parameters.from_dict(data)
    for readings in (TAP_FREQUENCIES[:3], TAP_FREQUENCIES[:3] + [-1.0], 541e6):
        data["f_tap_band_hz"] = readings
        with pytest.raises(ModelError):
            model.Parameters.from_dict(data)
    data = kept_band_only()
    data["pump_up_a"] = data["pump_down_a"] = {"1": corner()["pump_up_a"]["1"]}
    with pytest.raises(ModelError, match="tuning is missing"):
        model.Parameters.from_dict(data)


def test_band_pick_takes_the_measured_tap_frequencies():
    p = model.Parameters.from_dict(kept_band_only())
    assert [model.tap_frequency(p, band) for band in range(4)] == TAP_FREQUENCIES
    counts = model.calibration_counts(TAP_FREQUENCIES, N, F_REF)
    assert model.preset_band(p) == model.kept_band(counts) == 2

    # measured frequencies outrank the curves, which alone would give band 2 as well
    every = corner()
    every.update(vcal_band_v=[0.50, 0.57, 0.64, 0.50], f_tap_band_hz=[590e6, 526e6, 541e6, 868e6])
    assert model.preset_band(model.Parameters.from_dict(every)) == 0
    del every["f_tap_band_hz"]
    assert model.preset_band(model.Parameters.from_dict(every)) == 2


def bench_blocks(monkeypatch):
    """The model bench's block runs replaced by the corner's tables; returns the calls they saw."""
    import loop

    data = corner()
    curves = {int(band): table for band, table in data["tuning"].items()}
    calls = {"tuning": [], "pump": [], "cal_vreg": []}

    def tuning(runner, bands=(0, 1, 2, 3)):
        calls["tuning"].append(tuple(bands))
        vreg = 1.409 if len(bands) == 4 else 1.400 + 0.001 * bands[0]
        return {band: curves[band] for band in bands}, vreg

    def calibration_path(runner, vreg):
        calls["cal_vreg"].append(vreg)
        return {"vcal_v": 0.5, "cal_resistance_ohm": 17e3, "cal_sink_a": 33e-6, "cal_source_a": 49e-6,
                "cal_sweep": []}

    def pump_and_filter(runner, bands):
        calls["pump"].append(bands)
        table = {band: data["pump_up_a"][str(band)] for band in bands}
        return {"pump_up_a": table, "pump_down_a": table, "r_ohm": R, "c1_f": C1, "c2_f": C2,
                "gate_load_f": 0.5e-12, "filter_fit_error": 0.01}

    lag = {"vbn_share": 0.0, "vbn_lag_s": 1e-9, "vbn_rise_s": 0.0, "lag_fit_rms_cycles": 0.01,
           "lag_unfitted_rms_cycles": 0.02, "state": {}}
    monkeypatch.setattr(blocks, "tuning", tuning)
    monkeypatch.setattr(blocks, "calibration_path", calibration_path)
    monkeypatch.setattr(blocks, "tap_operating_points", lambda runner: [0.50, 0.57, 0.64, 0.50])
    monkeypatch.setattr(blocks, "tap_frequencies", lambda runner, taps: list(TAP_FREQUENCIES))
    monkeypatch.setattr(blocks, "pump_and_filter", pump_and_filter)
    monkeypatch.setattr(blocks, "reset_width", lambda runner: {"reset_s": 300e-12})
    monkeypatch.setattr(blocks, "vreg_sensitivity", lambda *args: (1.2e8, {"power_w": 1e-3}))
    monkeypatch.setattr(blocks, "ripple_transfer", lambda *args: data["ripple_transfer"])
    monkeypatch.setattr(blocks, "vbn_lag", lambda *args, **options: lag)
    return loop, calls


def test_model_bench_measures_the_kept_band_alone(monkeypatch):
    loop, calls = bench_blocks(monkeypatch)
    preset, _ = loop.measure_blocks(None)
    every, _ = loop.measure_blocks(None, every_band=True)
    assert calls["tuning"] == [(2,), (0, 1, 2, 3)]
    assert calls["pump"] == [(2,), (0, 1, 2, 3)]
    assert calls["cal_vreg"] == [1.402, 1.409]
    assert sorted(preset["tuning"]) == sorted(preset["pump_up_a"]) == ["2"]
    assert preset["vreg_v"] == 1.402 and preset["f_tap_band_hz"] == TAP_FREQUENCIES
    assert sorted(every["pump_down_a"]) == ["0", "1", "2", "3"] and every["vreg_v"] == 1.409
    assert "f_tap_band_hz" not in every
    assert model.preset_band(model.Parameters.from_dict(preset)) == 2
    assert model.preset_band(model.Parameters.from_dict(every)) == 2


def test_model_bench_prints_the_bands_it_measured(monkeypatch, tmp_path, capsys):
    loop, _ = bench_blocks(monkeypatch)
    monkeypatch.setattr(blocks, "swept_settling_time", lambda *args: 1e-6)
    setting = blocks.Setting(corner="ff", folder=tmp_path, header=None, netlist=None, vdd=1.8, vbg=1.2)
    loop.model_mode(setting)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lines["preset_band"] == "2"
    assert [name for name in lines if name.startswith(("f_cal_band", "fc_band", "vctrl_band"))] == [
        "f_cal_band2_mhz", "fc_band2_mhz", "vctrl_band2_v"]
    assert [lines[f"count_band{band}"] for band in range(4)] == ["54.61", "56.11", "57.71", "92.59"]
    assert lines["f_tap_band3_mhz"] == "868" and lines["vcal_band1_v"] == "0.57"
