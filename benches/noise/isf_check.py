#!/usr/bin/env python3
"""One ring's measured ISF against a DC current and a seeded white-noise current in a transient."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import edges  # noqa: E402
from benches.noise.ring import Environment, RingBench  # noqa: E402

DC_SHARE = 0.005
WHITE_JITTER_S = 4e-12
WHITE_CYCLES = 300
DC_CYCLES = 60
MEASURED_CYCLES = 25


def white_current(period, cycles, psd, seed, quiet_cycles=20, samples_per_cycle=50):
    """Seeded PWL samples of a white current of one-sided PSD (A^2/Hz), zero for the first cycles."""
    step = period / samples_per_cycle
    count = int((cycles + quiet_cycles + 10) * samples_per_cycle)
    times = np.arange(count) * step
    values = np.random.default_rng(seed).normal(0.0, np.sqrt(psd / (2 * step)), count)
    values[times < quiet_cycles * period] = 0.0
    return times, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/noise/{args.corner}")
    info = json.loads((workdir / "noise_spectra.json").read_text())["info"]
    env = Environment(**info["environment"])
    bench = RingBench(args.corner, workdir / "isf_check", env)
    period = info["period_s"]
    band, vc_ring = info["band"], info["vc_ring"]
    step = period / info["steps_per_cycle"]
    half = env.vdd / 2

    def run(name, body, cycles, quiet=20):
        stop = (cycles + quiet) * period
        control = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata run.dat v(out)"
        rundir, _ = bench.run(name, bench.deck(name, band, vc_ring, body, control))
        data = edges.read_wrdata(rundir / "run.dat")
        return edges.crossings(data["time"], data["v(out)"], half)

    lines = []
    results = {"dc": {}, "white": {}}
    base = run("dc_none", "", DC_CYCLES)
    f0 = MEASURED_CYCLES / (base[-1] - base[-1 - MEASURED_CYCLES])

    # DC current into the nodes with the largest ISF means, and the master nodes
    isf = info["isf"]
    nodes = sorted(isf, key=lambda n: -abs(isf[n]["mean"]))[:3]
    means = {n: isf[n]["mean"] for n in nodes}
    means.update({n: v["rad_per_s_per_a"] for n, v in info["master_nodes"].items()})
    for node, mean in means.items():
        current = DC_SHARE * 2 * np.pi * f0 / abs(mean)
        found = run(f"dc_{node}", f"Icheck 0 {bench.top(node)} dc {current:.4e}", DC_CYCLES)
        measured = MEASURED_CYCLES / (found[-1] - found[-1 - MEASURED_CYCLES]) - f0
        predicted = mean * current / (2 * np.pi)
        results["dc"][node] = {"current_a": current, "measured_hz": measured, "predicted_hz": predicted}
        lines.append(f"DC {current * 1e9:.1f} nA into {node}: frequency moves {measured / 1e3:.1f} kHz, "
                     f"ISF mean predicts {predicted / 1e3:.1f} kHz (ratio {measured / predicted:.3f})")

    # white noise into the node with the largest ISF rms
    node = max(isf, key=lambda n: isf[n]["rms"])
    h2 = isf[node]["rms"] ** 2
    psd = 2 * (2 * np.pi * WHITE_JITTER_S / period) ** 2 / (h2 * period)
    times, values = white_current(period, WHITE_CYCLES, psd, args.seed)
    source = "Inoise 0 {} PWL({})".format(bench.top(node), " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)))
    found = run(f"white_{node}", source, WHITE_CYCLES)
    periods = np.diff(found[found > 25 * period])
    predicted = np.sqrt(h2 * psd * period / 2) / (2 * np.pi) * period
    spread = 1 / np.sqrt(2 * periods.size)
    results["white"][node] = {"psd_a2_per_hz": psd, "periods": int(periods.size),
                              "measured_s": float(periods.std()), "predicted_s": float(predicted)}
    lines.append(f"white current of {np.sqrt(psd) * 1e12:.2f} pA/rtHz into {node}: period jitter "
                 f"{periods.std() * 1e12:.3f} ps over {periods.size} periods, ISF rms predicts "
                 f"{predicted * 1e12:.3f} ps (ratio {periods.std() / predicted:.3f}, "
                 f"statistical spread about {spread * 100:.0f} %)")
    (workdir / "isf_check.json").write_text(json.dumps(results, indent=1))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
