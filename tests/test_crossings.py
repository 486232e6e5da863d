import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "bias"))
import crossings  # noqa: E402
import run_bias  # noqa: E402
import spice  # noqa: E402


# crossing corners

def test_slow_cold_header(tmp_path):
    text = spice.write_header("slow_cold", tmp_path / "h.spice").read_text()
    assert "corners/ss.spice" in text and "corners/ff.spice" not in text
    assert "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.71" in text
    assert ".param met3_rsh=0.056" in text


def test_fast_hot_low_supply_has_low_passives(tmp_path):
    text = spice.write_header("fast_hot_low", tmp_path / "h.spice").read_text()
    assert "corners/ff.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text
    assert ".param met3_rsh=0.038" in text


def test_passives_cross_the_transistors():
    fast_high = spice.corner_settings("fast_passives_high")
    slow_low = spice.corner_settings("slow_passives_low")
    assert (fast_high["process"], fast_high["res"], fast_high["cap"]) == ("ff", "high", "high")
    assert (slow_low["process"], slow_low["res"], slow_low["cap"]) == ("ss", "low", "low")
    assert fast_high["params"] == spice.corner_settings("slow")["params"]
    assert slow_low["params"] == spice.corner_settings("fast")["params"]


def test_every_crossing_lies_inside_the_ranges():
    for name in spice.CROSSINGS:
        corner = spice.corner_settings(name)
        assert 1.71 <= corner["vdd"] <= 1.89
        assert -40 <= corner["temp"] <= 125
        assert corner["res"] == corner["cap"]


def test_crossings_leave_the_locked_corners_alone():
    assert set(spice.CROSSINGS).isdisjoint(spice.corners())
    assert spice.corner_settings("slow")["temp"] == 125
    assert spice.corner_settings("fast")["vdd"] == 1.89


def test_unknown_crossing_fails():
    with pytest.raises(KeyError):
        spice.corner_settings("nokit_cold")


def test_bias_bench_folder_is_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bench = run_bias.Bench("slow_cold", "relative")
    assert bench.workdir.is_absolute()
    assert bench.vdd == pytest.approx(1.71)


# verdicts

def test_bounds_in_both_directions():
    assert crossings.judge("min", 40.0, 41.0) == "pass"
    assert crossings.judge("min", 40.0, 39.0) == "miss"
    assert crossings.judge("max", 11.2, 9.9) == "pass"
    assert crossings.judge("max", 11.2, 12.0) == "miss"
    assert crossings.judge("absmax", 30.0, -31.0) == "miss"
    assert crossings.judge("absmax", 30.0, -29.0) == "pass"
    assert crossings.judge("range", (9.6, 22.4), 16.0) == "pass"
    assert crossings.judge("range", (9.6, 22.4), 4.8) == "miss"


def test_span_in_either_order():
    assert crossings.judge("span", None, 18.0, [21.6, 15.0, 18.0]) == "pass"
    assert crossings.judge("span", None, 18.0, [15.0, 21.6]) == "pass"
    assert crossings.judge("span", None, 22.0, [15.0, 21.6]) == "outside"
    assert crossings.judge("span", None, 14.0, [21.6, 15.0]) == "outside"


def test_missing_values_are_misses():
    assert crossings.judge("max", 80.0, None) == "miss"
    assert crossings.judge("max", 11.2, math.inf) == "miss"
    assert crossings.judge("min", 0.9, math.nan) == "miss"
    assert crossings.judge("finite", None, -1) == "miss"


def test_span_without_corners_and_unknown_kind_fail():
    with pytest.raises(ValueError):
        crossings.judge("span", None, 1.0, [])
    with pytest.raises(ValueError):
        crossings.judge("most", 1.0, 1.0)


# bench output

BIAS_TEXT = """bias.bias_gen.ib_pump_ua[slow_cold] = 13.9534
bias.vc_follower.gain_hi[slow_cold] = 0.818108
bias.vc_preset.preset_settle_worst_us[slow_cold] = inf
bias.vc_follower.gain_hi[typical] = 0.97
bias.failures = 2
"""


