import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import MID_CODE, LoopParams  # noqa: E402
from model.plant import TAP_MID, TAP_NONE, Plant, fine_jump  # noqa: E402

PERIOD = 20e-9
MID = 0.64 * 1.8


def run(plant, cycles):
    t = plant.t
    for _ in range(cycles):
        t += PERIOD
        plant.advance(t)


def locked_plant(params=None, band=5, trim=3):
    params = params or LoopParams()
    plant = Plant(params, vc=MID)
    plant.set_codes(band, MID_CODE, 2, trim, TAP_NONE, False)
    plant.advance(0.5 * PERIOD)
    run(plant, 2000)
    return plant


# open loop

def test_free_running_fb_period_is_ratio_over_frequency():
    params = LoopParams()
    plant = Plant(params, vc=1.10)
    for ratio, divide in enumerate(params.ratios):
        plant.set_codes(3, 700, ratio, 3, TAP_NONE, True, fast=True)
        start = len(plant.fb_edges)
        run(plant, 200)
        edges = np.array(plant.fb_edges[start + 2:])
        expected = divide / params.frequency(3, 700, 1.10)
        assert np.diff(edges).mean() == pytest.approx(expected, rel=1e-9)


def test_new_ratio_waits_for_terminal_count():
    params = LoopParams()
    plant = Plant(params, vc=MID)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, True)
    run(plant, 50)
    ring = 1 / params.frequency(5, MID_CODE, MID)
    count = len(plant.fb_edges)
    while len(plant.fb_edges) == count:
        plant.advance(plant.t + 0.1 * ring)
    last = plant.fb_edges[-1]
    # change the ratio a third of the way into a feedback period
    plant.advance(last - params.feedback_delay_s + 4 * ring)
    plant.set_codes(5, MID_CODE, 0, 3, TAP_NONE, True)
    run(plant, 10)
    edges = np.array(plant.fb_edges[count:])
    gaps = np.diff(edges) / ring
    assert edges[0] == last
    assert gaps[0] == pytest.approx(12, abs=1e-6)
    assert gaps[1:] == pytest.approx(8, abs=1e-6)


def test_temperature_ramp_moves_the_frequency_as_the_parameters_say():
    params = LoopParams()
    plant = Plant(params, vc=MID)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, True)
    plant.set_temperature(27.0, 1e5)
    run(plant, 2000)
    edges = np.array(plant.fb_edges[-21:])
    measured = 12 / np.diff(edges).mean()
    temp = plant.temperature(edges.mean())
    assert measured == pytest.approx(params.frequency(5, MID_CODE, MID, temp), rel=1e-6)
    assert measured < params.frequency(5, MID_CODE, MID) * 0.999


# closed loop

def test_lock_has_no_static_error_without_offsets():
    plant = locked_plant()
    assert max(abs(e) for e in plant.errors[-100:]) < 1e-13
    assert abs(plant.vc - MID) < 1e-3


def test_pump_offset_sets_the_static_error():
    params = replace(LoopParams(), pump_offset_s=30e-12)
    plant = locked_plant(params)
    # the loop cancels an offset charge with the opposite timing error
    assert np.mean(plant.errors[-100:]) == pytest.approx(-30e-12, rel=0.02)


def linear_step(params, icp, feedback_gain, times):
    r1, c1, c2 = params.r1, params.c1, params.c2
    series = c1 * c2 / (c1 + c2)
    tf = 1 / (2 * np.pi * params.follower_pole_hz)
    tr = 1 / (2 * np.pi * params.ring_filter_pole_hz)
    d = PERIOD / 2
    num = np.polymul([icp * feedback_gain * r1 * c1, icp * feedback_gain], [d * d / 12, -d / 2, 1])
    den = np.polymul(np.polymul(np.polymul([c1 + c2, 0, 0], [r1 * series, 1]), np.polymul([tf, 1], [tr, 1])),
                     [d * d / 12, d / 2, 1])
    return signal.step(signal.TransferFunction(-den, np.polyadd(den, num)), T=times)[1]


