import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hatchring import loop_figures, waveform  # noqa: E402
from hatchring.measure import MeasureError  # noqa: E402
from hatchring.waveform import Waveform, WaveformError  # noqa: E402

VDD = 1.8
STEP = 33e-12
FIRST = 12.15e-9
REF = FIRST + loop.T_REF * np.arange(150)
EDGE = 80e-12


def levels(time, edges, period):
    """Square wave of rising edges at the given times, high for half of each period."""
    corners = np.column_stack([edges - EDGE / 2, edges + EDGE / 2, edges + (period - EDGE) / 2,
                               edges + (period + EDGE) / 2]).ravel()
    values = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(time, corners, values, left=0.0, right=0.0)


def table(errors, stop):
    """A wrdata record up to stop of a loop whose div edges lead the ref edges by errors."""
    time = np.arange(0, stop + STEP / 2, STEP)
    div = REF + errors
    steps = np.arange(loop.DIVIDE) / loop.DIVIDE
    clock = np.concatenate([d + steps * (following - d) for d, following in zip(div[:-1], div[1:])])
    columns = [time, levels(time, REF, loop.T_REF), levels(time, div, loop.T_REF),
               np.full_like(time, 0.5), levels(time, clock, loop.T_REF / loop.DIVIDE),
               np.full_like(time, -2e-3)]
    names = ("time", "v(ref)", "v(xpll.div)", "v(xpll.vctrl)", "v(clk_out)", "i(vsupply)")
    return Waveform(names, np.column_stack(columns))


def served(errors):
    """A stand-in for the pipe session that returns the record up to each check, and the checks it saw."""
    seen = []

    def advance(check):
        seen.append(check)
        return table(errors, check)

    return advance, seen


k = np.arange(len(REF))
STEPPED = np.where(k < 30, 400e-12, 20e-12)
DRIFTING = 20e-12 + 3e-12 * np.minimum(k - 100, 0)
RINGING = 300e-12 * np.sin(k / 3)


# check times

def test_check_times_run_from_first_to_limit():
    times = loop.check_times(1.234e-6, spacing=0.1e-6)
    assert times[0] == pytest.approx(1.234e-6)
    assert np.allclose(np.diff(times[:-1]), 0.1e-6)
    assert times[-2] == pytest.approx(2.934e-6)
    assert times[-1] == 3e-6
    assert len(times) == 19


def test_check_times_past_limit_hold_limit_alone():
    assert loop.check_times(3.4e-6) == [3e-6]
    assert loop.check_times(2.9e-6, spacing=0.1e-6) == pytest.approx([2.9e-6, 3e-6])


def test_checks_come_every_50_ns():
    times = loop.check_times(2.8e-6)
    assert times == pytest.approx([2.8e-6, 2.85e-6, 2.9e-6, 2.95e-6, 3e-6])


# stop rule

def test_settled_record_stops_at_first_check_with_lead():
    advance, seen = served(STEPPED)
    stop, record, settled = loop.run_until_settled(advance, loop.check_times(1.0e-6, spacing=0.1e-6), VDD, STEP)

    # settled from ref edge 30, so the window must open at edge 35 or later, first at the 1.4 us check
    assert settled
    assert stop == pytest.approx(1.4e-6)
    assert seen == pytest.approx([1.0e-6, 1.1e-6, 1.2e-6, 1.3e-6, 1.4e-6])
    assert record.time[-1] == pytest.approx(1.4e-6, abs=STEP)


def test_lock_inside_lead_does_not_stop():
    # at 1.3 us every lock test passes, yet the window opens at edge 33, within 0.1 us of the settling
    settled, figures = loop.settled_record(table(STEPPED, 1.3e-6), VDD, 1.3e-6, STEP)
    assert figures["locked"] == 1
    assert figures["settle_ns"] == pytest.approx(600)
    assert figures["window_start_s"] == pytest.approx(REF[33])
    assert not settled


