import math
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_behavioural  # noqa: E402
import loop_convergence  # noqa: E402
import spice  # noqa: E402
import step_response  # noqa: E402
from model.params import LoopParams  # noqa: E402


# codes to pin levels

def test_mid_code_is_four_segments_and_no_binary_bits():
    levels = loop.code_levels(band=0, fine=512, vdd=1.8)
    assert [levels[f"seg{k}"] for k in range(1, 8)] == [1.8] * 4 + [0] * 3
    assert all(levels[f"fine{k}"] == 0 for k in range(7))


def test_code_below_mid_is_three_segments_and_every_binary_bit():
    levels = loop.code_levels(band=0, fine=511, vdd=1.8)
    assert [levels[f"seg{k}"] for k in range(1, 8)] == [1.8] * 3 + [0] * 4
    assert all(levels[f"fine{k}"] == 1.8 for k in range(7))


def test_band_bits_are_least_significant_first():
    levels = loop.code_levels(band=6, fine=5, vdd=1.0)
    assert (levels["band0"], levels["band1"], levels["band2"]) == (0, 1.0, 1.0)
    assert (levels["fine0"], levels["fine1"], levels["fine2"]) == (1.0, 0, 1.0)


# preset from the tuning curve

CURVE = [(0.50, 500e6), (0.56, 540e6), (0.64, 580e6), (0.72, 620e6), (0.78, 650e6)]


def test_preset_interpolates_between_the_right_points():
    # 600 MHz lies halfway from 0.64 to 0.72 of vdd
    assert loop.preset_voltage(CURVE, 1.8) == pytest.approx(0.68 * 1.8, abs=1e-9)


def test_preset_does_not_depend_on_point_order():
    assert loop.preset_voltage(list(reversed(CURVE)), 1.8) == pytest.approx(0.68 * 1.8, abs=1e-9)


def test_preset_outside_the_curve_fails():
    with pytest.raises(ValueError):
        loop.preset_voltage(CURVE, 1.8, target=700e6)


def test_preset_on_a_falling_curve_fails():
    with pytest.raises(ValueError):
        loop.preset_voltage([(s, 1.2e9 - f) for s, f in CURVE], 1.8, target=650e6)


# behavioural fit

def test_fit_takes_the_inner_window_slope():
    curve = [(s, 580e6 + 300e6 * (s - 0.64) * 1.8) for s in (0.56, 0.64, 0.72)]
    curve += [(0.50, 1e6), (0.78, 2e9)]
    f_center, kvco, vc_center = loop_behavioural.fit_line(curve, 1.8)
    assert kvco == pytest.approx(300e6, rel=1e-9)
    assert f_center == pytest.approx(580e6, rel=1e-9)
    assert vc_center == pytest.approx(1.152)


# corner headers

def test_typical_header_has_the_corner_settings(tmp_path):
    text = spice.write_header("typical", tmp_path / "h.spice").read_text()
    assert "corners/tt.spice" in text
    assert "res_typical__cap_typical.spice" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".param met3_rsh=0.047" in text


def test_slow_header_is_hot_low_supply_and_high_passives(tmp_path):
    text = spice.write_header("slow", tmp_path / "h.spice").read_text()
    assert "corners/ss.spice" in text and "corners/tt.spice" not in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        spice.write_header("nokit", tmp_path / "h.spice")


# fine range

def test_fine_range_is_taken_about_mid_code():
    import fine_range
    below, above = fine_range.fine_range({0: 400e6, 512: 500e6, 1023: 610e6})
    assert below == pytest.approx(0.20)
    assert above == pytest.approx(0.22)


def test_fine_range_with_a_falling_code_fails():
    import fine_range
    with pytest.raises(ValueError):
        fine_range.fine_range({0: 610e6, 512: 500e6, 1023: 400e6})


def test_bench_folder_is_absolute_so_decks_find_their_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    bench = loop.Bench("typical", "relative/run")
    assert bench.workdir.is_absolute()
    assert all(Path(path).is_absolute() and Path(path).exists() for path in bench.includes)


def test_header_path_is_absolute_for_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "run").mkdir()
    header = spice.header_for("typical", "run")
    assert header.is_absolute() and header.exists()


# pump trim by the rule's interface


