"""Phase noise by source and the integrated random jitter estimate of the loop.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure here is an estimate built from simulated sensitivities and .noise at fixed bias points.
"""

import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hatchring import measure, waveform

ROOT = Path(__file__).resolve().parent.parent

LOW_HZ = 10e3
HIGH_HZ = 25e6

# reference crystal oscillator, assumed
REFERENCE_DBC_AT_10K = -145.0
REFERENCE_FLOOR_DBC = -155.0
REFERENCE_FLOOR_HZ = 100e3

# bandgap pin noise, an assumption: no bandgap is simulated here
BANDGAP_WHITE_V = 100e-9
BANDGAP_CORNER_HZ = 10e3

# ring measurement
STEPS_PER_CYCLE = 200
KICKS = 20
PERIODS_PER_KICK = 5
SETTLE_PERIODS = 2
START_S = 12e-9
PROBE_PERIOD_S = 1.667e-9
PROBE_STOP_S = 30e-9
KICK_CHARGE_C = 0.2e-15
KICK_WIDTH_S = 6e-12
KICK_EDGE_S = 2e-12
VBN_STEP_V = 5e-3
BIAS_POINTS = 8
CHANNELS = ("p", "n", "sum")
START_EDGES = 20
HARMONICS = 6

RING_STAGES = 4

# stages that add noise to a div edge: the flip-flop's clocked output, the nand and the output inverter
DIVIDER_STAGES = 3

TRANSFER_OF = {
    "ring": "vco",
    "replica": "vco",
    "pump": "pump",
    "resistor": "resistor",
    "regulator": "vreg",
    "bandgap": "vreg",
    "reference": "reference",
    "divider_pfd": "divider",
    "buffer": "vco",
}

RESULT_FILE = "noise_budget.json"


class NoiseError(RuntimeError):
    """A simulation failed, its output cannot be read, or an input cannot be used."""


# spectra and integration

def _spectrum(frequencies, density, name):
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape:
        raise NoiseError(f"{name}: {frequencies.shape} frequencies against {density.shape} densities")
    if len(frequencies) < 2:
        raise NoiseError(f"{name}: at least two frequencies are needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a value is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and increase strictly")
    if np.any(density < 0):
        raise NoiseError(f"{name}: a density is negative")
    return frequencies, density


def loglog(frequencies, density, at):
    """Density at the frequencies `at`, interpolated as a power law between points and extended by the end slopes."""
    frequencies, density = _spectrum(frequencies, density, "spectrum")
    floor = np.maximum(density, 1e-300)
    x = np.log(frequencies)
    y = np.log(floor)
    at = np.log(np.asarray(at, dtype=float))
    slope_low = (y[1] - y[0]) / (x[1] - x[0])
    slope_high = (y[-1] - y[-2]) / (x[-1] - x[-2])
    out = np.interp(at, x, y)
    out = np.where(at < x[0], y[0] + slope_low * (at - x[0]), out)
    out = np.where(at > x[-1], y[-1] + slope_high * (at - x[-1]), out)
    return np.exp(out)


def integrate(frequencies, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a one-sided density from low to high, exact for a power law between points."""
    frequencies, density = _spectrum(frequencies, density, "density")
    check_band(frequencies, low, high)
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = loglog(frequencies, density, grid)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def check_band(frequencies, low=LOW_HZ, high=HIGH_HZ):
    """The frequencies as an array, if they span the integration band (to a part in 1e9)."""
    frequencies, _ = _spectrum(frequencies, np.ones_like(np.asarray(frequencies, dtype=float)), "frequencies")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(
            f"the spectrum spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
            f"not the {low:.3g} to {high:.3g} Hz that is integrated")
    return frequencies


def jitter_s(frequencies, phase_density, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter in seconds from a one-sided phase density (rad^2/Hz) at the carrier."""
    return math.sqrt(integrate(frequencies, phase_density, low, high)) / (2 * math.pi * carrier_hz)


def dbc_per_hz(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float) / 2, 1e-300))


def phase_density(dbc):
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


def reference_density(frequencies):
    """Phase density (rad^2/Hz) of the reference: -145 dBc/Hz at 10 kHz falling to a -155 dBc/Hz floor at 100 kHz."""
    frequencies = np.asarray(frequencies, dtype=float)
    slope = (REFERENCE_FLOOR_DBC - REFERENCE_DBC_AT_10K) / math.log10(REFERENCE_FLOOR_HZ / 10e3)
    dbc = REFERENCE_DBC_AT_10K + slope * np.log10(frequencies / 10e3)
    return phase_density(np.maximum(dbc, REFERENCE_FLOOR_DBC))


