import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import half_array  # noqa: E402
import loop  # noqa: E402
import tuning_deck  # noqa: E402


def write_half_run(path, frequency, stop=120e-9, step=5e-12, chirp=0.0, second=None):
    t = np.arange(0, stop, step)
    columns = [t]
    for f in (frequency, second or frequency):
        phase = f * t * (1 + chirp * t / stop)
        columns.append(np.where((phase % 1) < 0.5, 1.8, 0.0))
    columns.append(1.19 + 0.001 * (t > 50e-9))
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "half.dat", np.column_stack(columns), header="time " + " ".join(half_array.SAVED),
               comments="")


@pytest.fixture
def bare_bench():
    bench = loop.Bench.__new__(loop.Bench)
    bench.vdd = 1.8
    return bench


# half of the array

def test_half_point_known_frequency(tmp_path, bare_bench):
    write_half_run(tmp_path / "run", 600.3e6)
    point = bare_bench.half_point(tmp_path / "run", 4, 1.193, 512, 100, 30, 3.0)
    assert point.frequency == pytest.approx(600.3e6, rel=2e-5)
    assert abs(point.drift) < 1e-3
    assert point.vc_ring == pytest.approx(1.191, abs=1e-6)
    assert (point.band, point.cpu_s) == (4, 3.0)


def test_half_point_sees_a_drifting_ring(tmp_path, bare_bench):
    write_half_run(tmp_path / "run", 600e6, chirp=0.02)
    assert bare_bench.half_point(tmp_path / "run", 4, 1.193, 512, 100, 30, 3.0).drift > 0.005


def test_half_point_with_too_few_edges_fails(tmp_path, bare_bench):
    write_half_run(tmp_path / "run", 60e6, stop=60e-9)
    with pytest.raises(RuntimeError, match="rising edges"):
        bare_bench.half_point(tmp_path / "run", 0, 0.9, 512, 100, 10, 3.0)


def test_half_point_without_its_file_fails(tmp_path, bare_bench):
    with pytest.raises(ValueError):
        bare_bench.half_point(tmp_path / "absent", 4, 1.193, 512, 100, 30, 3.0)


def test_half_deck_has_an_end_and_an_inner_ring_and_half_the_middle_line():
    text = half_array.body(1.8, 1.15, loop.code_levels(5, 512, 1.8))
    assert text.count(" ring_inner") == 1 and text.count(" ring_end") == 1
    assert "Xline12 out1 out2 0 met3_line\n" in text + "\n"
    assert "Xhalf23 out2 middle23 0 met3_line length=500" in text
    assert "Cload1 clk_out1 0 100f" in text and "Cload2 clk_out2 0 100f" in text
    # every bias output that no block here takes goes into a diode
    for net in ("ib_pump", "ib_ring3", "ib_ring4", "ib_foll3", "ib_foll4"):
        assert f"Xload_{net} {net} {net} 0 0" in text
    assert "Xload_ib_ring2" not in text and "Xload_ib_foll1" not in text


# comparison with the array

def point(band, vc, frequency):
    return loop.ArrayPoint(band=band, vc=vc, fine=512, steps=100, frequency=frequency, vc_ring=vc - 0.02,
                           points_per_cycle=100, drift=0.0, cpu_s=1.0)


def test_frequency_rows_give_the_half_deck_against_the_array():
    rows = tuning_deck.frequency_rows([point(4, 1.15, 600e6), point(5, 1.15, 640e6)],
                                      [point(4, 1.15, 601.2e6), point(5, 1.15, 639.36e6)])
    assert [round(r["error_pct"], 6) for r in rows] == [0.2, -0.1]
    assert tuning_deck.worst(rows)["band"] == 4
    assert tuning_deck.worst(rows[::-1])["band"] == 4


def test_frequency_rows_at_different_points_fail():
    with pytest.raises(ValueError, match="against half point"):
        tuning_deck.frequency_rows([point(4, 1.15, 600e6)], [point(5, 1.15, 600e6)])
    with pytest.raises(ValueError):
        tuning_deck.frequency_rows([], [])


def test_gain_row_compares_the_two_slopes():
    array = [point(4, 1.1985, 599.4e6), point(4, 1.2015, 600.6e6)]
    half = [point(4, 1.1985, 599.382e6), point(4, 1.2015, 600.618e6)]
    row = tuning_deck.gain_row(array, half)
    assert row["array_mhz_per_v"] == pytest.approx(400.0)
    assert row["error_pct"] == pytest.approx(3.0)
    # the same pairs the other way round read low by the same ratio
    assert tuning_deck.gain_row(half, array)["error_pct"] == pytest.approx(100 / 1.03 - 100)
