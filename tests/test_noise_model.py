import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

OFFSET = 10 ** np.linspace(3, 8, 51)
PHASES = 64
GRID = np.arange(PHASES) / PHASES


def flat(value, phases=PHASES):
    return np.full((phases, OFFSET.size), value)


# one current through a cycle

def test_white_current_gives_white_frequency_noise_of_the_closed_form():
    h0, s0 = 3e13, 4e-24
    thermal, flicker = noise.device_phase_psd(OFFSET, np.full(PHASES, h0), flat(s0), flat(0.0))
    assert np.allclose(thermal, h0 ** 2 * s0 / (2 * np.pi * OFFSET) ** 2, rtol=1e-12)
    assert np.all(flicker == 0)
    # -20 dB a decade
    slope = np.diff(noise.dbc(thermal)) / np.diff(np.log10(OFFSET))
    assert np.allclose(slope, -20, atol=1e-9)


def test_twice_the_isf_gives_four_times_the_noise():
    isf = 1e13 + 5e13 * np.sin(2 * np.pi * GRID)
    flick = flat(1e-21) * (1e3 / OFFSET)
    one = noise.device_phase_psd(OFFSET, isf, flat(1e-24), flick)
    two = noise.device_phase_psd(OFFSET, 2 * isf, flat(1e-24), flick)
    assert np.allclose(two[0], 4 * one[0])
    assert np.allclose(two[1], 4 * one[1])
    assert np.allclose(noise.dbc(two[0]) - noise.dbc(one[0]), 10 * np.log10(4))


def test_flicker_reaches_the_phase_only_through_the_isf_mean():
    flick = flat(1e-20) * (1e3 / OFFSET)
    _, zero_mean = noise.device_phase_psd(OFFSET, 6e13 * np.sin(2 * np.pi * GRID), flat(0.0), flick)
    assert np.all(zero_mean < 1e-12 * np.max(flick[0] * (6e13) ** 2 / (2 * np.pi * OFFSET) ** 2))
    mean = 2e12
    _, coherent = noise.device_phase_psd(OFFSET, mean + 6e13 * np.sin(2 * np.pi * GRID), flat(0.0), flick)
    assert np.allclose(coherent, mean ** 2 * flick[0] / (2 * np.pi * OFFSET) ** 2, rtol=1e-9)


def test_noise_that_flows_only_where_the_isf_is_zero_does_nothing():
    isf = np.where(GRID < 0.5, 4e13, 0.0)
    noisy = np.where(GRID[:, None] >= 0.5, 1e-22, 0.0) * np.ones((1, OFFSET.size))
    thermal, flicker = noise.device_phase_psd(OFFSET, isf, noisy, noisy)
    assert np.all(thermal == 0) and np.all(flicker == 0)


def test_device_noise_of_the_wrong_shape_or_sign_fails():
    with pytest.raises(ValueError):
        noise.device_phase_psd(OFFSET, np.ones(PHASES), flat(1.0, PHASES - 1), flat(0.0))
    with pytest.raises(ValueError):
        noise.device_phase_psd(OFFSET, np.ones(PHASES), -flat(1.0), flat(0.0))


def test_a_device_moves_the_phase_by_its_drain_isf_less_its_source_isf():
    phase = np.arange(24) / 24
    drain = 5e13 * np.cos(2 * np.pi * phase)
    devices = {"M1": {"drain": "a", "source": "b", "phase": GRID, "total": flat(2e-24), "flicker": flat(0.0)}}
    same = noise.ring_phase_psd(OFFSET, {"a": (phase, drain), "b": (phase, drain)}, devices)
    assert np.all(same[0] == 0)
    to_supply = noise.ring_phase_psd(OFFSET, {"a": (phase, drain)}, devices)
    swapped = dict(devices)
    swapped["M1"] = dict(devices["M1"], drain="b", source="a")
    from_supply = noise.ring_phase_psd(OFFSET, {"a": (phase, drain)}, swapped)
    assert np.allclose(to_supply[0], from_supply[0])
    expected = np.mean((5e13 * np.cos(2 * np.pi * np.arange(256) / 256)) ** 2) * 2e-24
    # 24 samples of a cosine, linearly interpolated, lose about 1 % of its power
    assert np.allclose(to_supply[0], expected / (2 * np.pi * OFFSET) ** 2, rtol=0.02)


def test_periodic_resample_wraps_and_takes_either_order():
    phase = np.arange(16) / 16
    values = np.sin(2 * np.pi * phase)
    grid = np.array([0.0, 0.25, 0.97, 0.999])
    forward = noise.periodic_resample(phase, values, grid)
    backward = noise.periodic_resample(phase[::-1], values[::-1], grid)
    assert np.allclose(forward, backward)
    assert forward[1] == pytest.approx(1.0)
    # between the last sample (15/16) and the first one again
    assert forward[3] == pytest.approx(np.interp(0.999, [15 / 16, 1.0], [values[-1], values[0]]))
    with pytest.raises(ValueError):
        noise.periodic_resample([0.1, 0.1, 0.5], [1, 2, 3], grid)


# pump gating

def test_gated_white_noise_keeps_the_duty_share():
    source_freq = 10 ** np.linspace(3, 11, 81)
    duty = 0.0125
    gated = noise.gated_psd(OFFSET, source_freq, np.full(source_freq.size, 1e-22), duty, 50e6)
    assert np.allclose(gated, duty * 1e-22, rtol=0.02)


