#!/usr/bin/env python3
"""The kicks of a finished noise run again, moved in phase or at another setting, and how far each node's ISF reads apart."""
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import edges, spice  # noqa: E402
from benches.noise import isf, rawfile  # noqa: E402
from benches.noise.ring import NOISE_POINTS, Environment, RingBench, step_counts  # noqa: E402
from benches.noise.run_noise import KICK_TRANSIENTS  # noqa: E402
from model import modes, noise  # noqa: E402
from model.noise import periodic_resample  # noqa: E402
from model.params import LoopParams  # noqa: E402

OPERATING_POINT = 2
GRID_POINTS = 512
# kicks of runs that recorded no setting of their own, at 200 steps a cycle
EARLIER_SETTING = {"kick_options": "reltol=1e-4 trtol=1", "kick_alternate": False, "kick_pairs": False,
                   "master_alternate": False}


def isf_figures(phase, h, points=GRID_POINTS):
    """Mean and rms of an ISF over the cycle, read between its samples as the noise model reads it."""
    grid = np.arange(points) / points
    curve = periodic_resample(np.asarray(phase, dtype=float), np.asarray(h, dtype=float), grid)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


def merged(*grids):
    """One ISF from several sample sets (phase, h) of the same node."""
    phase = np.concatenate([np.asarray(p, dtype=float) for p, _ in grids])
    h = np.concatenate([np.asarray(v, dtype=float) for _, v in grids])
    order = np.argsort(phase % 1.0)
    return phase[order] % 1.0, h[order]


def compare(reference, other):
    """Per node, the rms of OTHER against REFERENCE and its mean moved, both in % of the reference rms.

    The mean goes against the rms because a node's mean can lie near zero, where
    a share of itself says little. A node missing from OTHER is an error.
    """
    missing = sorted(set(reference) - set(other))
    if missing:
        raise ValueError(f"no ISF for {missing}")
    rows = {}
    for node, (phase, h) in reference.items():
        mean, rms = isf_figures(phase, h)
        if rms <= 0:
            raise ValueError(f"{node}: the reference ISF is zero")
        other_mean, other_rms = isf_figures(*other[node])
        rows[node] = {"rms_pct": 100 * (other_rms / rms - 1), "mean_pct": 100 * (other_mean - mean) / rms}
    return rows


def worst_node(rows, nodes):
    """The node of NODES whose ISF rms moved furthest either way in ROWS from compare(), and its move in %."""
    if not nodes:
        raise ValueError("no nodes to rank")
    node = max(nodes, key=lambda n: abs(rows[n]["rms_pct"]))
    return node, rows[node]["rms_pct"]


def subsets(grid, step):
    """Every STEP-th sample of each node's ISF, once from each start: the grids of fewer kicks."""
    return [{node: (phase[start::step], h[start::step]) for node, (phase, h) in grid.items()}
            for start in range(step)]


