import collections
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop, continuous_step, phase_step  # noqa: E402

PLAN = Loop(icp=16e-6, kvco=300e6, ratio=12, r1=18e3, c1=36e-12, c2=1.9e-12,
            follower_pole_hz=40e6, ring_filter_pole_hz=20e6)


def second_order(icp=20e-6, kvco=400e6, ratio=12, r1=18e3, c1=36e-12):
    # no C2, no poles after the filter and no delay: the textbook type-2 loop
    return Loop(icp=icp, kvco=kvco, ratio=ratio, r1=r1, c1=c1, c2=1e-20,
                follower_pole_hz=1e16, ring_filter_pole_hz=1e16, f_ref=1e16)


def closed_form(loop):
    k = loop.icp * loop.kvco / (loop.ratio * loop.c1)
    wz = 1 / (loop.r1 * loop.c1)
    wn = np.sqrt(k)
    zeta = wn / (2 * wz)
    w3 = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wc2 = (k ** 2 / wz ** 2 + np.sqrt(k ** 4 / wz ** 4 + 4 * k ** 2)) / 2
    wc = np.sqrt(wc2)
    return w3 / (2 * np.pi), wc / (2 * np.pi), np.degrees(np.arctan(wc / wz))


# frequency domain

@pytest.mark.parametrize("icp", [10e-6, 20e-6, 40e-6])
def test_second_order_loop_matches_the_closed_form(icp):
    loop = second_order(icp=icp)
    bandwidth, crossover, margin = closed_form(loop)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-4)
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=1e-4)


def test_bandwidth_follows_the_pump_and_not_the_other_way():
    low = second_order(icp=10e-6)
    high = second_order(icp=20e-6)
    assert high.bandwidth_hz() > 1.5 * low.bandwidth_hz()
    assert high.phase_margin_deg() > low.phase_margin_deg()


def test_each_pole_and_the_delay_take_their_phase_at_crossover():
    bare = replace(PLAN, follower_pole_hz=1e16, ring_filter_pole_hz=1e16, f_ref=1e16)
    fc = bare.crossover_hz()
    lost = np.degrees(np.arctan(fc / 40e6) + np.arctan(fc / 20e6)) + 360 * fc * 0.5 / 50e6
    # the extra lag also moves the crossover a little, so compare at the new crossover
    fc_full = PLAN.crossover_hz()
    lost_full = np.degrees(np.arctan(fc_full / 40e6) + np.arctan(fc_full / 20e6)) + 360 * fc_full * 0.5 / 50e6
    margin_bare_at_full = 180 + bare.open_loop_phase_deg(fc_full)
    assert PLAN.phase_margin_deg() == pytest.approx(margin_bare_at_full - lost_full, abs=1e-6)
    assert 3 < lost < 10


def test_plan_loop_lands_near_the_planned_figures():
    # the plan gives 1.1 MHz crossover, 1.96 MHz bandwidth and 56 degrees
    assert PLAN.crossover_hz() == pytest.approx(1.1e6, rel=0.03)
    assert PLAN.bandwidth_hz() == pytest.approx(1.96e6, rel=0.03)
    assert PLAN.phase_margin_deg() == pytest.approx(56, abs=1)


def test_phase_is_continuous_where_the_complex_angle_wraps():
    f = np.logspace(4, 7.3, 400)
    unwrapped = np.degrees(np.unwrap(np.angle(PLAN.open_loop(f))))
    summed = PLAN.open_loop_phase_deg(f)
    assert unwrapped[-1] < -180
    assert np.allclose(summed, unwrapped, atol=1e-6)


def test_loop_without_unity_crossing_fails():
    with pytest.raises(ValueError):
        replace(PLAN, icp=1e-18).crossover_hz()


# noise shaping

def test_reference_passes_at_low_frequency_times_the_ratio():
    assert abs(PLAN.reference_to_output(1e3)) == pytest.approx(12, rel=1e-3)
    assert abs(PLAN.reference_to_output(40e6)) < 0.5


def test_oscillator_is_high_passed():
    assert abs(PLAN.oscillator_to_output(1e3)) < 1e-3
    assert abs(PLAN.oscillator_to_output(40e6)) == pytest.approx(1, rel=0.05)


def test_pump_current_referred_through_its_gain():
    assert abs(PLAN.pump_current_to_output(1e3)) == pytest.approx(2 * np.pi * 12 / 16e-6, rel=1e-3)


def test_r1_noise_is_band_pass():
    low, middle, high = (abs(PLAN.r1_voltage_to_output(f)) for f in (1e3, 1e6, 1e9))
    assert middle > 100 * low and middle > 100 * high


# phase step

def brute_force(loop, step, cycles, dt=1e-12):
    """Fixed-step Euler run of the same loop with an ideal PFD, for comparison."""
    period = 1 / loop.f_ref
    f_vco = loop.ratio * loop.f_ref
    wf, wr = 2 * np.pi * loop.follower_pole_hz, 2 * np.pi * loop.ring_filter_pole_hz
    v1 = vc = vf = vr = phi = 0.0
    lag = int(round(loop.feedback_delay_s / dt))
    history = collections.deque([0.0] * (lag + 1), maxlen=lag + 1)
    up = down = False
    t_ref = t_fb = None
    n = 1
    offsets = []
    k = 0
    while n <= cycles:
        t = k * dt
        if t_ref is None and t >= n * period - 1e-15:
            t_ref, up = t, True
        if t_fb is None and f_vco * (t - step) + history[0] >= n * loop.ratio:
            t_fb, down = t, True
        if up and down:
            offsets.append(t_fb - t_ref)
            up = down = False
            t_ref = t_fb = None
            n += 1
        current = loop.icp * (up - down)
        dv1 = (vc - v1) / (loop.r1 * loop.c1)
        dvc = (current - (vc - v1) / loop.r1) / loop.c2
        v1, vc, vf, vr = v1 + dv1 * dt, vc + dvc * dt, vf + wf * (vc - vf) * dt, vr + wr * (vf - vr) * dt
        phi += loop.kvco * vr * dt
        history.append(phi)
        k += 1
    return np.array(offsets)