def test_phase_step_follows_the_linear_loop():
    params = LoopParams()
    plant = locked_plant(params)
    count = len(plant.errors)
    step_time = plant.t
    plant.phase += 1e-9 * plant.frequency_now()
    run(plant, 250)
    times = np.array(plant.error_times[count:]) - step_time
    errors = np.array(plant.errors[count:])
    feedback_gain = (params.frequency(5, MID_CODE, MID + 1e-3) - params.frequency(5, MID_CODE, MID)) / 1e-3 / 12
    expected = 1e-9 * linear_step(params, params.icp[3], feedback_gain, times)
    # the sampled loop parts from the continuous one over the first few cycles
    later = times > 0.3e-6
    assert np.max(np.abs(errors[later] - expected[later])) < 20e-12
    # the first error is the whole step, fb early
    assert errors[0] == pytest.approx(-1e-9, abs=2e-12)


def test_wrong_pump_sign_is_not_a_loop():
    params = replace(LoopParams(), icp=[-i for i in LoopParams().icp])
    plant = Plant(params, vc=MID)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, False)
    plant.advance(0.5 * PERIOD)
    plant.phase += 0.5e-9 * plant.frequency_now()
    run(plant, 500)
    assert abs(plant.vc - MID) > 0.05


# preset and comparators

def test_preset_settles_like_the_bench():
    params = LoopParams()
    plant = Plant(params, vc=0.50 * 1.8)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_MID, True)
    settled = None
    for cycle in range(600):
        plant.advance((cycle + 1) * PERIOD)
        if settled is None and abs(plant.vc - MID) < 5e-3:
            settled = plant.t
    # the preset bench gives 6.5 us from 0.50 of vdd at typical
    assert 5.5e-6 < settled < 7.5e-6
    assert abs(plant.vc - MID) < 1e-3


def test_comparators_have_hysteresis():
    params = LoopParams()
    plant = Plant(params, vc=MID)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, True)
    for vc, expected in ((MID + 0.002, 0b00111), (MID - 0.005, 0b00111), (MID - 0.011, 0b00011),
                         (MID - 0.005, 0b00011), (0.79 * 1.8, 0b11111), (0.49 * 1.8, 0b00000)):
        plant.vc = plant.vz = vc
        plant.advance(plant.t + PERIOD)
        assert plant.win == expected, f"vc {vc:.4f}: {plant.win:05b}"


# fine code

def test_fine_jump_lookup():
    params = replace(LoopParams(), fine_jump_s={"63-64": 2e-12, "127-128": 5e-12, "511-512": 9e-12})
    assert fine_jump(params, 63, 64) == 2e-12
    assert fine_jump(params, 64, 63) == -2e-12
    assert fine_jump(params, 191, 192) == 2e-12
    assert fine_jump(params, 255, 256) == 5e-12
    assert fine_jump(params, 512, 511) == -9e-12
    assert fine_jump(params, 10, 11) == 0.0
    assert fine_jump(params, 63, 65) == 0.0


def held_plant(params, fine=600):
    """Open loop at a fixed vc, fine settled at the given code."""
    plant = Plant(params, vc=MID)
    plant.set_codes(5, fine, 2, 3, TAP_NONE, True, fast=True)
    run(plant, 50)
    plant.set_codes(5, fine, 2, 3, TAP_NONE, True)
    return plant


def ring_cycles_after(plant, times):
    """Ring cycles from now to each of the given times ahead, read from the fb edges (ratio 12)."""
    start, phase, count = plant.t, plant.phase, len(plant.fb_edges)
    run(plant, int(max(times) / PERIOD) + 3)
    edges = np.array(plant.fb_edges[count:]) - plant.params.feedback_delay_s - start
    cycles = 12 * np.arange(1, len(edges) + 1) - phase
    return np.interp(times, edges, cycles)


def fine_step_answer(f_old, f_new, tau, t):
    """Ring cycles over t after a step from f_old to f_new through a first-order lag."""
    return f_new * t + (f_old - f_new) * tau * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("tau", [0.7e-6, 1.4e-6])
