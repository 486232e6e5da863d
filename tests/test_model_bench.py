import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))


def model_run():
    """The model bench's run.py, by path, since the ring bench's script has the same name."""
    if "model_bench_run" not in sys.modules:
        spec = importlib.util.spec_from_file_location("model_bench_run", ROOT / "benches" / "model" / "run.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules["model_bench_run"] = module
        spec.loader.exec_module(module)
    return sys.modules["model_bench_run"]
import loop_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


# header at another temperature

def test_temperature_line_is_replaced():
    text = "* typical\n.include models.spice\n.temp 27\n.param vdd=1.8\n"
    out = loop_params.header_at(text, -40)
    assert ".temp 27" not in out
    assert out.count(".temp") == 1
    assert out.strip().endswith(".temp -40")
    assert ".param vdd=1.8" in out


def test_temperature_in_an_option_line_is_removed():
    text = ".options temp=125 reltol=1e-4\n.option TEMP = 125\n"
    out = loop_params.header_at(text, 27)
    assert "125" not in out
    assert "reltol=1e-4" in out
    assert out.strip().endswith(".temp 27")


def test_header_without_temperature_gets_one():
    assert loop_params.header_at(".param vdd=1.71\n", 125).strip().splitlines()[-1] == ".temp 125"


# netlist ports

NETLIST = """* two cells
.subckt charge_pump up upb dn dnb vc ib_pump trim0
+ trim1 trim2 vdd vss
M1 a b c d nmos
.ends charge_pump
.subckt other a b params: w=1
.ends other
"""


def test_ports_follow_continuation_lines():
    assert loop_params.subckt_ports(NETLIST, "charge_pump") == [
        "up", "upb", "dn", "dnb", "vc", "ib_pump", "trim0", "trim1", "trim2", "vdd", "vss"]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        loop_params.subckt_ports(NETLIST, "charge")


def test_instance_names_every_port_in_order():
    line = loop_params.instance("Xp", "other", ["a", "b"], {"b": "net2", "a": 0})
    assert line == "Xp 0 net2 other"
    with pytest.raises(ValueError):
        loop_params.instance("Xp", "other", ["a", "b"], {"a": 0})


@pytest.mark.parametrize("ports, count", [(["trim1", "x", "trim0"], 2), (["trim0", "trim2", "trim1"], 3)])
def test_trim_pins_in_bit_order(ports, count):
    pins = loop_params.trim_pins(ports)
    assert pins == [f"trim{k}" for k in range(count)]


@pytest.mark.parametrize("ports", [["trim0", "trim2"], ["vc", "vdd"]])
def test_trim_pins_with_a_gap_or_none_fail(ports):
    with pytest.raises(ValueError):
        loop_params.trim_pins(ports)


def test_top_level_wire_load_on_vc_is_found():
    assert loop_params.vc_wire_load().endswith("f")


# pump charge against offset

def synthetic_charge(offsets, icp=19.3e-6, share=0.83, knee=110e-12, crossing=-20e-12):
    x = np.asarray(offsets) - crossing
    return icp * (share * x + (1 - share) * knee * np.tanh(x / knee))


OFFSETS = np.array([-1000, -300, -50, 50, 300, 1000]) * 1e-12


def test_charge_shape_recovers_a_known_pump():
    charges = synthetic_charge(OFFSETS)
    shape = loop_params.charge_shape(OFFSETS, charges)
    secant = (charges[3] - charges[2]) / 100e-12
    assert shape["icp"] == pytest.approx(secant, rel=1e-12)
    assert shape["icp"] == pytest.approx(19.3e-6, rel=0.03)
    assert shape["far_share"] == pytest.approx(0.83, abs=0.02)
    assert shape["knee_s"] == pytest.approx(110e-12, rel=0.15)
    # linear between -50 and +50 ps, so the crossing is read within a picosecond
    assert shape["zero_crossing_s"] == pytest.approx(-20e-12, abs=1e-12)


def test_charge_shape_does_not_depend_on_order():
    charges = synthetic_charge(OFFSETS)
    order = [5, 0, 3, 1, 4, 2]
    a = loop_params.charge_shape(OFFSETS, charges)
    b = loop_params.charge_shape(OFFSETS[order], charges[order])
    assert a == pytest.approx(b)


def test_twice_the_pump_reads_twice_the_slope():
    a = loop_params.charge_shape(OFFSETS, synthetic_charge(OFFSETS))
    b = loop_params.charge_shape(OFFSETS, synthetic_charge(OFFSETS, icp=38.6e-6))
    assert b["icp"] == pytest.approx(2 * a["icp"], rel=1e-9)


def test_charge_with_the_wrong_sign_fails():
    with pytest.raises(ValueError):
        loop_params.charge_shape(OFFSETS, -synthetic_charge(OFFSETS))


def test_charge_on_one_side_only_fails():
    offsets = np.array([50, 100, 300, 1000]) * 1e-12
    with pytest.raises(ValueError):
        loop_params.charge_shape(offsets, synthetic_charge(offsets, crossing=0))


def test_ripple_is_interpolated_at_the_crossing():
    ripple = loop_params.ripple_at([-50e-12, 50e-12, 300e-12], [-1e-7 + 1e-8j, 1e-7, 5e-7], 0.0)
    assert ripple == pytest.approx(0.5e-8j)
    with pytest.raises(ValueError):
        loop_params.ripple_at([-50e-12, 50e-12], [0, 1], 80e-12)


# vc node

def test_half_power_of_one_pole():
    f = np.logspace(4, 9, 201)
    response = np.abs(1 / (1 + 1j * f / 20e6))
    assert loop_params.half_power(f, response) == pytest.approx(20e6, rel=0.01)
    with pytest.raises(ValueError):
        loop_params.half_power(f, np.ones_like(f))


def test_vc_node_figures_from_known_parts():
    f = np.logspace(4, 9, 201)
    w = 2 * np.pi * f
    r1, c1, c2, load = 18e3, 36.4e-12, 1.93e-12, 0.45e-12
    filter_y = 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))
    load_y = 1j * w * load + 1e-9
    follower = np.abs(1 / (1 + 1j * f / 110e6))
    ring = follower * np.abs(1 / (1 + 1j * f / 22e6))
    data = {"filter_re": filter_y.real, "filter_im": filter_y.imag, "load_re": load_y.real,
            "load_im": load_y.imag, "follower": follower, "ring": ring}
    out = loop_params.vc_node_figures(f, data)
    assert out["r1"] == pytest.approx(r1, rel=1e-3)
    assert out["c1"] == pytest.approx(c1, rel=1e-3)
    assert out["c2"] == pytest.approx(c2, rel=1e-3)
    assert out["vc_load_f"] == pytest.approx(load, rel=1e-6)
    assert out["follower_pole_hz"] == pytest.approx(110e6, rel=0.01)
    assert out["ring_filter_pole_hz"] == pytest.approx(22e6, rel=0.01)


