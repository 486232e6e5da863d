"""Figures of the bias and control-voltage benches from ngspice output."""
import re
from pathlib import Path

import numpy as np


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names (write with set wr_singlescale)")
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row that is not numbers (write with set wr_vecnames)") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} header names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite value")
    return {name: rows[:, column] for column, name in enumerate(names)}


def read_printed(path_or_text):
    """The `name = value` lines of an ngspice print or meas, by name."""
    text = path_or_text
    if isinstance(path_or_text, Path) or (isinstance(path_or_text, str) and "\n" not in path_or_text
                                          and Path(path_or_text).is_file()):
        text = Path(path_or_text).read_text(errors="replace")
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[name.lower()] = float(value)
    if not values:
        raise ValueError("no name = value lines")
    return values


def value_at(x, y, at):
    """y at x = at, linearly interpolated; at must lie inside x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{at:g} outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def crossing(x, y, level, direction, start=None):
    """First x after start where y crosses level going up (+1) or down (-1)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = (y - level) * direction > 0
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if start is not None:
        edges = edges[x[edges + 1] > start]
    if edges.size == 0:
        raise ValueError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g}")
    k = edges[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def trip_points(vin, out, level):
    """Input at the output's first rising and first falling crossing of level."""
    vin = np.asarray(vin, float)
    index = np.arange(vin.size, dtype=float)
    rise = crossing(index, out, level, 1)
    fall = crossing(index, out, level, -1)
    return (float(np.interp(rise, index, vin)), float(np.interp(fall, index, vin)))


def settling_time(t, v, target, tolerance, start):
    """Time from start until v stays within tolerance of target to the end of the run."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    after = t >= start
    if not after.any():
        raise ValueError("no samples after start")
    outside = np.flatnonzero(after & (np.abs(v - target) > tolerance))
    if outside.size and outside[-1] == t.size - 1:
        raise ValueError("not settled by the end of the run")
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    level = target + np.sign(v[k] - target) * tolerance
    edge = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(edge - start)


def bandwidth(freq, magnitude):
    """First frequency where magnitude falls to 1/sqrt(2) of its value at the lowest frequency."""
    freq = np.asarray(freq, float)
    magnitude = np.abs(np.asarray(magnitude))
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError("magnitude never falls 3 dB")
    k = below[0]
    if k == 0:
        raise ValueError("below 3 dB at the first point")
    # interpolate on log frequency
    lf = np.log10(freq[k - 1:k + 1])
    return float(10 ** np.interp(level, magnitude[k - 1:k + 1][::-1], lf[::-1]))


def slope(x, y, at, span):
    """dy/dx over at +- span/2 by a straight-line fit."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    near = np.abs(x - at) <= span / 2
    if near.sum() < 3:
        raise ValueError(f"fewer than 3 points within {span:g} of {at:g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def spread_percent(values):
    """Largest distance of any value from the first, in percent of the first."""
    values = np.asarray(values, float)
    if values.size < 2 or values[0] == 0:
        raise ValueError("need a nonzero first value and one more")
    return float(100 * np.max(np.abs(values[1:] / values[0] - 1)))


def sample_sigma(values):
    """Standard deviation of samples around their mean, with n - 1."""
    values = np.asarray(values, float)
    if values.size < 5:
        raise ValueError("fewer than 5 samples")
    return float(values.std(ddof=1))
