import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT))
import supply  # noqa: E402

F0 = 600e6
RIPPLE_V = 10e-3
STOP = supply.SETTLE_S + 1.6e-6


def ring_edges(tones, stop, f0=F0, drift_hz_per_s=0.0):
    """Rising edges of a ring whose frequency is f0 + drift·t + the sum of amplitude·sin(2π f t + phase)."""
    def cycles(t):
        total = f0 * t + drift_hz_per_s * t ** 2 / 2
        for freq, amplitude, phase in tones:
            omega = 2 * np.pi * freq
            total += amplitude / omega * (np.cos(phase) - np.cos(omega * t + phase))
        return total

    def rate(t):
        return f0 + drift_hz_per_s * t + sum(a * np.sin(2 * np.pi * f * t + p) for f, a, p in tones)

    count = np.arange(1, int(cycles(stop)))
    t = count / f0
    for _ in range(8):
        t = t - (cycles(t) - count) / rate(t)
    return t


# sine fit

def test_sine_fit_reads_amplitude_and_phase():
    time = np.linspace(0, 1.5e-6, 900)
    value = F0 + 3e6 * np.sin(2 * np.pi * 1e6 * time + np.radians(40))
    fit = supply.fit_sine(time, value, 1e6)
    assert fit["amplitude"] == pytest.approx(3e6, rel=1e-9)
    assert fit["phase_deg"] == pytest.approx(40, abs=1e-6)
    assert fit["mean"] == pytest.approx(F0, rel=1e-12)


def test_sine_fit_of_a_falling_swing_is_half_a_turn_out():
    time = np.linspace(0, 1.5e-6, 900)
    fit = supply.fit_sine(time, F0 - 3e6 * np.sin(2 * np.pi * 1e6 * time), 1e6)
    assert fit["amplitude"] == pytest.approx(3e6, rel=1e-9)
    assert abs(fit["phase_deg"]) == pytest.approx(180, abs=1e-6)


def test_sine_fit_takes_up_a_drift():
    time = np.linspace(0, 1.5e-6, 900)
    value = F0 + 2e11 * time + 3e6 * np.sin(2 * np.pi * 1e6 * time + 0.3)
    fit = supply.fit_sine(time, value, 1e6)
    assert fit["amplitude"] == pytest.approx(3e6, rel=1e-9)
    assert fit["drift"] == pytest.approx(2e11 * 1.5e-6, rel=1e-9)


@pytest.mark.parametrize("first, second", [(3e6, 1.5e6), (1.5e6, 3e6)])
def test_two_sines_come_apart(first, second):
    time = np.linspace(0, 1.5e-6, 900)
    value = F0 + first * np.sin(2 * np.pi * 1e6 * time + 0.2) + second * np.sin(2 * np.pi * 2e6 * time - 0.5)
    sines = supply.fit_sines(time, value, [1e6, 2e6])["sines"]
    assert [s["amplitude"] for s in sines] == pytest.approx([first, second], rel=1e-9)
    assert [s["phase_deg"] for s in sines] == pytest.approx([np.degrees(0.2), np.degrees(-0.5)], abs=1e-6)


@pytest.mark.parametrize("span", [1.2e-6, 1.45e-6])
def test_record_shorter_than_one_and_a_half_periods_fails(span):
    time = np.linspace(0, span, 900)
    with pytest.raises(ValueError, match="periods"):
        supply.fit_sine(time, F0 + 3e6 * np.sin(2 * np.pi * 1e6 * time), 1e6)