def test_inductive_load_on_vc_fails():
    f = np.logspace(4, 9, 201)
    w = 2 * np.pi * f
    filter_y = 1j * w * 2e-12 + 1 / (18e3 + 1 / (1j * w * 36e-12))
    data = {"filter_re": filter_y.real, "filter_im": filter_y.imag, "load_re": np.zeros_like(f),
            "load_im": -w * 1e-12, "follower": np.abs(1 / (1 + 1j * f / 1e8)),
            "ring": np.abs(1 / (1 + 1j * f / 1e8)) * np.abs(1 / (1 + 1j * f / 2e7))}
    with pytest.raises(ValueError):
        loop_params.vc_node_figures(f, data)


def test_garbled_ac_table_fails():
    with pytest.raises(ValueError):
        loop_params.bias_measure.read_table(CASES / "bias_table_ragged.txt")
    with pytest.raises(ValueError):
        loop_params.bias_measure.read_table(CASES / "no_such_table.txt")


# the bench's summary of the logic's scenarios

def fake_runner(monkeypatch, outcomes):
    import types
    calls = []

    def run(scenario, params_json, out_json, workdir, options=None):
        calls.append((scenario, options))
        key = scenario + ("_" + options["direction"] if options else "")
        return outcomes[key]
    module = types.ModuleType("model.closed_loop")
    module.run = run
    monkeypatch.setitem(sys.modules, "model.closed_loop", module)
    import model
    monkeypatch.setattr(model, "closed_loop", module, raising=False)
    return calls


