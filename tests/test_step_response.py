import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import step_response  # noqa: E402

CYCLES = np.arange(40)
STEP = 1e-9


def second_order(step=STEP, zeta=0.7, cycles_per_radian=4.0):
    n = CYCLES / cycles_per_radian
    wd = np.sqrt(1 - zeta ** 2)
    return step * np.exp(-zeta * n) * (np.cos(wd * n) - zeta / wd * np.sin(wd * n))


def test_identical_responses_agree():
    response = second_order()
    assert step_response.model_error_pct(response, response) == 0


def test_known_difference_as_a_share_of_the_step():
    measured = second_order()
    model = measured.copy()
    model[7] += 0.12 * STEP
    model[20] -= 0.05 * STEP
    assert step_response.model_error_pct(measured, model) == pytest.approx(12.0, rel=1e-9)


def test_model_twice_as_fast_is_caught():
    error = step_response.model_error_pct(second_order(), second_order(cycles_per_radian=2.0))
    assert error > 20


def test_model_with_the_opposite_sign_is_caught():
    assert step_response.model_error_pct(second_order(), -second_order()) == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_error_is_the_same_in_both_orders_for_the_same_step(order):
    measured, model = second_order(), second_order(zeta=0.5)
    model[0] = measured[0]
    pair = (measured, model) if order == 0 else (model, measured)
    assert step_response.model_error_pct(*pair) == pytest.approx(step_response.model_error_pct(model, measured))


@pytest.mark.parametrize("measured, model", [
    (np.ones(5), np.ones(6)),
    (np.ones(1), np.ones(1)),
    (np.array([1.0, np.nan]), np.ones(2)),
    (np.ones(3), np.array([1.0, np.inf, 0.0])),
    (np.array([0.0, 0.5, 0.2]), np.zeros(3)),
    (np.ones((2, 3)), np.ones((2, 3))),
])
def test_garbled_responses_fail(measured, model):
    with pytest.raises(ValueError):
        step_response.model_error_pct(measured, model)


@pytest.fixture
def fake_model(monkeypatch):
    calls = []

    def phase_step_response(params, trim_code, step_s, cycles, freq_error):
        calls.append((params, trim_code, step_s, cycles, freq_error))
        return second_order(step=step_s)[:cycles]
    package = types.ModuleType("model")
    module = types.ModuleType("model.loop")
    module.phase_step_response = phase_step_response
    package.loop = module
    monkeypatch.setitem(sys.modules, "model", package)
    monkeypatch.setitem(sys.modules, "model.loop", module)
    return calls


def test_model_call_passes_the_run_and_checks_the_length(fake_model):
    response = step_response.model_response("params", 3, 0.98e-9, 11, freq_error=2e-4)
    assert fake_model == [("params", 3, 0.98e-9, 11, 2e-4)]
    assert response.shape == (11,)
    assert response[0] == pytest.approx(0.98e-9)
    with pytest.raises(ValueError):
        step_response.model_response("params", 3, 1e-9, 41)
