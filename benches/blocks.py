"""Block measurements that fit the loop model at one corner: tuning, pump, filter, calibration path, PFD reset and regulator."""

import math
import os
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatchring import measure, model, waveform

ROOT = Path(__file__).resolve().parent.parent

WINDOW = (0.30, 0.80)
TUNING_POINTS = (0.35, 0.425, 0.50, 0.575, 0.65)
# each point of a sweep costs about 1 s, since the ring's balanced point needs gmin stepping; the
# currents are linear enough that 50 mV spacing moves the interpolated values by under 0.02%
PUMP_SWEEP = (0.30, 0.70, 0.05)

# calibration path: vctrl swept from 0 to vreg in equal steps of about 40 mV, each point about 1.7 s
CAL_STEPS = 35

# the buffer's current limits are read where vctrl lies at least this far from vcal
CAL_FAR_V = 0.2
CAL_RAIL_V = 0.03

# tuning runs: the ring is kicked at 1 ns, and its period still creeps up for tens of ns while vbn and
# vreg settle, so it is read from the last half of the periods after 12 ns
TUNING_STOP = 32e-9
TUNING_START = 12e-9
TUNING_STEP = 20e-12

# a ring under about 200 MHz (band 0 above 0.55 V at ss_cold) gives too few periods by 32 ns, so those
# points run again to 112 ns, which holds four periods down to 40 MHz
SLOW_TUNING_STOP = 112e-9

# the held ring from its kick gives the running state and the start-up drift; it lies at the lock
# point near 600 MHz, so it takes the loop's 50 steps a cycle rather than the tuning step
LAG_STOP = 300e-9
LAG_STEP = 33e-12
DRIFT_SPACING = 5e-9

# the vbn term is fitted in the loop's own arrangement: from the running state, vctrl on the loop filter,
# whose capacitors return to vreg, and ten PFD pulses with div 300 ps ahead. A vctrl step forced against
# ground shows the ring dipping by a fifth for some 100 ns, which vctrl riding on vreg mostly cancels.
PULSE_FIRST = 20e-9
PULSE_SPACING = 20e-9
PULSE_START = 60e-9
PULSE_COUNT = 10
PULSE_LEAD = 300e-12
PULSE_EDGE = 375e-12
PULSE_STOP = 320e-9
PULSE_BASE = 20e-9
PULSE_SAMPLE = 5e-9
PULSE_GRID = np.geomspace(1e-9, 300e-9, 46)

# running state: the held run writes every node of regulator, cp_bias and replica bias, averaged over
# its last whole ring periods since vreg and vbn ripple at the ring frequency, and the ring's nodes at
# its last time point, so that a run started from them finds the ring already swinging
STATE_PERIODS = 20
BIAS_NETS = ("vreg", "nbias", "pbias", "vbn")
BIAS_BLOCKS = {"regulator": ("xregulator", "xregulator"), "cp_bias": ("xbias", "xcp_bias"),
               "replica_bias": ("xreplica", "xreplica_bias")}
RING_NETS = {"p0": "p0", "n0": "n0r", "p1": "p1", "n1": "n1r", "p2": "p2", "n2": "n2r", "p3": "p3", "n3": "n3r"}

# ngspice cuts long command lines, so wrdata takes the bias nodes a few at a time
WRITE_GROUP = 8

# vbg is moved by this much either way to move vreg through the regulator
VBG_STEP = 0.03

# planned values of the filter, checked against what the AC run gives
PLANNED_FILTER = {"r_ohm": 3e3, "c1_f": 145e-12, "c2_f": 4.8e-12}
FILTER_TOLERANCE = 0.35


class BlockError(RuntimeError):
    """A block simulation failed or gave a result the model cannot use."""


@dataclass
class Setting:
    corner: str
    vdd: float
    vbg: float
    header: str
    netlist: str
    folder: Path


def setting_from_environment():
    try:
        return Setting(
            corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
            vbg=float(os.environ.get("SIGNOFF_VBG", "1.2")), header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"], folder=Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BlockError(f"{missing} is not set; run the bench through signoff") from None


def spice_errors(lines):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in lines
            if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line
            or "singular matrix" in line.lower() or "IC on non-existent node" in line]


class Runner:
    """Runs decks one after another in the run folder and keeps their CPU time."""

    def __init__(self, setting):
        self.setting = setting
        self.cpu_s = {}

    def run(self, name, text):
        folder = self.setting.folder
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        bad = spice_errors(log.splitlines())
        if done.returncode or bad:
            raise BlockError(f"ngspice failed on {deck}: {bad[:3] or done.returncode}")
        return log


def _preamble(setting, title):
    return (f"hatchring {title} at {setting.corner}\n"
            f".include \"{setting.header}\"\n"
            f".include \"{setting.netlist}\"\n"
            f".include \"{ROOT}/spice/ring.spice\"\n")


_WRITE = "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"

# transient and DC decks only, since KLU breaks .noise
_KLU = ".options klu\n"


def _bits(band, vdd):
    return vdd * (band & 1), vdd * (band >> 1)


# tuning and vreg sensitivity

_OSCILLATOR = """
.param vc=0.5 vstep=0 offset=0.9 b0=0 b1=0 vbgp={vbg}
vsupply vdd 0 {supply}
vbandgap vbg_pin 0 {{vbgp}}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
{control_source}
vband0 band0 0 {{b0}}
vband1 band1 0 {{b1}}
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
{kick}xclock_supply vdd vdd vquiet 0 clock_supply
xbuffer vquiet p3 n3 clk vdd 0 d2s_buffer
cout clk 0 150f
cwire_clk clk 0 10f $ estimated wire load
xdivider_buffer vdd p2 n2 clk_div vdd 0 d2s_buffer
cclk_div clk_div 0 15f $ the divider's and the retimer's clock inputs with their wire
.save v(p3) v(n3) v(vreg) v(vctrl) i(vsupply)
"""

_KICK = """* the balanced operating point is metastable in a noiseless run, so a short kick starts the ring
ikick 0 p0 pulse(0 50u 1n 50p 50p 200p 1)
"""


# the idle, enabled pump draws its bias from vreg as in the pll; without it a loop started from a held
# ring's state sees vreg sag by about 3 mV at ss over its first 20 ns. The loop filter stays out, since
# with vctrl forced its capacitors would hold vreg to a source, where in the pll they ride with it.
_LOOP_LOADS = """vidle_low idle_low 0 0
vidle_high idle_high 0 {vdd}
xpump vreg idle_low idle_high idle_low idle_high idle_high band0 band1 nbias pbias vctrl 0 charge_pump"""


