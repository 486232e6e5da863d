import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import closed_loop as loop  # noqa: E402
from model.params import MID_CODE, LoopParams  # noqa: E402

CASES = ROOT / "tests" / "cases"


# status word

def test_status_fields():
    word = (5 | (0x23 << 3) | (0b0000111 << 10) | (2 << 17) | (6 << 19) | (1 << 23) | (1 << 25) | (1 << 27))
    status = loop.Status(word)
    assert (status.band, status.fine_bits, status.ratio, status.trim) == (5, 0x23, 2, 6)
    assert status.fine == 3 * 128 + 0x23 and status.thermometer
    assert status.tap == loop.TAP_MID and status.pfd_hold and not status.lock and status.cal_fail


def test_fine_fast_bit():
    assert loop.Status(1 << 28).fine_fast and not loop.Status((1 << 28) - 1).fine_fast


def test_broken_thermometer_is_seen():
    assert not loop.Status(0b0000101 << 10).thermometer


# results files

def test_results_file_counts_failures():
    names, failed = loop.failed_tests(CASES / "cocotb_results.xml")
    assert names == ["first_case", "second_case", "third_case"]
    assert failed == ["second_case"]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no results file"):
        loop.failed_tests(tmp_path / "results.xml")


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(RuntimeError, match="no test case"):
        loop.failed_tests(path)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(ElementTree.ParseError):
        loop.failed_tests(path)


# worst band residual

@pytest.mark.parametrize("direction, sign", [("up", -1), ("down", +1)])
def test_worst_residual_puts_the_band_against_the_drift(direction, sign):
    params = LoopParams()
    scaled, band, residual = loop.worst_residual(params, 2, -40.0 if direction == "up" else 125.0, direction)
    # bands 1.13 apart: the chosen band sits 4 to 6 % from 600 MHz, on the side the drift makes worse
    assert 0.04 < sign * residual < 0.062
    temp = -40.0 if direction == "up" else 125.0
    assert loop.nearest_band(scaled, 2, temp) == band
    mid = 0.64 * params.vdd
    assert scaled.frequency(band, MID_CODE, mid, temp) / 600e6 - 1 == pytest.approx(residual)


# the plan written for the harness

class FakeSignal:
    def __init__(self):
        self.value = None


class FakeDut:
    def __init__(self):
        self.plan = FakeSignal()


def unpack(word):
    count, high = word & 0xFFFF, (word >> 16) & 0xFFFF
    entries = [(word >> (64 + 32 * i)) & 0xFFFFFFFF for i in range(count)]
    return high, [(e >> 8, (e >> 5) & 7, e & 31) for e in entries]


def test_plan_holds_edges_and_levels_in_order():
    period = 20e-9
    source = loop.IdealSource(50e6, 2 * period + 150e-12, 0b00111, period)
    harness = loop.Harness(FakeDut(), source, 20000)
    harness.now_ps = 10000
    cycles = harness._plan(8)
    assert cycles == 8
    high, entries = unpack(harness.dut.plan.value)
    assert high == 10000
    # the level first, then an edge every 20 ns from 40.15 ns
    assert entries[0] == (0, 2, 0b00111)
    times = []
    at = 10000
    for delay, kind, _ in entries[1:]:
        at += delay
        assert kind == 1
        times.append(at)
    assert times == [40150 + 20000 * k for k in range(len(times))]
    assert times[-1] < 10000 + 8 * 20000


def test_plan_carries_a_level_change_at_its_cycle():
    period = 20e-9
    source = loop.IdealSource(1e3, 1.0, 0b00111, period)
    harness = loop.Harness(FakeDut(), source, 20000)
    harness.now_ps = 10000

    levels = iter([0b00111, 0b00111, 0b01111, 0b01111, 0b01111, 0b01111])
    source.step = lambda: next(levels)
    harness._plan(6)
    _, entries = unpack(harness.dut.plan.value)
    assert entries == [(0, 2, 0b00111), (3 * 20000, 2, 0b01111)]


