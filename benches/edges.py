"""Edges, lock and supply power from ngspice wrdata waveforms."""
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A row whose time equals the previous row's is dropped and the first of the
    two is kept. ngspice can print two points at a breakpoint with the same time.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if names[0] != "time":
        raise ValueError(f"{path}: header starts with {names[0]!r}, not time "
                         "(write with set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names (write with set wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(row)
    data = np.array(rows)

    # time order
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        back = int(np.flatnonzero(step < 0)[0]) + 1
        raise ValueError(f"{path}: time goes back at {data[back, 0]:.9e} s")
    data = data[np.concatenate(([True], step > 0))]
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError(f"time and waveform differ in shape: {t.shape} and {v.shape}")
    before, after = v[:-1], v[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    index = np.flatnonzero(hit)
    share = before[index] / (before[index] - after[index])
    return t[index] + share * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between consecutive edges."""
    return np.diff(np.asarray(edges, dtype=float))


def mean_frequency(t, v, level, cycles):
    """Mean frequency over the last `cycles` periods between rising edges."""
    edges = crossings(t, v, level, rising=True)
    if cycles < 1 or edges.size < cycles + 1:
        raise ValueError(f"{edges.size} rising edges, {cycles} cycles need {cycles + 1}")
    return cycles / (edges[-1] - edges[-1 - cycles])


def edge_offsets(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge (positive when fb lags), and the ref edges."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size == 0:
        raise ValueError("no feedback edges")
    index = np.searchsorted(fb, ref)
    later = fb[np.minimum(index, fb.size - 1)]
    earlier = fb[np.maximum(index - 1, 0)]
    nearest = np.where(later - ref < ref - earlier, later, earlier)
    return nearest - ref, ref


def lock_figures(t, ref, fb, rings, level, f_target, ref_period,
                 window_cycles=20, offset_spread_ps=20, period_tol=1e-3):
    """Lock state, PFD offset and ring period error over the last reference cycles.

    The window is the last `window_cycles` reference cycles. Figures that the run
    cannot give are NaN and `locked` is then 0. `worst_period_error` is the size of
    the largest relative period error, without its sign.
    """
    if not rings:
        raise ValueError("no ring waveforms")
    t = np.asarray(t, dtype=float)
    figures = {"locked": 0, "static_phase_error_ps": np.nan, "mean_offset_ps": np.nan,
               "offset_spread_ps": np.nan, "worst_period_error": np.nan,
               "worst_ring": "", "window_start": np.nan, "window_stop": np.nan}

    # Drop reference edges in the last half period, where the nearest fb edge may
    # still be to come and the one before it would be taken instead.
    ref_edges = crossings(t, ref, level)
    ref_edges = ref_edges[ref_edges <= t[-1] - ref_period / 2]
    fb_edges = crossings(t, fb, level)
    if ref_edges.size < window_cycles + 1 or fb_edges.size == 0:
        return figures
    window = ref_edges[-window_cycles - 1:]
    start, stop = window[0], window[-1]
    figures["window_start"], figures["window_stop"] = start, stop

    # offsets at the PFD
    offsets, _ = edge_offsets(window, fb_edges)
    mean_offset = np.mean(offsets) * 1e12
    spread = (np.max(offsets) - np.min(offsets)) * 1e12
    figures["mean_offset_ps"] = mean_offset
    figures["static_phase_error_ps"] = abs(mean_offset)
    figures["offset_spread_ps"] = spread

    # ring periods
    errors = {}
    for name, wave in rings.items():
        edges = crossings(t, wave, level)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2:
            errors[name] = np.inf
            continue
        period = (edges[-1] - edges[0]) / (edges.size - 1)
        errors[name] = abs(period * f_target - 1)
    worst = max(errors, key=errors.get)
    figures["worst_ring"] = worst
    figures["worst_period_error"] = errors[worst]

    figures["locked"] = int(spread < offset_spread_ps and errors[worst] <= period_tol)
    return figures


def mean_power(t, current, vdd, t_start, t_stop):
    """Supply power in W over [t_start, t_stop] from the supply source's own current.

    ngspice gives a source that delivers power a negative current, so the sign is
    turned to make that power positive. A negative result is an error.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise ValueError(f"time and current differ in shape: {t.shape} and {current.shape}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s is not inside the run "
                         f"{t[0]:.6e} to {t[-1]:.6e} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = -np.interp(times, t, current)
    average = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start)
    if average < 0:
        raise ValueError(f"mean supply current {average:.6e} A flows into the supply")
    return vdd * average


def cycle_offsets(t, ref, fb, level, ref_period):
    """fb minus ref at each reference edge whose fb edge falls inside the run, and those ref edges.

    An offset of more than a quarter reference period means the loop has
    slipped a cycle or the edges are paired wrongly, and is an error.
    """
    t = np.asarray(t, dtype=float)
    ref_edges = crossings(t, ref, level)
    ref_edges = ref_edges[ref_edges <= t[-1] - ref_period / 2]
    fb_edges = crossings(t, fb, level)
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, offsets need two or more")
    offsets, at = edge_offsets(ref_edges, fb_edges)
    if np.any(np.abs(offsets) > ref_period / 4):
        raise ValueError("an fb edge lies more than a quarter reference period from its ref edge")
    return offsets, at


def settling_time(times, offsets, within_ps=10.0, final_cycles=10):
    """First reference edge after which every offset stays within WITHIN_PS of the mean of the last cycles.

    A run whose last FINAL_CYCLES offsets still spread over more than
    WITHIN_PS has not settled, and is an error.
    """
    offsets = np.asarray(offsets, dtype=float)
    times = np.asarray(times, dtype=float)
    if offsets.shape != times.shape:
        raise ValueError(f"times and offsets differ in shape: {times.shape} and {offsets.shape}")
    if offsets.size < 2 * final_cycles:
        raise ValueError(f"{offsets.size} offsets, settling needs at least {2 * final_cycles}")
    last = offsets[-final_cycles:]
    if np.ptp(last) * 1e12 > within_ps:
        raise ValueError(f"the offset still moves by {np.ptp(last) * 1e12:.1f} ps over the last {final_cycles} "
                         f"cycles, more than {within_ps} ps")
    final = np.mean(last)
    outside = np.flatnonzero(np.abs(offsets - final) * 1e12 > within_ps)
    return times[outside[-1] + 1] if outside.size else times[0]


def in_lock_checks(t, ref, fb, vc, rings, level, ratio, ref_period, cycles=10):
    """Count and correction over the first CYCLES reference cycles of a run started in lock with a phase step.

    Every reference cycle must hold exactly one fb edge and each ring RATIO
    cycles within one. The correction has the right sign when vc moves the
    way the first offset asks (fb late, so vc rises) and the offset shrinks.
    """
    t = np.asarray(t, dtype=float)
    ref_edges = crossings(t, ref, level)
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges, the check needs {cycles + 1}")
    window = ref_edges[:cycles + 1]
    fb_edges = crossings(t, fb, level)
    fb_count = int(np.count_nonzero((fb_edges >= window[0] - ref_period / 2)
                                    & (fb_edges < window[-1] - ref_period / 2)))
    ring_counts = {}
    for name, wave in rings.items():
        ring_edges = crossings(t, wave, level)
        ring_counts[name] = int(np.count_nonzero((ring_edges >= window[0]) & (ring_edges < window[-1])))
    if not ring_counts:
        raise ValueError("no ring waveforms")
    offsets, _ = edge_offsets(window, fb_edges)
    if offsets[0] == 0:
        raise ValueError("the run starts with no phase step")
    step_sign = np.sign(offsets[0])
    vc_change = float(np.interp(window[-1], t, vc) - np.interp(window[0], t, vc))
    count_ok = fb_count == cycles and all(abs(n - ratio * cycles) <= 1 for n in ring_counts.values())
    sign_ok = np.sign(vc_change) == step_sign and abs(offsets[-1]) < abs(offsets[0])
    return {"fb_count": fb_count, "ring_counts": ring_counts, "vc_change_mv": vc_change * 1e3,
            "first_offset_ps": offsets[0] * 1e12, "last_offset_ps": offsets[-1] * 1e12,
            "count_ok": int(count_ok), "sign_ok": int(sign_ok)}