def _oscillator_deck(setting, title, runs, riding, source=None, stop=TUNING_STOP, step=TUNING_STEP, state=None,
                     nodes=(), loaded=False, supply=None):
    """One ngspice process; each run restarts from its own operating point and writes its own table.

    state holds .ic voltages by node name, which replace the kick, and nodes the voltages that the
    first run also writes to NAME_state_K.txt, a few to a file. loaded adds the idle pump's load on vreg,
    and supply replaces the steady vdd with a source of its own.
    """
    if source is None:
        source = "vctrl vreg vctrl {offset}" if riding else "vctrl vctrl 0 {vc}"
    if loaded:
        source += "\n" + _LOOP_LOADS.format(vdd=setting.vdd)
    kick = "" if state else _KICK
    lines = [_preamble(setting, title) + _KLU,
             _OSCILLATOR.format(supply=supply or setting.vdd, vdd=setting.vdd, vbg=setting.vbg, control_source=source,
                                kick=kick)]
    lines += [f".ic v({node})={volts:.6f}" for node, volts in (state or {}).items()]
    groups = [nodes[index:index + WRITE_GROUP] for index in range(0, len(nodes), WRITE_GROUP)]
    if groups:
        lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines += [".control", "set num_threads=1", "option method=trap", _WRITE]
    for number, (name, values) in enumerate(runs):
        for key, value in values.items():
            lines.append(f"alterparam {key} = {value:.6g}")
        lines += ["reset", f"tran {step:.3g} {stop:.3g} 0 {step:.3g}",
                  f"wrdata {name}.txt v(p3) v(n3) v(vreg) v(vctrl) i(vsupply)"]
        if number == 0:
            lines += [f"wrdata {name}_state_{index}.txt " + " ".join(f"v({node})" for node in group)
                      for index, group in enumerate(groups)]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _ring_rising(table):
    rising = measure.crossings(table.time, table["v(p3)"] - table["v(n3)"], 0.0, "rise")
    return rising[rising >= TUNING_START]


def ring_edges(folder, name):
    """Rising edges of the ring after TUNING_START."""
    return _ring_rising(waveform.read(folder / f"{name}.txt", ["v(p3)", "v(n3)"]))