def test_bias_lines_of_one_corner():
    figures, failures = crossings.parse_bias(BIAS_TEXT, "slow_cold")
    assert failures == 2
    assert figures[("vc_follower", "gain_hi")] == pytest.approx(0.818108)
    assert figures[("vc_preset", "preset_settle_worst_us")] == math.inf
    assert len(figures) == 3


def test_bias_output_cut_short_fails():
    with pytest.raises(ValueError):
        crossings.parse_bias(BIAS_TEXT.replace("bias.failures = 2\n", ""), "slow_cold")
    with pytest.raises(ValueError):
        crossings.parse_bias("bias.failures = 0\n", "slow_cold")


def test_pump_words_must_all_be_there():
    text = "pump.zero_crossing_ps -4.1\npump.charge_slope_fc_per_ns 17.730\n"
    assert crossings.parse_words(text, "pump", ["zero_crossing_ps"]) == {"zero_crossing_ps": -4.1}
    with pytest.raises(ValueError):
        crossings.parse_words(text, "pump", ["zero_crossing_ps", "charge_slope_near_fc_per_ns"])
    with pytest.raises(ValueError):
        crossings.parse_words("pump.zero_crossing_ps nan-ish\n", "pump", ["zero_crossing_ps"])


def test_comparator_worst_in_either_order():
    figures = {f"tap{k}_error_mv": 0.1 for k in range(5)}
    figures.update({f"hysteresis{k}_mv": 10.0 for k in range(5)})
    figures.update({f"trip{k}_rise_mv": 0.5 for k in range(5)})
    figures["trip4_rise_mv"] = 13.75
    figures["trip0_rise_mv"] = -2.0
    figures["hysteresis4_mv"] = 19.2
    figures["hysteresis0_mv"] = 6.3
    summary = crossings.comparator_summary(figures)
    assert summary["trip_rise_worst_mv"] == 13.75
    assert (summary["hysteresis_min_mv"], summary["hysteresis_max_mv"]) == (6.3, 19.2)
    figures["trip4_rise_mv"], figures["trip0_rise_mv"] = -2.0, 13.75
    assert crossings.comparator_summary(figures)["trip_rise_worst_mv"] == 13.75
    figures["trip1_rise_mv"] = -14.0
    assert crossings.comparator_summary(figures)["trip_rise_worst_mv"] == -14.0


def divider_text(count=6, change=1, startup=6):
    lines = ["div2_ratio_1500 = 2", f"div456_ratio6_750 = {count}", "div456_ratio5_750 = 5",
             "div456_ratio4_750 = 4", "delay_feedback_ps = 722.7", "delay_mismatch_ps = -7.4"]
    lines += [f"change_{a}to{b}_{p}_ok = {change}" for a, b in ((5, 6), (6, 4), (4, 6))
              for p in ("lock", "late")]
    lines += [f"startup_ratio{r}_clocks = {startup}" for r in (4, 5, 6)]
    lines += ["failures = 0"]
    return "\n".join("div." + line for line in lines) + "\n"


def test_divider_summary_when_all_hold():
    summary = crossings.divider_summary(crossings.parse_div(divider_text()), "1500")
    assert summary["count_ok"] == 1 and summary["changes_ok"] == 1
    assert summary["startup_worst_clocks"] == 6
    assert summary["delay_mismatch_ps"] == pytest.approx(-7.4)


def test_divider_summary_catches_a_wrong_count_change_or_start():
    assert crossings.divider_summary(crossings.parse_div(divider_text(count=0)), "1500")["count_ok"] == 0
    assert crossings.divider_summary(crossings.parse_div(divider_text(change=0)), "1500")["changes_ok"] == 0
    summary = crossings.divider_summary(crossings.parse_div(divider_text(startup=-1)), "1500")
    assert summary["startup_worst_clocks"] == math.inf


