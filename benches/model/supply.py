"""Supply pushing of one inner ring, and the jitter that white supply noise gives through it."""
import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for path in (ROOT, HERE.parent):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
if str(HERE.parent / "ring") not in sys.path:
    sys.path.append(str(HERE.parent / "ring"))

import edges  # noqa: E402
from model import noise  # noqa: E402
from ringbench import RingBench  # noqa: E402
import spice  # noqa: E402

RIPPLE_V = 10e-3
# 1 MHz, and the loop bandwidth that the trim rule aims at
RIPPLE_HZ = {"1mhz": 1e6, "bw": 2e6}
CASES = ("vdd", "ring")
RIPPLE_PERIODS = 1.5
# The ripple starts with the run, and the fit waits for the ring and for the
# bias's slow path to settle. With ripple on the whole vdd in band 4 at
# typical, a fit from 70 ns read the pushing 4.5 % low at 1 MHz, and fits
# from 0.3 us to 0.8 us agreed with one 2 us later within 0.3 %.
SETTLE_S = 0.3e-6
STEPS_PER_CYCLE = 100
MID_SHARE = 0.64
MID_CODE = 512
# fewest ring cycles a ripple period for the fit to mean anything
MIN_CYCLES_PER_PERIOD = 20
# Both ripples run in one transient a case, which saves the two 2 MHz runs,
# over a third of the CPU. In band 4 at typical the ring case read 620.6 and 620.3 MHz/V
# that way against 620.4 and 619.8 from a run for each, and a 1 MHz ripple
# alone gave a 2 MHz line of 0.2 % of its own.
RUNS = [(case, tuple(RIPPLE_HZ)) for case in CASES]

NOISE_RMS_V = 1e-3
NOISE_LOW_HZ = noise.JITTER_LOW_HZ
NOISE_HIGH_HZ = noise.JITTER_HIGH_HZ


def figure_name(case, tag):
    return f"supply_pushing_{case}_{tag}_mhz_per_v"


# frequency record and sine fit

def frequency_record(rising):
    """Frequency of every ring cycle against the middle of that cycle, from rising edge times."""
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or rising.size < 3:
        raise ValueError(f"{rising.size} rising edges, three or more needed")
    if not np.all(np.isfinite(rising)):
        raise ValueError("edge times are not finite")
    periods = np.diff(rising)
    if np.any(periods <= 0):
        raise ValueError("edge times do not rise")
    return (rising[:-1] + rising[1:]) / 2, 1 / periods