def ring_run(folder, name, vdd, stop=TUNING_STOP):
    table = waveform.read(folder / f"{name}.txt", ["v(p3)", "v(n3)", "v(vreg)", "v(vctrl)", "i(vsupply)"])
    time = table.time
    if time[-1] < 0.99 * stop:
        raise BlockError(f"{name}: run stopped at {time[-1]:.4g} s")
    rising = _ring_rising(table)
    if len(rising) < 5:
        raise BlockError(f"{name}: {len(rising) - 1} ring periods after {TUNING_START * 1e9:g} ns, at least 4 are needed")
    last = rising[len(rising) // 2 - 1:] if len(rising) >= 6 else rising

    # a long run spans 100 ns of the start-up creep, so only the periods that it reads must be steady
    spans = np.diff(last if stop > TUNING_STOP else rising)
    if spans.max() > 1.02 * spans.min():
        raise BlockError(f"{name}: ring period still moving ({spans.min():.4g} to {spans.max():.4g} s)")
    inside = time >= TUNING_START
    return {
        "f_hz": (len(last) - 1) / (last[-1] - last[0]),
        "vreg_v": float(np.mean(table["v(vreg)"][inside])),
        "vctrl_v": float(np.mean(table["v(vctrl)"][inside])),
        "power_w": measure.average_power(time[inside], -table["i(vsupply)"][inside], vdd),
    }


def tuning(runner, bands=(0, 1, 2, 3), points=TUNING_POINTS):
    """Ring frequency of each band at each vctrl, vctrl forced from ground."""
    setting = runner.setting
    runs = []
    for band in bands:
        b0, b1 = _bits(band, setting.vdd)
        for index, vctrl in enumerate(points):
            runs.append((f"tuning_b{band}_{index}", {"vc": vctrl, "b0": b0, "b1": b1}))
    runner.run("tuning", _oscillator_deck(setting, "ring tuning", runs, riding=False))
    slow = [(name, values) for name, values in runs if len(ring_edges(setting.folder, name)) < 5]
    if slow:
        runner.run("tuning_slow", _oscillator_deck(setting, "slow ring tuning", slow, riding=False,
                                                   stop=SLOW_TUNING_STOP))
    stops = {name: SLOW_TUNING_STOP for name, _ in slow}
    curves, vreg = {}, []
    for band in bands:
        curve = []
        for index, vctrl in enumerate(points):
            name = f"tuning_b{band}_{index}"
            result = ring_run(setting.folder, name, setting.vdd, stops.get(name, TUNING_STOP))
            curve.append([float(vctrl), result["f_hz"]])
            vreg.append(result["vreg_v"])
        if any(later[1] >= earlier[1] for earlier, later in zip(curve, curve[1:])):
            raise BlockError(f"band {band}: frequency does not fall as vctrl rises: {curve}")
        curves[band] = curve
    return curves, float(np.mean(vreg))


def vreg_sensitivity(runner, band, vctrl, vreg):
    """Ring frequency against vreg, moved through vbg, with vctrl riding on vreg at the lock point."""
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    offset = vreg - vctrl
    steps = (-VBG_STEP, 0.0, VBG_STEP)
    runs = [(f"sensitivity_{index}", {"vbgp": setting.vbg + step, "offset": offset, "b0": b0, "b1": b1})
            for index, step in enumerate(steps)]
    runner.run("sensitivity", _oscillator_deck(setting, "ring against vreg", runs, riding=True))
    results = [ring_run(setting.folder, name, setting.vdd) for name, _ in runs]
    levels = np.array([result["vreg_v"] for result in results])
    rates = np.array([result["f_hz"] for result in results])
    if np.ptp(levels) < 0.5 * VBG_STEP:
        raise BlockError(f"vreg moved only {np.ptp(levels) * 1e3:.2f} mV for {2 * VBG_STEP * 1e3:g} mV of vbg")
    slope = float(np.polyfit(levels, rates, 1)[0])
    return slope, results[1]


def vbn_lag(runner, band, vctrl, p, state=False):
    """The model's vbn term fitted to the ring's response to PFD pulses in the loop's own arrangement.

    A held ring from its kick gives the running state, the start-up drift and the tuning read; the
    pulse run starts from that state. With state, the result also holds the running state, keyed by
    the node's path inside pll.
    """
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    averaged, instant = state_nodes(Path(setting.netlist).read_text())
    runner.run("lag", _oscillator_deck(setting, "held ring from its kick", [("lag_held", {"vc": vctrl, "b0": b0, "b1": b1})],
                                       riding=False, stop=LAG_STOP, step=LAG_STEP,
                                       nodes=[name for name, _ in averaged + instant], loaded=True))
    folder = setting.folder
    held = ring_frequencies(folder / "lag_held.txt", LAG_STOP)
    running = running_state(folder, "lag_held", averaged, instant, LAG_STOP)
    edges, leads, times, cycles = ring_pulses(runner, band, vctrl, running)
    result = model.fit_ring_lag(p, band, vctrl, edges, leads, times, cycles, PULSE_GRID)
    result["drift"] = startup_drift(held)
    result["read_hz"] = tuning_read(held)
    if state:
        result["state"] = running
    return result


_LOOP_ARRANGEMENT = """* pump and loop filter as in the pll, driven by the PFD, vctrl on the filter alone
vpump_en pump_en 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vreference ref_source 0 {ref}
rreference ref_source ref 50
vdivider div_source 0 {div}
rdivider div_source div 50
xpfd vquiet ref div up upb dn dnb 0 pfd
xpump vreg up upb dn dnb pump_en band0 band1 nbias pbias vctrl 0 charge_pump
xfilter vreg vctrl vcal cal calb 0 loop_filter
xcal_tap vreg cal nbias vcal 0 cal_tap
cwire_vcal vcal 0 10f $ estimated wire load
cwire_up up 0 10f $ estimated wire load
cwire_upb upb 0 10f $ estimated wire load
cwire_dn dn 0 10f $ estimated wire load
cwire_dnb dnb 0 10f $ estimated wire load
.ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f}"""


def pulse_edges():
    """Reference edges of the pulse run, and the lead of div at each."""
    edges = PULSE_FIRST + PULSE_SPACING * np.arange(int(round((PULSE_STOP - PULSE_FIRST) / PULSE_SPACING)))
    leads = np.where((edges >= PULSE_START) & (edges < PULSE_START + PULSE_COUNT * PULSE_SPACING), PULSE_LEAD, 0.0)
    return edges, leads


def _edge_wave(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - PULSE_EDGE / 2:.5e} 0", f"{edge + PULSE_EDGE / 2:.5e} {vdd}",
                   f"{edge + PULSE_SPACING / 2 - PULSE_EDGE / 2:.5e} {vdd}",
                   f"{edge + PULSE_SPACING / 2 + PULSE_EDGE / 2:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def ring_pulses(runner, band, vctrl, state):
    """Ring cycles gained after PFD pulses into the loop filter, with the blocks started from their running
    state, less the line through the cycles before the first pulse; returns times and cycles."""
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    edges, leads = pulse_edges()
    source = _LOOP_ARRANGEMENT.format(vdd=setting.vdd, vctrl=vctrl, ref=_edge_wave(edges, setting.vdd),
                                      div=_edge_wave(edges - leads, setting.vdd))
    runner.run("pulses", _oscillator_deck(setting, "ring after PFD pulses into the loop filter",
                                          [("pulses", {"b0": b0, "b1": b1})], riding=False, source=source,
                                          stop=PULSE_STOP, step=LAG_STEP, state=_deck_state(setting, state)))
    times, cycles = pulse_response(ring_edges(setting.folder, "pulses"))
    return edges, leads, times, cycles


def pulse_response(rising):
    """Ring cycles gained from the first pulse on, against the line through the cycles before it."""
    if len(rising) < 20 or rising[-1] < 0.95 * PULSE_STOP:
        raise BlockError(f"pulses: {len(rising)} ring edges, ending at {rising[-1] if len(rising) else 0:.4g} s")
    ahead = (rising >= PULSE_BASE) & (rising < PULSE_START - PULSE_LEAD - 1e-9)
    if np.count_nonzero(ahead) < 10:
        raise BlockError(f"pulses: {np.count_nonzero(ahead)} ring edges before the first pulse, at least 10 are needed")
    slope, offset = np.polyfit(rising[ahead], np.flatnonzero(ahead).astype(float), 1)
    times = np.arange(PULSE_START, rising[-1] - 1e-9, PULSE_SAMPLE)
    cycles = np.interp(times, rising, np.arange(len(rising), dtype=float)) - (offset + slope * times)
    return times, cycles


def subckt_nodes(text, name):
    """Nodes inside a subcircuit of a netlist, its ports and nested subcircuits' nodes left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    except StopIteration:
        raise BlockError(f"the netlist holds no subcircuit {name}") from None
    ports = set(lines[start].split()[2:])
    nodes = []
    for line in lines[start + 1:]:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith(".ends"):
            return nodes
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "rcl":
            terminals = words[1:3]
        elif kind == "m":
            terminals = words[1:5]
        else:
            raise BlockError(f"{name}: no node list known for {words[0]}")
        nodes += [node for node in terminals if node not in ports and node != "0" and node not in nodes]
    raise BlockError(f"subcircuit {name} has no .ends")


def state_nodes(netlist_text):
    """Nodes of the running state as pairs of their name in the oscillator deck and their path inside
    pll: the bias blocks' nodes, read as averages, and the ring's, read at an instant."""
    averaged = [(net, net) for net in BIAS_NETS]
    for cell, (oscillator, pll) in BIAS_BLOCKS.items():
        averaged += [(f"{oscillator}.{node}", f"{pll}.{node}") for node in subckt_nodes(netlist_text, cell)]
    instant = list(RING_NETS.items())
    for stage in range(4):
        instant += [(f"xring.xstage{stage}.{node}",) * 2 for node in subckt_nodes(netlist_text, "delay_cell")]
    return averaged, instant


def running_state(folder, name, averaged, instant, stop):
    """Bias nodes averaged over the last STATE_PERIODS whole ring periods of a run, ring nodes at its end,
    keyed by their path inside pll."""
    rising = ring_edges(folder, name)
    if len(rising) < STATE_PERIODS + 1 or rising[-1] < 0.9 * stop:
        raise BlockError(f"{name}: {len(rising)} ring edges give no {STATE_PERIODS} periods at the end")
    start, end = rising[-STATE_PERIODS - 1], rising[-1]
    means, last = {}, {}
    index = 0
    while (path := folder / f"{name}_state_{index}.txt").exists():
        table = waveform.read(path)
        time = table.time
        inside = (time > start) & (time < end)
        grid = np.concatenate([[start], time[inside], [end]])
        for column in table.vectors:
            values = np.interp(grid, time, table[column])
            means[column] = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (end - start))
            last[column] = float(table[column][-1])
        index += 1
    state = {}
    for pairs, values in ((averaged, means), (instant, last)):
        for node, path in pairs:
            if f"v({node})" not in values:
                raise BlockError(f"{name}: no record of v({node})")
            state[path] = values[f"v({node})"]
    return state


def _deck_state(setting, state):
    """The running state, keyed by path inside pll, keyed instead by node name in the oscillator deck."""
    averaged, instant = state_nodes(Path(setting.netlist).read_text())
    names = {path: node for node, path in averaged + instant}
    missing = sorted(set(names) - set(state))
    if missing:
        raise BlockError(f"the running state holds no {', '.join(missing[:5])}")
    return {names[path]: volts for path, volts in state.items()}


def held_drift(runner, band, vctrl, state, stop, read_hz):
    """Held ring started from the running state: its frequency against time less read_hz, its largest
    move over the run and its offset from read_hz."""
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    runner.run("held", _oscillator_deck(setting, "held ring from its running state",
                                        [("held", {"vc": vctrl, "b0": b0, "b1": b1})], riding=False,
                                        stop=stop, step=LAG_STEP, state=_deck_state(setting, state), loaded=True))
    times, rates = ring_frequencies(setting.folder / "held.txt", stop)
    drift = np.array(startup_drift((times, rates), read_hz, start=0.0))
    levels = drift[:, 1] + read_hz
    return {"drift": drift.tolist(), "drift_pct": float(100 * np.ptp(levels) / np.mean(levels)),
            "drift_end_hz": float(levels[-1] - levels[0]), "offset_hz": float(np.mean(levels) - read_hz)}


def tuning_read(held):
    """Frequency that a tuning run reads from a held ring's periods."""
    times, rates = held
    rising = np.concatenate([[times[0] - 0.5 / rates[0]], times + 0.5 / rates])
    inside = rising[(rising >= TUNING_START) & (rising <= TUNING_STOP)]
    last = inside[len(inside) // 2 - 1:]
    return (len(last) - 1) / (last[-1] - last[0])


def startup_drift(held, read=None, start=TUNING_START):
    """Held ring's frequency on DRIFT_SPACING averages from start, less read, by default what a tuning run
    reads."""
    times, rates = held
    if read is None:
        read = tuning_read(held)
    grid = np.arange(start, times[-1], DRIFT_SPACING)
    averaged = [float(np.mean(rates[(times >= start) & (times < start + DRIFT_SPACING)]) - read)
                for start in grid]
    return [[float(start + DRIFT_SPACING / 2), value] for start, value in zip(grid, averaged)]


def ring_frequencies(path, stop):
    """Frequency of each ring period, placed at the middle of the period."""
    table = waveform.read(path, ["v(p3)", "v(n3)"])
    time = table.time
    if time[-1] < 0.99 * stop:
        raise BlockError(f"{path.name}: run stopped at {time[-1]:.4g} s")
    rising = measure.crossings(time, table["v(p3)"] - table["v(n3)"], 0.0, "rise")
    if len(rising) < 20:
        raise BlockError(f"{path.name}: {len(rising)} ring edges, at least 20 are needed")
    return 0.5 * (rising[1:] + rising[:-1]), 1 / np.diff(rising)


# pump, calibration path and filter

_PUMP = """
.param u=0 d=0 en=1 c=0 b0=0 b1=0
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
vup up 0 {{u*{vdd}}}
vupb upb 0 {{(1-u)*{vdd}}}
vdn dn 0 {{d*{vdd}}}
vdnb dnb 0 {{(1-d)*{vdd}}}
ven pump_en 0 {{en*{vdd}}}
vcal cal 0 {{c*{vdd}}}
vcalb calb 0 {{(1-c)*{vdd}}}
vband0 band0 0 {{b0}}
vband1 band1 0 {{b1}}
xpump vreg up upb dn dnb pump_en band0 band1 nbias pbias vctrl 0 charge_pump
xfilter vreg vctrl vcal cal calb 0 loop_filter
xcal_tap vreg cal nbias vcal 0 cal_tap
cwire_vcal vcal 0 10f $ estimated wire load
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
vctrl vctrl 0 dc 0.5 ac 1
"""

_CONTROL_SOURCE = "vctrl vctrl 0 dc 0.5 ac 1\n"


def pump_and_filter(runner, bands=(0, 1, 2, 3)):
    """Pump currents with up or dn held on over the window, and the filter seen from vctrl."""
    setting = runner.setting
    start, stop, step = PUMP_SWEEP
    lines = [_preamble(setting, "pump and filter") + _KLU,
             _PUMP.format(vdd=setting.vdd, vbg=setting.vbg), ".control", "set num_threads=1", _WRITE]
    for band in bands:
        b0, b1 = _bits(band, setting.vdd)
        for direction, (u, d) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alterparam b0 = {b0}", f"alterparam b1 = {b1}", f"alterparam u = {u}", f"alterparam d = {d}",
                      "reset", f"dc vctrl {start} {stop + step / 2:.4g} {step}",
                      f"wrdata pump_b{band}_{direction}.txt i(vctrl)", "destroy all"]
    lines += ["alterparam u = 0", "alterparam d = 0", "alterparam b0 = 0", "alterparam b1 = 0", "reset"]
    lines += _ADMITTANCE.format(name="loaded_ac").splitlines()
    lines += [".endc", ".end", ""]
    runner.run("pump", "\n".join(lines))

    # the filter alone, since the ring's balanced operating point is not a fit for an AC model
    bare = [_preamble(setting, "loop filter"), _FILTER.format(vdd=setting.vdd, vbg=setting.vbg), ".control",
            "set num_threads=1", _WRITE] + _ADMITTANCE.format(name="filter_ac").splitlines() + [".endc", ".end", ""]
    runner.run("filter", "\n".join(bare))

    folder = setting.folder
    up, down = {}, {}
    for band in bands:
        for direction, store in (("up", up), ("dn", down)):
            store[band] = pump_curve(folder / f"pump_b{band}_{direction}.txt", direction)
    result = {"pump_up_a": up, "pump_down_a": down}
    result.update(filter_fit(folder / "filter_ac.txt", folder / "loaded_ac.txt"))
    return result


def calibration_path(runner, vreg):
    """DC sweep of vctrl from 0 to vreg with cal asserted and the pump off, through the tap's buffer and gate."""
    setting = runner.setting
    step = vreg / CAL_STEPS
    lines = [_preamble(setting, "calibration path") + _KLU, _PUMP.format(vdd=setting.vdd, vbg=setting.vbg),
             ".control", "set num_threads=1", _WRITE, "alterparam en = 0", "alterparam c = 1", "reset",
             f"dc vctrl 0 {vreg + step / 2:.6g} {step:.6g}", "wrdata calibration.txt i(vctrl) v(vreg)",
             ".endc", ".end", ""]
    runner.run("calibration", "\n".join(lines))
    return calibration_fit(setting.folder / "calibration.txt", vreg)


def tap_operating_points(runner):
    """The tap's reading in each band, as the operating point of vctrl with the pump off and cal asserted.

    vctrl then hangs from the tap's buffer and gate alone, so its operating point is the voltage at which
    they pass no current, the zero of the calibration sweep, from one operating point a band.
    """
    setting = runner.setting
    circuit = _PUMP.format(vdd=setting.vdd, vbg=setting.vbg)
    if _CONTROL_SOURCE not in circuit:
        raise BlockError("the pump deck holds no vctrl source to leave out")
    lines = [_preamble(setting, "calibration tap by operating point") + _KLU,
             circuit.replace(_CONTROL_SOURCE, "* vctrl is driven by the tap alone\n"),
             ".control", "set num_threads=1", "alterparam en = 0", "alterparam c = 1"]
    for band in range(4):
        b0, b1 = _bits(band, setting.vdd)
        lines += [f"alterparam b0 = {b0}", f"alterparam b1 = {b1}", "reset", "op",
                  f"let tap{band} = v(vctrl)", f"echo tap_band{band}_v = $&tap{band}", "destroy all"]
    lines += [".endc", ".end", ""]
    log = runner.run("tap_op", "\n".join(lines))
    return [_echoed(log, f"tap_band{band}_v") for band in range(4)]


def _echoed(log, name):
    """The one value that a deck echoed as 'name = value'."""
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.startswith(f"{name} =")]
    if len(values) != 1:
        raise BlockError(f"the log holds {len(values)} lines '{name} = ...', not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} = {value} is not finite")
    return value


