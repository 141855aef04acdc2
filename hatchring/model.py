"""Phase-domain model of the hatchring loop, stepped from one reference edge to the next."""

import cmath
import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hatchring import measure

BANDS = ("0", "1", "2", "3")
LOCK_TOLERANCE = 100e-12

# the band search counts div edges over this many reference cycles and aims at as many
CAL_WINDOW_CYCLES = 64

# the vbn term is a dip (positive share) or, where vreg moves with the ring's current, a rise
MAX_VBN_SHARE = 10

# integration step of the oscillator phase between events
PHASE_STEP = 50e-12

# calibration settles when vctrl stays within this of vcal
CAL_SETTLED_V = 2e-3
CAL_GRID = 1e-9


class ModelError(ValueError):
    """Parameters or controls that the model cannot use."""


# parameters

def _number(data, key, positive=True):
    if key not in data:
        raise ModelError(f"parameter {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {key} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {key} is not finite")
    if positive and value <= 0:
        raise ModelError(f"parameter {key} must be positive, not {value!r}")
    return value


def _curve(data, key, minimum_points):
    """Tables of a parameter by band, for the bands that were measured."""
    if key not in data:
        raise ModelError(f"parameter {key} is missing")
    table = data[key]
    if not isinstance(table, dict) or not table:
        raise ModelError(f"parameter {key} must hold tables by band")
    if not set(table) <= set(BANDS):
        raise ModelError(f"parameter {key} holds bands other than {', '.join(BANDS)}")
    curves = {}
    for band in sorted(table):
        try:
            points = np.asarray(table[band], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{key} band {band} is not a table of numbers") from None
        if points.ndim != 2 or points.shape[1] != 2 or len(points) < minimum_points:
            raise ModelError(f"{key} band {band} needs at least {minimum_points} [vctrl, value] pairs")
        if not np.all(np.isfinite(points)):
            raise ModelError(f"{key} band {band} holds a value that is not finite")
        if np.any(np.diff(points[:, 0]) <= 0):
            raise ModelError(f"{key} band {band} must have vctrl ascending")
        if np.any(points[:, 1] <= 0):
            raise ModelError(f"{key} band {band} holds a value that is not positive")
        curves[int(band)] = (points[:, 0].copy(), points[:, 1].copy())
    return curves


@dataclass
class Parameters:
    f_ref_hz: float
    vreg_v: float
    vcal_v: float
    cal_resistance_ohm: float
    cal_sink_a: float
    cal_source_a: float
    tuning: dict
    pump_up_a: dict
    pump_down_a: dict
    r_ohm: float
    c1_f: float
    c2_f: float
    reset_s: float
    vreg_sensitivity_hz_per_v: float
    ripple_transfer: np.ndarray = field(repr=False)
    vbn_share: float = 0.0
    vbn_lag_s: float = 0.0
    vbn_rise_s: float = 0.0
    # the tap's reading with each band's ring on vreg; without it every band takes vcal_v
    vcal_band_v: tuple = None
    # each band's ring run at its own tap reading; without it the tuning curves give the frequency there
    f_tap_band_hz: tuple = None
    # delays from the ring to div and to clk_out against the clock path's supply pin and against its
    # quiet branch, and the branch's transfer from the pin; without a transfer the branch is the pin
    divider_delay_s_per_v: float = 0.0
    retimer_delay_s_per_v: float = 0.0
    buffer_delay_s_per_v: float = 0.0
    clock_supply_transfer: np.ndarray = field(default=None, repr=False)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters must be a mapping")
        if data.get("ripple_transfer") is None:
            raise ModelError("parameter ripple_transfer is missing")
        ripple = _transfer(data, "ripple_transfer")
        parameters = cls(
            f_ref_hz=_number(data, "f_ref_hz"),
            vreg_v=_number(data, "vreg_v"),
            vcal_v=_number(data, "vcal_v"),
            cal_resistance_ohm=_number(data, "cal_resistance_ohm"),
            cal_sink_a=_number(data, "cal_sink_a"),
            cal_source_a=_number(data, "cal_source_a"),
            tuning=_curve(data, "tuning", 2),
            pump_up_a=_curve(data, "pump_up_a", 1),
            pump_down_a=_curve(data, "pump_down_a", 1),
            r_ohm=_number(data, "r_ohm"),
            c1_f=_number(data, "c1_f"),
            c2_f=_number(data, "c2_f"),
            reset_s=_number(data, "reset_s"),
            vreg_sensitivity_hz_per_v=_number(data, "vreg_sensitivity_hz_per_v", positive=False),
            ripple_transfer=ripple,
        )

        # the vbn lag is optional, and a loop without it follows vctrl at once
        keys = ("vbn_share", "vbn_lag_s", "vbn_rise_s")
        if any(key in data for key in keys):
            for key in keys:
                setattr(parameters, key, _number(data, key, positive=False))
            if not abs(parameters.vbn_share) <= MAX_VBN_SHARE:
                raise ModelError(f"vbn_share {parameters.vbn_share!r} lies outside +/-{MAX_VBN_SHARE}")
            longest = 50 / parameters.f_ref_hz
            if not 0 <= parameters.vbn_rise_s <= parameters.vbn_lag_s < longest:
                raise ModelError(f"vbn_rise_s {parameters.vbn_rise_s!r} and vbn_lag_s {parameters.vbn_lag_s!r} "
                                 f"must be ordered and within {longest:g} s")
        for key in DELAY_KEYS:
            if key in data:
                setattr(parameters, key, _number(data, key, positive=False))
        if data.get("clock_supply_transfer") is not None:
            parameters.clock_supply_transfer = _transfer(data, "clock_supply_transfer")
        if "vcal_band_v" in data:
            readings = data["vcal_band_v"]
            if not isinstance(readings, (list, tuple)) or len(readings) != 4:
                raise ModelError("vcal_band_v needs one reading for each of the four bands")
            parameters.vcal_band_v = tuple(_number({"vcal_band_v": value}, "vcal_band_v") for value in readings)
            if max(parameters.vcal_band_v) >= parameters.vreg_v:
                raise ModelError(f"vcal_band_v {parameters.vcal_band_v} must lie below vreg_v {parameters.vreg_v}")
        if "f_tap_band_hz" in data:
            readings = data["f_tap_band_hz"]
            if not isinstance(readings, (list, tuple)) or len(readings) != 4:
                raise ModelError("f_tap_band_hz needs one frequency for each of the four bands")
            parameters.f_tap_band_hz = tuple(_number({"f_tap_band_hz": value}, "f_tap_band_hz") for value in readings)

        # a set that holds the tuning of some bands needs every band's tap frequency for the band pick
        unmeasured = [band for band in range(4) if band not in parameters.tuning]
        if unmeasured and parameters.f_tap_band_hz is None:
            raise ModelError(f"parameter tuning lacks bands {', '.join(map(str, unmeasured))}, "
                             "so f_tap_band_hz must give every band's tap frequency")
        if sorted(parameters.pump_up_a) != sorted(parameters.pump_down_a):
            raise ModelError("pump_up_a and pump_down_a must hold the same bands")
        untuned = sorted(set(parameters.pump_up_a) - set(parameters.tuning))
        if untuned:
            raise ModelError(f"the pump was swept in bands {', '.join(map(str, untuned))}, whose tuning is missing")
        if parameters.vcal_v >= parameters.vreg_v:
            raise ModelError(f"vcal_v {parameters.vcal_v} must lie below vreg_v {parameters.vreg_v}")
        if parameters.reset_s >= 0.5 / parameters.f_ref_hz:
            raise ModelError(f"reset_s {parameters.reset_s} is not short against the reference period")
        return parameters

    def to_dict(self):
        def table(curves):
            return {str(band): [[float(v), float(y)] for v, y in zip(*curves[band])] for band in sorted(curves)}

        return {
            "f_ref_hz": self.f_ref_hz, "vreg_v": self.vreg_v, "vcal_v": self.vcal_v,
            "cal_resistance_ohm": self.cal_resistance_ohm, "cal_sink_a": self.cal_sink_a,
            "cal_source_a": self.cal_source_a,
            "tuning": table(self.tuning), "pump_up_a": table(self.pump_up_a), "pump_down_a": table(self.pump_down_a),
            "r_ohm": self.r_ohm, "c1_f": self.c1_f, "c2_f": self.c2_f, "reset_s": self.reset_s,
            "vreg_sensitivity_hz_per_v": self.vreg_sensitivity_hz_per_v,
            "ripple_transfer": [[float(value) for value in row] for row in self.ripple_transfer],
            "vbn_share": self.vbn_share, "vbn_lag_s": self.vbn_lag_s, "vbn_rise_s": self.vbn_rise_s,
            **({} if self.vcal_band_v is None else {"vcal_band_v": list(self.vcal_band_v)}),
            **({} if self.f_tap_band_hz is None else {"f_tap_band_hz": list(self.f_tap_band_hz)}),
            **{key: getattr(self, key) for key in DELAY_KEYS if getattr(self, key) != 0.0},
            **({} if self.clock_supply_transfer is None else
               {"clock_supply_transfer": [[float(value) for value in row] for row in self.clock_supply_transfer]}),
        }


def load_parameters(path, corner):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        corner_data = document["corners"][corner]
    except (KeyError, TypeError):
        reason = document.get("failed", {}).get(corner) if isinstance(document, dict) else None
        raise ModelError(f"{path}: no corner {corner!r}" + (f" ({reason})" if reason else "")) from None
    return Parameters.from_dict(corner_data)


def _band(band):
    if band not in (0, 1, 2, 3):
        raise ModelError(f"band must be 0 to 3, not {band!r}")
    return band


def _divide(divide):
    if divide not in range(10, 15):
        raise ModelError(f"divide must be 10 to 14, not {divide!r}")
    return divide


# oscillator and pump curves

def _interpolate(curve, vctrl):
    """Piecewise linear through the measured points, continued along the end segments."""
    volts, values = curve
    vctrl = np.asarray(vctrl, dtype=float)
    if len(volts) == 1:
        return np.full_like(vctrl, values[0])
    inside = np.interp(vctrl, volts, values)
    low_slope = (values[1] - values[0]) / (volts[1] - volts[0])
    high_slope = (values[-1] - values[-2]) / (volts[-1] - volts[-2])
    below = values[0] + low_slope * (vctrl - volts[0])
    above = values[-1] + high_slope * (vctrl - volts[-1])
    return np.where(vctrl < volts[0], below, np.where(vctrl > volts[-1], above, inside))


def frequency(p, band, vctrl):
    """Ring frequency in Hz of the band at vctrl, clamped to [0, vreg]."""
    band = _band(band)
    if band not in p.tuning:
        raise ModelError(f"band {band}'s tuning was not measured")
    clamped = np.clip(vctrl, 0.0, p.vreg_v)
    result = np.maximum(_interpolate(p.tuning[band], clamped), 0.0)
    return float(result) if np.ndim(result) == 0 else result


def pump_currents(p, band, vctrl):
    """Magnitudes of the current with up asserted (discharging vctrl) and with dn asserted (charging it)."""
    clamped = float(np.clip(vctrl, 0.0, p.vreg_v))
    band = _band(band)
    if band not in p.pump_up_a:
        raise ModelError(f"band {band}'s pump currents were not measured")
    up = float(_interpolate(p.pump_up_a[band], clamped))
    down = float(_interpolate(p.pump_down_a[band], clamped))
    return max(up, 0.0), max(down, 0.0)


def lock_voltage(p, band, target_hz):
    """vctrl at which the band runs at target_hz, found on the curve clamped to [0, vreg]."""
    low, high = 0.0, p.vreg_v
    f_low, f_high = frequency(p, band, low), frequency(p, band, high)
    if not f_high < target_hz < f_low:
        raise ModelError(
            f"band {band} spans {f_high / 1e6:.1f} to {f_low / 1e6:.1f} MHz and cannot reach {target_hz / 1e6:.1f} MHz")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if frequency(p, band, middle) > target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _slope(p, band, vctrl):
    """Local df/dvctrl from a parabola through the three measured points nearest vctrl."""
    volts, values = p.tuning[band]
    if len(volts) < 3:
        return float((values[-1] - values[0]) / (volts[-1] - volts[0]))
    nearest = np.sort(np.argsort(np.abs(volts - vctrl))[:3])
    coefficients = np.polyfit(volts[nearest], values[nearest], 2)
    return float(np.polyval(np.polyder(coefficients), vctrl))


# linear loop

@dataclass
class Linear:
    vctrl_lock_v: float
    kvco_hz_per_v: float
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    divide: int
    f_ref_hz: float
    fc_hz: float = float("nan")
    phase_margin_deg: float = float("nan")
    bandwidth_hz: float = float("nan")
    vreg_sensitivity_hz_per_v: float = 0.0
    vbn_share: float = 0.0
    vbn_lag_s: float = 0.0
    vbn_rise_s: float = 0.0

    @property
    def zero_s(self):
        return self.r_ohm * self.c1_f

    @property
    def pole_s(self):
        return self.r_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)

    @property
    def delay_s(self):
        return 0.5 / self.f_ref_hz