def test_bench_reads_the_logic_trim_table():
    from model import trim as logic_trim
    assert loop.trim is logic_trim
    table = logic_trim.load_table()
    # a gain that lands between two thresholds takes the code of the lower one
    assert loop.trim.trim_code(table[3] + 1) == 3
    assert loop.trim.trim_code(table[3] - 1) == 4


def test_counts_over_512_reference_cycles():
    # typical tuning at 100 steps: 515.83 MHz at tap_lo and 641.24 MHz at tap_hi
    assert loop.feedback_counts(515.83e6, 641.24e6) == (440, 547, 107)
    assert loop.feedback_counts(600e6, 600e6) == (512, 512, 0)


@pytest.mark.parametrize("code, bits, share", [(0, 3, 7 / 16), (7, 3, 14 / 16), (2, 3, 9 / 16),
                                               (0, 2, 0.75), (3, 2, 1.5)])
def test_pump_share_of_each_width(code, bits, share):
    assert loop.pump_share(code, bits) == pytest.approx(share)


def test_pump_share_rejects_a_code_too_wide():
    with pytest.raises(ValueError):
        loop.pump_share(4, 2)
    with pytest.raises(ValueError):
        loop.pump_share(8, 3)


@pytest.mark.parametrize("code, driven", [(0, 0), (2, 0), (5, 0), (6, 0), (7, 1)])
def test_two_pin_pump_takes_the_nearest_current(code, driven):
    assert loop.pin_code(code, 2) == driven
    assert loop.pin_code(code, 3) == code


def test_trim_levels_least_significant_first():
    levels = loop.trim_levels(6, ["trim0", "trim1", "trim2"], 1.8)
    assert levels == {"trim0": 0, "trim1": 1.8, "trim2": 1.8}


def test_ports_of_the_top_level_hold_the_trim_pins():
    ports = loop.subckt_ports(spice.ROOT / "cells" / "sdo_clock.spice", "sdo_clock")
    assert ports[0] == "ref_clk" and ports[-1] == "vss"
    assert loop.trim_pins(ports) in (["trim0", "trim1"], ["trim0", "trim1", "trim2"])