def tap_frequencies(runner, taps):
    """Each band's ring at its own tap reading, read as the tuning runs read it."""
    setting = runner.setting
    runs = []
    for band, vctrl in enumerate(taps):
        b0, b1 = _bits(band, setting.vdd)
        runs.append((f"tap_b{band}", {"vc": vctrl, "b0": b0, "b1": b1}))
    runner.run("tap_ring", _oscillator_deck(setting, "ring at each band's tap reading", runs, riding=False))
    return [ring_run(setting.folder, name, setting.vdd)["f_hz"] for name, _ in runs]


def _zero_current(path, volts, current):
    """The swept vctrl at which the tap's buffer and gate pass no current, on a rising, single-zero sweep."""
    crossing = measure.crossings(volts, current, 0.0, "rise")
    if len(crossing) != 1 or np.any(np.diff(current) < 0):
        raise BlockError(f"{path}: calibration current is not monotonic with one zero ({len(crossing)} zeros)")
    return float(crossing[0])


_ADMITTANCE = """ac dec 10 1k 1g
let admittance_re = real(-i(vctrl))
let admittance_im = imag(-i(vctrl))
wrdata {name}.txt admittance_re admittance_im
destroy all"""

_FILTER = """
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
xpump vreg up upb dn dnb vdd 0 0 nbias pbias vctrl 0 charge_pump
xfilter vreg vctrl vcal cal calb 0 loop_filter
xcal_tap vreg cal nbias vcal 0 cal_tap
cwire_vcal vcal 0 10f $ estimated wire load
vctrl vctrl 0 dc 0.5 ac 1
* replica bias and ring on a held control line of their own draw their tail currents from vreg, as the
* running ring does, without adding their gates to vctrl; unloaded, the regulator leaves regulation at
* ff and 85 C and its output impedance enters the zero branch
vhold hold 0 0.5
xreplica vreg hold 0 0 nbias vbn 0 replica_bias
xring vreg hold vbn 0 0 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
"""


