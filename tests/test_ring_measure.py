import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
import ringmeasure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def square(f, stop, step=1e-12, start_period=None, settle=0.0):
    t = np.arange(0, stop, step)
    if start_period is None:
        phase = f * t
    else:
        # period that relaxes from start_period to 1/f with a 5 ns time constant
        freq = f + (1 / start_period - f) * np.exp(-t / 5e-9)
        phase = np.cumsum(freq) * step
    return t, np.where(np.sin(2 * np.pi * phase + 0.3) > 0, 1.8, 0.0)


# settled frequency

def test_settled_frequency_of_a_clean_clock():
    t, v = square(600e6, 40e-9)
    assert ringmeasure.settled_frequency(t, v, 0.9, 16) == pytest.approx(600e6, rel=1e-4)


def test_settled_frequency_tells_half_from_double():
    t, v = square(300e6, 80e-9)
    assert ringmeasure.settled_frequency(t, v, 0.9, 16) == pytest.approx(300e6, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_clock():
    t, v = square(600e6, 40e-9, start_period=1 / 900e6)
    with pytest.raises(ValueError, match="still moving"):
        ringmeasure.settled_frequency(t, v, 0.9, 16)


def test_settled_frequency_needs_enough_edges():
    t, v = square(600e6, 10e-9)
    with pytest.raises(ValueError, match="rising edges"):
        ringmeasure.settled_frequency(t, v, 0.9, 16)


# band figures

SPANS = [(300, 400), (380, 500), (470, 600)]


def test_band_figures_of_known_spans():
    low, high, overlap, at = ringmeasure.band_figures(SPANS)
    assert (low, high) == (300, 600)
    # overlaps 20 of 100 and 30 of 120
    assert overlap == pytest.approx(20.0)
    assert at == 0


def test_band_figures_pick_the_smaller_overlap_in_either_place():
    spans = [(300, 400), (370, 500), (490, 600)]
    _, _, overlap, at = ringmeasure.band_figures(spans)
    assert overlap == pytest.approx(10 / 110 * 100)
    assert at == 1


def test_band_gap_is_a_negative_overlap():
    _, _, overlap, _ = ringmeasure.band_figures([(300, 400), (410, 510)])
    assert overlap == pytest.approx(-10.0)


def test_band_figures_refuse_bands_out_of_order():
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(380, 500), (300, 400)])


def test_band_figures_refuse_a_falling_band_and_garbage():
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(400, 300), (500, 600)])
    with pytest.raises(ValueError):
        ringmeasure.band_figures([(300, np.nan), (380, 500)])
    with pytest.raises(ValueError):
        ringmeasure.band_figures([300, 400])


# fine steps

def test_worst_step_finds_a_known_step():
    freqs = 600e6 * np.ones(10)
    freqs[6:] *= 1.002
    step, code = ringmeasure.worst_step(freqs)
    assert step == pytest.approx(0.2, rel=1e-9)
    assert code == 5


def test_worst_step_takes_the_larger_in_either_order():
    base = 600e6 * np.cumprod(np.full(20, 1.0005))
    first = base.copy()
    first[5:] *= 1.001
    first[12:] *= 1.003
    second = base.copy()
    second[5:] *= 1.003
    second[12:] *= 1.001
    assert ringmeasure.worst_step(first)[1] == 11
    assert ringmeasure.worst_step(second)[1] == 4


def test_a_falling_step_counts_by_its_size():
    freqs = 600e6 * np.ones(6)
    freqs[3:] *= 0.997
    step, code = ringmeasure.worst_step(freqs)
    assert step == pytest.approx(0.3, rel=1e-9)
    assert code == 2


def test_fine_steps_refuse_a_bad_table():
    with pytest.raises(ValueError):
        ringmeasure.fine_steps([600e6])
    with pytest.raises(ValueError):
        ringmeasure.fine_steps([600e6, 0.0, 601e6])


# conversion from current to frequency

def test_conversion_follows_a_power_law():
    currents = np.geomspace(10e-6, 200e-6, 7)
    conversion = ringmeasure.Conversion(currents, 1e9 * (currents / 100e-6) ** 0.8)
    assert conversion(50e-6) == pytest.approx(1e9 * 0.5 ** 0.8, rel=1e-3)
    assert conversion.exponent(50e-6) == pytest.approx(0.8, rel=1e-2)


def test_conversion_merges_a_pair_of_close_points():
    currents = np.array([10e-6, 10.02e-6, 20e-6, 40e-6, 80e-6, 160e-6])
    conversion = ringmeasure.Conversion(currents, 1e9 * currents / 100e-6)
    assert conversion.x.size == 5


def test_conversion_refuses_to_extrapolate():
    currents = np.geomspace(10e-6, 200e-6, 6)
    conversion = ringmeasure.Conversion(currents, 1e9 * currents / 100e-6)
    with pytest.raises(ValueError, match="outside"):
        conversion(5e-6)


def test_conversion_refuses_few_points_and_a_falling_curve():
    with pytest.raises(ValueError, match="distinct"):
        ringmeasure.Conversion([10e-6, 20e-6, 40e-6], [1e8, 2e8, 4e8])
    currents = np.geomspace(10e-6, 200e-6, 6)
    with pytest.raises(ValueError, match="rise"):
        ringmeasure.Conversion(currents, 1e9 * (100e-6 / currents))


# band tables from the reference sweep