def test_three_trim_pins_across_a_continuation(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\n.subckt top a trim0\n+ trim2 trim1 vdd vss w=1\nX1 a b c\n.ends top\n")
    ports = loop.subckt_ports(path, "top")
    assert ports == ["a", "trim0", "trim2", "trim1", "vdd", "vss"]
    assert loop.trim_pins(ports) == ["trim0", "trim1", "trim2"]


def test_missing_subckt_and_gap_in_trim_pins_fail(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError):
        loop.subckt_ports(path, "top")
    with pytest.raises(ValueError):
        loop.trim_pins(["trim0", "trim2", "vdd"])


# local gain and run length

def point(vc, frequency, vc_ring=None, steps=100):
    return loop.ArrayPoint(band=4, vc=vc, fine=512, steps=steps, frequency=frequency,
                           vc_ring=vc - 0.004 if vc_ring is None else vc_ring,
                           points_per_cycle=103.0, drift=1e-5, cpu_s=10.0)


def test_local_gain_from_a_pair():
    low, high = point(1.1934, 599.38e6), point(1.1964, 600.62e6, vc_ring=1.1964 - 0.004 + 0.0001)
    gain, gain_ring = loop.local_gain(low, high)
    assert gain == pytest.approx(413.3e6, rel=1e-3)
    assert gain_ring == pytest.approx(1.24e6 / 0.0031, rel=1e-6)


def test_local_gain_needs_rising_points():
    low, high = point(1.1934, 599.38e6), point(1.1964, 600.62e6)
    with pytest.raises(ValueError):
        loop.local_gain(high, low)
    with pytest.raises(ValueError):
        loop.local_gain(point(1.1934, 600.62e6), point(1.1964, 599.38e6))


def test_lock_run_length_from_settling():
    assert loop.lock_cycles(100) == 125 + 20 + 1
    assert loop.lock_cycles(0) == 21
    assert loop.lock_cycles(61.2) == 77 + 21
    with pytest.raises(ValueError):
        loop.lock_cycles(-1)


@pytest.mark.parametrize("cycles, mode", [(89, "whole"), (90, "whole"), (91, "fallback")])
def test_mode_by_length(cycles, mode):
    assert loop.choose_mode(cycles, limit=90) == mode
    assert loop.choose_mode(cycles, "whole", limit=90) == "whole"
    assert loop.choose_mode(cycles, "fallback", limit=90) == "fallback"


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        loop.choose_mode(10, "quick")


def test_tuning_from_loop_params_takes_the_band_nearest_600():
    params = LoopParams()
    tuning = loop.Tuning.from_params(params)
    # the plan's band 5 sits at 600 MHz on the middle tap
    assert tuning.band == 5
    assert tuning.vc_preset == pytest.approx(0.64 * 1.8, abs=1e-6)
    lo, hi = tuning.tap_frequencies()
    assert lo < 600e6 < hi


# prerun

def prerun_data(fb_first=12.5e-9, tap_delay=0.54e-9, buffer=0.5e-9, ring=601e6):
    t = np.arange(0, 40e-9, 5e-12)

    def square(first, period, width):
        phase = ((t - first) % period) < width
        return np.where(t >= first, phase * 1.8, 0.0)
    return {"time": t, "v(ref_clk)": square(2e-9, 1e-6, 10e-9), "v(xdut.ref)": square(2e-9 + buffer, 1e-6, 10e-9),
            "v(fb)": square(fb_first, 20e-9, 10e-9),
            "v(xdut.tap_out2)": square(fb_first - tap_delay - 2 / ring, 1 / ring, 0.5 / ring),
            "v(clk_out2)": square(0.3e-9, 1 / ring, 0.5 / ring)}


def test_prerun_figures_known_answer():
    figures = loop.prerun_figures(prerun_data(), 1.8)
    assert figures["fb_first_ns"] == pytest.approx(12.5, abs=0.01)
    assert figures["ref_buffer_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["feedback_delay_ns"] == pytest.approx(0.54, abs=0.01)
    assert figures["frequency"] == pytest.approx(601e6, rel=1e-3)


def test_prerun_without_feedback_edge_fails():
    data = prerun_data()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError):
        loop.prerun_figures(data, 1.8)


# figures and their runs

def test_printed_figures_name_their_runs():
    lines = []
    figures = {"locked": 1, "static_phase_error_ps": 24.5, "power_w": 5.71e-3, "model_error_pct": float("nan"),
               "model_source": "block stage at typical",
               "figure_runs": {name: f"run {name}" for name in
                               ("locked", "static_phase_error_ps", "power_mw", "model_error_pct")}}
    loop.print_figures(figures, lines.append)
    assert any(line.endswith("come from the block stage at typical") for line in lines)
    assert "locked = 1" in lines
    assert "static_phase_error_ps = 24.50" in lines
    assert "power_mw = 5.710" in lines
    assert not any(line.startswith("model_error_pct =") for line in lines)
    assert any("run locked" in line for line in lines)


def test_unlocked_run_prints_no_error_or_power():
    lines = []
    figures = {"locked": 0, "static_phase_error_ps": 24.5, "power_w": float("nan"), "model_error_pct": 7.0,
               "figure_runs": {name: "run" for name in
                               ("locked", "static_phase_error_ps", "power_mw", "model_error_pct")}}
    loop.print_figures(figures, lines.append)
    assert "locked = 0" in lines
    assert not any(line.startswith(("static_phase_error_ps =", "power_mw =")) for line in lines)
    assert "model_error_pct = 7.00" in lines


# behavioural settling run

def behavioural_data(step=1e-9, tau_cycles=15.0, final=-25e-12, cycles=160, f_ring=600e6):
    t = np.arange(0, (cycles + 1) * 20e-9, 20e-12)
    ref_edges = 5e-9 + 20e-9 * np.arange(cycles + 1)
    offsets = final + (step - final) * np.exp(-np.arange(cycles + 1) / tau_cycles)

    def pulses(edges_at):
        wave = np.zeros_like(t)
        for edge in edges_at:
            wave += np.interp(t, [edge - 50e-12, edge + 50e-12, edge + 10e-9, edge + 10.1e-9], [0, 1.8, 1.8, 0],
                              left=0, right=0)
        return wave
    return {"time": t, "v(ref)": pulses(ref_edges), "v(fb)": pulses(ref_edges + offsets),
            "v(phase)": (t - 5e-9) * f_ring, "v(vc)": np.full_like(t, 1.2)}, offsets


def test_behavioural_figures_known_settling():
    data, offsets = behavioural_data()
    figures = loop_behavioural.figures(data, 1.8)
    # 975 ps above the final value decays below 10 ps after ln(97.5) * 15 = 68.7 cycles
    assert figures["settle_cycles"] == pytest.approx(math.ceil(math.log(97.5) * 15), abs=1)
    assert figures["locked"] == 1
    assert figures["mean_offset_ps"] == pytest.approx(-25, abs=0.5)
    assert figures["first_offset_ps"] == pytest.approx(1000, abs=0.5)


def test_behavioural_ring_off_frequency_is_not_locked():
    data, _ = behavioural_data(f_ring=601.2e6)
    assert loop_behavioural.figures(data, 1.8)["locked"] == 0


def test_behavioural_run_that_has_not_settled_fails():
    data, _ = behavioural_data(tau_cycles=80.0)
    with pytest.raises(ValueError):
        loop_behavioural.figures(data, 1.8)


def test_short_settling_run_that_has_not_settled_comes_back_unlocked():
    data, _ = behavioural_data(tau_cycles=30.0, cycles=100)
    figures = loop_behavioural.figures(data, 1.8, allow_unsettled=True)
    assert figures["locked"] == 0 and math.isnan(figures["settle_cycles"])
    assert not loop.settled_within(figures, 100)
    settled = loop_behavioural.figures(behavioural_data(tau_cycles=15.0, cycles=100)[0], 1.8, allow_unsettled=True)
    assert loop.settled_within(settled, 100)


# convergence table

def test_convergence_table_rows():
    pairs = [(point(1.1934, 598.1e6, steps=50), point(1.1964, 599.2e6, steps=50)),
             (point(1.1934, 599.38e6), point(1.1964, 600.62e6))]
    text = loop_convergence.table(pairs)
    rows = text.splitlines()[2:]
    assert "| 50 |" in rows[0] and "| 367 |" in rows[0]
    assert "| 100 |" in rows[1] and "| 413 |" in rows[1]


def test_convergence_pair_of_two_steps_fails():
    with pytest.raises(ValueError):
        loop_convergence.table([(point(1.1934, 599.38e6, steps=50), point(1.1964, 600.62e6))])


def test_behavioural_agreement_over_the_common_cycles():
    transistor = [1000.0, 600.0, 200.0, -100.0, -40.0, -20.0]
    behavioural = [990.0, 560.0, 180.0, -90.0]
    # transistor settles at -20 ps and the settling run at -30 ps; cycle 1 differs by 30 ps of 1020
    error = loop.behavioural_agreement(transistor, -20.0, behavioural, -30.0)
    assert error == pytest.approx(30 / 1020 * 100, rel=1e-9)


# array runs

def write_array_run(path, freqs, stop=100e-9, chirp=0.0):
    t = np.arange(0, stop, 5e-12)
    columns = [t]
    for f in freqs:
        phase = f * t * (1 + chirp * t / stop)
        columns.append(np.where((phase % 1) < 0.5, 1.8, 0.0))
    columns.append(1.19 + 0.001 * (t > 50e-9))
    names = ["time"] + [f"v(clk_out{k})" for k in range(1, 5)] + ["v(xarray.vc_ring2)"]
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "array.dat", np.column_stack(columns), header=" ".join(names), comments="")


