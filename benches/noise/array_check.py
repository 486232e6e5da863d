#!/usr/bin/env python3
"""Kicks into single rings of the running array, against one ring's own ISF, to check the array's share."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import edges, spice  # noqa: E402
from benches.noise import isf  # noqa: E402
from benches.noise.control import ControlBench  # noqa: E402
from model import noise  # noqa: E402

SLOT_CYCLES = 5
LEAD_CYCLES = 30


class ArrayKicks(ControlBench):
    """The control-path deck with the rings left running and kicks into chosen ring nodes."""

    def kick_run(self, vc, kicks, period, steps, stop, exposed):
        sources = isf.sources(kicks, lambda node: node, period / 100)
        outs = [self.array.top(n["out"]) for n in self.array.ring_nodes]
        step = period / steps
        # start each ring from the same rail pattern, as the loop bench does
        start = []
        for ring in self.array.rings:
            inst = ring.name.lower()
            for node, level in (("n1", 0), ("n2", self.vdd), ("n4", self.vdd)):
                name = self.array.top(f"{inst}_{node}") if node in exposed else f"xarray.{inst}.{node}"
                start.append(f"v({name})={level}")
        control = "\n".join(["set wr_singlescale", "set wr_vecnames",
                             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                             f"wrdata kicks.dat {' '.join(f'v({o})' for o in outs)}"])
        body = "\n".join(sources + [".ic " + " ".join(start)])
        text = self.deck("array kicks", vc, body, control).replace("\n.options method=trap\n",
                                                                   "\n.options method=trap reltol=1e-4 trtol=1\n")
        rundir = self.workdir / "array_kicks"
        spice.run(text, rundir)
        data = edges.read_wrdata(rundir / "kicks.dat")
        return {o: edges.crossings(data["time"], data[f"v({o})"], self.vdd / 2) for o in outs}, outs

    def deck(self, title, vc, body, control):
        # rings running: drop the sources that hold their outputs
        text = super().deck(title, vc, body, control)
        return "\n".join(line for line in text.splitlines() if not line.startswith("Vstop"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--nodes", default="n1,vn4")
    parser.add_argument("--rings", default="1,2")
    parser.add_argument("--kicks", type=int, default=6)
    parser.add_argument("--steps", type=int, default=200)
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/noise/{args.corner}")
    single = json.loads((workdir / "noise_spectra.json").read_text())
    info = single["info"]
    nodes = args.nodes.split(",")
    rings = [int(r) for r in args.rings.split(",")]

    bench = ArrayKicks(args.corner, workdir / "array_check", nodes, info["band"])
    names = [bench.array.rings[r - 1].name.lower() for r in rings]
    targets = [bench.array.top(f"{name}_{node}") for name in names for node in nodes]

    # a free-running period first, for the kick schedule
    period = info["period_s"] * 1.05
    for _ in range(2):
        kicks, end = isf.schedule(targets, args.kicks, SLOT_CYCLES, period, LEAD_CYCLES * period,
                                  info["kick_charge_c"])
        found, outs = bench.kick_run(info["vc"], kicks, period, args.steps, end + 2 * period, nodes)
        measured = float(np.mean(np.diff(found[outs[0]][-20:])))
        if abs(measured / period - 1) < 2e-3:
            break
        period = measured

    lines = [f"array at vc {info['vc']:.4f} V: period {measured * 1e12:.2f} ps "
             f"({1 / measured / 1e6:.2f} MHz); one ring alone ran at {info['ring_frequency_hz'] / 1e6:.2f} MHz"]
    result = {}
    for out, settle in [(o, s) for o in outs for s in (2, SLOT_CYCLES - 1)]:
        for kick in kicks:
            kick.settle_edges = settle
        _, results, residual = isf.analyse(found[out], kicks, skip_before=(LEAD_CYCLES - 8) * period)
        for target in targets:
            node = target.split("_", 2)[-1]
            ring_name = target[len(bench.array.top("")):].split("_")[0]
            mine = [r for r in results if r.node == target]
            alone = info["isf"][node]
            expected = noise.periodic_resample(alone["phase"], alone["h_rad_per_c"], [r.phase for r in mine])
            got = np.array([r.sensitivity for r in mine])
            share = float(np.dot(got, expected) / np.dot(expected, expected))
            result.setdefault(target, {})[f"{out}, from edge {settle + 1}"] = share
            weight = bench.array.weights[[r.name.lower() for r in bench.array.rings].index(ring_name)]
            lines.append(f"kicks on {ring_name}.{node}, read on {out} from edge {settle + 1} after each: "
                         f"share of one ring's ISF {share:.3f}, drive weight {weight:.3f} "
                         f"(residual {residual * 1e15:.1f} fs)")
    (workdir / "array_check.json").write_text(json.dumps(result, indent=1))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
