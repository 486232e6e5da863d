import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "array"))

import edges  # noqa: E402
import buffer_delay  # noqa: E402
import run_array  # noqa: E402
import sweep  # noqa: E402
from skew import cycle_table, output_edges, skew_figures, skew_trace  # noqa: E402

VDD = 1.8
PERIOD = 1 / 600e6
RISE = 40e-12
NAMES = [f"clk_out{k}" for k in range(1, 5)]


def grid(stop, step=2e-12):
    return np.arange(0, stop, step)


def clock(t, first, period=PERIOD, high=None, swing=VDD, count=None):
    """Trapezoid clock whose rising ramps are centred on first + k * period."""
    high = period / 2 if high is None else high
    rising = first + period * np.arange(count or int((t[-1] - first) / period) + 2)
    times, values = [-1.0], [0.0]
    for edge in rising:
        times += [edge - RISE / 2, edge + RISE / 2, edge + high - RISE / 2, edge + high + RISE / 2]
        values += [0.0, swing, swing, 0.0]
    return np.interp(t, times, values)


def array(t, offsets, names=NAMES, **options):
    return {name: clock(t, 0.5e-9 + offset, **options) for name, offset in zip(names, offsets)}


def figures(t, waves, levels=None, rising=True):
    levels = levels or {name: VDD / 2 for name in waves}
    return skew_figures(output_edges(t, waves, levels, rising=rising))


# known skew

def test_known_skew_and_its_ends():
    t = grid(40e-9)
    result = figures(t, array(t, [0, 12e-12, -7e-12, 30e-12]))
    assert result["skew_ps"] == pytest.approx(37, abs=0.01)
    assert result["mean_skew_ps"] == pytest.approx(37, abs=0.01)
    assert result["earliest"] == "clk_out3"
    assert result["latest"] == "clk_out4"
    assert result["frequency_hz"] == pytest.approx(600e6, rel=1e-6)
    assert result["settled"]
    mean = (0 + 12 - 7 + 30) / 4
    assert result["offsets_ps"]["clk_out4"] == pytest.approx(30 - mean, abs=0.01)
    assert result["offsets_ps"]["clk_out3"] == pytest.approx(-7 - mean, abs=0.01)


def test_outputs_in_step_give_no_skew():
    t = grid(40e-9)
    assert figures(t, array(t, [0, 0, 0, 0]))["skew_ps"] == pytest.approx(0, abs=0.01)


def test_each_output_at_its_own_threshold():
    # a drooped output swings to 1.62 V and is timed at half of that
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    waves["clk_out2"] = clock(t, 0.5e-9, swing=0.9 * VDD)
    own = {name: VDD / 2 for name in NAMES} | {"clk_out2": 0.45 * VDD}
    assert figures(t, waves, own)["skew_ps"] == pytest.approx(0, abs=0.01)
    # at the nominal threshold its rising edge reads 1/18 of the ramp late
    shared = figures(t, waves)
    assert shared["skew_ps"] == pytest.approx(RISE * 1e12 / 18, abs=0.01)
    assert shared["latest"] == "clk_out2"


def test_missing_threshold_fails():
    t = grid(40e-9)
    with pytest.raises(ValueError):
        output_edges(t, array(t, [0, 0, 0, 0]), {name: VDD / 2 for name in NAMES[:3]})


# edges of the right direction

def test_falling_edges_see_a_duty_cycle_change_and_rising_edges_do_not():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    waves["clk_out1"] = clock(t, 0.5e-9, high=PERIOD / 2 + 25e-12)
    assert figures(t, waves)["skew_ps"] == pytest.approx(0, abs=0.01)
    falling = figures(t, waves, rising=False)
    assert falling["skew_ps"] == pytest.approx(25, abs=0.01)
    assert falling["latest"] == "clk_out1"


def test_inverted_output_fails():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    waves["clk_out3"] = VDD - waves["clk_out3"]
    with pytest.raises(ValueError, match="quarter period"):
        figures(t, waves)


