"""Measurements of the ring bench: sweeps, frequencies, band figures, fine steps, phase jumps, gains and settling."""
import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import minimize_scalar

import edges


def read_printed_value(path, name):
    """One value that ngspice's print wrote to a file (name = value)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I)
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {match.group(1)!r}") from None
    raise ValueError(f"{path}: no value of {name}")


def settled_frequency(t, v, level, cycles, drift_limit=1e-3):
    """Frequency over the last `cycles` rising-edge periods, after a check that they are steady.

    The frequency is the slope of a straight line through the edge times, which
    averages out the simulator's jitter of each edge better than the first and
    last edges alone would.
    """
    rising = edges.crossings(t, v, level)
    if rising.size < cycles + 1:
        raise ValueError(f"{rising.size} rising edges, {cycles + 1} needed")
    window = rising[-cycles - 1:]
    last = np.diff(window)
    # first and second half of the window agree once the start-up has gone
    half = cycles // 2
    drift = abs(last[:half].mean() / last[half:].mean() - 1)
    if drift > drift_limit:
        raise ValueError(f"period still moving by {drift * 100:.3f} % across the window")
    period = np.polyfit(np.arange(window.size), window, 1)[0]
    return 1 / period


def band_figures(spans):
    """Band coverage and overlap from each band's (low, high) frequency over the window.

    Returns the lowest frequency of the lowest band, the highest of the highest band,
    and the smallest overlap of two adjacent bands as a share of the narrower span (%).
    A gap between bands gives a negative overlap.
    """
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[1] != 2 or spans.shape[0] < 2:
        raise ValueError(f"need (low, high) for two bands or more, got shape {spans.shape}")
    if not np.all(np.isfinite(spans)):
        raise ValueError("band span is not finite")
    low, high = spans[:, 0], spans[:, 1]
    if np.any(high <= low):
        raise ValueError("a band does not rise over the window")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise ValueError("bands do not rise with the band code")
    width = high - low
    overlap = (high[:-1] - low[1:]) / np.minimum(width[:-1], width[1:])
    return low[0], high[-1], 100 * overlap.min(), int(np.argmin(overlap))


class Conversion:
    """The ring's frequency against its current, interpolated in log-log through transient points.

    Points whose currents lie within `merge` of each other are averaged first.
    The interpolation is shape-preserving (monotone cubic), so a step between two
    currents takes the local slope, and it never extrapolates past `margin`.
    """

    def __init__(self, currents, freqs, merge=0.01, margin=0.02, minimum=5):
        currents = np.asarray(currents, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        if currents.shape != freqs.shape or currents.ndim != 1:
            raise ValueError("currents and frequencies differ in shape")
        if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(freqs))):
            raise ValueError("current or frequency not finite")
        if np.any(currents <= 0) or np.any(freqs <= 0):
            raise ValueError("current or frequency not positive")
        order = np.argsort(currents)
        x, y = np.log(currents[order]), np.log(freqs[order])
        groups = [[0]]
        for k in range(1, x.size):
            if x[k] - x[groups[-1][0]] < merge:
                groups[-1].append(k)
            else:
                groups.append([k])
        self.x = np.array([x[g].mean() for g in groups])
        self.y = np.array([y[g].mean() for g in groups])
        if self.x.size < minimum:
            raise ValueError(f"{self.x.size} distinct currents, {minimum} needed")
        if np.any(np.diff(self.y) <= 0):
            raise ValueError("frequency does not rise with current")
        self.spline = PchipInterpolator(self.x, self.y)
        self.low = np.exp(self.x[0]) * (1 - margin)
        self.high = np.exp(self.x[-1]) * (1 + margin)

    def _check(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current < self.low) or np.any(current > self.high):
            raise ValueError(f"current outside the converted range {self.low:.4g} to {self.high:.4g} A")
        return current

    def __call__(self, current):
        return np.exp(self.spline(np.log(self._check(current)), extrapolate=True))

    def exponent(self, current):
        """d ln f / d ln I."""
        return self.spline.derivative()(np.log(self._check(current)), extrapolate=True)

    def leave_one_out(self):
        """Largest error (share) in predicting each inner point from the others."""
        worst = 0.0
        for k in range(1, self.x.size - 1):
            keep = np.arange(self.x.size) != k
            spline = PchipInterpolator(self.x[keep], self.y[keep])
            worst = max(worst, abs(np.exp(spline(self.x[k]) - self.y[k]) - 1))
        return worst


def carry_code(code, binary_bits=7):
    """The lowest code whose change to the next one switches the same DAC elements as code does.

    A change within the binary bits turns on the lowest bit that is off and
    turns off every bit below it, so it is alike for every code with the same
    lowest zero bit. A change into a segment is its own kind.
    """
    span = 1 << binary_bits
    low = code % span
    if low == span - 1:
        return code
    bit = 0
    while (low >> bit) & 1:
        bit += 1
    return (1 << bit) - 1


def carry_codes(codes=1024, binary_bits=7):
    """Every code that a carry pair needs, with the code after it."""
    firsts = sorted({carry_code(code, binary_bits) for code in range(codes - 1)})
    return sorted(set(firsts) | {first + 1 for first in firsts})


def code_steps(pair_currents, coarse_codes, coarse_currents, codes=1024, binary_bits=7, degree=3, tolerance=2e-3):
    """Smooth current and the step to the next code, at every code of one band.

    The steered DAC's elements carry their currents whatever the others do, so
    the step from a code is the step of its carry pair (carry_code), scaled by
    the local slope of the current against the code, which takes the fold
    mirror's small bend. The smooth current is a fit through the coarse codes.
    pair_currents maps every code of carry_codes() to its current.
    """
    coarse_codes = np.asarray(coarse_codes, dtype=float)
    coarse_currents = np.asarray(coarse_currents, dtype=float)
    if coarse_codes.size < degree + 2 or coarse_codes.shape != coarse_currents.shape:
        raise ValueError("too few coarse codes, or codes and currents differ in shape")
    values = np.array(list(pair_currents.values()) + list(coarse_currents), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a current is not positive and finite")
    missing = [code for code in carry_codes(codes, binary_bits) if code not in pair_currents]
    if missing:
        raise ValueError(f"no current at codes {missing[:5]}")
    scale = codes - 1
    coef = np.polyfit(coarse_codes / scale, coarse_currents, degree)
    misfit = np.max(np.abs(np.polyval(coef, coarse_codes / scale) / coarse_currents - 1))
    if misfit > tolerance:
        raise ValueError(f"current is not a smooth function of the code ({misfit:.2e})")
    index = np.arange(codes)
    smooth = np.polyval(coef, index / scale)
    slope = np.polyval(np.polyder(coef), index / scale)
    if np.any(slope <= 0):
        raise ValueError("current does not rise with the code")
    steps = np.empty(codes - 1)
    for code in range(codes - 1):
        first = carry_code(code, binary_bits)
        steps[code] = (pair_currents[first + 1] - pair_currents[first]) * slope[code] / slope[first]
    return smooth, steps


def band_steps(reference_smooth, reference_steps, coarse, codes, reference_band, degree=3, tolerance=2e-4):
    """Smooth current and step at every code of every band, from the reference band's.

    The code only moves the DAC, which every band copies through its own share
    of the bank, so each band's current is a smooth function of the reference
    band's current at the same code. That function is fitted on the coarse
    codes against the reference band's own measured currents there, so that
    the reference's fit against the code (code_steps, with its own tolerance)
    is not charged a second time, and a step scales by its slope.
    """
    reference_smooth = np.asarray(reference_smooth, dtype=float)
    coarse = np.asarray(coarse, dtype=float)
    codes = list(codes)
    if coarse.ndim != 2 or coarse.shape[1] != len(codes) or len(codes) < degree + 2:
        raise ValueError(f"coarse grid has shape {coarse.shape}, {len(codes)} codes, degree {degree}")
    at_codes = coarse[reference_band]
    if np.max(np.abs(at_codes / reference_smooth[codes] - 1)) > 10 * tolerance:
        raise ValueError("the reference band's coarse grid disagrees with its smooth current")
    smooth, steps = [], []
    for band, currents in enumerate(coarse):
        coef = np.polyfit(at_codes, currents, degree)
        misfit = np.max(np.abs(np.polyval(coef, at_codes) / currents - 1))
        if misfit > tolerance:
            raise ValueError(f"band {band}: current is not a smooth function of the reference ({misfit:.2e})")
        smooth.append(np.polyval(coef, reference_smooth))
        steps.append(np.polyval(np.polyder(coef), reference_smooth[:-1]) * np.asarray(reference_steps))
    return np.array(smooth), np.array(steps)


def worst_converted_step(fit, smooth, steps):
    """Largest frequency step by size (%) and the code it starts from, for one band."""
    smooth = np.asarray(smooth, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if smooth.size != steps.size + 1:
        raise ValueError("need one step fewer than codes")
    base = smooth[:-1]
    relative = fit(base + steps) / fit(base) - 1
    code = int(np.argmax(np.abs(relative)))
    return 100 * abs(relative[code]), code


class GuessFromCurrent:
    """A frequency a little above the ring's own at a given current.

    Fitted to the ring bench at the typical corner (13 to 120 uA, within
    0.5 %); the other corners and extra wire loads only scale it. It sets
    time steps and run lengths, never a figure. A guess below the ring's own
    frequency costs a rerun, one far above it costs steps, and one more than
    ROOM above the corner's own fit leaves the run too short for its window.

    Given the run's temperature, a corner that has a fit of its own there
    (FITTED) keeps the scaled typical guess wherever that would run once, so
    that the time step and the figures stay as they were, and takes its own
    fit wherever the scaled guess would cost a rerun.
    """

    SPEED = {"typical": 1.0, "slow": 1.0, "fast": 1.15}
    COEFFICIENTS = (0.0736, -0.4498, 1.4738, -2.1526)
    # ln(f / 1 GHz) as a cubic of ln(I / 10 uA) through the twelve transients
    # of CI's ring bench of 319cf76 at the corner's own temperature, within 3 %
    # at slow and within 1 % at fast
    # The slow-cold row keeps the scaled guess and its reruns: the step of its
    # first confirming pair moves by a fifth with the window's place, which
    # the reruns' settling time sets.
    FITTED = {
        ("slow", 125.0): (0.0677, -0.4553, 1.4084, -2.0276),
        ("fast", -40.0): (0.0497, -0.3773, 1.5382, -2.2525),
    }
    ROOM = 1.15

    def __init__(self, corner, margin=1.05, temp=None):
        self.scale = self.SPEED.get(corner, 1.25) * margin
        self.margin = margin
        self.fitted = None if temp is None else self.FITTED.get((corner, float(temp)))

    def __call__(self, current, load_factor=1.0):
        x = np.log(current / 10e-6)
        load = 1.0 if load_factor <= 1 else load_factor ** -0.3
        scaled = 1e9 * np.exp(np.polyval(self.COEFFICIENTS, x)) * self.scale * load
        if self.fitted is None:
            return scaled
        own = 1e9 * np.exp(np.polyval(self.fitted, x)) * self.margin * load
        chosen = np.where((scaled < own) | (scaled > self.ROOM * own), own, scaled)
        return float(chosen) if chosen.ndim == 0 else chosen


def nearest_band(frequencies, target=600e6):
    """Index of the band whose frequency lies nearest the target."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"band frequencies must be positive and finite: {frequencies!r}")
    return int(np.argmin(np.abs(values - target)))


