import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import modes  # noqa: E402
from model.params import BANDS, FINE_CODES, MID_CODE, LoopParams  # noqa: E402


def flat_fine():
    # fine codes step by exactly 0.1 % about mid-code
    rel = 1 + 0.001 * (np.arange(FINE_CODES) - MID_CODE)
    return [rel.tolist() for _ in range(BANDS)]


def params_with(curves, fine=None):
    grid = [s * 1.8 for s in (0.50, 0.56, 0.64, 0.72, 0.78)]
    band_freq = [[curve(v) for v in grid] for curve in curves]
    return LoopParams(vc_grid=grid, band_freq=band_freq, fine_rel=fine or flat_fine())


def linear(centre, slope):
    return lambda v: centre + slope * (v - 1.152)


# gain and counts

def test_gain_of_a_cubic_curve_is_its_derivative():
    def curve(v):
        return 500e6 + 300e6 * (v - 1) + 80e6 * (v - 1) ** 2 - 40e6 * (v - 1) ** 3
    params = params_with([curve] * BANDS)
    for v in (1.008, 1.152, 1.296):
        slope = 300e6 + 160e6 * (v - 1) - 120e6 * (v - 1) ** 2
        assert modes.band_gain(params, 3, v) == pytest.approx(slope, rel=1e-9)


def test_gain_scales_with_the_fine_code():
    params = params_with([linear(600e6, 400e6)] * BANDS)
    assert modes.gain(params, 0, MID_CODE + 100, 1.152) == pytest.approx(400e6 * 1.1, rel=1e-9)


def test_gain_of_a_ragged_curve_fails():
    params = params_with([linear(600e6, 400e6)] * BANDS)
    params.band_freq[2] = params.band_freq[2][:3]
    with pytest.raises(ValueError):
        modes.band_gain(params, 2, 1.152)


def test_delta_counts_the_gain_over_the_inner_window():
    params = params_with([linear(600e6, 400e6)] * BANDS)
    # 0.16 of 1.8 V at 400 MHz/V is 115.2 MHz, over 12 x 50 MHz and 512 cycles
    expected = 512 * 115.2e6 / 600e6
    assert modes.gain_delta(params, 0, 12) == pytest.approx(expected, abs=1)


# band and fine code

def test_band_nearest_mid_code_is_chosen_either_way_round():
    low_first = [linear(560e6, 300e6), linear(590e6, 300e6), linear(640e6, 300e6)] + [linear(900e6, 300e6)] * 5
    params = params_with(low_first)
    band, fine = modes.choose_band(params, 600e6)
    assert band == 1
    assert fine == MID_CODE + round((600 / 590 - 1) * 1000)
    # the same three bands in the other order of indices
    high_first = [linear(640e6, 300e6), linear(590e6, 300e6), linear(560e6, 300e6)] + [linear(100e6, 300e6)] * 5
    assert modes.choose_band(params_with(high_first), 600e6)[0] == 1


def test_fine_code_outside_the_range_is_none():
    params = params_with([linear(600e6, 300e6)] * BANDS)
    assert modes.fine_for(params, 0, 600e6 * 1.6, 1.152) is None
    assert modes.fine_for(params, 0, 600e6 * 0.4, 1.152) is None


def test_no_band_reaching_the_target_fails():
    params = params_with([linear(300e6, 100e6)] * BANDS)
    with pytest.raises(ValueError):
        modes.choose_band(params, 600e6)


# trim

def test_planned_table_falls_as_the_pump_rises():
    deltas = modes.planned_trim_table()
    assert len(deltas) == 8
    assert np.all(np.diff(deltas) < 0)
    # gain times pump current is constant for a constant bandwidth, to within the filter's shape
    product = np.array(deltas) * (7 + np.arange(8))
    assert np.ptp(product) / product.mean() < 0.02


def test_nearest_rule_picks_by_log_distance():
    rule = modes.nearest_trim_rule([160, 100, 62.5])
    assert rule(170) == 0
    assert rule(126) == 1
    assert rule(127) == 0
    assert rule(60) == 2


def test_rule_refuses_a_dead_measurement():
    rule = modes.nearest_trim_rule([160, 100])
    with pytest.raises(ValueError):
        rule(0)


def test_calibrated_plan_loop_aims_at_two_megahertz():
    params = LoopParams()
    rule = modes.nearest_trim_rule(modes.planned_trim_table())
    table = modes.mode_table(params, rule)
    assert [m.ratio for m in table] == [8, 10, 12]
    for mode in table:
        assert 1.8e6 < mode.bandwidth_hz < 2.2e6
        assert mode.phase_margin_deg > 50


def test_pump_twice_as_strong_leaves_the_bandwidth_row():
    params = LoopParams()
    rule = modes.nearest_trim_rule(modes.planned_trim_table())
    strong = replace(params, icp=[2 * i for i in params.icp])
    mode = modes.calibrate(strong, 2, rule)
    assert mode.bandwidth_hz > 2.5e6


# far end of a ramp

@pytest.mark.parametrize("start, end, name", [(-40.0, 125.0, "kvco_hot"), (125.0, -40.0, "kvco_cold")])
def test_far_end_bandwidth_rises_with_the_far_kvco(start, end, name):
    rule = modes.nearest_trim_rule(modes.planned_trim_table())
    found = {}
    for share in (0.8, 1.25):
        params = replace(LoopParams(), **{name: [share] * BANDS})
        found[share] = modes.far_end(params, 2, rule, start, end)
    (start_low, far_low), (start_high, far_high) = found[0.8], found[1.25]
    # calibration at the start does not see the far end, and the trim stays
    assert start_low == start_high
    assert far_low.trim == far_high.trim == start_low.trim
    corner_gain = modes.gain(params, start_low.band, start_low.fine, start_low.vc)
    assert far_low.kvco == pytest.approx(0.8 * corner_gain, rel=1e-9)
    assert far_high.kvco == pytest.approx(1.25 * corner_gain, rel=1e-9)
    assert far_high.bandwidth_hz > 1.2 * far_low.bandwidth_hz
    assert far_high.phase_margin_deg != far_low.phase_margin_deg


def test_calibration_at_an_end_counts_the_delta_there():
    params = replace(LoopParams(), kvco_hot=[1.3] * BANDS, drift_hot=[1.0] * BANDS)
    band, _ = modes.choose_band(params, 600e6)
    ratio = params.ratios[2]
    assert modes.gain_delta(params, band, ratio, temp=125.0) == pytest.approx(
        1.3 * modes.gain_delta(params, band, ratio), abs=1)