# the worst cycle and the worst pair, in both orders

@pytest.mark.parametrize("late_at_end", [True, False])
def test_worst_cycle_is_taken_wherever_it_lies(late_at_end):
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    first = 0.5e-9 + PERIOD * np.arange(30)
    # the window is clk_out1's last 10 full cycles, its last edge left out
    anchor = edges.crossings(t, waves["clk_out1"], VDD / 2)
    target = anchor[-2] if late_at_end else anchor[-11]
    shift = np.where(np.abs(first - target) < PERIOD / 4, 20e-12, 0.0)
    times, values = [-1.0], [0.0]
    for edge in first + shift:
        times += [edge - RISE / 2, edge + RISE / 2, edge + PERIOD / 2 - RISE / 2, edge + PERIOD / 2 + RISE / 2]
        values += [0.0, VDD, VDD, 0.0]
    waves["clk_out2"] = np.interp(t, times, values)
    result = figures(t, waves)
    assert result["skew_ps"] == pytest.approx(20, abs=0.01)
    assert result["mean_skew_ps"] == pytest.approx(2, abs=0.01)
    assert result["latest"] == "clk_out2"


@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]])
def test_largest_pair_in_both_orders_of_outputs(names):
    t = grid(40e-9)
    result = figures(t, array(t, [5e-12, -9e-12, 2e-12, 16e-12], names=names))
    assert result["skew_ps"] == pytest.approx(25, abs=0.01)
    assert result["earliest"] == names[1]
    assert result["latest"] == names[3]


# settling

def test_drifting_output_is_not_settled():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    count = int(40e-9 / PERIOD) + 2
    first = 0.5e-9 + PERIOD * np.arange(count)
    # 0.2 ps a cycle, so the means of the five earlier cycles and the ten of the window lie 7.5 cycles or
    # 1.5 ps apart, 1.125 ps against the mean edge
    drifting = first + 0.2e-12 * np.arange(count)
    times, values = [-1.0], [0.0]
    for edge in drifting:
        times += [edge - RISE / 2, edge + RISE / 2, edge + PERIOD / 2 - RISE / 2, edge + PERIOD / 2 + RISE / 2]
        values += [0.0, VDD, VDD, 0.0]
    waves["clk_out4"] = np.interp(t, times, values)
    result = figures(t, waves)
    assert not result["settled"]
    assert result["drift_ps"] == pytest.approx(1.125, abs=0.01)


def drifting_figures(rate_ps):
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    count = int(40e-9 / PERIOD) + 2
    drifting = 0.5e-9 + PERIOD * np.arange(count) + rate_ps * 1e-12 * np.arange(count)
    times, values = [-1.0], [0.0]
    for edge in drifting:
        times += [edge - RISE / 2, edge + RISE / 2, edge + PERIOD / 2 - RISE / 2, edge + PERIOD / 2 + RISE / 2]
        values += [0.0, VDD, VDD, 0.0]
    waves["clk_out4"] = np.interp(t, times, values)
    return figures(t, waves)


def test_settling_allows_the_same_drift_a_cycle_as_two_windows_of_ten():
    # Ten and ten cycles allowed 1 ps between the means, 0.133 ps a cycle for one output of four.
    # Five and ten lie 7.5 cycles apart, so 0.15 ps a cycle (0.84 ps) must fail and 0.12 (0.675 ps) pass.
    assert not drifting_figures(0.15)["settled"]
    assert drifting_figures(0.12)["settled"]


def test_settled_offset_is_settled():
    t = grid(40e-9)
    result = figures(t, array(t, [0, 40e-12, 0, 0]))
    assert result["settled"]
    assert result["drift_ps"] == pytest.approx(0, abs=0.01)