def test_sparse_or_garbled_record_fails():
    time = np.linspace(0, 1.5e-6, 20)
    with pytest.raises(ValueError, match="too few"):
        supply.fit_sine(time, np.full_like(time, F0), 1e6)
    time = np.linspace(0, 1.5e-6, 900)
    value = np.full_like(time, F0)
    value[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        supply.fit_sine(time, value, 1e6)
    with pytest.raises(ValueError, match="shape"):
        supply.fit_sine(time, value[:-1], 1e6)


# pushing from edges

def test_pushing_from_edges():
    pushing = 500e6
    rising = ring_edges([(1e6, pushing * RIPPLE_V, np.radians(10))], STOP)
    fit = supply.pushing(rising, 1e6, RIPPLE_V)
    sine = fit["sines"][0]
    assert sine["pushing_hz_per_v"] == pytest.approx(pushing, rel=1e-3)
    assert sine["phase_deg"] == pytest.approx(10, abs=0.1)
    assert fit["mean"] == pytest.approx(F0, rel=1e-5)


@pytest.mark.parametrize("low, high", [(500e6, 300e6), (300e6, 500e6)])
def test_pushing_of_two_ripples_in_one_run(low, high):
    rising = ring_edges([(1e6, low * RIPPLE_V, 0.0), (2e6, high * RIPPLE_V, np.pi)], STOP,
                        drift_hz_per_s=1e12)
    sines = supply.pushing(rising, [1e6, 2e6], RIPPLE_V)["sines"]
    assert [s["pushing_hz_per_v"] for s in sines] == pytest.approx([low, high], rel=1e-3)
    assert abs(sines[1]["phase_deg"]) == pytest.approx(180, abs=0.1)


def test_edges_before_the_settling_are_left_out():
    pushing = 500e6
    rising = ring_edges([(1e6, pushing * RIPPLE_V, 0.0)], STOP)
    start_up = np.arange(1, 100) * 2.2e-9
    garbled = np.concatenate((start_up, rising[rising > start_up[-1] + 1e-9]))
    sine = supply.pushing(garbled, 1e6, RIPPLE_V, start=supply.SETTLE_S)["sines"][0]
    assert sine["pushing_hz_per_v"] == pytest.approx(pushing, rel=1e-3)


def test_missing_short_or_broken_edges_fail():
    with pytest.raises(ValueError, match="rising edges"):
        supply.pushing([], 1e6, RIPPLE_V)
    with pytest.raises(ValueError, match="rising edges"):
        supply.pushing([1e-6, 1.1e-6], 1e6, RIPPLE_V, start=0.0)
    rising = ring_edges([(1e6, 5e6, 0.0)], STOP)
    with pytest.raises(ValueError, match="periods"):
        supply.pushing(rising[rising < supply.SETTLE_S + 1.2e-6], 1e6, RIPPLE_V)
    with pytest.raises(ValueError, match="do not rise"):
        supply.pushing(rising[::-1], 1e6, RIPPLE_V, start=0.0)
    with pytest.raises(ValueError, match="not positive"):
        supply.pushing(rising, 1e6, 0.0)


# supply sources

def test_ripple_on_the_ring_alone_leaves_vdd_clean():
    lines, net = supply.supply_lines("ring", 1.8, [1e6, 2e6])
    assert net == "vdd_ring"
    assert "Vsupply vdd 0 1.8" in lines.splitlines()
    assert lines.count("SIN(") == 2
    lines, net = supply.supply_lines("vdd", 1.8, [1e6])
    assert net == "vdd"
    assert lines == "Vsupply vdd 0 DC 1.8 SIN(1.8 0.01 1e+06 0 0 0)"
    with pytest.raises(ValueError):
        supply.supply_lines("bias", 1.8, [1e6])


def test_run_holds_one_and_a_half_periods_after_settling():
    stop = supply.run_stop([1e6, 2e6], 600e6)
    assert stop - supply.SETTLE_S >= 1.5e-6
    assert stop - supply.SETTLE_S < 1.52e-6


# jitter

def test_pushing_curve_is_flat_outside_the_points_and_log_between():
    offset = np.array([1e4, 0.5e6, 1e6, np.sqrt(2) * 1e6, 2e6, 25e6])
    curve = supply.pushing_curve(offset, (1e6, 400e6), (2e6, 100e6))
    assert curve == pytest.approx([400e6, 400e6, 400e6, 200e6, 100e6, 100e6], rel=1e-12)
    with pytest.raises(ValueError, match="rising order"):
        supply.pushing_curve(offset, (2e6, 100e6), (1e6, 400e6))
    with pytest.raises(ValueError, match="positive"):
        supply.pushing_curve(offset, (1e6, 0.0), (2e6, 100e6))


def found_with(vdd_pushing, ring_pushing):
    runs = {}
    for case, pushing in (("vdd", vdd_pushing), ("ring", ring_pushing)):
        for tag, freq in supply.RIPPLE_HZ.items():
            runs[f"{case}_{tag}"] = {"ripple_hz": freq, "pushing_hz_per_v": pushing}
    return {"corner": "test", "runs": runs}


def test_jitter_of_flat_pushing_with_the_loop_open():
    offset = 10 ** np.linspace(3, 8, 51)
    pushing = 500e6
    found = found_with(pushing, pushing)
    voltage_psd = 1e-6 / (25e6 - 10e3)
    expected = np.sqrt(pushing ** 2 * voltage_psd * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * F0)
    assert expected == pytest.approx(265.2e-12, rel=1e-3)
    assert supply.jitter(offset, np.zeros(offset.size), found, "vdd", F0) == pytest.approx(expected, rel=1e-9)


def test_loop_gain_takes_out_the_slow_noise():
    offset = 10 ** np.linspace(3, 8, 51)
    found = found_with(500e6, 500e6)
    open_loop = supply.jitter(offset, np.zeros(offset.size), found, "vdd", F0)
    closed = supply.jitter(offset, np.full(offset.size, 9.0 + 0j), found, "vdd", F0)
    assert closed == pytest.approx(open_loop / 10, rel=1e-9)


@pytest.mark.parametrize("vdd_pushing, ring_pushing", [(600e6, 300e6), (300e6, 600e6)])
def test_each_jitter_figure_takes_its_own_case(vdd_pushing, ring_pushing):
    offset = 10 ** np.linspace(3, 8, 51)
    result = supply.jitter_figures(offset, np.zeros(offset.size), found_with(vdd_pushing, ring_pushing), F0)
    assert result["supply_jitter_ps"] / result["supply_jitter_ring_ps"] == pytest.approx(vdd_pushing / ring_pushing)


def test_jitter_needs_both_points_of_a_case():
    offset = 10 ** np.linspace(3, 8, 51)
    found = found_with(500e6, 500e6)
    del found["runs"]["ring_bw"]
    with pytest.raises(KeyError):
        supply.jitter(offset, np.zeros(offset.size), found, "ring", F0)


def test_printout_names_every_figure():
    runs = {}
    for case in supply.CASES:
        for tag, freq in supply.RIPPLE_HZ.items():
            runs[f"{case}_{tag}"] = {"ripple_hz": freq, "ripple_v": RIPPLE_V, "pushing_hz_per_v": 512e6,
                                     "mean": F0, "amplitude": 5.12e6, "phase_deg": 2.0, "steps_per_cycle": 104.0,
                                     "residual_rms": 40e3}
    lines = []
    supply.print_pushing({"runs": runs}, lines.append)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert figures == {supply.figure_name(case, tag): "512.00" for case in supply.CASES for tag in supply.RIPPLE_HZ}
    assert set(figures) == {"supply_pushing_vdd_1mhz_mhz_per_v", "supply_pushing_vdd_bw_mhz_per_v",
                            "supply_pushing_ring_1mhz_mhz_per_v", "supply_pushing_ring_bw_mhz_per_v"}


# the model bench's printout

def model_run():
    import importlib.util
    if "model_bench_run" not in sys.modules:
        spec = importlib.util.spec_from_file_location("model_bench_run", ROOT / "benches" / "model" / "run.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules["model_bench_run"] = module
        spec.loader.exec_module(module)
    return sys.modules["model_bench_run"]


def test_bench_prints_both_supply_jitters():
    lines = model_run().supply_jitter_lines({"supply_jitter_ps": 1.25, "supply_jitter_ring_ps": 0.5},
                                            found_with(500e6, 500e6))
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert figures == {"supply_jitter_ps": "1.250", "supply_jitter_ring_ps": "0.500"}
    assert any("not a random-jitter simulation" in line for line in lines)


def test_bench_without_supply_runs_says_so():
    run = model_run()
    for lines in (run.supply_jitter_lines(None, None), run.supply_pushing_lines(None)):
        assert lines and all(line.startswith("#") for line in lines)
        assert "not given" in lines[0]
    with pytest.raises(ValueError, match="no supply jitter"):
        run.supply_jitter_lines(None, found_with(500e6, 500e6))
