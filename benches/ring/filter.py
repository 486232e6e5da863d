#!/usr/bin/env python3
"""Settling of the ring current after a fine code step, with fine_fast low and high."""
import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edges  # noqa: E402
import ringbench  # noqa: E402
from loop import code_levels, code_pins  # noqa: E402

BAND = 4
CODES = (448, 576)
T_CHANGE = 100e-9
T_STOP = 10e-6
STEP = 2e-9


def step_times(t, current, t_change, shares=(0.632, 0.999)):
    """Time after t_change at which the current last enters each share of its step, staying there."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 10 or not np.all(np.isfinite(current)):
        raise ValueError("time and current must be finite arrays of one length, 10 points or more")
    before = t < t_change
    if before.sum() < 2 or t[-1] <= t_change:
        raise ValueError("the run must start before the change and end after it")
    start, end = current[before][-1], current[-1]
    if end == start:
        raise ValueError("the current does not step")
    progress = (current - start) / (end - start)
    # the last tenth of the run stands for the end, so it must hold still
    tail = progress[-max(2, t.size // 10):]
    if np.ptp(tail) > 1 - max(shares):
        raise ValueError(f"the current still moves by {np.ptp(tail):.2%} of its step at the end of the run")
    after = ~before
    times = []
    for share in shares:
        outside = after & (np.abs(1 - progress) > 1 - share)
        last = np.flatnonzero(outside)
        times.append(float(t[last[-1] + 1] - t_change) if last.size else float(t[after][0] - t_change))
    return times


def excursion(t, current, t_change):
    """Largest share of its step by which the current passes its end value after t_change, and when."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    step_times(t, current, t_change)
    before = t < t_change
    start, end = current[before][-1], current[-1]
    beyond = (current[~before] - end) / (end - start)
    index = int(np.argmax(beyond))
    return max(float(beyond[index]), 0.0), float(t[~before][index] - t_change)


def run(corner, workdir, fine_fast, codes=CODES):
    bench = ringbench.RingBench(corner, Path(workdir) / f"{codes[0]}_{codes[1]}_fine_fast{fine_fast}")
    vdd = bench.vdd
    before = code_levels(BAND, codes[0], vdd, fine_fast=fine_fast)
    after = code_levels(BAND, codes[1], vdd, fine_fast=fine_fast)
    stimulus = [f"Vvc vc 0 {ringbench.TAP_MID * vdd}", ringbench.HOLD]
    stimulus += [f"V{pin} {pin} 0 PWL(0 {before[pin]} {T_CHANGE:.4g} {before[pin]} "
                 f"{T_CHANGE + ringbench.CODE_EDGE_S:.4g} {after[pin]})" for pin in code_pins()]
    control = f"save {ringbench.PROBE}\ntran {STEP:.3g} {T_STOP:.3g} 0 {STEP:.3g}\nwrdata current.dat {ringbench.PROBE}"
    rundir = bench.run("step", "\n".join(stimulus), control, divider=False)
    data = edges.read_wrdata(rundir / "current.dat")
    current = np.abs(data[ringbench.PROBE])
    return (current[0], current[-1], step_times(data["time"], current, T_CHANGE),
            excursion(data["time"], current, T_CHANGE))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--codes", type=int, nargs=2, default=CODES, metavar=("FROM", "TO"))
    parser.add_argument("--fine-fast", type=int, nargs="+", default=(0, 1), choices=(0, 1))
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/ring/filter_{args.corner}")
    for fine_fast in args.fine_fast:
        first, last, (t63, t999), (beyond, t_beyond) = run(args.corner, workdir, fine_fast, tuple(args.codes))
        print(f"codes {args.codes[0]} to {args.codes[1]}, fine_fast {fine_fast}: "
              f"{first * 1e6:.4f} to {last * 1e6:.4f} uA, 63 % at {t63 * 1e9:.0f} ns, "
              f"99.9 % at {t999 * 1e9:.0f} ns, largest excursion past the end {beyond:.1%} of the step "
              f"at {t_beyond * 1e9:.0f} ns")


if __name__ == "__main__":
    main()