def test_divider_summary_at_another_frequency_fails():
    with pytest.raises(ValueError):
        crossings.divider_summary(crossings.parse_div(divider_text()), "1040")
    with pytest.raises(ValueError):
        crossings.parse_div(divider_text().replace("div.failures = 0\n", ""))


# array run

def square(t, period, delay, vdd, edge):
    """Trapezoid clock with linear edges of `edge` seconds from 0 to vdd."""
    phase = np.mod(t - delay, period)
    half = period / 2
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    return vdd * (rising - falling)


def test_array_figures_known_clock():
    vdd = 1.8
    t = np.arange(0, 30e-9, 1e-12)
    out = square(t, 1e-9, 0.0, vdd, 125e-12)
    waves = {"time": t, "v(xarray.out2)": out, "v(clk_out2)": square(t, 1e-9, 40e-12, vdd, 50e-12),
             "v(tap_out2)": square(t, 1e-9, 0.3e-9, vdd, 250e-12)}
    figures = crossings.array_figures(waves, vdd)
    assert figures["frequency_mhz"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["out_rise_ps"] == pytest.approx(100.0, abs=2)
    assert figures["out_fall_ps"] == pytest.approx(100.0, abs=2)
    assert figures["tap_rise_ps"] == pytest.approx(200.0, abs=2)
    # 50 % points: input at 62.5 ps, output at 40 + 25 ps
    assert figures["delay_array_ps"] == pytest.approx(2.5, abs=1)


def test_array_figures_take_the_slower_buffer_edge():
    vdd = 1.8
    t = np.arange(0, 30e-9, 1e-12)
    out = square(t, 1e-9, 0.0, vdd, 100e-12)
    late_fall = square(t, 1e-9, 30e-12, vdd, 100e-12) * (np.mod(t, 1e-9) < 0.5e-9) \
        + square(t, 1e-9, 70e-12, vdd, 100e-12) * (np.mod(t, 1e-9) >= 0.5e-9)
    waves = {"time": t, "v(xarray.out2)": out, "v(clk_out2)": late_fall,
             "v(tap_out2)": square(t, 1e-9, 0.3e-9, vdd, 100e-12)}
    assert crossings.array_figures(waves, vdd)["delay_array_ps"] == pytest.approx(70.0, abs=2)


def test_edges_on_a_swing_short_of_the_rails():
    t = np.arange(0, 30e-9, 1e-12)
    out = 0.2 + square(t, 1e-9, 0.0, 1.4, 125e-12)
    assert crossings.edge_time(t, out, True) == pytest.approx(100e-12, abs=2e-12)
    assert crossings.edge_time(t, out, False) == pytest.approx(100e-12, abs=2e-12)


def test_array_figures_without_edges_fail():
    t = np.arange(0, 30e-9, 1e-12)
    flat = np.zeros_like(t)
    waves = {"time": t, "v(xarray.out2)": flat, "v(clk_out2)": flat, "v(tap_out2)": flat}
    with pytest.raises(ValueError):
        crossings.array_figures(waves, 1.8)


def test_band_nearest_600_mhz_from_above_and_below(monkeypatch, tmp_path):
    for table, expected in (({7: 800, 6: 700, 5: 620, 4: 560}, 5), ({7: 800, 6: 700, 5: 640, 4: 590}, 4)):
        monkeypatch.setattr(crossings, "run_array",
                            lambda corner, work, band, share, t=table: {"frequency_mhz": t[band]})
        assert crossings.near_target("typical", tmp_path)["band"] == expected


def test_band_search_ends_at_band_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "run_array",
                        lambda corner, work, band, share: {"frequency_mhz": 900 + band})
    assert crossings.near_target("typical", tmp_path)["band"] == 0


# pump at a crossing