def test_fine_step_arrives_through_the_lag(tau):
    params = replace(LoopParams(), tau_fine=tau)
    plant = held_plant(params)
    f_old = plant.frequency_now()
    plant.set_codes(5, 620, 2, 3, TAP_NONE, True)
    f_new = params.frequency(5, 620, MID)
    # continuous at the change, then the exponential answer
    assert plant.frequency_now() == pytest.approx(f_old, rel=1e-12)
    run(plant, round(tau / PERIOD))
    assert (plant.frequency_now() - f_new) / (f_old - f_new) == pytest.approx(np.exp(-1.0), rel=1e-3)

    plant = held_plant(params)
    plant.set_codes(5, 620, 2, 3, TAP_NONE, True)
    times = np.array([0.2, 0.7, 1.5, 3.0]) * 1e-6
    cycles = ring_cycles_after(plant, times)
    expected = fine_step_answer(f_old, f_new, tau, times)
    # the lag holds back several ring cycles: 0.05 of one catches a factor of 2 in tau
    assert cycles == pytest.approx(expected, abs=0.05)
    assert abs(fine_step_answer(f_old, f_new, 2 * tau, times[-1]) - expected[-1]) > 1


def test_fine_fast_bypasses_the_lag():
    params = LoopParams()
    plant = held_plant(params)
    f_old = plant.frequency_now()
    plant.set_codes(5, 620, 2, 3, TAP_NONE, True, fast=True)
    f_new = params.frequency(5, 620, MID)
    run(plant, 1)
    share = (plant.frequency_now() - f_new) / (f_old - f_new)
    assert share == pytest.approx(np.exp(-PERIOD / params.tau_fine_fast), rel=1e-3)

    # fine_fast falls early: what is left goes on with tau_fine
    plant = held_plant(params)
    plant.set_codes(5, 620, 2, 3, TAP_NONE, True, fast=True)
    plant.advance(plant.t + params.tau_fine_fast)
    plant.set_codes(5, 620, 2, 3, TAP_NONE, True)
    left = (plant.frequency_now() - f_new) / (f_old - f_new)
    assert left == pytest.approx(np.exp(-1.0), rel=1e-3)
    plant.advance(plant.t + params.tau_fine)
    assert (plant.frequency_now() - f_new) / (f_old - f_new) == pytest.approx(left * np.exp(-1.0), rel=1e-2)


@pytest.mark.parametrize("fast", [False, True])
def test_code_change_jump_is_a_kick_through_the_lag(fast):
    jump = -26e-12
    params = replace(LoopParams(), fine_jump_s={"600-601": jump})
    plain, kicked = held_plant(LoopParams()), held_plant(params)
    plain.set_codes(5, 601, 2, 3, TAP_NONE, True, fast=fast)
    kicked.set_codes(5, 601, 2, 3, TAP_NONE, True, fast=fast)
    # nothing at the moment of the change
    assert kicked.phase == plain.phase
    tau = params.tau_fine_fast if fast else params.tau_fine
    start, count = plain.t, len(plain.fb_edges)
    run(plain, round(10 * tau / PERIOD) + 2)
    run(kicked, round(10 * tau / PERIOD) + 2)
    plain_edges = np.array(plain.fb_edges[count:])
    kicked_edges = np.array(kicked.fb_edges[count:])
    # each edge moves by the share of the jump that the lag has let through
    since = plain_edges - params.feedback_delay_s - start
    expected = jump * (1 - np.exp(-since / tau))
    assert plain_edges - kicked_edges == pytest.approx(expected, rel=1e-3, abs=0.01e-12)
    assert plain_edges[-1] - kicked_edges[-1] == pytest.approx(jump, rel=1e-3)


def test_former_field_name_sets_the_lag():
    assert LoopParams(dac_tau_s=1.2e-6).tau_fine == 1.2e-6
    assert LoopParams(dac_tau_s=0.0).tau_fine == 0.76e-6


# garbled fine path fields

@pytest.mark.parametrize("change, message", [
    ({"tau_fine": -0.7e-6}, "tau_fine must be a positive"),
    ({"tau_fine": "0.7u"}, "tau_fine must be a positive"),
    ({"tau_fine_fast": None}, "tau_fine_fast must be a positive"),
    ({"tau_fine_fast": 1e-6}, "not below tau_fine"),
    ({"fine_step_worst": float("nan")}, "fine_step_worst"),
    ({"fine_jump_s": {"63to64": 1e-12}}, "fine_jump_s entry"),
    ({"fine_jump_s": {"63-64": "fast"}}, "fine_jump_s entry"),
    ({"drift_hot": [1.2] * 7}, "drift_hot must hold one positive share for each of 8"),
    ({"drift_cold": [0.85] * 7 + [-1.0]}, "drift_cold"),
])
def test_garbled_fine_path_field_fails(change, message):
    with pytest.raises(ValueError, match=message):
        Plant(replace(LoopParams(), **change), vc=MID)


