"""Charge-pump loop in the frequency domain, its noise shaping and its phase-step response."""
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal
from scipy.optimize import brentq

from .params import MID_CODE, TAP_MID
from .tuning import gain, vc_for

TWO_PI = 2 * np.pi
HALF_POWER = 1 / np.sqrt(2)


@dataclass(frozen=True)
class Loop:
    """One locked operating point: pump, filter, poles after the filter, oscillator and divider.

    icp is the pump's charge per second of PFD offset near zero offset (A), kvco the
    oscillator's gain from vc (Hz/V, follower gain included) and c2 every shunt
    capacitance on vc. The loop delay is half a reference period of sampling delay
    plus the feedback path's delay.
    """
    icp: float
    kvco: float
    ratio: int
    r1: float
    c1: float
    c2: float
    follower_pole_hz: float
    ring_filter_pole_hz: float
    f_ref: float = 50e6
    feedback_delay_s: float = 0.0
    pump_far_share: float = 1.0
    pump_knee_s: float = 100e-12

    @property
    def delay_s(self):
        return 0.5 / self.f_ref + self.feedback_delay_s

    @property
    def zero_hz(self):
        return 1 / (TWO_PI * self.r1 * self.c1)

    @property
    def pole_hz(self):
        return 1 / (TWO_PI * self.r1 * self.c1 * self.c2 / (self.c1 + self.c2))

    def scaled(self, pump=1.0, kvco=1.0):
        return replace(self, icp=self.icp * pump, kvco=self.kvco * kvco)

    # transfer functions

    def filter_impedance(self, f):
        s = TWO_PI * 1j * np.asarray(f, dtype=float)
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) + s * s * self.r1 * self.c1 * self.c2)

    def post_filter(self, f):
        f = np.asarray(f, dtype=float)
        return 1 / ((1 + 1j * f / self.follower_pole_hz) * (1 + 1j * f / self.ring_filter_pole_hz))

    def open_loop(self, f):
        """Loop gain from PFD phase back to PFD phase."""
        f = np.asarray(f, dtype=float)
        s = TWO_PI * 1j * f
        return (self.icp * self.filter_impedance(f) * self.post_filter(f) * self.kvco
                / (self.ratio * s) * np.exp(-s * self.delay_s))

    def open_loop_phase_deg(self, f):
        """Phase of the open loop, summed term by term so that it never wraps."""
        f = np.asarray(f, dtype=float)
        return (-180.0
                + np.degrees(np.arctan(f / self.zero_hz) - np.arctan(f / self.pole_hz)
                             - np.arctan(f / self.follower_pole_hz) - np.arctan(f / self.ring_filter_pole_hz))
                - 360.0 * f * self.delay_s)

    def closed_loop(self, f):
        """Feedback phase over reference phase; the output phase is ratio times this."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error(self, f):
        return 1 / (1 + self.open_loop(f))

    # figures

    def crossover_hz(self):
        def excess(log_f):
            return np.log(np.abs(self.open_loop(10 ** log_f)))
        low, high = 2.0, np.log10(self.f_ref / 2)
        if excess(low) < 0 or excess(high) > 0:
            raise ValueError("open-loop gain does not cross unity below half the reference")
        return float(10 ** brentq(excess, low, high, xtol=1e-9))

    def phase_margin_deg(self):
        return float(180.0 + self.open_loop_phase_deg(self.crossover_hz()))

    def bandwidth_hz(self):
        """Frequency where the closed loop falls to half power, above any peaking."""
        grid = np.logspace(2, np.log10(self.f_ref / 2), 2000)
        magnitude = np.abs(self.closed_loop(grid))
        below = np.flatnonzero(magnitude < HALF_POWER)
        below = below[below > np.argmax(magnitude)]
        if below.size == 0:
            raise ValueError("closed loop does not fall to half power below half the reference")
        k = below[0]

        def excess(log_f):
            return np.abs(self.closed_loop(10 ** log_f)) - HALF_POWER
        return float(10 ** brentq(excess, np.log10(grid[k - 1]), np.log10(grid[k]), xtol=1e-10))

    def peaking_db(self):
        grid = np.logspace(2, np.log10(self.f_ref / 2), 2000)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))

    # noise shaping, each to the oscillator's output phase

    def reference_to_output(self, f):
        """Output phase per unit of reference phase."""
        return self.ratio * self.closed_loop(f)

    def pump_current_to_output(self, f):
        """Output phase (rad) per ampere of pump noise current into vc."""
        return TWO_PI / self.icp * self.ratio * self.closed_loop(f)

    def r1_voltage_to_output(self, f):
        """Output phase (rad) per volt of noise in series with R1."""
        s = TWO_PI * 1j * np.asarray(f, dtype=float)
        divider = (1 / (s * self.c2)) / (self.r1 + 1 / (s * self.c1) + 1 / (s * self.c2))
        return divider * self.vc_voltage_to_output(f)

    def vc_voltage_to_output(self, f):
        """Output phase (rad) per volt of noise at the follower input."""
        s = TWO_PI * 1j * np.asarray(f, dtype=float)
        return TWO_PI * self.kvco / s * self.post_filter(f) * self.error(f)

    def oscillator_to_output(self, f):
        """Output phase per unit of free-running oscillator phase."""
        return self.error(f)


def loop_for(params, band, fine, vc, ratio, trim, pump=1.0, temp=None):
    """The Loop of one operating point of LoopParams, at a band, fine code, vc, ratio and trim code."""
    return Loop(icp=params.icp[trim] * pump, kvco=gain(params, band, fine, vc, temp), ratio=ratio,
                r1=params.r1, c1=params.c1, c2=params.c2,
                follower_pole_hz=params.follower_pole_hz, ring_filter_pole_hz=params.ring_filter_pole_hz,
                f_ref=params.f_ref, feedback_delay_s=params.feedback_delay_s,
                pump_far_share=params.pump_far_share, pump_knee_s=params.pump_knee_s)


# phase-step response, one reference cycle at a time

class _Plant:
    """Filter, follower, ring filter and oscillator phase as one linear system.

    States are C1's voltage, vc, the follower output, the ring-side voltage (all as
    deviations from lock) and the oscillator's extra phase in cycles. The input is
    the pump current into vc, constant between PFD events. The first four states
    are advanced on the eigenvectors of their own matrix, whose eigenvalues are
    distinct, and the phase is their integral.
    """

    def __init__(self, loop):
        r1, c1, c2 = loop.r1, loop.c1, loop.c2
        wf = TWO_PI * loop.follower_pole_hz
        wr = TWO_PI * loop.ring_filter_pole_hz
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
            [1 / (r1 * c2), -1 / (r1 * c2), 0, 0],
            [0, wf, -wf, 0],
            [0, 0, wr, -wr],
        ])
        self.kvco = loop.kvco
        self.b = np.array([0, 1 / c2, 0, 0, 0])
        self.rates, self.vectors = np.linalg.eig(a)
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ self.b[:4]

    def advance(self, x, current, tau):
        if tau <= 0:
            return x.copy()
        lt = self.rates * tau
        small = np.abs(lt) < 1e-6
        safe = np.where(small, 1.0, lt)
        # integrals of exp(l t) and of (exp(l t) - 1)/l over [0, tau], with series near l = 0
        once = np.where(small, tau * (1 + lt / 2 + lt * lt / 6), tau * np.expm1(safe) / safe)
        twice = np.where(small, tau * tau * (0.5 + lt / 6 + lt * lt / 24),
                         tau * tau * (np.expm1(safe) - safe) / (safe * safe))
        z = self.inverse @ x[:4]
        z_end = np.exp(lt) * z + once * self.drive * current
        z_area = once * z + twice * self.drive * current
        out = np.empty(5)
        out[:4] = (self.vectors @ z_end).real
        out[4] = x[4] + self.kvco * (self.vectors @ z_area).real[3]
        return out


def phase_step(loop, step_s, cycles, freq_error=0.0, iterations=8):
    """PFD offsets after the reference edge jumps ahead of the feedback edge by step_s.

    The pump turns on at the first of the two edges and off at the second, with the
    charge of a pulse of width w given by icp_far*w plus the extra charge near zero
    offset, (icp - icp_far)*knee*tanh(w/knee), which is added as the pulse ends. The
    feedback edge reaches the PFD after the feedback path's delay. The oscillator
    can start off its frequency by freq_error (a share), with the filter settled
    at the voltage that gives it; the first offset is still the step. Returns the reference edge times and the
    offsets (feedback edge minus reference edge, so positive while feedback lags).
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    plant = _Plant(loop)
    period = 1 / loop.f_ref
    f_vco = loop.ratio * loop.f_ref
    far = loop.icp * loop.pump_far_share
    knee = loop.pump_knee_s

    # settled filter for the frequency error, and the phase that puts the first offset at the step
    start = np.zeros(5)
    start[:4] = freq_error * f_vco / loop.kvco
    start[4] = -freq_error * f_vco * (period + step_s - loop.feedback_delay_s)
    # segments of constant pump current: (start time, state at start, current)
    segments = [(0.0, start, 0.0)]

    def state_at(t):
        for start, x, current in reversed(segments):
            if start <= t:
                return plant.advance(x, current, t - start)
        return segments[0][1].copy()

    def feedback_edge(n):
        # the edge that left the divider when the extra phase was phi, a delay ago
        t = n * period + step_s
        for _ in range(iterations):
            phi = state_at(t - loop.feedback_delay_s)[4]
            t_next = n * period + step_s - phi / f_vco
            if abs(t_next - t) < 1e-16:
                break
            t = t_next
        return t_next

    def switch(t, current):
        segments.append((t, state_at(t), current))

    def end_pulse(t, width, sign):
        x = state_at(t)
        extra = (loop.icp - far) * knee * np.tanh(width / knee)
        segments.append((t, x + plant.b * sign * extra, 0.0))

    times, offsets = [], []
    for n in range(1, cycles + 1):
        t_ref = n * period
        t_fb = feedback_edge(n)
        if t_ref <= t_fb:
            switch(t_ref, far)
            t_fb = feedback_edge(n)
            t_fb = max(t_fb, t_ref)
            end_pulse(t_fb, t_fb - t_ref, 1.0)
        else:
            switch(t_fb, -far)
            end_pulse(t_ref, t_ref - t_fb, -1.0)
        times.append(t_ref)
        offsets.append(t_fb - t_ref)
        # keep the list short: nothing before the last reference edge is looked up again
        if len(segments) > 8:
            del segments[:-4]
    return np.array(times), np.array(offsets)


