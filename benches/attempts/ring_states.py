#!/usr/bin/env python3
"""Frequency or swing of one inner ring at a few fixed states, as the ring bench runs them."""
import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "ring"))

import edges  # noqa: E402
import ringbench  # noqa: E402
import ringmeasure  # noqa: E402
import run as ring_run  # noqa: E402

SWING_STEP_S = 10e-12
SWING_STOP_S = 120e-9
# share of the run, from its end, over which the swing is read
SWING_TAIL = 0.4


def parse_state(text):
    """A state written band,share,code, as 7,0.72,512."""
    words = text.split(",")
    if len(words) != 3:
        raise ValueError(f"state {text!r} is not band,share,code")
    band, share, code = int(words[0]), float(words[1]), int(words[2])
    if not (0 <= band < ringbench.BANDS and 0.0 < share < 1.0 and 0 <= code < ringbench.CODES):
        raise ValueError(f"state {text!r} out of range")
    return band, share, code


def swing_figures(t, v, level, tail=SWING_TAIL):
    """Lowest and highest level over the run's tail, its cycles and how many cross level.

    A cycle is counted by rising crossings of the tail's own middle level, so
    a ring that swings but stops short of level still shows its cycles.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(v)):
        raise ValueError("waveform missing, garbled or too short")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    keep = t >= t[-1] - tail * (t[-1] - t[0])
    t, v = t[keep], v[keep]
    low, high = float(v.min()), float(v.max())
    cycles = edges.crossings(t, v, (low + high) / 2).size
    crossing = edges.crossings(t, v, level).size
    return {"low_v": low, "high_v": high, "cycles": int(cycles), "cycles_crossing": int(crossing),
            "every_cycle_crosses": bool(cycles > 0 and crossing >= cycles)}


def frequency(bench, state, current, settle_cycles=None):
    """The ring bench's own transient for one state."""
    band, share, code = state
    f_guess = ringmeasure.GuessFromCurrent(bench.corner)(current)
    cycles = ring_run.CYCLES
    return bench.frequency(band, code, share, f_guess=f_guess, cycles=cycles,
                           settle_ns=1e9 * (settle_cycles or ring_run.SETTLE_CYCLES) / f_guess,
                           name=f"tran_b{band}_{int(round(share * 100))}_f{code}")


def swing(bench, state):
    """out over a fixed-step run, read by swing_figures."""
    band, share, code = state
    vdd = bench.vdd
    stimulus = [f"Vvc vc 0 {share * vdd}"]
    stimulus += [f"V{pin} {pin} 0 {level}" for pin, level in ringbench.code_levels(band, code, vdd).items()]
    stimulus.append(bench.ring_ic())
    name = f"swing_b{band}_{int(round(share * 100))}_f{code}"
    rundir, data, _ = bench.out_transient(name, stimulus, SWING_STEP_S, SWING_STOP_S, "swing.dat")
    (rundir / "swing.dat").unlink()
    figures = swing_figures(data["time"], data["v(out)"], vdd / 2)
    if figures["cycles_crossing"] >= 3:
        rising = edges.crossings(data["time"], data["v(out)"], vdd / 2)
        tail = rising[rising >= data["time"][-1] * (1 - SWING_TAIL)]
        figures["frequency_hz"] = float((tail.size - 1) / (tail[-1] - tail[0])) if tail.size >= 3 else None
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, help="move the corner to this temperature (a crossing)")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--workers", type=int, choices=(1, 2), default=int(os.environ.get("RING_WORKERS", "2")))
    parser.add_argument("--settle-cycles", type=int,
                        help="ring cycles before the window (default the ring bench's)")
    parser.add_argument("--state", action="append", type=parse_state, default=[],
                        help="band,share,code for a frequency run")
    parser.add_argument("--swing", action="append", type=parse_state, default=[],
                        help="band,share,code for a swing run")
    args = parser.parse_args()
    if not args.state and not args.swing:
        parser.error("no state given")
    bench = ringbench.RingBench(args.corner, Path(args.workdir), temp=args.temp)
    results = {"corner": args.corner, "temp": bench.temp, "vdd": bench.vdd, "states": [], "swings": []}

    every = args.state + args.swing
    currents = bench.operating_points([(b, c, s) for b, s, c in every], name="op_states")
    swing_currents = currents[len(args.state):]
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        freq_jobs = [pool.submit(frequency, bench, state, current, args.settle_cycles) for state, current in zip(args.state, currents)]
        swing_jobs = [pool.submit(swing, bench, state) for state in args.swing]
        for state, current, job in zip(args.state, currents, freq_jobs):
            results["states"].append({"state": list(state), "current_a": current, "frequency_hz": job.result()})
        for state, current, job in zip(args.swing, swing_currents, swing_jobs):
            results["swings"].append({"state": list(state), "current_a": current, **job.result()})

    (Path(args.workdir) / "states.json").write_text(json.dumps(results, indent=1))
    print(f"{args.corner} at {bench.temp:g} C, {bench.vdd:g} V")
    for row in results["states"]:
        print(f"state {tuple(row['state'])}: {row['current_a'] * 1e6:.2f} uA, {row['frequency_hz'] / 1e6:.2f} MHz")
    for row in results["swings"]:
        f = row.get("frequency_hz")
        print(f"swing {tuple(row['state'])}: {row['current_a'] * 1e6:.2f} uA, out {row['low_v']:.3f} to {row['high_v']:.3f} V, "
              f"{row['cycles_crossing']} of {row['cycles']} cycles cross vdd/2"
              + (f", {f / 1e6:.2f} MHz" if f else ""))


if __name__ == "__main__":
    main()
