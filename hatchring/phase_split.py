"""Static phase error from a charge-balance sweep, and its split into pump mismatch, receivers and leakage."""

import numpy as np

from hatchring import measure
from hatchring.measure import MeasureError

# points either side of the zero crossing that the local line through it takes
FIT_POINTS = 3


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear trace from start to stop."""
    time, value = measure.trace(time, value)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(grid, time, value)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(grid)) / (stop - start))


def high_overlap(time, first, second, level, start, stop):
    """Time from start to stop during which both traces lie above level, from linear interpolation."""
    time, first = measure.trace(time, first, "first")
    _, second = measure.trace(time, second, "second")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])

    # both traces are refined onto the grid of every crossing of either, so each piece is all high or all low
    edges = [measure.crossings(grid, np.interp(grid, time, trace), level, way)
             for trace in (first, second) for way in ("rise", "fall")]
    grid = np.unique(np.concatenate([grid, *edges]))
    middle = 0.5 * (grid[1:] + grid[:-1])
    both = (np.interp(middle, time, first) > level) & (np.interp(middle, time, second) > level)
    return float(np.sum(np.diff(grid)[both]))


def cycles(time, current, up, dn, ref_edges, div_edges, level, period):
    """Per div edge: its phase error against the nearest ref edge, the mean current into vctrl over the
    reference period centred on it, and the overlap of up and dn in that period.

    Div edges whose period runs past either end of the record, or that have no ref edge within
    a quarter period, are left out.
    """
    ref = measure.increasing(ref_edges, "ref_edges", 1)
    rows = []
    for edge in measure.increasing(div_edges, "div_edges", 1):
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            continue
        nearest = ref[np.argmin(np.abs(ref - edge))]
        if abs(nearest - edge) > period / 4:
            continue
        rows.append((edge - nearest, window_mean(time, current, start, stop),
                     high_overlap(time, up, dn, level, start, stop)))
    if not rows:
        raise MeasureError("no div edge has a ref edge and a whole period in the record")
    return np.array(rows)


def balance_zero(errors, currents, points=FIT_POINTS):
    """Phase error at which the mean current into vctrl is zero, and the slope of the current there.

    The current must fall through zero once as the phase error rises, since a lagging div lengthens
    the up pulse, which draws charge from vctrl. The zero comes from a line fitted to the points
    either side of the crossing, and must lie inside the sweep.
    """
    errors = measure.increasing(errors, "errors", 2)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != errors.shape or not np.all(np.isfinite(currents)):
        raise MeasureError("currents must be finite and match the errors")
    falls = np.flatnonzero((currents[:-1] > 0) & (currents[1:] <= 0))
    rises = np.flatnonzero((currents[:-1] <= 0) & (currents[1:] > 0))
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"the current crosses zero {len(falls) + len(rises)} times in a sweep from "
                           f"{errors[0] * 1e12:.4g} to {errors[-1] * 1e12:.4g} ps, not falling once")
    index = falls[0]
    chosen = slice(max(index + 1 - points, 0), min(index + 1 + points, len(errors)))
    slope, offset = np.polyfit(errors[chosen], currents[chosen], 1)
    if not slope < 0:
        raise MeasureError(f"the current rises with the phase error near its zero ({slope:.4g} A/s)")
    zero = -offset / slope
    if not errors[0] <= zero <= errors[-1]:
        raise MeasureError(f"the fitted zero at {zero * 1e12:.4g} ps lies outside the sweep")
    return float(zero), float(slope)


def split(total_s, same_edges_s, slope, leak_a, up_a, down_a, overlap_s, period):
    """Terms of the static phase error, each in seconds of div lagging ref.

    total_s and same_edges_s are the balance points with ref through 50 ohm and with ref from a twin
    of the divider; the slope is that of the mean vctrl current against the phase error at the
    total's zero, leak_a the current into vctrl with the PFD idle, up_a and down_a the pump's held
    currents, overlap_s the time up and dn are both asserted at the balance point.
    """
    if not slope < 0:
        raise MeasureError(f"slope {slope:.4g} A/s does not fall")
    pump_a = -slope * period
    terms = {
        "receiver": total_s - same_edges_s,
        "mismatch": (down_a - up_a) * overlap_s / pump_a,
        "leakage": leak_a * period / pump_a,
    }
    terms["sum"] = sum(terms.values())
    terms["switching"] = total_s - terms["sum"]
    terms["total"] = total_s
    terms["pump_a"] = pump_a
    return terms
