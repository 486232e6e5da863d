#!/usr/bin/env python3
"""Mismatch sweep of the array skew at typical: one bench run a seed, then the distribution."""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LIMIT_PS = 30.0
ROW_SAMPLES = 20


def run_seed(seed, workdir):
    rundir = Path(workdir) / f"seed{seed}"
    result = subprocess.run([sys.executable, str(HERE / "run_array.py"), "--corner", "typical",
                             "--droop-ring", "0", "--seed", str(seed), "--workdir", str(rundir)],
                            capture_output=True, text=True)
    (Path(workdir) / f"seed{seed}.log").write_text(result.stdout + result.stderr)
    summary = rundir / "summary.json"
    if result.returncode != 0 or not summary.is_file():
        return {"seed": seed, "failed": (result.stderr or result.stdout).strip().splitlines()[-1:]}
    return json.loads(summary.read_text())


def distribution(samples, draws=200000):
    """Skew statistics, each output's mean and sigma, and the chance that a row of 20 holds.

    The chance comes from normal output offsets with the measured means and sigmas,
    drawn with a fixed seed, because the largest of a few hundred samples says little
    about a tail of one in a thousand.
    """
    skews = np.array([sample["skew_ps"] for sample in samples], dtype=float)
    if skews.size < 2:
        raise ValueError(f"{skews.size} samples, a distribution needs two or more")
    offsets = np.array([list(sample["offsets_ps"].values()) for sample in samples], dtype=float)
    outputs = offsets.shape[1]
    means = offsets.mean(axis=0)
    # offsets are taken from the mean of the four edges, which removes 1/4 of each output's variance
    sigmas = offsets.std(axis=0, ddof=1) * np.sqrt(outputs / (outputs - 1))
    drawn = np.random.default_rng(1).normal(means, sigmas, size=(draws, outputs))
    spread = drawn.max(axis=1) - drawn.min(axis=1)
    sample_fails = float(np.mean(spread > LIMIT_PS))
    return {
        "samples": int(skews.size),
        "mean_ps": float(skews.mean()),
        "sigma_ps": float(skews.std(ddof=1)),
        "median_ps": float(np.median(skews)),
        "p90_ps": float(np.percentile(skews, 90)),
        "max_ps": float(skews.max()),
        "over_limit": int(np.sum(skews > LIMIT_PS)),
        "output_mean_ps": [float(x) for x in means],
        "output_sigma_ps": [float(x) for x in sigmas],
        "sample_fail_estimate": sample_fails,
        "row_pass_estimate": float((1 - sample_fails) ** ROW_SAMPLES),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--workdir", default="build/array/sweep")
    args = parser.parse_args()
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    seeds = range(args.first_seed, args.first_seed + args.samples)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda seed: run_seed(seed, workdir), seeds))

    good = [r for r in results if "failed" not in r]
    failed = [r for r in results if "failed" in r]
    with open(workdir / "samples.csv", "w") as table:
        table.write("seed,skew_ps,frequency_mhz,band,vc_v,ring_skew_ps,falling_skew_ps,cpu_s\n")
        for r in good:
            table.write(f"{r['seed']},{r['skew_ps']:.3f},{r['frequency_hz'] / 1e6:.3f},{r['band']},"
                        f"{r['vc']:.5f},{r['ring_skew_ps']:.3f},{r['falling_skew_ps']:.3f},{r['cpu_s']:.1f}\n")
    for r in failed:
        print(f"seed {r['seed']} failed: {' '.join(r['failed'])}")
    stats = distribution(good)
    stats["failed_runs"] = len(failed)
    stats["first_seed"] = args.first_seed
    stats["cpu_s_per_sample"] = float(np.mean([r["cpu_s"] for r in good]))
    (workdir / "distribution.json").write_text(json.dumps(stats, indent=1))
    print(f"{stats['samples']} samples from seed {args.first_seed}, {len(failed)} failed runs")
    print(f"skew mean {stats['mean_ps']:.2f} ps, sigma {stats['sigma_ps']:.2f} ps, median {stats['median_ps']:.2f} ps, "
          f"90th percentile {stats['p90_ps']:.2f} ps, largest {stats['max_ps']:.2f} ps")
    print("output offsets, mean and sigma (ps): " + ", ".join(
        f"{k + 1}: {m:+.2f} {s:.2f}" for k, (m, s) in enumerate(zip(stats["output_mean_ps"], stats["output_sigma_ps"]))))
    print(f"samples above {LIMIT_PS:.0f} ps: {stats['over_limit']}; from normal offsets a sample exceeds it with "
          f"{stats['sample_fail_estimate']:.2e}, and a row of {ROW_SAMPLES} holds with {stats['row_pass_estimate']:.4f}")
    print(f"ngspice cpu {stats['cpu_s_per_sample']:.0f} s a sample")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