def _filter_impedance(lin, s):
    return (1 + s * lin.zero_s) / (s * (lin.c1_f + lin.c2_f) * (1 + s * lin.pole_s))


def _tuning_lag(lin, s):
    """Tuning gain relative to its DC value, with the vbn share lost between the rise and the lag."""
    return 1 - lin.vbn_share * (1 / (1 + s * lin.vbn_rise_s) - 1 / (1 + s * lin.vbn_lag_s))


def open_loop(lin, f):
    """G(j 2 pi f) of the phase loop at the PFD, with the PFD's sampling delay of half a reference period."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (lin.icp_a * lin.kvco_hz_per_v * _filter_impedance(lin, s) * _tuning_lag(lin, s) / (lin.divide * s)
            * np.exp(-s * lin.delay_s))


def _phase_margin(lin, fc):
    omega = 2 * math.pi * fc
    lead = math.atan(omega * lin.zero_s) - math.atan(omega * lin.pole_s)
    lag = cmath.phase(_tuning_lag(lin, 1j * omega))
    return math.degrees(lead + lag - omega * lin.delay_s)


def _crossover(lin):
    low, high = 1.0, lin.f_ref_hz
    if abs(open_loop(lin, high)) > 1:
        raise ModelError("open-loop gain stays above 1 up to the reference frequency")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(lin, middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def linear_loop(icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, f_ref_hz, vctrl_lock_v=float("nan"),
                vreg_sensitivity_hz_per_v=0.0, vbn_share=0.0, vbn_lag_s=0.0, vbn_rise_s=0.0):
    lin = Linear(vctrl_lock_v=vctrl_lock_v, kvco_hz_per_v=abs(kvco_hz_per_v), icp_a=icp_a, r_ohm=r_ohm,
                 c1_f=c1_f, c2_f=c2_f, divide=divide, f_ref_hz=f_ref_hz,
                 vreg_sensitivity_hz_per_v=vreg_sensitivity_hz_per_v, vbn_share=vbn_share, vbn_lag_s=vbn_lag_s,
                 vbn_rise_s=vbn_rise_s)
    lin.fc_hz = _crossover(lin)
    lin.bandwidth_hz = lin.fc_hz
    lin.phase_margin_deg = _phase_margin(lin, lin.fc_hz)
    return lin


def linearise(p, band, divide=12):
    band, divide = _band(band), _divide(divide)
    vctrl = lock_voltage(p, band, p.f_ref_hz * divide)
    up, down = pump_currents(p, band, vctrl)
    return linear_loop(0.5 * (up + down), _slope(p, band, vctrl), p.r_ohm, p.c1_f, p.c2_f, divide, p.f_ref_hz,
                       vctrl, p.vreg_sensitivity_hz_per_v, p.vbn_share, p.vbn_lag_s, p.vbn_rise_s)


def transfers(lin, f):
    """Closed-loop transfer of each noise source to the output phase in rad."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    loop = open_loop(lin, f)
    error = 1 / (1 + loop)
    vco_gain = 2 * np.pi * lin.kvco_hz_per_v * _tuning_lag(lin, s) / s
    impedance = _filter_impedance(lin, s)
    divider = (lin.c1_f / (lin.c1_f + lin.c2_f)) / (1 + s * lin.pole_s)
    return {
        "reference": lin.divide * loop * error,
        "divider": lin.divide * loop * error,
        "pump": impedance * vco_gain * error,
        "resistor": divider * vco_gain * error,
        "vctrl": vco_gain * error,
        "vco": error,
        "vreg": 2 * np.pi * lin.vreg_sensitivity_hz_per_v / s * error,
    }