def pump(icp_ua, offsets_ps=None, leak_na=None):
    return crossings.gain.PumpFigures(
        corner="slow_cold", ib_pump_a=14e-6, icp=[x * 1e-6 for x in icp_ua],
        offset_s=[x * 1e-12 for x in (offsets_ps or [-10.0] * 8)],
        leak_a=[x * 1e-9 for x in (leak_na or [0.5] * 8)])


def test_pump_summary_of_even_steps():
    summary = crossings.pump_summary(pump([7.0 + k for k in range(8)]))
    assert summary["icp_code0_ua"] == pytest.approx(7.0)
    assert summary["icp_code7_ua"] == pytest.approx(14.0)
    assert summary["step_ratio_max"] == pytest.approx(8 / 7)
    assert summary["code7_over_code0"] == pytest.approx(2.0)
    assert summary["ib_pump_ua"] == pytest.approx(14.0)
    assert summary["icp5_ua"] == pytest.approx(12.0)


def test_pump_summary_worst_in_either_order():
    offsets = [-10.0, 20.0, -61.0, 5.0, 0.0, 30.0, 2.0, 1.0]
    leak = [0.1, -4.0, 0.2, 3.0, 0.0, 0.0, 0.0, 0.0]
    first = crossings.pump_summary(pump([7.0 + k for k in range(8)], offsets, leak))
    second = crossings.pump_summary(pump([7.0 + k for k in range(8)], offsets[::-1], leak[::-1]))
    for summary in (first, second):
        assert summary["zero_crossing_worst_ps"] == pytest.approx(-61.0)
        assert summary["leak_worst_na"] == pytest.approx(-4.0)
    assert first["offset2_ps"] == pytest.approx(-61.0)
    assert second["offset5_ps"] == pytest.approx(-61.0)


def test_pump_summary_largest_step_anywhere():
    low = [7.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0]
    high = [7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 16.0]
    assert crossings.pump_summary(pump(low))["step_ratio_max"] == pytest.approx(9 / 7)
    assert crossings.pump_summary(pump(high))["step_ratio_max"] == pytest.approx(16 / 13)


def test_pump_summary_short_or_falling_fails():
    with pytest.raises(ValueError):
        crossings.pump_summary(pump([7.0 + k for k in range(7)]))
    with pytest.raises(ValueError):
        crossings.pump_summary(pump([14.0 - k for k in range(8)]))
    with pytest.raises(ValueError):
        crossings.pump_summary(pump([-1.0] + [7.0 + k for k in range(7)]))


# parts and table

def test_failed_part_is_kept_and_counted(monkeypatch, tmp_path):
    def broken(corner, work, samples, result):
        raise RuntimeError("ngspice failed")

    def filter_part(corner, work, samples, result):
        result["loop_filter"] = {"r1_kohm": 18.0, "c1_pf": 36.0, "c2_pf": 1.9}

    monkeypatch.setitem(crossings.PART_RUNS, "pump", broken)
    monkeypatch.setitem(crossings.PART_RUNS, "filter", filter_part)
    result = crossings.run_corner("slow_cold", tmp_path, 0, ["pump", "filter"])
    assert "ngspice failed" in result["failed"]["pump"]
    assert result["loop_filter"]["r1_kohm"] == 18.0

    locked = {c: {"loop_filter": {"r1_kohm": r, "c1_pf": 36.0, "c2_pf": 1.9}}
              for c, r in (("typical", 18.0), ("slow", 21.6), ("fast", 15.0))}
    text, misses = crossings.table({"slow_cold": result, **locked})
    row = next(line for line in text.splitlines() if line.startswith("| zero_crossing_worst_ps"))
    assert "pump bench failed, miss" in row
    assert "not run" in row
    # five judged pump rows fail at slow_cold; ring rows not run are no misses
    assert misses == 5


def test_table_counts_a_miss_and_an_outside_span():
    results = {c: {"loop_filter": {"r1_kohm": r}} for c, r in (("typical", 18.0), ("slow", 21.6), ("fast", 15.0))}
    results["slow_cold"] = {"loop_filter": {"r1_kohm": 25.0}, "dividers": {"delay_mismatch_ps": -31.0}}
    text, misses = crossings.table(results)
    assert misses == 1
    assert "25 outside" in text and "-31 miss" in text


