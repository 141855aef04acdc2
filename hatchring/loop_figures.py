"""Lock, phase error, settling and spur of a closed-loop run, from its edge times."""

import numpy as np

from hatchring import measure
from hatchring.measure import MeasureError

SETTLE_TOLERANCE = 100e-12

# the loop starts from the blocks' running state, so a settled window drifts by well under a picosecond
DRIFT_LIMIT = 0.5e-12

# the reference is a bench source, so its periods only vary by the solver's step
REF_TOLERANCE = 0.05


def table_edges(table, vdd, stop_s, step_s, ref="v(ref)", div="v(xpll.div)", clock="v(clk_out)"):
    """Rising crossings of vdd/2 of the ref, div and clock columns of a wrdata table."""
    time = measure.require_record(table.time, stop_s, step_s)
    return tuple(measure.crossings(time, table[name], vdd / 2, "rise") for name in (ref, div, clock))


def pair_with_slips(ref_edges, div_edges, f_ref_hz):
    """Phase error (div - ref) at every ref edge, nan where a slip leaves it unpaired.

    Each ref edge owns the div edges within half a reference period of it. An
    empty period or one holding two div edges is a slip, and pairing goes on
    at the next ref edge. Ref edges whose period ends before the first div
    edge are dropped, since the divider is then still held in reset.
    Returns the ref edges kept, their errors and the slips of each.
    """
    ref = measure.increasing(ref_edges, "ref_edges", 2)
    div = measure.increasing(div_edges, "div_edges", 1)
    if not f_ref_hz > 0:
        raise MeasureError(f"f_ref_hz must be positive, not {f_ref_hz!r}")
    period = 1 / f_ref_hz
    spans = np.diff(ref)
    if np.any(np.abs(spans - period) > REF_TOLERANCE * period):
        index = int(np.argmax(np.abs(spans - period) > REF_TOLERANCE * period))
        raise MeasureError(
            f"ref period of {spans[index]:.4g} s after {ref[index]:.6g} s is not 1/{f_ref_hz:.4g} Hz")

    ref = ref[ref + period / 2 > div[0]]
    if len(ref) == 0:
        raise MeasureError(f"no ref edge after the first div edge at {div[0]:.6g} s")
    first = np.searchsorted(div, ref - period / 2, "left")
    count = np.searchsorted(div, ref + period / 2, "left") - first
    errors = np.full(len(ref), np.nan)
    single = count == 1
    errors[single] = div[first[single]] - ref[single]
    slips = np.where(count == 0, 1, np.maximum(count - 1, 0))
    return ref, errors, slips


def loop_figures(ref_edges, div_edges, clock_edges, stop_s, divide=12, f_ref_hz=50e6, window_cycles=30):
    """Figures of a closed-loop run, with lock judged in the last window_cycles reference cycles.

    Lock needs every ref edge of the window paired (no slip), the phase
    error settled within SETTLE_TOLERANCE of its window mean before the
    window opens, a drift of at most DRIFT_LIMIT per reference cycle, and
    exactly divide * window_cycles clock edges in the window, with no clock
    period more than 25% from the median. Figures that cannot be
    measured are None, and lock_failures says why lock was refused.
    """
    clock = measure.increasing(clock_edges, "clock_edges", 2)
    if not window_cycles >= 3:
        raise MeasureError(f"window_cycles must be at least 3, not {window_cycles!r}")
    period = 1 / f_ref_hz
    ref, errors, slips = pair_with_slips(ref_edges, div_edges, f_ref_hz)

    # whole reference periods before stop
    usable = ref + period / 2 <= stop_s
    if ref[-1] < stop_s - 1.5 * period:
        raise MeasureError(f"ref edges end at {ref[-1]:.6g} s, before the stop time {stop_s:.6g} s")
    ref, errors, slips = ref[usable], errors[usable], slips[usable]
    if len(ref) < window_cycles + 1:
        raise MeasureError(
            f"{len(ref)} ref edges before {stop_s:.6g} s, the window needs {window_cycles + 1}")
    start = len(ref) - window_cycles - 1
    window = slice(start, None)
    window_ref = ref[window]
    window_errors = errors[window]
    paired = ~np.isnan(window_errors)
    failures = []

    # phase error and drift over the window
    phase_error = spread = drift = None
    if paired.any():
        phase_error = float(np.mean(window_errors[paired]))
        spread = float(np.ptp(window_errors[paired]))
    if paired.sum() >= 3:
        cycles = np.flatnonzero(paired)
        drift = float(np.polyfit(cycles, window_errors[paired], 1)[0])
    if not paired.all():
        failures.append(f"{int((~paired).sum())} window ref edges without a single div edge")
    if drift is None:
        failures.append("too few paired window edges for a drift")
    elif abs(drift) > DRIFT_LIMIT:
        failures.append(f"drift of {drift * 1e12:.3g} ps per cycle")

    # settling, unpaired edges count as outside
    settle = None
    settled_from = None
    if phase_error is not None:
        outside = np.isnan(errors) | (np.abs(errors - phase_error) > SETTLE_TOLERANCE)
        if not outside[-1]:
            settled_from = int(np.flatnonzero(outside)[-1]) + 1 if outside.any() else 0
            settle = float(ref[settled_from] - ref[0])
    if settle is None:
        failures.append("phase error never settles")
    elif settled_from > start:
        failures.append(f"phase error settles {settle:.4g} s after the first ref edge, inside the window")

    # clock count and regularity over the window
    # the count runs from div edge to div edge, because a clock edge that lies within a few ps of
    # a ref edge would be counted or not by chance
    ends = window_ref[[0, -1]] + window_errors[[0, -1]]
    if np.isnan(ends).any():
        ends = window_ref[[0, -1]]
    window_clock = clock[(clock >= ends[0]) & (clock < ends[1])]
    expected = divide * window_cycles
    if len(window_clock) != expected:
        failures.append(f"{len(window_clock)} clock edges in the window, {expected} expected")
    spur = None
    try:
        spur = measure.spur_dbc(window_clock, f_ref_hz)
    except MeasureError as error:
        failures.append(f"spur: {error}")

    paired_all = errors[~np.isnan(errors)]
    return {
        "locked": int(not failures),
        "phase_error_ps": None if phase_error is None else abs(phase_error) * 1e12,
        "phase_error_signed_ps": None if phase_error is None else phase_error * 1e12,
        "drift_ps_per_cycle": None if drift is None else drift * 1e12,
        "settle_ns": None if settle is None else settle * 1e9,
        "slips": int(slips.sum()),
        "spur_dbc": spur,
        "clock_mhz": float(len(window_clock) / (ends[1] - ends[0]) / 1e6),
        "window_spread_ps": None if spread is None else spread * 1e12,
        "initial_error_ps": float(paired_all[0]) * 1e12 if len(paired_all) else None,
        "window_start_s": float(window_ref[0]),
        "window_stop_s": float(window_ref[-1]),
        "lock_failures": failures,
    }


def static_phase_error(figures):
    """The figures with the phase error withheld, as not measured, while the window drifts beyond DRIFT_LIMIT."""
    drift = figures["drift_ps_per_cycle"]
    if drift is None or abs(drift) > DRIFT_LIMIT * 1e12:
        return {**figures, "phase_error_ps": None, "phase_error_signed_ps": None}
    return figures
