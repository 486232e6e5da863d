"""The array's tuning from LoopParams: its gain and the control voltage for a target."""
import numpy as np


def band_gain(params, band, vc):
    """Slope of a band's tuning curve at vc (Hz/V), fine at mid-code, from a cubic fit."""
    grid = np.asarray(params.vc_grid, dtype=float)
    freqs = np.asarray(params.band_freq[band], dtype=float)
    if grid.size < 2 or grid.size != freqs.size:
        raise ValueError(f"band {band}: tuning curve has {freqs.size} points on a grid of {grid.size}")
    degree = min(3, grid.size - 1)
    centre = grid.mean()
    fit = np.polyfit(grid - centre, freqs, degree)
    return float(np.polyval(np.polyder(fit), vc - centre))


def gain(params, band, fine, vc, temp=None):
    """Oscillator gain at a band, fine code and vc (Hz/V), at temp (default the corner's)."""
    return band_gain(params, band, vc) * params.fine_rel[band][fine] * params.kvco_share(band, temp)


def vc_for(params, band, fine, target):
    """Control voltage at which a band and fine code give the target, on its tuning curve."""
    grid = np.asarray(params.vc_grid, dtype=float)
    freqs = np.array([params.frequency(band, fine, v) for v in grid])
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"band {band}: tuning curve does not rise with vc")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz over the window")
    return float(np.interp(target, freqs, grid))