# filter between events

def _filter_matrix(p, current, cal):
    """State [vctrl, vzero] obeys d/dt x = a x + b with the pump current into vctrl and the cal gate."""
    conductance = 1 / p.r_ohm
    a = np.array([[-conductance / p.c2_f, conductance / p.c2_f],
                  [conductance / p.c1_f, -conductance / p.c1_f]])
    b = np.array([current / p.c2_f, 0.0])
    if cal:
        a[0, 0] -= 1 / (p.cal_resistance_ohm * p.c2_f)
        b[0] += p.vcal_v / (p.cal_resistance_ohm * p.c2_f)
    return a, b


def _cal_mode(p, vctrl):
    """-1 while the buffer sinks its limit, 1 while it sources its limit, 0 on the linear part."""
    linear = (p.vcal_v - np.asarray(vctrl, dtype=float)) / p.cal_resistance_ohm
    return np.where(linear < -p.cal_sink_a, -1, np.where(linear > p.cal_source_a, 1, 0))


def _cal_drive(p, mode):
    """Pump-like current and whether the linear gate applies, for a mode of the calibration buffer."""
    if mode < 0:
        return -p.cal_sink_a, False
    if mode > 0:
        return p.cal_source_a, False
    return 0.0, True


def _cal_switch(p, state, offsets, levels=None):
    """First offset at which vctrl leaves the buffer's present mode, or None; the state there lies past the edge.

    levels, when given, are vctrl at the offsets in the present mode, as _relax gives them.
    """
    mode = int(_cal_mode(p, state[0]))
    current, linear = _cal_drive(p, mode)
    if levels is None:
        levels = _relax(p, state, current, linear, offsets)[:, 0]
    changed = np.flatnonzero(_cal_mode(p, levels) != mode)
    if len(changed) == 0:
        return None
    index = int(changed[0])
    low, high = (float(offsets[index - 1]) if index else 0.0), float(offsets[index])
    while high - low > 1e-15 * max(1.0, high / 1e-6):
        middle = 0.5 * (low + high)
        if int(_cal_mode(p, _relax(p, state, current, linear, middle)[0, 0])) != mode:
            high = middle
        else:
            low = middle
    return high


