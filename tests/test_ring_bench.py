import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
import ringbench  # noqa: E402
# loaded under its own name, since the model bench's script is also run.py
_spec = importlib.util.spec_from_file_location("ring_run", ROOT / "benches" / "ring" / "run.py")
ringrun = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ringrun)
import follower  # noqa: E402
import settling  # noqa: E402


# code pins

def test_mid_code_is_four_segments_and_no_binary_bit():
    levels = ringbench.code_levels(band=5, fine=512, vdd=1.8)
    assert [levels[f"seg{k}"] for k in range(1, 8)] == [1.8] * 4 + [0] * 3
    assert all(levels[f"fine{k}"] == 0 for k in range(7))
    assert (levels["band0"], levels["band1"], levels["band2"]) == (1.8, 0, 1.8)


def test_code_below_a_segment_holds_every_binary_bit():
    levels = ringbench.code_levels(band=0, fine=383, vdd=1.8)
    assert [levels[f"seg{k}"] for k in range(1, 8)] == [1.8] * 2 + [0] * 5
    assert all(levels[f"fine{k}"] == 1.8 for k in range(7))


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        ringbench.code_levels(band=8, fine=0, vdd=1.8)
    with pytest.raises(ValueError):
        ringbench.code_levels(band=0, fine=1024, vdd=1.8)
    with pytest.raises(ValueError):
        ringbench.code_levels(band=0, fine=0, vdd=1.8, fine_fast=2)


def test_fine_fast_is_low_unless_asked_and_follows_seg7():
    assert ringbench.code_levels(band=3, fine=100, vdd=1.8)["fine_fast"] == 0
    assert ringbench.code_levels(band=3, fine=100, vdd=1.8, fine_fast=1)["fine_fast"] == 1.8
    assert list(ringbench.code_levels(band=3, fine=100, vdd=1.8)) == ringbench.code_pins()
    assert ringbench.code_pins()[-2:] == ["seg7", "fine_fast"]


def test_ring_cells_take_the_code_pins_in_order():
    from loop import subckt_ports
    for cell in ("ring_inner", "ring_end"):
        ports = subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)
        start = ports.index("band0")
        assert ports[start:start + len(ringbench.code_pins())] == ringbench.code_pins()


# wire loads

CELL = """.subckt other a b
C1 a b 2f
.ends other
.subckt ring_inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw1 a vss 2f
Cw2 b vss 0.5p
.ends ring_inner
"""


def test_wire_loads_of_the_ring_alone_are_scaled():
    text = ringbench.scale_wire_loads(CELL, "ring_inner", 3)
    assert "C1 a b 2f" in text
    assert "Cw1 a vss 6e-15" in text
    assert "Cw2 b vss 1.5e-12" in text
    assert "w=1 l=1" in text


def test_a_cell_without_wire_loads_fails():
    with pytest.raises(ValueError):
        ringbench.scale_wire_loads(CELL, "missing", 3)


def test_spice_numbers_and_garbage():
    assert ringbench.spice_number("2f") == pytest.approx(2e-15)
    assert ringbench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert ringbench.spice_number("3") == 3
    with pytest.raises(ValueError):
        ringbench.spice_number("two")


# confirming pairs

class Proportional:
    def __init__(self, exponent):
        self.exponent = exponent

    def __call__(self, current):
        return 1e9 * (current / 100e-6) ** self.exponent


def test_confirm_pairs_compare_the_converted_step_with_the_transient():
    first, second = (0, 0.64, 0), (0, 0.64, 1)
    currents = {first: 10e-6, second: 10.02e-6}
    measured = {first: 1e8, second: 1e8 * 1.002 ** 0.5}
    rows = ringrun.confirm_pairs(Proportional(0.5), currents, measured, [(first, second)])
    assert rows[0][4] == pytest.approx(0, abs=1e-3)
    # an exponent twice the ring's own is off by the whole step
    rows = ringrun.confirm_pairs(Proportional(1.0), currents, measured, [(first, second)])
    assert rows[0][4] == pytest.approx(1.0, rel=1e-2)


def test_confirm_pairs_refuse_a_pair_without_a_step():
    first, second = (0, 0.64, 0), (0, 0.64, 1)
    with pytest.raises(ValueError):
        ringrun.confirm_pairs(Proportional(0.5), {first: 1e-5, second: 1.1e-5},
                              {first: 1e8, second: 1e8}, [(first, second)])


# settling after the supply ramp

