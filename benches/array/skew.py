"""Skew of the array's clock outputs from ngspice wrdata waveforms."""
import numpy as np

from edges import crossings

WINDOW_CYCLES = 10
EARLIER_CYCLES = 5
SETTLE_TOLERANCE_PS = 1.0
PERIOD_TOLERANCE = 1e-3


def output_edges(t, waves, levels, rising=True):
    """Edge times of each output, each at its own threshold."""
    missing = set(waves) - set(levels)
    if missing:
        raise ValueError(f"no threshold for {sorted(missing)}")
    return {name: crossings(t, waves[name], levels[name], rising=rising) for name in waves}


def nearest_edges(anchor, times, name):
    """Index and time of the edge in `times` nearest each anchor edge."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError(f"{name}: no edges")
    index = np.clip(np.searchsorted(times, anchor), 0, times.size - 1)
    before = np.maximum(index - 1, 0)
    index = np.where(np.abs(times[before] - anchor) < np.abs(times[index] - anchor), before, index)
    return index, times[index]


def cycle_table(edges, cycles):
    """Edge times of the last `cycles` cycles, one row a cycle and one column an output.

    Each output's edge is the one nearest the first output's edge of that cycle.
    Every output must give exactly one edge a cycle, in order, so a stopped ring,
    a ring at another frequency or a doubled edge is an error, not a skew.
    """
    names = list(edges)
    if len(names) < 2:
        raise ValueError("skew needs two outputs or more")
    anchor = np.asarray(edges[names[0]], dtype=float)
    if anchor.size < cycles + 2:
        raise ValueError(f"{names[0]}: {anchor.size} edges, {cycles} cycles need {cycles + 2}")
    period = float(np.median(np.diff(anchor[-cycles - 1:])))

    # leave out the anchor's last edge, whose partners may fall after the run
    anchor = anchor[-cycles - 1:-1]
    columns = []
    for name in names:
        index, nearest = nearest_edges(anchor, edges[name], name)
        if np.any(np.abs(nearest - anchor) > period / 4):
            raise ValueError(f"{name}: an edge lies more than a quarter period from {names[0]}'s")
        if np.any(np.diff(index) != 1):
            raise ValueError(f"{name}: edges missing or doubled against {names[0]}")
        own = (nearest[-1] - nearest[0]) / (cycles - 1)
        if abs(own / period - 1) > PERIOD_TOLERANCE:
            raise ValueError(f"{name}: period {own * 1e12:.1f} ps against {period * 1e12:.1f} ps of {names[0]}")
        columns.append(nearest)
    return names, np.column_stack(columns), period


def skew_figures(edges, window=WINDOW_CYCLES, tolerance_ps=SETTLE_TOLERANCE_PS, earlier=EARLIER_CYCLES):
    """Skew over the last `window` cycles, and whether the array has settled.

    Settled means every output's mean offset from the mean edge of its cycle
    moved by at most `tolerance_ps` between the `earlier` cycles before the
    window and the window, scaled to the distance between their middles so
    that the steady drift allowed a cycle does not depend on `earlier`. The
    skew is the largest spread of one cycle's edges in the window.
    """
    names, table, period = cycle_table(edges, earlier + window)
    offsets = (table - table.mean(axis=1, keepdims=True)) * 1e12
    before, last = offsets[:earlier], offsets[earlier:]
    drift = np.abs(last.mean(axis=0) - before.mean(axis=0))
    allowed_ps = tolerance_ps * (earlier + window) / (2 * window)
    spread = (table.max(axis=1) - table.min(axis=1))[earlier:] * 1e12
    worst = int(np.argmax(spread))
    row = table[earlier + worst]
    return {
        "skew_ps": float(spread[worst]),
        "mean_skew_ps": float(spread.mean()),
        "settled": bool(np.all(drift <= allowed_ps)),
        "drift_ps": float(drift.max()),
        "earliest": names[int(np.argmin(row))],
        "latest": names[int(np.argmax(row))],
        "offsets_ps": dict(zip(names, (float(x) for x in last.mean(axis=0)))),
        "frequency_hz": 1 / period,
        "window_start": float(table[earlier, 0]),
        "window_stop": float(table[-1, 0]),
    }


def skew_trace(edges):
    """Spread of each cycle's edges over the whole run, also while the rings pull in."""
    names = list(edges)
    anchor = np.asarray(edges[names[0]], dtype=float)[:-1]
    table = np.column_stack([nearest_edges(anchor, edges[name], name)[1] for name in names])
    return anchor, (table.max(axis=1) - table.min(axis=1)) * 1e12