def continuous_step(loop, step_s, times, pade_order=6):
    """Offset after a reference phase step from the continuous-time loop, for comparison.

    The delay is replaced by its Pade approximant, and time is scaled to microseconds
    to keep the polynomial coefficients in range.
    """
    scale = 1e-6
    tau = loop.delay_s / scale
    n = pade_order
    weights = [math.factorial(2 * n - k) * math.factorial(n)
               / (math.factorial(2 * n) * math.factorial(k) * math.factorial(n - k)) for k in range(n + 1)]
    delay_num = np.poly1d([w * (-tau) ** k for k, w in enumerate(weights)][::-1])
    delay_den = np.poly1d([w * tau ** k for k, w in enumerate(weights)][::-1])

    def pole(hz):
        return np.poly1d([1 / (TWO_PI * hz * scale), 1])

    gain = loop.icp * loop.kvco / (loop.ratio * (loop.c1 + loop.c2)) * scale ** 2
    numerator = gain * pole(loop.zero_hz) * np.poly1d(delay_num.coeffs)
    denominator = (np.poly1d([1, 0, 0]) * pole(loop.pole_hz) * pole(loop.follower_pole_hz)
                   * pole(loop.ring_filter_pole_hz) * np.poly1d(delay_den.coeffs))
    error = signal.lti(denominator.coeffs, (denominator + numerator).coeffs)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    _, response = signal.step(error, T=times / scale)
    return step_s * response


def phase_step_response(params, trim_code, step_s, cycles, freq_error=0.0, point=2, band=None,
                        fine=None, vc=None, kvco=None):
    """Offsets at each reference edge after a phase step, for the loop that LoopParams describes.

    By default the loop is the one the transistor loop bench runs: the band nearest
    the operating point's frequency at the middle tap, fine at mid-code, and vc
    where that band gives the frequency. The first offset is the step. A kvco
    given (Hz/V) replaces the tuning curve's slope, where the gain has been
    measured at the operating point itself.
    """
    ratio = params.ratios[point]
    target = ratio * params.f_ref
    fine = MID_CODE if fine is None else fine
    if band is None:
        mid = params.vc_of_share(params.window_shares[TAP_MID])
        band = int(np.argmin([abs(params.frequency(b, fine, mid) - target) for b in range(len(params.band_freq))]))
    if vc is None:
        vc = vc_for(params, band, fine, target)
    loop = loop_for(params, band, fine, vc, ratio, trim_code)
    if kvco is not None:
        loop = replace(loop, kvco=kvco)
    return phase_step(loop, step_s, cycles, freq_error=freq_error)[1]
