import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pump"))

import admittance  # noqa: E402
import charge  # noqa: E402
import currents  # noqa: E402
import tail  # noqa: E402
import trim_pins  # noqa: E402

CASES = ROOT / "tests" / "cases"


# current sweeps

def test_sweep_read():
    up = currents.read_sweep(CASES / "pump_sweep_up.txt")
    assert up[1] == (pytest.approx(1.15), pytest.approx(16.347e-6))
    assert len(up) == 3


@pytest.mark.parametrize("name", ["pump_sweep_ragged.txt", "no_such_sweep.txt"])
def test_sweep_garbled_or_missing_fails(name):
    with pytest.raises(ValueError):
        currents.read_sweep(CASES / name)


def test_mismatch_worst_point():
    up = currents.read_sweep(CASES / "pump_sweep_up.txt")
    down = currents.read_sweep(CASES / "pump_sweep_down.txt")
    # worst at 0.9 V: 16.423 against 16.109
    assert currents.mismatch(up, down) == pytest.approx(31.4 / 16.266, rel=1e-3)


def test_mismatch_either_side_larger():
    up = [(1.0, 10e-6), (1.2, 12e-6)]
    down = [(1.0, -12e-6), (1.2, -10e-6)]
    assert currents.mismatch(up, down) == pytest.approx(2 / 11 * 100)
    assert currents.mismatch([(1.0, 12e-6), (1.2, 10e-6)], [(1.0, -10e-6), (1.2, -12e-6)]) == pytest.approx(2 / 11 * 100)


def test_mismatch_swapped_sign_fails():
    up = currents.read_sweep(CASES / "pump_sweep_up.txt")
    down = currents.read_sweep(CASES / "pump_sweep_down.txt")
    with pytest.raises(ValueError):
        currents.mismatch(down, up)


# net charge

def test_charge_sequence_log_parsed():
    rows = charge.parse((CASES / "pump_charge_sequence_log.txt").read_text(), 4, first=1)
    assert [row["qnet"] for row in rows] == [pytest.approx(-5.306e-16), pytest.approx(1.78e-16),
                                             pytest.approx(8.196e-16)]
    assert rows[0]["dnwidth"] == pytest.approx(421e-12)
    assert rows[2]["upwidth"] == pytest.approx(248e-12)


def test_charge_log_missing_value_fails():
    with pytest.raises(ValueError):
        charge.parse((CASES / "pump_charge_sequence_failed.txt").read_text(), 4, first=1)
    # one period more than the log holds
    with pytest.raises(ValueError):
        charge.parse((CASES / "pump_charge_sequence_log.txt").read_text(), 5, first=1)


def test_feedback_edges_follow_offsets():
    text = charge.fb_pwl([0, -50, 120], vdd_text="1.8")
    values = text.split()
    times = [float(t) for t in values[0::2]]
    assert times == sorted(times)
    falls = [float(values[2 * (1 + 4 * k)]) for k in range(3)]
    assert falls[0] == pytest.approx(charge.FIRST_EDGE)
    assert falls[1] - falls[0] == pytest.approx(charge.PERIOD - 50e-12)
    assert falls[2] - falls[1] == pytest.approx(charge.PERIOD + 170e-12)


def test_grid_covers_both_edges():
    values = charge.grid_pwl([0, -400, 300]).split()
    times = [float(t) for t in values[2::2]]
    assert times == sorted(times)
    assert times[1] - times[0] == pytest.approx(charge.STEP)
    low, high = charge.FINE_WINDOW
    for index, offset in enumerate([0, -400, 300]):
        edge = charge.FIRST_EDGE + index * charge.PERIOD
        inside = [t for t in times if abs(t - edge) < charge.PERIOD / 2]
        # fb leads ref by 400 ps in the second period and lags by 300 ps in the third
        assert inside[0] == pytest.approx(edge + min(0, offset * 1e-12) + low)
        assert inside[-1] == pytest.approx(edge + max(0, offset * 1e-12) + high, abs=charge.STEP)


def test_chunks_keep_order_and_items():
    parts = charge.chunks(list(range(19)), 2)
    assert parts == [list(range(10)), list(range(10, 19))]
    assert charge.chunks([1, 2], 3) == [[1], [2]]


def test_zero_crossing_and_slope_of_a_line():
    # 16 uA per ns of offset with a 20 ps lead: charge = 16e-6 * (offset + 20 ps)
    offsets = list(range(-400, 401, 50))
    charges = [16e-6 * (x + 20) * 1e-12 for x in offsets]
    assert charge.zero_crossing(offsets, charges) == pytest.approx(-20)
    assert charge.slope(offsets, charges) * 1e18 == pytest.approx(16)


def test_zero_crossing_order_free():
    offsets = [100, -100, 0]
    charges = [1.92e-15, -1.28e-15, 0.32e-15]
    assert charge.zero_crossing(offsets, charges) == pytest.approx(-20)