def test_drifting_record_resumes_until_drift_ends():
    advance, seen = served(DRIFTING)
    stop, _, settled = loop.run_until_settled(advance, loop.check_times(1.0e-6, spacing=0.1e-6), VDD, STEP)
    # the ramp ends at ref edge 100, and the window's fit falls under 0.5 ps a cycle from the 2.5 us check
    limit = loop_figures.DRIFT_LIMIT * 1e12
    assert settled
    assert stop == pytest.approx(2.5e-6)

    # the check before the stop still drifts by over the limit
    _, earlier = loop.settled_record(table(DRIFTING, seen[-2]), VDD, seen[-2], STEP)
    assert earlier["locked"] == 0
    assert abs(earlier["drift_ps_per_cycle"]) > limit
    _, last = loop.settled_record(table(DRIFTING, stop), VDD, stop, STEP)
    assert abs(last["drift_ps_per_cycle"]) <= limit


def test_record_that_never_settles_runs_to_limit():
    advance, seen = served(RINGING)
    stop, _, settled = loop.run_until_settled(advance, loop.check_times(2.5e-6, spacing=0.1e-6), VDD, STEP)
    assert not settled
    assert stop == 3e-6
    assert seen == pytest.approx([2.5e-6, 2.6e-6, 2.7e-6, 2.8e-6, 2.9e-6, 3e-6])


def test_short_record_fails():
    def advance(check):
        return table(STEPPED, check - 1e-9)

    with pytest.raises(MeasureError):
        loop.run_until_settled(advance, [1.4e-6], VDD, STEP)


# pipe session

DECK = """pipe session test
vsource a 0 pulse(0 1 0 1n 1n 4n 10n)
rseries a b 1k
cload b 0 1p
.end
"""


def test_session_pauses_and_resumes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = loop.Session(deck, tmp_path / "rc.log")
    try:
        session.command(*loop.SETUP, "stop when time > 3e-8", "tran 0.1n 100n 0 0.1n", "wrdata part.txt v(b)")
        first = np.loadtxt(tmp_path / "part.txt", skiprows=1)
        session.command("delete all", "resume", "wrdata part.txt v(b)")
        whole = np.loadtxt(tmp_path / "part.txt", skiprows=1)
    finally:
        cpu = session.close()
    assert 3e-8 < first[-1, 0] < 3.1e-8
    assert whole[-1, 0] == pytest.approx(1e-7)
    assert np.array_equal(whole[:len(first)], first)
    assert cpu >= 0


def test_record_parts_join_into_the_whole_record(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = loop.Session(deck, tmp_path / "rc.log")
    record = loop.Record(tmp_path, ("v(a)", "v(b)", "i(vsource)"))
    try:
        session.command(*loop.SETUP, "stop when time > 3e-8", "tran 0.1n 100n 0 0.1n", *record.commands())
        first = record.fetch()
        for stop in (5.5e-8, None):
            pause = [f"stop when time > {stop:.6e}"] if stop else []
            session.command("delete all", *pause, "resume", *record.commands())
            table = record.fetch()
        session.command("wrdata whole.txt v(a) v(b) i(vsource)")
    finally:
        session.close()
    whole = waveform.read(tmp_path / "whole.txt")
    kept = waveform.read(tmp_path / "loop.txt")
    assert 3e-8 < first.time[-1] < 3.1e-8
    assert len(record.parts) == 3
    for name, column in zip(table.names, whole.names):
        assert np.array_equal(table[name], whole[column])
        assert np.array_equal(kept[name], whole[column])


def test_record_refuses_a_part_that_goes_back(tmp_path):
    record = loop.Record(tmp_path, ("v(b)",))
    (tmp_path / "loop_part.txt").write_text("time column1\n0 0\n1e-9 0.5\n")
    record.fetch()
    (tmp_path / "loop_part.txt").write_text("time column1\n1e-9 0.5\n2e-9 0.7\n")
    with pytest.raises(WaveformError, match="not after"):
        record.fetch()


def test_session_raises_on_error(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = loop.Session(deck, tmp_path / "rc.log")
    try:
        with pytest.raises(loop.SpiceError, match="no such vector"):
            session.command("tran 0.1n 10n", "wrdata part.txt v(nowhere)")
    finally:
        session.close()


def test_session_raises_when_ngspice_ends(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = loop.Session(deck, tmp_path / "rc.log")
    try:
        with pytest.raises(loop.SpiceError, match="ended"):
            session.command("quit", "echo never")
    finally:
        session.close()
