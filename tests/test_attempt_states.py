import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "attempts"))
import ring_states  # noqa: E402


def wave(low, high, f=200e6, stop=100e-9, step=10e-12):
    t = np.arange(0, stop, step)
    return t, low + (high - low) * (0.5 + 0.5 * np.sin(2 * np.pi * f * t))


def test_full_swing_crosses_every_cycle():
    t, v = wave(0.0, 1.89)
    figures = ring_states.swing_figures(t, v, 0.945)
    assert figures["low_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["high_v"] == pytest.approx(1.89, abs=1e-3)
    # 40 ns of a 200 MHz wave
    assert figures["cycles"] in (7, 8, 9)
    assert figures["cycles_crossing"] == figures["cycles"]
    assert figures["every_cycle_crosses"]


def test_swing_short_of_mid_supply_crosses_no_cycle():
    t, v = wave(1.02, 1.77)
    figures = ring_states.swing_figures(t, v, 0.945)
    assert figures["low_v"] == pytest.approx(1.02, abs=1e-3)
    assert figures["cycles"] >= 7
    assert figures["cycles_crossing"] == 0
    assert not figures["every_cycle_crosses"]


def test_swing_reads_only_the_tail():
    t, v = wave(0.0, 1.89)
    # full swing early, a small swing above mid-supply over the last half
    late = t > 50e-9
    v[late] = 1.3 + 0.2 * np.sin(2 * np.pi * 200e6 * t[late])
    figures = ring_states.swing_figures(t, v, 0.945)
    assert figures["low_v"] > 1.0
    assert figures["cycles_crossing"] == 0


def test_missing_or_garbled_waveform_fails():
    with pytest.raises(ValueError):
        ring_states.swing_figures([], [], 0.9)
    t, v = wave(0.0, 1.8)
    with pytest.raises(ValueError):
        ring_states.swing_figures(t, v[:-1], 0.9)
    v[5] = np.nan
    with pytest.raises(ValueError):
        ring_states.swing_figures(t, v, 0.9)


def test_state_text():
    assert ring_states.parse_state("7,0.72,512") == (7, 0.72, 512)
    for text in ("7,0.72", "8,0.5,0", "0,0.6,1024", "a,b,c"):
        with pytest.raises(ValueError):
            ring_states.parse_state(text)