def ramp_edges(f_final, settle_s, stop=4e-6):
    """Edges of a clock 1 % fast until settle_s, then exactly f_final."""
    edges, t = [], 1e-6
    while t < stop:
        edges.append(t)
        t += 1 / (f_final * (1.01 if t < settle_s else 1.0))
    return np.array(edges)


def test_settling_time_of_a_known_clock():
    settled, final = settling.settling_time(ramp_edges(300e6, 2.5e-6))
    assert final == pytest.approx(300e6, rel=1e-6)
    assert settled == pytest.approx(2.5e-6, abs=40e-9)


def test_settling_time_refuses_an_unsettled_run():
    edges, t = [], 1e-6
    while t < 4e-6:
        edges.append(t)
        t += 1 / (300e6 * (1.01 if t > 3.8e-6 else 1.0))
    with pytest.raises(ValueError, match="not settled"):
        settling.settling_time(np.array(edges))


def test_settling_time_refuses_a_short_run():
    with pytest.raises(ValueError):
        settling.settling_time(ramp_edges(300e6, 0)[:10])


def test_current_settling_time_of_a_known_exponential():
    t = np.linspace(0, 12e-6, 12001)
    current = 20e-6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.5e-6))
    settled, level = settling.current_settling_time(t, current)
    # within 0.1 % after ln(1000) time constants
    assert settled == pytest.approx(1e-6 + 0.5e-6 * np.log(1000), abs=5e-9)
    assert level == pytest.approx(20e-6, rel=1e-6)


def test_current_settling_time_refuses_a_drifting_end_and_garbage():
    t = np.linspace(0, 12e-6, 12001)
    with pytest.raises(ValueError, match="not settled"):
        settling.current_settling_time(t, 20e-6 * (1 + 0.1 * t / 12e-6))
    with pytest.raises(ValueError):
        settling.current_settling_time(t[:5], t[:5])
    with pytest.raises(ValueError):
        settling.current_settling_time(t, np.full(t.size, np.nan))


# the two ring cells in one netlist

def test_ring_end_is_made_from_ring_inner_with_its_own_names(tmp_path):
    inner = (ROOT / "cells" / "ring_inner.spice").read_text()
    end = (ROOT / "cells" / "ring_end.spice").read_text()
    names = [line.split()[1] for text in (inner, end) for line in text.splitlines() if line.startswith(".subckt")]
    assert sorted(names) == ["ring_end", "ring_end_steer", "ring_inner", "ring_inner_steer"]
    assert "ring_inner " not in end and "ring_inner\n" not in end and "ring_inner_steer" not in end
    assert "Rstrap" in inner and "Rstrap" not in end


# follower peaking

def test_peaking_of_a_second_order_response():
    freq = np.logspace(4, 10, 2000)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 50e6
    for q, expected in ((1.0, 1 / np.sqrt(0.75)), (2.0, 2 / np.sqrt(1 - 1 / 16))):
        gain = 0.87 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)
        peak, where = follower.peaking(freq, gain)
        assert peak == pytest.approx(expected, rel=1e-3)
        assert where == pytest.approx(50e6 * np.sqrt(1 - 1 / (2 * q * q)), rel=2e-2)


def test_peaking_refuses_garbage():
    with pytest.raises(ValueError):
        follower.peaking(np.arange(5), np.ones(5))
    with pytest.raises(ValueError):
        follower.peaking(np.arange(20), np.full(20, np.nan))


# fine filter settling

def test_step_times_of_a_known_exponential():
    import filter as fine_filter
    t = np.arange(0, 12e-6, 2e-9)
    tau = 0.8e-6
    current = np.where(t < 100e-9, 50e-6, 50e-6 + 6e-6 * (1 - np.exp(-(t - 100e-9) / tau)))
    t63, t999 = fine_filter.step_times(t, current, 100e-9)
    assert t63 == pytest.approx(tau, rel=0.01)
    assert t999 == pytest.approx(tau * np.log(1000), rel=0.01)
    falling = 2 * 50e-6 - current
    assert fine_filter.step_times(t, falling, 100e-9)[0] == pytest.approx(tau, rel=0.01)


def test_step_times_refuse_an_unsettled_or_flat_run_and_garbage():
    import filter as fine_filter
    t = np.arange(0, 1e-6, 2e-9)
    ramp = np.where(t < 100e-9, 0.0, t)
    with pytest.raises(ValueError):
        fine_filter.step_times(t, np.sin(t * 1e8), 100e-9)
    with pytest.raises(ValueError):
        fine_filter.step_times(t, np.ones_like(t), 100e-9)
    with pytest.raises(ValueError):
        fine_filter.step_times(t, ramp[:-1], 100e-9)
    with pytest.raises(ValueError):
        fine_filter.step_times(t, np.full_like(t, np.nan), 100e-9)