def drift_ratio(cold, hot):
    """Drift of a band at fixed codes: the larger of its two end frequencies over the smaller."""
    values = np.array([cold, hot], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"drift needs two positive frequencies, not {cold!r} and {hot!r}")
    return float(values.max() / values.min())


def child_cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def phase_advance(base, changed, t_change, settle_after=20e-9):
    """Extra phase advance after a code change, net of the same run without it.

    base and changed are the rising edges of two runs that are identical up to
    t_change. Their difference after the change is a straight line, the new
    steady frequency, plus the advance that the change left behind. Returns
    the advance at t_change in seconds (positive when the changed run is
    ahead), the relative frequency step, and the rms misfit of the line.
    """
    base = np.asarray(base, dtype=float)
    changed = np.asarray(changed, dtype=float)
    count = min(base.size, changed.size)
    if count < 20:
        raise ValueError(f"{count} edges, 20 needed")
    base, changed = base[:count], changed[:count]
    before = base < t_change
    if before.sum() < 5:
        raise ValueError("fewer than 5 edges before the change")
    if np.max(np.abs(base[before] - changed[before])) > 1e-13:
        raise ValueError("the two runs differ before the change")
    after = base > t_change + settle_after
    if after.sum() < 10:
        raise ValueError(f"{after.sum()} edges after the settling time, 10 needed")
    lead = base[after] - changed[after]
    slope, advance = np.polyfit(base[after] - t_change, lead, 1)
    misfit = lead - (slope * (base[after] - t_change) + advance)
    # the changed run gains slope seconds a second, so its frequency is 1/(1-slope) of the other's
    return {"advance_s": float(advance), "step": float(1 / (1 - slope) - 1),
            "misfit_s": float(np.sqrt(np.mean(misfit ** 2)))}