@pytest.fixture
def bare_bench():
    bench = loop.Bench.__new__(loop.Bench)
    bench.vdd = 1.8
    return bench


def test_array_point_known_frequency(tmp_path, bare_bench):
    write_array_run(tmp_path / "run", [600.3e6] * 4)
    point = bare_bench.array_point(tmp_path / "run", 4, 1.193, 512, 100, 30, 12.0)
    assert point.frequency == pytest.approx(600.3e6, rel=2e-5)
    assert abs(point.drift) < 1e-3
    assert point.points_per_cycle == pytest.approx(1 / 600.3e6 / 5e-12, rel=0.02)
    # the last 30 cycles lie after 50 ns, where ring 2's control voltage is 1.191 V
    assert point.vc_ring == pytest.approx(1.191, abs=1e-6)


def test_array_point_sees_a_drifting_ring(tmp_path, bare_bench):
    write_array_run(tmp_path / "run", [600e6] * 4, chirp=0.02)
    point = bare_bench.array_point(tmp_path / "run", 4, 1.193, 512, 100, 30, 12.0)
    assert point.drift > 0.005


def test_array_point_with_rings_out_of_step_fails(tmp_path, bare_bench):
    write_array_run(tmp_path / "run", [600e6, 600e6, 601.2e6, 600e6])
    with pytest.raises(RuntimeError, match="not in step"):
        bare_bench.array_point(tmp_path / "run", 4, 1.193, 512, 100, 30, 12.0)