def fit_sines(time, value, freqs_hz, min_periods=RIPPLE_PERIODS):
    """Mean, drift and the amplitude and phase of a sine at each of FREQS_HZ in a record, by least squares.

    The record is taken as mean + drift·(t - t_mid)/span + the sum of
    amplitude·sin(2π f t + phase), each phase counted from t = 0 as the ripple
    sources count it. The drift term takes up what the ring and its bias still
    settle over the record. The record must span MIN_PERIODS of the slowest sine.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record holds values that are not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("record times do not rise")
    if freqs.size == 0 or np.any(freqs <= 0) or np.unique(freqs).size != freqs.size:
        raise ValueError(f"sine frequencies {freqs} must be positive and distinct")
    span = time[-1] - time[0]
    periods = span * freqs.min()
    if periods < min_periods * (1 - 1e-9):
        raise ValueError(f"record spans {periods:.3f} periods of {freqs.min():g} Hz, {min_periods:g} needed")
    if time.size < MIN_CYCLES_PER_PERIOD * span * freqs.max():
        raise ValueError(f"{time.size} points over {span * freqs.max():.2f} periods of {freqs.max():g} Hz are too few")

    columns = [np.ones_like(time), (time - time.mean()) / span]
    for freq in freqs:
        columns += [np.sin(2 * np.pi * freq * time), np.cos(2 * np.pi * freq * time)]
    columns = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(columns, value, rcond=None)
    residual = value - columns @ coefficients
    sines = []
    for k, freq in enumerate(freqs):
        a, b = coefficients[2 + 2 * k], coefficients[3 + 2 * k]
        sines.append({"freq_hz": float(freq), "amplitude": float(np.hypot(a, b)),
                      "phase_deg": float(np.degrees(np.arctan2(b, a)))})
    return {"mean": float(coefficients[0]), "drift": float(coefficients[1]), "sines": sines,
            "residual_rms": float(np.std(residual))}


def fit_sine(time, value, freq_hz, min_periods=RIPPLE_PERIODS):
    """As fit_sines for one sine, with its amplitude and phase at the top level."""
    fit = fit_sines(time, value, [freq_hz], min_periods)
    fit.update(fit.pop("sines")[0])
    return fit


def pushing(rising, ripple_hz, ripple_v, start=SETTLE_S, min_periods=RIPPLE_PERIODS):
    """Frequency amplitude over ripple amplitude (Hz/V) at each ripple frequency, from the rising edges after START.

    Returns the fit of fit_sines, each sine with its pushing_hz_per_v.
    """
    if not ripple_v > 0:
        raise ValueError(f"ripple amplitude {ripple_v} V is not positive")
    rising = np.asarray(rising, dtype=float)
    time, freq = frequency_record(rising[rising >= start])
    fit = fit_sines(time, freq, np.atleast_1d(ripple_hz), min_periods)
    for sine in fit["sines"]:
        sine["pushing_hz_per_v"] = sine["amplitude"] / ripple_v
    fit["cycles"] = int(time.size)
    return fit


# transients

def supply_lines(case, vdd, ripple_hz, ripple_v=RIPPLE_V):
    """Supply sources with a sine of RIPPLE_V at each of RIPPLE_HZ, on the whole vdd or on the ring cell's alone.

    Returns the lines and the net of the ring cell's vdd pin. A second sine
    comes from a source in series under the first.
    """
    freqs = list(np.atleast_1d(ripple_hz))
    net = {"vdd": "vdd", "ring": "vdd_ring"}.get(case)
    if net is None:
        raise ValueError(f"unknown supply case {case!r}")
    name = {"vdd": "Vsupply", "ring": "Vsupply_ring"}[case]
    lines = [] if case == "vdd" else [f"Vsupply vdd 0 {vdd}"]
    for k, freq in enumerate(freqs):
        top = net if k == 0 else f"{net}_tone{k}"
        bottom = f"{net}_tone{k + 1}" if k + 1 < len(freqs) else "0"
        level = vdd if k == 0 else 0
        lines.append(f"{name if k == 0 else f'Vtone{k}'} {top} {bottom} DC {level} "
                     f"SIN({level} {ripple_v:g} {freq:g} 0 0 0)")
    return "\n".join(lines), net


def run_stop(ripple_hz, f_guess):
    """Stop time: the settling, RIPPLE_PERIODS of the slowest ripple and four ring cycles to spare, to five digits."""
    return float(f"{SETTLE_S + RIPPLE_PERIODS / min(np.atleast_1d(ripple_hz)) + 4 / f_guess:.5g}")


def ripple_run(bench, band, case, tags, f_guess, attempts=2):
    """One transient with a ripple at each of TAGS' frequencies on the supply; returns its fit by tag."""
    ripple_hz = [RIPPLE_HZ[tag] for tag in tags]
    name = f"{case}_{'_'.join(tags)}"
    step = 1 / (f_guess * STEPS_PER_CYCLE)
    stop = run_stop(ripple_hz, f_guess)
    supply, ring_vdd = supply_lines(case, bench.vdd, ripple_hz)
    control = "\n".join(["save v(out)", f"tran {step:.5g} {stop:.6g} 0 {step:.5g}", "wrdata out.dat v(out)"])
    rundir = bench.run(name, "\n".join(bench.fixed_stimulus(band, MID_CODE, MID_SHARE)), control,
                       supply=supply, ring_vdd=ring_vdd)
    data = edges.read_wrdata(rundir / "out.dat")
    rising = edges.crossings(data["time"], data["v(out)"], bench.vdd / 2)
    (rundir / "out.dat").unlink()
    np.savetxt(rundir / "rising.txt", rising)

    # a ring faster than the guess would have had fewer than 100 steps a cycle
    settled = rising[rising >= SETTLE_S]
    if settled.size < 3:
        raise RuntimeError(f"{name}: ring does not oscillate ({rising.size} rising edges)")
    rate = (settled.size - 1) / (settled[-1] - settled[0])
    if rate * step * STEPS_PER_CYCLE > 1 + 1e-9:
        if attempts <= 1:
            raise RuntimeError(f"{name}: {1 / (rate * step):.0f} steps a ring cycle, {STEPS_PER_CYCLE} needed")
        return ripple_run(bench, band, case, tags, 1.05 * rate, attempts - 1)

    fit = pushing(rising, ripple_hz, RIPPLE_V)
    common = {"case": case, "mean": fit["mean"], "drift": fit["drift"], "residual_rms": fit["residual_rms"],
              "cycles": fit["cycles"], "ripple_v": RIPPLE_V, "run": name, "step_s": step, "stop_s": stop,
              "steps_per_cycle": 1 / (fit["mean"] * step)}
    return {tag: dict(common, ripple_hz=sine["freq_hz"], amplitude=sine["amplitude"], phase_deg=sine["phase_deg"],
                      pushing_hz_per_v=sine["pushing_hz_per_v"])
            for tag, sine in zip(tags, fit["sines"])}