def test_band_tables_carry_the_reference_into_each_band():
    reference = 50e-6 + 40e-9 * np.arange(1024)
    codes = list(range(0, 1024, 64)) + [1023]
    maps = [(4e-6, 0.3), (2e-6, 0.6), (0.0, 1.0)]
    coarse = np.array([offset + gain * reference[codes] for offset, gain in maps])
    tables = ringmeasure.band_tables(reference, coarse, codes, reference_band=2)
    expected = 2e-6 + 0.6 * reference
    assert tables[1] == pytest.approx(expected, rel=1e-9)


def test_band_tables_refuse_a_point_off_the_curve():
    reference = 50e-6 + 40e-9 * np.arange(1024)
    codes = list(range(0, 1024, 64)) + [1023]
    coarse = np.array([0.5 * reference[codes], reference[codes]])
    coarse[0, 5] *= 1.003
    with pytest.raises(ValueError, match="smooth"):
        ringmeasure.band_tables(reference, coarse, codes, reference_band=1)


def test_step_outliers_find_an_odd_code():
    currents = 50e-6 + 40e-9 * np.arange(200)
    currents[100:] += 80e-9
    assert ringmeasure.step_outliers(currents) == [99]


# files

def test_read_sweep_and_its_failures(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" v-sweep i(vhold)\n 0 1e-5\n 1 1.1e-5\n")
    assert ringmeasure.read_sweep(good)["i(vhold)"] == pytest.approx([1e-5, 1.1e-5])
    for name, text in [("ragged", " v-sweep i(vhold)\n 0 1e-5\n 1\n"),
                       ("word", " v-sweep i(vhold)\n 0 nothing\n"),
                       ("header", " time i(vhold)\n 0 1e-5\n"),
                       ("empty", "")]:
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(ValueError):
            ringmeasure.read_sweep(path)
    with pytest.raises(ValueError):
        ringmeasure.read_sweep(tmp_path / "missing.dat")


def test_sweep_table_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        ringmeasure.sweep_table({"i(vhold)": np.zeros(15)}, "i(vhold)", 2, 8)
    with pytest.raises(ValueError):
        ringmeasure.sweep_table({"v(x)": np.zeros(16)}, "i(vhold)", 2, 8)


def test_read_printed_value_and_its_failures(tmp_path):
    good = tmp_path / "p.txt"
    good.write_text("i(vhold) = 2.345000e-05\n")
    assert ringmeasure.read_printed_value(good, "i(vhold)") == pytest.approx(2.345e-5)
    bad = tmp_path / "q.txt"
    bad.write_text("i(vhold) = nan-ish\n")
    with pytest.raises(ValueError):
        ringmeasure.read_printed_value(bad, "i(vhold)")
    with pytest.raises(ValueError):
        ringmeasure.read_printed_value(good, "v(out)")


# anchoring a fast sweep on reference points

def test_anchored_carries_a_smooth_ratio():
    plain = 50e-6 * (1 + np.arange(1024) / 1023)
    ratio = 0.987 + 2e-3 * (np.arange(1024) / 1023) ** 2
    anchors = [0, 127, 256, 383, 512, 640, 767, 896, 1023]
    out = ringmeasure.anchored(plain, anchors, (plain * ratio)[anchors])
    assert out == pytest.approx(plain * ratio, rel=1e-9)


def test_anchored_refuses_an_anchor_off_the_ratio():
    plain = 50e-6 * (1 + np.arange(1024) / 1023)
    anchors = [0, 127, 256, 383, 512, 640, 767, 896, 1023]
    reference = plain[anchors] * 0.99
    reference[4] *= 1.0005
    with pytest.raises(ValueError, match="not smooth"):
        ringmeasure.anchored(plain, anchors, reference)


# phase advance after a code change

def edge_train(f0, t_change, step, advance, stop=200e-9):
    """Rising edges of a clock that steps by `step` at t_change and jumps ahead by `advance`."""
    period0, period1 = 1 / f0, 1 / (f0 * (1 + step))
    edges, t = [], 0.3e-9
    while t < stop:
        edges.append(t)
        t += period0 if t < t_change else period1
    edges = np.array(edges)
    edges[edges > t_change] -= advance
    return edges


def test_phase_advance_of_a_known_jump_and_step():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    changed = edge_train(600e6, 40e-9, 8e-4, 25e-12)
    result = ringmeasure.phase_advance(base, changed, 40e-9)
    assert result["step"] == pytest.approx(8e-4, rel=1e-3)
    assert result["advance_s"] == pytest.approx(25e-12, abs=1.5e-12)


def test_phase_advance_keeps_its_sign():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    late = edge_train(600e6, 40e-9, -4e-4, -60e-12)
    result = ringmeasure.phase_advance(base, late, 40e-9)
    assert result["advance_s"] == pytest.approx(-60e-12, abs=1.5e-12)
    assert result["step"] == pytest.approx(-4e-4, rel=1e-3)


def test_phase_advance_of_a_clean_step_is_zero():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    changed = edge_train(600e6, 40e-9, 1e-3, 0.0)
    assert ringmeasure.phase_advance(base, changed, 40e-9)["advance_s"] == pytest.approx(0, abs=1.5e-12)


def test_phase_advance_refuses_runs_that_differ_before_the_change():
    base = edge_train(600e6, 40e-9, 0.0, 0.0)
    with pytest.raises(ValueError, match="before the change"):
        ringmeasure.phase_advance(base, base * 1.001, 40e-9)


def test_phase_advance_refuses_a_short_run():
    base = edge_train(600e6, 40e-9, 0.0, 0.0, stop=55e-9)
    with pytest.raises(ValueError):
        ringmeasure.phase_advance(base, base, 40e-9)