def test_trace_follows_rings_pulling_in():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    count = int(40e-9 / PERIOD) + 2
    first = 0.5e-9 + PERIOD * np.arange(count)
    pulled = first + 300e-12 * np.exp(-np.arange(count) / 2)
    times, values = [-1.0], [0.0]
    for edge in pulled:
        times += [edge - RISE / 2, edge + RISE / 2, edge + PERIOD / 2 - RISE / 2, edge + PERIOD / 2 + RISE / 2]
        values += [0.0, VDD, VDD, 0.0]
    waves["clk_out1"] = np.interp(t, times, values)
    at, spread = skew_trace(output_edges(t, waves, {name: VDD / 2 for name in NAMES}))
    assert spread[0] == pytest.approx(300, abs=0.01)
    assert spread[-1] < 0.01
    assert np.all(np.diff(spread) <= 0)


# garbled or short runs

def test_too_few_cycles_fail():
    t = grid(25e-9)
    with pytest.raises(ValueError, match="edges"):
        figures(t, array(t, [0, 0, 0, 0]))


def test_a_missing_edge_fails():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    gap = (t > 30e-9) & (t < 30e-9 + PERIOD)
    waves["clk_out2"][gap] = 0.0
    with pytest.raises(ValueError):
        figures(t, waves)


def test_output_at_another_frequency_fails():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    waves["clk_out3"] = clock(t, 0.5e-9, period=PERIOD * 1.01)
    with pytest.raises(ValueError, match="period"):
        figures(t, waves)


def test_stopped_output_fails():
    t = grid(40e-9)
    waves = array(t, [0, 0, 0, 0])
    waves["clk_out4"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="no edges"):
        figures(t, waves)


def test_one_output_is_not_an_array():
    with pytest.raises(ValueError):
        cycle_table({"clk_out1": PERIOD * np.arange(40)}, 20)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(clk_out1) v(clk_out2)\n0 0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        edges.read_wrdata(path)
    path.write_text("time v(clk_out1) v(clk_out2)\n0 0 0\n1e-12 nan 0.1\n")
    with pytest.raises(ValueError):
        edges.read_wrdata(path)


# bench helpers

def test_ring_states_are_ring_oscillator_states():
    for shift in range(10):
        state = run_array.ring_state(shift)
        # exactly one node equals its driver, the one switching next
        assert sum(state[k] == state[k - 1] for k in range(5)) == 1
    assert run_array.ring_state(0) == [0, 1, 0, 1, 1]
    assert run_array.ring_state(5) == [1 - level for level in run_array.ring_state(0)]
    assert run_array.ring_state(10) == run_array.ring_state(0)


def test_out_of_phase_start_sets_every_ring():
    line = run_array.initial_conditions(run_array.OUT_OF_PHASE, [1.8, 1.62, 1.8, 1.8])
    assert "v(xarray.out1)=1.8" in line
    assert "v(xarray.out2)=0" in line
    assert "v(xarray.xring2.n1)=1.62" in line
    assert line.count("=") == 20


def test_band_prediction_moves_towards_the_target():
    assert run_array.predicted_band({4: 500e6}) > 4
    assert run_array.predicted_band({4: 700e6}) < 4
    assert run_array.predicted_band({4: 590e6, 5: 640e6}) == 4
    assert run_array.predicted_band({4: 560e6, 5: 605e6}) == 5


@pytest.mark.parametrize("points", [[(1.0, 580e6), (1.1, 620e6)], [(1.1, 620e6), (1.0, 580e6)]])
def test_secant_lands_on_the_target(points):
    assert run_array.secant(points) == pytest.approx(1.05, abs=1e-9)


def test_secant_uses_the_two_nearest_points():
    points = [(0.9, 500e6), (1.0, 590e6), (1.1, 630e6)]
    assert run_array.secant(points) == pytest.approx(1.025, abs=1e-9)


def test_secant_without_a_slope_fails():
    with pytest.raises(RuntimeError):
        run_array.secant([(1.0, 580e6), (1.1, 580e6)])


