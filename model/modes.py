"""Operating points: band, fine code and pump trim as calibration sets them, and the loop at each."""
from dataclasses import asdict, dataclass

import numpy as np

from .loop import Loop, loop_for  # noqa: F401 (callers take loop_for from here too)
from .params import MID_CODE, TAP_HI, TAP_LO, TAP_MID, LoopParams
from .tuning import band_gain, gain, vc_for  # noqa: F401 (as loop_for)

CALIBRATION_CYCLES = 512
TARGET_BANDWIDTH_HZ = 2.0e6


@dataclass
class Mode:
    point: int
    ratio: int
    target_hz: float
    band: int
    fine: int
    delta: int
    trim: int
    vc: float
    kvco: float
    bandwidth_hz: float
    phase_margin_deg: float

    def as_dict(self):
        return asdict(self)


def count(params, band, fine, vc, ratio, cycles=CALIBRATION_CYCLES, temp=None):
    """Feedback edges that the logic counts over `cycles` reference cycles."""
    return int(np.floor(cycles * params.frequency(band, fine, vc, temp) / (ratio * params.f_ref)))


def gain_delta(params, band, ratio, fine=MID_CODE, temp=None):
    """count_hi - count_lo with vc forced to tap_hi and to tap_lo."""
    lo = params.vc_of_share(params.window_shares[TAP_LO])
    hi = params.vc_of_share(params.window_shares[TAP_HI])
    return count(params, band, fine, hi, ratio, temp=temp) - count(params, band, fine, lo, ratio, temp=temp)


def fine_for(params, band, target, vc, temp=None):
    """Fine code that brings the band nearest the target at vc, or None outside the range."""
    rel = np.asarray(params.fine_rel[band], dtype=float)
    ratio = target / params.frequency(band, MID_CODE, vc, temp)
    if not rel[0] <= ratio <= rel[-1]:
        return None
    return int(np.argmin(np.abs(rel - ratio)))


class NoBand(ValueError):
    """No band holds the target frequency within the fine range."""


def choose_band(params, target, temp=None):
    """Band whose fine code for the target at the middle tap lies nearest mid-code."""
    mid = params.vc_of_share(params.window_shares[TAP_MID])
    best = None
    for band in range(len(params.band_freq)):
        fine = fine_for(params, band, target, mid, temp)
        if fine is None:
            continue
        distance = abs(fine - MID_CODE)
        if best is None or distance < best[2]:
            best = (band, fine, distance)
    if best is None:
        raise NoBand(f"no band reaches {target / 1e6:.1f} MHz with the fine range at the middle tap")
    return best[0], best[1]


def mode_at(params, point, band, fine, trim, temp=None):
    """One operating point with given codes, its loop at the middle tap."""
    ratio = params.ratios[point]
    vc = params.vc_of_share(params.window_shares[TAP_MID])
    loop = loop_for(params, band, fine, vc, ratio, trim, temp=temp)
    return Mode(point=point, ratio=ratio, target_hz=ratio * params.f_ref, band=band, fine=fine,
                delta=gain_delta(params, band, ratio, temp=temp), trim=trim, vc=vc, kvco=loop.kvco,
                bandwidth_hz=loop.bandwidth_hz(), phase_margin_deg=loop.phase_margin_deg())


def calibrate(params, point, trim_code, temp=None):
    """Band, centred fine code and trim for one operating point, as calibration would set them at temp."""
    ratio = params.ratios[point]
    band, fine = choose_band(params, ratio * params.f_ref, temp)
    trim = int(trim_code(gain_delta(params, band, ratio, temp=temp)))
    return mode_at(params, point, band, fine, trim, temp)


def far_end(params, point, trim_code, start, end):
    """The mode that calibration at temperature start gives, and the mode of the same codes at end.

    Band, fine code and trim stay as calibrated, so the loop gain follows the
    ring's Kvco from one end to the other while the pump stays on its trim.
    """
    calibrated = calibrate(params, point, trim_code, start)
    far = mode_at(params, point, calibrated.band, calibrated.fine, calibrated.trim, end)
    return calibrated, far


def mode_table(params, trim_code):
    return [calibrate(params, point, trim_code) for point in range(len(params.ratios))]


# trim rule

def planned_trim_table(params=None, target_hz=TARGET_BANDWIDTH_HZ, ratio=12):
    """Delta at which each trim code gives the target bandwidth, from the plan's loop.

    Stands in for the logic's own table. The tuning curve is taken as straight over
    the inner window, so delta follows the gain directly.
    """
    params = params or LoopParams()
    span = params.vc_of_share(params.window_shares[TAP_HI]) - params.vc_of_share(params.window_shares[TAP_LO])
    deltas = []
    for trim in range(len(params.icp)):
        def bandwidth(kvco):
            return Loop(icp=params.icp[trim], kvco=kvco, ratio=ratio, r1=params.r1, c1=params.c1,
                        c2=params.c2, follower_pole_hz=params.follower_pole_hz,
                        ring_filter_pole_hz=params.ring_filter_pole_hz, f_ref=params.f_ref,
                        feedback_delay_s=params.feedback_delay_s).bandwidth_hz()
        low, high = 10e6, 5e9
        for _ in range(60):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if bandwidth(middle) < target_hz else (low, middle)
        kvco = np.sqrt(low * high)
        deltas.append(CALIBRATION_CYCLES * kvco * span / (ratio * params.f_ref))
    return deltas


def nearest_trim_rule(deltas):
    """Trim code whose aimed delta is nearest on a log scale."""
    aimed = np.log(np.asarray(deltas, dtype=float))

    def trim_code(delta):
        if delta <= 0:
            raise ValueError(f"gain measurement gave delta {delta}")
        return int(np.argmin(np.abs(aimed - np.log(delta))))
    return trim_code


def trim_rule():
    """The logic's trim rule where its table exists, else the planned stand-in, and which one."""
    try:
        from . import trim
        trim.load_table()
        return trim.trim_code, "logic table"
    except (ImportError, FileNotFoundError, OSError):
        return nearest_trim_rule(planned_trim_table()), "planned stand-in"