def _admittance(path):
    table = waveform.read(path, ["admittance_re", "admittance_im"])
    f = table.scale
    if len(f) < 50 or f[0] > 1.01e3 or f[-1] < 0.99e9:
        raise BlockError(f"{path}: AC sweep holds {len(f)} points from {f[0]:g} to {f[-1]:g} Hz")
    return f, table["admittance_re"] + 1j * table["admittance_im"]


def pump_curve(path, direction):
    """Magnitude of the pump current over the sweep, refused if it moves vctrl the wrong way."""
    table = waveform.read(path, ["i(vctrl)"])
    volts, current = table.scale, table["i(vctrl)"]
    _check_sweep(volts, str(path))

    # the bench source sees up pulling current out of vctrl and dn pushing it in
    sign = -1.0 if direction == "up" else 1.0
    magnitude = sign * current
    if np.any(magnitude <= 0):
        raise BlockError(f"{path}: {direction} moves vctrl the wrong way or not at all")
    return [[round(float(v), 6), float(i)] for v, i in zip(volts, magnitude)]


def _check_sweep(volts, name):
    start, stop, step = PUMP_SWEEP
    count = int(round((stop - start) / step)) + 1
    if len(volts) != count or abs(volts[0] - start) > 1e-6 or abs(volts[-1] - stop) > 1e-6:
        raise BlockError(f"{name}: sweep holds {len(volts)} points from {volts[0]:g} to {volts[-1]:g} V")


def filter_fit(path, loaded_path):
    """R, C1 and C2 from the admittance into vctrl, Y = jwC2 + jwC1 / (1 + jwRC1), and the gate load."""
    f, admittance = _admittance(path)
    loaded_f, loaded = _admittance(loaded_path)
    if len(loaded_f) != len(f) or np.any(np.abs(loaded_f / f - 1) > 1e-9):
        raise BlockError(f"{path} and {loaded_path} hold different frequencies")
    omega = 2 * np.pi * f
    total = float(admittance.imag[0] / omega[0])
    high = (f >= 50e6) & (f <= 200e6)
    c2 = float(np.median(admittance.imag[high] / omega[high]))
    for _ in range(20):
        branch = 1 / (admittance - 1j * omega * c2)
        middle = (f >= 1e6) & (f <= 20e6)
        r = float(np.median(branch.real[middle]))
        c1 = total - c2
        fitted = 1j * omega * c1 / (1 + 1j * omega * r * c1)
        c2 = float(np.median((admittance - fitted).imag[high] / omega[high]))
    fitted = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    band = f <= 200e6
    worst = float(np.max(np.abs(fitted[band] - admittance[band]) / np.abs(admittance[band])))
    if worst > 0.05:
        raise BlockError(f"{path}: R, C1, C2 fit misses the admittance by {worst * 100:.1f}%")

    # gate load of the ring and replica on vctrl, read well above the loop
    top = (f >= 200e6) & (f <= 1e9)
    gates = float(np.median((loaded - admittance).imag[top] / omega[top]))
    if not 0 < gates < 2e-12:
        raise BlockError(f"gate load on vctrl of {gates:.3g} F is out of range")
    values = {"r_ohm": r, "c1_f": c1, "c2_f": c2 + gates}
    for key, value in values.items():
        planned = PLANNED_FILTER[key]
        if not abs(value / planned - 1) <= FILTER_TOLERANCE:
            raise BlockError(f"filter {key} = {value:.4g} lies over {FILTER_TOLERANCE:.0%} from {planned:.4g}")
    values["filter_fit_error"] = worst
    values["gate_load_f"] = gates
    return values