def test_array_point_without_its_file_fails(tmp_path, bare_bench):
    with pytest.raises(ValueError):
        bare_bench.array_point(tmp_path / "absent", 4, 1.193, 512, 100, 30, 12.0)


def test_window_frequencies_follow_a_stepped_clock():
    t = np.arange(0, 400e-9, 5e-12)
    # 600 MHz, then 601.2 MHz from 150 ns on
    phase = 600e6 * t + 1.2e6 * np.clip(t - 150e-9, 0, None)
    wave = np.where((phase % 1) < 0.5, 1.8, 0.0)
    before, after = loop_convergence.window_frequencies(t, wave, 0.9, [(100e-9, 150e-9), (200e-9, 400e-9)])
    assert before == pytest.approx(600e6, rel=1e-5)
    assert after == pytest.approx(601.2e6, rel=1e-5)


def test_window_frequencies_of_an_empty_window_fail():
    t = np.arange(0, 100e-9, 5e-12)
    wave = np.where((600e6 * t % 1) < 0.5, 1.8, 0.0)
    with pytest.raises(ValueError):
        loop_convergence.window_frequencies(t, wave, 0.9, [(150e-9, 200e-9)])


# run slots

def test_slots_start_the_lowest_priority_number_first():
    slots = loop.Slots(1)
    started = []
    gate = threading.Event()

    def job(name, priority):
        with slots.hold(priority):
            started.append(name)

    with slots.hold():
        threads = [threading.Thread(target=job, args=(name, priority))
                   for name, priority in (("speculative", loop.SPECULATIVE), ("blocks", loop.BLOCKS),
                                          ("critical", loop.CRITICAL))]
        for thread in threads:
            thread.start()
        while len(slots.waiting) < 3:
            gate.wait(0.01)
    for thread in threads:
        thread.join()
    assert started == ["critical", "blocks", "speculative"]


def test_slots_never_run_more_than_their_count():
    slots = loop.Slots(2)
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        with slots.hold():
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            threading.Event().wait(0.02)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 2


def test_slots_need_one_or_more():
    with pytest.raises(ValueError):
        loop.Slots(0)


# settling run length

def test_settling_run_length_from_the_model():
    assert loop.settling_run_cycles(60, margin=1.5) == 90 + 20 + 1
    assert loop.settling_run_cycles(60.2, margin=1.5) == 91 + 21
    assert loop.settling_run_cycles(95, margin=1.2) == 114 + 21
    assert loop.settling_run_cycles(200) == loop.BEHAVIOURAL_CYCLES
    for bad in (-1, float("nan")):
        with pytest.raises(ValueError):
            loop.settling_run_cycles(bad)


@pytest.mark.parametrize("settle, locked, cycles, ok", [
    (80, 1, 100, True), (81, 1, 100, False), (50, 0, 100, False), (float("nan"), 0, 100, False)])
def test_settled_with_the_lock_window_after_it(settle, locked, cycles, ok):
    assert loop.settled_within({"locked": locked, "settle_cycles": settle}, cycles) is ok


def test_model_settling_of_a_known_decay(monkeypatch):
    # 1 ns falling by e every 10 cycles comes within 10 ps after 10 ln 100 = 46.05 cycles
    def decay(params, code, step_s, cycles, **point):
        return step_s * np.exp(-np.arange(cycles) / 10)
    monkeypatch.setattr(loop.step_response, "model_response", decay)
    assert loop.model_settle_cycles(loop.model_step_offsets(None, 3, {})) == pytest.approx(47, abs=1e-9)


# comparison with the model

PLAN_POINT = {"band": 5, "fine": 512, "vc": 0.64 * 1.8, "kvco": 430e6}


