"""Parameters of the censlew real-number model from the block decks."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_sweep(path, name):
    """Sweep values and one vector from an ngspice wrdata file of a DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["v-sweep", name]:
        raise MeasureError(f"{path}: expected columns v-sweep and {name}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows of two finite numbers expected")
    return data[:, 0], data[:, 1]


def drain_grid(gate, vdd, gate_step, drain_steps):
    """Drain voltage of each point of a nested sweep, gate inside and drain outside."""
    inner = int(round(vdd / gate_step)) + 1
    if np.size(gate) != inner * (drain_steps + 1):
        raise MeasureError(f"grid has {np.size(gate)} points, expected {inner} x {drain_steps + 1}")
    expected = np.tile(np.arange(inner) * gate_step, drain_steps + 1)
    if not np.allclose(gate, expected, atol=gate_step / 10):
        raise MeasureError("gate values do not repeat the inner sweep")
    return np.repeat(np.arange(drain_steps + 1) * vdd / drain_steps, inner)


def level_for(level, x, y):
    """x at which the rising curve y(x) first reaches level, interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = np.nonzero(y >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"curve does not rise through {level:g} (range {y.min():g} to {y.max():g})")
    index = above[0]
    fraction = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


def slope_at(points, x, y, half_width):
    """dy/dx at each of points over a window of +-half_width, clipped to the record."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    if x.size < 2 or x[-1] - x[0] < half_width:
        raise MeasureError("record too short for a slope")
    points = np.asarray(points, dtype=float)
    low = np.clip(points - half_width, x[0], x[-1])
    high = np.clip(points + half_width, x[0], x[-1])
    return (np.interp(high, x, y) - np.interp(low, x, y)) / (high - low)


def saturating_conductance(first, second):
    """G and Isat of I = G x / (1 + G x / Isat) through two (x, I) points."""
    (x1, i1), (x2, i2) = first, second
    if min(x1, x2, i1, i2) <= 0 or x1 == x2:
        raise MeasureError(f"points {first} and {second} do not define a conductance")
    slope = (1 / i2 - 1 / i1) / (1 / x2 - 1 / x1)
    intercept = 1 / i1 - slope / x1
    if slope <= 0:
        raise MeasureError(f"points {first} and {second} give no positive conductance")
    return 1 / slope, (1 / intercept if intercept > 0 else float("inf"))


def line(first, second):
    """Offset and slope of the line through two (x, y) points."""
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise MeasureError("two points at the same abscissa define no line")
    slope = (y2 - y1) / (x2 - x1)
    return y1 - slope * x1, slope


def worst_error_pct(pairs):
    """Largest |model - reference| / reference over (model, reference) pairs, in percent."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no points to compare")
    worst = 0.0
    for model, reference in pairs:
        if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0 or model <= 0:
            raise MeasureError(f"point with model {model} and reference {reference} cannot be compared")
        worst = max(worst, abs(model - reference) / reference * 100)
    return worst


def even_spread(charges, moments):
    """Length of the even spread that carries the summed charge with its centroid:
    twice the first moment over the charge (charge in fC, moment in fC ns)."""
    charges = np.asarray(charges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if charges.size == 0 or charges.shape != moments.shape or not np.all(np.isfinite(charges)) \
            or not np.all(np.isfinite(moments)):
        raise MeasureError("charges and moments must be finite and come in pairs")
    charge, moment = charges.sum(), moments.sum()
    if charge <= 0 or moment <= 0:
        raise MeasureError(f"no charge to spread ({charge:g} fC, {moment:g} fC ns)")
    return 2 * moment / charge
