#!/usr/bin/env python3
"""Tuning curves and lock transient of one loop run, as small PNGs for the docs."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402


def tuning_plot(summary, out):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band, freq in enumerate(summary["band_mhz"]):
        axis.plot([0.64], [freq], "o", color="tab:gray", ms=4, label="middle tap, bands 0 to 7" if band == 0 else None)
        axis.annotate(str(band), (0.645, freq), fontsize=7)
    shares, freqs = zip(*summary["curve"])
    axis.plot(shares, freqs, "o-", color="tab:blue", label=f"band {summary['band']}")
    axis.axhline(600, color="tab:red", lw=0.8, ls="--")
    axis.axvline(summary["vc_preset"] / summary["vdd"], color="tab:red", lw=0.8, ls=":")
    axis.set_xlabel("vc (share of vdd)")
    axis.set_ylabel("array frequency (MHz)")
    axis.set_title(f"Ring array tuning, {summary['corner']} corner, schematic", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def lock_plot(summary, data, out):
    t = data["time"]
    half = summary["vdd"] / 2
    ref = edges.crossings(t, data["v(xdut.ref)"], half)
    fb = edges.crossings(t, data["v(fb)"], half)
    offsets, times = edges.edge_offsets(ref[ref < t[-1] - 10e-9], fb)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot(t * 1e6, data["v(xdut.vc)"], lw=0.8)
    top.set_ylabel("vc (V)")
    bottom.plot(times * 1e6, offsets * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("fb - ref at PFD (ps)")
    bottom.set_xlabel("time (µs)")
    start = summary["figures"]["window_start"] * 1e6
    for axis in (top, bottom):
        axis.axvspan(start, summary["figures"]["window_stop"] * 1e6, color="tab:green", alpha=0.15)
    top.set_title(f"Transistor loop from a 1 ns phase error, {summary['corner']} corner, schematic",
                  fontsize=9)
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
    lock_plot(summary, edges.read_wrdata(rundir / "lock" / "lock.dat"), out / f"lock_{corner}.png")


if __name__ == "__main__":
    main()
