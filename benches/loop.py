#!/usr/bin/env python3
"""Model bench and loop bench of signoff/hatchring.toml, one script in two modes."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from hatchring import cpu, loop_figures, measure, model, ripple, waveform  # noqa: E402
from hatchring.presets import RELEASE  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
DIVIDE = 12
TARGET_HZ = F_REF * DIVIDE

# moduli that the divider takes
MODULI = (10, 11, 12, 13, 14)
WINDOW_CYCLES = 30
PHASE_STEP = 2e-9

# the loop mode measures the preset band at three points around the expected lock point
LOOP_TUNING_POINTS = (0.40, 0.50, 0.60)

# the transistor run is checked every 50 ns from the model's settling time plus the window, and stops at
# the first check that passes every lock test with the phase error settled 0.1 us ahead of the window
CHECK_SPACING = 0.05e-6
SETTLE_LEAD = 0.1e-6
STOP_LIMIT = 3e-6

# ff's div and clk_out edges take 78 to 89 ps, which 33 ps covers with only two or three steps, so
# the periods scatter by about 6 ps from cycle to cycle; 16.7 ps gives the same periods as 8.3 ps
STEP_CEILING = {"tt": 33e-12, "ss": 33e-12, "ff": 16.7e-12, "ss_cold": 33e-12, "ff_hot_low": 25e-12}

# 5 ns averages of the lag run's held ring that give its running frequency
STATE_WINDOWS = 4

# the held ring from the running state moves by under 0.01 MHz after its first 400 ns at every
# corner, so the held run stops there and the model holds its last average from there on
HELD_STOP = 0.4e-6

# figures that a row of the specification reads, besides locked
REQUIRED = ("phase_error_ps", "spur_dbc", "settle_ns")

# clk_out's time error under the specification's square wave, from the model at ss, read over the last four
# ripple periods of a 4 us locked run
CLOCK_ERROR_CORNERS = ("ss",)
CLOCK_ERROR_STOP = 4.06e-6
CLOCK_ERROR_WINDOW = 0.8e-6

# power assumed by the figure of merit, the loop bench's total at tt (CI run of commit 23bb81a)
LOOP_POWER_W = 3.87e-3

DECK = """hatchring closed loop at {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ring.spice"
.include "{root}/spice/pll.spice"
{kit_cells}
.options klu

vsupply vdd 0 {supply}
{clock_lines}vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k

* reference, 300 ps 10-90% edges through 50 ohm, parked until the run places it after div's first edge
vreference ref_source 0 pulse(0 {vdd} {ref_delay} 375p 375p {ref_high} {t_ref})
rreference ref_source ref 50

* static logic lines from kit buffers on vdd
xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
xtie_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
{clock_ties}vrstb rstb 0 pwl(0 0 {release} 0 {release_end} {vdd})

xpll vdd {clock_supply} vbg ref clk_out high high low high {band0} {band1} {n0} {n1} {n2} {n3} rstb pgood 0 pll
cadc clk_out 0 150f

.ic v(xpll.vctrl)={vctrl}
* the PFD's slave latches start cleared, since the operating point can leave either flip-flop set
.ic v(xpll.xpfd.xffup.a_1108_47#)=0 v(xpll.xpfd.xffdn.a_1108_47#)=0
{state}
.save v(ref) v(xpll.div) v(xpll.vctrl) v(clk_out) i(vsupply){clock_current}
.end
"""

# the supply bench's 50 mV, 5 MHz square wave with 1 ns edges (blocks.RIPPLE_SQUARE), for the supply
# sweep's locked-loop runs: on the whole supply, on the regulator's input alone, or on the clock path's pin
# and its logic lines alone
RIPPLE_MODES = ("supply", "regulator", "clock")

# the modes that give the clock path a supply source of its own
SPLIT_MODES = ("regulator", "clock")

# a ripple run is checked at the end of each ripple period and stops once the last four repeat
RIPPLE_STOP_LIMIT = 5e-6

# div is retimed on clk_out, so its first edge after the release falls on a clock edge whose phase
# depends on the ring's state. The run pauses every ARM_SPACING after the release until div has
# risen, and only then places the reference edge phase_error after it; until then the reference is
# parked beyond the run.
ARM_SPACING = 0.5e-9
ARM_LIMIT = RELEASE + 5e-9
REFERENCE_PARKED = 1.0

_CLOCK_SUPPLY = "vclock_supply vdd_clock 0 {source}\n"
_CLOCK_TIES = """* the divider's modulus lines from kit buffers on the clock path's pin
xtie_clock_high vdd_clock 0 0 vdd_clock vdd_clock clock_high sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
xtie_clock_low 0 0 0 vdd_clock vdd_clock clock_low sky130_fd_sc_hd__buf_2 $ kit buffer as the logic drives the lines
"""

# the run is driven through ngspice's pipe mode, paused at each check and resumed while it drifts
RECORD = ("v(ref)", "v(xpll.div)", "v(xpll.vctrl)", "v(clk_out)", "i(vsupply)")
CLOCK_CURRENT = " i(vclock_supply)"
SETUP = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15")


def kit_cell(name, netlist):
    """Subcircuit text of a kit cell that the netlist does not already hold."""
    if f".subckt {name} " in Path(netlist).read_text():
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = library.read_text().splitlines()
    try:
        first = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    except StopIteration:
        raise blocks.BlockError(f"{library} holds no {name}") from None
    last = next(index for index in range(first, len(lines)) if lines[index].startswith(".ends"))
    return "\n".join(lines[first:last + 1])


def write_deck(setting, band, vctrl, ripple=None, state=None, divide=DIVIDE):
    """The loop deck at modulus divide; state holds node voltages by their path inside pll, set with .ic.

    ripple names where the square wave goes (RIPPLE_MODES; True is the whole supply), or None.
    """
    if divide not in MODULI:
        raise blocks.BlockError(f"modulus {divide} lies outside {MODULI[0]} to {MODULI[-1]}")
    ripple = "supply" if ripple is True else ripple or None
    if ripple is not None and ripple not in RIPPLE_MODES:
        raise blocks.BlockError(f"ripple {ripple!r} is none of {', '.join(RIPPLE_MODES)}")
    code = [(divide >> bit) & 1 for bit in range(4)]
    vdd = setting.vdd
    square = blocks.RIPPLE_SQUARE.format(vdd=vdd, low=f"{vdd - 0.05:.4f}")
    supply = square if ripple in ("supply", "regulator") else vdd
    split = ripple in SPLIT_MODES
    clock_lines = _CLOCK_SUPPLY.format(source=square if ripple == "clock" else vdd) if split else ""
    line = ("low", "high")
    modulus_line = ("clock_low", "clock_high") if split else line
    text = DECK.format(
        corner=setting.corner, header=setting.header, netlist=setting.netlist, root=ROOT,
        kit_cells=kit_cell("sky130_fd_sc_hd__buf_2", setting.netlist), vdd=vdd, supply=supply, vbg=setting.vbg, ref_delay=f"{REFERENCE_PARKED:g}", ref_high=f"{T_REF / 2 - 375e-12:.4e}",
        t_ref=f"{T_REF:.4e}", band0=line[band & 1], band1=line[band >> 1],
        clock_supply="vdd_clock" if split else "vdd", clock_lines=clock_lines,
        clock_ties=_CLOCK_TIES if split else "", clock_current=CLOCK_CURRENT if split else "",
        **{f"n{bit}": modulus_line[value] for bit, value in enumerate(code)},
        release=f"{RELEASE:.4e}", release_end=f"{RELEASE + 100e-12:.4e}",
        vctrl=f"{vctrl:.4f}", state=state_lines(state or {}))
    deck = setting.folder / "loop.sp"
    deck.write_text(text)
    return deck


def state_lines(state):
    if not state:
        return ".ic v(xpll.p0)=1.3 v(xpll.n0r)=0.7"
    lines = ["* regulator, cp_bias, replica bias and ring start from their state in a held, running ring"]
    lines += [f".ic v(xpll.{path})={volts:.6f}" for path, volts in state.items()]
    return "\n".join(lines)


class SpiceError(RuntimeError):
    """ngspice reported an error, stopped or left a command unanswered."""


class Session:
    """One ngspice process in pipe mode, answering one batch of commands at a time."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=Path(deck).parent, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.batches = 0

    def command(self, *lines):
        self.batches += 1
        marker = f"@batch {self.batches} done"
        self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
        self.process.stdin.flush()
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line)
        else:
            self.log.flush()
            raise SpiceError(f"ngspice ended before answering {lines[-1]!r} (exit {self.process.wait()})")
        bad = blocks.spice_errors(answer)
        if bad:
            raise SpiceError(f"ngspice failed on {lines[-1]!r}: {bad[:3]}")
        return answer

    def close(self):
        """Quit, and return the process's CPU seconds."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        self.log.close()
        self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Record:
    """The run's vectors, fetched from the pipe session a part at a time and kept whole in NAME.txt.

    Each check has ngspice write only the rows since the last check, from a plot of its own whose scale
    is that slice of time. Writing and parsing the whole record again at every check (9 MB by 2 us at
    tt) cost about 0.3 s a check.
    """

    def __init__(self, folder, vectors, name="loop"):
        self.path = Path(folder) / f"{name}.txt"
        self.part = Path(folder) / f"{name}_part.txt"
        self.names = ("time", *vectors)
        self.rows = 0
        self.parts = []

    def commands(self):
        """ngspice lines that write the rows from the first one not yet fetched to the last."""
        rows = f"[{self.rows},{{$record_plot}}.record_last]"
        lines = ["set record_plot = $curplot", "let record_last = length(time) - 1", "setplot new",
                 "set part_plot = $curplot", f"let time = {{$record_plot}}.time{rows}", "setscale time"]
        lines += [f"let column{index} = {{$record_plot}}.{vector}{rows}"
                  for index, vector in enumerate(self.names[1:], start=1)]
        columns = " ".join(f"column{index}" for index in range(1, len(self.names)))
        return lines + [f"wrdata {self.part.name} {columns}", "setplot $record_plot", "destroy $part_plot"]

    def fetch(self):
        """Join the part that the last commands wrote; returns the whole record so far."""
        text = self.part.read_text()
        part = waveform.parse(text, self.part)
        if len(part.names) != len(self.names):
            raise waveform.WaveformError(f"{self.part}: {len(part.names)} columns, not {len(self.names)}")
        data = np.column_stack([part[name] for name in part.names])
        if self.parts and data[0, 0] <= self.parts[-1][-1, 0]:
            raise waveform.WaveformError(f"{self.part}: starts at {data[0, 0]!r}, not after "
                                         f"{self.parts[-1][-1, 0]!r}")
        rows = text.lstrip().partition("\n")[2]
        with open(self.path, "w" if not self.parts else "a") as record:
            if not self.parts:
                record.write(" ".join(self.names) + "\n")
            record.write(rows if rows.endswith("\n") else rows + "\n")
        self.parts.append(data)
        self.rows += len(data)
        return waveform.Waveform(self.names, np.concatenate(self.parts), self.path)


def check_times(first, limit=STOP_LIMIT, spacing=CHECK_SPACING):
    """Check times from first at spacing, ending with the limit."""
    count = int(math.floor((limit - first) / spacing + 1e-6)) + 1 if first < limit else 0
    times = [round(first + index * spacing, 12) for index in range(count)]
    if not times or times[-1] < limit - 1e-12:
        times.append(limit)
    return times


def settled_edges(ref, div, clock, check_s, divide=DIVIDE):
    """Loop figures at a check, and whether every lock test passes with settling SETTLE_LEAD ahead of the window."""
    result = loop_figures.loop_figures(ref, div, clock, check_s, divide=divide, f_ref_hz=F_REF,
                                       window_cycles=WINDOW_CYCLES)
    if not result["locked"]:
        return False, result
    kept, _, _ = loop_figures.pair_with_slips(ref, div, F_REF)
    settled_at = kept[0] + result["settle_ns"] * 1e-9
    return settled_at <= result["window_start_s"] - SETTLE_LEAD + 1e-12, result


def settled_record(table, vdd, check_s, step, divide=DIVIDE):
    ref, div, clock = loop_figures.table_edges(table, vdd, check_s, step)
    return settled_edges(ref, div, clock, check_s, divide)


def lock_judge(table, vdd, check, step, divide=DIVIDE):
    """Whether the record settles at the check, and the reasons where it does not."""
    settled, result = settled_record(table, vdd, check, step, divide)
    reasons = result["lock_failures"]
    if not settled and not reasons:
        reasons = [f"settles under {SETTLE_LEAD * 1e6:g} us ahead of the window"]
    return settled, reasons


def ripple_record_figures(table, vdd, stop, step, divide=DIVIDE):
    """Ripple figures over the last ripple.WINDOW_PERIODS ripple periods before stop."""
    ref, div, clock = loop_figures.table_edges(table, vdd, stop, step)
    start = stop - ripple.WINDOW_PERIODS * ripple.RIPPLE_PERIOD
    return ripple.loop_ripple_figures(ref, div, clock, start, stop, F_REF * divide)


def ripple_judge(table, vdd, check, step, divide=DIVIDE):
    """Whether the last ripple periods repeat at the check, and the reason where they do not."""
    try:
        figures = ripple_record_figures(table, vdd, check, step, divide)
    except measure.MeasureError as error:
        return False, [str(error)]
    if figures["periodicity_ps"] > ripple.PERIODIC_LIMIT * 1e12:
        return False, [f"first and last ripple periods {figures['periodicity_ps']:.3g} ps apart"]
    return True, []


def run_until_settled(advance, checks, vdd, step, report=print, divide=DIVIDE, judge=lock_judge):
    """Advance the run to each check in turn; return the stop, its record and whether it settled there."""
    for check in checks:
        table = advance(check)
        settled, reasons = judge(table, vdd, check, step, divide)
        report(f"check at {check * 1e6:.4g} us: {'; '.join(reasons) or 'settled'}")
        if settled:
            return check, table, True
    return checks[-1], table, False


def first_div_rise(table, vdd):
    """The first rising edge of div after the release of rstb, or None."""
    rising = measure.crossings(table.time, table["v(xpll.div)"], vdd / 2, "rise")
    rising = rising[rising > RELEASE]
    return float(rising[0]) if len(rising) else None


def reference_source(vdd, delay):
    return f"pulse = [ 0 {vdd:g} {delay:.6e} 375p 375p {T_REF / 2 - 375e-12:.4e} {T_REF:.4e} ]"


def transistor_run(deck, schedule, vdd, step, phase_error, divide=DIVIDE, judge=lock_judge, record=RECORD):
    """Run the deck in pipe mode, place the reference phase_error after div's first edge, then run up to
    the first settled check of schedule(first_ref); returns stop, record, settled, first_ref, the checks
    and CPU seconds."""
    if phase_error <= ARM_SPACING:
        raise blocks.BlockError(f"a phase step of {phase_error * 1e9:g} ns leaves no time to place the reference")
    session = Session(deck, deck.parent / "loop.log")
    final = schedule(RELEASE + phase_error)[-1]
    started = []

    def run_to(time, *written):
        lines = list(SETUP) if not started else ["delete all"]
        if time < final:
            lines.append(f"stop when time > {time:.6e}")
        lines.append(f"tran 20p {final:.6e} 0 {step:.4e}" if not started else "resume")
        started.append(time)
        session.command(*lines, *written)

    try:
        pause, first_div = RELEASE, None
        while first_div is None:
            pause = round(pause + ARM_SPACING, 12)
            if pause > ARM_LIMIT:
                raise blocks.BlockError(f"div did not rise within {(ARM_LIMIT - RELEASE) * 1e9:g} ns of the release")
            run_to(pause, "wrdata arm.txt v(xpll.div)")
            first_div = first_div_rise(waveform.read(deck.parent / "arm.txt"), vdd)
        first_ref = first_div + phase_error
        session.command(f"alter vreference {reference_source(vdd, first_ref)}")
        checks = schedule(first_ref)
        if checks[-1] != final:
            raise blocks.BlockError(f"the checks end at {checks[-1]:.6g} s, not at the run's end {final:.6g} s")

        fetched = Record(deck.parent, record)

        def advance(check):
            run_to(check, *fetched.commands())
            return fetched.fetch()

        stop, table, settled = run_until_settled(advance, checks, vdd, step, divide=divide, judge=judge)
    finally:
        cpu = session.close()
    return stop, table, settled, first_ref, checks, cpu


def transistor_figures(table, vdd, stop, step, divide=DIVIDE):
    """Loop figures of the transistor run, with the supply power over the lock window."""
    ref, div, clock = loop_figures.table_edges(table, vdd, stop, step)
    result = loop_figures.loop_figures(ref, div, clock, stop, divide=divide, f_ref_hz=F_REF,
                                       window_cycles=WINDOW_CYCLES)
    time = table.time
    inside = (time >= result["window_start_s"]) & (time <= result["window_stop_s"])
    current = -table["i(vsupply)"]
    if "i(vclock_supply)" in table:
        current = current - table["i(vclock_supply)"]
    result["power_mw"] = measure.average_power(time[inside], current[inside], vdd) * 1e3
    return result


def model_figures(times, errors, first_ref, stop, divide=DIVIDE):
    """The model's record through the same loop figures, with the clock spread evenly between div edges."""
    ref = first_ref + np.asarray(times)
    div = ref + np.asarray(errors)
    fractions = np.arange(divide) / divide
    clock = (div[:-1, None] + np.diff(div)[:, None] * fractions[None, :]).ravel()
    return loop_figures.loop_figures(ref, div, clock, stop, divide=divide, f_ref_hz=F_REF,
                                     window_cycles=WINDOW_CYCLES)


def first_count(div, clock):
    """Ring cycles from the first div edge to the second, from the clock edges around them.

    The first div edge is the retimed edge of the divider's release, not of a count, so the first
    interval can hold one clock edge less than the others. It is placed against the second
    interval's clock edges.
    """
    div = measure.increasing(div, "div_edges", 3)
    clock = measure.increasing(clock, "clock_edges", 3)
    spans = []
    for start, stop in ((div[0], div[1]), (div[1], div[2])):
        inside = clock[(clock >= start) & (clock < stop)]
        if len(inside) < 2:
            raise measure.MeasureError(f"{len(inside)} clock edges between div edges at {start:.6g} s")
        spans.append((inside[0] - start, inside[1] - inside[0], len(inside), np.max(np.diff(inside))))
    (lead, period, count, gap), (normal_lead, normal_period, normal_count, normal_gap) = spans
    if count not in (normal_count - 1, normal_count) or max(gap, normal_gap) > 1.5 * min(period, normal_period):
        raise measure.MeasureError(f"{count} clock edges in the first div period against {normal_count}, "
                                   f"longest clock period {max(gap, normal_gap) * 1e12:.4g} ps")
    return count - (normal_lead / normal_period - lead / period)


def first_check(p, band, vctrl, phase_error, first_ref, drift, divide=DIVIDE):
    """The model's settling time plus the window, the earliest check at which the transistors may stop."""

    # the first count is only known after the run, so the model assumes half a cycle short, the mean
    times, errors, _ = model.simulate(p, band, divide, vctrl, phase_error, STOP_LIMIT - first_ref, drift=drift,
                                      first_count=divide - 0.5)
    result = model_figures(times, errors, first_ref, STOP_LIMIT, divide)
    settle = 0.0 if result["settle_ns"] is None else result["settle_ns"] * 1e-9
    return round(first_ref + settle + WINDOW_CYCLES * T_REF, 9)


def write_record(path, times, errors, levels):
    rows = "\n".join(f"{t:.9e} {e:.9e} {v:.9e}" for t, e, v in zip(times, errors, levels))
    path.write_text(f"time phase_error vctrl\n{rows}\n")


# block measurements

def partial_parameters(data):
    """Parameters of the blocks and bands measured so far, with no supply path, for runs that need no ripple."""
    def curves(table):
        return {int(band): tuple(np.array(points, dtype=float).T) for band, points in table.items()}

    return model.Parameters(
        f_ref_hz=data["f_ref_hz"], vreg_v=data["vreg_v"], vcal_v=data.get("vcal_v", float("nan")),
        cal_resistance_ohm=data.get("cal_resistance_ohm", float("nan")),
        cal_sink_a=data.get("cal_sink_a", float("nan")), cal_source_a=data.get("cal_source_a", float("nan")),
        tuning=curves(data["tuning"]),
        pump_up_a=curves(data.get("pump_up_a", {})), pump_down_a=curves(data.get("pump_down_a", {})),
        r_ohm=data.get("r_ohm", float("nan")), c1_f=data.get("c1_f", float("nan")),
        c2_f=data.get("c2_f", float("nan")), reset_s=data.get("reset_s", float("nan")),
        vreg_sensitivity_hz_per_v=0.0, ripple_transfer=np.empty((0, 3)),
        vcal_band_v=tuple(data["vcal_band_v"]) if "vcal_band_v" in data else None,
        f_tap_band_hz=tuple(data["f_tap_band_hz"]) if "f_tap_band_hz" in data else None)


def measure_blocks(runner, every_band=False):
    """Every block at this corner, then the model's parameters as plain data. The ring is tuned and the
    pump swept in the band that calibration keeps, or in every band if every_band is set."""
    if every_band:
        # the logic bench runs the model in any band; vreg stays the mean over every band's tuning runs
        # and the preset band comes from the curves, so hatchring/model_params.json keeps its values
        curves, vreg = blocks.tuning(runner)
        calibration = blocks.calibration_path(runner, vreg)
        taps = blocks.tap_operating_points(runner)
        measured = {}
    else:
        # as in the loop bench, vreg is read with the ring in the band that it runs in
        taps, frequencies, counts = calibration_readings(runner, DIVIDE)
        curves, vreg = blocks.tuning(runner, bands=(model.kept_band(counts),))
        calibration = blocks.calibration_path(runner, vreg)
        measured = {"f_tap_band_hz": frequencies}
    data = {
        "f_ref_hz": F_REF, "vreg_v": vreg,
        **{key: calibration[key] for key in ("vcal_v", "cal_resistance_ohm", "cal_sink_a", "cal_source_a")},
        "tuning": {str(band): curve for band, curve in curves.items()},
        "vcal_band_v": taps, **measured,
    }
    band = model.preset_band(partial_parameters(data), TARGET_HZ)

    pump = blocks.pump_and_filter(runner, bands=tuple(curves))
    reset = blocks.reset_width(runner)
    data.update({
        "pump_up_a": {str(swept): curve for swept, curve in pump["pump_up_a"].items()},
        "pump_down_a": {str(swept): curve for swept, curve in pump["pump_down_a"].items()},
        "r_ohm": pump["r_ohm"], "c1_f": pump["c1_f"], "c2_f": pump["c2_f"], "reset_s": reset["reset_s"],
    })

    # the lock point of the preset band places the vreg runs
    p = partial_parameters(data)
    vctrl = model.lock_voltage(p, band, TARGET_HZ)
    sensitivity, nominal = blocks.vreg_sensitivity(runner, band, vctrl, vreg)
    data["vreg_sensitivity_hz_per_v"] = sensitivity
    data["ripple_transfer"] = blocks.ripple_transfer(runner, band, vctrl)
    lag = blocks.vbn_lag(runner, band, vctrl, p, state=True)
    data.update({key: lag[key] for key in ("vbn_share", "vbn_lag_s", "vbn_rise_s")})
    if not blocks.isfinite_tree(data):
        raise blocks.BlockError("a block measurement is not finite")
    extra = {"gate_load_f": pump["gate_load_f"], "filter_fit_error": pump["filter_fit_error"],
             "lag_fit_rms_cycles": lag["lag_fit_rms_cycles"], "lag_unfitted_rms_cycles": lag["lag_unfitted_rms_cycles"],
             "ring_power_w": nominal["power_w"], "cal_sweep": calibration["cal_sweep"], "state": lag["state"]}
    return data, extra


def jitter_estimate(setting, p, band, lin):
    """Random jitter from the noise budget, at tt only."""
    if setting.corner != "tt":
        return
    from hatchring import noise

    # the model bench runs no whole loop, so the figure of merit takes the loop bench's power at tt
    frequencies = np.logspace(4, math.log10(25e6), 400)
    budget = noise.jitter_budget(setting.folder, setting.header, setting.netlist, band, lin.vctrl_lock_v,
                                 model.transfers(lin, frequencies), frequencies, LOOP_POWER_W,
                                 vreg_v=p.vreg_v, reset_s=p.reset_s)
    for line in noise.summary(budget):
        print(line)
    print(f"figure of merit power: {LOOP_POWER_W * 1e3:.3g} mW, the whole loop from the 1.8 V supply "
          "(loop bench at tt, transistors, CI run of commit 23bb81a)")
    print(f"noise budget written to {setting.folder / noise.RESULT_FILE}")
    print(f"jitter_rms_ps = {budget['jitter_rms_ps']:.6g}")


def clock_error_estimate(runner, p, band, lin, state):
    """clk_out's time error under the square wave, in all and by term, from the measured clock path delays."""
    delays = blocks.clock_path_delays(runner, band, lin.vctrl_lock_v, p.vreg_v)
    print(f"buffer_delay_ps = {delays['buffer_s'] * 1e12:.6g}")
    print(f"div_path_delay_ps = {delays['divider_s'] * 1e12:.6g}")
    print(f"buffer_ps_per_mv = {delays['buffer_s_per_v'] * 1e9:.6g}")
    print(f"buffer_pin_ps_per_mv = {delays['buffer_pin_s_per_v'] * 1e9:.6g}")
    print(f"retimer_ps_per_mv = {delays['retimer_s_per_v'] * 1e9:.6g}")
    print(f"divider_ps_per_mv = {delays['divider_s_per_v'] * 1e9:.6g}")
    print(f"vquiet_v = {delays['vquiet_v']:.6g}")
    print(f"clock_supply_ma = {delays['branch_a'] * 1e3:.6g}")
    transfer = np.array(delays["transfer"])
    print(f"clock_supply_5mhz_db = {20 * math.log10(np.interp(math.log(5e6), np.log(transfer[:, 0]), transfer[:, 1])):.4g}")
    running, vreg_pp = blocks.running_ripple_transfer(runner, band, lin.vctrl_lock_v, p.vreg_v, state)
    alternating = np.interp(math.log(5e6), np.log(p.ripple_transfer[:, 0]), p.ripple_transfer[:, 1])
    print(f"vreg_ripple_running_pp_mv = {vreg_pp * 1e3:.4g}")
    print(f"regulator_5mhz_running_db = {20 * math.log10(running[0][1]):.4g}")
    print(f"regulator_5mhz_ac_db = {20 * math.log10(alternating):.4g}")
    p = replace(p, ripple_transfer=np.array(running), clock_supply_transfer=transfer)
    clock = {"divider_delay_s_per_v": delays["divider_s_per_v"], "retimer_delay_s_per_v": delays["retimer_s_per_v"],
             "buffer_delay_s_per_v": delays["buffer_s_per_v"]}

    # the ring through the regulator alone, the clock path alone as in the split runs, and then all of it
    terms = {"ring": p, "clock": replace(p, vreg_sensitivity_hz_per_v=0.0, **clock), "all": replace(p, **clock)}
    for name, parameters in terms.items():
        figures = model.clock_time_error(parameters, band, DIVIDE, lin.vctrl_lock_v, model.square_ripple(),
                                         CLOCK_ERROR_STOP, CLOCK_ERROR_WINDOW)
        if name == "all":
            print(f"clk_time_error_pp_ps = {figures['clk_time_error_pp_s'] * 1e12:.6g}")
            print(f"pfd_phase_error_pp_ps = {figures['pfd_phase_error_pp_s'] * 1e12:.6g}")
        else:
            print(f"clk_time_error_{name}_pp_ps = {figures['clk_time_error_pp_s'] * 1e12:.6g}")
    print("clk_out time error: model under the specification's 50 mV, 5 MHz square wave, the ring through the "
          "regulator's transfer at the square's tones with the ring running, and the delays to clk_out and div "
          "against the clock path's pin and its quiet branch, through the branch's transfer, from the clock "
          "path runs at this corner")


def model_mode(setting, every_band=False):
    runner = blocks.Runner(setting)
    data, extra = measure_blocks(runner, every_band)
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
    counts = model.calibration_counts(p.f_tap_band_hz, DIVIDE, F_REF) if p.f_tap_band_hz else None
    for other in range(4):
        print(f"vcal_band{other}_v = {model.band_vcal(p, other):.6g}")
        if other in p.tuning:
            print(f"f_cal_band{other}_mhz = {model.frequency(p, other, model.band_vcal(p, other)) / 1e6:.6g}")
        if counts:
            print(f"f_tap_band{other}_mhz = {p.f_tap_band_hz[other] / 1e6:.6g}")
            print(f"count_band{other} = {counts[other]:.4g}")
    print(f"cal_resistance_kohm = {p.cal_resistance_ohm / 1e3:.6g}")
    print(f"cal_sink_ua = {p.cal_sink_a * 1e6:.6g}")
    print(f"cal_source_ua = {p.cal_source_a * 1e6:.6g}")

    # vctrl from vreg to within 2 mV of vcal, on the limited line and on the swept current itself
    print(f"cal_settle_us = {model.calibration_settling_time(p) * 1e6:.6g}")
    swept = blocks.swept_settling_time(extra["cal_sweep"], p, model.CAL_SETTLED_V)
    print(f"cal_settle_swept_us = {swept * 1e6:.6g}")
    print(f"vreg_v = {p.vreg_v:.6g}")
    print(f"vreg_sensitivity_mhz_per_v = {p.vreg_sensitivity_hz_per_v / 1e6:.6g}")
    print(f"vbn_share = {p.vbn_share:.6g}")
    print(f"vbn_lag_ns = {p.vbn_lag_s * 1e9:.6g}")
    print(f"vbn_rise_ns = {p.vbn_rise_s * 1e9:.6g}")
    print(f"pulse_fit_rms_ps = {extra['lag_fit_rms_cycles'] / TARGET_HZ * 1e12:.4g}")
    print(f"pulse_unfitted_rms_ps = {extra['lag_unfitted_rms_cycles'] / TARGET_HZ * 1e12:.4g}")

    # each tuned band at 600 MHz; the loop of a band whose pump was not swept is left out
    for other in sorted(p.tuning):
        try:
            vctrl = model.lock_voltage(p, other, TARGET_HZ)
            each = model.linearise(p, other, DIVIDE) if other in p.pump_up_a else None
        except model.ModelError as error:
            print(f"band {other} at 600 MHz: {error}")
            continue
        if each is not None:
            print(f"fc_band{other}_mhz = {each.fc_hz / 1e6:.6g}")
            print(f"phase_margin_band{other}_deg = {each.phase_margin_deg:.6g}")
        print(f"vctrl_band{other}_v = {vctrl:.6g}")

    jitter_estimate(setting, p, band, lin)
    if setting.corner in CLOCK_ERROR_CORNERS:
        clock_error_estimate(runner, p, band, lin, extra["state"])
    for name, seconds in runner.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_blocks_s = {sum(runner.cpu_s.values()):.1f}")


# loop mode

def ripple_report(table, vdd, stop, step, divide, where, repeated):
    """Prints the ripple figures over the last ripple periods of the run."""
    figures = ripple_record_figures(table, vdd, stop, step, divide)
    start = stop - ripple.WINDOW_PERIODS * ripple.RIPPLE_PERIOD
    print(f"ripple on {where}, read from {start * 1e6:.4g} to {stop * 1e6:.4g} us "
          f"({'repeating' if repeated else 'not yet repeating'})")
    print(f"ripple_repeats = {int(repeated)}")
    for name in ("out_time_error_pp_ps", "out_jitter_pp_ps", "phase_error_pp_ps", "phase_error_mean_ps",
                 "periodicity_ps"):
        print(f"{name} = {figures[name]:.6g}")


def calibration_readings(runner, divide):
    """Each band's tap reading, the band's ring frequency there and the count that calibration takes of it."""
    taps = blocks.tap_operating_points(runner)
    frequencies = blocks.tap_frequencies(runner, taps)
    return taps, frequencies, model.calibration_counts(frequencies, divide, F_REF)


def calibration_band(runner, divide):
    """The band that calibration keeps at this corner, from the counts of each band's ring at its own tap
    reading; prints the readings and counts."""
    taps, frequencies, counts = calibration_readings(runner, divide)
    for band, (tap, frequency, count) in enumerate(zip(taps, frequencies, counts)):
        print(f"tap_band{band}_v = {tap:.6g}")
        print(f"f_tap_band{band}_mhz = {frequency / 1e6:.6g}")
        print(f"count_band{band} = {count:.4g}")
    return model.kept_band(counts)


def lock_point(runner, divide):
    """The band that calibration keeps, the parameters of that band alone and its lock voltage."""
    band = calibration_band(runner, divide)
    curves, vreg = blocks.tuning(runner, bands=(band,), points=LOOP_TUNING_POINTS)
    pump = blocks.pump_and_filter(runner, bands=(band,))
    reset = blocks.reset_width(runner)

    # only the band kept is measured, so the parameters skip the checks of a full corner
    p = partial_parameters({
        "f_ref_hz": F_REF, "vreg_v": vreg, "tuning": curves, "pump_up_a": pump["pump_up_a"],
        "pump_down_a": pump["pump_down_a"], "r_ohm": pump["r_ohm"], "c1_f": pump["c1_f"], "c2_f": pump["c2_f"],
        "reset_s": reset["reset_s"]})
    vctrl = model.lock_voltage(p, band, F_REF * divide)
    if not blocks.WINDOW[0] <= vctrl <= blocks.WINDOW[1]:
        raise blocks.BlockError(f"band {band} locks at {vctrl:.3f} V, outside the control window")
    return band, p, vctrl


def loop_mode(setting, options, write=None):
    """The transistor loop against the model; write, if given, writes the loop deck in place of write_deck."""
    runner = blocks.Runner(setting)
    divide = options.divide
    target = F_REF * divide
    band, p, vctrl = lock_point(runner, divide)
    lag = blocks.vbn_lag(runner, band, vctrl, p, state=True)
    p.vbn_share, p.vbn_lag_s, p.vbn_rise_s = lag["vbn_share"], lag["vbn_lag_s"], lag["vbn_rise_s"]

    # the tuning runs read the ring before vreg and vbn reach their running state, so the running ring
    # lies above the model's curve; until the held run from that state is measured, the first check
    # takes the end of the lag run's held ring as a fixed offset
    offset = float(np.mean(np.array(lag["drift"])[-STATE_WINDOWS:, 1]))
    step = options.step or STEP_CEILING[setting.corner]
    judge = ripple_judge if options.ripple else lock_judge

    def schedule(first_ref):
        if options.stop:
            return [options.stop]
        fixed = ([-first_ref, STOP_LIMIT], [offset, offset])
        first = first_check(p, band, vctrl, -options.phase_error, first_ref, fixed, divide)
        return ripple.ripple_checks(first, RIPPLE_STOP_LIMIT) if options.ripple else check_times(first)

    deck = (write or write_deck)(setting, band, vctrl, options.ripple, state=lag["state"], divide=divide)
    record = RECORD + ((CLOCK_CURRENT.strip(),) if options.ripple in SPLIT_MODES else ())
    stop, table, settled, first_ref, checks, cpu = transistor_run(deck, schedule, setting.vdd, step,
                                                                  options.phase_error, divide, judge, record)
    if options.ripple:
        ripple_report(table, setting.vdd, stop, step, divide, options.ripple, settled)
    result = transistor_figures(table, setting.vdd, stop, step, divide)
    if not settled and result["locked"]:
        result["locked"] = 0
        result["lock_failures"].append(f"phase error not settled {SETTLE_LEAD * 1e6:g} us ahead of the window "
                                       f"by {stop * 1e6:g} us")

    # the same blocks from the same state with vctrl held, on the loop run's time axis
    held_stop = min(stop, HELD_STOP)
    held = blocks.held_drift(runner, band, vctrl, lag["state"], held_stop, lag["read_hz"])
    drift_times, drift_hz = np.array(held["drift"]).T
    drift = (drift_times - first_ref, drift_hz)

    print("figures below come from the transistor loop (schematic) unless named model")
    print(f"divide = {divide}")
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.6g}")
    print(f"step_ceiling_ps = {step * 1e12:.3g}")
    print(f"phase_step_ns = {options.phase_error * 1e9:.6g}")
    print(f"first_div_ns = {(first_ref - options.phase_error) * 1e9:.6g}")
    print(f"first_check_us = {checks[0] * 1e6:.6g}")
    print(f"stop_us = {stop * 1e6:.6g}")
    print(f"vbn_share = {p.vbn_share:.6g}")
    print(f"vbn_lag_ns = {p.vbn_lag_s * 1e9:.6g}")
    print(f"vbn_rise_ns = {p.vbn_rise_s * 1e9:.6g}")
    print(f"pulse_fit_rms_ps = {lag['lag_fit_rms_cycles'] / target * 1e12:.4g}")
    print(f"pulse_unfitted_rms_ps = {lag['lag_unfitted_rms_cycles'] / target * 1e12:.4g}")
    print(f"held_stop_us = {held_stop * 1e6:.6g}")
    print(f"running_offset_mhz = {held['offset_hz'] / 1e6:.6g}")
    print(f"drift_pct = {held['drift_pct']:.6g}")
    print(f"drift_end_mhz = {held['drift_end_hz'] / 1e6:.6g}")

    result = loop_figures.static_phase_error(result)
    for name, value in result.items():
        if name == "lock_failures":
            continue
        if value is None:
            print(f"{name} is not measured")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    for failure in result["lock_failures"]:
        print(f"lock failure: {failure}")
    print(f"cpu_loop_s = {cpu:.1f}")

    # model from the same vctrl and the same first phase error, read by the same figures
    start_error = result["initial_error_ps"]
    if start_error is None:
        sys.exit("no div edge pairs with a ref edge, so the model has no start")
    ref_edges, div_edges, clock_edges = loop_figures.table_edges(table, setting.vdd, stop, step)
    count = first_count(div_edges, clock_edges)
    print(f"first_count = {count:.4g}")
    times, errors, levels = model.simulate(p, band, divide, vctrl, start_error * 1e-12, stop - first_ref, drift=drift,
                                           first_count=count)
    write_record(setting.folder / "model_lock.txt", times + first_ref, errors, levels)
    modelled = model_figures(times, errors, first_ref, stop, divide)
    missing = [name for name in REQUIRED if result[name] is None]
    if modelled["settle_ns"] is None:
        missing.append("model settle_ns")
    if missing:
        print(f"cpu_blocks_s = {sum(runner.cpu_s.values()):.1f}")
        sys.exit(f"loop bench at {setting.corner}: {', '.join(missing)} cannot be measured "
                 f"({'; '.join(result['lock_failures']) or 'the window drifts'})")

    transistor_settle, model_settle = result["settle_ns"], modelled["settle_ns"]
    print(f"settle_transistor_ns = {transistor_settle:.6g}")
    print(f"settle_model_ns = {model_settle:.6g}")
    print(f"settle_error_pct = {100 * abs(model_settle - transistor_settle) / transistor_settle:.6g}")
    for name, seconds in runner.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_blocks_s = {sum(runner.cpu_s.values()):.1f}")