def frequency_by_stop(t, v, level, cycles, stops, drift_limit=1e-3):
    """The settled frequency that a run stopped at each of `stops` would read, from one longer run.

    Each entry is (stop, frequency, drift), with frequency None where that run
    would have too few edges or a window still moving by more than drift_limit.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError(f"time and waveform differ in shape or are empty: {t.shape} and {v.shape}")
    rows = []
    for stop in stops:
        if stop > t[-1]:
            raise ValueError(f"stop {stop:.4g} s lies past the run's end {t[-1]:.4g} s")
        kept = t <= stop
        rising = edges.crossings(t[kept], v[kept], level)
        if rising.size < cycles + 1:
            rows.append((stop, None, None))
            continue
        last = np.diff(rising[-cycles - 1:])
        half = cycles // 2
        drift = abs(last[:half].mean() / last[half:].mean() - 1)
        frequency = settled_frequency(t[kept], v[kept], level, cycles, drift_limit) if drift <= drift_limit else None
        rows.append((stop, frequency, drift))
    return rows


def current_exponent(first, second):
    """ln(f2 / f1) / ln(I2 / I1) between two states of a band, each given as (current, frequency)."""
    values = np.array([first, second], dtype=float)
    if values.shape != (2, 2) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"need two positive (current, frequency) states, not {first!r} and {second!r}")
    (current_1, f_1), (current_2, f_2) = values
    if current_1 == current_2 or f_1 == f_2:
        raise ValueError(f"the two states share a current or a frequency: {first!r} and {second!r}")
    return float(np.log(f_2 / f_1) / np.log(current_2 / current_1))


def frequency_slope(first, second):
    """Frequency slope (Hz/V) between two (control voltage, frequency) points, given in either order."""
    values = np.array([first, second], dtype=float)
    if values.shape != (2, 2) or not np.all(np.isfinite(values)) or np.any(values[:, 1] <= 0):
        raise ValueError(f"need two (voltage, positive frequency) points, not {first!r} and {second!r}")
    (v_low, f_low), (v_high, f_high) = values[np.argsort(values[:, 0])]
    if v_high == v_low:
        raise ValueError(f"both points at {v_low} V")
    slope = (f_high - f_low) / (v_high - v_low)
    if slope <= 0:
        raise ValueError(f"frequency does not rise with the control voltage ({slope / 1e6:.1f} MHz/V)")
    return float(slope)


def gain_spread(gains, frequencies):
    """The largest of the gains' Kvco/f over the smallest, each gain with its own frequency."""
    gains = np.asarray(gains, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if gains.ndim != 1 or gains.shape != frequencies.shape or gains.size < 2:
        raise ValueError(f"need one frequency a gain, and two gains or more: {gains!r}, {frequencies!r}")
    values = np.concatenate([gains, frequencies])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"gains and frequencies must be positive and finite: {gains!r}, {frequencies!r}")
    relative = gains / frequencies
    return float(relative.max() / relative.min())