def test_locked_corners_run_only_the_span_parts(monkeypatch, tmp_path):
    asked = {}

    def record(corner, workdir, samples, parts):
        asked[corner] = list(parts)
        return {"failed": {}}

    monkeypatch.setattr(crossings, "run_corner", record)
    crossings.main(["--corner", "slow_cold", "typical", "--parts", "bias", "div", "pump",
                    "--workdir", str(tmp_path), "--jobs", "2"])
    assert asked == {"slow_cold": ["bias", "div", "pump"], "typical": ["bias", "pump"]}


def test_dividers_without_ring_need_a_stored_top_band(monkeypatch, tmp_path):
    monkeypatch.delitem(crossings.TOP_BAND_MHZ, "slow_cold")
    with pytest.raises(SystemExit):
        crossings.main(["--corner", "slow_cold", "--parts", "div", "--workdir", str(tmp_path)])


# rows under signoff

def row_result():
    return {"vc_follower": {"gain_hi": 0.977},
            "window_comparator": {"trip_rise_worst_mv": -1.3, "hysteresis_min_mv": 6.3},
            "vc_preset": {"preset_settle_worst_us": 9.3},
            "dividers": {"delay_mismatch_ps": -15.5}, "failed": {}}


def test_row_lines_name_every_figure():
    lines = crossings.row_lines(row_result())
    assert "follower_gain_hi = 0.977" in lines
    assert "ref_less_feedback_ps = -15.5" in lines
    assert len(lines) == len(crossings.ROW_FIGURES)


def test_row_lines_missing_or_unsettled_fail():
    result = row_result()
    del result["dividers"]
    result["failed"]["path"] = "RuntimeError: ngspice failed"
    with pytest.raises(ValueError, match="ngspice failed"):
        crossings.row_lines(result)
    result = row_result()
    result["vc_preset"]["preset_settle_worst_us"] = math.inf
    with pytest.raises(ValueError):
        crossings.row_lines(result)


def test_signoff_rows_need_its_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(SystemExit):
        crossings.main(["--signoff"])


def test_row_supply_and_temperature_reach_the_benches(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    fast = spice.corner_settings("fast")
    assert (fast["vdd"], fast["temp"], fast["process"], fast["res"]) == (1.71, 125.0, "ff", "low")
    # another corner of the same run keeps its own figures
    assert spice.corner_settings("slow")["vdd"] == pytest.approx(1.71)
    assert spice.corner_settings("slow")["temp"] == 125
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    assert spice.corner_settings("fast")["vdd"] == pytest.approx(1.89)


PATH_TEXT = "div.delay_feedback_ps = 503.8\ndiv.delay_ref_ps = 522.4\ndiv.delay_mismatch_ps = 18.6\ndiv.failures = 0\n"


def test_path_part_keeps_the_two_delays(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "run_script", lambda command, log: (PATH_TEXT, 0))
    result = {}
    crossings.part_path("fast_hot_low", tmp_path, 0, result)
    assert result["dividers"] == {"delay_feedback_ps": 503.8, "delay_mismatch_ps": 18.6}
    monkeypatch.setattr(crossings, "run_script", lambda command, log: (PATH_TEXT.replace("div.failures = 0\n", ""), 0))
    with pytest.raises(ValueError):
        crossings.part_path("fast_hot_low", tmp_path, 0, {})


def test_cell_includes_take_signoffs_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.cell_includes(["bias_gen", "div456"]) == [netlist.resolve()]


def test_cell_includes_fall_back_to_the_cells(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert [p.name for p in spice.cell_includes(["bias_gen", "div456"])] == ["bias_gen.spice", "div456.spice"]


def test_cell_includes_fail_on_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        spice.cell_includes(["bias_gen"])