def calibration_fit(path, vreg):
    """vcal, the resistance of buffer and gate there, and the buffer's sink and source limits."""
    table = waveform.read(path, ["i(vctrl)", "v(vreg)"])
    volts, current = table.scale, -table["i(vctrl)"]
    if len(volts) != CAL_STEPS + 1 or abs(volts[0]) > 1e-6 or abs(volts[-1] - vreg) > 1e-4:
        raise BlockError(f"{path}: sweep holds {len(volts)} points from {volts[0]:g} to {volts[-1]:g} V, "
                         f"not {CAL_STEPS + 1} from 0 to {vreg:.4g} V")

    # current leaves the bench source into the tap while vctrl lies above vcal
    vcal = _zero_current(path, volts, current)

    # the ring's DC current moves vreg along the sweep, by up to 0.1 V at ff and 85 C, so vreg is held at vcal only
    rail = float(np.interp(vcal, volts, table["v(vreg)"]))
    if abs(rail - vreg) > CAL_RAIL_V:
        raise BlockError(f"{path}: vreg is {rail:.4f} V at vcal against {vreg:.4f} V in the tuning runs")
    slope = np.gradient(current, volts)
    conductance = float(np.interp(vcal, volts, slope))
    if not conductance > 0:
        raise BlockError(f"{path}: calibration path has no positive conductance at vcal")

    above, below = volts >= vcal + CAL_FAR_V, volts <= vcal - CAL_FAR_V
    if not (np.any(above) and np.any(below)):
        raise BlockError(f"{path}: vcal at {vcal:.3f} V leaves no point {CAL_FAR_V:g} V from it on both sides")
    sink, source = float(np.max(current[above])), float(-np.min(current[below]))

    # where the buffer gives more than the gate passes, the largest swept current is the limit, which the
    # clipped line then reaches only at the end of the sweep
    for name, limit in (("sink", sink), ("source", source)):
        if not limit > 0:
            raise BlockError(f"{path}: the buffer's {name} current is {limit * 1e6:.3g} uA")
    return {"vcal_v": vcal, "cal_resistance_ohm": 1 / conductance, "cal_sink_a": sink, "cal_source_a": source,
            "cal_sweep": [[round(float(v), 6), float(i)] for v, i in zip(volts, current)]}


def swept_settling_time(sweep, p, tolerance_v, step=0.5e-9, limit=200e-6):
    """Settling from vreg to within tolerance_v of vcal with the swept gate current in place of the limited line.

    The sweep gives the current out of vctrl against vctrl; the filter is stepped with forward Euler.
    """
    volts, current = np.array(sweep, dtype=float).T
    vctrl = vzero = p.vreg_v
    settled_at, now = None, 0.0
    while now < limit:
        into_zero = (vctrl - vzero) / p.r_ohm
        vctrl -= step * (float(np.interp(vctrl, volts, current)) + into_zero) / p.c2_f
        vzero += step * into_zero / p.c1_f
        now += step
        if abs(vctrl - p.vcal_v) > tolerance_v:
            settled_at = None
        elif settled_at is None:
            settled_at = now
        if settled_at is not None and now > 2 * settled_at:
            return settled_at
    raise BlockError(f"vctrl on the swept calibration current does not settle within {limit * 1e6:g} us")


# pfd reset

_PFD = """
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
vband0 band0 0 0
vband1 band1 0 {vdd}
vctrl vctrl 0 0.5
* together at 3 ns, ref 1 ns ahead at 13 ns, div 1 ns ahead at 24 ns, 300 ps 10-90% edges through 50 ohm
vreference ref_source 0 pwl(0 0 3n 0 3.375n {vdd} 6n {vdd} 6.375n 0 13n 0 13.375n {vdd} 17n {vdd} 17.375n 0 25n 0 25.375n {vdd} 29n {vdd} 29.375n 0)
rreference ref_source ref 50
vdivider div_source 0 pwl(0 0 3n 0 3.375n {vdd} 6n {vdd} 6.375n 0 14n 0 14.375n {vdd} 18n {vdd} 18.375n 0 24n 0 24.375n {vdd} 28n {vdd} 28.375n 0)
rdivider div_source div 50
xclock_supply vdd vdd vquiet 0 clock_supply
xpfd vquiet ref div up upb dn dnb 0 pfd
xpump vreg up upb dn dnb vdd band0 band1 nbias pbias vctrl 0 charge_pump
cwire_up up 0 10f $ estimated wire load
cwire_upb upb 0 10f $ estimated wire load
cwire_dn dn 0 10f $ estimated wire load
cwire_dnb dnb 0 10f $ estimated wire load
.save v(up) v(dn) v(ref) v(div)
.control
set num_threads=1
option method=trap
{write}
tran 5p 34n 0 5p
wrdata pfd.txt v(up) v(dn) v(ref) v(div)
.endc
.end
"""


def pulse_width(time, value, level, start, stop):
    rising = measure.crossings(time, value, level, "rise")
    falling = measure.crossings(time, value, level, "fall")
    rising = rising[(rising >= start) & (rising < stop)]
    falling = falling[(falling >= start) & (falling < stop)]
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise BlockError(f"PFD output between {start * 1e9:g} and {stop * 1e9:g} ns is not one pulse")
    return float(falling[0] - rising[0])


def reset_width(runner):
    """Width of the pulse on up and dn when both inputs arrive together, checked against 1 ns leads."""
    setting = runner.setting
    runner.run("pfd", _preamble(setting, "PFD reset") + _KLU
               + _PFD.format(vdd=setting.vdd, vbg=setting.vbg, write=_WRITE))
    table = waveform.read(setting.folder / "pfd.txt", ["v(up)", "v(dn)"])
    time, level = table.time, setting.vdd / 2
    widths = {}
    for name, (start, stop) in (("together", (2e-9, 12e-9)), ("ref_first", (12e-9, 23e-9)),
                                ("div_first", (23e-9, 34e-9))):
        widths[name] = (pulse_width(time, table["v(up)"], level, start, stop),
                        pulse_width(time, table["v(dn)"], level, start, stop))
    reset = 0.5 * sum(widths["together"])
    lead_up = widths["ref_first"][0] - widths["ref_first"][1]
    lead_dn = widths["div_first"][1] - widths["div_first"][0]
    for name, lead in (("ref", lead_up), ("div", lead_dn)):
        if abs(lead - 1e-9) > 0.15e-9:
            raise BlockError(f"a 1 ns lead of {name} gives {lead * 1e9:.3f} ns more on its pump line")
    return {"reset_s": reset, "reset_up_s": widths["together"][0], "reset_dn_s": widths["together"][1]}