def test_excursion_of_a_step_that_overshoots_in_both_directions():
    import filter as fine_filter
    t = np.arange(0, 12e-6, 2e-9)
    after = np.clip(t - 100e-9, 0, None)
    bump = 3.0 * (after / 0.2e-6) * np.exp(1 - after / 0.2e-6)
    rising = np.where(t < 100e-9, 50e-6, 50e-6 + 50e-9 * (1 + bump))
    beyond, when = fine_filter.excursion(t, rising, 100e-9)
    assert beyond == pytest.approx(3.0, rel=0.01)
    assert when == pytest.approx(0.2e-6, abs=4e-9)
    falling = 2 * 50e-6 - rising
    assert fine_filter.excursion(t, falling, 100e-9)[0] == pytest.approx(3.0, rel=0.01)
    plain = np.where(t < 100e-9, 50e-6, 50e-6 + 50e-9 * (1 - np.exp(-after / 0.8e-6)))
    assert fine_filter.excursion(t, plain, 100e-9)[0] == 0.0


def test_excursion_refuses_an_unsettled_or_flat_run():
    import filter as fine_filter
    t = np.arange(0, 1e-6, 2e-9)
    with pytest.raises(ValueError):
        fine_filter.excursion(t, np.ones_like(t), 100e-9)
    with pytest.raises(ValueError):
        fine_filter.excursion(t, t, 100e-9)


# drift runs only at a corner's own temperature

