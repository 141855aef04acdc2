import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_to_the_tree(patch, tmp_path):
    """A fault whose patch no longer applies would fail in signoff, not catch its slip."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    targets = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    assert targets, f"{patch.name} names no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