def plan_response(cycles=11, step_s=1e-9, **change):
    return step_response.model_response(LoopParams(), 3, step_s, cycles, **(PLAN_POINT | change))


def test_model_against_itself_agrees():
    offsets = plan_response() * 1e12 - 30.0
    error, model = loop.compare_with_model(LoopParams(), 3, PLAN_POINT, offsets, -30.0)
    assert error == pytest.approx(0, abs=1e-3)
    assert model[0] == pytest.approx(1000.0)


def test_model_comparison_sees_a_swapped_baseline():
    # A settled offset of -30 ps taken as +30 ps leaves a step of 940 ps. The
    # model with a linear pump scales with the step, so cycle n differs by
    # 0.06 r(n) - 60 ps, to within the small effect of where in the cycle
    # the pump pulse falls.
    linear = LoopParams(pump_far_share=1.0)
    response = step_response.model_response(linear, 3, 1e-9, 11, **PLAN_POINT) * 1e12
    error, _ = loop.compare_with_model(linear, 3, PLAN_POINT, response - 30.0, 30.0)
    assert error == pytest.approx(np.max(np.abs(0.06 * response - 60)) / 940 * 100, rel=0.01)
    assert error > 4


@pytest.mark.parametrize("order", [0, 1])
def test_model_comparison_sees_half_and_double_the_gain(order):
    gains = (215e6, 860e6)[::1 if order == 0 else -1]
    measured = plan_response(cycles=40, kvco=gains[0]) * 1e12
    error, _ = loop.compare_with_model(LoopParams(), 3, PLAN_POINT | {"kvco": gains[1]}, measured, 0.0)
    assert error > 20


def test_model_comparison_with_a_garbled_run_fails():
    offsets = plan_response() * 1e12
    offsets[4] = np.nan
    with pytest.raises(ValueError):
        loop.compare_with_model(LoopParams(), 3, PLAN_POINT, offsets, 0.0)


def stage_inputs():
    curve = [(0.50, 500e6), (0.56, 540e6), (0.64, 580e6), (0.72, 620e6), (0.78, 650e6)]
    tuning = loop.Tuning(4, [400e6, 450e6, 500e6, 540e6, 580e6, 640e6, 700e6, 760e6], curve, 1.224)
    blocks = {"trim_driven": 2, "pump_icp": 9e-6, "pump_zero_crossing_s": -4e-12, "pump_far_share": 0.8,
              "pump_knee_s": 120e-12, "r1": 20e3, "c1": 40e-12, "c2": 2e-12, "vc_load_f": 0.5e-12,
              "follower_pole_hz": 30e6, "ring_filter_pole_hz": 19e6}
    pre = {"feedback_delay_ns": 0.55, "ref_buffer_ns": 0.549}
    return tuning, blocks, pre


def test_stage_params_take_the_bench_measurements(bare_bench):
    bare_bench.corner = "typical"
    tuning, blocks, pre = stage_inputs()
    params = loop.stage_params(bare_bench, tuning, blocks, pre)
    assert params.icp[2] == pytest.approx(9e-6)
    assert params.icp[7] == pytest.approx(9e-6 * 14 / 9)
    assert params.c2 == pytest.approx(2.5e-12)
    assert params.feedback_delay_s == pytest.approx(0.55e-9)
    assert params.band_freq[4] == pytest.approx([500e6, 540e6, 580e6, 620e6, 650e6])
    assert params.band_freq[0][2] == pytest.approx(400e6)
    assert params.frequency(4, 512, 0.64 * 1.8) == pytest.approx(580e6)


def test_stage_params_need_the_whole_window(bare_bench):
    bare_bench.corner = "typical"
    tuning, blocks, pre = stage_inputs()
    tuning.curve = tuning.curve[1:]
    with pytest.raises(ValueError):
        loop.stage_params(bare_bench, tuning, blocks, pre)



# band search

MIDDLES = [304.6e6, 391.5e6, 456.9e6, 513.1e6, 563.2e6, 608.4e6, 649.5e6, 687.3e6]


def searched(middles, target=600e6):
    runs = []

    def measure(bands):
        runs.append(list(bands))
        return [middles[b] for b in bands]
    band, freqs = loop.band_search(measure, target)
    return band, freqs, runs