@pytest.mark.parametrize("corner, environment, moved", [
    ("slow", {"SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "-40"}, True),
    ("fast", {"SIGNOFF_CORNER": "fast", "SIGNOFF_TEMP": "125"}, True),
    ("slow", {"SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "125"}, False),
    ("slow", {"SIGNOFF_CORNER": "slow"}, False),
    ("slow", {}, False),
])
def test_temperature_moved_by_a_row(monkeypatch, corner, environment, moved):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert ringrun.temperature_moved(corner) is moved


def test_crossing_by_name_is_not_a_moved_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert ringrun.temperature_moved("slow_cold") is False


# grouped transients

def test_groups_keep_every_item_once_in_order_and_even():
    items = list("abcdefg")
    costs = [30, 20, 20, 20, 20, 20, 30]
    found = ringrun.groups(items, costs, size=3)
    assert sorted(x for group in found for x in group) == items
    assert all(len(group) <= 3 for group in found) and len(found) == 3
    assert all(group == sorted(group) for group in found)
    totals = [sum(costs[items.index(x)] for x in group) for group in found]
    assert max(totals) - min(totals) <= 20
    # the two long items go to different groups, whichever end of the list they sit at
    assert not any({"a", "g"} <= set(group) for group in found)
    found = ringrun.groups(items, costs[::-1], size=3)
    assert not any({"a", "g"} <= set(group) for group in found)


def test_groups_refuse_missing_costs():
    with pytest.raises(ValueError):
        ringrun.groups(list("abc"), [1, 2])
    with pytest.raises(ValueError):
        ringrun.groups([], [])


# drift guess

class Flat:
    def __call__(self, current):
        return 500e6


class Narrow:
    def __call__(self, current):
        raise ValueError("current outside the converted range")


def test_drift_guess_from_the_corner_conversion_moved_by_temperature():
    hot = ringrun.drift_guess(Flat(), 60e-6, 125.0, 27.0, lambda current: 1e9)
    cold = ringrun.drift_guess(Flat(), 60e-6, -40.0, 27.0, lambda current: 1e9)
    assert hot == pytest.approx(1.05 * 500e6 * np.exp(0.0017 * 98), rel=1e-9)
    assert cold == pytest.approx(1.05 * 500e6 * np.exp(-0.0017 * 67), rel=1e-9)
    assert ringrun.drift_guess(Flat(), 60e-6, 27.0, 27.0, lambda current: 1e9) == pytest.approx(525e6)


def test_drift_guess_outside_the_conversion_takes_the_fallback():
    assert ringrun.drift_guess(Narrow(), 60e-6, 27.0, 27.0, lambda current: 630e6) == pytest.approx(630e6)
    assert ringrun.drift_guess(Narrow(), 60e-6, 125.0, 27.0, lambda current: 630e6) > 630e6


# judging a fixed-code transient

def clock_data(f, stop, step):
    t = np.arange(0, stop, step)
    return {"time": t, "v(out)": np.where(np.sin(2 * np.pi * f * t + 0.3) > 0, 1.8, 0.0)}


def bare_bench():
    bench = ringbench.RingBench.__new__(ringbench.RingBench)
    bench.vdd = 1.8
    return bench


def test_judge_reads_a_settled_run_and_asks_again_for_a_coarse_one():
    bench = bare_bench()
    f, rough = bench.judge("x", clock_data(300e6, 80e-9, 1 / 320e6 / 100), 1 / 320e6 / 100, 12, 20.0, 100)
    assert f == pytest.approx(300e6, rel=1e-4)
    # a step for 250 MHz holds fewer than 100 steps of a 300 MHz cycle
    f, rough = bench.judge("x", clock_data(300e6, 80e-9, 1e-12), 1 / 250e6 / 100, 12, 20.0, 100)
    assert f is None and rough == pytest.approx(300e6, rel=1e-2)
    # too short for the window
    f, rough = bench.judge("x", clock_data(300e6, 40e-9, 1 / 320e6 / 100), 1 / 320e6 / 100, 12, 20.0, 100)
    assert f is None


def test_judge_refuses_a_dead_ring():
    data = {"time": np.linspace(0, 50e-9, 1000), "v(out)": np.full(1000, 1.8)}
    with pytest.raises(RuntimeError, match="does not oscillate"):
        bare_bench().judge("x", data, 1e-11, 12, 20.0, 100)


# saved runs read again

def load_run_length():
    saved = sys.modules.get("run")
    sys.modules["run"] = ringrun
    try:
        spec = importlib.util.spec_from_file_location("ring_run_length", ROOT / "benches" / "ring" / "run_length.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        if saved is None:
            del sys.modules["run"]
        else:
            sys.modules["run"] = saved
    return module


def saved_run(folder, f=300e6, start_period=None, deck=True):
    """A ring bench folder with one saved transient of the lowest state, as the old bench ran it."""
    f_guess = 1.05 * f
    step = 1 / (f_guess * 100)
    stop = float(f"{12 / f_guess + 1.15 * 14 / f_guess:.5g}")
    t = np.arange(0, stop + step / 2, step)
    if start_period is None:
        phase = f * t
    else:
        phase = np.cumsum(f + (1 / start_period - f) * np.exp(-t / 6e-9)) * step
    v = np.where(np.sin(2 * np.pi * phase + 0.3) > 0, 1.8, 0.0)
    state = folder / "tran_b0_60_f0"
    state.mkdir(parents=True)
    if deck:
        (state / "deck.spice").write_text(f"* tran_b0_60_f0\n.control\ntran {step:.5g} {stop:.6g} 0 {step:.5g}\n.endc\n")
    else:
        (state / "deck.spice").write_text("* tran_b0_60_f0\n.control\n.endc\n")
    np.savetxt(state / "tran.dat", np.column_stack([t, v]), header="time v(out)", comments="")
    (folder / "summary.json").write_text(json.dumps({"vdd": 1.8, "conversion": [[[0, 0.6, 0], 1e-5, f]]}))
    return folder


def test_reread_of_a_clean_clock_reads_its_frequency(tmp_path):
    rows = load_run_length().reread(saved_run(tmp_path), 8, 1.0)
    f, drift, saved = rows[(0, 0.6, 0)]
    assert f == pytest.approx(300e6, rel=1e-4) and saved == 300e6 and drift < 1e-4


def test_reread_sees_a_short_settling_still_moving(tmp_path):
    folder = saved_run(tmp_path, start_period=1 / 400e6)
    module = load_run_length()
    assert module.reread(folder, 8, 0.2)[(0, 0.6, 0)][0] is None
    assert module.reread(folder, 8, 1.0)[(0, 0.6, 0)][0] == pytest.approx(300e6, rel=2e-3)


def test_reread_refuses_a_deck_without_its_tran_line_and_a_missing_waveform(tmp_path):
    module = load_run_length()
    with pytest.raises(ValueError, match="tran line"):
        module.reread(saved_run(tmp_path / "a", deck=False), 8, 1.0)
    folder = saved_run(tmp_path / "b")
    (folder / "tran_b0_60_f0" / "tran.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        module.reread(folder, 8, 1.0)


# drift, Kvco and current exponent runs

def test_drift_plan_runs_three_shares_at_three_temperatures():
    plan = ringrun.drift_plan(False, 27.0)
    assert sorted(plan) == [-40.0, 27.0, 125.0]
    assert all(shares == (0.64, 0.60, 0.68) for shares in plan.values())


def test_drift_plan_of_a_moved_run_takes_the_exponent_pair_alone():
    assert ringrun.drift_plan(True, -40.0) == {-40.0: (0.60, 0.68)}
    # a corner at another temperature still gets its exponent pair
    assert ringrun.drift_plan(False, 85.0)[85.0] == (0.60, 0.68)


def test_kvco_labels():
    assert [ringrun.kvco_label(temp) for temp in ringrun.KVCO_TEMPS] == ["m40", "27", "125"]


# fine filter step with the ring held

def test_held_code_step_drives_band_fine_and_fine_fast_through_the_code_drivers(tmp_path):
    bench = bare_bench()
    decks = []

    def run(name, stimulus, control, **kwargs):
        decks.append((stimulus, control, kwargs))
        (tmp_path / "current.dat").write_text("time i(vhold)\n0 5e-05\n1e-09 6e-05\n")
        return tmp_path

    bench.run = run
    t, current = bench.held_code_step((3, 448), (4, 576), 0.64, 1, 0.5e-9, 5e-9, 255e-9, "filter")
    assert list(t) == [0, 1e-9] and list(current) == [5e-05, 6e-05]
    stimulus, control, kwargs = decks[0]
    lines = stimulus.splitlines()
    assert ringbench.HOLD in lines and f"Vvc vc 0 {0.64 * 1.8}" in lines
    assert kwargs == {"divider": False}
    assert "tran 5e-10 2.55e-07 0 5e-10" in control and "i(vhold)" in control
    # band 3 to 4 moves all three band bits; 448 to 576 turns seg4 on and keeps fine6
    assert "Vband0 band0_source 0 PWL(0 1.8 5e-09 1.8 5.1e-09 0.0)" in lines
    assert "Vband2 band2_source 0 PWL(0 0.0 5e-09 0.0 5.1e-09 1.8)" in lines
    assert "Vseg4 seg4_source 0 PWL(0 0.0 5e-09 0.0 5.1e-09 1.8)" in lines
    assert "Vfine6 fine6_source 0 PWL(0 1.8 5e-09 1.8 5.1e-09 1.8)" in lines
    assert "Vfine_fast fine_fast_source 0 PWL(0 1.8 5e-09 1.8 5.1e-09 1.8)" in lines
    assert "Rband2 band2_source band2 1000" in lines
    bench.held_code_step((3, 448), (4, 576), 0.64, 0, 0.5e-9, 5e-9, 255e-9, "filter")
    assert "Vfine_fast fine_fast_source 0 PWL(0 0.0 5e-09 0.0 5.1e-09 0.0)" in decks[1][0].splitlines()


class FilterBench:
    """Stands in for the bench: a held step that settles with tau, or a ramp without it."""

    def __init__(self, tau, settles=True):
        self.tau, self.settles, self.calls = tau, settles, []

    def held_code_step(self, start, end, share, fine_fast, step, t_change, stop, name):
        self.calls.append((start, end, share, fine_fast, step, t_change, stop))
        t = np.arange(0, stop + step / 2, step)
        x = np.clip(t - t_change, 0, None)
        moved = 1 - np.exp(-x / self.tau) if self.settles else x / stop
        return t, 50e-6 + 14e-6 * moved


@pytest.mark.parametrize("guess", [23e-9, 2.3e-9, 0.23e-6])
def test_filter_fit_sizes_its_run_by_the_time_constant(guess):
    bench = FilterBench(23e-9)
    fit = ringrun.filter_fit(bench, 1, guess)
    assert fit["tau"] == pytest.approx(23e-9, rel=1e-3)
    start, end, share, fine_fast, step, t_change, stop = bench.calls[-1]
    assert (start, end, share, fine_fast) == ((3, 448), (4, 576), 0.64, 1)
    assert stop - t_change >= 6 * 23e-9 and step <= 23e-9 / 20
    assert len(bench.calls) == (1 if guess == 23e-9 else 2)


def test_filter_fit_fails_where_the_current_never_settles():
    bench = FilterBench(0.8e-6, settles=False)
    with pytest.raises(ValueError, match="time constants"):
        ringrun.filter_fit(bench, 0, 0.8e-6)
    assert len(bench.calls) == 3