def ramp(direction, unlocks, peak):
    return {"direction": direction, "band_planned": 4, "residual_planned": 0.01, "ramp_unlocks": unlocks,
            "peak_error_ps": peak, "cal_fail": False, "lock_at_end": True, "fine_first": 500,
            "fine_last": 520, "cpu_s": 1.0, "cpu_s_total": 1.0}


@pytest.mark.parametrize("up, down", [((0, 80.0), (1, 130.0)), ((1, 130.0), (0, 80.0))])
def test_closed_loop_summary_takes_the_worst_ramp_either_way(monkeypatch, tmp_path, up, down):
    bench_run = model_run()
    codes = [{"band": 1, "fine": 463, "trim": 2}, {"band": 2, "fine": 640, "trim": 3}, {"band": 4, "fine": 593, "trim": 2}]
    calls = fake_runner(monkeypatch, {
        "cold_start": {"calibrated_points": 3, "runs": [{"locked": True, "stored": codes},
                                                        {"locked": False, "stored": None}]},
        "ramp_up": ramp("up", *up), "ramp_down": ramp("down", *down),
        "relock": {"relock_us": 2.5, "changes": [{"from": 0, "to": 1, "relock_us": 2.5, "peak_error_ps": 900}]}})
    summary = bench_run.closed_loop(tmp_path / "loop_params.json", tmp_path)
    assert summary["calibrated_points"] == 3
    assert summary["ramp_unlocks"] == 1
    assert summary["ramp_peak_error_ps"] == 130.0
    assert summary["relock_us"] == 2.5
    assert summary["stored"] == codes
    assert sorted(c[0] for c in calls) == ["cold_start", "ramp", "ramp", "relock"]


def test_ramp_that_never_locked_gives_no_figure(monkeypatch, tmp_path):
    bench_run = model_run()
    fake_runner(monkeypatch, {
        "cold_start": {"calibrated_points": 2},
        "ramp_up": ramp("up", None, None), "ramp_down": ramp("down", 0, 50.0),
        "relock": {"relock_us": 1.0, "changes": []}})
    summary = bench_run.closed_loop(tmp_path / "loop_params.json", tmp_path)
    assert summary["ramp_unlocks"] is None and summary["ramp_peak_error_ps"] is None


def test_scenario_failure_is_not_swallowed(monkeypatch, tmp_path):
    import types
    bench_run = model_run()

    def run(*args, **kwargs):
        raise RuntimeError("simulation failed")
    module = types.ModuleType("model.closed_loop")
    module.run = run
    monkeypatch.setitem(sys.modules, "model.closed_loop", module)
    import model
    monkeypatch.setattr(model, "closed_loop", module, raising=False)
    with pytest.raises(RuntimeError):
        bench_run.closed_loop(tmp_path / "loop_params.json", tmp_path)


def block_report():
    return {
        "tuning": {"vc_grid": [0.9, 1.0, 1.15, 1.3, 1.4], "band_freq": [[5e8, 5.4e8, 6e8, 6.5e8, 6.8e8]] * 8},
        "fine": {"fine_rel": [[1.0] * 1024] * 8},
        "fine_steps": {"dac_tau_s": 0.0, "fine_jump_s": {}},
        "drift": {"drift_cold": [0.9] * 8, "drift_hot": [1.1] * 8, "kvco_cold": [0.8] * 8, "kvco_hot": [1.3] * 8},
        "pump": {"icp": [1e-5 * (7 + k) / 16 for k in range(8)], "zero_crossing_s": -4e-12, "far_share": 0.83,
                 "knee_s": 90e-12, "ripple_share": 0.005},
        "vc_node": {"r1": 18e3, "c1": 36e-12, "c2": 1.9e-12, "vc_load_f": 0.5e-12, "follower_pole_hz": 1e8,
                    "ring_filter_pole_hz": 2e7},
        "delays": {"feedback_delay_s": 550e-12, "ref_buffer_delay_s": 549e-12},
    }


