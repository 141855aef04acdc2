import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hatchring import noise
from hatchring.noise import NoiseError

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
DIVIDE = 12
CARRIER = F_REF * DIVIDE


def type_ii(frequencies, icp=33e-6, r=3e3, c1=145e-12, c2=4.8e-12, kvco=1.5e9):
    s = 2j * math.pi * frequencies
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    oscillator = 2 * math.pi * kvco / s
    loop = icp / (2 * math.pi) * impedance * oscillator / DIVIDE
    rejection = 1 / (1 + loop)
    return {
        "reference": DIVIDE * loop * rejection,
        "divider": DIVIDE * loop * rejection,
        "vco": rejection,
        "pump": oscillator * impedance * rejection,
        "resistor": oscillator * c1 / (c1 + c2 + s * r * c1 * c2) * rejection,
        "vreg": 2 * math.pi * 1.2e8 / s * rejection,
    }


# integration

def test_flat_spectrum_integrates_to_width_times_level():
    frequencies = np.logspace(3, 9, 61)
    density = np.full_like(frequencies, 3e-12)
    assert noise.integrate(frequencies, density) == pytest.approx(3e-12 * (25e6 - 10e3), rel=1e-9)


def test_inverse_square_spectrum_against_closed_form():
    frequencies = np.logspace(3, 9, 25)
    density = 4e-3 / frequencies ** 2
    expected = 4e-3 * (1 / 10e3 - 1 / 25e6)
    assert noise.integrate(frequencies, density) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_flat_phase_noise():
    frequencies = np.logspace(3, 9, 61)
    density = noise.phase_density(np.full_like(frequencies, -120.0))
    expected = math.sqrt(2e-12 * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter_s(frequencies, density, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_band_not_covered_fails():
    frequencies = np.logspace(5, 9, 41)
    with pytest.raises(NoiseError):
        noise.integrate(frequencies, np.ones_like(frequencies))


def test_band_edges_within_rounding_pass():
    frequencies = np.logspace(4, math.log10(25e6), 400)
    assert noise.check_band(frequencies)[-1] == frequencies[-1]
    with pytest.raises(NoiseError):
        noise.check_band(np.logspace(4, math.log10(24e6), 400))
    with pytest.raises(NoiseError):
        noise.check_band(np.logspace(4.01, math.log10(25e6), 400))


def test_negative_or_nan_density_fails():
    frequencies = np.logspace(3, 9, 61)
    density = np.ones_like(frequencies)
    density[5] = -1
    with pytest.raises(NoiseError):
        noise.integrate(frequencies, density)
    density[5] = math.nan
    with pytest.raises(NoiseError):
        noise.integrate(frequencies, density)


def test_reference_density_at_its_corners():
    levels = noise.dbc_per_hz(noise.reference_density([10e3, 100e3, 1e6]))
    np.testing.assert_allclose(levels, [-145, -155, -155], atol=1e-9)


# budget

def sources(frequencies):
    return {
        "ring": 1e-6 / frequencies ** 2,
        "resistor": np.full_like(frequencies, 4 * 1.380649e-23 * 300 * 3e3),
        "reference": noise.reference_density(frequencies),
    }


def test_doubled_source_moves_its_jitter_by_root_two():
    frequencies = np.logspace(3, 9, 121)
    transfers = type_ii(frequencies)
    base = noise.budget(frequencies, sources(frequencies), transfers, CARRIER)
    doubled = sources(frequencies)
    doubled["resistor"] = 2 * doubled["resistor"]
    moved = noise.budget(frequencies, doubled, transfers, CARRIER)
    ratio = moved["jitter_by_source_ps"]["resistor"] / base["jitter_by_source_ps"]["resistor"]
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)
    assert moved["jitter_by_source_ps"]["ring"] == pytest.approx(base["jitter_by_source_ps"]["ring"], rel=1e-12)
    total = math.sqrt(sum(value ** 2 for value in moved["jitter_by_source_ps"].values()))
    assert moved["jitter_rms_ps"] == pytest.approx(total, rel=1e-5)


def test_free_running_noise_is_suppressed_inside_the_loop():
    frequencies = np.logspace(3, 9, 121)
    transfers = type_ii(frequencies)
    result = noise.budget(frequencies, {"ring": 1e-6 / frequencies ** 2}, transfers, CARRIER)
    free = noise.jitter_s(frequencies, 1e-6 / frequencies ** 2, CARRIER) * 1e12
    assert result["jitter_rms_ps"] < free / 3


def test_missing_transfer_fails():
    frequencies = np.logspace(3, 9, 61)
    transfers = type_ii(frequencies)
    del transfers["resistor"]
    with pytest.raises(NoiseError):
        noise.budget(frequencies, sources(frequencies), transfers, CARRIER)


def test_figure_of_merit():
    assert noise.figure_of_merit_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise.figure_of_merit_db(2e-12, 4e-3) == pytest.approx(-240 + 20 * math.log10(2) + 10 * math.log10(4))


# impulse sensitivity

def isf_known(phase):
    return 0.05 + 0.4 * np.sin(2 * math.pi * phase) + 0.1 * np.cos(4 * math.pi * phase)


def synthetic_kicks(charge=0.2e-15, charge_max=80e-15, period=1.66e-9, kicks=32, spacing=5):
    phases = (np.arange(kicks) + 0.5) / kicks
    start = 20 * period
    centres = start + np.arange(kicks) * spacing * period + phases * period
    steps = isf_known(phases) * charge / charge_max
    unkicked = np.arange(1, 2 * (kicks * spacing + 30)) * period / 2
    advance = np.zeros_like(unkicked)
    for centre, step in zip(centres, steps):
        advance[unkicked > centre] += step
    kicked = unkicked - advance * period / (2 * math.pi)
    return unkicked, kicked, centres, phases, steps, period


def test_phase_steps_recover_known_kicks():
    unkicked, kicked, centres, _, steps, period = synthetic_kicks()
    measured = noise.phase_steps(unkicked, kicked, centres, period)
    np.testing.assert_allclose(measured, steps, rtol=1e-6, atol=1e-12)


def test_late_edge_is_a_negative_step():
    unkicked, kicked, centres, _, steps, period = synthetic_kicks()
    measured = noise.phase_steps(unkicked, 2 * unkicked - kicked, centres, period)
    np.testing.assert_allclose(measured, -steps, rtol=1e-6, atol=1e-12)


def test_isf_rms_and_dc_of_known_function():
    unkicked, kicked, centres, phases, _, period = synthetic_kicks()
    measured = noise.phase_steps(unkicked, kicked, centres, period)
    coefficients = noise.fit_isf(phases, measured / 0.2e-15 * 80e-15)
    assert noise.isf_dc(coefficients) == pytest.approx(0.05, rel=1e-5)
    expected_rms = math.sqrt(0.05 ** 2 + (0.4 ** 2 + 0.1 ** 2) / 2)
    assert noise.isf_rms(coefficients) == pytest.approx(expected_rms, rel=1e-5)
    np.testing.assert_allclose(noise.evaluate_isf(coefficients, [0.25, 0.75]), isf_known(np.array([0.25, 0.75])),
                               atol=1e-6)


def test_isf_on_uneven_phases():
    phases = np.sort(np.random.default_rng(7).uniform(0, 1, 40))
    coefficients = noise.fit_isf(phases, isf_known(phases))
    assert noise.isf_dc(coefficients) == pytest.approx(0.05, rel=1e-9)


def test_too_few_edges_fail():
    unkicked, kicked, centres, _, _, period = synthetic_kicks()
    with pytest.raises(NoiseError):
        noise.phase_steps(unkicked[:60], kicked[:60], centres, period)
    with pytest.raises(NoiseError):
        noise.fit_isf(np.linspace(0, 1, 8), np.ones(8))


def test_uncorrelated_outputs_against_hajimiri_thermal_and_flicker():
    frequencies = np.array([1e4, 1e6])
    gamma_p = np.array([2e12, -1e12, 2e12, -1e12])
    gamma_n = np.roll(gamma_p, 2)
    white = [np.full(4, 1e-23), np.full(4, 1e-23), np.full(4, 2e-23)]

    def flicker(frequency):
        level = np.full(4, 1e-23 * 1e5 / frequency)
        return [level, level, 2 * level]

    density = noise.oscillator_density(frequencies, gamma_p, gamma_n, white, flicker, cells=4)
    rms2 = np.mean(gamma_p ** 2)
    dc = np.mean(gamma_p)
    expected = 8 * (rms2 * 1e-23 + dc ** 2 * 1e-23 * 1e5 / frequencies) / (2 * math.pi * frequencies) ** 2
    np.testing.assert_allclose(density, expected, rtol=1e-12)


def test_correlated_outputs_add_in_amplitude():
    frequencies = np.array([1e6])
    gamma_p = np.array([3e12, 1e12, -2e12, 0.5e12])
    gamma_n = np.array([1e12, -1e12, 2e12, 1.5e12])
    level = np.full(4, 1e-23)

    def silent(frequency):
        return [np.zeros(4), np.zeros(4), np.zeros(4)]

    together = noise.oscillator_density(frequencies, gamma_p, gamma_n, [level, level, 4 * level], silent, cells=1)
    opposed = noise.oscillator_density(frequencies, gamma_p, gamma_n, [level, level, 0 * level], silent, cells=1)
    scale = (2 * math.pi * 1e6) ** 2
    assert together[0] * scale == pytest.approx(np.mean((gamma_p + gamma_n) ** 2) * 1e-23, rel=1e-12)
    assert opposed[0] * scale == pytest.approx(np.mean((gamma_p - gamma_n) ** 2) * 1e-23, rel=1e-12)

    def correlated(frequency):
        return [level, level, 4 * level]

    slow = noise.oscillator_density(frequencies, gamma_p, gamma_n, [0 * level] * 3, correlated, cells=1)
    assert slow[0] * scale == pytest.approx(np.mean(gamma_p + gamma_n) ** 2 * 1e-23, rel=1e-12)


def test_edge_density_of_slow_and_folded_noise():
    voltage_frequencies = np.logspace(3, 10, 71)
    voltage = np.full_like(voltage_frequencies, 1e-14)
    timing = noise.edge_density([1e5], voltage_frequencies, voltage, 1e10, F_REF)
    area = 1e-14 * (1e10 - 1e3)
    assert timing[0] == pytest.approx((1e-14 + 2 * area / F_REF) / 1e20, rel=1e-9)
    half = noise.edge_density([1e5], voltage_frequencies, voltage, 2e10, F_REF)
    assert half[0] == pytest.approx(timing[0] / 4, rel=1e-9)


# ngspice output

def test_good_spectrum_is_read():
    frequencies, density = noise.read_spectrum(CASES / "noise_spectrum.txt")
    assert len(frequencies) == 13
    assert density[0] == pytest.approx((2e-8) ** 2)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_missing.txt", "noise_header.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(NoiseError):
        noise.read_spectrum(CASES / name)


def test_error_in_log_fails():
    log = (CASES / "noise_error.log").read_text()
    with pytest.raises(NoiseError):
        noise.check_log(log)


def test_printed_value():
    log = "vbn_v = 7.86e-01\nbias_current = garbled\n"
    assert noise.printed(log, "vbn_v") == pytest.approx(0.786)
    with pytest.raises(NoiseError):
        noise.printed(log, "bias_current")
    with pytest.raises(NoiseError):
        noise.printed(log, "ring_current")


def test_failing_deck_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = "broken deck\n.include nowhere.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NoiseError):
        noise.run_deck(tmp_path, "broken", deck)


def test_missing_netlist_fails(tmp_path):
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(NoiseError):
        noise.jitter_budget(tmp_path, tmp_path / "header.spice", tmp_path / "nowhere.spice", 1, 0.54,
                            type_ii(frequencies), frequencies, 3.6e-3)


def test_result_file_round_trip(tmp_path):
    frequencies = np.logspace(3, 9, 61)
    result = noise.budget(frequencies, sources(frequencies), type_ii(frequencies), CARRIER, 3.6e-3)
    result["frequencies_hz"] = frequencies
    noise.write_result(tmp_path / noise.RESULT_FILE, result)
    _, read_frequencies, curves = noise.read_result(tmp_path / noise.RESULT_FILE)
    np.testing.assert_allclose(read_frequencies, frequencies)
    np.testing.assert_allclose(curves["total"], result["phase_noise_dbc_hz"]["total"])
    (tmp_path / "cut.json").write_text((tmp_path / noise.RESULT_FILE).read_text()[:200])
    with pytest.raises(NoiseError):
        noise.read_result(tmp_path / "cut.json")


def test_divider_stage_and_filter_resistor_from_the_netlist():
    spice = Path(__file__).parent.parent / "spice"
    text = (spice / "tspc_divider.spice").read_text() + (spice / "loop_filter.spice").read_text()
    stage = noise.divider_stage(text).splitlines()
    assert stage[0] == ".subckt divider_output vdd divb div vss"
    assert len(stage) == 4 and all(line.split()[1] == "div" for line in stage[1:3])
    assert noise.resistor_line(text) == "xfilter_r top 0 0 sky130_fd_pr__res_high_po_1p41 l=11.82"
    with pytest.raises(NoiseError):
        noise.divider_stage((spice / "loop_filter.spice").read_text())
    with pytest.raises(NoiseError):
        noise.resistor_line((spice / "tspc_divider.spice").read_text())