def calibration_path(p, start_v, times, band=None):
    """vctrl at each time from both capacitors at start_v, cal asserted and the pump off.

    With a band, the gate pulls vctrl to that band's tap reading, else to vcal_v.
    """
    if band is not None:
        p = replace(p, vcal_v=band_vcal(p, band))
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or times[0] < 0 or np.any(np.diff(times) < 0):
        raise ModelError("calibration times must be ascending from 0")
    level = float(np.clip(start_v, 0.0, p.vreg_v))
    state, now = np.array([level, level]), 0.0
    levels = np.empty_like(times)
    done = 0
    while done < len(times):
        offsets = times[done:] - now
        switch = _cal_switch(p, state, offsets)
        current, linear = _cal_drive(p, int(_cal_mode(p, state[0])))
        if switch is None:
            levels[done:] = _relax(p, state, current, linear, offsets)[:, 0]
            break
        inside = done + int(np.searchsorted(offsets, switch, side="left"))
        if inside > done:
            levels[done:inside] = _relax(p, state, current, linear, offsets[:inside - done])[:, 0]
        state = np.clip(_relax(p, state, current, linear, switch)[0], 0.0, p.vreg_v)
        now += switch
        done = inside
    return np.clip(levels, 0.0, p.vreg_v)


def calibration_settling_time(p, start_v=None, tolerance_v=CAL_SETTLED_V):
    """Time for vctrl to come from start_v (vreg if absent) to within tolerance_v of vcal and stay there."""
    start = p.vreg_v if start_v is None else float(start_v)
    if not tolerance_v > 0:
        raise ModelError(f"settling tolerance must be positive, not {tolerance_v!r}")
    if abs(start - p.vcal_v) <= tolerance_v:
        return 0.0

    # the slew at the smaller limit, then thirty time constants of the slow pole
    capacitance = p.c1_f + p.c2_f
    slew = capacitance * abs(start - p.vcal_v) / min(p.cal_sink_a, p.cal_source_a)
    horizon = 2 * slew + 30 * (p.r_ohm + p.cal_resistance_ohm) * capacitance
    times = np.arange(0.0, horizon + CAL_GRID, CAL_GRID)
    away = np.abs(calibration_path(p, start, times) - p.vcal_v) > tolerance_v
    if away[-1]:
        raise ModelError(f"vctrl is still {tolerance_v * 1e3:g} mV or more from vcal after {horizon * 1e6:.3g} us")
    last = int(np.flatnonzero(away)[-1])

    # the crossing inside the last grid step, on a grid a thousand times finer
    fine = np.linspace(times[last], times[last + 1], 1001)
    away = np.abs(calibration_path(p, start, np.concatenate([[0.0], fine]))[1:] - p.vcal_v) > tolerance_v
    return float(fine[np.flatnonzero(away)[-1] + 1])


