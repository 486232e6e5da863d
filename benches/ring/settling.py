#!/usr/bin/env python3
"""Ring frequency settling after a supply ramp, one inner ring at one corner."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edges  # noqa: E402
import ringbench  # noqa: E402
import ringmeasure  # noqa: E402
import tuning  # noqa: E402

RAMP_S = 1e-6
STOP_S = 7e-6
TOLERANCE = 1e-3
# cycles averaged for each frequency sample, against the simulator's edge jitter
AVERAGE = 8
FINAL_S = 0.5e-6


def settling_time(rising, tolerance=TOLERANCE, average=AVERAGE, final_s=FINAL_S):
    """Time after which the ring's frequency stays within tolerance of its final value.

    The frequency is taken over groups of `average` cycles, and its final value
    over the last final_s of the run.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.size < 4 * average:
        raise ValueError(f"{rising.size} rising edges, {4 * average} needed")
    final = rising >= rising[-1] - final_s
    if final.sum() < 2 * average:
        raise ValueError("too few edges in the final window")
    f_final = (final.sum() - 1) / (rising[final][-1] - rising[final][0])
    starts = rising[:-average:average]
    freqs = average / (rising[average::average] - starts)
    off = np.abs(freqs / f_final - 1) > tolerance
    if off[-1]:
        raise ValueError("the frequency is not settled at the end of the run")
    last_off = np.flatnonzero(off)
    settled_at = rising[0] if last_off.size == 0 else rising[(last_off[-1] + 1) * average]
    return float(settled_at), float(f_final)


def current_settling_time(t, current, tolerance=TOLERANCE, final_s=FINAL_S):
    """Time after which a current stays within tolerance of its mean over the last final_s."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 10 or t.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("too few or unusable samples")
    final = t >= t[-1] - final_s
    if final.sum() < 5:
        raise ValueError("too few samples in the final window")
    level = current[final].mean()
    if level == 0:
        raise ValueError("the current is zero at the end of the run")
    off = np.abs(current / level - 1) > tolerance
    if off[final].any():
        raise ValueError("the current is not settled at the end of the run")
    last_off = np.flatnonzero(off)
    return float(t[0] if last_off.size == 0 else t[last_off[-1] + 1]), float(level)


def held_run(corner, workdir, band=0, code=ringbench.MID_CODE, share=ringbench.TAP_MID, stop_s=12e-6, revision=None):
    """Settling of the ring's master current after the supply ramp, with stage 1 held low.

    No ring cycle has to be resolved here, so the run is cheap at every corner.
    The ring's own frequency follows its masters within some 15 cycles.
    revision takes ring_inner from that git revision.
    """
    tuning.Bench.revision = revision
    bench = tuning.Bench(corner, workdir)
    vdd = bench.vdd
    stimulus = [f"Bvc vc 0 V={share}*v(vdd)", ringbench.HOLD]
    for pin, level in ringbench.code_levels(band, code, vdd).items():
        bit = 1 if level > 0 else 0
        stimulus += [f"B{pin} {pin}_source 0 V={bit}*v(vdd)", f"R{pin} {pin}_source {pin} {ringbench.CODE_SOURCE_OHM:g}"]
    control = "\n".join([f"tran 1n {stop_s:g} 0 1n uic", f"wrdata held.dat {ringbench.PROBE}"])
    rundir = bench.run("held", "\n".join(stimulus), control, supply=f"Vsupply vdd 0 PWL(0 0 {RAMP_S:g} {vdd})",
                       divider=False)
    table = np.loadtxt(rundir / "held.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 2:
        raise RuntimeError(f"unexpected table of shape {table.shape} in {rundir / 'held.dat'}")
    settled_at, level = current_settling_time(table[:, 0], table[:, 1])
    return {"corner": corner, "band": band, "code": code, "share": share, "settled_s": settled_at,
            "after_ramp_s": settled_at - RAMP_S, "current_a": level, "cpu_s": ringmeasure.child_cpu_seconds()}


def run(corner, workdir, band=0, code=ringbench.MID_CODE, share=ringbench.TAP_MID):
    bench = ringbench.RingBench(corner, workdir)
    vdd = bench.vdd
    current = bench.operating_points([(band, code, share)], name="op_settling")[0]
    f_guess = ringmeasure.GuessFromCurrent(corner)(current)
    supply = f"Vsupply vdd 0 PWL(0 0 {RAMP_S:g} {vdd})"
    # A noiseless ring can sit on its balanced point for microseconds, so a
    # 4 fC kick into stage 1 at the end of the ramp stands in for the noise
    # that starts a real one.
    stimulus = [f"Bvc vc 0 V={share}*v(vdd)", f"Ikick 0 xring.n1 PULSE(0 20u {RAMP_S:g} 10p 10p 200p 1)"]
    for pin, level in ringbench.code_levels(band, code, vdd).items():
        bit = 1 if level > 0 else 0
        stimulus += [f"B{pin} {pin}_source 0 V={bit}*v(vdd)", f"R{pin} {pin}_source {pin} {ringbench.CODE_SOURCE_OHM:g}"]
    # the ring overshoots its final frequency by some 7 % as the bias arrives
    step = 1 / (1.2 * f_guess * 100)
    control = "\n".join(["save v(out)", f"tran {step:.5g} {STOP_S:g} 0 {step:.5g} uic",
                         "wrdata settling.dat v(out)"])
    rundir = bench.run("settling", "\n".join(stimulus), control, supply=supply)
    data = edges.read_wrdata(rundir / "settling.dat")
    rising = edges.crossings(data["time"], data["v(out)"], vdd / 2)
    (rundir / "settling.dat").unlink()
    np.savetxt(rundir / "rising.txt", rising)
    periods = np.diff(rising)
    if periods.min() < 100 * step * (1 - 1e-6):
        raise RuntimeError(f"a cycle of {periods.min() * 1e12:.1f} ps holds fewer than 100 steps")
    settled_at, f_final = settling_time(rising)
    return {"corner": corner, "band": band, "code": code, "share": share, "settled_s": settled_at,
            "after_ramp_s": settled_at - RAMP_S, "f_final_hz": f_final,
            "cpu_s": ringmeasure.child_cpu_seconds()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--held", action="store_true", help="the master current with the ring held, not its frequency")
    parser.add_argument("--revision", default=None, help="with --held, git revision to take cells/ring_inner.spice from")
    args = parser.parse_args()
    suffix = ("_held" if args.held else "") + (f"_{args.revision}" if args.revision else "")
    workdir = Path(args.workdir or f"build/ring/settling{suffix}_{args.corner}")
    if args.held:
        result = held_run(args.corner, workdir, revision=args.revision)
        (workdir / "settling.json").write_text(json.dumps(result, indent=1))
        print(f"{args.corner}: master current within {TOLERANCE * 100:.1f} % of {result['current_a'] * 1e6:.3f} uA "
              f"{result['settled_s'] * 1e6:.2f} us after the ramp's start, ngspice cpu {result['cpu_s']:.0f} s")
        return
    result = run(args.corner, workdir)
    (workdir / "settling.json").write_text(json.dumps(result, indent=1))
    print(f"{args.corner}: within {TOLERANCE * 100:.1f} % of {result['f_final_hz'] / 1e6:.2f} MHz "
          f"{result['settled_s'] * 1e6:.2f} us after the ramp's start "
          f"({result['after_ramp_s'] * 1e6:.2f} us after its end), ngspice cpu {result['cpu_s']:.0f} s")


if __name__ == "__main__":
    main()
