import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hatchring import waveform
from hatchring.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    table = waveform.read(CASES / "good.txt", vectors=["v(out)", "i(vdd)"])

    assert table.names == ("time", "v(out)", "i(vdd)")
    assert table.vectors == ("v(out)", "i(vdd)")
    assert len(table) == 5
    np.testing.assert_allclose(table.time, [0, 1e-10, 2e-10, 3e-10, 4e-10])
    np.testing.assert_allclose(table["time"], table.time)
    np.testing.assert_allclose(table["v(out)"], [0, 0.45, 0.9, 1.35, 1.8])
    assert table["i(vdd)"][1] == pytest.approx(-1.2e-4)
    assert "v(out)" in table
    assert "v(in)" not in table


def test_absent_vector_raises():
    with pytest.raises(WaveformError, match=r"v\(in\)"):
        waveform.read(CASES / "good.txt", vectors=["v(out)", "v(in)"])

    table = waveform.read(CASES / "good.txt")
    with pytest.raises(WaveformError, match=r"v\(in\)"):
        table["v(in)"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        waveform.read(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        waveform.read(empty)

    blank = tmp_path / "blank.txt"
    blank.write_text("\n  \n")
    with pytest.raises(WaveformError, match="empty"):
        waveform.read(blank)


@pytest.mark.parametrize("case, message", [
    ("header_only.txt", "no data"),
    ("short_row.txt", "2 columns under a header of 3"),
    ("short_header.txt", "3 columns under a header of 2"),
    ("truncated.txt", "1 columns under a header of 3"),
    ("garbled_value.txt", r"v\(out\) is not a number"),
    ("nan_value.txt", r"v\(out\) is not finite"),
    ("repeated_time.txt", "does not increase"),
    ("no_header.txt", "wr_vecnames"),
    ("two_scales.txt", "wr_singlescale"),
])
def test_bad_file_raises(case, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(CASES / case)


def test_line_number_of_bad_row():
    with pytest.raises(WaveformError, match=r"garbled_value.txt:3:"):
        waveform.read(CASES / "garbled_value.txt")


def test_reads_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\n"
        "vin in 0 pulse(0 1 1n 10p 10p 5n 10n)\n"
        "rload in out 1k\n"
        "cload out 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "set numdgt=15\n"
        "tran 5p 4n\n"
        "wrdata rc.txt v(in) v(out) i(vin)\n"
        ".endc\n"
        ".end\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    table = waveform.read(tmp_path / "rc.txt", vectors=["v(in)", "v(out)", "i(vin)"])
    time = table.time
    assert time[-1] == pytest.approx(4e-9)

    # one time constant after the step the output reaches 1 - 1/e
    level = np.interp(1e-9 + 5e-12 + 1e-9, time, table["v(out)"])
    assert level == pytest.approx(1 - np.exp(-1), abs=0.01)
