"""Waveform measurements shared by the censlew benches."""

from pathlib import Path

import numpy as np

VGND_AWAKE = 0.018
SLEEP_LOCAL_AWAKE = 0.99
UNRESOLVED_LOW = 0.3
UNRESOLVED_HIGH = 0.7

# numpy 2 renamed trapz
_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(ValueError):
    """A waveform or file that a measurement cannot use."""


def _signal(t, v, name="v"):
    """Check a time axis and one signal on it and return both as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time needs at least two samples")
    if v.shape != t.shape:
        raise MeasureError(f"{name} has {v.size} samples against {t.size} in time")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError(f"time or {name} holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _window(t, v, t0, t1):
    """Samples of v between t0 and t1, with the ends interpolated."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0:g} to {t1:g}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _crossings(t, v, level, edge):
    """All times where v crosses level on the given edge, interpolated."""
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def _awake_interval(t, sleep_global, vdd, start_after):
    """The first awake interval of sleep_global that starts after start_after."""
    t, sleep_global = _signal(t, sleep_global, "sleep_global")
    for rise, fall in intervals(t, sleep_global, vdd):
        if rise >= start_after:
            return rise, (t[-1] if fall is None else fall)
    raise MeasureError(f"sleep_global does not rise after {start_after:g} s")


def read_wrdata(path, names):
    """Read an ngspice wrdata file (single scale, vector names) into arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {lines[0][0]!r}, not time")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} in {' '.join(lines[0])}")
        columns[name] = header.index(name.lower())

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")

    waves = {name: data[:, index] for name, index in columns.items()}
    waves["time"] = data[:, 0]
    return waves


def crossing(t, v, level, edge, after=0.0):
    """First time after `after` where v crosses level on edge 'rise' or 'fall'."""
    t, v = _signal(t, v)
    times = _crossings(t, v, level, edge)
    times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return float(times[0])


def settle_time(t, v, level, below, start):
    """Time after which v stays below (or above) level until the end of the record."""
    t, v = _signal(t, v)
    times, values = _window(t, v, start, t[-1])
    settled = values < level if below else values > level
    side = "below" if below else "above"
    if not settled[-1]:
        raise MeasureError(f"not settled {side} {level:g} at the end of the record")
    if np.all(settled):
        return float(start)
    last = np.nonzero(~settled)[0][-1]
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def wake_time(t, sleep_global, sleep_local, vgnd, vdd, start_after=0.0):
    """Sleep_Global rise to VGND below 18 mV and Sleep_Local above 99% of VDD, in seconds."""
    rise, fall = _awake_interval(t, sleep_global, vdd, start_after)
    t, sleep_local = _signal(t, sleep_local, "sleep_local")
    t, vgnd = _signal(t, vgnd, "vgnd")
    inside = (t >= rise) & (t <= fall)
    times = np.concatenate(([rise], t[inside], [fall]))
    ground = np.interp(times, t, vgnd)
    gate = np.interp(times, t, sleep_local)
    try:
        ground_done = settle_time(times, ground, VGND_AWAKE, True, rise)
        gate_done = settle_time(times, gate, SLEEP_LOCAL_AWAKE * vdd, False, rise)
    except MeasureError as error:
        raise MeasureError(f"wake-up after {rise:g} s not complete before {fall:g} s: {error}") from None
    return max(ground_done, gate_done) - rise


def peak_abs(t, v, t0, t1):
    """Largest |v| between t0 and t1."""
    t, v = _signal(t, v)
    return float(np.max(np.abs(_window(t, v, t0, t1)[1])))


def flag_time(t, sleep_global, phase3, vdd, start_after=0.0):
    """Sleep_Global rise to the phase3 rise through vdd/2 in the same awake interval."""
    rise, fall = _awake_interval(t, sleep_global, vdd, start_after)
    t, phase3 = _signal(t, phase3, "phase3")
    times = _crossings(t, phase3, vdd / 2, "rise")
    times = times[(times >= rise) & (times <= fall)]
    if times.size == 0:
        raise MeasureError(f"phase3 does not rise between {rise:g} and {fall:g} s")
    return float(times[0] - rise)


def energy(t, i, v, t0, t1):
    """Trapezoid integral of v*i over t0 to t1, in joules."""
    # ngspice reports a source's branch current as flowing into its positive node,
    # so v*i of a source is the power it absorbs. Use supply_energy for the power it
    # delivers. The voltage can be a waveform or a constant.
    t, i = _signal(t, i, "i")
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    t, power = _signal(t, v * i, "v*i")
    times, values = _window(t, power, t0, t1)
    return float(_trapezoid(values, times))


def supply_energy(t, branch_current, v, t0, t1):
    """Energy delivered by a voltage source from its ngspice branch current, positive when it supplies."""
    return -energy(t, branch_current, v, t0, t1)


def charge(t, i, t0, t1):
    """Trapezoid integral of i over t0 to t1, in coulombs."""
    t, i = _signal(t, i, "i")
    times, values = _window(t, i, t0, t1)
    return float(_trapezoid(values, times))


def decode_bus(values, vdd):
    """Node voltages, MSB first, to an integer with the threshold at vdd/2."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("a bus needs at least one bit")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a bus bit is not finite")
    unresolved = (values > UNRESOLVED_LOW * vdd) & (values < UNRESOLVED_HIGH * vdd)
    if np.any(unresolved):
        positions = ", ".join(str(values.size - 1 - index) for index in np.nonzero(unresolved)[0])
        raise MeasureError(f"bus bit {positions} unresolved at {values[unresolved]} V")
    number = 0
    for value in values:
        number = 2 * number + int(value > vdd / 2)
    return number


def intervals(t, sleep_global, vdd):
    """Awake intervals as (rise, fall) pairs, fall None if still awake at the end."""
    t, sleep_global = _signal(t, sleep_global, "sleep_global")
    rises = _crossings(t, sleep_global, vdd / 2, "rise")
    falls = _crossings(t, sleep_global, vdd / 2, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        pairs.append((float(rise), float(later[0]) if later.size else None))
    return pairs