def test_assembled_parameters_carry_the_load_in_c2_and_name_the_stand_ins():
    params = loop_params.assemble("slow", block_report())
    assert params.c2 == pytest.approx(2.4e-12)
    assert params.vc_load_f == pytest.approx(0.5e-12)
    assert params.vdd == pytest.approx(1.71) and params.temp == 125
    assert params.pump_offset_s == pytest.approx(-4e-12)
    assert "fine_rel" in params.sources
    assert params.kvco_cold == [0.8] * 8 and params.kvco_hot == [1.3] * 8


def test_report_missing_a_block_fails():
    report = block_report()
    del report["vc_node"]
    with pytest.raises(KeyError):
        loop_params.assemble("typical", report)
    report = block_report()
    del report["drift"]["kvco_hot"]
    with pytest.raises(KeyError):
        loop_params.assemble("typical", report)


# datasheet

def test_datasheet_marks_a_miss_on_either_side():
    import datasheet
    row = {"min": 1.5, "max": 2.5, "unit": "MHz"}
    assert datasheet.cell(2.531, "{:.3f}", row) == "**2.531** (misses)"
    assert datasheet.cell(1.499, "{:.3f}", row) == "**1.499** (misses)"
    assert datasheet.cell(2.0, "{:.3f}", row) == "2.000"
    assert datasheet.cell(None, "{:.3f}", row) == "not given"
    assert datasheet.limit_text({"max": 4, "unit": "us"}) == "≤ 4 µs"


def test_datasheet_names_the_corner_end_of_the_drift():
    import datasheet
    from model.params import LoopParams
    params = LoopParams(temp=125.0, drift_cold=[0.7] * 8, drift_hot=[1.0] * 8)
    assert datasheet.drift_text(params) == "-30.0, corner"


def test_stand_ins_drop_the_pump_once_its_bench_gives_every_code():
    report = block_report()
    assert "icp" in loop_params.stand_ins(report)
    report["pump"]["icp_source"] = "pump bench"
    report["pump"]["leak_a"] = [1e-10, -3e-9, 2e-9]
    names = loop_params.stand_ins(report)
    assert "icp" not in names and "pump_leak_a" not in names and "fine_rel" in names
    assert loop_params.assemble("typical", report).pump_leak_a == pytest.approx(-3e-9)


def test_breakpoint_grid_covers_each_pulse_whichever_edge_comes_first():
    for offset in (-1e-9, 1e-9):
        text = loop_params.grid_pwl([5e-9, 25e-9], offset)
        times = np.array([float(t) for t in text.split()[0::2]])
        inside = times[(times > 20e-9)]
        assert inside[0] == pytest.approx(25e-9 + min(0, offset) - 0.3e-9)
        assert inside[-1] == pytest.approx(25e-9 + max(0, offset) + 2.5e-9 - 5e-12, abs=1e-15)
        assert np.allclose(np.diff(inside), 5e-12)


def test_beside_takes_the_cold_start_and_comes_back(monkeypatch, tmp_path):
    bench_run = model_run()
    codes = [{"band": 1, "fine": 463, "trim": 2}, {"band": 2, "fine": 640, "trim": 3}, {"band": 4, "fine": 593, "trim": 2}]
    fake_runner(monkeypatch, {
        "cold_start": {"calibrated_points": 3, "runs": [{"locked": True, "stored": codes}]},
        "ramp_up": ramp("up", 0, 80.0), "ramp_down": ramp("down", 0, 90.0),
        "relock": {"relock_us": 2.0, "changes": []}})
    seen = []
    summary = bench_run.closed_loop(tmp_path / "loop_params.json", tmp_path,
                                    beside=lambda cold: seen.append(bench_run.stored_codes(cold)) or "noise")
    assert seen == [codes]
    assert summary["beside"] == "noise"


