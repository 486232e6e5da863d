"""Reference spur from the pump's ripple current in lock."""
import numpy as np


def fundamental(t, current, period):
    """Peak amplitude of the 1/period component of a current over its last whole period.

    The samples may be unevenly spaced (simulator time steps); the integral is taken
    by the trapezoid rule over [t_end - period, t_end].
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1 or t.size < 3:
        raise ValueError("time and current must be matching one-dimensional arrays")
    if t[-1] - t[0] < period * (1 - 1e-9):
        raise ValueError(f"waveform spans {t[-1] - t[0]:.3e} s, less than one period of {period:.3e} s")
    start = t[-1] - period
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside]))
    phasor = values * np.exp(-2j * np.pi * times / period)
    coefficient = np.sum(np.diff(times) * (phasor[1:] + phasor[:-1]) / 2) * 2 / period
    return complex(coefficient)


def ref_spur_dbc(loop, ripple_a):
    """Each reference sideband of the output, from a ripple current of peak amplitude ripple_a.

    The ripple reaches vc through the filter, the ring through the follower and ring
    filter, and frequency-modulates the oscillator. The sidebands of narrowband FM
    lie beta/2 below the carrier.
    """
    # an exact zero can only come from a broken measurement
    if ripple_a is None or not np.isfinite(ripple_a) or ripple_a <= 0:
        raise ValueError(f"no measured ripple current ({ripple_a})")
    f = loop.f_ref
    ripple_v = ripple_a * abs(loop.filter_impedance(f) * loop.error(f))
    deviation_hz = loop.kvco * ripple_v * abs(loop.post_filter(f))
    beta = deviation_hz / f
    if beta > 0.2:
        raise ValueError(f"modulation index {beta:.3f} is too large for the narrowband estimate")
    return float(20 * np.log10(beta / 2))
