#!/usr/bin/env python3
"""Phase noise by source at one corner, open loop and closed loop, from run_noise.py's results."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

GROUPS = {
    "rings": ["ring_thermal", "ring_flicker"],
    "ring reference and V-to-I": ["vtoi", "mirrors", "band_bank", "fine_dac"],
    "bias_gen": ["bias_gen_ring", "bias_gen_pump"],
    "followers, ring filters, tap_mid": ["follower", "tap_mid"],
    "pump and loop filter": ["pump", "filter"],
}


def plot(workdir, out):
    spectra = noise.NoiseSpectra.from_json(workdir / "noise_spectra.json")
    gain = json.loads((workdir / "loop_gain.json").read_text())
    closed = noise.closed_loop(spectra, np.array(gain["real"]) + 1j * np.array(gain["imag"]))
    opened = noise.open_loop(spectra)
    f = spectra.offset_hz
    info = spectra.info
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for name, members in GROUPS.items():
        members = [m for m in members if m in spectra.sources]
        if not members:
            continue
        axes[0].semilogx(f, noise.dbc(sum(opened[m] for m in members)), label=name)
        axes[1].semilogx(f, noise.dbc(sum(closed[m] for m in members)), label=name)
    axes[1].semilogx(f, noise.dbc(closed["total"]), "k", lw=2, label="total")
    for ax, title in zip(axes, ("open loop", f"closed loop, {info['jitter_ps']['total']:.1f} ps rms")):
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("offset (Hz)")
        ax.grid(True, which="both", alpha=0.3)
        ax.axvspan(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ, color="0.9", zorder=0)
    axes[0].set_ylabel("dBc/Hz")
    axes[0].set_ylim(-160, -20)
    axes[1].legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Phase noise by source, {spectra.corner}, 600 MHz (estimate, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=70)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/noise/{args.corner}")
    if not (workdir / "noise_spectra.json").is_file():
        raise SystemExit(f"{workdir}: no noise_spectra.json; run make noise-{args.corner} first")
    plot(workdir, Path(args.out or f"doc/plots/phase_noise_{args.corner}.png"))


if __name__ == "__main__":
    main()