class RingJitter:
    """The model bench's jitter again with the rings' ISFs swapped, from its saved spectra and device noise.

    MODEL is the model bench's folder of one corner, with its noise folder,
    loop_params.json and results.json.
    """

    def __init__(self, model, core):
        model = Path(model)
        self.spectra = noise.NoiseSpectra.from_json(model / "noise" / "noise_spectra.json")
        params = LoopParams.from_json(model / "loop_params.json")
        mode = json.loads((model / "results.json").read_text())["modes"][OPERATING_POINT]
        loop = modes.loop_for(params, mode["band"], mode["fine"], mode["vc"], mode["ratio"], mode["trim"])
        self.gain = loop.open_loop(self.spectra.offset_hz)
        self.core = core
        vectors = rawfile.read_raw(model / "noise" / "ring" / "device_noise" / "device_noise.raw")
        found = rawfile.device_spectra(vectors)
        phase = np.arange(NOISE_POINTS) / NOISE_POINTS
        self.devices = {}
        for device in core.devices:
            stem = device.name[1:] if device.name[0] in "xX" else device.name
            rows = [found[f"x{stem}_p{m:02d}".lower()] for m in range(NOISE_POINTS)]
            terminals = device.terminals()
            self.devices[device.name] = {"drain": terminals["d"], "source": terminals["s"], "phase": phase,
                                         "total": np.array([total for total, _ in rows]),
                                         "flicker": np.array([flicker for _, flicker in rows])}

    def __call__(self, isf_by_node, master_scale=1.0):
        """Total, ring thermal and ring flicker jitter (ps) with these ISFs.

        Every source outside the rings reaches the phase through the master
        nodes' gains, so MASTER_SCALE scales those sources' phase and vc_to_phase
        as the masters' gains would.
        """
        full = dict(isf_by_node)
        full.update({node: full[target] for node, target in self.core.merged.items() if node != target})
        offsets = self.spectra.offset_hz
        thermal, flicker, _ = noise.ring_phase_psd(offsets, full, self.devices)
        share = self.spectra.info["ring_noise_share"]
        sources = {name: (kind, psd * master_scale ** 2 if kind == "phase" else psd)
                   for name, (kind, psd) in self.spectra.sources.items()}
        sources["ring_thermal"] = ("phase", thermal * share)
        sources["ring_flicker"] = ("phase", flicker * share)
        swapped = noise.NoiseSpectra(self.spectra.corner, offsets, self.spectra.f_osc, sources,
                                     self.spectra.vc_to_phase * master_scale, self.spectra.info)
        jitter = noise.report(swapped, self.gain)["jitter_s"]
        return {name: jitter[name] * 1e12 for name in ("total", "ring_thermal", "ring_flicker")}


def saved_isf(info, nodes):
    return {node: (np.array(info["isf"][node]["phase"]), np.array(info["isf"][node]["h_rad_per_c"]))
            for node in nodes}


def kick_setting(bench):
    return {"steps_per_cycle": bench.steps, "options": bench.kick_options, "kick_charge_c": bench.kick_charge,
            "alternate": bench.alternate, "pairs": bench.pairs, "master_alternate": bench.master_alternate,
            "master_charge_c": bench.master_charge, "master_kicks": bench.master_kicks}


def master_figures(results, masters):
    """Mean gain (rad/s per A) and pole (Hz) of each master node from its kicks."""
    found = {}
    for node in masters:
        rows = [r for r in results if r.node == node]
        taus = [r.tau_s for r in rows if r.tau_s > 0]
        if not rows or not taus:
            raise RuntimeError(f"no gain or recovery time read for master node {node}")
        found[node] = {"rad_per_s_per_a": float(np.mean([r.sensitivity for r in rows])),
                       "pole_hz": float(1 / (2 * np.pi * np.mean(taus)))}
    return found