def test_pump_grid_covers_both_pairs_of_edges_unless_told_not_to(monkeypatch):
    blocks = loop_params.Blocks.__new__(loop_params.Blocks)
    blocks.vdd, blocks.header, blocks.netlist, blocks.levels = 1.8, Path("h.spice"), Path("c.spice"), []
    monkeypatch.setattr(blocks.__class__, "ports", lambda self, cell: ["up", "upb", "dn", "dnb", "vc", "ib_pump",
                                                                      "trim0", "trim1", "trim2", "vdd", "vss"],
                        raising=False)

    def grid_times(text):
        line = next(row for row in text.splitlines() if row.startswith("Vgrid"))
        values = line[line.index("pwl(") + 4:line.rindex(")")].split()
        return [float(t) for t in values[2::2]]

    lean = grid_times(loop_params.pump_deck(blocks, 50, ["trim0", "trim1", "trim2"], 7, settle_grid=False))
    both = grid_times(loop_params.pump_deck(blocks, 50, ["trim0", "trim1", "trim2"], 7))
    middle = loop_params.PUMP_FIRST_EDGE + loop_params.PUMP_PERIOD
    assert min(lean) >= middle - 0.31e-9 and max(lean) <= middle + 2.6e-9
    assert min(both) < loop_params.PUMP_FIRST_EDGE and len(both) == 2 * len(lean)


def test_stages_merge_both_ledgers_and_keep_the_noise_stages_apart(tmp_path, monkeypatch):
    bench_run = model_run()
    import spice
    from benches import spice as package_spice
    monkeypatch.setattr(spice, "LEDGER", [(tmp_path / "ring" / "a", 20.0, 101.0, 121.0),
                                          (tmp_path / "pump_bench" / "t0", 50.0, 100.0, 150.0)])
    monkeypatch.setattr(package_spice, "LEDGER", [(tmp_path / "noise" / "ring" / "kicks", 290.0, 200.0, 490.0),
                                                  (tmp_path / "noise" / "pump" / "pulse", 5.0, 210.0, 215.0),
                                                  (tmp_path / "ring" / "b", 10.0, 130.0, 140.0)])
    stages = bench_run.stage_cpu(tmp_path, 100.0)
    assert list(stages) == ["pump_bench", "ring", "noise/ring", "noise/pump"]
    assert stages["ring"] == {"cpu_s": 30.0, "from_s": 1.0, "to_s": 40.0}
    assert stages["noise/ring"]["cpu_s"] == 290.0 and stages["noise/ring"]["to_s"] == 390.0


# band search, band fill and pump codes

def bands_at(first, ratio):
    return {band: first * ratio ** band for band in range(8)}


def search(freqs, targets):
    found, wanted, rounds = {}, [4, 5], 0
    while wanted:
        found.update({band: freqs[band] for band in wanted})
        wanted = loop_params.unbracketed(found, targets)
        rounds += 1
    return found, rounds


def test_band_search_runs_only_the_bands_about_each_output():
    freqs = bands_at(330e6, 1.13)
    found, rounds = search(freqs, [400e6, 500e6, 600e6])
    assert sorted(found) == [1, 2, 3, 4, 5]
    assert rounds == 4
    for target in (400e6, 500e6, 600e6):
        nearest = min(range(8), key=lambda b: abs(freqs[b] - target))
        assert nearest in found


def test_band_search_with_uneven_band_steps_runs_no_band_beyond_a_bracket():
    freqs = {0: 150e6, 1: 250e6, 2: 380e6, 3: 520e6, 4: 580e6, 5: 590e6, 6: 650e6, 7: 700e6}
    found, _ = search(freqs, [400e6, 500e6, 600e6])
    assert sorted(found) == [2, 3, 4, 5, 6]
    assert loop_params.bracketed(found, 600e6) and not loop_params.bracketed({4: 580e6, 5: 590e6}, 600e6)


def test_a_target_beyond_the_last_band_needs_only_that_band():
    freqs = bands_at(200e6, 1.13)
    found, _ = search(freqs, [600e6])
    assert 7 in found and 0 not in found


def test_band_search_refuses_bands_out_of_order():
    with pytest.raises(ValueError, match="rise"):
        loop_params.unbracketed({4: 600e6, 5: 540e6}, [600e6])
    with pytest.raises(ValueError, match="start"):
        loop_params.unbracketed({}, [600e6])


