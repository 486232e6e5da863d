"""Phase-step response of the transistor loop and its comparison with the model's."""
import numpy as np


def model_error_pct(measured, model):
    """Largest difference of two step responses, cycle by cycle, as a share of the step.

    Both are offsets from their own settled value, starting at the cycle of
    the step, so the step is the measured first offset.
    """
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape:
        raise ValueError(f"responses differ in length: {measured.shape} and {model.shape}")
    if measured.size < 2:
        raise ValueError("a response needs two or more cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds a value that is not finite")
    step = measured[0]
    if step == 0:
        raise ValueError("the measured response has no step")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)


def model_response(params, trim_code, step_s, cycles, freq_error=0.0, **point):
    """The model's offsets after a phase step, one a reference cycle from the step.

    Calls model/loop.py's phase_step_response. The model's function must take
    the LoopParams, the trim code, the step in seconds (fb late is positive),
    the cycle count and the oscillator's frequency error at the start as a
    share, and return fb minus ref at each reference edge in seconds. POINT
    (band, fine, vc, kvco) pins the operating point where the caller knows it.
    """
    from model import loop as model_loop
    response = np.asarray(model_loop.phase_step_response(params, trim_code=trim_code, step_s=step_s,
                                                         cycles=cycles, freq_error=freq_error, **point),
                          dtype=float)
    if response.shape != (cycles,):
        raise ValueError(f"the model gave {response.shape} offsets for {cycles} cycles")
    return response