def test_zero_crossing_none_or_many_fails():
    with pytest.raises(ValueError):
        charge.zero_crossing([-100, 0, 100], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        charge.zero_crossing([-100, 0, 100], [1e-15, -1e-15, 1e-15])


# tail charge

def test_edge_charge_removes_flat_current():
    values = {"ton": 1e-9, "toff": 2e-9, "ion": 16e-6, "qpulse": 14e-15, "qtail": 3e-15}
    assert tail.edge_charge(values) == pytest.approx(1e-15)
    down = {"ton": 1e-9, "toff": 2e-9, "ion": -16e-6, "qpulse": -15e-15, "qtail": -2e-15}
    assert tail.edge_charge(down) == pytest.approx(-1e-15)


def test_edge_charge_reversed_gate_fails():
    with pytest.raises(ValueError):
        tail.edge_charge({"ton": 2e-9, "toff": 1e-9, "ion": 16e-6, "qpulse": 0, "qtail": 0})


def test_turn_off_mismatch_signs():
    assert tail.mismatch(15e-15, -23e-15) == pytest.approx(-8e-15)
    assert tail.mismatch(23e-15, -15e-15) == pytest.approx(8e-15)
    with pytest.raises(ValueError):
        tail.mismatch(-15e-15, 23e-15)


# loop filter

def test_filter_fit_recovers_values():
    frequency = np.logspace(3, 10, 71)
    measured = admittance.admittance(frequency, 18e3, 36e-12, 1.9e-12)
    r1, c1, c2, worst = admittance.fit(frequency, measured)
    assert r1 == pytest.approx(18e3, rel=1e-4)
    assert c1 == pytest.approx(36e-12, rel=1e-4)
    assert c2 == pytest.approx(1.9e-12, rel=1e-4)
    assert worst < 1e-6


def test_filter_table_garbled_or_missing_fails():
    for name in ("pump_admittance_ragged.txt", "no_such_table.txt"):
        with pytest.raises(ValueError):
            admittance.read_admittance(CASES / name)


def test_slope_far_and_near_of_a_kinked_curve():
    # 20 fC/ns within 50 ps of zero, 16 fC/ns outside
    offsets = list(range(-400, 401, 50))
    def q(x):
        if abs(x) <= 50:
            return 20e-18 * x
        return (16e-18 * (abs(x) - 50) + 20e-18 * 50) * (1 if x > 0 else -1)
    charges = [q(x) for x in offsets]
    assert charge.slope(offsets, charges, span=50.0) * 1e18 == pytest.approx(20)
    assert charge.far_slope(offsets, charges) * 1e18 == pytest.approx(16)


# trim codes

def test_trim_bits_and_units():
    assert trim_pins.trim_bits(0) == (0, 0, 0)
    assert trim_pins.trim_bits(6) == (0, 1, 1)
    assert trim_pins.trim_bits(1) == (1, 0, 0)
    assert [trim_pins.units(k) for k in trim_pins.CODES] == list(range(7, 15))


@pytest.mark.parametrize("code", [-1, 8, 2.0, True, "3", None])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        trim_pins.trim_bits(code)


def test_trim_sources_set_each_pin():
    text = trim_pins.sources(5, suffix="_5")
    assert text.splitlines() == ["VT0_5 trim0_5 0 {1*vdd}", "VT1_5 trim1_5 0 {0*vdd}", "VT2_5 trim2_5 0 {1*vdd}"]


def test_charge_deck_settles_at_first_offset(tmp_path):
    text = charge.deck("typical", 2, [-50, 0, 50], tmp_path)
    line = next(row for row in text.splitlines() if row.startswith("VFB "))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    falls = [float(values[2 * (1 + 4 * k)]) for k in range(5)]
    assert falls[0] == pytest.approx(charge.FIRST_EDGE - 50e-12)
    assert falls[2] - falls[0] == pytest.approx(2 * charge.PERIOD)
    assert falls[4] - falls[3] == pytest.approx(charge.PERIOD + 50e-12)
    assert "VT1 trim1 0 {1*vdd}" in text and "VT0 trim0 0 {0*vdd}" in text
    assert "meas tran q4 integ" in text and "meas tran q5" not in text
    assert "meas tran q1 " not in text


def test_charge_deck_repeats_each_offset(tmp_path):
    text = charge.deck("typical", 0, [-50, 50], tmp_path, repeat=2)
    line = next(row for row in text.splitlines() if row.startswith("VFB "))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    falls = [float(values[2 * (1 + 4 * k)]) - k * charge.PERIOD for k in range(6)]
    assert [round((f - charge.FIRST_EDGE) * 1e12) for f in falls] == [-50, -50, -50, -50, 50, 50]


def test_charge_deck_unknown_bias_fails(tmp_path):
    with pytest.raises(ValueError):
        charge.deck("typical", 2, [0], tmp_path, bias="ideal16")


def test_cells_from_signoff_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    own = charge.cell_includes(["pfd", "charge_pump"]).splitlines()
    assert [Path(line.split()[1]).name for line in own] == ["pfd.spice", "charge_pump.spice"]
    netlist = tmp_path / "netlist.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert charge.cell_includes(["pfd", "charge_pump"]) == f".include {netlist.resolve()}"


def test_sweep_counts_last_period_of_each_offset(monkeypatch, tmp_path):
    # periods 2 to 7: two for each of three offsets, charges 2, 3, ... fC
    log = "\n".join(f"q{i} = {i}e-15\ndn{i} = 2e-10\nup{i} = 2e-10" for i in range(2, 8))
    monkeypatch.setattr(charge.spice, "run", lambda deck, workdir: log)
    rows = charge.sweep("typical", 1, [-50, 0, 50], tmp_path, repeat=2)
    assert [row["offset_ps"] for row in rows] == [-50, 0, 50]
    assert [row["qnet"] for row in rows] == [pytest.approx(3e-15), pytest.approx(5e-15), pytest.approx(7e-15)]
    single = charge.sweep("typical", 1, [-50, 0, 50, 100, 150, 200], tmp_path)
    assert [row["qnet"] for row in single] == [pytest.approx(k * 1e-15) for k in range(2, 8)]
