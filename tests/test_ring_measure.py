import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
import ringmeasure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square(f, stop, step=1e-12, start_period=None, settle=0.0):
    t = np.arange(0, stop, step)
    if start_period is None:
        phase = f * t
    else:
        # period that relaxes from start_period to 1/f with a 5 ns time constant
        freq = f + (1 / start_period - f) * np.exp(-t / 5e-9)
        phase = np.cumsum(freq) * step
    return t, np.where(np.sin(2 * np.pi * phase + 0.3) > 0, 1.8, 0.0)


# settled frequency

def test_settled_frequency_of_a_clean_clock():
    t, v = square(600e6, 40e-9)
    assert ringmeasure.settled_frequency(t, v, 0.9, 16) == pytest.approx(600e6, rel=1e-4)


def test_settled_frequency_tells_half_from_double():
    t, v = square(300e6, 80e-9)
    assert ringmeasure.settled_frequency(t, v, 0.9, 16) == pytest.approx(300e6, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_clock():
    t, v = square(600e6, 40e-9, start_period=1 / 900e6)
    with pytest.raises(ValueError, match="still moving"):
        ringmeasure.settled_frequency(t, v, 0.9, 16)


def test_settled_frequency_needs_enough_edges():
    t, v = square(600e6, 10e-9)
    with pytest.raises(ValueError, match="rising edges"):
        ringmeasure.settled_frequency(t, v, 0.9, 16)


# band figures

SPANS = [(300, 400), (380, 500), (470, 600)]


def test_band_figures_of_known_spans():
    low, high, overlap, at = ringmeasure.band_figures(SPANS)
    assert (low, high) == (300, 600)
    # overlaps 20 of 100 and 30 of 120
    assert overlap == pytest.approx(20.0)
    assert at == 0


def test_band_figures_pick_the_smaller_overlap_in_either_place():
    spans = [(300, 400), (370, 500), (490, 600)]
    _, _, overlap, at = ringmeasure.band_figures(spans)
    assert overlap == pytest.approx(10 / 110 * 100)
    assert at == 1


def test_band_gap_is_a_negative_overlap():
    _, _, overlap, _ = ringmeasure.band_figures([(300, 400), (410, 510)])
    assert overlap == pytest.approx(-10.0)


def test_band_figures_refuse_bands_out_of_order():
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(380, 500), (300, 400)])


def test_band_figures_refuse_a_falling_band_and_garbage():
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(400, 300), (500, 600)])
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(300, np.nan), (380, 500)])
    with pytest.raises(ValueError):
        ringmeasure.band_figures([300, 400])


# conversion from current to frequency

def test_conversion_follows_a_power_law():
    currents = np.geomspace(10e-6, 200e-6, 7)
    conversion = ringmeasure.Conversion(currents, 1e9 * (currents / 100e-6) ** 0.8)
    assert conversion(50e-6) == pytest.approx(1e9 * 0.5 ** 0.8, rel=1e-3)
    assert conversion.exponent(50e-6) == pytest.approx(0.8, rel=1e-2)


def test_conversion_merges_a_pair_of_close_points():
    currents = np.array([10e-6, 10.02e-6, 20e-6, 40e-6, 80e-6, 160e-6])
    conversion = ringmeasure.Conversion(currents, 1e9 * currents / 100e-6)
    assert conversion.x.size == 5


def test_conversion_refuses_to_extrapolate():
    currents = np.geomspace(10e-6, 200e-6, 6)
    conversion = ringmeasure.Conversion(currents, 1e9 * currents / 100e-6)
    with pytest.raises(ValueError, match="outside"):
        conversion(5e-6)


def test_conversion_refuses_few_points_and_a_falling_curve():
    with pytest.raises(ValueError, match="distinct"):
        ringmeasure.Conversion([10e-6, 20e-6, 40e-6], [1e8, 2e8, 4e8])
    currents = np.geomspace(10e-6, 200e-6, 6)
    with pytest.raises(ValueError, match="rise"):
        ringmeasure.Conversion(currents, 1e9 * (100e-6 / currents))


# fine steps from carry pairs

