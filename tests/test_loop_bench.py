import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import loop_behavioural  # noqa: E402
import spice  # noqa: E402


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
