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


# points that share one ngspice run

def test_groups_balance_their_steps():
    assert loop.balanced_groups([40 * 102, 40 * 102, 40 * 120, 40 * 130], 2) == [[0, 2], [1, 3]]


@pytest.mark.parametrize("costs, groups", [([1.0, 5.0, 2.0, 4.0], [[0, 1], [2, 3]]),
                                           ([5.0, 1.0, 4.0, 2.0], [[0, 1], [2, 3]])])
def test_groups_put_the_largest_apart_in_either_order(costs, groups):
    assert loop.balanced_groups(costs, 2) == groups


def test_more_groups_than_points_gives_one_a_point():
    assert loop.balanced_groups([3.0, 1.0], 4) == [[0], [1]]


@pytest.mark.parametrize("costs, count", [([1.0, 2.0], 0), ([1.0, 0.0], 2), ([1.0, float("nan")], 2)])
def test_groups_of_garbled_costs_fail(costs, count):
    with pytest.raises(ValueError):
        loop.balanced_groups(costs, count)


def test_point_control_alters_only_the_sources_that_change(bare_bench):
    control = bare_bench.point_control("half", [(5, 1.008, 512, 102, 40), (5, 1.404, 512, 130, 40),
                                                (4, 1.404, 512, 130, 90)]).splitlines()
    saved = " ".join(half_array.SAVED)
    assert control[0] == f"save {saved}"
    assert [line for line in control if line.startswith("alter")] == [
        "alter vvc dc = 1.404000", "alter vband0 dc = 0.0"]
    assert [line for line in control if line.startswith("wrdata")] == [
        f"wrdata half.dat {saved}", f"wrdata half2.dat {saved}", f"wrdata half3.dat {saved}"]
    trans = [line.split() for line in control if line.startswith("tran")]
    assert [t[2] for t in trans] == ["40n", "40n", "90n"]
    assert float(trans[1][1]) == pytest.approx(1 / 600e6 / 130, rel=1e-4)
    assert control.count("destroy all") == 2


def test_a_point_alone_is_the_deck_it_always_was(bare_bench):
    control = bare_bench.point_control("array", [(5, 1.152, 512, 111, 40)]).splitlines()
    saved = " ".join(loop.POINT_SAVED["array"])
    assert control == [f"save {saved}", loop.Bench.tran(40, 111), f"wrdata array.dat {saved}"]


def test_altered_values_are_written_as_the_deck_writes_them():
    values = loop.point_sources(5, 1.0080004, 512, 1.8)
    body = half_array.body(1.8, 1.0080004, loop.code_levels(5, 512, 1.8))
    for name, value in values.items():
        assert f"{name[1:]} 0 {value}" in body


def test_grouped_points_read_their_own_files_and_share_the_cpu(tmp_path, bare_bench, monkeypatch):
    bare_bench.workdir = tmp_path
    bare_bench.includes = []
    specs = [(5, 0.9, 512, 100, 40, 10), (5, 1.0, 512, 100, 40, 10), (5, 1.1, 512, 100, 120, 10)]
    frequencies = [500e6, 550e6, 600e6]
    jobs_seen = []

    def run_all(jobs):
        jobs_seen.extend(jobs)
        for deck, rundir in jobs:
            files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]
            volts = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith(("Vvc", "alter vvc"))]
            for name, vc in zip(files, volts):
                write_half_run(rundir, frequencies[[s[1] for s in specs].index(vc)])
                (rundir / "half.dat").rename(rundir / f"{name}.tmp")
            for name in files:
                (rundir / f"{name}.tmp").rename(rundir / name)
        return [10.0] * len(jobs)

    monkeypatch.setattr(bare_bench, "run_all", run_all, raising=False)
    points = bare_bench.array_points(specs, "half", groups=2)
    assert len(jobs_seen) == 2
    assert [p.frequency for p in points] == [pytest.approx(f, rel=1e-3) for f in frequencies]
    assert sum(p.cpu_s for p in points) == pytest.approx(20.0)
    assert points[2].cpu_s == pytest.approx(10.0)
    assert points[0].cpu_s == pytest.approx(5.0)


def test_a_group_that_wrote_only_its_first_point_fails(tmp_path, bare_bench, monkeypatch):
    bare_bench.workdir = tmp_path
    bare_bench.includes = []

    def run_all(jobs):
        for _, rundir in jobs:
            write_half_run(rundir, 550e6)
        return [10.0] * len(jobs)

    monkeypatch.setattr(bare_bench, "run_all", run_all, raising=False)
    with pytest.raises(ValueError):
        bare_bench.array_points([(5, 0.9, 512, 100, 40, 10), (5, 1.0, 512, 100, 40, 10)], "half", groups=1)