_EIGEN = {}


def _eigen(p, a, cal):
    key = (id(p), p.r_ohm, p.c1_f, p.c2_f, p.cal_resistance_ohm, cal)
    if key not in _EIGEN:
        eigenvalues, vectors = np.linalg.eig(a)
        if len(_EIGEN) > 64:
            _EIGEN.clear()
        _EIGEN[key] = (eigenvalues.real, vectors.real, np.linalg.inv(vectors.real))
    return _EIGEN[key]


def _relax(p, state, current, cal, durations):
    """Exact solution x(t) = x0 + t phi(a t) (a x0 + b) at each duration, phi(z) = (e^z - 1) / z."""
    a, b = _filter_matrix(p, current, cal)
    eigenvalues, vectors, inverse = _eigen(p, a, cal)
    durations = np.atleast_1d(np.asarray(durations, dtype=float))
    z = np.outer(durations, eigenvalues)
    phi = np.where(np.abs(z) < 1e-12, 1.0, np.expm1(z) / np.where(z == 0, 1.0, z)) * durations[:, None]
    drive = inverse @ (a @ state + b)
    return state + (phi * drive) @ vectors.T


DELAY_KEYS = ("divider_delay_s_per_v", "retimer_delay_s_per_v", "buffer_delay_s_per_v")


def _transfer(data, key):
    """A [f_hz, magnitude, phase_deg] table with frequencies ascending."""
    try:
        table = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{key} is not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ModelError(f"{key} needs [f_hz, magnitude, phase_deg] rows")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise ModelError(f"{key} must have positive frequencies ascending")
    return table


def _through(table, name, f, amplitude, phase_deg):
    """A tone (f_hz, amplitude, phase_deg) through a measured transfer, with its phase in radians."""
    if not table[0, 0] <= f <= table[-1, 0]:
        raise ModelError(f"ripple at {f:g} Hz lies outside {name}'s measured transfer")
    magnitude = float(np.interp(math.log(f), np.log(table[:, 0]), table[:, 1]))
    shift = float(np.interp(math.log(f), np.log(table[:, 0]), np.unwrap(np.radians(table[:, 2]))))
    return f, amplitude * magnitude, math.radians(phase_deg) + shift


def _tone_sum(tones, times):
    """Sum of (f_hz, amplitude, phase_rad) sines at times."""
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    for f, amplitude, phase in tones:
        total += amplitude * np.sin(2 * np.pi * f * times + phase)
    return total