def test_bands_not_run_step_from_their_measured_neighbours():
    freqs = bands_at(330e6, 1.13)
    filled = loop_params.fill_bands({b: freqs[b] for b in (1, 2, 4, 5)})
    assert filled == pytest.approx([freqs[b] for b in range(8)], rel=1e-9)
    assert filled[1] == freqs[1]


def test_unmeasured_pump_codes_scale_from_the_nearest_measured_one():
    slopes = loop_params.scaled_slopes({2: 9.0e-6, 6: 13.0e-6})
    assert slopes[2] == 9.0e-6 and slopes[6] == 13.0e-6
    assert slopes[0] == pytest.approx(9.0e-6 * 7 / 9)
    assert slopes[7] == pytest.approx(13.0e-6 * 14 / 13)
    # code 4 lies two from both and takes the lower one
    assert slopes[4] == pytest.approx(9.0e-6 * 11 / 9)
    with pytest.raises(ValueError):
        loop_params.scaled_slopes({})


def test_pump_codes_cover_the_table_about_each_delta(monkeypatch):
    from model import modes
    vc_grid = [s * 1.8 for s in loop_params.WINDOW_SHARES]
    middles = bands_at(330e6, 1.13)
    band_freq = [[f * (1 + 0.5 * (v - 0.64 * 1.8)) for v in vc_grid] for f in middles.values()]
    tuning = {"vc_grid": vc_grid, "band_freq": band_freq}
    seen = []

    def rule(delta):
        seen.append(delta)
        return 0 if delta < 100 else 1
    monkeypatch.setattr(modes, "trim_rule", lambda: (rule, "test"))
    codes = loop_params.trim_codes_in_use("typical", tuning)
    params = loop_params.LoopParams(vc_grid=vc_grid, band_freq=band_freq)
    deltas = [modes.gain_delta(params, modes.choose_band(params, r * 50e6)[0], r) for r in (8, 10, 12)]
    assert min(seen) <= min(deltas) * 0.95 + 1 and max(seen) >= max(deltas) * 1.05 - 1
    assert codes == sorted({0 if d < 100 else 1 for d in seen})


# fine filter

def settling(tau, start=2e-6, end=2.5e-6, step_at=0.2e-6, stop=12.2e-6):
    time = np.linspace(0, stop, 4001)
    value = np.where(time < step_at, start, end + (start - end) * np.exp(-(time - step_at) / tau))
    return time, value, step_at


@pytest.mark.parametrize("start, end", [(2e-6, 2.5e-6), (2.5e-6, 2e-6)])
def test_filter_time_constant_of_a_known_settling_either_way(start, end):
    for tau in (0.35e-6, 0.7e-6, 1.4e-6):
        assert loop_params.step_time_constant(*settling(tau, start, end)) == pytest.approx(tau, rel=1e-3)


def test_filter_that_has_not_settled_or_never_steps_fails():
    with pytest.raises(ValueError, match="settled"):
        loop_params.step_time_constant(*settling(5e-6))
    with pytest.raises(ValueError, match="no step"):
        loop_params.step_time_constant(*settling(0.7e-6, end=2e-6))
    time, value, at = settling(0.7e-6)
    with pytest.raises(ValueError):
        loop_params.step_time_constant(time[time < at], value[time < at], at)


def test_filter_is_not_run_on_a_cell_without_fine_fast_and_its_deck_holds_the_ring(tmp_path):
    class Pool:
        def submit(self, *args):
            raise AssertionError("no run without a fine filter")

    class Blocks:
        vdd = 1.8

        def ports(self, cell):
            return ports

        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        levels = []
    ports = (["vc_ring", "vmid", "ib_ring"] + [f"band{k}" for k in range(3)] + [f"fine{k}" for k in range(7)]
             + [f"seg{k}" for k in range(1, 8)] + ["out", "tap", "vdd", "vss"])
    assert loop_params.ring_fine_filter(Blocks(), Pool()) is None
    assert loop_params.ring_fine_steps(Blocks(), Pool())["dac_tau_s"] == 0.0
    ports = ports[:-4] + ["fine_fast"] + ports[-4:]
    text = loop_params.fine_filter_deck(Blocks(), ports)
    xring = next(line for line in text.splitlines() if line.startswith("Xring"))
    assert xring.split()[1:-1] == [{"vss": "0", "ib_ring": "ib_ring2", "fine_fast": "0"}.get(p, p) for p in ports]
    assert "Vstop out 0 0" in text and "wrdata filter.dat i(vstop)" in text
    # mid-code less one segment to mid-code plus a segment: seg4 rises, seg5 stays low
    assert "Vseg4 seg4_source 0 PWL(0 0.0" in text and "Vseg5 seg5_source 0 PWL(0 0.0 2e-07 0.0 2.001e-07 0.0)" in text