@pytest.mark.parametrize("target, band, rounds", [
    (600e6, 5, 2), (570e6, 4, 2), (660e6, 6, 3), (700e6, 7, 3), (500e6, 3, 4), (420e6, 1, 5), (200e6, 0, 6)])
def test_band_search_finds_the_band_of_a_full_scan(target, band, rounds):
    found, freqs, runs = searched(MIDDLES, target)
    assert found == band == int(np.argmin([abs(f - target) for f in MIDDLES]))
    assert len(runs) == rounds and all(len(r) == 1 for r in runs)
    for b, f in enumerate(freqs):
        assert f == MIDDLES[b] or (np.isnan(f) and all(b not in r for r in runs))


def test_band_search_takes_the_nearer_of_the_two_about_the_target():
    assert searched(MIDDLES, 585.0e6)[0] == 4
    assert searched(MIDDLES, 586.0e6)[0] == 5


def test_band_search_with_falling_bands_fails():
    with pytest.raises(ValueError):
        searched(MIDDLES[::-1])
    with pytest.raises(ValueError):
        searched(MIDDLES[:6] + [600e6] + MIDDLES[7:], 650e6)


@pytest.mark.xfail(reason="the search runs one band at a time from band 5 towards the target, so a band that falls "
                          "out of order behind it (band 4 here) is never run and never seen", strict=True)
def test_band_search_sees_a_falling_band_off_its_path():
    with pytest.raises(ValueError):
        searched(MIDDLES[:4] + [700e6] + MIDDLES[5:], 650e6)


# ngspice runs