class Loop:
    """The loop from one reference edge to the next: PFD, pump, filter, oscillator and divider."""

    def __init__(self, p, band, divide, vctrl, pump_enabled=True, cal=False, phase_error_s=0.0, ripple=(),
                 drift=None, first_count=None):
        self.p = p
        # in calibration the gate pulls vctrl to the tap's reading with the present band's ring on vreg
        self._taps = [p if p.vcal_band_v is None else replace(p, vcal_v=band_vcal(p, index)) for index in range(4)]
        self.band = _band(band)
        self.divide = _divide(divide)
        self.pump_enabled = bool(pump_enabled)
        self.cal = bool(cal)
        self.period = 1 / p.f_ref_hz
        if not abs(phase_error_s) < self.period / 2:
            raise ModelError(f"phase error {phase_error_s} must lie within half a reference period")
        self._ripple = [(float(f), float(a), float(phase)) for f, a, phase in ripple]
        self._ripple_vreg = [_through(p.ripple_transfer, "the regulator", *tone) for tone in self._ripple]
        self._ripple_pin = [(f, a, math.radians(phase)) for f, a, phase in self._ripple]
        if p.clock_supply_transfer is None:
            self._ripple_quiet = self._ripple_pin
        else:
            self._ripple_quiet = [_through(p.clock_supply_transfer, "the clock supply", *tone) for tone in self._ripple]
        self._drift = None
        if drift is not None:
            drift_times, drift_hz = (np.asarray(column, dtype=float) for column in drift)
            if drift_times.ndim != 1 or drift_times.shape != drift_hz.shape or len(drift_times) < 2 \
                    or np.any(np.diff(drift_times) <= 0) or not np.all(np.isfinite(drift_hz)):
                raise ModelError("drift needs ascending times and finite frequencies of equal length")
            self._drift = (drift_times, drift_hz)

        level = float(np.clip(vctrl, 0.0, p.vreg_v))
        self._state = np.array([level, level])
        self._rising = self._lagging = level
        self._up = self._down = False
        self._reset_end = None
        self._next_count = self.divide
        if first_count is not None:
            # a retimed first div edge comes one clock early, give or take the period's drift
            if not self.divide - 1.5 <= first_count <= self.divide + 1.5:
                raise ModelError(f"first_count {first_count!r} must lie within one and a half cycles of the modulus")
            self._next_count = float(first_count)
        self.div_edges = []

        # start before the first pair, so an early div edge charges vctrl before the ref edge
        self.time = 0.0
        self._now = min(0.0, phase_error_s)
        self._cycles_left = frequency(p, self.band, level) * max(phase_error_s, 0.0)
        if phase_error_s <= 0:
            self._cycles_left = 0.0
            self._div_edge(self._now)
        self._run(0.0)
        self._ref_edge(0.0)
        self.phase_error_s = float(phase_error_s)

    @property
    def vctrl(self):
        return float(self._state[0])

    def _vreg_ripple(self, times):
        return _tone_sum(self._ripple_vreg, times)

    def pin_ripple(self, times):
        """The ripple on the clock path's supply pin, which is the supply itself."""
        return _tone_sum(self._ripple_pin, times)

    def quiet_ripple(self, times):
        """The ripple on the clock path's quiet branch."""
        return _tone_sum(self._ripple_quiet, times)

    def div_delay(self, times):
        """Extra delay of div from the ring under the ripple."""
        return (self.p.divider_delay_s_per_v * self.pin_ripple(times)
                + self.p.retimer_delay_s_per_v * self.quiet_ripple(times))

    def set_controls(self, band=None, divide=None, pump_enabled=None, cal=None):
        if band is not None:
            self.band = _band(band)
        if divide is not None:
            # the counter loads the new modulus at its next div edge
            self.divide = _divide(divide)
        if pump_enabled is not None:
            self.pump_enabled = bool(pump_enabled)
        if cal is not None:
            self.cal = bool(cal)

    # pfd and pump

    def _current(self):
        if self.cal or not self.pump_enabled or not (self._up or self._down):
            return 0.0
        up, down = pump_currents(self.p, self.band, self._state[0])
        return (down if self._down else 0.0) - (up if self._up else 0.0)

    def _set(self, name, time):
        # an edge that arrives while the flip-flops are held in reset is lost
        if self._reset_end is not None:
            return
        setattr(self, name, True)
        if self._up and self._down:
            self._reset_end = time + self.p.reset_s

    def _ref_edge(self, time):
        self._set("_up", time)

    def _div_edge(self, time):
        self.div_edges.append(time)
        self._cycles_left = float(self._next_count)
        self._next_count = self.divide
        self._set("_down", time)

    # oscillator, divider and filter

    def _segment(self, end):
        """Advance to end or to the next div edge, whichever comes first; returns the time reached."""
        duration = end - self._now
        if duration <= 0:
            return end
        current, cal = self._current(), self.cal
        tap = self._taps[self.band]

        # the buffer limits the gate current, so the segment ends where vctrl leaves the present mode
        steps = max(8, int(math.ceil(duration / PHASE_STEP)))
        offsets = np.linspace(0.0, duration, steps + 1)
        states = None
        if cal:
            current, cal = _cal_drive(tap, int(_cal_mode(tap, self._state[0])))
            states = _relax(tap, self._state, current, cal, offsets)
            switch = _cal_switch(tap, self._state, offsets, states[:, 0])
            if switch is not None and switch < duration:
                duration, end = switch, self._now + switch
                steps = max(8, int(math.ceil(duration / PHASE_STEP)))
                offsets = np.linspace(0.0, duration, steps + 1)
                states = None
        if states is None:
            states = _relax(tap, self._state, current, cal, offsets)
        vctrl = np.clip(states[:, 0], 0.0, self.p.vreg_v)
        spans = np.diff(offsets)
        middle = 0.5 * (vctrl[1:] + vctrl[:-1])
        rising = self._follow(vctrl, spans, middle, self._rising, self.p.vbn_rise_s)
        lagging = self._follow(vctrl, spans, middle, self._lagging, self.p.vbn_lag_s)
        effective = vctrl - self.p.vbn_share * (rising - lagging)
        rate = frequency(self.p, self.band, effective)
        if self._drift is not None:
            rate = rate + np.interp(self._now + offsets, *self._drift)
        if self._ripple_vreg:
            rate = rate + self.p.vreg_sensitivity_hz_per_v * self._vreg_ripple(self._now + offsets)
        rate = np.maximum(rate, 0.0)
        cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * spans)])

        if cycles[-1] < self._cycles_left:
            self._cycles_left -= cycles[-1]
            reached = end
            self._state = states[-1]
            self._rising, self._lagging = float(rising[-1]), float(lagging[-1])
        else:
            index = int(np.searchsorted(cycles, self._cycles_left))
            index = min(max(index, 1), steps)
            fraction = (self._cycles_left - cycles[index - 1]) / (cycles[index] - cycles[index - 1])
            offset = offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1])
            reached = self._now + offset
            self._rising = float(np.interp(offset, offsets, rising))
            self._lagging = float(np.interp(offset, offsets, lagging))
            self._state = _relax(tap, self._state, current, cal, offset)[0]
            self._cycles_left = 0.0
        self._state = np.clip(self._state, 0.0, self.p.vreg_v)
        self._now = reached
        if self._cycles_left == 0.0:
            self._div_edge(reached)
        return reached

    def _follow(self, vctrl, spans, middle, start, lag):
        """vctrl through a first-order lag, stepped on the segment's grid (its spans and midpoints)."""
        lagging = np.empty_like(vctrl)
        lagging[0] = start
        if self.p.vbn_share == 0 or lag == 0:
            lagging[:] = vctrl
            return lagging
        decay = np.exp(-spans / lag)
        drive = (1 - decay) * middle

        # plain floats, since stepping numpy scalars one by one is several times slower; the drive is
        # (1 - weight) * value rounded once, so each step equals the plain recurrence to the last bit
        level = float(start)
        lagging[1:] = [level := weight * level + push for weight, push in zip(decay.tolist(), drive.tolist())]
        return lagging

    def _run(self, end):
        while self._now < end:
            stop = end
            if self._reset_end is not None and self._reset_end < stop:
                stop = self._reset_end
            self._segment(stop)
            if self._reset_end is not None and self._now >= self._reset_end:
                self._up = self._down = False
                self._reset_end = None

    def advance(self):
        """Simulate one reference period and return the div rising edges in it."""
        start, end = self.time, self.time + self.period
        count = len(self.div_edges)

        # the PFD sees div later by the divider's extra delay, as if ref came that much earlier
        arrival = end
        if self._ripple and (self.p.divider_delay_s_per_v or self.p.retimer_delay_s_per_v):
            arrival = end - float(self.div_delay(end))
        self._run(arrival)
        self._ref_edge(arrival)
        self.time = end
        new = self.div_edges[count:]
        if new:
            last = new[-1]
            nearest = start if last - start < end - last else end
            self.phase_error_s = last - nearest
        return list(new)