def measure(corner, workdir, band, f_guess, pool=None):
    """Pushing of one inner ring at BAND, mid-code and the middle tap, with ripple on vdd and on the ring's vdd.

    F_GUESS sets the time step, and a run whose ring is faster than that is
    run again. The transients go to POOL where given, else one after another.
    """
    bench = RingBench(corner, workdir)
    if pool is None:
        found = [ripple_run(bench, band, case, tags, f_guess) for case, tags in RUNS]
    else:
        futures = [pool.submit(ripple_run, bench, band, case, tags, f_guess) for case, tags in RUNS]
        found = [future.result() for future in futures]
    runs = {}
    for (case, _), by_tag in zip(RUNS, found):
        runs.update({f"{case}_{tag}": fit for tag, fit in by_tag.items()})
    return {"corner": corner, "band": band, "fine": MID_CODE, "share": MID_SHARE, "ripple_v": RIPPLE_V,
            "ripple_hz": dict(RIPPLE_HZ), "runs": runs}


def figures(found):
    """The pushing (MHz/V) of each case and ripple frequency, by figure name."""
    return {figure_name(case, tag): found["runs"][f"{case}_{tag}"]["pushing_hz_per_v"] / 1e6
            for case in CASES for tag in RIPPLE_HZ}


# jitter from white supply noise

def pushing_curve(offset_hz, low_point, high_point):
    """|K(f)| on OFFSET_HZ from two measured (frequency, pushing) points.

    Flat at the first point's value below it, interpolated on log scales
    between the two, and held at the second's above it.
    """
    (f_low, k_low), (f_high, k_high) = low_point, high_point
    if not 0 < f_low < f_high:
        raise ValueError(f"pushing points at {f_low:g} and {f_high:g} Hz are not in rising order")
    if not (k_low > 0 and k_high > 0 and np.isfinite(k_low) and np.isfinite(k_high)):
        raise ValueError(f"pushing {k_low:g} and {k_high:g} Hz/V must be positive")
    offset = np.clip(np.asarray(offset_hz, dtype=float), f_low, f_high)
    share = np.log(offset / f_low) / np.log(f_high / f_low)
    return np.exp(np.log(k_low) + share * np.log(k_high / k_low))


def supply_phase_psd(offset_hz, pushing_hz_per_v, rms_v=NOISE_RMS_V, low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ):
    """Open-loop phase PSD (rad^2/Hz) of white supply noise of RMS_V over LOW to HIGH through a pushing.

    The frequency moves by K·v, so the phase moves by K·V(f)/f. The flat voltage
    PSD is taken over the whole grid, and only LOW to HIGH is integrated.
    """
    offset = np.asarray(offset_hz, dtype=float)
    voltage_psd = rms_v ** 2 / (high - low)
    return np.asarray(pushing_hz_per_v, dtype=float) ** 2 * voltage_psd / offset ** 2


def jitter(offset_hz, loop_gain, found, case, f_osc):
    """rms jitter (s) over the model's band of white supply noise on one case's supply, loop closed."""
    runs = found["runs"]
    points = [(runs[f"{case}_{tag}"]["ripple_hz"], runs[f"{case}_{tag}"]["pushing_hz_per_v"])
              for tag in RIPPLE_HZ]
    offset = np.asarray(offset_hz, dtype=float)
    psd = supply_phase_psd(offset, pushing_curve(offset, *points))
    spectra = noise.NoiseSpectra(found.get("corner", ""), offset, f_osc, {f"supply_{case}": ("phase", psd)})
    closed = noise.closed_loop(spectra, loop_gain)
    return noise.rms_jitter(offset, closed[f"supply_{case}"], f_osc)


def jitter_figures(offset_hz, loop_gain, found, f_osc):
    return {"supply_jitter_ps": jitter(offset_hz, loop_gain, found, "vdd", f_osc) * 1e12,
            "supply_jitter_ring_ps": jitter(offset_hz, loop_gain, found, "ring", f_osc) * 1e12}


def print_pushing(found, log=print):
    for case in CASES:
        for tag in RIPPLE_HZ:
            run = found["runs"][f"{case}_{tag}"]
            log(f"# supply ripple {run['ripple_v'] * 1e3:g} mV at {run['ripple_hz'] / 1e6:g} MHz on "
                f"{'the whole vdd' if case == 'vdd' else 'the ring cell alone'}: ring at {run['mean'] / 1e6:.2f} MHz, "
                f"frequency swing {run['amplitude'] / 1e6:.4f} MHz at {run['phase_deg']:+.1f} deg to the ripple, "
                f"fit residual {run['residual_rms'] / 1e3:.0f} kHz rms, {run['steps_per_cycle']:.0f} steps a cycle")
    for name, value in figures(found).items():
        log(f"{name} = {value:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply transients of the model bench on their own.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--f-guess-mhz", type=float, default=630.0)
    parser.add_argument("--workers", type=int, choices=(1, 2, 3), default=1)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or f"build/model_supply/{args.corner}")
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        found = measure(args.corner, workdir, args.band, args.f_guess_mhz * 1e6, pool)
    print_pushing(found)
    print(f"# ngspice CPU {sum(spice.ledger_cpu()):.1f} s, wall {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
