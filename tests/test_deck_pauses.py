import re
import subprocess
from pathlib import Path

import numpy as np

CIRCUIT = """deck pause test
vsource a 0 sin(0.5 1 300meg)
rseries a b 1k
cload b 0 0.2p
{timer}
.options klu
.control
set num_threads=1
option method=trap
{run}
meas tran ta when v(b)=0.5 rise=1 td=8n
meas tran tb when v(b)=0.5 rise=3 td=8n
wrdata {record} v(b)
.endc
.end
"""

# the same pauses as the vco, startup and calibration decks
PAUSED = """stop when v(timer) > 9
tran 15p 40n 0 15p
let check = 9
while check < 40
  let swing = v(b) - 0.5
  let points = length(swing)
  let rises = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 8n))*(points-1)
  if rises > 2.5
    break
  end
  let check = check + 0.5
  delete all
  stop when v(timer) > $&check
  resume
end
delete all"""


def run(tmp_path, name, timer, control):
    deck = tmp_path / f"{name}.sp"
    record = tmp_path / f"{name}.txt"
    deck.write_text(CIRCUIT.format(timer=timer, run=control, record=record.name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Error" not in done.stdout + done.stderr
    figures = dict(re.findall(r"^(t[ab])\s+=\s+(\S+)", done.stdout, re.MULTILINE))
    return figures, np.loadtxt(record)


def test_paused_run_ends_early_with_the_same_points(tmp_path):
    whole, full = run(tmp_path, "whole", "", "tran 15p 40n 0 15p")
    paused, part = run(tmp_path, "paused", "vtimer timer 0 pwl(0 0 1u 1000)", PAUSED)
    assert paused == whole
    assert float(paused["tb"]) < part[-1, 0] < float(paused["tb"]) + 1e-9
    assert len(part) < len(full) / 2
    assert np.array_equal(part, full[:len(part)])
