#!/usr/bin/env python3
"""Plots of the model bench's results: loop gain, phase step and noise shaping."""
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
from model import modes  # noqa: E402
from model.loop import continuous_step, phase_step  # noqa: E402
from model.params import LoopParams  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "C0", "slow": "C1", "fast": "C2"}
OPERATING_POINT = 2


def load(results_dir, corner):
    folder = Path(results_dir) / corner
    params = LoopParams.from_json(folder / "loop_params.json")
    results = json.loads((folder / "results.json").read_text())
    mode = results["modes"][OPERATING_POINT]
    loop = modes.loop_for(params, mode["band"], mode["fine"], mode["vc"], mode["ratio"], mode["trim"])
    return params, results, loop


def loop_plot(loops, out):
    f = np.logspace(4, np.log10(25e6), 400)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner, loop in loops.items():
        colour = COLOURS[corner]
        gain.semilogx(f, 20 * np.log10(np.abs(loop.open_loop(f))), color=colour, label=f"{corner} open loop")
        gain.semilogx(f, 20 * np.log10(np.abs(loop.closed_loop(f))), "--", color=colour,
                      label=f"{corner} closed loop")
        phase.semilogx(f, loop.open_loop_phase_deg(f), color=colour, label=corner)
    gain.axhline(-3, color="grey", lw=0.5)
    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-40, 60)
    gain.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="grey", lw=0.5)
    phase.set_ylabel("open-loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(fontsize=7)
    gain.set_title("600 MHz loop from measured block parameters (model)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def step_plot(loops, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, loop in loops.items():
        times, offsets = phase_step(loop, 1e-9, 150)
        colour = COLOURS[corner]
        axis.plot(times * 1e6, offsets * 1e12, ".-", ms=3, color=colour, label=f"{corner}, reference cycles")
        axis.plot(times * 1e6, continuous_step(loop, 1e-9, times) * 1e12, ":", color=colour,
                  label=f"{corner}, continuous")
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("feedback minus reference edge (ps)")
    axis.set_title("1 ns phase step at the PFD, 600 MHz (model)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def shaping_plot(loop, corner, out):
    f = np.logspace(4, np.log10(25e6), 400)
    figure, axis = plt.subplots(figsize=(7, 4))
    shapes = {
        "reference (rad/rad)": loop.reference_to_output(f),
        "pump current (rad/uA)": loop.pump_current_to_output(f) * 1e-6,
        "R1 voltage (rad/mV)": loop.r1_voltage_to_output(f) * 1e-3,
        "vc voltage (rad/mV)": loop.vc_voltage_to_output(f) * 1e-3,
        "oscillator (rad/rad)": loop.oscillator_to_output(f),
    }
    for name, shape in shapes.items():
        axis.loglog(f, np.abs(shape), label=name)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("output phase per unit of source")
    axis.set_title(f"Noise shaping to the 600 MHz output, {corner} (model)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def phase_noise_plot(results_dir, corner, loop, out):
    """Closed-loop phase noise by source with the model's loop, from the noise benches' spectra."""
    from model import noise
    saved = Path(results_dir) / corner / "noise" / "noise_spectra.json"
    spectra = noise.NoiseSpectra.from_json(saved)
    closed = noise.closed_loop(spectra, loop.open_loop(spectra.offset_hz))
    keep = (spectra.offset_hz >= 1e4) & (spectra.offset_hz <= 25e6)
    f = spectra.offset_hz[keep]
    figure, axis = plt.subplots(figsize=(7, 4.5))
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for k, (name, psd) in enumerate(closed.items()):
        style = {"color": "black", "lw": 2} if name == "total" else {"color": colours[k % 20]}
        axis.semilogx(f, noise.dbc(psd[keep]), label=name.replace("_", " "), **style)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(-160, -60)
    axis.set_title(f"Closed-loop phase noise by source, 600 MHz, {corner} (estimate)")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default="build/model")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    loops = {corner: load(args.results, corner)[2] for corner in CORNERS}
    loop_plot(loops, out / "model_loop.png")
    step_plot(loops, out / "model_step.png")
    shaping_plot(loops["typical"], "typical", out / "model_noise_shaping.png")
    names = ["model_loop.png", "model_step.png", "model_noise_shaping.png"]
    for corner in CORNERS:
        if (Path(args.results) / corner / "noise" / "noise_spectra.json").is_file():
            phase_noise_plot(args.results, corner, loops[corner], out / f"model_phase_noise_{corner}.png")
            names.append(f"model_phase_noise_{corner}.png")
    for name in names:
        print(out / name)


if __name__ == "__main__":
    main()