# runs

def _pair(ref_edges, div_edges):
    div = np.asarray(div_edges)
    if len(div) == 0:
        raise ModelError("the model gave no div edge")
    index = np.clip(np.searchsorted(div, ref_edges), 1, len(div) - 1)
    before, after = div[index - 1], div[index]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def simulate(p, band, divide, vctrl, phase_error_s, stop_s, ripple=(), drift=None, first_count=None):
    """Phase error (div minus ref) and vctrl at every reference edge from 0 to stop_s.

    drift is an optional (times, hz) table added to the ring's frequency, held at its ends, and
    first_count the ring cycles from the first div edge to the second, the modulus if absent.
    """
    loop = Loop(p, band, divide, vctrl, phase_error_s=phase_error_s, ripple=ripple, drift=drift,
                first_count=first_count)
    count = int(math.floor(stop_s * p.f_ref_hz + 1e-9))
    if count < 1:
        raise ModelError(f"stop time {stop_s} holds no reference period")
    times, levels = [0.0], [loop.vctrl]
    for _ in range(count):
        loop.advance()
        times.append(loop.time)
        levels.append(loop.vctrl)

    # one more period finds the div edge of the last ref edge when it lags
    loop.advance()
    times = np.array(times)
    errors = _pair(times, loop.div_edges)
    errors[0] = phase_error_s
    return times, errors, np.array(levels)


def square_ripple(peak_to_peak_v=0.05, f_hz=5e6, delay_s=60e-9, harmonics=9):
    """Tones (f_hz, amplitude_v, phase_deg) of a square wave that steps down by peak_to_peak_v at delay_s."""
    tones = []
    for order in range(1, harmonics + 1, 2):
        phase = math.degrees(-2 * math.pi * order * f_hz * delay_s) + 180.0
        tones.append((order * f_hz, 2 * peak_to_peak_v / (math.pi * order), phase))
    return tones


def clock_time_error(p, band, divide, vctrl, ripple, stop_s, window_s):
    """clk_out's time error against an ideal grid and the phase error at the PFD, peak to peak over the
    last window_s of a locked loop under ripple, sampled at the ring edges that end each division."""
    loop = Loop(p, band, divide, lock_voltage(p, band, divide * p.f_ref_hz) if vctrl is None else vctrl,
                ripple=ripple)
    count = int(math.floor(stop_s * p.f_ref_hz + 1e-9))
    for _ in range(count):
        loop.advance()
    ring = np.asarray(loop.div_edges, dtype=float)
    ring = ring[(ring >= stop_s - window_s) & (ring < stop_s)]
    if len(ring) < 4:
        raise ModelError(f"{len(ring)} div edges in the last {window_s * 1e9:g} ns")
    grid = ring[0] + np.arange(len(ring)) / p.f_ref_hz
    if np.max(np.abs(ring - grid)) > 0.25 / p.f_ref_hz:
        raise ModelError("the loop slips inside the window")
    clock = ring + p.buffer_delay_s_per_v * loop.quiet_ripple(ring) - grid
    pfd = ring + loop.div_delay(ring) - grid
    return {"clk_time_error_pp_s": float(np.ptp(clock)), "pfd_phase_error_pp_s": float(np.ptp(pfd))}