# regulator supply transfer

_RIPPLE = """
vsupply vdd 0 dc {vdd} ac 1
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
vband0 band0 0 {b0}
vband1 band1 0 {b1}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
xpump vreg up upb dn dnb vdd band0 band1 nbias pbias vctrl 0 charge_pump
xfilter vreg vctrl vcal cal calb 0 loop_filter
xcal_tap vreg cal nbias vcal 0 cal_tap
cwire_vcal vcal 0 10f $ estimated wire load
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
* vctrl is set for the operating point only, and floats on the filter at every AC frequency
vhold hold 0 {vctrl}
lhold hold vctrl 1e6
"""

# supply to a node, 1 kHz to 100 MHz
_TRANSFER = """.control
set num_threads=1
{write}
ac dec 10 1k 100meg
let magnitude = mag(v({node}))
let phase = 180/pi*cph(v({node}))
wrdata {name}.txt magnitude phase
.endc
.end
"""


def supply_transfer(runner, name, title, circuit, node):
    """[f_hz, magnitude, phase_deg] rows from vdd's AC source to node in the circuit."""
    setting = runner.setting
    runner.run(name, _preamble(setting, title) + circuit + _TRANSFER.format(write=_WRITE, node=node, name=name))
    table = waveform.read(setting.folder / f"{name}.txt", ["magnitude", "phase"])
    f = table.scale
    if len(f) < 40 or f[0] > 1.01e3 or f[-1] < 0.99e8:
        raise BlockError(f"{name}.txt holds {len(f)} points from {f[0]:g} to {f[-1]:g} Hz")
    magnitude = table["magnitude"]
    if np.any(magnitude <= 0) or np.any(magnitude > 2):
        raise BlockError(f"{title} out of range")
    return [[float(x), float(m), float(ph)] for x, m, ph in zip(f, magnitude, table["phase"])]


def ripple_transfer(runner, band, vctrl):
    """vdd to vreg, with the loop's own load on vreg and vctrl riding on the filter."""
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    circuit = _RIPPLE.format(vdd=setting.vdd, vbg=setting.vbg, b0=b0, b1=b1, vctrl=f"{vctrl:.4f}")
    return supply_transfer(runner, "ripple", "regulator supply transfer", circuit, "vreg")


# the regulator's transfer at the square wave's tones with the ring running: the AC transfer is taken at
# the balanced operating point, where the ring draws its current without switching, and at ss it reads
# the 5 MHz ripple on vreg about a third low. The run starts from the running state with vctrl riding on
# vreg as on the filter, and vreg is averaged over each ring period and fitted with the square's odd
# harmonics and a straight line, since the canceller's slow nodes still drift after the first edge.
RIPPLE_SQUARE = "pulse({vdd} {low} 60n 1n 1n 99n 200n)"
RIPPLE_RUN_STOP = 480e-9
RIPPLE_FIT = (80e-9, 460e-9)


def running_ripple_transfer(runner, band, vctrl, vreg, state):
    """[f_hz, magnitude, phase_deg] rows from vdd to vreg at the square wave's tones, the ring running."""
    setting = runner.setting
    b0, b1 = _bits(band, setting.vdd)
    square = RIPPLE_SQUARE.format(vdd=setting.vdd, low=f"{setting.vdd - 0.05:.4f}")
    runner.run("ripple_running", _oscillator_deck(
        setting, "regulator under the square wave with the ring running",
        [("ripple_running", {"offset": vreg - vctrl, "b0": b0, "b1": b1})], riding=True, stop=RIPPLE_RUN_STOP,
        step=LAG_STEP, state=_deck_state(setting, state), loaded=True, supply=square))
    table = waveform.read(setting.folder / "ripple_running.txt", ["v(p3)", "v(n3)", "v(vreg)"])
    time = measure.require_record(table.time, RIPPLE_RUN_STOP, LAG_STEP)
    rising = measure.crossings(time, table["v(p3)"] - table["v(n3)"], 0.0, "rise")
    rising = rising[(rising >= RIPPLE_FIT[0]) & (rising <= RIPPLE_FIT[1])]
    if len(rising) < 100:
        raise BlockError(f"ripple_running: {len(rising)} ring edges in the fit window")
    middles = 0.5 * (rising[1:] + rising[:-1])
    levels = np.array([measure.time_average(time[(time >= start) & (time <= stop)],
                                            table["v(vreg)"][(time >= start) & (time <= stop)])
                       for start, stop in zip(rising[:-1], rising[1:])])
    return tone_transfer(middles, levels, model.square_ripple()), float(np.ptp(levels))


def tone_transfer(times, values, tones):
    """Transfer rows [f_hz, magnitude, phase_deg] from (f_hz, amplitude, phase_deg) input tones to values at
    times, fitted with the tones' sines and cosines, a constant and a straight line."""
    times = np.asarray(times, dtype=float)
    columns = [np.ones_like(times), times - times[0]]
    for f, _, _ in tones:
        columns += [np.sin(2 * math.pi * f * times), np.cos(2 * math.pi * f * times)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(values, dtype=float), rcond=None)
    rows = []
    for index, (f, amplitude, phase) in enumerate(tones):
        sine, cosine = fit[2 + 2 * index: 4 + 2 * index]
        rows.append([f, math.hypot(sine, cosine) / amplitude, math.degrees(math.atan2(cosine, sine)) - phase])
    return rows


def isfinite_tree(value):
    if isinstance(value, dict):
        return all(isfinite_tree(item) for item in value.values())
    if isinstance(value, (list, tuple)):
        return all(isfinite_tree(item) for item in value)
    if isinstance(value, float):
        return math.isfinite(value)
    return True


# delays of the clock path against its own supply

