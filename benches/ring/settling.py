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

RAMP_S = 1e-6
STOP_S = 4e-6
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
    step = 1 / (f_guess * 100)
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
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/ring/settling_{args.corner}")
    result = run(args.corner, workdir)
    (workdir / "settling.json").write_text(json.dumps(result, indent=1))
    print(f"{args.corner}: within {TOLERANCE * 100:.1f} % of {result['f_final_hz'] / 1e6:.2f} MHz "
          f"{result['settled_s'] * 1e6:.2f} us after the ramp's start "
          f"({result['after_ramp_s'] * 1e6:.2f} us after its end), ngspice cpu {result['cpu_s']:.0f} s")


if __name__ == "__main__":
    main()