def test_gated_slow_noise_keeps_the_duty_squared():
    source_freq = 10 ** np.linspace(3, 11, 81)
    slow = 1e-20 * (1e3 / source_freq) ** 2
    duty = 0.0125
    gated = noise.gated_psd(OFFSET, source_freq, slow, duty, 50e6)
    low = OFFSET < 1e6
    assert np.allclose(gated[low], duty ** 2 * 1e-20 * (1e3 / OFFSET[low]) ** 2, rtol=0.01)


def test_gating_needs_a_duty_in_range():
    with pytest.raises(ValueError):
        noise.gated_psd(OFFSET, OFFSET, OFFSET, 0.0, 50e6)
    with pytest.raises(ValueError):
        noise.gated_psd(OFFSET, OFFSET, OFFSET, 1.5, 50e6)


# integration

def test_integral_of_a_flat_spectrum():
    assert noise.integrate(OFFSET, np.full(OFFSET.size, 2e-12), 1e4, 2.5e7) == pytest.approx(2e-12 * (2.5e7 - 1e4))
    jitter = noise.rms_jitter(OFFSET, np.full(OFFSET.size, 2e-12), 600e6)
    assert jitter == pytest.approx(np.sqrt(2e-12 * (25e6 - 10e3)) / (2 * np.pi * 600e6))


def test_integral_of_a_power_law_is_exact():
    psd = 1e-2 / OFFSET ** 2
    assert noise.integrate(OFFSET, psd, 1e4, 2.5e7) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 2.5e7), rel=1e-9)
    psd = 1e-2 / OFFSET
    assert noise.integrate(OFFSET, psd, 1e4, 2.5e7) == pytest.approx(1e-2 * np.log(2.5e7 / 1e4), rel=1e-9)


def test_integration_refuses_a_band_off_the_grid_or_a_bad_spectrum():
    with pytest.raises(ValueError):
        noise.integrate(OFFSET, np.ones(OFFSET.size), 1e2, 1e6)
    with pytest.raises(ValueError):
        noise.integrate(OFFSET, np.zeros(OFFSET.size), 1e4, 1e6)
    with pytest.raises(ValueError):
        noise.integrate(OFFSET[::-1], np.ones(OFFSET.size), 1e4, 1e6)


def test_dbc_is_half_the_phase_psd():
    assert noise.dbc(2.0) == pytest.approx(0.0)
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


# closed loop

def first_order(fc):
    return fc / (1j * OFFSET)


def spectra(sources, vc_to_phase=None):
    return noise.NoiseSpectra("typical", OFFSET, 600e6, sources, vc_to_phase)


def test_closed_loop_high_passes_oscillator_noise_as_the_closed_form():
    a, fc = 1e2, 1e6
    result = noise.closed_loop(spectra({"ring": ("phase", a / OFFSET ** 2)}), first_order(fc))
    assert np.allclose(result["ring"], a / (OFFSET ** 2 + fc ** 2), rtol=1e-12)
    jitter = noise.report(spectra({"ring": ("phase", a / OFFSET ** 2)}), first_order(fc))["jitter_s"]["total"]
    exact = np.sqrt(a / fc * (np.arctan(25e6 / fc) - np.arctan(10e3 / fc))) / (2 * np.pi * 600e6)
    assert jitter == pytest.approx(exact, rel=2e-3)


def test_vc_sources_go_through_vc_to_phase():
    kvco = 2 * np.pi * 400e6
    path = kvco / (1j * 2 * np.pi * OFFSET)
    noisy = spectra({"r1": ("vc", np.full(OFFSET.size, 3e-16))}, path)
    open_loop = noise.open_loop(noisy)["r1"]
    assert np.allclose(open_loop, 3e-16 * (400e6 / OFFSET) ** 2)
    other = noise.open_loop(noisy, 2 * path)["r1"]
    assert np.allclose(other, 4 * open_loop)
    with pytest.raises(ValueError):
        noise.open_loop(spectra({"r1": ("vc", np.ones(OFFSET.size))}))


def test_total_is_the_sum_of_the_sources():
    result = noise.closed_loop(spectra({"a": ("phase", np.full(OFFSET.size, 1e-12)),
                                        "b": ("phase", np.full(OFFSET.size, 3e-12))}), np.zeros(OFFSET.size))
    assert np.allclose(result["total"], 4e-12)


def test_spectra_check_their_shapes_and_kinds(tmp_path):
    with pytest.raises(ValueError):
        spectra({"a": ("phase", np.ones(3))})
    with pytest.raises(ValueError):
        spectra({"a": ("current", np.ones(OFFSET.size))})
    with pytest.raises(ValueError):
        noise.closed_loop(spectra({"a": ("phase", np.ones(OFFSET.size))}), np.ones(3))
    original = spectra({"a": ("phase", np.linspace(1, 2, OFFSET.size)), "b": ("vc", np.ones(OFFSET.size))},
                       np.linspace(1, 2, OFFSET.size) * (1 - 1j))
    original.to_json(tmp_path / "s.json")
    back = noise.NoiseSpectra.from_json(tmp_path / "s.json")
    assert np.allclose(back.sources["a"][1], original.sources["a"][1])
    assert np.allclose(back.vc_to_phase, original.vc_to_phase)
    assert back.sources["b"][0] == "vc"
