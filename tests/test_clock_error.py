import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from hatchring import model  # noqa: E402

PARAMETERS = ROOT / "hatchring" / "model_params.json"


def test_square_tones_rebuild_the_square_wave():
    tones = model.square_ripple(harmonics=199)
    times = np.array([100e-9, 200e-9, 300e-9])
    wave = sum(a * np.sin(2 * np.pi * f * times + math.radians(phase)) for f, a, phase in tones)

    # low from 60 to 160 ns, high from 160 to 260 ns, about the mean
    assert wave == pytest.approx([-0.025, 0.025, -0.025], abs=1e-3)


def test_clock_error_grows_with_each_delay_term():
    p = model.load_parameters(PARAMETERS, "ss")
    band = model.preset_band(p, 600e6)
    tones = model.square_ripple()
    ring = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    assert ring["clk_time_error_pp_s"] == pytest.approx(ring["pfd_phase_error_pp_s"], rel=1e-6)

    # a buffer delay alone moves clk_out by its own 50 mV step on top of the ring, and the PFD not at all
    p.buffer_delay_s_per_v = -0.4e-9
    buffered = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    assert buffered["pfd_phase_error_pp_s"] == pytest.approx(ring["pfd_phase_error_pp_s"], rel=1e-9)
    assert buffered["clk_time_error_pp_s"] > ring["clk_time_error_pp_s"] + 10e-12

    # inside the bandwidth the loop moves the ring against the divider's delay, so clk_out carries it
    p.buffer_delay_s_per_v, p.divider_delay_s_per_v = 0.0, -0.8e-9
    divided = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    assert divided["clk_time_error_pp_s"] > ring["clk_time_error_pp_s"] + 5e-12


def test_quiet_branch_scales_the_clock_path_term():
    p = model.load_parameters(PARAMETERS, "ss")
    band = model.preset_band(p, 600e6)
    tones = model.square_ripple()
    p.buffer_delay_s_per_v = -0.4e-9
    direct = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    p.vreg_sensitivity_hz_per_v = 0.0
    alone = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)

    # a branch that passes a tenth of the supply at every frequency leaves a tenth of the buffer's term
    p.clock_supply_transfer = np.array([[1e3, 0.1, 0.0], [1e9, 0.1, 0.0]])
    quiet = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    assert quiet["clk_time_error_pp_s"] == pytest.approx(0.1 * alone["clk_time_error_pp_s"], rel=0.02)
    assert direct["clk_time_error_pp_s"] > alone["clk_time_error_pp_s"]

    # the table goes through the parameter file and back
    again = model.Parameters.from_dict(p.to_dict())
    assert np.array_equal(again.clock_supply_transfer, p.clock_supply_transfer)


def test_branch_scales_the_retimer_and_not_the_pin():
    p = model.load_parameters(PARAMETERS, "ss")
    band = model.preset_band(p, 600e6)
    tones = model.square_ripple()
    p.vreg_sensitivity_hz_per_v = 0.0
    p.clock_supply_transfer = np.array([[1e3, 0.1, 0.0], [1e9, 0.1, 0.0]])

    # the same delay on the pin moves the PFD ten times as much as on the branch
    p.divider_delay_s_per_v = -0.8e-9
    pin = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    p.divider_delay_s_per_v, p.retimer_delay_s_per_v = 0.0, -0.8e-9
    quiet = model.clock_time_error(p, band, 12, None, tones, 4.06e-6, 0.8e-6)
    assert quiet["pfd_phase_error_pp_s"] == pytest.approx(0.1 * pin["pfd_phase_error_pp_s"], rel=0.02)


def test_quiet_branch_transfer_must_cover_the_tones():
    p = model.load_parameters(PARAMETERS, "ss")
    p.clock_supply_transfer = np.array([[1e3, 0.1, 0.0], [1e6, 0.1, 0.0]])
    with pytest.raises(model.ModelError, match="clock supply"):
        model.Loop(p, 3, 12, 0.56, ripple=model.square_ripple())


def test_clock_error_without_ripple_is_flat():
    p = model.load_parameters(PARAMETERS, "ss")
    band = model.preset_band(p, 600e6)
    flat = model.clock_time_error(p, band, 12, None, (), 4.06e-6, 0.8e-6)
    assert flat["clk_time_error_pp_s"] < 1e-12


def test_tone_transfer_known_answer():
    tones = model.square_ripple()
    times = np.arange(80e-9, 460e-9, 1 / 600e6)

    # a known gain and lag at each tone, on a drifting level
    gains = {f: 0.04 / (1 + index) for index, (f, _, _) in enumerate(tones)}
    lags = {f: -20.0 - 10 * index for index, (f, _, _) in enumerate(tones)}
    values = 1.4 + 2e3 * (times - times[0]) * 1e-3
    for f, amplitude, phase in tones:
        values = values + amplitude * gains[f] * np.sin(2 * np.pi * f * times + math.radians(phase + lags[f]))
    for f, magnitude, shift in blocks.tone_transfer(times, values, tones):
        assert magnitude == pytest.approx(gains[f], rel=1e-6)
        assert (shift - lags[f] + 180) % 360 - 180 == pytest.approx(0, abs=1e-4)


def test_path_delays_known_answer():
    ring = 1e-9 + np.arange(60) / 600e6
    clock = ring + 400e-12
    div = ring[12::12] + 0.7e-9
    buffer, divider, period = blocks.path_delays(ring, clock, div, 30e-9)
    assert buffer == pytest.approx(400e-12, abs=1e-15)
    assert period == pytest.approx(1 / 600e6, rel=1e-9)

    # a div edge is placed against the ring crossing just before it
    assert divider == pytest.approx(0.7e-9, abs=1e-15)
    _, wrapped, _ = blocks.path_delays(ring, clock, div + 1 / 600e6, 30e-9)
    assert wrapped == pytest.approx(0.7e-9, abs=1e-15)


def test_path_delays_refuse_a_missing_clock():
    ring = 1e-9 + np.arange(60) / 600e6
    with pytest.raises(blocks.BlockError, match="lags"):
        blocks.path_delays(ring, ring[::2] + 400e-12, ring[20::12], 30e-9)
    with pytest.raises(blocks.BlockError, match="div edges"):
        blocks.path_delays(ring, ring + 400e-12, np.array([]), 30e-9)


@pytest.mark.parametrize("quiet, extra", [(blocks._BRANCH, " i(vbranch)"), (blocks._QUIET_SOURCE, "")])
def test_clock_path_deck_keeps_the_vectors_it_writes(tmp_path, quiet, extra):
    setting = blocks.Setting("ss", 1.71, 1.2, "header.spice", "netlist.spice", tmp_path)
    deck = blocks._clock_path_deck(setting, 3, 0.557, 1.41, quiet, {"nominal": (1.71, 1.46)})
    vectors = "v(p3) v(n3) v(clk) v(div) v(vquiet)" + extra
    assert f".save {vectors}\n.control" in deck
    assert f"wrdata clock_path_nominal.txt {vectors}\n" in deck
