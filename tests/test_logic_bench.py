import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests" / "logic")]

import analog  # noqa: E402
import logic  # noqa: E402
from hatchring import model  # noqa: E402

EXPECTED = ["cold_tt_n12", "bad_n_write", "reset_mid_cal", "relock_auto"]


def test_failures_counted_per_check_and_per_stopped_case():
    outcomes = logic.read_outcomes(CASES / "logic_results.xml")
    records = logic.read_records(CASES / "logic_records.jsonl")
    failures, listed, lines = logic.summarise(EXPECTED, outcomes, records)
    assert listed == 0
    # two checks of bad_n_write, reset_mid_cal with no record, relock_auto raised after clean checks
    assert failures == 4
    assert lines[0].startswith("cold_tt_n12: pass")
    assert lines[1].startswith("bad_n_write: miss, 2 of 40")
    assert lines[2].startswith("reset_mid_cal: miss, stopped")
    assert lines[3].startswith("relock_auto: miss, 1 of 300")


def test_listed_misses_are_counted_apart_with_their_reason():
    outcomes = logic.read_outcomes(CASES / "logic_results.xml")
    records = logic.read_records(CASES / "logic_records.jsonl")
    misses = logic.read_misses(CASES / "logic_misses.txt")
    failures, listed, lines = logic.summarise(EXPECTED, outcomes, records, misses)
    # bad_n_write and cold_tt_n12 are listed; cold_tt_n12 passes, bad_n_write's two checks move apart
    assert (failures, listed) == (2, 1)
    assert lines[0].startswith("cold_tt_n12: pass (listed as a miss, and passes)")
    assert lines[1].startswith("bad_n_write: listed miss (a reason given in the list), 2 of 40")
    assert lines[2].startswith("reset_mid_cal: miss, stopped")


def test_listed_miss_that_is_no_case_fails():
    outcomes = logic.read_outcomes(CASES / "logic_results.xml")
    with pytest.raises(logic.BenchError, match="no_such_case"):
        logic.summarise(EXPECTED, outcomes, {}, {"no_such_case": "a reason"})
    with pytest.raises(logic.BenchError, match="a case name and a reason"):
        logic.read_misses(CASES / "logic_misses_garbled.txt")


def test_case_that_did_not_run_fails_the_bench():
    outcomes = logic.read_outcomes(CASES / "logic_results.xml")
    with pytest.raises(logic.BenchError, match="slow_start"):
        logic.summarise(EXPECTED + ["slow_start"], outcomes, {})


def test_garbled_inputs_fail():
    with pytest.raises(logic.BenchError):
        logic.read_records(CASES / "logic_records_garbled.jsonl")
    with pytest.raises(logic.BenchError):
        logic.read_outcomes(CASES / "logic_records.jsonl")
    with pytest.raises(logic.BenchError):
        logic.read_outcomes(CASES / "no_such_results.xml")


def test_reset_log():
    assert logic.parse_reset((CASES / "logic_reset.log").read_text()) == 2
    with pytest.raises(logic.BenchError):
        logic.parse_reset((CASES / "logic_reset_short.log").read_text())


def test_every_declared_case_is_named():
    names = logic.declared_cases()
    assert len(names) == len(set(names)) == 31
    assert "cold_ss_cold_n10" in names and "cold_ff_hot_low_n14" in names and "cal_from_vreg_ss_cold" in names
    assert names[:2] == ["cold_tt_n10", "cold_tt_n12"] and "cal_impossible" in names
    assert names[-4:] == ["mode_reset_value", "bw_write_locked", "bw_cal_every_setting", "bw_write_during_cal"]


def test_filter_switches_close_with_bw():
    # each setting closes the switches of the one below it and one more
    assert analog.FILTER_SWITCHES[0] == 0
    for bw in range(1, 4):
        closed = analog.FILTER_SWITCHES[bw]
        assert closed & analog.FILTER_SWITCHES[bw - 1] == analog.FILTER_SWITCHES[bw - 1]
        assert bin(closed).count("1") == bw


def parameters(at_vcal):
    """Flat tuning curves with the given frequency per band."""
    curve = {str(band): [[0.0, f], [1.4, f]] for band, f in enumerate(at_vcal)}
    pump = {str(band): [[0.5, 33e-6]] for band in range(4)}
    return model.Parameters.from_dict({
        "f_ref_hz": 50e6, "vreg_v": 1.4, "vcal_v": 0.5, "cal_resistance_ohm": 17e3, "cal_sink_a": 33e-6,
        "cal_source_a": 49e-6, "tuning": curve,
        "pump_up_a": pump, "pump_down_a": pump, "r_ohm": 3e3, "c1_f": 145e-12, "c2_f": 4.8e-12,
        "reset_s": 3e-10, "vreg_sensitivity_hz_per_v": 1.2e8, "ripple_transfer": [[1e3, 0.1, 0], [1e8, 0.1, 0]]})


def test_band_count_and_nearest_band():
    p = parameters([400e6, 580e6, 660e6, 900e6])
    assert analog.band_counts(p, 12) == pytest.approx([42.667, 61.867, 70.4, 96.0], abs=1e-3)
    assert analog.nearest_band(p, 12) == 1
    assert analog.nearest_band(parameters([900e6, 660e6, 580e6, 400e6]), 12) == 2
    assert analog.nearest_band(p, 14) == 2


def test_capped_and_scaled_curves():
    p = parameters([400e6, 560e6, 640e6, 900e6])
    assert model.frequency(analog.capped(p, 3, 693e6), 3, 0.5) == pytest.approx(693e6)
    sloped = model.Parameters.from_dict({**p.to_dict(), "tuning": {
        str(band): [[0.35, 750e6], [0.65, 450e6]] for band in range(4)}})
    assert model.frequency(sloped, 3, 0.0) == pytest.approx(1100e6)
    assert model.frequency(analog.capped(sloped, 3, 693e6), 3, 0.0) == pytest.approx(693e6)
    assert model.frequency(analog.capped(sloped, 3, 693e6), 3, 0.5) == pytest.approx(600e6)
    assert model.frequency(analog.capped(p, 3, 693e6), 2, 0.5) == pytest.approx(640e6)
    assert model.frequency(analog.scaled(p, 0.5), 1, 0.5) == pytest.approx(280e6)
