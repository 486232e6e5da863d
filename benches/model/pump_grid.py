#!/usr/bin/env python3
"""Pump charge figures with and without the fine time grid round the first, unmeasured pair of edges."""
import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_params  # noqa: E402


def figures(blocks, pool, pins, code, settle_grid):
    runs = list(pool.map(lambda x: loop_params.pump_run(blocks, x, pins, code, settle_grid),
                         loop_params.PUMP_OFFSETS_PS))
    offsets = [r["offset_s"] for r in runs]
    shape = loop_params.charge_shape(offsets, [r["charge_c"] for r in runs])
    shape["ripple_a"] = abs(loop_params.ripple_at(offsets, [r["ripple"] for r in runs], shape["zero_crossing_s"]))
    return shape


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default="build/pump_grid/typical")
    parser.add_argument("--code", type=int, default=7)
    parser.add_argument("--workers", type=int, default=1, choices=(1, 2, 3))
    args = parser.parse_args()

    class Blocks(loop_params.Blocks):
        cpu_s = {}

        def run(self, name, deck):
            rundir = self.workdir / name
            text, seconds = loop_params.spice.run_counted(deck, rundir)
            key = name.split("/")[0]
            Blocks.cpu_s[key] = Blocks.cpu_s.get(key, 0.0) + seconds
            return rundir, text

    blocks = Blocks(args.corner, args.workdir)
    pins = loop_params.trim_pins(blocks.ports("charge_pump"))
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        found = {grid: figures(blocks, pool, pins, args.code, grid) for grid in (True, False)}
    for key, scale, unit in (("icp", 1e6, "uA"), ("zero_crossing_s", 1e12, "ps"), ("far_share", 1, ""),
                             ("knee_s", 1e12, "ps"), ("ripple_a", 1e9, "nA")):
        both, lean = found[True][key] * scale, found[False][key] * scale
        print(f"{key}: {both:.5g} {unit} with the first pair on the grid, {lean:.5g} without, "
              f"difference {(lean / both - 1) * 100:+.3f} %")
    print(f"cpu: {Blocks.cpu_s['pump']:.0f} s with the first pair on the grid, "
          f"{Blocks.cpu_s['pump_lean_grid']:.0f} s without")


if __name__ == "__main__":
    main()
