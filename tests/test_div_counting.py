import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.div.counting import (cycle_lengths, path_delays, ratio_switch,  # noqa: E402
                                  settled_at)
from benches.edges import crossings, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def divided(clock, lengths, first=0):
    """Output edges just after the clock edges that close cycles of the given lengths."""
    index = first + np.concatenate(([0], np.cumsum(lengths)))
    return clock[index] + 0.2e-9


# cycle lengths

def test_divide_by_six():
    clock = np.arange(60) * 1e-9
    assert cycle_lengths(clock, divided(clock, [6] * 8)).tolist() == [6] * 8


def test_divide_by_three_is_not_six():
    clock = np.arange(60) * 1e-9
    assert cycle_lengths(clock, divided(clock, [3] * 8)).tolist() == [3] * 8


def test_swapped_inputs_do_not_count_the_ratio():
    clock = np.arange(60) * 1e-9
    out = divided(clock, [6] * 8)
    assert not np.any(cycle_lengths(out, clock) == 6)


def test_output_edge_on_a_clock_edge_counts_that_edge():
    clock = np.arange(20) * 1e-9
    out = clock[[2, 7]]
    assert cycle_lengths(clock, out).tolist() == [5]


def test_too_few_output_edges_fail():
    with pytest.raises(ValueError):
        cycle_lengths(np.arange(10) * 1e-9, [3e-9])


def test_no_clock_fails():
    with pytest.raises(ValueError):
        cycle_lengths([], [1e-9, 5e-9])


def test_unordered_edges_fail():
    with pytest.raises(ValueError):
        cycle_lengths(np.arange(10) * 1e-9, [5e-9, 2e-9, 8e-9])


def test_wrdata_case_divides_by_five():
    waves = read_wrdata(CASES / "div456_ratio5.dat")
    clock = crossings(waves["time"], waves["v(clk)"], 0.9)
    fb = crossings(waves["time"], waves["v(fb)"], 0.9)
    assert cycle_lengths(clock, fb).tolist() == [5] * 7


# settling

def test_settled_after_start_up():
    assert settled_at([3, 7, 6, 6, 6], 6) == 2


def test_settled_from_the_start():
    assert settled_at([4, 4, 4], 4) == 0


def test_wrong_last_cycle_is_not_settled():
    assert settled_at([6, 6, 6, 5], 6) is None


def test_no_cycles_fail():
    with pytest.raises(ValueError):
        settled_at([], 6)


# ratio change

def change_case(lengths, period=1e-9):
    clock = np.arange(200) * period
    out = divided(clock, lengths)
    return out, np.asarray(lengths)


def test_clean_change_six_to_four():
    out, lengths = change_case([6, 6, 4, 4, 4])
    result = ratio_switch(out, lengths, 6, 4, out[2] - 3e-9, lead=1e-9)
    assert result["ok"] and result["first_new"] == 2


def test_clean_change_four_to_six():
    out, lengths = change_case([4, 4, 6, 6, 6])
    result = ratio_switch(out, lengths, 4, 6, out[2] - 3e-9, lead=1e-9)
    assert result["ok"] and result["first_new"] == 2


def test_old_and_new_swapped_fail():
    out, lengths = change_case([6, 6, 4, 4, 4])
    assert not ratio_switch(out, lengths, 4, 6, out[2] - 3e-9, lead=1e-9)["ok"]


def test_mixed_cycle_fails():
    out, lengths = change_case([6, 6, 5, 4, 4])
    assert not ratio_switch(out, lengths, 6, 4, out[2] - 3e-9, lead=1e-9)["ok"]


def test_short_cycle_fails():
    out, lengths = change_case([6, 6, 3, 4, 4])
    assert not ratio_switch(out, lengths, 6, 4, out[2] - 3e-9, lead=1e-9)["ok"]


def test_change_one_cycle_late_fails():
    out, lengths = change_case([6, 6, 6, 4, 4])
    assert not ratio_switch(out, lengths, 6, 4, out[2] - 3e-9, lead=1e-9)["ok"]


def test_change_inside_the_lead_may_wait_a_cycle():
    out, lengths = change_case([6, 6, 6, 4, 4])
    assert ratio_switch(out, lengths, 6, 4, out[2] - 0.5e-9, lead=1e-9)["ok"]


def test_change_outside_the_run_fails():
    out, lengths = change_case([6, 6, 4, 4])
    with pytest.raises(ValueError):
        ratio_switch(out, lengths, 6, 4, out[-1] + 1e-9, lead=1e-9)


# delays

def test_path_delay_known_answer():
    start = np.array([0.0, 10e-9, 20e-9])
    stop = start + 0.3e-9
    assert np.allclose(path_delays(start, stop), 0.3e-9)


def test_path_delay_swapped_gives_the_rest_of_the_period():
    start = np.array([0.0, 10e-9, 20e-9])
    stop = start + 0.3e-9
    assert np.allclose(path_delays(stop, start), 9.7e-9)


def test_path_delay_without_edges_fails():
    with pytest.raises(ValueError):
        path_delays([], [1e-9])


# bench figures

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "div"))
import run_div  # noqa: E402


def test_ratio_figure_when_every_cycle_agrees():
    assert run_div.ratio_figure(np.array([5, 5, 5]), 5) == 5


def test_ratio_figure_with_one_wrong_cycle():
    assert run_div.ratio_figure(np.array([5, 5, 4, 5]), 5) == 0


def test_ratio_figure_without_cycles():
    assert run_div.ratio_figure(np.array([], dtype=int), 5) == 0


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        run_div.Bench("nokit", tmp_path)
