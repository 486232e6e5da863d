#!/usr/bin/env python3
"""Tuning curves and lock transient of one loop run, as small PNGs for the docs."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402

F_REF = 50e6


def tuning_plot(summary, out):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    # the band search runs only the bands it needs, so the others have no frequency
    measured = [(band, freq) for band, freq in enumerate(summary["band_mhz"]) if freq is not None]
    for index, (band, freq) in enumerate(measured):
        axis.plot([0.64], [freq], "o", color="tab:gray", ms=4, label="middle tap, bands run" if index == 0 else None)
        axis.annotate(str(band), (0.645, freq), fontsize=7)
    shares, freqs = zip(*summary["curve"])
    axis.plot(shares, freqs, "o-", color="tab:blue", label=f"band {summary['band']}")
    axis.axhline(600, color="tab:red", lw=0.8, ls="--")
    axis.axvline(summary["vc_preset"] / summary["vdd"], color="tab:red", lw=0.8, ls=":")
    axis.set_xlabel("vc (share of vdd)")
    axis.set_ylabel("array frequency (MHz)")
    axis.set_title(f"Ring array tuning, {summary['corner']} corner, schematic, 100 steps a cycle", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def lock_plot(summary, data, out):
    figures = summary["figures"]
    t = data["time"]
    half = summary["vdd"] / 2
    offsets, at = edges.cycle_offsets(t, data["v(xdut.ref)"], data["v(fb)"], half, 1 / F_REF)
    first = at[0]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    vc = data["v(xdut.vc)"]
    top.plot((t - first) * F_REF, vc, lw=0.5, color="tab:gray", alpha=0.5, label="vc")
    means = [np.mean(vc[(t >= start) & (t < stop)]) for start, stop in zip(at[:-1], at[1:])]
    top.plot((at[:-1] - first) * F_REF + 0.5, means, lw=1.0, color="tab:blue", label="mean over each cycle")
    top.set_ylabel("vc (V)")
    top.legend(fontsize=7)
    behavioural = figures.get("behavioural_offsets_ps")
    if behavioural:
        bottom.plot(np.arange(len(behavioural)), behavioural, "-", color="tab:orange", lw=0.9,
                    label="behavioural oscillator and dividers")
    bottom.plot((at - first) * F_REF, offsets * 1e12, ".", ms=3, color="tab:blue", label="whole transistor deck")
    bottom.set_ylabel("fb - ref at PFD (ps)")
    bottom.set_xlabel("reference cycles from the 1 ns step")
    bottom.legend(fontsize=7)
    if figures.get("window_start") is not None:
        for axis in (top, bottom):
            axis.axvspan((figures["window_start"] - first) * F_REF, (figures["window_stop"] - first) * F_REF,
                         color="tab:green", alpha=0.15)
    top.set_title(f"Loop from a 1 ns phase error, {summary['corner']} corner, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    rundir = Path(args.rundir)
    summary = json.loads((rundir / "summary.json").read_text())
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corner = summary["corner"]
    tuning_plot(summary, out / f"tuning_{corner}.png")
    name = "lock" if (rundir / "lock" / "lock.dat").is_file() else "in_lock"
    lock_plot(summary, edges.read_wrdata(rundir / name / f"{name}.dat"), out / f"lock_{corner}.png")


if __name__ == "__main__":
    main()