_CLOCK_PATH = """
.param vclk={vdd} vq={vdd}
vsupply vdd 0 {vdd}
vclock_supply vclock 0 {{vclk}}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg vdd vreg pgood 0 regulator
xbias vreg vdd nbias pbias 0 cp_bias
vctrl vreg vctrl {offset}
vband0 band0 0 {b0}
vband1 band1 0 {b1}
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
ikick 0 p0 pulse(0 50u 1n 50p 50p 200p 1)
{quiet}
xbuffer vquiet p3 n3 clk vclock 0 d2s_buffer
cout clk 0 150f
cwire_clk clk 0 10f $ estimated wire load
xdivider_buffer vclock p2 n2 clk_div vclock 0 d2s_buffer
cwire_clk_div clk_div 0 10f $ estimated wire load
xdivider vclock clk_div 0 0 vclock vclock vclock div_count 0 tspc_divider
cwire_div_count div_count 0 5f $ estimated wire load
xretimer vquiet clk_div div_count div 0 retimer
cwire_div div 0 10f $ estimated wire load
.options rshunt=1e9
"""

_BRANCH = """vbranch vclock branch 0
xclock_supply branch vclock vquiet 0 clock_supply"""
_QUIET_SOURCE = "vquiet_supply vquiet 0 {vq}"

# the ring runs on the regulator at its lock point while only the clock path's supplies move, and the
# divider's first edges after the ring starts are left out. The branch's own run gives its level and
# current, and a source at that level then moves the branch and the pin one at a time.
CLOCK_PATH_STOP = 72e-9
CLOCK_PATH_START = 30e-9
CLOCK_PATH_STEP = 0.05
CLOCK_PATH_RUNS = {"nominal": (0.0, 0.0), "quiet": (0.0, -CLOCK_PATH_STEP), "pin": (-CLOCK_PATH_STEP, 0.0)}

# the quiet branch from its supply pin, loaded by the clock path's mean current
_CLOCK_SUPPLY_TRANSFER = """
vsupply vdd 0 dc {vdd} ac 1
xclock_supply vdd vdd vquiet 0 clock_supply
iload vquiet 0 {load:.6g}
"""


def _clock_path_deck(setting, band, vctrl, vreg, quiet, runs):
    b0, b1 = _bits(band, setting.vdd)
    vectors = "v(p3) v(n3) v(clk) v(div) v(vquiet)" + (" i(vbranch)" if quiet == _BRANCH else "")
    lines = [_preamble(setting, "clock path delays against its supplies") + _KLU,
             _CLOCK_PATH.format(vdd=setting.vdd, vbg=setting.vbg, offset=f"{vreg - vctrl:.6f}", b0=b0, b1=b1,
                                quiet=quiet),
             f".save {vectors}", ".control", "set num_threads=1", "option method=trap", _WRITE]
    for name, (pin, level) in runs.items():
        lines += [f"alterparam vclk = {pin:.6g}", f"alterparam vq = {level:.6g}", "reset",
                  f"tran {LAG_STEP:.3g} {CLOCK_PATH_STOP:.3g} 0 {LAG_STEP:.3g}",
                  f"wrdata clock_path_{name}.txt {vectors}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def _clock_path_record(folder, name, threshold=None):
    table = waveform.read(folder / f"clock_path_{name}.txt", ["v(p3)", "v(n3)", "v(clk)", "v(div)", "v(vquiet)"])
    time = measure.require_record(table.time, CLOCK_PATH_STOP, LAG_STEP)
    inside = time >= CLOCK_PATH_START
    level = measure.time_average(time[inside], table["v(vquiet)"][inside])
    half = (threshold or level) / 2
    ring = measure.crossings(time, table["v(p3)"] - table["v(n3)"], 0.0, "rise")
    clock = measure.crossings(time, table["v(clk)"], half, "rise")
    div = measure.crossings(time, table["v(div)"], half, "rise")
    current = measure.time_average(time[inside], table["i(vbranch)"][inside]) if "i(vbranch)" in table else None
    return path_delays(ring, clock, div, CLOCK_PATH_START), level, current


def clock_path_delays(runner, band, vctrl, vreg):
    """Delays from the ring to clk_out and to the retimed div with the quiet branch, their change in
    seconds per volt of the branch and of the clock path's pin, and the branch's level, current and
    transfer from the pin."""
    setting = runner.setting
    runner.run("clock_path_branch", _clock_path_deck(setting, band, vctrl, vreg, _BRANCH,
                                                     {"branch": (setting.vdd, setting.vdd)}))
    (buffer_s, divider_s, period), level, load = _clock_path_record(setting.folder, "branch")
    if not load > 0:
        raise BlockError(f"the quiet branch gives {load * 1e3:.4g} mA")
    runs = {name: (setting.vdd + pin, level + quiet) for name, (pin, quiet) in CLOCK_PATH_RUNS.items()}
    runner.run("clock_path", _clock_path_deck(setting, band, vctrl, vreg, _QUIET_SOURCE, runs))
    delays = {name: _clock_path_record(setting.folder, name, level)[0] for name in runs}

    def moved(name, index):
        change = delays["nominal"][index] - delays[name][index]
        return ((change + period / 2) % period - period / 2) / CLOCK_PATH_STEP

    transfer = supply_transfer(runner, "clock_supply", "quiet branch transfer",
                               _CLOCK_SUPPLY_TRANSFER.format(vdd=setting.vdd, load=load), "vquiet")
    return {"buffer_s": buffer_s, "divider_s": divider_s, "vquiet_v": level, "branch_a": load,
            "buffer_s_per_v": moved("quiet", 0), "buffer_pin_s_per_v": moved("pin", 0),
            "retimer_s_per_v": moved("quiet", 1), "divider_s_per_v": moved("pin", 1), "transfer": transfer}


def path_delays(ring, clock, div, start):
    """Mean delay from each ring crossing after start to the next clk edge, and from the ring crossing
    before each div edge to that edge, with the ring's period."""
    ring, clock, div = (np.asarray(edges, dtype=float) for edges in (ring, clock, div))
    ring = ring[ring >= start]
    div = div[div >= start]
    if len(ring) < 10 or len(div) < 1:
        raise BlockError(f"clock path: {len(ring)} ring and {len(div)} div edges after {start * 1e9:g} ns")
    period = float(np.median(np.diff(ring)))
    after = np.searchsorted(clock, ring)
    ring_kept, after = ring[after < len(clock)], after[after < len(clock)]
    buffer = clock[after] - ring_kept
    if np.any(buffer > 0.75 * period):
        raise BlockError(f"clock path: a clk edge lags its ring crossing by {buffer.max() * 1e12:.0f} ps")
    before = np.searchsorted(ring, div) - 1
    if before[0] < 0:
        raise BlockError("clock path: a div edge comes before any ring crossing")
    return float(np.mean(buffer)), float(np.mean(div - ring[before])), period