# jitter by budget line

def test_budget_lines_add_their_sources_in_power_and_leave_none_out():
    run = model_run()
    jitter = {"ring_thermal": 3e-12, "ring_flicker": 4e-12, "vtoi": 6e-12, "mirrors": 8e-12, "follower": 1e-12,
              "pump": 2e-12, "filter": 2e-12, "total": 14e-12}
    lines = {line["line"]: line for line in run.budget_lines(jitter)}
    assert lines["rings' own devices"]["jitter_ps"] == pytest.approx(5.0)
    assert lines["ring control path"]["jitter_ps"] == pytest.approx(10.0)
    assert lines["vc-referred"]["jitter_ps"] == pytest.approx(1.0)
    assert lines["pump and R1"]["jitter_ps"] == pytest.approx(np.sqrt(8.0))
    assert lines["PFD, ref_buffer, dividers and buffers"]["jitter_ps"] is None
    assert lines["ring control path"]["budget_ps"] == 7.0
    with pytest.raises(ValueError, match="no budget line"):
        run.budget_lines(dict(jitter, buffers=1e-12))


def test_rings_own_phase_noise_sums_both_ring_sources_loop_open():
    run = model_run()
    offset = np.logspace(3, 8, 51)
    thermal = 2e-10 * (1e6 / offset) ** 2
    flicker = 2e-10 * (1e6 / offset) ** 3
    found = run.ring_open_loop_dbc(offset, {"ring_thermal": thermal, "ring_flicker": flicker, "vtoi": thermal * 1e3})
    assert found["1e+06"] == pytest.approx(10 * np.log10(4e-10 / 2), abs=1e-6)
    assert found["100000"] == pytest.approx(10 * np.log10((2e-8 + 2e-7) / 2), abs=1e-6)
    with pytest.raises(ValueError, match="ring source"):
        run.ring_open_loop_dbc(offset, {"ring_thermal": thermal})


def test_a_mode_on_a_trim_code_the_pump_bench_did_not_run_is_named():
    run = model_run()
    modes_found = [{"point": 0, "trim": 2}, {"point": 1, "trim": 1}, {"point": 2, "trim": 3}]
    assert [m["point"] for m in run.unmeasured_trims(modes_found, [1, 2])] == [2]
    assert run.unmeasured_trims(modes_found, [1, 2, 3]) == []
    assert run.unmeasured_trims(modes_found, None) == []


# Kvco at the temperature ends

def fake_array_bench(slopes, actual_middles):
    """An ArrayBench whose band runs on straight lines through the middle tap, slope by temperature."""
    class Bench:
        def __init__(self, blocks, name, temp=None):
            self.temp = temp

        def tuning_points(self, specs, groups=None):
            assert groups == 1
            points = []
            for _band, vc, _fine, steps, _stop, _cycles in specs:
                frequency = actual_middles[self.temp] + slopes[self.temp] * (vc - 0.64 * 1.8)
                points.append(type("Point", (), {"frequency": frequency,
                                                 "points_per_cycle": steps * 600e6 / frequency}))
            return points
    return Bench


class Blocks18:
    vdd = 1.8
    temp = 27.0


