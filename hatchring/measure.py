"""Clock and loop measurements on simulated waveforms and edge times."""

import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot be judged, for example because it has too few edges."""


_DIRECTIONS = {"rise": "rise", "rising": "rise", "fall": "fall", "falling": "fall"}


def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if len(array) < minimum:
        raise MeasureError(f"{name} has {len(array)} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    return array


def trace(time, value, name="value"):
    time = increasing(time, "time", 2)
    value = _vector(value, name, 2)
    if len(value) != len(time):
        raise MeasureError(f"{name} has {len(value)} samples against {len(time)} times")
    return time, value


def crossings(time, value, level, direction):
    """Times where value crosses level in the given direction ("rise" or "fall"), interpolated linearly."""
    time, value = trace(time, value)
    try:
        direction = _DIRECTIONS[direction]
    except KeyError:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}") from None
    if not math.isfinite(level):
        raise MeasureError("level is not finite")

    # a sample exactly at the level counts as above it
    offset = value - level
    above = offset >= 0
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    edges = increasing(edges, "edges", 2)
    return np.diff(edges)


def period_jitter_pp(edges):
    """Peak-to-peak spread of the periods between successive edges."""
    edges = increasing(edges, "edges", 3)
    spans = np.diff(edges)
    return float(spans.max() - spans.min())


def regular_periods(edges, tolerance=0.25):
    """Periods of a clock, refusing any that lies more than tolerance from the median period.

    A lost or an extra pulse shows as one period near double or half the
    others, and every figure taken from such edges would be wrong.
    """
    spans = periods(edges)
    median = float(np.median(spans))
    off = np.abs(spans - median) > tolerance * median
    if np.any(off):
        index = int(np.argmax(off))
        raise MeasureError(
            f"period of {spans[index]:.4g} s after the edge at {edges[index]:.6g} s is more than "
            f"{tolerance:.0%} from the median {median:.4g} s (lost or extra edge)")
    return spans


def duty_cycle(time, value, level, least_periods=1):
    """High time over whole periods (rising edge to rising edge), in percent."""
    time, value = trace(time, value)
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    if len(rising) < least_periods + 1:
        raise MeasureError(
            f"{len(rising)} rising crossings of {level:g}, at least {least_periods + 1} are needed")

    # crossings of one level alternate, so a falling edge lies between every two rising edges
    following = falling[np.searchsorted(falling, rising[:-1])]
    high = np.sum(following - rising[:-1])
    return float(100.0 * high / (rising[-1] - rising[0]))


def pair_edges(ref_edges, div_edges):
    """Pair every div edge with its nearest ref edge, one to one.

    A div edge must lie within half a reference period of its ref edge, and
    no ref edge between the first and the last pair may be left unpaired.
    Ref edges beyond either end of the div edges are dropped.
    """
    ref = increasing(ref_edges, "ref_edges", 2)
    div = increasing(div_edges, "div_edges", 1)

    upper = np.clip(np.searchsorted(ref, div), 1, len(ref) - 1)
    lower = upper - 1
    nearest = np.where(div - ref[lower] <= ref[upper] - div, lower, upper)
    error = div - ref[nearest]

    # outside the span of ref edges the gap on the far side stands in
    gaps = np.diff(ref)
    after = np.where(nearest < len(gaps), nearest, nearest - 1)
    before = np.where(nearest > 0, nearest - 1, nearest)
    gap = np.where(error >= 0, gaps[after], gaps[before])
    far = np.abs(error) >= gap / 2
    if np.any(far):
        index = int(np.argmax(far))
        raise MeasureError(
            f"div edge at {div[index]:.6g} s has no ref edge within half a period")

    if np.any(np.diff(nearest) == 0):
        index = int(np.argmax(np.diff(nearest) == 0))
        raise MeasureError(f"two div edges pair with the ref edge at {ref[nearest[index]]:.6g} s")
    if np.any(np.diff(nearest) > 1):
        index = int(np.argmax(np.diff(nearest) > 1))
        raise MeasureError(f"ref edge at {ref[nearest[index] + 1]:.6g} s has no div edge")
    return [(float(ref[r]), float(d)) for r, d in zip(nearest, div)]


def static_phase_error(ref_edges, div_edges):
    """Mean of (div edge - its ref edge) in seconds, positive when div lags."""
    pairs = pair_edges(ref_edges, div_edges)
    return float(np.mean([d - r for r, d in pairs]))


def spur_dbc(edges, f_ref):
    """Reference spur in dBc, from the phase modulation of a clock's edge times.

    The straight line through the edges and the tone at f_ref are fitted
    together by least squares, so that a window holding a fractional number of
    reference periods does not leak the tone into the line. The peak time error
    tau of the tone gives beta = 2 pi f_clock tau and a sideband of beta / 2.
    Returns -inf for edges with no tone at all. A period more than 25% from
    the median (a lost or extra pulse) is refused.
    """
    edges = increasing(edges, "edges", 2)
    regular_periods(edges)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise MeasureError(f"f_ref must be positive, not {f_ref!r}")
    span = edges[-1] - edges[0]
    if span * f_ref < 3:
        raise MeasureError(
            f"edges span {span * f_ref:.3g} reference periods, at least 3 are needed")
    f_clock = (len(edges) - 1) / span
    if f_clock <= 2 * f_ref:
        raise MeasureError(
            f"clock at {f_clock:.4g} Hz is too slow to sample a tone at {f_ref:.4g} Hz")

    # fit on centred, scaled columns to keep the normal equations well conditioned
    count = np.arange(len(edges), dtype=float)
    count = (count - count.mean()) / len(edges)
    angle = 2 * math.pi * f_ref * (edges - edges[0])
    design = np.column_stack([np.ones_like(count), count, np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(design, edges - edges[0], rcond=None)
    if rank < 4:
        raise MeasureError("edge times cannot separate the tone from the straight line")

    tau_peak = math.hypot(solution[2], solution[3])
    if tau_peak == 0:
        return float("-inf")
    beta = 2 * math.pi * f_clock * tau_peak
    return 20 * math.log10(beta / 2)


def locked(phase_errors, tolerance):
    """True when every phase error lies within plus or minus tolerance."""
    errors = _vector(phase_errors, "phase_errors", 1)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance!r}")
    return bool(np.max(np.abs(errors)) <= tolerance)


def settling_time(times, phase_errors, tolerance):
    """First time from which |error| stays within tolerance to the end of the record."""
    times = increasing(times, "times", 1)
    errors = _vector(phase_errors, "phase_errors", 1)
    if len(errors) != len(times):
        raise MeasureError(f"{len(errors)} phase errors against {len(times)} times")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance!r}")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if len(outside) == 0:
        return float(times[0])
    last = int(outside[-1])
    if last == len(errors) - 1:
        raise MeasureError(
            f"phase error {errors[-1]:.4g} is outside {tolerance:.4g} at the end of the record")
    return float(times[last + 1])


def require_record(time, stop, step):
    """Refuse a record whose last sample comes before stop less one step."""
    time = increasing(time, "time", 2)
    if not (math.isfinite(stop) and math.isfinite(step) and step > 0):
        raise MeasureError(f"stop {stop!r} and step {step!r} must be finite, the step positive")
    if time[-1] < stop - step:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time {stop:.6g} s")
    return time


def time_average(time, value):
    """Time average over the window (trapezoidal)."""
    time, value = trace(time, value, "value")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def average_power(time, current, voltage):
    """Time average of voltage times current over the window (trapezoidal)."""
    time, current = trace(time, current, "current")
    if np.ndim(voltage) == 0:
        voltage = np.full_like(current, float(voltage))
    time, voltage = trace(time, voltage, "voltage")
    return float(np.trapezoid(voltage * current, time) / (time[-1] - time[0]))


def window_counts(edges, starts, length):
    """Edges in each window [start, start + length), as a counter clocked by the edges would read them."""
    edges = _vector(edges, "edges", 0)
    starts = increasing(starts, "starts")
    if not (math.isfinite(length) and length > 0):
        raise MeasureError(f"window length {length!r} must be finite and positive")
    if np.any(np.diff(starts) < length):
        raise MeasureError("windows overlap")
    return [int(np.count_nonzero((edges >= start) & (edges < start + length))) for start in starts]