def modulus_from_environment():
    text = os.environ.get("SIGNOFF_DIVIDE", str(DIVIDE))
    try:
        return int(float(text))
    except ValueError:
        raise SystemExit(f"SIGNOFF_DIVIDE = {text!r} is not a modulus") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("model", "loop"), default="loop")
    parser.add_argument("--bands", choices=("preset", "all"), default="preset",
                        help="the model mode's pump sweeps in the preset band alone or in every band")
    parser.add_argument("--stop", type=float, default=None, help="fixed transistor run length, checked once")
    parser.add_argument("--step", type=float, default=None, help="step ceiling; set by the corner if absent")
    parser.add_argument("--phase-error", type=float, default=PHASE_STEP)
    parser.add_argument("--ripple", choices=RIPPLE_MODES, default=None,
                        help="the supply bench's square wave on the whole supply, the regulator's input or the clock path")
    parser.add_argument("--divide", type=int, choices=MODULI, default=modulus_from_environment(),
                        help="the modulus N; signoff sim --at divide=N sets it too")
    options = parser.parse_args()
    setting = blocks.setting_from_environment()
    try:
        if options.mode == "model":
            model_mode(setting, every_band=options.bands == "all")
        else:
            loop_mode(setting, options)
    except (blocks.BlockError, model.ModelError, measure.MeasureError, waveform.WaveformError, SpiceError) as error:
        sys.exit(f"{options.mode} bench failed at {setting.corner}: {error}")
    finally:
        print(f"cpu_s = {cpu.process_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