def test_missing_field_fails_a_complete_load(tmp_path):
    path = tmp_path / "params.json"
    LoopParams().to_json(path)
    assert LoopParams.from_json(path, complete=True) == LoopParams()
    data = json.loads(path.read_text())
    del data["tau_fine"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="lacks LoopParams fields tau_fine"):
        LoopParams.from_json(path, complete=True)


# drift by band

def test_each_band_drifts_by_its_own_share():
    params = replace(LoopParams(), drift_cold=[0.80 + 0.01 * b for b in range(8)],
                     drift_hot=[1.30 - 0.02 * b for b in range(8)])
    for band in (2, 6):
        f = params.frequency(band, MID_CODE, MID)
        assert params.frequency(band, MID_CODE, MID, 125.0) / f == pytest.approx(1.30 - 0.02 * band)
        assert params.frequency(band, MID_CODE, MID, -40.0) / f == pytest.approx(0.80 + 0.01 * band)
    # the plant follows the band it runs in
    plant = Plant(params, vc=MID, temp=125.0)
    plant.set_codes(6, MID_CODE, 2, 3, TAP_NONE, True)
    run(plant, 100)
    edges = np.array(plant.fb_edges[-11:])
    assert 12 / np.diff(edges).mean() == pytest.approx(params.frequency(6, MID_CODE, MID) * 1.18, rel=1e-6)


def test_snapshot_restore_repeats_the_edges():
    plant = locked_plant()
    snap = plant.snapshot()
    run(plant, 30)
    first = list(plant.fb_edges[-30:])
    plant.restore(snap)
    run(plant, 30)
    assert list(plant.fb_edges[-30:]) == first


@pytest.mark.parametrize("pumping", ["up", "dn"])
def test_free_stretch_matches_the_network_integrated(pumping):
    from scipy.integrate import solve_ivp

    params = LoopParams()
    plant = Plant(params, vc=MID)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, False)
    plant.vc, plant.vz, plant.vf, plant.vr = 1.16, 1.14, 1.15, 1.13
    setattr(plant, pumping, True)
    start = (plant.vc, plant.vz, plant.vf, plant.vr, plant.phase)
    span = 5e-9
    plant.advance(span)
    assert len(plant.fb_edges) == 0

    current = params.icp[3] if pumping == "up" else -params.icp[3]
    temp = plant.temperature()

    def slopes(_, state):
        vc, vz, vf, vr, _phase = state
        return [(current - (vc - vz) / params.r1) / params.c2, (vc - vz) / (params.r1 * params.c1),
                (vc - vf) / plant.tau_follower, (vf - vr) / plant.tau_ring,
                plant.f_lin + plant.k_v * (vr - plant.v_lin) + plant.k_t * (temp - plant.temp_lin)]

    solved = solve_ivp(slopes, (0.0, span), start, method="DOP853", rtol=1e-12, atol=1e-15)
    expected = solved.y[:, -1]
    moved = [plant.vc, plant.vz, plant.vf, plant.vr]
    assert moved == pytest.approx(expected[:4], abs=1e-9)
    assert [m - s for m, s in zip(moved, start)] == pytest.approx(list(expected[:4] - start[:4]), rel=1e-6)
    assert plant.phase == pytest.approx(expected[4], rel=1e-9)


# band steps and point loads through the same lag, where the cell passes them through it

