"""Time error, period jitter and phase error of the locked loop under supply ripple."""

import math

import numpy as np

from hatchring import measure
from hatchring.measure import MeasureError

F_REF = 50e6

# the specification's square wave: 5 MHz, its first edge at 60 ns
RIPPLE_PERIOD = 200e-9
RIPPLE_START = 60e-9

# the loop repeats from one ripple period to the next once the mean phase error of the window's first
# and last ripple periods agree within this
PERIODIC_LIMIT = 5e-12
WINDOW_PERIODS = 4


def window(edges, start, stop, least, name):
    """Edges from start to stop, refusing a window with fewer than least of them."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} {name} edges from {start * 1e9:g} to {stop * 1e9:g} ns, "
                           f"at least {least} are needed")
    return inside


def time_error_pp(edges, frequency_hz):
    """Peak-to-peak deviation of edges from an ideal grid at frequency_hz whose phase is fitted (least squares)."""
    edges = measure.increasing(edges, "edges", 3)
    measure.regular_periods(edges)
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasureError(f"frequency must be positive, not {frequency_hz!r}")
    span = (edges[-1] - edges[0]) * frequency_hz
    if abs(span - (len(edges) - 1)) > 0.5:
        raise MeasureError(f"{len(edges)} edges span {span:.2f} periods of {frequency_hz:.6g} Hz")
    deviation = edges - np.arange(len(edges)) / frequency_hz
    deviation -= deviation.mean()
    return float(deviation.max() - deviation.min())


def loop_ripple_figures(ref, div, out, start, stop, f_out_hz, ripple_period=RIPPLE_PERIOD):
    """Phase error at the PFD, clk_out period jitter and time error over the window, from rising edges.

    periodicity_ps is the difference of the mean phase error in the window's first and last ripple
    periods, which vanishes once the loop has settled into the ripple's cycle.
    """
    ref = window(np.asarray(ref), start, stop, 10, "ref")
    div = window(np.asarray(div), ref[0] - 0.5 / F_REF, ref[-1] + 0.5 / F_REF, 10, "div")
    pairs = measure.pair_edges(ref, div)
    if len(pairs) < len(ref) - 1:
        raise MeasureError(f"{len(pairs)} div edges pair with {len(ref)} ref edges")
    ref_times = np.array([r for r, _ in pairs])
    errors = np.array([d - r for r, d in pairs])
    out = window(np.asarray(out), start, stop, 10, "clk_out")
    first = errors[ref_times < start + ripple_period]
    last = errors[ref_times >= stop - ripple_period]
    if len(first) < 2 or len(last) < 2:
        raise MeasureError("the window holds less than two ripple periods of phase errors")
    return {"phase_error_pp_ps": float(errors.max() - errors.min()) * 1e12,
            "phase_error_mean_ps": float(errors.mean()) * 1e12,
            "out_jitter_pp_ps": measure.period_jitter_pp(out) * 1e12,
            "out_time_error_pp_ps": time_error_pp(out, f_out_hz) * 1e12,
            "periodicity_ps": float(abs(last.mean() - first.mean())) * 1e12}


def ripple_checks(first, limit):
    """Check times at whole ripple periods after the ripple starts, from first up to limit."""
    count = math.ceil((first - RIPPLE_START) / RIPPLE_PERIOD - 1e-6)
    times = []
    while True:
        time = round(RIPPLE_START + count * RIPPLE_PERIOD, 12)
        if time > limit + 1e-12:
            break
        times.append(time)
        count += 1
    if not times:
        raise MeasureError(f"no whole ripple period ends between {first:.4g} and {limit:.4g} s")
    return times