def run_figures(bench):
    """CPU seconds and step counts of each kick transient the bench ran."""
    cpu = spice.ledger_stages(bench.workdir)
    figures = {}
    for name, rundir in bench.runs.items():
        if name not in cpu:
            raise RuntimeError(f"no CPU time recorded for {name}")
        figures[name] = {"cpu_s": cpu[name][0], **step_counts((rundir / "ngspice.log").read_text(errors="replace"))}
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", required=True, help="the noise run's folder, with noise_spectra.json")
    parser.add_argument("--shift", type=float, default=0.5, help="kick phases moved by this share of their spacing")
    parser.add_argument("--steps", type=int, help="steps a ring cycle, the run's own by default")
    parser.add_argument("--options", help="simulator options of the kick transients, the run's own by default")
    parser.add_argument("--charge", type=float, help="charge of a ring-core kick (C), the run's own by default")
    parser.add_argument("--master-charge", type=float, help="charge of a master node's kick (C)")
    parser.add_argument("--alternate", action=argparse.BooleanOptionalAction,
                        help="every other ring-core kick of opposite charge, as the run by default")
    parser.add_argument("--pairs", action=argparse.BooleanOptionalAction,
                        help="each phase kicked with the charge and its opposite, as the run by default")
    parser.add_argument("--master-alternate", action=argparse.BooleanOptionalAction,
                        help="the master nodes' second kick of opposite charge, as the run by default")
    parser.add_argument("--against", help="an earlier report whose kicks stand for the saved ones")
    parser.add_argument("--name", default="isf_grid", help="folder and report name below the workdir")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--reuse", action="store_true", help="take the moved kicks from an earlier report")
    parser.add_argument("--model", help="the model bench's folder, for its jitter again with each grid")
    args = parser.parse_args()
    workdir = Path(args.workdir)
    info = json.loads((workdir / "noise_spectra.json").read_text())["info"]
    kicks = info["kicks_per_node"]
    env = Environment(**info["environment"])
    saved_setting = {key: info.get(key, value) for key, value in EARLIER_SETTING.items()}

    def chosen(value, key):
        return saved_setting[key] if value is None else value

    # the saved operating point, with the lead-in lengthened by the shift
    bench = RingBench(args.corner, workdir / args.name, env, steps=args.steps or info["steps_per_cycle"],
                      kicks=kicks, kick_charge=args.charge or info["kick_charge_c"],
                      kick_options=chosen(args.options, "kick_options"),
                      alternate=chosen(args.alternate, "kick_alternate"), pairs=chosen(args.pairs, "kick_pairs"),
                      master_alternate=chosen(args.master_alternate, "master_alternate"))
    if args.master_charge:
        bench.master_charge = args.master_charge
    bench.lead_cycles += args.shift / kicks
    core = bench.core(edges.read_wrdata(workdir / "ring" / "operating_point" / "tune.dat"))
    if core.kicked != info["kicked_nodes"]:
        raise RuntimeError(f"the operating point gives kicked nodes {core.kicked}, the run {info['kicked_nodes']}")
    report_path = workdir / f"{args.name}.json"
    # a comparison with another run's kicks keeps the report against the saved ones
    written = workdir / (f"{args.name}_against_{args.against}.json" if args.against else f"{args.name}.json")
    if args.reuse:
        earlier = json.loads(report_path.read_text())
        # reports written before the alternating kicks carry no such key
        setting = {"alternate": False, "pairs": False, "master_alternate": False, **earlier["setting"]}
        if earlier["shift"] != args.shift or earlier["kicks_per_node"] != kicks or setting != kick_setting(bench):
            raise RuntimeError("the saved moved grid was run with another shift, kick count or setting")
        residual, masters, runs = earlier["edge_residual_s"], earlier["masters"], earlier["runs"]
        moved = {node: (np.array(earlier["moved"][node]["phase"]), np.array(earlier["moved"][node]["h_rad_per_c"]))
                 for node in core.kicked}
    else:
        # kicks at another step count or tolerance need the period at that setting
        period = None
        if bench.steps != info["steps_per_cycle"] or bench.kick_options != saved_setting["kick_options"]:
            period = bench.kick_period(info["band"], info["vc_ring"], core.period)
        with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
            _, results, residual = bench.kick_run(core, info["band"], info["vc_ring"], groups=KICK_TRANSIENTS,
                                                  pool=pool, counts=info.get("kick_counts"), period=period)
        ring_results = [r for r in results if r.node in core.kicked]
        rows = ([(r.node, r.phase, r.sensitivity) for r in ring_results] if not bench.pairs
                else [row[:3] for row in isf.paired(ring_results)])
        moved = {}
        for node in core.kicked:
            found = sorted((phase, h) for n, phase, h in rows if n == node)
            moved[node] = (np.array([p for p, _ in found]), np.array([h for _, h in found]))
        if bench.pairs:
            odd = {}
            for node, phase, _, half in isf.paired(ring_results):
                odd.setdefault(node, []).append(half)
            pair_halves = {node: float(np.sqrt(np.mean(np.square(v)))) for node, v in odd.items()}
        masters, runs = master_figures(results, core.masters), run_figures(bench)

    saved = saved_isf(info, core.kicked)
    saved_masters = info["master_nodes"]
    if args.against:
        other = json.loads((workdir / f"{args.against}.json").read_text())
        saved = {node: (np.array(other["moved"][node]["phase"]), np.array(other["moved"][node]["h_rad_per_c"]))
                 for node in core.kicked}
        saved_masters = other["masters"]
    report = {"shift": args.shift, "kicks_per_node": kicks, "setting": kick_setting(bench), "against": args.against,
              "edge_residual_s": residual, "runs": runs, "masters": masters,
              "masters_against_saved": {
                  node: {key: 100 * (value / saved_masters[node][key] - 1) for key, value in found.items()}
                  for node, found in masters.items()},
              "moved": {n: {"phase": p.tolist(), "h_rad_per_c": h.tolist()} for n, (p, h) in moved.items()},
              "moved_against_saved": compare(saved, moved)}
    if bench.pairs and not args.reuse:
        report["pair_half_difference_rms"] = pair_halves
    grids = {"saved": saved, "moved": moved}
    # a grid moved by a share of the spacing doubles the samples; the same phases again would repeat them
    if args.shift % 1:
        both = {node: merged(saved[node], moved[node]) for node in core.kicked}
        report["merged_against_saved"] = compare(saved, both)
        report["saved_against_merged"] = compare(both, saved)
        grids["merged"] = both
        grids.update({f"half of saved from {k}": grid for k, grid in enumerate(subsets(saved, 2))})
        grids.update({f"half of moved from {k}": grid for k, grid in enumerate(subsets(moved, 2))})
    written.write_text(json.dumps(report, indent=1))
    print(f"{'node':6s} {'moved rms %':>12s} {'moved mean %':>13s}"
          + (f" {'merged rms %':>13s} {'merged mean %':>14s}" if "merged" in grids else ""))
    for node in core.kicked:
        a = report["moved_against_saved"][node]
        line = f"{node:6s} {a['rms_pct']:12.2f} {a['mean_pct']:13.2f}"
        if "merged" in grids:
            b = report["merged_against_saved"][node]
            line += f" {b['rms_pct']:13.2f} {b['mean_pct']:14.2f}"
        print(line)
    loud = [node for node in core.kicked if info.get("kick_counts", {}).get(node, kicks) == kicks]
    report["worst_loud_node"] = worst_node(report["moved_against_saved"], loud)
    print("largest rms move on a node with every kick: {} {:+.2f} %".format(*report["worst_loud_node"]))
    for node, moved_by in report["masters_against_saved"].items():
        print(f"{node}: gain {moved_by['rad_per_s_per_a']:+.2f} %, pole {moved_by['pole_hz']:+.2f} %")
    print(f"edge residual {residual * 1e15:.1f} fs")
    for name, found in runs.items():
        print(f"{name}: {found['cpu_s']:.1f} s CPU, {found['accept']} accepted and {found['rejected']} rejected "
              f"time points, {found['traniter']} iterations")

    if args.model:
        jitter = RingJitter(args.model, core)
        report["jitter_ps"] = {name: jitter(grid) for name, grid in grids.items()}
        # the control path and pump with each master node's gain moved as the new kicks read it
        for node, moved_by in report["masters_against_saved"].items():
            scale = 1 + moved_by["rad_per_s_per_a"] / 100
            report["jitter_ps"][f"moved, sources outside the rings scaled by {node}'s gain"] = jitter(moved, scale)
        written.write_text(json.dumps(report, indent=1))
        for name, found in report["jitter_ps"].items():
            print(f"jitter with the {name} ISF: total {found['total']:.3f} ps, rings' thermal "
                  f"{found['ring_thermal']:.3f} ps, flicker {found['ring_flicker']:.3f} ps")


if __name__ == "__main__":
    main()
