#!/usr/bin/env python3
"""Array frequency and local gain near 600 MHz against the time step, at one corner."""
import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import loop  # noqa: E402

STEPS = (47, 50, 100, 106, 200)
VC_STEP_AT_NS = 150
VC_STEP_STOP_NS = 400
VC_STEP_WINDOWS_NS = [(100, 150), (150, 160), (160, 170), (170, 185), (185, 200), (200, 250), (250, 300),
                      (300, 350), (350, 400)]


def window_frequencies(t, wave, level, windows):
    """Mean frequency of the periods whose middles fall in each (start, stop) window, in s."""
    edges_at = loop.edges.crossings(t, wave, level)
    freqs = 1 / np.diff(edges_at)
    middles = (edges_at[1:] + edges_at[:-1]) / 2
    result = []
    for start, stop in windows:
        inside = (middles > start) & (middles < stop)
        if not np.any(inside):
            raise ValueError(f"no ring period between {start:.3e} and {stop:.3e} s")
        result.append(float(np.mean(freqs[inside])))
    return result


def vc_step(bench, band, vc, span=loop.GAIN_SPAN_V):
    """Ring 2's frequency against time after a step of vc from an ideal source, in MHz by window."""
    deck, rundir = bench.array_job(band, vc, stop_ns=VC_STEP_STOP_NS, name="vc_step")
    source = f"Vvc vc 0 {vc:.6f}"
    stepped = f"Vvc vc 0 PWL(0 {vc:.6f} {VC_STEP_AT_NS}n {vc:.6f} {VC_STEP_AT_NS + 0.1}n {vc + span:.6f})"
    if source not in deck:
        raise RuntimeError("the array deck has no vc source to step")
    cpu_s, = bench.run_all([(deck.replace(source, stepped), rundir)])
    data = loop.edges.read_wrdata(rundir / "array.dat")
    windows = [(start * 1e-9, stop * 1e-9) for start, stop in VC_STEP_WINDOWS_NS]
    return window_frequencies(data["time"], data["v(clk_out2)"], bench.vdd / 2, windows), cpu_s


def table(points, span=loop.GAIN_SPAN_V):
    """Markdown rows from (low, high) pairs in order of the step setting."""
    rows = ["| steps a ring cycle (set) | time points a cycle | f at vc - 1.5 mV (MHz) | f at vc + 1.5 mV (MHz) "
            "| local gain (MHz/V) | drift over the window (ppm) | CPU of the pair (s) |",
            "|---|---|---|---|---|---|---|"]
    for low, high in points:
        if low.steps != high.steps:
            raise ValueError("a pair must share its step")
        gain, _ = loop.local_gain(low, high)
        rows.append(f"| {low.steps:g} | {(low.points_per_cycle + high.points_per_cycle) / 2:.0f} "
                    f"| {low.frequency / 1e6:.3f} | {high.frequency / 1e6:.3f} | {gain / 1e6:.0f} "
                    f"| {max(abs(low.drift), abs(high.drift)) * 1e6:.0f} | {low.cpu_s + high.cpu_s:.0f} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--steps", type=float, nargs="+", default=list(STEPS))
    parser.add_argument("--band", type=int, help="band and --vc in place of the tuning runs")
    parser.add_argument("--vc", type=float)
    parser.add_argument("--workers", type=int, default=loop.WORKERS)
    parser.add_argument("--vc-step", action="store_true", help="a 3 mV step of vc in place of the step table")
    args = parser.parse_args()
    loop.WORKERS = args.workers
    bench = loop.Bench(args.corner, args.workdir or f"build/loop_convergence/{args.corner}")

    if args.band is None or args.vc is None:
        tuning = bench.tuning()
        band, vc = tuning.band, tuning.vc_preset
        print(f"tuning at {args.corner}, {loop.STEPS_PER_CYCLE} steps a cycle, cpu {tuning.cpu_s:.0f} s: "
              f"band {band}, preset {vc:.4f} V")
        print("tuning curve: " + ", ".join(f"{s:.2f} vdd {f / 1e6:.2f} MHz" for s, f in tuning.curve))
        (bench.workdir / "tuning.json").write_text(json.dumps(loop.to_json(asdict(tuning)), indent=1))
    else:
        band, vc = args.band, args.vc

    if args.vc_step:
        freqs, cpu_s = vc_step(bench, band, vc)
        rows = ["| window after the step (ns) | ring 2 frequency (MHz) |", "|---|---|"]
        rows += [f"| {start - VC_STEP_AT_NS} to {stop - VC_STEP_AT_NS} | {f / 1e6:.3f} |"
                 for (start, stop), f in zip(VC_STEP_WINDOWS_NS, freqs)]
        text = (f"{args.corner}, band {band}, vc {vc:.5f} V stepped by {loop.GAIN_SPAN_V * 1e3:.0f} mV at "
                f"{VC_STEP_AT_NS} ns, {loop.STEPS_PER_CYCLE} steps a cycle, cpu {cpu_s:.0f} s\n\n" + "\n".join(rows))
        (bench.workdir / "vc_step.md").write_text(text + "\n")
        print(text)
        return

    specs = [(band, vc + side * loop.GAIN_SPAN_V / 2, loop.MID_CODE, steps, loop.GAIN_STOP_NS, loop.GAIN_CYCLES)
             for steps in args.steps for side in (-1, 1)]
    points = bench.array_points(specs)
    pairs = list(zip(points[0::2], points[1::2]))
    text = (f"{args.corner}, band {band}, vc {vc - loop.GAIN_SPAN_V / 2:.4f} and {vc + loop.GAIN_SPAN_V / 2:.4f} V, "
            f"{loop.GAIN_STOP_NS} ns runs, last {loop.GAIN_CYCLES} cycles\n\n" + table(pairs))
    (bench.workdir / "convergence.md").write_text(text + "\n")
    (bench.workdir / "convergence.json").write_text(json.dumps([asdict(p) for p in points], indent=1))
    print(text)


if __name__ == "__main__":
    main()