def bandgap_density(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    return BANDGAP_WHITE_V ** 2 * (1 + BANDGAP_CORNER_HZ / frequencies)


def figure_of_merit_db(jitter_rms_s, power_w):
    if jitter_rms_s <= 0 or power_w <= 0:
        raise NoiseError("the figure of merit needs a positive jitter and power")
    return 10 * math.log10(jitter_rms_s ** 2 * (power_w / 1e-3))


# impulse sensitivity

def phase_steps(unkicked_edges, kicked_edges, kick_times, period, settle_periods=SETTLE_PERIODS):
    """Phase step (rad) that each kick leaves, read from the edges between it and the next kick.

    An edge that comes early counts as a phase advance, so a positive step is an advance.
    """
    unkicked = np.asarray(unkicked_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("at least two kicks at increasing times are needed")
    if period <= 0:
        raise NoiseError("the period must be positive")

    # match every unkicked edge to the nearest kicked one
    if len(kicked) < 2 or len(unkicked) < 2:
        raise NoiseError("too few edges to compare")
    index = np.clip(np.searchsorted(kicked, unkicked), 1, len(kicked) - 1)
    nearer = np.where(np.abs(kicked[index - 1] - unkicked) < np.abs(kicked[index] - unkicked), index - 1, index)
    delay = kicked[nearer] - unkicked
    if np.any(np.abs(delay) > period / 4):
        raise NoiseError("kicked and unkicked edges are more than a quarter period apart")

    # windows: before the first kick, then after each kick until the next
    ends = np.append(kicks[1:], kicks[-1] + (kicks[1] - kicks[0]))
    starts = kicks + settle_periods * period
    baseline = unkicked < kicks[0]
    if np.count_nonzero(baseline) < 2:
        raise NoiseError("fewer than two edges before the first kick")
    shifts = [-2 * math.pi * np.mean(delay[baseline]) / period]
    for start, end in zip(starts, ends):
        window = (unkicked > start) & (unkicked < end)
        if np.count_nonzero(window) < 2:
            raise NoiseError(f"fewer than two edges between {start:.4e} and {end:.4e} s")
        shifts.append(-2 * math.pi * np.mean(delay[window]) / period)
    return np.diff(shifts)


def fit_isf(phases, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients (dc, then cosine and sine of each harmonic) of a sensitivity sampled at phases in cycles."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.ndim != 1:
        raise NoiseError("phases and sensitivities must be matching vectors")
    if len(phases) < 2 * harmonics + 2:
        raise NoiseError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise NoiseError("a phase or sensitivity is not finite")
    return np.linalg.lstsq(_fourier_basis(phases, harmonics), sensitivity, rcond=None)[0]


def _fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    return np.stack(columns, axis=1)


def evaluate_isf(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_basis(phases, harmonics) @ coefficients


def isf_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))


def isf_dc(coefficients):
    return float(coefficients[0])


def oscillator_density(frequencies, gamma_p, gamma_n, white, flicker, cells=RING_STAGES):
    """Free-running phase density (rad^2/Hz) of a differential ring from its device noise.

    After Hajimiri and Lee, A general theory of phase noise in electrical oscillators, IEEE JSSC 33(2), 1998.

    gamma_p and gamma_n are the phase steps per charge (rad/C) on a cell's two outputs at each bias point
    across the cycle. white holds the white noise current densities (A^2/Hz) into outp, into outn and
    into both together at each point, and flicker(frequency) gives the same three for the flicker part.
    White noise adds in power across the cycle. Flicker noise is slow, so it adds in amplitude across
    the cycle, and the part of outn's that moves with outp's adds to it.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gamma_p = np.asarray(gamma_p, dtype=float)
    gamma_n = np.asarray(gamma_n, dtype=float)
    white_p, white_n, white_sum = (np.asarray(values, dtype=float) for values in white)
    cross = (white_sum - white_p - white_n) / 2
    thermal = np.mean(gamma_p ** 2 * white_p + gamma_n ** 2 * white_n + 2 * gamma_p * gamma_n * cross)
    density = []
    for frequency in frequencies:
        flicker_p, flicker_n, flicker_sum = (np.maximum(np.asarray(values, dtype=float), 0)
                                             for values in flicker(frequency))
        amplitude_p = np.sqrt(flicker_p)
        amplitude_n = np.sqrt(flicker_n)
        product = amplitude_p * amplitude_n
        safe = np.where(product > 0, product, 1.0)
        correlation = np.where(product > 0, np.clip((flicker_sum - flicker_p - flicker_n) / (2 * safe), -1, 1), 0.0)
        together = np.mean(gamma_p * amplitude_p + correlation * gamma_n * amplitude_n)
        apart = np.mean(gamma_n * amplitude_n * np.sqrt(1 - correlation ** 2))
        density.append(thermal + together ** 2 + apart ** 2)
    return cells * np.array(density) / (2 * math.pi * frequencies) ** 2


def fm_density(frequencies, gain_hz_per_v, voltage_density):
    """Phase density (rad^2/Hz) that a voltage noise leaves on an oscillator of the given gain."""
    frequencies = np.asarray(frequencies, dtype=float)
    return gain_hz_per_v ** 2 * np.asarray(voltage_density, dtype=float) / frequencies ** 2


def edge_density(frequencies, voltage_frequencies, voltage_density, slew_v_per_s, edge_rate_hz):
    """Timing density (s^2/Hz) of edges that sample a stage's output noise at its switching point.

    The slow part passes as it is, and the wideband part folds into the band below half the edge rate.
    """
    voltage_frequencies, voltage_density = _spectrum(voltage_frequencies, voltage_density, "edge noise")
    if slew_v_per_s <= 0 or edge_rate_hz <= 0:
        raise NoiseError("slew and edge rate must be positive")
    total = integrate(voltage_frequencies, voltage_density, voltage_frequencies[0], voltage_frequencies[-1])
    slow = loglog(voltage_frequencies, voltage_density, frequencies)
    return (slow + 2 * total / edge_rate_hz) / slew_v_per_s ** 2


def output_density(source_density, transfer):
    transfer = np.asarray(transfer)
    if transfer.shape != np.shape(source_density):
        raise NoiseError(f"a transfer of shape {transfer.shape} for a density of shape {np.shape(source_density)}")
    if not np.all(np.isfinite(transfer)):
        raise NoiseError("a transfer holds a value that is not finite")
    return np.abs(transfer) ** 2 * np.asarray(source_density, dtype=float)


def budget(frequencies, source_densities, transfers, carrier_hz, power_w=None):
    """Output phase density, phase noise and jitter of every source and their sum in power."""
    frequencies = np.asarray(frequencies, dtype=float)
    result = {"phase_noise_dbc_hz": {}, "jitter_by_source_ps": {}}
    total = np.zeros_like(frequencies)
    for name, density in source_densities.items():
        key = TRANSFER_OF.get(name, name)
        if key not in transfers:
            raise NoiseError(f"no transfer {key!r} for source {name!r}")
        out = output_density(density, transfers[key])
        total += out
        result["phase_noise_dbc_hz"][name] = dbc_per_hz(out)
        result["jitter_by_source_ps"][name] = jitter_s(frequencies, out, carrier_hz) * 1e12
    result["phase_noise_dbc_hz"]["total"] = dbc_per_hz(total)
    result["jitter_rms_ps"] = jitter_s(frequencies, total, carrier_hz) * 1e12
    if power_w is not None:
        result["fom_db"] = figure_of_merit_db(result["jitter_rms_ps"] * 1e-12, power_w)
    return result


# ngspice runs

def _spiceinit(folder):
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    (folder / ".spiceinit").write_text(text)


def run_deck(folder, name, text):
    """Run one deck in batch mode in folder and return (log, CPU seconds); raise on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    _spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    check_log(log, deck, process.returncode)
    return log, usage.ru_utime + usage.ru_stime


def check_log(log, deck="deck", returncode=0):
    bad = [line for line in log.splitlines()
           if line.strip().lower().startswith(("error", "fatal"))
           or "aborted" in line or "Timestep too small" in line or "simulation(s) aborted" in line
           or "no such vector" in line or "failed" in line.lower()]
    if returncode or bad:
        raise NoiseError(f"ngspice failed on {deck}: {bad[:3] or returncode}")


def printed(log, name):
    """The last value printed as `name = number` in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(log)
    if not found:
        raise NoiseError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise NoiseError(f"{name} is not a number ({found[-1]!r})") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite ({found[-1]!r})")
    return value


def read_spectrum(path):
    table = read_table(path, ["onoise_spectrum"])
    frequencies = table.scale
    density = table["onoise_spectrum"] ** 2
    if len(frequencies) < 10:
        raise NoiseError(f"{path}: {len(frequencies)} noise points are too few")
    return frequencies, density


def read_table(path, vectors):
    try:
        return waveform.read(path, vectors)
    except waveform.WaveformError as error:
        raise NoiseError(str(error)) from None


def _levels(band, vdd):
    return vdd * (band & 1), vdd * (band >> 1)


# decks

PREAMBLE = """{title}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/ring.spice"
"""

WRITE = """set wr_singlescale
set wr_vecnames
set numdgt=15
"""

NOISE_SWEEP = "dec 10 1k 10g"


def ring_deck(header, netlist, settings, kicks=None, output="ring.txt", probe=False):
    """Ring with its output buffer, fed from bench sources at the lock point."""
    band0, band1 = _levels(settings["band"], settings["vdd"])
    lines = [PREAMBLE.format(title="hatchring ring at its lock point", header=header, netlist=netlist, root=ROOT)]
    lines += [
        f".param vbn_bias={settings['vbn']:.6f}",
        f"vreg vreg 0 {settings['vreg']:.6f}",
        f"vctrl vctrl 0 {settings['vctrl']:.6f}",
        "vbn vbn 0 {vbn_bias}",
        f"vsupply vdd 0 {settings['vdd']:.6f}",
        f"vband0 band0 0 {band0}",
        f"vband1 band1 0 {band1}",
        "xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring",
        "xclock_supply vdd vdd vquiet 0 clock_supply",
        "xbuffer vquiet p3 n3 clk vdd 0 d2s_buffer",
        "cload clk 0 150f",
        "xdivider_buffer vdd p2 n2 clk_div vdd 0 d2s_buffer",
        "cclk_div clk_div 0 15f",
        "* the balanced point is metastable in a noiseless run",
        "istart 0 p0 pulse(0 50u 1n 50p 50p 200p 1)",
    ]
    if kicks is not None:
        points = " ".join(f"{time:.9e} {current:.6e}" for time, current in kicks)
        lines.append(f"ikick 0 p0 pwl({points})")
    lines += [".control", "set num_threads=1", "option method=trap", WRITE]
    if probe:
        step = PROBE_PERIOD_S / STEPS_PER_CYCLE
        for name, vbn in (("nominal", settings["vbn"]), ("raised", settings["vbn"] + VBN_STEP_V),
                          ("lowered", settings["vbn"] - VBN_STEP_V)):
            lines += [
                f"alterparam vbn_bias={vbn:.6f}",
                "reset",
                f"tran {step:.4e} {PROBE_STOP_S:.4e} 0 {step:.4e}",
                f"wrdata probe_{name}.txt v(p0) v(n0) i(vreg)",
            ]
    else:
        step = settings["period"] / STEPS_PER_CYCLE
        lines += [
            f"tran {step:.4e} {settings['stop']:.9e} 0 {step:.4e}",
            f"wrdata {output} v(p0) v(n0) v(p3) v(n3) v(xbuffer.acout)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_deck(header, netlist, settings):
    """Replica bias and cp_bias with the ring as load, noise on vbn."""
    band0, band1 = _levels(settings["band"], settings["vdd"])
    return PREAMBLE.format(title="hatchring replica amplifier noise", header=header, netlist=netlist, root=ROOT) + f"""
vreg vreg 0 {settings['vreg']:.6f}
vreg_ring vreg_ring 0 {settings['vreg']:.6f}
vctrl vctrl 0 dc {settings['vctrl']:.6f} ac 1
ven en 0 {settings['vdd']}
vband0 band0 0 {band0}
vband1 band1 0 {band1}
xbias vreg en nbias pbias 0 cp_bias
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg_ring vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
.control
set num_threads=1
op
let vbn_v = v(vbn)
let bias_current = -i(vreg)
print vbn_v bias_current
noise v(vbn) vctrl {NOISE_SWEEP}
setplot noise1
{WRITE}wrdata replica_noise.txt onoise_spectrum
.endc
.end
"""


def pump_deck(header, netlist, settings):
    """Pump and cp_bias in lock, both directions on as during the reset pulse, noise current into vctrl."""
    band0, band1 = _levels(settings["band"], settings["vdd"])
    vdd = settings["vdd"]
    return PREAMBLE.format(title="hatchring pump noise", header=header, netlist=netlist, root=ROOT) + f"""
vreg vreg 0 {settings['vreg']:.6f}
vreg_bias vreg_bias 0 {settings['vreg']:.6f}
vhold hold 0 dc {settings['vctrl']:.6f} ac 1
vsense vctrl hold 0
* a current-controlled source reads the noise current out as a voltage, 1 V per A, and adds none
hsense sense 0 vsense 1
ven en 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vband0 band0 0 {band0}
vband1 band1 0 {band1}
xbias vreg_bias en nbias pbias 0 cp_bias
xpump vreg up upb dn dnb en band0 band1 nbias pbias vctrl 0 charge_pump
.control
set num_threads=1
op
let pump_net = i(vsense)
let pump_current = -i(vreg)
print pump_net pump_current
noise v(sense) vhold {NOISE_SWEEP}
setplot noise1
{WRITE}wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def resistor_deck(header, netlist, settings):
    """The filter resistor as drawn in loop_filter, open-circuit noise voltage."""
    return PREAMBLE.format(title="hatchring filter resistor noise", header=header, netlist=netlist, root=ROOT) + f"""
itest 0 top dc 10u ac 1
{settings['resistor_line']}
.control
set num_threads=1
op
let resistor_ohm = v(top)/10u
print resistor_ohm
noise v(top) itest {NOISE_SWEEP}
setplot noise1
{WRITE}wrdata resistor_noise.txt onoise_spectrum
.endc
.end
"""


def regulator_deck(header, netlist, settings):
    """Regulator with its load current, noise on vreg and the bandgap-to-vreg transfer."""
    return PREAMBLE.format(title="hatchring regulator noise", header=header, netlist=netlist, root=ROOT) + f"""
vsupply vdd 0 {settings['vdd']}
vbandgap vbg 0 dc {settings['vbg']} ac 1
ven en 0 {settings['vdd']}
xregulator vdd vbg en vreg pgood 0 regulator
iload vreg 0 {settings['load_a']:.6e}
.control
set num_threads=1
op
let vreg_v = v(vreg)
print vreg_v
noise v(vreg) vbandgap {NOISE_SWEEP}
setplot noise1
{WRITE}wrdata regulator_noise.txt onoise_spectrum
ac {NOISE_SWEEP}
let bandgap_gain = mag(v(vreg))
wrdata regulator_bandgap.txt bandgap_gain
.endc
.end
"""


def buffer_deck(header, netlist, settings):
    """Output buffer with both inputs at the ring's common mode, noise at the self-biased inverter."""
    return PREAMBLE.format(title="hatchring output buffer noise", header=header, netlist=netlist, root=ROOT) + f"""
vsupply vdd 0 {settings['vdd']}
vinp inp 0 dc {settings['common_mode']:.6f} ac 1
vinn inn 0 {settings['common_mode']:.6f}
xbuffer vdd inp inn clk vdd 0 d2s_buffer
cload clk 0 150f
.control
set num_threads=1
op
let threshold = v(xbuffer.acout)
print threshold
noise v(xbuffer.acout) vinp {NOISE_SWEEP}
setplot noise1
{WRITE}wrdata buffer_noise.txt onoise_spectrum
.endc
.end
"""


def cell_deck(header, netlist, settings, points):
    """One delay cell per bias point, every terminal held at its value at that point of the cycle.

    Current-controlled sources read the noise currents into outp, into outn and into both as voltages,
    1 V per A, and add no noise of their own.
    """
    band0, band1 = _levels(settings["band"], settings["vdd"])
    lines = [PREAMBLE.format(title="hatchring delay cell noise across the cycle", header=header, netlist=netlist,
                             root=ROOT)]
    lines += [
        f"vreg vreg 0 {settings['vreg']:.6f}",
        f"vctrl vctrl 0 {settings['vctrl']:.6f}",
        f"vbn vbn 0 {settings['vbn']:.6f}",
        f"vband0 band0 0 {band0}",
        f"vband1 band1 0 {band1}",
    ]
    for index, (inp, inn, outp, outn) in enumerate(points):
        lines += [
            f"vinp{index} inp{index} 0 dc {inp:.6f} ac 1",
            f"vinn{index} inn{index} 0 {inn:.6f}",
            f"vholdp{index} holdp{index} 0 {outp:.6f}",
            f"vholdn{index} holdn{index} 0 {outn:.6f}",
            f"vsensep{index} outp{index} holdp{index} 0",
            f"vsensen{index} outn{index} holdn{index} 0",
            f"hsensep{index} sensep{index} 0 vsensep{index} 1",
            f"hsensen{index} sensen{index} 0 vsensen{index} 1",
            f"hsump{index} sum{index} half{index} vsensep{index} 1",
            f"hsumn{index} half{index} 0 vsensen{index} 1",
            f"xcell{index} vreg inp{index} inn{index} outp{index} outn{index} vctrl vbn band0 band1 0 delay_cell",
        ]
    lines += [".control", "set num_threads=1", WRITE]
    plot = 1
    for index in range(len(points)):
        for channel, node in (("p", f"sensep{index}"), ("n", f"sensen{index}"), ("sum", f"sum{index}")):
            lines += [
                f"noise v({node}) vinp{index} {NOISE_SWEEP}",
                f"setplot noise{plot}",
                f"wrdata cell_{channel}_{index}.txt onoise_spectrum",
            ]
            plot += 2
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_stage(netlist_text):
    """The devices that drive div in tspc_divider, as a subcircuit of their own."""
    body = _subcircuit(netlist_text, "tspc_divider")
    devices = [line for line in body if line.split()[0].lower().startswith("x") and line.split()[1] == "div"]
    gates = {line.split()[2] for line in devices}
    if len(devices) < 2 or len(gates) != 1:
        raise NoiseError(f"tspc_divider: expected an inverter driving div, found {devices}")
    gate = gates.pop()
    lines = [f".subckt divider_output vdd {gate} div vss"] + [line.split("$")[0].strip() for line in devices]
    return "\n".join(lines + [".ends divider_output"])


def resistor_line(netlist_text, name="xr_zero"):
    """The filter resistor of loop_filter, its ends renamed top and 0."""
    body = _subcircuit(netlist_text, "loop_filter")
    found = [line for line in body if line.split()[0].lower() == name]
    if len(found) != 1:
        raise NoiseError(f"loop_filter: {len(found)} lines for {name}")
    fields = found[0].split("$")[0].split()
    return " ".join(["xfilter_r", "top", "0", "0"] + fields[4:])


def _subcircuit(netlist_text, name):
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line.strip())
    raise NoiseError(f"no subcircuit {name} in the netlist")


def edge_noise_deck(header, netlist, settings):
    """PFD receiver and the divider's output stage, each at its switching point."""
    vdd = settings["vdd"]
    return PREAMBLE.format(title="hatchring divider and pfd edge noise", header=header, netlist=netlist,
                           root=ROOT) + f"""
{settings['stage']}
.param vin_ref=0 vin_stage=0
vsupply vdd 0 {vdd}
vref ref 0 dc {{vin_ref}} ac 1
vstage stagein 0 dc {{vin_stage}} ac 1
xstage vdd stagein div 0 divider_output
cwire_div div 0 10f
xpfd vdd ref div up upb dn dnb 0 pfd

.control
set num_threads=1
{WRITE}
* receiver at its switching point
* every sweep point takes about 40 Newton iterations, so each sweep pauses at the first point past
* the switching point. The points up to it, and so the crossing, are those of the whole sweep.
stop when v(xpfd.refn) < v(ref)
dc vref 0.4 1.4 2m
delete all
meas dc trip_ref when v(xpfd.refn)=v(ref)
print trip_ref
alterparam vin_ref = $&trip_ref
reset
noise v(xpfd.refn) vref {NOISE_SWEEP}
setplot noise1
wrdata receiver_noise.txt onoise_spectrum

* divider output stage at its switching point
alterparam vin_ref = 0
reset
stop when v(div) < v(stagein)
dc vstage 0.4 1.4 2m
delete all
meas dc trip_stage when v(div)=v(stagein)
print trip_stage
alterparam vin_stage = $&trip_stage
reset
noise v(div) vstage {NOISE_SWEEP}
setplot noise3
wrdata stage_noise.txt onoise_spectrum
.endc
.end
"""


def edge_slew_deck(header, netlist, settings):
    """Divider and PFD running, for the slews at the switching points."""
    vdd = settings["vdd"]
    code = [(settings["divide"] >> bit) & 1 for bit in range(4)]
    period = 1 / settings["f_out"]
    t_ref = 1 / settings["f_ref"]
    edge = 80e-12
    first_ref = 2e-9
    # the last slew read is at the second reference edge, about 0.25 ns after it starts to rise
    stop = first_ref + t_ref + 1e-9
    return PREAMBLE.format(title="hatchring divider and pfd edges", header=header, netlist=netlist,
                           root=ROOT) + f"""
vsupply vdd 0 {vdd}
vreference ref_source 0 pulse(0 {vdd} {first_ref * 1e9:g}n 375p 375p {t_ref / 2 - 375e-12:.4e} {t_ref:.4e})
rreference ref_source ref 50
* clock edges about those of the output buffer
vclock clk 0 pulse(0 {vdd} 0.5n {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})
vn0 nb0 0 {vdd * code[0]}
vn1 nb1 0 {vdd * code[1]}
vn2 nb2 0 {vdd * code[2]}
vn3 nb3 0 {vdd * code[3]}
vrstb rstb 0 pwl(0 0 1n 0 1.1n {vdd})
xdivider vdd clk nb0 nb1 nb2 nb3 rstb div 0 tspc_divider
cwire_div div 0 10f
xpfd vdd ref div up upb dn dnb 0 pfd
cwire_up up 0 10f
cwire_upb upb 0 10f
cwire_dn dn 0 10f
cwire_dnb dnb 0 10f

.control
set num_threads=1
option method=trap
{WRITE}
tran 5p {stop:.4e} 0 5p
wrdata edges.txt v(xpfd.refn) v(div) v(xpfd.divn)
.endc
.end
"""


def differential_edges(table, positive, negative):
    time = table.time
    difference = table[positive] - table[negative]
    try:
        rising = measure.crossings(time, difference, 0.0, "rise")
        falling = measure.crossings(time, difference, 0.0, "fall")
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    return rising, np.sort(np.concatenate((rising, falling)))


def ring_period(rising, start):
    edges = rising[rising > start]
    if len(edges) < 6:
        raise NoiseError(f"{len(edges)} ring periods after {start:.3g} s, at least 5 are needed")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def kick_schedule(first_edge, period, kicks=KICKS, periods_per_kick=PERIODS_PER_KICK, charge=KICK_CHARGE_C):
    """Kick centres, their phases in cycles after a rising crossing of p0 - n0, and the PWL of the kick current."""
    phases = (np.arange(kicks) + 0.5) / kicks
    centres = first_edge + np.arange(kicks) * periods_per_kick * period + phases * period
    current = charge / (KICK_WIDTH_S + KICK_EDGE_S)
    points = [(0.0, 0.0)]
    for centre in centres:
        begin = centre - KICK_WIDTH_S / 2 - KICK_EDGE_S
        points += [(begin, 0.0), (begin + KICK_EDGE_S, current), (begin + KICK_EDGE_S + KICK_WIDTH_S, current),
                   (begin + 2 * KICK_EDGE_S + KICK_WIDTH_S, 0.0)]
    return centres, phases, points


def node_capacitance(unkicked, kicked, centres, charge):
    """Charge over the voltage step that each kick leaves on p0, averaged over the kicks."""
    time = unkicked.time
    step = np.interp(time, kicked.time, kicked["v(p0)"]) - unkicked["v(p0)"]
    values = []
    for centre in centres:
        window = (time > centre) & (time < centre + KICK_WIDTH_S + 3 * KICK_EDGE_S)
        if not np.any(window):
            raise NoiseError(f"no sample just after the kick at {centre:.4e} s")
        values.append(charge / np.max(np.abs(step[window])))
    return float(np.mean(values))


def bias_points(table, first_edge, period, count=BIAS_POINTS):
    """Terminal voltages of stage 0 (inputs n3 and p3, outputs p0 and n0) across the cycle before the kicks."""
    phases = np.arange(count) / count
    times = first_edge - period + phases * period
    names = ("v(n3)", "v(p3)", "v(p0)", "v(n0)")
    points = [tuple(float(np.interp(moment, table.time, table[name])) for name in names) for moment in times]
    return phases, points


def white_and_flicker(frequencies, density):
    """Split a current density into a white level, read at high frequency, and what lies above it."""
    top = (frequencies >= 100e6) & (frequencies <= 1e9)
    if np.count_nonzero(top) < 3:
        raise NoiseError("the noise sweep does not cover 100 MHz to 1 GHz")
    white = float(np.median(density[top]))
    return white, np.maximum(density - white, 0.0)


def jitter_budget(folder, header, netlist, band, vctrl_v, transfers, frequencies_hz, power_w, *, vreg_v=1.409,
                  vdd_v=None, vbg_v=1.2, reset_s=3.0e-10, f_ref_hz=50e6, divide=12):
    """Random jitter estimate of the loop at one corner from the ring's impulse sensitivity and .noise of every block.

    transfers maps "vco", "pump", "resistor", "vreg", "reference" and "divider" to the closed-loop
    transfer to output phase at frequencies_hz, as the model gives them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    try:
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise NoiseError(f"{netlist}: cannot be read ({error})") from None
    if not Path(header).is_file():
        raise NoiseError(f"{header}: no such header")
    frequencies = check_band(frequencies_hz)
    for key in set(TRANSFER_OF.values()):
        if key not in transfers:
            raise NoiseError(f"no transfer {key!r}")
        if np.shape(transfers[key]) != frequencies.shape:
            raise NoiseError(f"transfer {key!r} does not match frequencies_hz")
    if vdd_v is None:
        vdd_v = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    f_out = f_ref_hz * divide
    stage = divider_stage(netlist_text)
    settings = {
        "band": band, "vdd": vdd_v, "vreg": vreg_v, "vctrl": vctrl_v, "vbg": vbg_v, "divide": divide,
        "f_out": f_out, "f_ref": f_ref_hz, "stage": stage, "resistor_line": resistor_line(netlist_text),
    }
    cpu = {}

    def run(name, text):
        log, seconds = run_deck(folder, name, text)
        cpu[name] = seconds
        return log

    def in_parallel(jobs):
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run, name, text) for name, text in jobs}
            return {name: future.result() for name, future in futures.items()}

    # blocks around the ring
    logs = in_parallel([
        ("replica", replica_deck(header, netlist, settings)),
        ("edge_slew", edge_slew_deck(header, netlist, settings)),
        ("pump", pump_deck(header, netlist, settings)),
        ("resistor", resistor_deck(header, netlist, settings)),
        ("edge_noise", edge_noise_deck(header, netlist, settings)),
    ])
    settings["vbn"] = printed(logs["replica"], "vbn_v")
    bias_current = printed(logs["replica"], "bias_current") + printed(logs["pump"], "pump_current")

    # ring period, swing and gain from vbn
    run("ring_probe", ring_deck(header, netlist, settings, probe=True))
    nominal = read_table(folder / "probe_nominal.txt", ["v(p0)", "v(n0)", "i(vreg)"])
    raised = read_table(folder / "probe_raised.txt", ["v(p0)", "v(n0)"])
    lowered = read_table(folder / "probe_lowered.txt", ["v(p0)", "v(n0)"])
    rising, _ = differential_edges(nominal, "v(p0)", "v(n0)")
    period = ring_period(rising, START_S / 2)
    period_raised = ring_period(differential_edges(raised, "v(p0)", "v(n0)")[0], START_S / 2)
    period_lowered = ring_period(differential_edges(lowered, "v(p0)", "v(n0)")[0], START_S / 2)
    vbn_gain = (1 / period_raised - 1 / period_lowered) / (2 * VBN_STEP_V)
    steady = nominal.time > START_S / 2
    ring_current = float(-np.mean(nominal["i(vreg)"][steady]))

    # kicked and unkicked runs
    first_edge = float(rising[rising > START_S][0])
    centres, _, points = kick_schedule(first_edge, period)
    settings["period"] = period
    settings["stop"] = centres[-1] + (PERIODS_PER_KICK + 0.5) * period
    silent = [(time, 0.0) for time, _ in points]
    in_parallel([
        ("ring_unkicked", ring_deck(header, netlist, settings, kicks=silent, output="unkicked.txt")),
        ("ring_kicked", ring_deck(header, netlist, settings, kicks=points, output="kicked.txt")),
    ])
    vectors = ["v(p0)", "v(n0)", "v(p3)", "v(n3)", "v(xbuffer.acout)"]
    unkicked = read_table(folder / "unkicked.txt", vectors)
    kicked = read_table(folder / "kicked.txt", vectors)
    reference_rising, reference_edges = differential_edges(unkicked, "v(p0)", "v(n0)")
    _, kicked_edges = differential_edges(kicked, "v(p0)", "v(n0)")
    late = reference_edges > START_S / 2
    steps = phase_steps(reference_edges[late], kicked_edges[kicked_edges > START_S / 2], centres, period)
    before = reference_rising[:, None] <= centres[None, :]
    last_rise = np.array([reference_rising[column][-1] for column in before.T])
    phases = np.mod((centres - last_rise) / period, 1.0)
    sensitivity = steps / KICK_CHARGE_C
    coefficients = fit_isf(phases, sensitivity)
    capacitance = node_capacitance(unkicked, kicked, centres, KICK_CHARGE_C)
    swing = float(np.ptp(unkicked["v(p0)"][unkicked.time > START_S / 2]))
    charge_max = capacitance * swing

    # delay cell noise across the cycle, and the regulator at the measured load
    bias_phases, bias = bias_points(unkicked, first_edge, period)
    settings["load_a"] = ring_current + bias_current
    steady = unkicked.time > START_S / 2
    settings["common_mode"] = float(np.mean(unkicked["v(p3)"][steady] + unkicked["v(n3)"][steady]) / 2)
    logs = in_parallel([
        ("buffer", buffer_deck(header, netlist, settings)),
        ("cell", cell_deck(header, netlist, settings, bias)),
        ("regulator", regulator_deck(header, netlist, settings)),
    ])
    whites = {channel: [] for channel in CHANNELS}
    flickers = {channel: [] for channel in CHANNELS}
    for channel in CHANNELS:
        for index in range(len(bias)):
            cell_frequencies, density = read_spectrum(folder / f"cell_{channel}_{index}.txt")
            white, flicker = white_and_flicker(cell_frequencies, density)
            whites[channel].append(white)
            flickers[channel].append(np.maximum(flicker, 1e-40))

    # flicker parts at the budget frequencies, once
    flicker_table = {channel: np.array([loglog(cell_frequencies, row, frequencies) for row in flickers[channel]])
                     for channel in CHANNELS}
    column_of = {float(frequency): index for index, frequency in enumerate(frequencies)}

    def flicker_at(frequency):
        column = column_of.get(float(frequency))
        if column is not None:
            return [flicker_table[channel][:, column] for channel in CHANNELS]
        return [np.array([loglog(cell_frequencies, row, [frequency])[0] for row in flickers[channel]])
                for channel in CHANNELS]

    gamma_p = evaluate_isf(coefficients, bias_phases)
    gamma_n = evaluate_isf(coefficients, bias_phases + 0.5)
    white_parts = [whites[channel] for channel in CHANNELS]

    # sources as densities at frequencies_hz
    densities = {}
    densities["ring"] = oscillator_density(frequencies, gamma_p, gamma_n, white_parts, flicker_at)
    replica_frequencies, replica_density = read_spectrum(folder / "replica_noise.txt")
    densities["replica"] = fm_density(frequencies, vbn_gain, loglog(replica_frequencies, replica_density, frequencies))
    pump_frequencies, pump_density = read_spectrum(folder / "pump_noise.txt")
    duty = reset_s * f_ref_hz
    densities["pump"] = duty * loglog(pump_frequencies, pump_density, frequencies)
    resistor_frequencies, resistor_density = read_spectrum(folder / "resistor_noise.txt")
    densities["resistor"] = loglog(resistor_frequencies, resistor_density, frequencies)
    regulator_frequencies, regulator_density = read_spectrum(folder / "regulator_noise.txt")
    gain_table = read_table(folder / "regulator_bandgap.txt", ["bandgap_gain"])
    bandgap_gain = loglog(gain_table.scale, gain_table["bandgap_gain"] ** 2, frequencies)
    densities["regulator"] = loglog(regulator_frequencies, regulator_density, frequencies)
    densities["bandgap"] = bandgap_gain * bandgap_density(frequencies)
    densities["reference"] = reference_density(frequencies)
    edges = read_table(folder / "edges.txt", ["v(xpfd.refn)", "v(div)", "v(xpfd.divn)"])
    slews = {name: edge_slew(edges, name, vdd_v / 2, direction)
             for name, direction in (("v(xpfd.refn)", "fall"), ("v(div)", "rise"), ("v(xpfd.divn)", "fall"))}
    receiver_frequencies, receiver_density = read_spectrum(folder / "receiver_noise.txt")
    stage_frequencies, stage_density = read_spectrum(folder / "stage_noise.txt")
    timing = (edge_density(frequencies, receiver_frequencies, receiver_density, slews["v(xpfd.refn)"], f_ref_hz)
              + edge_density(frequencies, receiver_frequencies, receiver_density, slews["v(xpfd.divn)"], f_ref_hz)
              + DIVIDER_STAGES * edge_density(frequencies, stage_frequencies, stage_density, slews["v(div)"],
                                              f_ref_hz))
    densities["divider_pfd"] = (2 * math.pi * f_ref_hz) ** 2 * timing

    # output buffer, every rising edge of clk_out follows a falling edge of acout
    threshold = printed(logs["buffer"], "threshold")
    slews["v(xbuffer.acout)"] = edge_slew(unkicked, "v(xbuffer.acout)", threshold, "fall", count=START_EDGES)
    buffer_frequencies, buffer_density = read_spectrum(folder / "buffer_noise.txt")
    densities["buffer"] = (2 * math.pi * f_out) ** 2 * edge_density(
        frequencies, buffer_frequencies, buffer_density, slews["v(xbuffer.acout)"], f_out)

    result = budget(frequencies, densities, transfers, f_out, power_w)
    free_running = oscillator_density([1e6], gamma_p, gamma_n, white_parts, flicker_at)[0]
    result.update({
        "estimate": True,
        "frequencies_hz": frequencies,
        "gamma_rms": isf_rms(coefficients) * charge_max,
        "gamma_dc": isf_dc(coefficients) * charge_max,
        "free_running_dbc_hz_1mhz": float(dbc_per_hz(free_running)),
        "ring_mhz": 1e-6 / period,
        "node_capacitance_ff": capacitance * 1e15,
        "swing_v": swing,
        "vbn_v": settings["vbn"],
        "vbn_gain_mhz_per_v": vbn_gain * 1e-6,
        "ring_current_ma": ring_current * 1e3,
        "kick_charge_pct": 100 * KICK_CHARGE_C / charge_max,
        "slews_v_per_ns": {name: value * 1e-9 for name, value in slews.items()},
        "cpu_s": cpu,
        "isf_phases": phases,
        "isf": sensitivity * charge_max,
        "isf_rms_rad_per_c": isf_rms(coefficients),
        "ring_settings": {name: settings[name] for name in ("band", "vdd", "vreg", "vctrl", "vbn", "period", "stop")},
    })
    write_result(folder / RESULT_FILE, result)
    return result


def edge_slew(table, name, level, direction, count=2):
    """Slope (V/s) at the given crossing, from the two samples around it."""
    time = table.time
    value = table[name]
    try:
        edges = measure.crossings(time, value, level, direction)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    if len(edges) < count:
        raise NoiseError(f"{name}: {len(edges)} {direction} crossings, {count} are needed")
    index = int(np.searchsorted(time, edges[count - 1]))
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    return abs(float(slope))


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return float(value)
    return value


def write_result(path, result):
    data = {"generated": "hatchring/noise.py (jitter_budget), an estimate from .noise and impulse sensitivity"}
    data.update(_plain(result))
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_result(path):
    """Frequencies and phase noise by source from a file that jitter_budget wrote."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: cannot be read ({error})") from None
    try:
        frequencies = np.asarray(data["frequencies_hz"], dtype=float)
        curves = {name: np.asarray(values, dtype=float) for name, values in data["phase_noise_dbc_hz"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"{path}: missing or malformed field ({error})") from None
    if "total" not in curves:
        raise NoiseError(f"{path}: no total curve")
    for name, curve in curves.items():
        if curve.shape != frequencies.shape or not np.all(np.isfinite(curve)):
            raise NoiseError(f"{path}: curve {name} does not match the frequencies")
    _spectrum(frequencies, np.ones_like(frequencies), str(path))
    return data, frequencies, curves


def summary(result):
    """Printable lines; every one says that the figure is an estimate."""
    lines = [f"random jitter estimate, {LOW_HZ / 1e3:g} kHz to {HIGH_HZ / 1e6:g} MHz: "
             f"{result['jitter_rms_ps']:.3g} ps rms"]
    for name, value in result["jitter_by_source_ps"].items():
        lines.append(f"  estimate, {name}: {value:.3g} ps rms")
    if "fom_db" in result:
        lines.append(f"jitter-power figure of merit (estimate): {result['fom_db']:.1f} dB")
    if "gamma_rms" in result:
        lines.append(f"impulse sensitivity (estimate): rms {result['gamma_rms']:.3g}, dc {result['gamma_dc']:.3g}")
        lines.append(f"free-running phase noise at 1 MHz (estimate): {result['free_running_dbc_hz_1mhz']:.1f} dBc/Hz")
    return lines


def type_ii_transfers(frequencies, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide, f_ref_hz,
                      vreg_sensitivity_hz_per_v):
    """Closed-form transfers of a third-order type-II loop, with half a reference period of sampling delay.

    The model's transfers take their place in the model bench; these serve a stand-alone run.
    """
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    capacitance = c1_f + c2_f
    impedance = (1 + s * r_ohm * c1_f) / (s * capacitance * (1 + s * r_ohm * c1_f * c2_f / capacitance))
    oscillator = 2 * math.pi * kvco_hz_per_v / s
    loop = icp_a / (2 * math.pi) * impedance * oscillator / divide * np.exp(-s / (2 * f_ref_hz))
    rejection = 1 / (1 + loop)
    tracking = divide * loop * rejection
    series = c1_f / (capacitance + s * r_ohm * c1_f * c2_f)
    return {
        "reference": tracking,
        "divider": tracking,
        "pump": oscillator * impedance * rejection,
        "resistor": oscillator * series * rejection,
        "vctrl": oscillator * rejection,
        "vco": rejection,
        "vreg": 2 * math.pi * vreg_sensitivity_hz_per_v / s * rejection,
    }


# loop at tt as planned: Icp 33 uA in band 1, R 3 kOhm, C1 145 pF, C2 4.8 pF with gates, Kvco 1.50 GHz/V
PLANNED_LOOP = {"icp_a": 33e-6, "r_ohm": 3e3, "c1_f": 145e-12, "c2_f": 4.8e-12, "kvco_hz_per_v": 1.50e9,
                "divide": 12, "f_ref_hz": 50e6, "vreg_sensitivity_hz_per_v": 1.2e8}


def injection_check(folder, header, netlist, result, density_a2_hz=6e-22, seed=1):
    """Phase diffusion of the ring under a seeded white noise current into p0, against the fitted ISF.

    Returns the measured and predicted variance (rad^2) of the phase step over one period and the
    number of periods. The unkicked run of jitter_budget in the same folder is the reference.
    """
    folder = Path(folder)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())
    settings = result["ring_settings"]
    period = settings["period"]
    step = period / 100
    times = np.arange(0.0, settings["stop"], step)
    currents = np.random.default_rng(seed).normal(0.0, math.sqrt(density_a2_hz / (2 * step)), len(times))
    currents[times < START_S] = 0.0
    run_deck(folder, "ring_injected", ring_deck(header, netlist, settings, kicks=list(zip(times, currents)),
                                                output="injected.txt"))
    vectors = ["v(p0)", "v(n0)"]
    unkicked, _ = differential_edges(read_table(folder / "unkicked.txt", vectors), "v(p0)", "v(n0)")
    injected, _ = differential_edges(read_table(folder / "injected.txt", vectors), "v(p0)", "v(n0)")
    unkicked = unkicked[unkicked > START_S + 2 * period]
    index = np.clip(np.searchsorted(injected, unkicked), 1, len(injected) - 1)
    nearer = np.where(np.abs(injected[index - 1] - unkicked) < np.abs(injected[index] - unkicked), index - 1, index)
    delay = injected[nearer] - unkicked
    if len(delay) < 50 or np.any(np.abs(delay) > period / 4):
        raise NoiseError("the injected run cannot be matched edge for edge with the unkicked run")
    steps = np.diff(-2 * math.pi * delay / period)
    predicted = density_a2_hz / 2 * result["isf_rms_rad_per_c"] ** 2 * period
    return float(np.var(steps)), predicted, len(steps)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="noise budget with the planned closed-form loop")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--vctrl", type=float, default=0.544)
    parser.add_argument("--vreg", type=float, default=1.409)
    parser.add_argument("--power", type=float, default=3.62e-3)
    parser.add_argument("--check", action="store_true", help="also inject seeded white noise into p0")
    options = parser.parse_args()
    frequencies = np.logspace(3, 9, 241)
    transfers = type_ii_transfers(frequencies, **PLANNED_LOOP)
    result = jitter_budget(options.folder, options.header, options.netlist, options.band, options.vctrl, transfers,
                           frequencies, options.power, vreg_v=options.vreg)
    for line in summary(result):
        print(line)
    for name, seconds in result["cpu_s"].items():
        print(f"cpu {name}: {seconds:.1f} s")
    if options.check:
        measured, predicted, count = injection_check(options.folder, options.header, options.netlist, result)
        print(f"phase step variance over one period with injected noise, {count} periods: "
              f"{measured:.3g} rad^2 measured, {predicted:.3g} rad^2 from the ISF")


if __name__ == "__main__":
    main()
