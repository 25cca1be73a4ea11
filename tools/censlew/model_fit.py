"""Parameters of the censlew real-number model from the block decks."""

from pathlib import Path

import numpy as np

from .measure import MeasureError

BOLTZMANN_EV = 8.617e-5


def _softplus(x):
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def switch_current(params, vgs, vds, temp_c):
    """Drain current of the switch array: EKV interpolation with DIBL and mobility loss."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.maximum(np.asarray(vds, dtype=float), 0.0)
    ut = BOLTZMANN_EV * (temp_c + 273.15)
    vp = (vgs - params["sw_vt"] + params["sw_sigma"] * vds) / params["sw_n"]
    forward = _softplus(vp / (2 * ut))
    reverse = _softplus((vp - vds) / (2 * ut))
    overdrive = np.maximum(vgs - params["sw_vt"], 0.0)
    return params["sw_is"] * (forward ** 2 - reverse ** 2) / (1 + params["sw_theta"] * overdrive)


def nelder_mead(cost, start, steps, iterations=600):
    """Minimise cost from start with the simplex method; a fixed count of iterations."""
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + np.eye(start.size)[index] * steps[index] for index in range(start.size)]
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex]
                values = [cost(point) for point in simplex]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit_switch(vgs, vds, current, temp_c, floor=1e-4):
    """Fit the switch model to a DC grid; returns its parameters and the rms log error."""
    vgs, vds, current = (np.asarray(item, dtype=float) for item in (vgs, vds, current))
    if not (vgs.shape == vds.shape == current.shape) or vgs.size < 10:
        raise MeasureError("switch grid needs at least 10 points of equal length")
    if not np.all(np.isfinite(current)):
        raise MeasureError("switch grid holds a value that is not finite")
    used = (current > floor) & (vds > 0)
    if used.sum() < 10:
        raise MeasureError(f"fewer than 10 grid points above {floor:g} A")
    vgs, vds, current = vgs[used], vds[used], current[used]

    def unpack(point):
        return {"sw_is": 1.0, "sw_vt": point[0], "sw_n": point[1], "sw_sigma": point[2], "sw_theta": point[3]}

    def residual(point):
        params = unpack(point)
        if params["sw_n"] < 0.8 or params["sw_theta"] < 0 or params["sw_sigma"] < 0:
            return None
        shape = switch_current(params, vgs, vds, temp_c)
        if np.any(shape <= 0):
            return None
        error = np.log(current) - np.log(shape)
        return error - error.mean(), error.mean()

    def cost(point):
        result = residual(point)
        return 1e9 if result is None else float(np.mean(result[0] ** 2))

    point, _ = nelder_mead(cost, [0.5, 1.3, 0.02, 0.5], [0.1, 0.2, 0.02, 0.5])
    error, offset = residual(point)
    params = unpack(point)
    params["sw_is"] = float(np.exp(offset))
    return params, float(np.sqrt(np.mean(error ** 2)))


def saturating_conductance(first, second):
    """G and Isat of I = G x / (1 + G x / Isat) through two (x, I) points."""
    (x1, i1), (x2, i2) = first, second
    if min(x1, x2, i1, i2) <= 0 or x1 == x2:
        raise MeasureError(f"P3 points {first} and {second} do not define a conductance")
    slope = (1 / i2 - 1 / i1) / (1 / x2 - 1 / x1)
    intercept = 1 / i1 - slope / x1
    if slope <= 0:
        raise MeasureError(f"P3 points {first} and {second} give no positive conductance")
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
