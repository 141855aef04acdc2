import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plot_tuning  # noqa: E402

CASES = Path(__file__).parent / "cases" / "tuning"


def test_good_table_gives_every_band_and_vcal():
    table = plot_tuning.read_table(CASES / "good.txt")
    assert sorted(table) == [0, 1, 2, 3]
    assert all(len(points) == 12 for points in table.values())
    assert table[1][0] == (0.30, 625.0, 0.54)

    # the tap reads 0.54 V + 0.02 (vctrl - 0.30 V), which equals vctrl at 0.534 / 0.98 V
    vcal, frequency = plot_tuning.calibration_point(table[2])
    assert vcal == pytest.approx(0.534 / 0.98)
    assert frequency == pytest.approx(600 + 500 * (0.55 - 0.534 / 0.98))


def test_missing_band_fails():
    with pytest.raises(plot_tuning.TableError, match="band 2 has 0 points"):
        plot_tuning.read_table(CASES / "missing_band.txt")


def test_garbled_number_fails():
    with pytest.raises(plot_tuning.TableError, match="not a number"):
        plot_tuning.read_table(CASES / "garbled.txt")


def test_missing_table_fails_the_script(tmp_path):
    with pytest.raises(SystemExit, match="0 tuning tables"):
        plot_tuning.main(["--runs", str(tmp_path), "--out", str(tmp_path / "tuning.png"), "--commit", "0"])
