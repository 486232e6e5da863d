import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "pump"))

import gain  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_near_figures_of_a_line():
    # 12 uA with the zero 15 ps after ref; far points must not count
    offsets = [-400, -50, -25, 0, 25, 50, 400]
    charges = [12e-6 * (x - 15) * 1e-12 for x in offsets]
    charges[0] = charges[-1] = 0.0
    slope, crossing = gain.near_figures(offsets, charges)
    assert slope == pytest.approx(12e-6)
    assert crossing == pytest.approx(15e-12)


def test_near_figures_lead_of_either_sign():
    offsets = [-50, -25, 0, 25, 50]
    early = gain.near_figures(offsets, [9e-6 * (x + 30) * 1e-12 for x in offsets])
    late = gain.near_figures(offsets, [18e-6 * (x - 30) * 1e-12 for x in offsets])
    assert early == (pytest.approx(9e-6), pytest.approx(-30e-12))
    assert late == (pytest.approx(18e-6), pytest.approx(30e-12))


def test_near_figures_swapped_sign_fails():
    offsets = [-50, -25, 0, 25, 50]
    with pytest.raises(ValueError):
        gain.near_figures(offsets, [-10e-6 * x * 1e-12 for x in offsets])


def test_near_figures_crossing_outside_span_fails():
    offsets = [-50, -25, 0, 25, 50]
    with pytest.raises(ValueError):
        gain.near_figures(offsets, [10e-6 * (x + 80) * 1e-12 for x in offsets])


def test_near_figures_too_few_points_fails():
    with pytest.raises(ValueError):
        gain.near_figures([-100, 0, 100], [-1e-15, 0.1e-15, 1e-15])


def test_leak_log_parsed():
    leak, ib = gain.parse_leak((CASES / "pump_leak_log.txt").read_text())
    assert leak[0] == pytest.approx(-1.23e-9)
    assert leak[7] == pytest.approx(2.05e-9)
    assert ib == [pytest.approx(12.79e-6)] * 8


def test_leak_log_short_or_missing_fails():
    with pytest.raises(ValueError):
        gain.parse_leak((CASES / "pump_leak_log_short.txt").read_text())
    with pytest.raises(ValueError):
        gain.parse_leak("")


def test_no_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ValueError):
        gain.pump_figures(tmp_path)


def test_leak_deck_has_every_code(tmp_path):
    text = gain.leak_deck("typical", tmp_path)
    for code in range(8):
        assert f"XCP{code} up upb dn dnb vc{code} ibp{code} trim0_{code} trim1_{code} trim2_{code}" in text
        assert f"print i(VVC{code}) i(VIB{code})" in text
    assert "VT2_6 trim2_6 0 {1*vdd}" in text
