import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.edges import (crossings, cycle_offsets, edge_offsets, in_lock_checks,  # noqa: E402
                           lock_figures, mean_frequency, mean_power, periods, read_wrdata,
                           settling_time)

CASES = ROOT / "tests" / "cases"
VDD = 1.8
LEVEL = 0.9
RISE = 50e-12
REF_PERIOD = 20e-9
F_TARGET = 600e6
RING_PERIOD = 1 / F_TARGET


# waveforms

def time_grid(stop, step=5e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def pulses(t, rising, width):
    """Trapezoid pulses whose rising ramps are centred on the given times."""
    times, values = [], []
    for edge in rising:
        times += [edge - RISE / 2, edge + RISE / 2, edge + width - RISE / 2, edge + width + RISE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, values)


def clock(t, period, first):
    return pulses(t, np.arange(first, t[-1] + period, period), period / 2)


def loop_run(stop=605e-9, fb_shift=0.0, ring_errors=(0, 0, 0, 0), names=None):
    """Reference edges every 20 ns from 1 ns, fb shifted by fb_shift (scalar or per edge)."""
    t = time_grid(stop)
    ref_edges = np.arange(1e-9, stop + REF_PERIOD, REF_PERIOD)
    ref = pulses(t, ref_edges, REF_PERIOD / 2)
    fb = pulses(t, ref_edges + fb_shift, REF_PERIOD / 2)
    names = names or [f"clk{index + 1}" for index in range(len(ring_errors))]
    rings = {name: clock(t, RING_PERIOD * (1 + error), 0.3e-9)
             for name, error in zip(names, ring_errors)}
    return t, ref, fb, rings


def lock(t, ref, fb, rings, **options):
    return lock_figures(t, ref, fb, rings, LEVEL, F_TARGET, REF_PERIOD, **options)


# crossings and frequency

def test_crossings_of_600mhz_clock():
    t = time_grid(20e-9, step=2e-12)
    v = clock(t, RING_PERIOD, 0.4e-9)
    count = int((t[-1] - 0.4e-9 - RISE) // RING_PERIOD) + 1
    rising = 0.4e-9 + RING_PERIOD * np.arange(count)
    np.testing.assert_allclose(crossings(t, v, LEVEL), rising, rtol=0, atol=1e-16)
    falling = crossings(t, v, LEVEL, rising=False)
    np.testing.assert_allclose(falling[:count - 1], rising[:count - 1] + RING_PERIOD / 2, rtol=0, atol=1e-16)


def test_crossings_off_centre_level_move_the_right_way():
    t = time_grid(10e-9, step=2e-12)
    v = clock(t, RING_PERIOD, 0.4e-9)
    rising = crossings(t, v, VDD / 4)
    falling = crossings(t, v, VDD / 4, rising=False)
    assert rising[0] == pytest.approx(0.4e-9 - RISE / 4, abs=1e-16)
    assert falling[0] == pytest.approx(0.4e-9 + RING_PERIOD / 2 + RISE / 4, abs=1e-16)


def test_periods_and_mean_frequency():
    t = time_grid(20e-9, step=2e-12)
    v = clock(t, RING_PERIOD, 0.4e-9)
    np.testing.assert_allclose(periods(crossings(t, v, LEVEL)), RING_PERIOD, rtol=1e-9)
    assert mean_frequency(t, v, LEVEL, 10) == pytest.approx(600e6, rel=1e-9)


def test_mean_frequency_needs_enough_edges():
    t = time_grid(5e-9, step=2e-12)
    v = clock(t, RING_PERIOD, 0.4e-9)
    with pytest.raises(ValueError):
        mean_frequency(t, v, LEVEL, 5)


def test_crossings_reject_unequal_lengths():
    with pytest.raises(ValueError):
        crossings(np.arange(10.0), np.arange(9.0), 0.5)


# offsets

def test_edge_offsets_sign():
    ref = 1e-9 + REF_PERIOD * np.arange(5)
    lag, at = edge_offsets(ref, ref + 35e-12)
    lead, _ = edge_offsets(ref, ref - 35e-12)
    np.testing.assert_allclose(lag, 35e-12, rtol=1e-6)
    np.testing.assert_allclose(lead, -35e-12, rtol=1e-6)
    np.testing.assert_array_equal(at, ref)


def test_edge_offsets_take_the_nearest_fb_edge():
    ref = np.array([10e-9, 30e-9])
    fb = np.array([9.96e-9, 10.05e-9, 29.99e-9, 30.2e-9])
    offsets, _ = edge_offsets(ref, fb)
    np.testing.assert_allclose(offsets, [-40e-12, -10e-12], rtol=1e-6)


# lock

def test_lock_with_fb_lagging():
    figures = lock(*loop_run(fb_shift=35e-12))
    assert figures["locked"] == 1
    assert figures["mean_offset_ps"] == pytest.approx(35, abs=1e-3)
    assert figures["static_phase_error_ps"] == pytest.approx(35, abs=1e-3)
    assert figures["offset_spread_ps"] < 1e-3
    assert figures["worst_period_error"] < 1e-6
    assert figures["window_start"] == pytest.approx(181e-9, abs=1e-15)
    assert figures["window_stop"] == pytest.approx(581e-9, abs=1e-15)


def test_lock_with_fb_leading():
    figures = lock(*loop_run(fb_shift=-35e-12))
    assert figures["locked"] == 1
    assert figures["mean_offset_ps"] == pytest.approx(-35, abs=1e-3)
    assert figures["static_phase_error_ps"] == pytest.approx(35, abs=1e-3)


@pytest.mark.parametrize("slow", range(4))
def test_slow_ring_fails_lock_and_is_named(slow):
    errors = [0.0] * 4
    errors[slow] = 2e-3
    figures = lock(*loop_run(ring_errors=errors))
    assert figures["locked"] == 0
    assert figures["worst_ring"] == f"clk{slow + 1}"
    assert figures["worst_period_error"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
@pytest.mark.parametrize("fast_error, worst", [(-3e-3, "fast"), (-1e-3 / 2, "slow")])
def test_worst_ring_by_size_of_error_in_both_orders(order, fast_error, worst):
    error = {"fast": fast_error, "slow": 2e-3}
    figures = lock(*loop_run(ring_errors=[error[name] for name in order], names=list(order)))
    assert figures["locked"] == 0
    assert figures["worst_ring"] == worst
    assert figures["worst_period_error"] == pytest.approx(abs(error[worst]), rel=1e-3)


def test_ring_inside_tolerance_keeps_lock():
    figures = lock(*loop_run(ring_errors=(0, 5e-4, 0, 0)))
    assert figures["locked"] == 1
    assert figures["worst_ring"] == "clk2"


@pytest.mark.parametrize("drift_ps, locked", [(30, 0), (10, 1)])
def test_drifting_offset(drift_ps, locked):
    stop = 605e-9
    count = len(np.arange(1e-9, stop + REF_PERIOD, REF_PERIOD))
    shift = 35e-12 + np.clip(np.arange(count) - 9, 0, 20) * drift_ps * 1e-12 / 20
    figures = lock(*loop_run(stop=stop, fb_shift=shift))
    assert figures["offset_spread_ps"] == pytest.approx(drift_ps, abs=1e-3)
    assert figures["locked"] == locked


def test_run_shorter_than_window_is_not_locked():
    figures = lock(*loop_run(stop=205e-9, fb_shift=35e-12))
    assert figures["locked"] == 0
    assert np.isnan(figures["mean_offset_ps"])


def test_ref_edge_just_before_end_of_run():
    # The fb edge of the last ref edge falls after the run ends.
    figures = lock(*loop_run(stop=601.01e-9, fb_shift=35e-12))
    assert figures["locked"] == 1
    assert figures["mean_offset_ps"] == pytest.approx(35, abs=1e-3)


# power

def test_mean_power_interpolates_window_ends():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.array([-1, -1, -3, -3, -3]) * 1e-3
    power = mean_power(t, current, VDD, 0.5e-9, 2.25e-9)
    assert power == pytest.approx(VDD * 3.25e-3 / 1.75, rel=1e-9)


def test_mean_power_rejects_current_into_supply():
    t = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(ValueError):
        mean_power(t, np.full(3, 1e-3), VDD, 0, 2e-9)


def test_mean_power_rejects_window_outside_run():
    t = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(ValueError):
        mean_power(t, np.full(3, -1e-3), VDD, 0.5e-9, 3e-9)


# reading wrdata

def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


HEADER = " time            v(ref)          i(vmeas)\n"


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_read_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, "\n"))


@pytest.mark.parametrize("text, message", [
    (HEADER + " 0.0e+00 0.0e+00 -1.0e-03\n 1.0e-12 1.8e+00\n", "2 fields"),
    (HEADER + " 0.0e+00 0.0e+00 -1.0e-03\n 1.0e-12 1.8e+0x -1.0e-03\n", "not a number"),
    (HEADER + " 0.0e+00 0.0e+00 -1.0e-03\n 1.0e-12 nan -1.0e-03\n", "non-finite"),
    (" 0.0e+00 0.0e+00 -1.0e-03\n 1.0e-12 1.8e+00 -1.0e-03\n", "not time"),
    (" time v(ref) time i(vmeas)\n 0 0 0 -1e-3\n", "repeated"),
    (HEADER, "no rows"),
    (HEADER + " 0.0e+00 0 -1e-3\n 2.0e-12 0 -1e-3\n 1.0e-12 0 -1e-3\n", "goes back"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_drops_repeated_time(tmp_path):
    text = HEADER + " 0.0e+00 0.0 -1e-3\n 1.0e-12 0.5 -1e-3\n 1.0e-12 0.7 -1e-3\n 2.0e-12 1.8 -1e-3\n"
    data = read_wrdata(write(tmp_path, text))
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(data["v(ref)"], [0, 0.5, 1.8])


# ngspice output (tests/cases/wrdata_pulses.spice)

@pytest.fixture(scope="module")
def pulses_run():
    return read_wrdata(CASES / "wrdata_pulses.dat")


def test_real_file_columns(pulses_run):
    assert list(pulses_run) == ["time", "v(xdut.ref)", "v(xdut.fb)", "v(xdut.clk1)", "i(vmeas)"]
    assert pulses_run["time"][0] == 0
    assert pulses_run["time"][-1] == pytest.approx(7e-9)


def test_real_file_edges(pulses_run):
    t = pulses_run["time"]
    ref = pulses_run["v(xdut.ref)"]
    fb = pulses_run["v(xdut.fb)"]
    np.testing.assert_allclose(crossings(t, ref, LEVEL), [1e-9, 3e-9, 5e-9, 7e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(t, ref, LEVEL, rising=False), [2e-9, 4e-9, 6e-9], rtol=0, atol=1e-15)

    # The run stops on the last ref edge, before its fb edge.
    offsets, _ = edge_offsets(crossings(t, ref, LEVEL), crossings(t, fb, LEVEL))
    np.testing.assert_allclose(offsets, [35e-12, 35e-12, 35e-12, 35e-12 - 2e-9], rtol=0, atol=1e-15)
    assert mean_frequency(t, pulses_run["v(xdut.clk1)"], LEVEL, 6) == pytest.approx(1e9, rel=1e-6)


def test_real_file_lock(pulses_run):
    t = pulses_run["time"]
    figures = lock_figures(t, pulses_run["v(xdut.ref)"], pulses_run["v(xdut.fb)"],
                           {"clk1": pulses_run["v(xdut.clk1)"]}, LEVEL, 1e9, 2e-9, window_cycles=2)
    assert figures["locked"] == 1
    assert figures["mean_offset_ps"] == pytest.approx(35, abs=1e-3)
    assert (figures["window_start"], figures["window_stop"]) == pytest.approx((1e-9, 5e-9))


@pytest.mark.parametrize("start, stop, milliwatts", [
    (0, 1e-9, 1.8), (1e-9, 5e-9, 2.7), (1.1e-9, 2e-9, 3.6)])
def test_real_file_power(pulses_run, start, stop, milliwatts):
    power = mean_power(pulses_run["time"], pulses_run["i(vmeas)"], VDD, start, stop)
    assert power * 1e3 == pytest.approx(milliwatts, rel=1e-6)


# offsets by cycle and settling

def decaying_run(step=1e-9, final=-25e-12, tau_cycles=15.0, stop=3.0e-6):
    count = len(np.arange(1e-9, stop + REF_PERIOD, REF_PERIOD))
    shift = final + (step - final) * np.exp(-np.arange(count) / tau_cycles)
    return loop_run(stop=stop, fb_shift=shift), shift


def test_cycle_offsets_follow_the_step():
    (t, ref, fb, _), shift = decaying_run(stop=405e-9)
    offsets, at = cycle_offsets(t, ref, fb, LEVEL, REF_PERIOD)
    np.testing.assert_allclose(offsets, shift[:offsets.size], rtol=0, atol=1e-15)
    # the edge at 401 ns has its fb edge after the run
    assert offsets.size == 20
    assert at[0] == pytest.approx(1e-9, abs=1e-15)


def test_cycle_offsets_of_a_slipped_cycle_fail():
    t, ref, fb, _ = loop_run(stop=205e-9, fb_shift=6e-9)
    with pytest.raises(ValueError, match="quarter"):
        cycle_offsets(t, ref, fb, LEVEL, REF_PERIOD)


def test_cycle_offsets_need_two_edges():
    t, ref, fb, _ = loop_run(stop=15e-9)
    with pytest.raises(ValueError):
        cycle_offsets(t, ref, fb, LEVEL, REF_PERIOD)


@pytest.mark.parametrize("step, within_12, within_25", [(1e-9, 67, 56), (-0.9e-9, 65, 54)])
def test_settling_time_of_a_decay_in_both_directions(step, within_12, within_25):
    (t, ref, fb, _), _ = decaying_run(step=step, final=0.0)
    offsets, at = cycle_offsets(t, ref, fb, LEVEL, REF_PERIOD)
    # 1000 ps decays to 12 ps after ln(1000 / 12) * 15 = 66.3 cycles, so from edge 67 on
    assert settling_time(at, offsets, within_ps=12) == pytest.approx(at[within_12], abs=1e-15)
    assert settling_time(at, offsets, within_ps=25) == pytest.approx(at[within_25], abs=1e-15)


def test_settling_time_of_a_slow_creep_fails():
    (t, ref, fb, _), _ = decaying_run(tau_cycles=80.0)
    offsets, at = cycle_offsets(t, ref, fb, LEVEL, REF_PERIOD)
    with pytest.raises(ValueError, match="still moves"):
        settling_time(at, offsets)


def test_settling_time_rejects_short_or_ragged_input():
    with pytest.raises(ValueError):
        settling_time(np.arange(10.0), np.zeros(10))
    with pytest.raises(ValueError):
        settling_time(np.arange(30.0), np.zeros(29))


# cycles started in lock

def in_lock_run(step=1e-9, drop_fb=None, ring_error=0.0, vc_slope=1.0):
    stop = 212e-9
    count = len(np.arange(1e-9, stop + REF_PERIOD, REF_PERIOD))
    shift = step * np.exp(-np.arange(count) / 8.0)
    t, ref, fb, rings = loop_run(stop=stop, fb_shift=shift, ring_errors=(0, 0, ring_error, 0))
    if drop_fb is not None:
        edge = 1e-9 + drop_fb * REF_PERIOD + shift[drop_fb]
        fb = np.where(np.abs(t - edge - 5e-9) < 5.2e-9, 0.0, fb)
    vc = 1.2 + vc_slope * np.sign(step) * 1e-3 * t / stop
    return t, ref, fb, vc, rings


def in_lock(t, ref, fb, vc, rings):
    return in_lock_checks(t, ref, fb, vc, rings, LEVEL, 12, REF_PERIOD, cycles=10)


@pytest.mark.parametrize("step", [1e-9, -0.9e-9])
def test_in_lock_right_count_and_sign_both_ways(step):
    checks = in_lock(*in_lock_run(step=step))
    assert checks["fb_count"] == 10
    assert all(count in (119, 120, 121) for count in checks["ring_counts"].values())
    assert checks["count_ok"] == 1 and checks["sign_ok"] == 1
    assert checks["first_offset_ps"] == pytest.approx(step * 1e12, rel=1e-6)


def test_in_lock_missing_fb_edge_fails_the_count():
    checks = in_lock(*in_lock_run(drop_fb=4))
    assert checks["fb_count"] == 9
    assert checks["count_ok"] == 0


def test_in_lock_ring_off_by_a_cycle_fails_the_count():
    checks = in_lock(*in_lock_run(ring_error=-0.02))
    assert checks["ring_counts"]["clk3"] >= 122
    assert checks["count_ok"] == 0


def test_in_lock_vc_moving_the_wrong_way_fails_the_sign():
    checks = in_lock(*in_lock_run(vc_slope=-1.0))
    assert checks["count_ok"] == 1 and checks["sign_ok"] == 0


def test_in_lock_needs_enough_reference_cycles():
    t, ref, fb, vc, rings = in_lock_run()
    keep = t < 150e-9
    with pytest.raises(ValueError):
        in_lock(t[keep], ref[keep], fb[keep], vc[keep], {k: v[keep] for k, v in rings.items()})