def test_phase_step_matches_a_fine_fixed_step_run():
    loop = replace(PLAN, feedback_delay_s=0.5e-9)
    _, offsets = phase_step(loop, 1e-9, 12)
    reference = brute_force(loop, 1e-9, 12)
    assert np.max(np.abs(offsets - reference)) < 2e-12
    # a factor of 2 in the pump is far outside that
    _, doubled = phase_step(replace(loop, icp=2 * loop.icp), 1e-9, 12)
    assert np.max(np.abs(doubled - reference)) > 50e-12


def test_phase_step_starts_at_the_step_and_settles():
    times, offsets = phase_step(PLAN, 1e-9, 200)
    # the oscillator speeds up while the first up pulse is on, so its end comes a little early
    assert offsets[0] == pytest.approx(1e-9, abs=1e-14)
    assert times[1] - times[0] == pytest.approx(20e-9)
    assert offsets[1] < offsets[0]
    assert abs(offsets[-1]) < 1e-12


def test_phase_step_mirrors_for_a_linear_pump():
    # An up pulse ends at the feedback edge, which the pulse itself pulls in, while a
    # down pulse ends at the fixed reference edge, so the two differ a little.
    _, ahead = phase_step(PLAN, 1e-9, 60)
    _, behind = phase_step(PLAN, -1e-9, 60)
    assert np.max(np.abs(ahead + behind)) < 0.01e-9
    assert behind[0] == pytest.approx(-1e-9, abs=1e-16)


def test_pump_shape_adds_charge_near_zero_offset():
    linear = replace(PLAN, pump_far_share=1.0)
    shaped = replace(PLAN, pump_far_share=0.8, pump_knee_s=100e-12)
    _, a = phase_step(linear, 1e-9, 10)
    _, b = phase_step(shaped, 1e-9, 10)
    # a 1 ns pulse gets 0.8 of the charge plus 0.2 of a 100 ps knee, so the shaped loop corrects less
    assert np.all(b[1:5] > a[1:5])


def test_phase_step_agrees_with_the_continuous_loop_when_sampling_is_fast():
    slow = replace(PLAN, icp=PLAN.icp / 16)
    times, offsets = phase_step(slow, 1e-9, 400)
    continuous = continuous_step(slow, 1e-9, times)
    assert np.max(np.abs(offsets - continuous)) < 0.03e-9


def test_phase_step_needs_a_cycle():
    with pytest.raises(ValueError):
        phase_step(PLAN, 1e-9, 0)


# the loop bench's entry

def test_response_for_the_loop_bench_starts_at_the_step():
    from model.loop import phase_step_response
    from model.params import LoopParams
    params = LoopParams()
    for error in (0.0, 3e-4, -3e-4):
        response = phase_step_response(params, 7, 0.8e-9, 30, freq_error=error)
        assert response.shape == (30,)
        assert response[0] == pytest.approx(0.8e-9, abs=1e-14)


def test_frequency_error_pulls_the_response_its_own_way():
    from model.loop import phase_step_response
    from model.params import LoopParams
    params = LoopParams()
    base = phase_step_response(params, 7, 1e-9, 10)
    fast = phase_step_response(params, 7, 1e-9, 10, freq_error=3e-4)
    slow = phase_step_response(params, 7, 1e-9, 10, freq_error=-3e-4)
    # a fast oscillator brings the feedback edge in sooner
    assert np.all(fast[1:] < base[1:]) and np.all(slow[1:] > base[1:])


def test_higher_trim_code_corrects_faster():
    from model.loop import phase_step_response
    from model.params import LoopParams
    params = LoopParams()
    low = phase_step_response(params, 0, 1e-9, 8)
    high = phase_step_response(params, 7, 1e-9, 8)
    assert np.all(high[1:] < low[1:])


# against the logic's reference-cycle plant

def plant_step(params, band, fine, trim, vc, step, cycles):
    from model.plant import TAP_NONE, Plant
    plant = Plant(params, vc=vc)
    plant.set_codes(band, fine, 2, trim, TAP_NONE, False)
    # the divider takes a new ratio at its terminal count, so start it on 12
    plant.divide = 12
    f0 = params.frequency(band, fine, vc)
    period = 1 / params.f_ref
    # first feedback edge at the PFD step_s after the first reference edge
    plant.phase = 12 - f0 * (period + params.ref_buffer_delay_s + step - params.feedback_delay_s)
    for k in range(cycles + 1):
        plant.advance((k + 1.5) * period)
    return np.array(plant.errors)[:cycles]


@pytest.mark.parametrize("step", [1e-9, -0.6e-9])
def test_phase_step_agrees_with_the_logic_plant(step):
    from model import modes
    from model.params import MID_CODE, LoopParams
    params = replace(LoopParams(), pump_far_share=1.0, pump_offset_s=0.0, pump_leak_a=0.0, c2=2.4e-12)
    band, fine, trim = 5, MID_CODE, 4
    vc = modes.vc_for(params, band, fine, 600e6)
    expected = plant_step(params, band, fine, trim, vc, step, 40)
    _, offsets = phase_step(modes.loop_for(params, band, fine, vc, 12, trim), step, 40)
    assert np.max(np.abs(offsets - expected)) < 0.1e-12