def settling_time(times, errors, tolerance_s=LOCK_TOLERANCE):
    """Time after the first edge from which |error| stays within tolerance; raises if it never does."""
    try:
        settled = measure.settling_time(times, errors, tolerance_s)
    except measure.MeasureError as error:
        raise ModelError(f"record never settles: {error}") from None
    return settled - float(times[0])


def band_vcal(p, band):
    """The tap's reading with the band's ring on vreg, which draws more tail current in the higher bands."""
    return p.vcal_v if p.vcal_band_v is None else p.vcal_band_v[band]


def tap_frequency(p, band):
    """The band's frequency with vctrl at its own tap reading, as calibration counts it.

    The ring run at the reading is taken where the set holds one, else the band's tuning curve there.
    """
    if p.f_tap_band_hz is not None:
        return p.f_tap_band_hz[_band(band)]
    return frequency(p, band, band_vcal(p, band))


def lock_time(p, band, divide=12, stop_s=40e-6):
    """Time from loop enable, preset band and vctrl at the band's vcal, until |phase error| stays within 100 ps."""
    times, errors, _ = simulate(p, band, divide, band_vcal(p, band), 0.0, stop_s)
    # a record that settles in its last microsecond has not shown that it stays
    if times[-1] - (settling_time(times, errors) + times[0]) < 1e-6:
        raise ModelError(f"band {band} does not lock within {stop_s * 1e6:g} us")
    return settling_time(times, errors)


def pulse_cycles(p, band, vctrl, edges, leads, times, step=10e-12):
    """Ring cycles gained, at times, when div leads ref by leads[k] at the ref edges edges[k], with the
    filter starting from vctrl and no vbn term; also the vbn term's own cycles for a share of one,
    by (lag, rise) on demand through the returned function."""
    grid = np.arange(0.0, float(np.max(times)) + step, step)
    current = np.zeros_like(grid)
    up, down = pump_currents(p, band, vctrl)
    for edge, lead in zip(edges, leads):
        ends = edge + p.reset_s
        current += np.where((grid >= edge - max(lead, 0.0)) & (grid < ends), down, 0.0)
        current -= np.where((grid >= edge - min(lead, 0.0)) & (grid < ends), up, 0.0)
    state = np.array([vctrl, vctrl])
    levels = np.empty_like(grid)
    for index, value in enumerate(current):
        levels[index] = state[0]
        state = _relax(p, state, value, False, step)[0]
    gain = (frequency(p, band, vctrl + 1e-3) - frequency(p, band, vctrl - 1e-3)) / 2e-3
    direct = np.interp(times, grid, np.cumsum(gain * (levels - vctrl)) * step)

    def lagged(lag):
        if lag == 0:
            return levels
        decay = math.exp(-step / lag)
        out = np.empty_like(levels)
        follow = vctrl
        for index, value in enumerate(levels):
            follow = decay * follow + (1 - decay) * value
            out[index] = follow
        return out

    cache = {}

    def term(lag, rise):
        for value in (lag, rise):
            if value not in cache:
                cache[value] = lagged(value)
        return np.interp(times, grid, np.cumsum(-gain * (cache[rise] - cache[lag])) * step)

    return direct, term


def fit_ring_lag(p, band, vctrl, edges, leads, times, cycles, grid):
    """Share, lag and rise of the vbn term that best give the measured cycles after the PFD pulses."""
    direct, term = pulse_cycles(p, band, vctrl, edges, leads, times)
    cycles = np.asarray(cycles, dtype=float)
    best = None
    for lag in grid:
        for rise in np.concatenate([[0.0], grid[grid < lag]]):
            shape = term(lag, rise)
            share = float(np.dot(shape, cycles - direct) / np.dot(shape, shape))
            residual = float(np.sum((direct + share * shape - cycles) ** 2))
            if best is None or residual < best[0]:
                best = (residual, float(lag), float(rise), share)
    residual, lag, rise, share = best
    unfitted = float(np.sqrt(np.mean((direct - cycles) ** 2)))
    return {"vbn_share": share, "vbn_lag_s": lag, "vbn_rise_s": rise,
            "lag_fit_rms_cycles": math.sqrt(residual / len(cycles)), "lag_unfitted_rms_cycles": unfitted}


def calibration_counts(frequencies_hz, divide, f_ref_hz, window_cycles=CAL_WINDOW_CYCLES):
    """div edges that each band's ring gives over the count window of window_cycles reference cycles."""
    return [window_cycles * f / (divide * f_ref_hz) for f in frequencies_hz]


def kept_band(counts, target=CAL_WINDOW_CYCLES):
    """The band that the band search keeps: band 0 first, a later band only when strictly nearer the target."""
    best = 0
    for band, count in enumerate(counts):
        if abs(count - target) < abs(counts[best] - target):
            best = band
    return best


def preset_band(p, target_hz=None):
    """Band whose frequency at its own vcal is nearest the target, as calibration picks it."""
    target = p.f_ref_hz * 12 if target_hz is None else target_hz
    return kept_band([tap_frequency(p, band) for band in range(4)], target)
