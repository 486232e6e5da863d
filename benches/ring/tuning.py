#!/usr/bin/env python3
"""Ring frequency at mid-code and the middle tap in every band, for this cell or one from a git revision."""
import argparse
import concurrent.futures
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import ringbench  # noqa: E402
import ringmeasure  # noqa: E402
import spice  # noqa: E402


class Bench(ringbench.RingBench):
    """The ring bench, with ring_inner taken from a git revision when one is given."""

    revision = None

    def _netlist(self, load_factor):
        parts = []
        for path in spice.cell_files(ringbench.CELLS):
            if path.stem == ringbench.RING and self.revision:
                parts.append(subprocess.run(["git", "show", f"{self.revision}:cells/{path.name}"], cwd=spice.ROOT,
                                            check=True, capture_output=True, text=True).stdout)
            else:
                parts.append(path.read_text())
        path = self.workdir / "cells.spice"
        path.write_text("".join(parts))
        return path


def band_frequencies(corner, workdir, revision=None, workers=2, cycles=16):
    Bench.revision = revision
    bench = Bench(corner, workdir)
    points = [(band, ringbench.MID_CODE, ringbench.TAP_MID) for band in range(ringbench.BANDS)]
    currents = bench.operating_points(points, name="op")
    guess = ringmeasure.GuessFromCurrent(corner)

    def run(band):
        f_guess = guess(currents[band])
        return bench.frequency(band, ringbench.MID_CODE, ringbench.TAP_MID, f_guess=f_guess, cycles=cycles,
                               settle_ns=1e9 * 16 / f_guess, name=f"tran_b{band}")

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return currents, list(pool.map(run, range(ringbench.BANDS)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--revision", default=None, help="git revision to take cells/ring_inner.spice from")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/ring/tuning_{args.revision or 'here'}_{args.corner}")
    currents, freqs = band_frequencies(args.corner, workdir, args.revision, args.workers)
    for band, (current, freq) in enumerate(zip(currents, freqs)):
        print(f"band {band}: {current * 1e6:.3f} uA, {freq / 1e6:.2f} MHz")
    (workdir / "tuning.json").write_text(json.dumps({"currents": currents, "freqs": freqs}, indent=1))


if __name__ == "__main__":
    main()