def exponential_fit(t, value, t_change, skip=1e-9):
    """One exponential, final + amplitude * exp(-x / tau), fitted to a step response from skip after t_change.

    x is the time from the fit's start. Each point is weighted by the time it
    stands for, because a run takes dense points after a breakpoint and they
    would outweigh the rest. Returns tau, final, amplitude, the rms misfit as
    a share of the amplitude, the span fitted and the points within the first
    time constant.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != value.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite arrays of one length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise from point to point")
    if t[0] > t_change:
        raise ValueError(f"the run starts at {t[0]:.4g} s, after the change at {t_change:.4g} s")
    used = t >= t_change + skip
    x, y = t[used] - t_change - skip, value[used]
    if x.size < 10:
        raise ValueError(f"{x.size} points after the change, 10 needed")
    if np.ptp(y) == 0:
        raise ValueError("the value does not move after the change")
    weight = np.gradient(x)
    root = np.sqrt(weight)

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)[0]
        return coefficients, float(np.sum(weight * (y - basis @ coefficients) ** 2))

    # a grid over seven decades, then a bounded search between the best point's neighbours
    span = x[-1]
    grid = np.geomspace(span * 1e-5, span * 1e2, 141)
    errors = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, grid.size - 1)])
    found = minimize_scalar(lambda log_tau: solve(np.exp(log_tau))[1], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-6})
    tau = float(np.exp(found.x))
    (final, amplitude), error = solve(tau)
    if amplitude == 0:
        raise ValueError("no step after the change")
    return {"tau": tau, "final": float(final), "amplitude": float(amplitude),
            "misfit": float(np.sqrt(error / np.sum(weight)) / abs(amplitude)),
            "span": float(span), "points": int(np.count_nonzero(x <= tau))}


def settled_exponential(t, value, t_change, skip=1e-9, spans=6, misfit_limit=0.05, points=20):
    """exponential_fit() of a run that has settled, or a failure.

    The run must hold `spans` time constants after the fit's start and
    `points` points within the first, and one exponential must meet it within
    misfit_limit (rms, as a share of its amplitude).
    """
    fit = exponential_fit(t, value, t_change, skip)
    if fit["span"] < spans * fit["tau"]:
        raise ValueError(f"the run holds {fit['span'] / fit['tau']:.2f} time constants of "
                         f"{fit['tau']:.4g} s after the change, {spans} needed")
    if fit["points"] < points:
        raise ValueError(f"{fit['points']} points within the first time constant of {fit['tau']:.4g} s, "
                         f"{points} needed")
    if fit["misfit"] > misfit_limit:
        raise ValueError(f"one exponential misses the step by {fit['misfit']:.1%} of its amplitude rms, "
                         f"{misfit_limit:.0%} allowed")
    return fit