# the whole loop through Icarus

def test_unknown_scenario_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown scenario"):
        loop.run("sideways", tmp_path / "p.json", tmp_path / "o.json", tmp_path)


def test_cold_start_through_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for this test"
    params = LoopParams()
    params_json = tmp_path / "params.json"
    params.to_json(params_json)
    result = loop.run("cold_start", params_json, tmp_path / "out.json", tmp_path / "work", {"ops": [2]})
    assert result["calibrated_points"] == 1
    run = result["runs"][0]
    assert run["locked"] and not run["cal_fail"] and run["select_errors"] == 0
    assert [p["band"] for p in run["stored"]] == run["nearest_band"]
    assert json.loads((tmp_path / "out.json").read_text())["calibrated_points"] == 1


def test_every_step_sets_each_fine_step_and_jump():
    from model.plant import fine_jump

    params = loop.every_step(LoopParams(), 0.00084, 3e-12)
    rel = params.fine_rel[4]
    assert rel[MID_CODE] == 1.0
    assert rel[701] / rel[700] == pytest.approx(1.00084)
    assert rel[100] / rel[99] == pytest.approx(1.00084)
    assert fine_jump(params, 700, 701) == 3e-12
    assert fine_jump(params, 511, 510) == -3e-12
    assert loop.every_step(LoopParams()).fine_rel == LoopParams().fine_rel


# worst step, drift and the kept jumps

def test_worst_step_sits_at_every_segment_boundary():
    params = loop.with_worst_step(LoopParams(), 0.00165)
    plan = LoopParams().fine_rel[3]
    rel = params.fine_rel[3]
    assert rel[MID_CODE] == 1.0
    for boundary in range(128, 1024, 128):
        assert rel[boundary] / rel[boundary - 1] == pytest.approx(1.00165, rel=1e-12)
    # the other steps keep the law's own
    for code in (1, 300, 600, 1000):
        assert rel[code] / rel[code - 1] == pytest.approx(plan[code] / plan[code - 1], rel=1e-12)
    assert loop.with_worst_step(LoopParams()).fine_rel == params.fine_rel


def test_segment_boundaries_crossed():
    assert loop.segment_boundaries(500, 520) == 1
    assert loop.segment_boundaries(385, 510) == 0
    assert loop.segment_boundaries(127, 641) == 5


@pytest.mark.parametrize("factor", [1.15, 1.44])
def test_drift_factor_sets_every_band_and_says_so(factor):
    params = loop.drift_from_factor(LoopParams(), factor)
    mid = 0.64 * params.vdd
    for band in range(8):
        ratio = params.frequency(band, MID_CODE, mid, 125.0) / params.frequency(band, MID_CODE, mid, -40.0)
        assert ratio == pytest.approx(factor, rel=1e-12)
        # faster hot, as the landed cell
        assert params.frequency(band, MID_CODE, mid, 125.0) > params.frequency(band, MID_CODE, mid)
    assert f"factor of {factor:g} for every band" in params.sources["drift"]
    assert params.kvco_cold == params.drift_cold and params.kvco_hot == params.drift_hot


def test_landed_split_gives_the_measured_ends():
    params = loop.drift_from_factor(LoopParams(), 739.3 / 514.0)
    assert params.drift_cold[5] == pytest.approx(514.0 / 608.4)
    assert params.drift_hot[5] == pytest.approx(739.3 / 608.4)


def test_plan_params_take_the_kept_jumps(tmp_path):
    params = loop.plan_params(1.15)
    kept = json.loads(loop.TRIM_INPUTS.read_text())["fine_jump_s"]
    assert params.fine_jump_s == kept and kept["63-64"] < 0
    assert "ring-jumps" in params.sources["fine_jump_s"] and "drift" in params.sources
    empty = tmp_path / "inputs.json"
    empty.write_text(json.dumps({"fine_jump_s": {}}))
    with pytest.raises(ValueError, match="no fine_jump_s"):
        loop.plan_params(inputs=empty)