@pytest.mark.parametrize("codes", [(6, 600, 2, 3), (4, 700, 1, 5)], ids=["band step", "point load"])
def test_band_step_and_point_load_arrive_through_the_lag(codes):
    params = LoopParams(band_lag=True)
    band, fine, ratio, trim = codes
    shares = {}
    for fast, tau in ((False, params.tau_fine), (True, params.tau_fine_fast)):
        plant = held_plant(params)
        f_old = plant.frequency_now()
        plant.set_codes(band, fine, ratio, trim, TAP_NONE, True, fast=fast)
        f_new = params.frequency(band, fine, MID)
        assert plant.frequency_now() == pytest.approx(f_old, rel=1e-12)
        start = plant.t
        left = {}
        for after in sorted((tau, 3 * params.tau_fine_fast)):
            plant.advance(start + after)
            left[after] = (plant.frequency_now() - f_new) / (f_old - f_new)
        # 63 % of the way at one time constant
        assert left[tau] == pytest.approx(np.exp(-1.0), rel=1e-3)
        shares[fast] = left[3 * params.tau_fine_fast]
    # fine_fast shorts the lag: nearly there after three shorted time constants, barely moved without it
    assert shares[True] == pytest.approx(np.exp(-3.0), rel=1e-3)
    assert shares[False] == pytest.approx(np.exp(-3 * params.tau_fine_fast / params.tau_fine), rel=1e-3)


def test_first_codes_place_the_plant_without_the_lag():
    plant = Plant(LoopParams(band_lag=True), vc=MID)
    plant.set_codes(6, 700, 2, 3, TAP_NONE, True)
    assert plant.dac == 0.0
    assert plant.frequency_now() == pytest.approx(LoopParams(band_lag=True).frequency(6, 700, MID), rel=1e-12)


# Kvco over temperature

@pytest.mark.parametrize("cold, hot", [(1.25, 0.80), (0.80, 1.25)])
def test_kvco_follows_temperature_apart_from_the_drift(cold, hot):
    params = replace(LoopParams(), drift_cold=[0.85] * 8, drift_hot=[1.20] * 8, kvco_cold=[cold] * 8,
                     kvco_hot=[hot] * 8)

    def slope(temp):
        return (params.frequency(5, MID_CODE, MID + 1e-3, temp) - params.frequency(5, MID_CODE, MID - 1e-3, temp)) \
            / 2e-3

    at_corner = slope(27.0)
    assert slope(-40.0) / at_corner == pytest.approx(cold, rel=1e-6)
    assert slope(125.0) / at_corner == pytest.approx(hot, rel=1e-6)
    # linear in temperature on each side of the corner's
    assert slope(-6.5) / at_corner == pytest.approx(1 + 0.5 * (cold - 1), rel=1e-6)
    assert slope(76.0) / at_corner == pytest.approx(1 + 0.5 * (hot - 1), rel=1e-6)
    # the frequency at the middle tap still moves by the drift alone
    middle = params.frequency(5, MID_CODE, MID)
    assert params.frequency(5, MID_CODE, MID, -40.0) / middle == pytest.approx(0.85, rel=1e-12)
    assert params.frequency(5, MID_CODE, MID, 125.0) / middle == pytest.approx(1.20, rel=1e-12)

    # the plant's oscillator takes the same gain
    plant = Plant(params, vc=MID, temp=125.0)
    plant.set_codes(5, MID_CODE, 2, 3, TAP_NONE, True)
    plant.advance(PERIOD)
    assert plant.k_v / at_corner == pytest.approx(hot, rel=1e-3)


def test_kvco_equal_to_the_drift_scales_the_whole_curve():
    params = LoopParams()
    for vc in (0.95, MID, 1.35):
        scaled = params.frequency(5, MID_CODE, vc) * 0.93
        assert params.frequency(5, MID_CODE, vc, 125.0) == pytest.approx(scaled, rel=1e-12)


@pytest.mark.parametrize("change", [{"kvco_hot": [1.1] * 7}, {"kvco_cold": [0.9] * 7 + [0.0]},
                                    {"kvco_cold": None}])
def test_garbled_kvco_table_fails(change):
    with pytest.raises(ValueError, match="kvco_"):
        Plant(replace(LoopParams(), **change), vc=MID)


def test_band_step_lands_at_once_without_the_band_lag():
    params = LoopParams()
    plant = held_plant(params)
    plant.set_codes(6, plant.fine, 2, 3, TAP_NONE, True, fast=False)
    assert plant.dac == 0.0
    assert plant.frequency_now() == pytest.approx(params.frequency(6, plant.fine, MID), rel=1e-12)