def test_mismatch_header_turns_the_switch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    text = run_array.mismatch_header(header, 17, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17" in text
    assert "seed=1\n" not in text


def test_mismatch_header_without_a_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    with pytest.raises(RuntimeError):
        run_array.mismatch_header(header, 3, tmp_path)


# sweep distribution

def sample(skew_ps, offsets):
    return {"skew_ps": skew_ps, "offsets_ps": dict(zip(NAMES, offsets))}


def test_distribution_of_known_samples():
    samples = [sample(20.0, [-10, 10, 0, 0]), sample(10.0, [5, -5, 0, 0]), sample(31.0, [0, 0, 15.5, -15.5])]
    stats = sweep.distribution(samples)
    assert stats["samples"] == 3
    assert stats["mean_ps"] == pytest.approx(61 / 3)
    assert stats["max_ps"] == 31.0
    assert stats["over_limit"] == 1
    # sample sigma of (-10, 5, 0) is 7.64 ps, and the mean-edge reference hides a quarter of the variance
    assert stats["output_sigma_ps"][0] == pytest.approx(np.std([-10, 5, 0], ddof=1) * np.sqrt(4 / 3))


def test_distribution_estimate_grows_with_sigma():
    rng = np.random.default_rng(3)
    narrow = [sample(0.0, list(x)) for x in rng.normal(0, 3, size=(40, 4))]
    wide = [sample(0.0, list(x)) for x in rng.normal(0, 9, size=(40, 4))]
    assert sweep.distribution(narrow)["row_pass_estimate"] > 0.999
    assert sweep.distribution(wide)["row_pass_estimate"] < 0.9


def test_distribution_needs_two_samples():
    with pytest.raises(ValueError):
        sweep.distribution([sample(5.0, [1, -1, 0, 0])])


# clock buffer delays

def write_waves(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def test_buffer_delays_of_known_buffers(tmp_path, monkeypatch):
    monkeypatch.setattr(buffer_delay, "BUFFERS", 2)
    t = grid(30e-9)
    # buffers on a supply 10 % low, timed at half of it; out1's falling edge comes 40 ps later
    columns = {"v(ring_source)": clock(t, 0.5e-9),
               "v(out0)": clock(t, 0.5e-9 + 200e-12, swing=0.9 * VDD),
               "v(out1)": clock(t, 0.5e-9 + 230e-12, high=PERIOD / 2 + 40e-12, swing=0.9 * VDD)}
    write_waves(tmp_path / "delay.dat", t, columns)
    result = buffer_delay.delays(tmp_path / "delay.dat", 0.9 * VDD, VDD)
    np.testing.assert_allclose(result["rising"], [200, 230], atol=0.01)
    np.testing.assert_allclose(result["falling"], [200, 270], atol=0.01)


def test_buffer_without_enough_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(buffer_delay, "BUFFERS", 2)
    t = grid(30e-9)
    columns = {"v(ring_source)": clock(t, 0.5e-9), "v(out0)": clock(t, 0.7e-9),
               "v(out1)": np.where(t < 15e-9, clock(t, 0.7e-9), 0.0)}
    write_waves(tmp_path / "delay.dat", t, columns)
    with pytest.raises(ValueError, match="buffer 1"):
        buffer_delay.delays(tmp_path / "delay.dat", VDD, VDD)


def test_ring_edge_needs_its_node(tmp_path):
    t = grid(40e-9)
    write_waves(tmp_path / "waves.dat", t, {"v(clk_out1)": clock(t, 0.5e-9)})
    with pytest.raises(ValueError, match="no column"):
        buffer_delay.ring_edge(tmp_path / "waves.dat")


def test_split_supply_moves_only_the_first_stage_pmos():
    text = (ROOT / "cells" / "clock_buffer.spice").read_text()
    split = buffer_delay.split_supply(text)
    assert ".subckt clock_buffer in out vdd vss vdd_first" in split
    assert "XP1 mid in vdd_first vdd_first" in split
    assert "XP2 out mid vdd vdd" in split


def test_split_supply_of_another_buffer_fails():
    with pytest.raises(ValueError):
        buffer_delay.split_supply(".subckt clock_buffer in out vdd vss\nXP9 mid in vdd vdd x\n.ends\n")


def test_ignored_initial_conditions_are_found():
    log = ("Warning : IC on non-existent node - xarray.xring2.n1, ignored\n"
           "   Please check line .ic v(xarray.xring2.n1)=0\n"
           "Warning : IC on non-existent node - xarray.tap3, ignored\n")
    assert run_array.ignored_initial_conditions(log) == ["xarray.xring2.n1", "xarray.tap3"]
    assert run_array.ignored_initial_conditions("Initial Transient Solution\n") == []


class FakeArray(run_array.ArrayBench):
    """The bench's band and vc steering around a linear array, with no ngspice."""

    def __init__(self, droop_ring, vc_600, band_600=5, corner="typical", search=False):
        self.corner, self.droop_ring, self.search = corner, droop_ring, search
        self.vdd = 1.8
        self.runs = []
        self.vc_600, self.band_600 = vc_600, band_600

    def array_hz(self, band, vc):
        return run_array.F_TARGET * (1 + 0.1 * (band - self.band_600) + 0.75 * (vc - self.vc_600))

    def frequency(self, band, vc, name):
        self.runs.append({"name": name})
        return self.array_hz(band, vc)

    def skew_run(self, band, vc):
        index = 1 + sum(run["name"].startswith("skew") for run in self.runs)
        self.runs.append({"name": f"skew{index}"})
        return {"frequency_hz": self.array_hz(band, vc)}


def test_mismatch_sample_at_the_nominal_point_takes_one_run():
    band, vc = run_array.NOMINAL_POINT["typical"]
    bench = FakeArray(0, vc_600=vc + 0.016, band_600=band)
    figures = bench.measure()
    assert [run["name"] for run in bench.runs] == ["skew1"]
    assert figures["frequency_hz"] < run_array.F_TARGET * (1 - run_array.FREQUENCY_TOLERANCE)
    assert figures["band"] == band and figures["vc"] == vc and figures["band_mhz"] == {}


def test_sample_off_the_tolerance_steers_by_the_guessed_gain():
    band, vc = run_array.NOMINAL_POINT["typical"]
    bench = FakeArray(0, vc_600=vc + 0.03, band_600=band)
    figures = bench.measure()
    assert [run["name"] for run in bench.runs] == ["skew1", "skew2"]
    assert figures["vc"] > vc
    assert abs(figures["frequency_hz"] / run_array.F_TARGET - 1) <= run_array.MISMATCH_TOLERANCE


def test_sample_far_from_the_nominal_point_searches():
    band, vc = run_array.NOMINAL_POINT["typical"]
    bench = FakeArray(0, vc_600=vc, band_600=band - 1)
    figures = bench.measure()
    names = [run["name"] for run in bench.runs]
    assert names[0] == "skew1" and "vc1" in names and names[-1].startswith("skew")
    assert figures["band"] == band - 1
    assert abs(figures["frequency_hz"] / run_array.F_TARGET - 1) <= run_array.FREQUENCY_TOLERANCE


@pytest.mark.parametrize("droop_ring, corner, search", [(1, "typical", False), (0, "slow", False),
                                                        (0, "typical", True)])
def test_droop_runs_other_corners_and_searches_skip_the_nominal_point(droop_ring, corner, search):
    band, vc = run_array.NOMINAL_POINT["typical"]
    bench = FakeArray(droop_ring, vc_600=vc, band_600=band, corner=corner, search=search)
    if corner != "typical":
        bench.vdd = 1.71
    bench.measure()
    assert bench.runs[0]["name"] == f"band{run_array.FIRST_BAND[corner]}"
