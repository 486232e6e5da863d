import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop  # noqa: E402
from model.spur import fundamental, ref_spur_dbc  # noqa: E402

PERIOD = 20e-9
LOOP = Loop(icp=16e-6, kvco=300e6, ratio=12, r1=18e3, c1=36e-12, c2=1.9e-12,
            follower_pole_hz=40e6, ring_filter_pole_hz=20e6)


def uneven_times(cycles=2.0, count=4001, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    return np.concatenate(([0], np.cumsum(steps))) / np.sum(steps) * cycles * PERIOD


def test_sine_amplitude_on_uneven_steps():
    t = uneven_times()
    current = 3e-7 * np.sin(2 * np.pi * t / PERIOD + 0.4) + 1e-6
    assert abs(fundamental(t, current, PERIOD)) == pytest.approx(3e-7, rel=1e-4)


def test_pulse_of_known_charge():
    # a 100 ps pulse of 20 uA once a period: 2 Q / T times sinc
    t = np.linspace(0, 2 * PERIOD, 400001)
    width = 100e-12
    current = np.where((t % PERIOD) < width, 20e-6, 0.0)
    expected = 2 * 20e-6 * width / PERIOD * np.sinc(width / PERIOD)
    assert abs(fundamental(t, current, PERIOD)) == pytest.approx(expected, rel=2e-3)
    # twice the width is near twice the amplitude, which a halved or swapped edge would miss
    wider = np.where((t % PERIOD) < 2 * width, 20e-6, 0.0)
    assert abs(fundamental(t, wider, PERIOD)) == pytest.approx(2 * expected, rel=5e-3)


def test_up_and_down_pulses_of_equal_charge_cancel_at_the_fundamental():
    t = np.linspace(0, 2 * PERIOD, 400001)
    phase = t % PERIOD
    current = np.where(phase < 200e-12, 20e-6, 0.0) - np.where(phase < 200e-12, 20e-6, 0.0)
    assert abs(fundamental(t, current, PERIOD)) < 1e-12


def test_less_than_a_period_fails():
    t = np.linspace(0, 0.9 * PERIOD, 100)
    with pytest.raises(ValueError):
        fundamental(t, np.zeros_like(t), PERIOD)


def test_mismatched_arrays_fail():
    with pytest.raises(ValueError):
        fundamental(np.linspace(0, 2 * PERIOD, 10), np.zeros(9), PERIOD)


def test_spur_by_hand():
    ripple = 10e-9
    s = 2j * np.pi * 50e6
    z = (1 + s * 18e3 * 36e-12) / (s * 37.9e-12 + s * s * 18e3 * 36e-12 * 1.9e-12)
    post = 1 / ((1 + 50e6 / 40e6 * 1j) * (1 + 50e6 / 20e6 * 1j))
    beta = 300e6 * abs(ripple * z * post * LOOP.error(50e6)) / 50e6
    assert ref_spur_dbc(LOOP, ripple) == pytest.approx(20 * np.log10(beta / 2), abs=1e-9)


def test_spur_rises_6_db_for_twice_the_ripple_or_the_gain():
    base = ref_spur_dbc(LOOP, 10e-9)
    assert ref_spur_dbc(LOOP, 20e-9) - base == pytest.approx(6.02, abs=0.01)
    assert ref_spur_dbc(replace(LOOP, kvco=600e6), 10e-9) - base == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("ripple", [None, 0.0, -1e-9, float("nan")])
def test_missing_ripple_fails(ripple):
    with pytest.raises(ValueError):
        ref_spur_dbc(LOOP, ripple)