@pytest.mark.parametrize("cold, hot", [(520e6, 380e6), (380e6, 520e6)])
def test_kvco_at_the_ends_is_the_slope_over_the_inner_window(monkeypatch, cold, hot):
    middles = {-40.0: 520e6, 125.0: 730e6}
    monkeypatch.setattr(loop_params, "ArrayBench", fake_array_bench({-40.0: cold, 125.0: hot}, middles))
    gains = loop_params.drift_gain(Blocks18(), type("Pool", (), {"map": staticmethod(map)})(), 5, middles)
    assert gains == pytest.approx({-40.0: cold, 125.0: hot}, rel=1e-9)
    shares = loop_params.kvco_shares(gains, 450e6, 27.0)
    assert shares["kvco_cold"] == pytest.approx([cold / 450e6] * 8, rel=1e-9)
    assert shares["kvco_hot"] == pytest.approx([hot / 450e6] * 8, rel=1e-9)
    assert shares["gain_hz_per_v"]["27"] == 450e6


def test_kvco_runs_below_a_hundred_steps_a_cycle_fail(monkeypatch):
    actual = {-40.0: 520e6, 125.0: 730e6}
    monkeypatch.setattr(loop_params, "ArrayBench", fake_array_bench({-40.0: 400e6, 125.0: 400e6}, actual))
    # the drift runs said 125 C was no faster than 600 MHz, so the time step is too long for 730 MHz
    with pytest.raises(RuntimeError, match="below 100 steps"):
        loop_params.drift_gain(Blocks18(), type("Pool", (), {"map": staticmethod(map)})(), 5,
                               {-40.0: 520e6, 125.0: 600e6})


def test_kvco_shares_take_the_corner_at_its_own_end_and_fail_on_a_missing_or_dead_one():
    hot_corner = loop_params.kvco_shares({-40.0: 500e6}, 400e6, 125.0)
    assert hot_corner["kvco_cold"][0] == pytest.approx(1.25) and hot_corner["kvco_hot"][0] == 1.0
    with pytest.raises(ValueError, match="no Kvco run at 125 C"):
        loop_params.kvco_shares({-40.0: 500e6}, 400e6, 27.0)
    with pytest.raises(ValueError, match="at -40 C"):
        loop_params.kvco_shares({-40.0: -5e6, 125.0: 400e6}, 400e6, 27.0)
    with pytest.raises(ValueError, match="corner"):
        loop_params.kvco_shares({-40.0: 500e6, 125.0: 400e6}, float("nan"), 27.0)


def test_far_ends_calibrate_at_the_start_of_each_ramp_and_take_the_other_end():
    from dataclasses import replace
    from model import modes
    from model.params import LoopParams
    bench_run = model_run()
    rule = modes.nearest_trim_rule(modes.planned_trim_table())
    params = replace(LoopParams(), kvco_cold=[0.8] * 8, kvco_hot=[1.3] * 8)
    found = bench_run.far_ends(params, rule)
    assert (found["up"]["start_temp"], found["up"]["end_temp"]) == (-40.0, 125.0)
    assert (found["down"]["start_temp"], found["down"]["end_temp"]) == (125.0, -40.0)
    for direction, at_start, at_far in (("up", 0.8, 1.3), ("down", 1.3, 0.8)):
        start, far = found[direction]["start"], found[direction]["far"]
        assert far["trim"] == start["trim"]
        assert far["kvco"] / start["kvco"] == pytest.approx(at_far / at_start, rel=1e-9)
    assert found["up"]["far"]["bandwidth_hz"] > found["down"]["far"]["bandwidth_hz"]


@pytest.mark.parametrize("slow_end", ["cold", "hot"])
def test_a_ramp_that_cannot_calibrate_at_its_start_says_so(slow_end, capsys):
    from dataclasses import replace
    from model import modes
    from model.params import LoopParams
    bench_run = model_run()
    rule = modes.nearest_trim_rule(modes.planned_trim_table())
    # every band at half its frequency at one end: 600 MHz cannot be reached there
    params = replace(LoopParams(), **{f"drift_{slow_end}": [0.5] * 8})
    found = bench_run.far_ends(params, rule)
    stuck, fine = ("up", "down") if slow_end == "cold" else ("down", "up")
    assert "no band reaches 600.0 MHz" in found[stuck]["not_calibrated"]
    assert "far" in found[fine] and "not_calibrated" not in found[fine]