def ideal_dac(weights=None, unit=78e-9, base=40e-6, bend=0.02):
    """Ring current at every code of a DAC with the given element weights, through a gentle bend."""
    weights = weights or {**{f"fine{k}": 1 << k for k in range(7)}, **{f"seg{k}": 128 for k in range(1, 8)}}
    codes = np.arange(1024)
    units = np.zeros(1024)
    for k in range(7):
        units += ((codes % 128) >> k & 1) * weights[f"fine{k}"]
    for k in range(1, 8):
        units += (codes // 128 >= k) * weights[f"seg{k}"]
    dac = base + unit * units
    return dac * (1 + bend * dac / 120e-6)


COARSE = [0, 128, 256, 512, 768, 896]


def test_carry_codes_of_binary_changes_and_segments():
    assert ringmeasure.carry_code(0) == 0
    assert ringmeasure.carry_code(5) == 1
    assert ringmeasure.carry_code(63) == 63
    assert ringmeasure.carry_code(130) == 0
    assert ringmeasure.carry_code(127) == 127
    assert ringmeasure.carry_code(511) == 511
    assert len(ringmeasure.carry_codes()) == 27


def test_code_steps_reproduce_every_step_of_a_bent_dac():
    currents = ideal_dac()
    pairs = {code: currents[code] for code in ringmeasure.carry_codes()}
    smooth, steps = ringmeasure.code_steps(pairs, COARSE, currents[COARSE])
    assert steps == pytest.approx(np.diff(currents), rel=2e-3)
    assert smooth == pytest.approx(currents, rel=1e-3)


def test_code_steps_keep_a_doubled_bit_and_its_sign():
    weights = {**{f"fine{k}": 1 << k for k in range(7)}, **{f"seg{k}": 128 for k in range(1, 8)}}
    weights["fine6"] = 128
    currents = ideal_dac(weights)
    pairs = {code: currents[code] for code in ringmeasure.carry_codes()}
    _, steps = ringmeasure.code_steps(pairs, COARSE, currents[COARSE])
    # 127 to 128 now takes 191 units off and puts 128 on
    assert steps[127] == pytest.approx(currents[128] - currents[127], rel=2e-3)
    assert steps[127] < 0
    assert steps[63] == pytest.approx(65 * steps[0], rel=5e-2)


def test_code_steps_refuse_a_missing_pair_and_garbage():
    currents = ideal_dac()
    pairs = {code: currents[code] for code in ringmeasure.carry_codes()}
    del pairs[64]
    with pytest.raises(ValueError, match="no current"):
        ringmeasure.code_steps(pairs, COARSE, currents[COARSE])
    pairs = {code: currents[code] for code in ringmeasure.carry_codes()}
    bad = currents[COARSE].copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        ringmeasure.code_steps(pairs, COARSE, bad)


def test_band_steps_carry_the_reference_into_each_band():
    reference = ideal_dac()
    steps = np.diff(reference)
    maps = [(4e-6, 0.3), (2e-6, 0.6), (0.0, 1.0)]
    coarse = np.array([offset + gain * reference[COARSE] for offset, gain in maps])
    smooth, band = ringmeasure.band_steps(reference, steps, coarse, COARSE, reference_band=2)
    assert smooth[1] == pytest.approx(2e-6 + 0.6 * reference, rel=1e-9)
    assert band[0] == pytest.approx(0.3 * steps, rel=1e-9)


def test_band_steps_charge_the_reference_fit_once():
    # a reference whose coarse grid sits 5e-4 off its own smooth current, with
    # every other band an exact copy of it: only the copies are judged here
    reference = ideal_dac()
    measured = reference[COARSE] * (1 + 5e-4 * np.array([1, -1, 1, -1, 1, -1])[:len(COARSE)])
    coarse = np.array([0.5 * measured, measured])
    smooth, _ = ringmeasure.band_steps(reference, np.diff(reference), coarse, COARSE, reference_band=1)
    assert smooth[0] == pytest.approx(0.5 * reference, rel=1e-9)
    assert smooth[1] == pytest.approx(reference, rel=1e-9)


def test_band_steps_refuse_a_reference_far_from_its_smooth_current():
    reference = ideal_dac()
    coarse = np.array([0.5 * reference[COARSE], reference[COARSE]])
    coarse[:, 2] *= 1.003
    with pytest.raises(ValueError, match="disagrees"):
        ringmeasure.band_steps(reference, np.diff(reference), coarse, COARSE, reference_band=1)


def test_band_steps_refuse_a_point_off_the_curve():
    reference = ideal_dac()
    coarse = np.array([0.5 * reference[COARSE], reference[COARSE]])
    coarse[0, 3] *= 1.003
    with pytest.raises(ValueError, match="smooth"):
        ringmeasure.band_steps(reference, np.diff(reference), coarse, COARSE, reference_band=1)


def test_worst_converted_step_by_size_in_either_order():
    currents = np.linspace(20e-6, 40e-6, 50)
    steps = np.full(49, 1e-9)
    steps[10], steps[30] = 40e-9, -60e-9
    step, code = ringmeasure.worst_converted_step(Proportional(1.0), currents, steps)
    assert code == 30
    assert step == pytest.approx(100 * 60e-9 / currents[30], rel=1e-6)
    steps[10], steps[30] = -60e-9, 40e-9
    assert ringmeasure.worst_converted_step(Proportional(1.0), currents, steps)[1] == 10
    # a square-root ring halves every step
    assert ringmeasure.worst_converted_step(Proportional(0.5), currents, steps)[0] == pytest.approx(
        50 * 60e-9 / currents[10], rel=1e-3)


class Proportional:
    def __init__(self, exponent):
        self.exponent = exponent

    def __call__(self, current):
        return 1e9 * (np.asarray(current) / 100e-6) ** self.exponent


# files

def test_read_printed_value_and_its_failures(tmp_path):
    good = tmp_path / "p.txt"
    good.write_text("i(vhold) = 2.345000e-05\n")
    assert ringmeasure.read_printed_value(good, "i(vhold)") == pytest.approx(2.345e-5)
    bad = tmp_path / "q.txt"
    bad.write_text("i(vhold) = nan-ish\n")
    with pytest.raises(ValueError):
        ringmeasure.read_printed_value(bad, "i(vhold)")
    with pytest.raises(ValueError):
        ringmeasure.read_printed_value(good, "v(out)")


# phase advance after a code change

def edge_train(f0, t_change, step, advance, stop=200e-9):
    """Rising edges of a clock that steps by `step` at t_change and jumps ahead by `advance`."""
    period0, period1 = 1 / f0, 1 / (f0 * (1 + step))
    edges, t = [], 0.3e-9
    while t < stop:
        edges.append(t)
        t += period0 if t < t_change else period1
    edges = np.array(edges)
    edges[edges > t_change] -= advance
    return edges


def test_phase_advance_of_a_known_jump_and_step():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    changed = edge_train(600e6, 40e-9, 8e-4, 25e-12)
    result = ringmeasure.phase_advance(base, changed, 40e-9)
    assert result["step"] == pytest.approx(8e-4, rel=1e-3)
    assert result["advance_s"] == pytest.approx(25e-12, abs=1.5e-12)


def test_phase_advance_keeps_its_sign():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    late = edge_train(600e6, 40e-9, -4e-4, -60e-12)
    result = ringmeasure.phase_advance(base, late, 40e-9)
    assert result["advance_s"] == pytest.approx(-60e-12, abs=1.5e-12)
    assert result["step"] == pytest.approx(-4e-4, rel=1e-3)


def test_phase_advance_of_a_clean_step_is_zero():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    changed = edge_train(600e6, 40e-9, 1e-3, 0.0)
    assert ringmeasure.phase_advance(base, changed, 40e-9)["advance_s"] == pytest.approx(0, abs=1.5e-12)


def test_phase_advance_refuses_runs_that_differ_before_the_change():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    with pytest.raises(ValueError, match="before the change"):
        ringmeasure.phase_advance(base, base * 1.001, 40e-9)


def test_phase_advance_refuses_a_short_run():
    base = edge_train(600e6, 40e-9, 0.0, 0.0, stop=55e-9)
    with pytest.raises(ValueError):
        ringmeasure.phase_advance(base, base, 40e-9)


# drift at fixed codes

def test_nearest_band_to_600_mhz():
    assert ringmeasure.nearest_band([300e6, 420e6, 590e6, 640e6, 780e6]) == 2
    assert ringmeasure.nearest_band([300e6, 420e6, 611e6, 595e6, 780e6]) == 3


def test_nearest_band_refuses_garbage():
    for bad in ([], [300e6, np.nan], [300e6, -1.0], [[300e6, 600e6]]):
        with pytest.raises(ValueError):
            ringmeasure.nearest_band(bad)


def test_drift_ratio_is_the_larger_over_the_smaller_in_either_order():
    assert ringmeasure.drift_ratio(500e6, 575e6) == pytest.approx(1.15)
    assert ringmeasure.drift_ratio(575e6, 500e6) == pytest.approx(1.15)
    assert ringmeasure.drift_ratio(600e6, 600e6) == 1.0


def test_drift_ratio_refuses_garbage():
    for cold, hot in ((0.0, 600e6), (600e6, np.inf), (np.nan, 600e6), (-600e6, 600e6)):
        with pytest.raises(ValueError):
            ringmeasure.drift_ratio(cold, hot)
    with pytest.raises((ValueError, TypeError)):
        ringmeasure.drift_ratio("fast", 600e6)


# frequency read against the run length

def test_frequency_by_stop_of_a_clean_clock():
    t, v = square(600e6, 60e-9)
    rows = ringmeasure.frequency_by_stop(t, v, 0.9, 12, [30e-9, 59e-9])
    assert [stop for stop, _, _ in rows] == [30e-9, 59e-9]
    for _, f, drift in rows:
        assert f == pytest.approx(600e6, rel=1e-4)
        assert drift < 1e-4


def test_frequency_by_stop_sees_a_settling_clock_in_either_order():
    # 900 MHz relaxing to 300 MHz with 5 ns, so a short run is still moving
    t, v = square(300e6, 200e-9, start_period=1 / 900e6)
    for stops in ([50e-9, 199e-9], [199e-9, 50e-9]):
        rows = dict((stop, (f, drift)) for stop, f, drift in ringmeasure.frequency_by_stop(t, v, 0.9, 12, stops))
        assert rows[50e-9][0] is None and rows[50e-9][1] > 1e-3
        assert rows[199e-9][0] == pytest.approx(300e6, rel=1e-4)


def test_frequency_by_stop_of_a_run_too_short():
    t, v = square(300e6, 30e-9)
    assert ringmeasure.frequency_by_stop(t, v, 0.9, 12, [29e-9]) == [(29e-9, None, None)]


def test_frequency_by_stop_refuses_a_stop_past_the_run_and_garbage():
    t, v = square(600e6, 40e-9)
    with pytest.raises(ValueError, match="past"):
        ringmeasure.frequency_by_stop(t, v, 0.9, 12, [50e-9])
    with pytest.raises(ValueError):
        ringmeasure.frequency_by_stop(t, v[:-1], 0.9, 12, [30e-9])


# frequency guess

def test_guess_without_a_temperature_is_the_scaled_typical_curve():
    current = 40e-6
    typical = 1e9 * np.exp(np.polyval(ringmeasure.GuessFromCurrent.COEFFICIENTS, np.log(4.0))) * 1.05
    assert ringmeasure.GuessFromCurrent("typical")(current) == pytest.approx(typical)
    assert ringmeasure.GuessFromCurrent("fast")(current) == pytest.approx(1.15 * typical)
    assert ringmeasure.GuessFromCurrent("slow", temp=27.0)(current) == pytest.approx(typical)
    assert ringmeasure.GuessFromCurrent("nokit", temp=125.0)(current) == pytest.approx(1.25 * typical)


def test_guess_keeps_the_scaled_curve_where_it_runs_once():
    guess = ringmeasure.GuessFromCurrent("slow", temp=125)
    coefficients = ringmeasure.GuessFromCurrent.FITTED[("slow", 125.0)]
    for current in (12e-6, 40e-6, 100e-6):
        x = np.log(current / 10e-6)
        scaled = 1e9 * np.exp(np.polyval(ringmeasure.GuessFromCurrent.COEFFICIENTS, x)) * 1.05
        own = 1e9 * np.exp(np.polyval(coefficients, x)) * 1.05
        expected = scaled if own <= scaled <= 1.15 * own else own
        assert guess(current) == pytest.approx(expected)


def test_guess_takes_its_own_fit_below_it_and_far_above_it():
    guess = ringmeasure.GuessFromCurrent("slow", temp=125)
    guess.COEFFICIENTS = guess.FITTED[("slow", 125.0)]
    own = guess(40e-6)
    for speed, expected in ((0.9, own), (1.1, 1.1 * own), (1.3, own)):
        guess.scale = speed * 1.05
        assert guess(40e-6) == pytest.approx(expected)
    # the slow-cold row has no fit of its own
    assert ringmeasure.GuessFromCurrent("slow", temp=-40)(40e-6) == pytest.approx(
        ringmeasure.GuessFromCurrent("slow")(40e-6))


# current exponent

def power_law(current, exponent):
    return current, 600e6 * (current / 60e-6) ** exponent


@pytest.mark.parametrize("exponent", [0.45, 1.0])
def test_current_exponent_of_a_power_law_in_either_order(exponent):
    low, high = power_law(55e-6, exponent), power_law(66e-6, exponent)
    assert ringmeasure.current_exponent(low, high) == pytest.approx(exponent, rel=1e-9)
    assert ringmeasure.current_exponent(high, low) == pytest.approx(exponent, rel=1e-9)


def test_current_exponent_keeps_the_sign_of_a_falling_frequency():
    assert ringmeasure.current_exponent((55e-6, 600e6), power_law(66e-6, -0.45)) < 0


@pytest.mark.parametrize("first, second", [
    ((60e-6, 550e6), (60e-6, 600e6)),
    ((55e-6, 600e6), (66e-6, 600e6)),
    ((0.0, 550e6), (66e-6, 600e6)),
    ((-55e-6, 550e6), (66e-6, 600e6)),
    ((55e-6, -550e6), (66e-6, 600e6)),
    ((55e-6, float("nan")), (66e-6, 600e6)),
    ((55e-6, 550e6, 0.6), (66e-6, 600e6)),
])
def test_current_exponent_refuses_equal_or_non_positive_states_and_garbage(first, second):
    with pytest.raises(ValueError):
        ringmeasure.current_exponent(first, second)


# Kvco and its spread

def test_frequency_slope_in_either_order():
    low, high = (0.60 * 1.8, 557.6e6), (0.68 * 1.8, 619.7e6)
    slope = 62.1e6 / (0.08 * 1.8)
    assert ringmeasure.frequency_slope(low, high) == pytest.approx(slope, rel=1e-9)
    assert ringmeasure.frequency_slope(high, low) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("first, second", [
    ((1.08, 557.6e6), (1.08, 619.7e6)),
    ((1.08, 619.7e6), (1.224, 557.6e6)),
    ((1.08, 557.6e6), (1.224, 557.6e6)),
    ((1.08, 0.0), (1.224, 619.7e6)),
    ((float("nan"), 557.6e6), (1.224, 619.7e6)),
    ((1.08,), (1.224, 619.7e6)),
])
def test_frequency_slope_refuses_a_flat_or_falling_pair_and_garbage(first, second):
    with pytest.raises(ValueError):
        ringmeasure.frequency_slope(first, second)


def test_gain_spread_of_unequal_gains_in_either_order():
    gains = [469e6, 431e6, 342e6]
    frequencies = [485e6, 590e6, 739e6]
    # Kvco/f 0.967, 0.731 and 0.463 per volt
    expected = (469 / 485) / (342 / 739)
    assert ringmeasure.gain_spread(gains, frequencies) == pytest.approx(expected, rel=1e-9)
    assert ringmeasure.gain_spread(gains[::-1], frequencies[::-1]) == pytest.approx(expected, rel=1e-9)
    # the gains alone, or the frequencies out of step with them, give another spread
    assert ringmeasure.gain_spread(gains, frequencies[::-1]) != pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("gains, frequencies", [
    ([469e6, 431e6], [485e6, 590e6, 739e6]),
    ([469e6], [485e6]),
    ([469e6, -431e6, 342e6], [485e6, 590e6, 739e6]),
    ([469e6, 431e6, 342e6], [485e6, 0.0, 739e6]),
    ([469e6, float("nan"), 342e6], [485e6, 590e6, 739e6]),
])
def test_gain_spread_refuses_missing_or_non_positive_values(gains, frequencies):
    with pytest.raises(ValueError):
        ringmeasure.gain_spread(gains, frequencies)


# settling of the held ring's current

def held_step(tau, rising=True, run_taus=10, steps_per_tau=50, jump=0.0, shape=None):
    """A current that steps at t_change by 14 uA, `jump` of it within 0.1 ns and the rest with tau."""
    step = tau / steps_per_tau
    t_change = 10 * step
    t = np.arange(0, t_change + run_taus * tau + step / 2, step)
    x = np.clip(t - t_change, 0, None)
    settling = (1 - np.exp(-x / tau)) if shape is None else shape(x)
    moved = 14e-6 * (jump * (1 - np.exp(-x / 0.1e-9)) + (1 - jump) * settling)
    return t, 50e-6 + (moved if rising else -moved), t_change


@pytest.mark.parametrize("tau", [23e-9, 0.76e-6])
@pytest.mark.parametrize("rising", [True, False])
def test_settled_exponential_of_a_known_step(tau, rising):
    t, current, t_change = held_step(tau, rising)
    fit = ringmeasure.settled_exponential(t, current, t_change)
    assert fit["tau"] == pytest.approx(tau, rel=1e-3)
    assert fit["final"] == pytest.approx(64e-6 if rising else 36e-6, rel=1e-4)
    assert fit["misfit"] < 1e-3


def test_settled_exponential_leaves_out_the_first_nanosecond_of_a_band_jump():
    t, current, t_change = held_step(23e-9, jump=0.4, steps_per_tau=200)
    assert ringmeasure.settled_exponential(t, current, t_change)["tau"] == pytest.approx(23e-9, rel=1e-3)


@pytest.mark.parametrize("tau, run_taus", [(1e-6, 3), (1e-6, 0.3)])
def test_settled_exponential_refuses_a_run_too_short_to_settle(tau, run_taus):
    t, current, t_change = held_step(tau, run_taus=run_taus, steps_per_tau=500)
    with pytest.raises(ValueError, match="time constants"):
        ringmeasure.settled_exponential(t, current, t_change)


def test_settled_exponential_refuses_a_ramp():
    t, current, t_change = held_step(1e-6, shape=lambda x: x / 1e-6)
    with pytest.raises(ValueError, match="time constants"):
        ringmeasure.settled_exponential(t, current, t_change)


def test_settled_exponential_refuses_a_coarse_run():
    t, current, t_change = held_step(1e-6, steps_per_tau=8)
    with pytest.raises(ValueError, match="points"):
        ringmeasure.settled_exponential(t, current, t_change)


def test_settled_exponential_refuses_a_ringing_step_and_a_bump():
    w0, q = 1 / 20e-9, 2.0
    decay, turning = w0 / (2 * q), w0 * np.sqrt(1 - 1 / (4 * q * q))
    ringing = lambda x: 1 - np.exp(-decay * x) * (np.cos(turning * x) + decay / turning * np.sin(turning * x))
    bump = lambda x: (x / 20e-9) * np.exp(1 - x / 20e-9) + 0.2 * (1 - np.exp(-x / 20e-9))
    for shape, run_taus in ((ringing, 10), (bump, 60)):
        t, current, t_change = held_step(20e-9, shape=shape, run_taus=run_taus)
        with pytest.raises(ValueError, match="one exponential"):
            ringmeasure.settled_exponential(t, current, t_change)


def test_exponential_fit_refuses_garbage():
    t, current, t_change = held_step(23e-9)
    with pytest.raises(ValueError, match="does not move"):
        ringmeasure.exponential_fit(t, np.full_like(t, 50e-6), t_change)
    with pytest.raises(ValueError):
        ringmeasure.exponential_fit(t, np.where(t > 100e-9, np.nan, current), t_change)
    with pytest.raises(ValueError):
        ringmeasure.exponential_fit(t[:-1], current, t_change)
    with pytest.raises(ValueError, match="after the change"):
        ringmeasure.exponential_fit(t[t > t_change], current[t > t_change], t_change)
    with pytest.raises(ValueError, match="points after"):
        ringmeasure.exponential_fit(t[:15], current[:15], t_change)
    with pytest.raises(ValueError, match="rise"):
        ringmeasure.exponential_fit(t[::-1], current, t_change)