def test_run_counted_gives_the_log_and_the_run_cpu(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    text, cpu_s = spice.run_counted(deck, tmp_path / "run")
    assert "v(b) = 7.500000e-01" in text
    assert 0 <= cpu_s < 60


def test_run_counted_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a b 1k\n.control\ntran 1n 10n\nmeas tran x find v(nothere) at=5n\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        spice.run_counted(deck, tmp_path / "run")


def test_run_one_sets_started_once_it_holds_a_slot(monkeypatch):
    order = []
    monkeypatch.setattr(loop.spice, "run_counted", lambda deck, rundir: (order.append(deck), ("", 1.5))[1])
    bench = loop.Bench.__new__(loop.Bench)
    bench.slots = loop.Slots(1)
    started = threading.Event()
    with bench.slots.hold():
        settling = threading.Thread(target=bench.run_one, args=("settling", None), kwargs={"started": started})
        settling.start()
        assert not started.wait(0.05)
    settling.join()
    assert started.is_set() and order == ["settling"]
    assert bench.run_one("again", None, loop.SPECULATIVE) == 1.5


def test_settling_deck_holds_the_pfd_until_its_release():
    source = loop_behavioural.hold_source(1.8, 2.5)
    name, pos, neg, shape = source.split(maxsplit=3)
    assert (name, pos, neg) == ("Vhold", "pfd_hold", "0")
    values = [float(v.rstrip("n")) for v in shape[len("PWL("):-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [1.8, 1.8, 0.0]
    assert times[1] == 2.5 and abs(times[2] - times[1] - 0.1) < 1e-9


# CPU ledger of the ngspice runs

def test_ledger_sums_each_stage_and_keeps_its_span(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LEDGER", [
        (tmp_path / "ring" / "b4", 10.0, 100.0, 110.0),
        (tmp_path / "ring" / "b5", 12.5, 105.0, 120.0),
        (tmp_path / "noise" / "ring" / "kicks", 300.0, 130.0, 430.0),
        (tmp_path.parent / "elsewhere", 99.0, 0.0, 1.0),
    ])
    stages = spice.ledger_stages(tmp_path)
    assert stages == {"ring": (22.5, 100.0, 120.0), "noise": (300.0, 130.0, 430.0)}
    assert spice.ledger_stages(tmp_path, depth=2)["noise/ring"] == (300.0, 130.0, 430.0)
    assert set(spice.ledger_stages(tmp_path, depth=2)) == {"ring/b4", "ring/b5", "noise/ring"}


def test_ledger_of_an_empty_folder_is_empty(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LEDGER", [(tmp_path.parent / "other", 5.0, 0.0, 1.0)])
    assert spice.ledger_stages(tmp_path) == {}


def guard_windows(text):
    """(open, close) times in ns of the guard's windows, from its PWL source."""
    source = text.split("PWL(0 0", 1)[1].split(")", 1)[0].replace("+", " ").split()
    points = [(float(t.rstrip("n")), float(level)) for t, level in zip(source[::2], source[1::2])]
    opens = [t for (t, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]
    closes = [t for (t, level), (_, after) in zip(points, points[1:]) if level == 1 and after == 0]
    return list(zip(opens, closes))


def test_guard_windows_follow_the_reference_edges():
    text = loop_behavioural.guard(5.0, 2)
    windows = guard_windows(text)
    assert len(windows) == 2 * 4
    assert windows[0] == pytest.approx((4.7, 8.0))
    assert windows[1] == pytest.approx((14.8, 17.2))
    assert windows[2] == pytest.approx((24.7, 28.0))
    assert "sin(6.283185307 * time / 80e-12)" in text and "v(guard_window)" in text


@pytest.mark.parametrize("windows, edge", [(((-0.3, 3.0), (2.0, 12.2)), 5.0), (((-0.3, 3.0),), 0.2)])
def test_guard_windows_that_overlap_or_start_before_the_run_fail(windows, edge):
    with pytest.raises(ValueError):
        loop_behavioural.guard(edge, 3, windows=windows)


# fine windows that follow the model's edges

def test_tracking_windows_hold_both_edges_and_the_pump_pulse():
    late, early = loop_behavioural.tracking_windows([1.0, -0.2], ref_delay_ns=0.6, margin_ns=0.1)
    tail, fall_tail, lead = (loop_behavioural.RISING_TAIL_NS, loop_behavioural.FALLING_TAIL_NS,
                             loop_behavioural.TRACK_LEAD_NS)
    # fb 1 ns late: the window runs from before the ref source's edge to the late fb edge and its tail
    assert late[0] == pytest.approx((-lead, 0.6 + 1.1 + tail))
    assert late[1] == pytest.approx((10 - lead, 10 + 0.6 + 1.1 + fall_tail))
    # fb 0.2 ns early, still after the source's edge: the ref edge at the PFD is the later one
    assert early[0] == pytest.approx((-lead, 0.6 + tail))
    far_early, = loop_behavioural.tracking_windows([-0.9], ref_delay_ns=0.6, margin_ns=0.1)
    assert far_early[0][0] == pytest.approx(0.6 - 1.0 - lead)


def test_guard_takes_each_cycles_own_windows_and_repeats_the_last():
    per_cycle = [((-0.1, 3.0), (9.9, 12.0)), ((-0.1, 1.5), (9.9, 11.0))]
    windows = guard_windows(loop_behavioural.guard(5.0, 2, per_cycle=per_cycle))
    assert windows[:2] == [pytest.approx((4.9, 8.0)), pytest.approx((14.9, 17.0))]
    # two cycles and the guard's two more
    assert windows[2:] == [pytest.approx((24.9 + 20 * k + 10 * side, (26.5, 36.0)[side] + 20 * k))
                           for k in range(3) for side in (0, 1)]


def test_edges_near_the_model_do_not_stray_and_one_far_off_does():
    data, offsets = behavioural_data(cycles=40)
    expected = (offsets[:40] * 1e9).tolist()
    assert loop_behavioural.strayed_cycles(data, 1.8, expected, margin_ns=0.1) == []
    shifted = list(expected)
    shifted[7] += 0.15
    shifted[20] -= 0.15
    assert loop_behavioural.strayed_cycles(data, 1.8, shifted, margin_ns=0.1) == [7, 20]


def test_stray_check_of_a_short_run_fails():
    data, offsets = behavioural_data(cycles=20)
    with pytest.raises(ValueError, match="expected offsets"):
        loop_behavioural.strayed_cycles(data, 1.8, (np.resize(offsets, 40) * 1e9).tolist())


def test_tuning_steps_follow_the_expected_frequency():
    # 628.7 MHz at the middle tap (fast): 0.78 vdd expects 804.6 MHz, so 135 steps of a 600 MHz cycle
    assert loop.curve_steps(628.7e6, 0.78) == 135
    assert loop.curve_steps(628.7e6, 0.56) == 105
    assert loop.curve_steps(587.9e6, 0.50) == 100
    assert loop.curve_steps(587.9e6, 0.72) > loop.curve_steps(587.9e6, 0.56)
