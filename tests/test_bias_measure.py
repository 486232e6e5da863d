import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "bias"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


# reading

def test_table_columns_by_name():
    table = measure.read_table(CASES / "bias_table.txt")
    assert list(table) == ["v-sweep", "v(vc)", "v(vc_ring)"]
    assert table["v(vc_ring)"][1] == pytest.approx(0.809)


@pytest.mark.parametrize("name", ["bias_table_ragged.txt", "bias_table_nan.txt", "no_such_table.txt"])
def test_table_garbled_or_missing_fails(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)


def test_printed_values():
    values = measure.read_printed(CASES / "bias_printed.txt")
    assert values["r1_ohm"] == pytest.approx(18011.5)
    assert values["offset"] == pytest.approx(-3.2e-3)


def test_printed_nothing_fails():
    with pytest.raises(ValueError):
        measure.read_printed("no figures here\nat all\n")


# crossings and trip points

def test_crossing_direction():
    t = np.linspace(0, 1e-6, 1001)
    v = np.sin(2 * np.pi * 1e6 * t)
    assert measure.crossing(t, v, 0.5, 1) == pytest.approx(1e-6 / 12, rel=1e-3)
    assert measure.crossing(t, v, 0.5, -1) == pytest.approx(5e-6 / 12, rel=1e-3)
    assert measure.crossing(t, v, -0.5, 1, start=0.6e-6) == pytest.approx(11e-6 / 12, rel=1e-3)


def test_crossing_missing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.crossing(t, t, 2.0, 1)
    with pytest.raises(ValueError):
        measure.crossing(t, t, 0.5, 0)


def test_trip_points_hysteresis():
    # triangle up then down; output high above +4 mV on the way up and until -6 mV on the way down
    up = np.linspace(-0.05, 0.05, 1001)
    vin = np.concatenate((up, up[::-1]))
    out = np.concatenate((np.where(up > 0.004, 1.8, 0.0), np.where(up[::-1] > -0.006, 1.8, 0.0)))
    rise, fall = measure.trip_points(vin, out, 0.9)
    assert rise == pytest.approx(0.004, abs=2e-4)
    assert fall == pytest.approx(-0.006, abs=2e-4)
    assert rise - fall == pytest.approx(0.010, abs=3e-4)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    tau, step, tolerance = 1.5e-6, 0.2, 5e-3
    t = np.linspace(0, 20e-6, 20001)
    v = 1.15 + sign * step * np.exp(-np.clip(t - 1e-6, 0, None) / tau)
    expected = tau * np.log(step / tolerance)
    assert measure.settling_time(t, v, 1.15, tolerance, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_not_reached_fails():
    t = np.linspace(0, 1e-6, 101)
    v = 1.0 + 0.2 * np.exp(-t / 1e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 1.0, 1e-3, 0.0)


# bandwidth and slope

def test_bandwidth_of_one_pole():
    freq = np.logspace(5, 9, 401)
    response = 0.99 / (1 + 1j * freq / 40e6)
    assert measure.bandwidth(freq, response) == pytest.approx(40e6, rel=0.01)


def test_bandwidth_of_two_poles_is_lower():
    freq = np.logspace(5, 9, 401)
    response = 1 / ((1 + 1j * freq / 40e6) * (1 + 1j * freq / 20e6))
    assert measure.bandwidth(freq, response) == pytest.approx(16.75e6, rel=0.01)


def test_bandwidth_flat_fails():
    freq = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        measure.bandwidth(freq, np.ones_like(freq))


def test_slope():
    x = np.linspace(0.8, 1.5, 351)
    y = 0.97 * x - 0.01
    assert measure.slope(x, y, 1.2, 0.02) == pytest.approx(0.97, abs=1e-6)
    with pytest.raises(ValueError):
        measure.slope(x, y, 3.0, 0.02)


# spreads and samples

def test_spread_picks_the_worst_in_either_order():
    assert measure.spread_percent([0.2883, 0.2760, 0.3005]) == pytest.approx(4.27, abs=0.01)
    assert measure.spread_percent([0.2883, 0.3005, 0.2760]) == pytest.approx(4.27, abs=0.01)
    assert measure.spread_percent([1.0, 1.02, 0.95]) == pytest.approx(5.0)
    assert measure.spread_percent([1.0, 0.95, 1.02]) == pytest.approx(5.0)


def test_spread_bad_input_fails():
    with pytest.raises(ValueError):
        measure.spread_percent([1.0])
    with pytest.raises(ValueError):
        measure.spread_percent([0.0, 1.0])


def test_sample_sigma():
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-3
    assert measure.sample_sigma(values) == pytest.approx(1.5811e-3, rel=1e-4)
    with pytest.raises(ValueError):
        measure.sample_sigma(values[:3])
