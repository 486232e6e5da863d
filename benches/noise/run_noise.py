#!/usr/bin/env python3
"""Phase-noise sources of the clock generator at one corner, measured on the blocks' netlists."""
import argparse
import concurrent.futures
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import spice  # noqa: E402
from benches.noise.cells import CellLibrary  # noqa: E402
from benches.noise import isf  # noqa: E402
from benches.noise.control import ControlBench, PumpBench, filter_noise  # noqa: E402
from benches.noise.ring import FINE_OPTIONS, RingBench, kick_counts, node_noise, offset_grid  # noqa: E402
from model import noise  # noqa: E402
from model.params import LoopParams  # noqa: E402

F_REF = 50e6
PUMP_GRID = (1e3, 1e10)
# The kicks go into two transients whatever the number of workers, since the way
# the nodes share out moves their phases and with them the jitter estimate.
KICK_TRANSIENTS = 2

# control-path devices by where they sit; the first match names the group
CONTROL_GROUPS = [
    (r"^xbias\.", "bias_gen_ring"),
    (r"^xwindow\.", "tap_mid"),
    (r"^xarray\.xfollow\d+\.", "follower"),
    (r"^xarray\.xring\d+\.x(mf\d|sf\d|ms\d|ss\d)$", "fine_dac"),
    (r"^xarray\.xring\d+\.x(mbase|mb\d|sb\d)$", "band_bank"),
    (r"^xarray\.xring\d+\.x(mpm|mpn|mnm)$", "mirrors"),
    (r"^xarray\.xring\d+\.", "vtoi"),
]
PUMP_GROUPS = [(r"^xpump\.", "pump"), (r"^xbias\.", "bias_gen_pump")]
FILTER_GROUPS = [(r"^xfilter\.", "filter")]

LABELS = {
    "ring_thermal": "rings, thermal",
    "ring_flicker": "rings, flicker",
    "vtoi": "V-to-I and reference",
    "fine_dac": "fine DAC",
    "band_bank": "band bank",
    "mirrors": "ring mirrors",
    "follower": "followers and ring filters",
    "tap_mid": "tap_mid ladder",
    "bias_gen_ring": "bias_gen, ring path",
    "pump": "pump",
    "bias_gen_pump": "bias_gen, pump path",
    "filter": "loop filter (R1)",
    "control_other": "control path, other",
    "pump_other": "pump bench, other",
    "filter_other": "filter bench, other",
}


def group_spectra(devices, groups, skip=(), rest="other"):
    """Sum device spectra into groups by path; SKIP holds patterns of devices left out.

    The benches' dummy input resistor (rin) is always left out, and so is a group
    whose noise is zero everywhere.
    """
    sums = {}
    left_out = {}
    for path, (total, _) in devices.items():
        if path == "rin" or any(re.search(pattern, path) for pattern in skip):
            left_out[path] = total
            continue
        name = next((g for pattern, g in groups if re.search(pattern, path)), rest)
        sums[name] = sums.get(name, 0) + total
    return {name: psd for name, psd in sums.items() if np.any(psd > 0)}, left_out


STAGES = ("environment", "tuning", "operating_point", "device_noise", "kicks", "control_noise",
          "pump_and_filter")


def stage_of(parts):
    """The stage of a run from its folder's path below the noise bench's folder."""
    top, name = (tuple(parts) + ("", ""))[:2]
    if top == "control":
        return "environment" if name == "environment" else "control_noise"
    if top == "ring":
        if name == "kicks" or name.startswith("kicks_"):
            return "kicks"
        return name if name in ("operating_point", "device_noise") else "tuning"
    if top in ("pump", "filter"):
        return "pump_and_filter"
    raise ValueError(f"no noise stage runs in {'/'.join(parts)}")


def stage_cpu(workdir):
    """ngspice CPU seconds of each stage of the runs below WORKDIR."""
    found = dict.fromkeys(STAGES, 0.0)
    for name, (cpu_s, _, _) in spice.ledger_stages(workdir, depth=2).items():
        found[stage_of(name.split("/"))] += cpu_s
    return found


def loop_figures(offset, gain):
    """Closed-loop -3 dB bandwidth (Hz), peaking (dB) and phase margin (degrees) of an open-loop gain."""
    closed = np.abs(gain / (1 + gain))
    peak = int(np.argmax(closed))
    below = np.flatnonzero(closed[peak:] < 1 / np.sqrt(2))
    cross = np.flatnonzero(np.abs(gain) < 1)
    if below.size == 0 or cross.size == 0 or cross[0] == 0:
        raise RuntimeError("the loop gain does not cross over on the offset grid")
    i = peak + below[0]
    level = 20 * np.log10(closed[i - 1:i + 1])
    share = (level[0] + 20 * np.log10(np.sqrt(2))) / (level[0] - level[1])
    bandwidth = float(np.exp(np.log(offset[i - 1]) + share * np.log(offset[i] / offset[i - 1])))
    j = cross[0]
    magnitude = np.log(np.abs(gain[j - 1:j + 1]))
    share = magnitude[0] / (magnitude[0] - magnitude[1])
    phase = np.unwrap(np.angle(gain))[j - 1:j + 1]
    margin = float(180 + np.degrees(phase[0] + share * (phase[1] - phase[0])))
    return bandwidth, float(20 * np.log10(closed[peak])), margin


def pump_step_gain(spectra, impedance, code, n=12, f_ref=F_REF):
    """Open-loop gain at one of the plan's pump steps, with half a reference period of delay."""
    delay = np.exp(-1j * np.pi * spectra.offset_hz / f_ref)
    return LoopParams().icp[code] / (2 * np.pi) * impedance * spectra.vc_to_phase / n * delay


def standin_loop_gain(spectra, impedance, n=12, f_ref=F_REF, target_bandwidth=2.0e6):
    """Open-loop gain of the loop, standing in until the phase-domain model's own is given.

    G = Icp/(2 pi) Zf H_vc / N with half a reference period of sampling delay,
    where Zf and H_vc are the ones measured here, and Icp is the pump slope of
    the trim code whose closed-loop bandwidth lands nearest TARGET_BANDWIDTH,
    as the trim rule intends.
    """
    best = None
    for code in range(len(LoopParams().icp)):
        gain = pump_step_gain(spectra, impedance, code, n, f_ref)
        figures = loop_figures(spectra.offset_hz, gain)
        if best is None or abs(figures[0] - target_bandwidth) < abs(best[2][0] - target_bandwidth):
            best = (code, gain, figures)
    return best


def measure(corner, workdir, band=None, vc=None, trim_code=1, f_target=600e6, steps=200, kicks=24,
            log=print, workers=1):
    """Open-loop noise of every source at CORNER, as model.noise.NoiseSpectra, and the filter's impedance.

    BAND and VC (the control voltage at the followers' inputs) default to the band
    whose middle-tap frequency is nearest F_TARGET and the vc that tunes one inner
    ring to it.
    """
    ring = measure_ring(corner, workdir, band, vc, f_target, steps, kicks, log, workers)
    return finish(ring, trim_code, workers)


def measure_ring(corner, workdir, band=None, vc=None, f_target=600e6, steps=200, kicks=24, log=print, workers=1):
    """The ring's part of the noise, which needs no trim code: one inner ring at F_TARGET, its
    device noise, the kicks and the control path of the whole array.

    Returns a dict that finish() completes with the pump and the filter.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = spice.header_for(corner, workdir)
    library = CellLibrary(workdir)
    vdd = float(spice.corner_settings(corner)["vdd"])
    offsets = offset_grid()

    # DC conditions of an inner ring in the array
    first = ControlBench(corner, workdir / "control", [], band or 0, header=header, library=library)
    env = first.environment(vc if vc is not None else 0.64 * vdd)

    # one inner ring at the target frequency
    bench = RingBench(corner, workdir / "ring", env, kicks=kicks, header=header, library=library)
    # the master nodes' kicks are laid out on the operating point's period
    if (bench.master_steps, bench.master_options) != (steps, FINE_OPTIONS):
        raise ValueError(f"master kicks at {bench.master_steps} steps and {bench.master_options!r} do not match "
                         f"the operating point's {steps} steps and {FINE_OPTIONS!r}")
    band, vc_ring, history = bench.find_operating_point(
        f_target, band, None if vc is None else vc - env.follower_offset)
    vc_array = vc_ring + env.follower_offset

    def kicks_and_control(core, runs, device):
        # fewer kicks on the quiet nodes
        counts = kick_counts(node_noise(core, device.result()[2], offsets), kicks)

        # the operating point's period holds only for kicks at its own steps and tolerances
        laid_out = None
        if bench.steps != steps or bench.kick_options != FINE_OPTIONS:
            laid_out = bench.kick_period(band, vc_ring, core.period)
        period, results, residual = bench.kick_run(core, band, vc_ring, groups=KICK_TRANSIENTS, pool=runs,
                                                   counts=counts, period=laid_out)
        log(f"{corner}: kicks read at {bench.steps} steps a cycle, master nodes' at {bench.master_steps}, "
            f"period {period * 1e12:.2f} ps, edge residual {residual * 1e15:.1f} fs")
        sensitivities = {}
        for node in core.masters:
            found = [r for r in results if r.node == node]
            gain = float(np.mean([r.sensitivity for r in found]))
            taus = [r.tau_s for r in found if r.tau_s > 0]
            if not taus:
                raise RuntimeError(f"no recovery time read for master node {node}")
            sensitivities[node] = (gain, 1 / (2 * np.pi * float(np.mean(taus))))
        # control path of the whole array
        control = ControlBench(corner, workdir / "control", core.masters, band, header=header, library=library)
        path = runs.submit(control.noise, vc_array, sensitivities, offsets).result()
        return period, results, residual, sensitivities, control, path, counts

    # The device noise and the kicks with the control path after them need only
    # the operating point. The kicks wait for the device noise, which sets how
    # many each node takes, and the control path runs beside them.
    freq, data = bench.tune(band, vc_ring, steps=steps, period_guess=1 / f_target, save_all=True,
                            name="operating_point")
    core = bench.core(data)
    log(f"{corner}: band {band}, vc_ring {vc_ring:.4f} V, one ring at {freq / 1e6:.2f} MHz; "
        f"kicked nodes {' '.join(core.kicked)}; master nodes {' '.join(core.masters)}")
    with concurrent.futures.ThreadPoolExecutor(workers) as runs, concurrent.futures.ThreadPoolExecutor(1) as side:
        device = runs.submit(bench.device_noise, core, vc_ring, frequencies=offsets)
        kicked = side.submit(kicks_and_control, core, runs, device)
        noise_phase, _, device_noise = device.result()
        (period, results, residual, sensitivities, control, (control_devices, vc_equivalent, gain),
         counts) = kicked.result()
    return {"corner": corner, "workdir": workdir, "header": header, "library": library, "offsets": offsets,
            "f_target": f_target, "steps": steps, "kicks": kicks, "env": env, "bench": bench, "band": band,
            "vc_ring": vc_ring, "vc_array": vc_array, "history": history, "freq": freq, "core": core,
            "noise_phase": noise_phase, "device_noise": device_noise, "period": period, "results": results,
            "residual": residual, "kick_counts": counts, "sensitivities": sensitivities, "control": control,
            "control_devices": control_devices, "vc_equivalent": vc_equivalent, "gain": gain}


def finish(ring, trim_code, workers=1):
    """The pump at TRIM_CODE and the filter at the ring part's control voltage, and every source's
    open-loop spectrum as model.noise.NoiseSpectra, with the filter's impedance."""
    corner, workdir, offsets = ring["corner"], ring["workdir"], ring["offsets"]
    header, library, vc_array = ring["header"], ring["library"], ring["vc_array"]
    core, bench, control = ring["core"], ring["bench"], ring["control"]
    results, gain = ring["results"], ring["gain"]
    pump = PumpBench(corner, workdir / "pump", trim_code, header=header, library=library)
    pump_grid = offset_grid(*PUMP_GRID)
    with concurrent.futures.ThreadPoolExecutor(min(2, workers)) as pool:
        pumped = pool.submit(lambda: (pump.pulse_width(vc_array), pump.noise(vc_array, pump_grid)))
        filtered = pool.submit(filter_noise, corner, workdir / "filter", vc_array, offsets, header, library)
        widths, pump_devices = pumped.result()
        filter_devices, impedance = filtered.result()

    # impulse sensitivity of each node
    isf_by_node = {}
    ring_results = [r for r in results if r.node in core.kicked]
    rows = ([row[:3] for row in isf.paired(ring_results)] if bench.pairs
            else [(r.node, r.phase, r.sensitivity) for r in ring_results])
    for node in core.kicked:
        found = sorted((phase, h) for n, phase, h in rows if n == node)
        isf_by_node[node] = (np.array([p for p, _ in found]), np.array([h for _, h in found]))
    for node, target in core.merged.items():
        if node != target:
            isf_by_node[node] = isf_by_node[target]

    devices = {}
    for device in core.devices:
        term = device.terminals()
        devices[device.name] = {"drain": term["d"], "source": term["s"], "phase": ring["noise_phase"],
                                "total": ring["device_noise"][device.name]["total"],
                                "flicker": ring["device_noise"][device.name]["flicker"]}
    thermal, flicker, by_device = noise.ring_phase_psd(offsets, isf_by_node, devices)

    # independent noise in every ring, each weighted by its share of the array's phase
    weights = control.array.weights
    share = float(np.sum(np.square(weights)))
    ring_core = [rf"^xarray\.xring\d+\.{d.name.lower()}$" for d in core.devices]
    control_devices = ring["control_devices"]
    control_groups, held_noise = group_spectra(control_devices, CONTROL_GROUPS, skip=ring_core, rest="control_other")
    vc_to_phase = gain / (1j * 2 * np.pi * offsets)

    # pump, gated by the PFD's reset pulse, and the filter
    duty = float(np.mean(list(widths.values()))) * F_REF
    pump_groups, _ = group_spectra(pump_devices, PUMP_GROUPS, rest="pump_other")
    filter_groups, _ = group_spectra(filter_devices, FILTER_GROUPS, rest="filter_other")

    sources = {"ring_thermal": ("phase", thermal * share), "ring_flicker": ("phase", flicker * share)}
    for name, psd in control_groups.items():
        sources[name] = ("phase", noise.frequency_to_phase(offsets, psd))
    for name, psd in pump_groups.items():
        gated = noise.gated_psd(offsets, pump_grid, psd, duty, F_REF)
        sources[name] = ("vc", gated * np.abs(impedance) ** 2)
    for name, psd in filter_groups.items():
        sources[name] = ("vc", psd)

    held_share = float(np.max(sum(held_noise.values()) / sum(control_devices[p][0] for p in control_devices)))
    kvco = gain[0].real / (2 * np.pi)
    info = {
        "band": ring["band"], "vc": vc_array, "vc_ring": ring["vc_ring"], "ring_frequency_hz": ring["freq"],
        "ring_weights": weights, "ring_noise_share": share,
        "ring_cell": bench.cell, "operating_point_steps": ring["steps"], "steps_per_cycle": bench.steps,
        "kick_options": bench.kick_options, "kick_alternate": bench.alternate, "kick_pairs": bench.pairs,
        "master_alternate": bench.master_alternate, "master_steps_per_cycle": bench.master_steps,
        "master_options": bench.master_options, "kicks_per_node": ring["kicks"], "kick_counts": ring["kick_counts"],
        "kick_charge_c": bench.kick_charge, "edge_residual_s": ring["residual"], "period_s": ring["period"],
        "kicked_nodes": core.kicked, "merged_nodes": {k: v for k, v in core.merged.items() if k != v},
        "master_nodes": {n: {"rad_per_s_per_a": g, "pole_hz": p} for n, (g, p) in ring["sensitivities"].items()},
        "isf": {n: {"phase": p.tolist(), "h_rad_per_c": h.tolist(),
                    "rms": float(np.sqrt(np.mean(h ** 2))), "mean": float(np.mean(h))}
                for n, (p, h) in isf_by_node.items()},
        "ring_devices_dbc_1mhz": {d: float(noise.dbc(np.interp(1e6, offsets, psd * share)))
                                  for d, psd in by_device.items()},
        "kvco_hz_per_v": kvco,
        "vc_equivalent_nv": {f"{f:g}": float(np.sqrt(np.interp(f, offsets, ring["vc_equivalent"])) * 1e9)
                             for f in noise.REPORT_OFFSETS_HZ},
        "pulse_width_s": widths, "duty": duty, "trim_code": trim_code,
        "environment": ring["env"].__dict__, "held_share": held_share, "tuning": ring["history"],
        "cpu_s": stage_cpu(workdir),
    }
    info["filter_impedance"] = [impedance.real.tolist(), impedance.imag.tolist()]
    spectra = noise.NoiseSpectra(corner, offsets, ring["f_target"], sources, vc_to_phase, info)
    return spectra, impedance


def summary_lines(spectra, closed=None):
    lines = []
    open_dbc = noise.open_loop_dbc(spectra)
    offsets = spectra.offset_hz
    at = lambda values, f: float(np.interp(np.log(f), np.log(offsets), values))  # noqa: E731
    lines.append(f"{'source':28s} {'open 100k':>10s} {'open 1M':>9s}"
                 + (f" {'closed 100k':>12s} {'closed 1M':>10s} {'jitter ps':>10s}" if closed else ""))
    for name in spectra.sources:
        line = f"{LABELS.get(name, name):28s} {at(open_dbc[name], 1e5):10.1f} {at(open_dbc[name], 1e6):9.1f}"
        if closed:
            line += (f" {closed['dbc_at'][name]['100000']:12.1f} {closed['dbc_at'][name]['1e+06']:10.1f}"
                     f" {closed['jitter_s'][name] * 1e12:10.3f}")
        lines.append(line)
    if closed:
        lines.append(f"{'total':28s} {'':10s} {'':9s} {closed['dbc_at']['total']['100000']:12.1f}"
                     f" {closed['dbc_at']['total']['1e+06']:10.1f} {closed['jitter_s']['total'] * 1e12:10.3f}")
    return lines


def closed_loop_summary(spectra, impedance, workdir):
    """Closed loop with the stand-in gain: figures into spectra.info, the gain into loop_gain.json."""
    code, gain, (bandwidth, peaking, margin) = standin_loop_gain(spectra, impedance)
    result = noise.report(spectra, gain)
    spectra.info["standin_loop"] = {"trim_code": code, "bandwidth_hz": bandwidth, "peaking_db": peaking,
                                    "phase_margin_deg": margin}
    spectra.info["jitter_ps"] = {k: v * 1e12 for k, v in result["jitter_s"].items()}
    spectra.info["closed_dbc"] = result["dbc_at"]
    spectra.to_json(workdir / "noise_spectra.json")
    (workdir / "loop_gain.json").write_text(json.dumps({"real": gain.real.tolist(), "imag": gain.imag.tolist()}))
    lines = summary_lines(spectra, result)
    lines.append(f"stand-in loop: trim code {code} of the plan's pump steps, bandwidth {bandwidth / 1e6:.2f} MHz, "
                 f"peaking {peaking:.1f} dB, phase margin {margin:.0f} deg; "
                 f"Kvco {spectra.info['kvco_hz_per_v'] / 1e6:.0f} MHz/V")
    sweep = []
    for step in range(len(LoopParams().icp)):
        other = pump_step_gain(spectra, impedance, step)
        width = loop_figures(spectra.offset_hz, other)[0]
        total = noise.report(spectra, other)["jitter_s"]["total"]
        sweep.append(f"{step}: {width / 1e6:.2f} MHz {total * 1e12:.1f} ps")
    lines.append("stand-in loop at each pump step: " + ", ".join(sweep))
    lines.append("cpu s: " + ", ".join(f"{k} {v:.0f}" for k, v in spectra.info["cpu_s"].items())
                 + f"; total {sum(spectra.info['cpu_s'].values()):.0f}")
    lines.append(f"jitter_rms_ps = {result['jitter_s']['total'] * 1e12:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vc", type=float, default=None)
    parser.add_argument("--trim", type=int, default=1)
    parser.add_argument("--steps", type=int, default=200, help="steps a cycle of the operating point's run")
    parser.add_argument("--kicks", type=int, default=24)
    parser.add_argument("--workers", type=int, default=1, choices=(1, 2, 3, 4),
                        help="ngspice runs at once, and the transients that the kicks share out over")
    parser.add_argument("--summary", action="store_true",
                        help="only the closed loop and summary, from the workdir's noise_spectra.json")
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/noise/{args.corner}")
    if args.summary:
        spectra = noise.NoiseSpectra.from_json(workdir / "noise_spectra.json")
        re_part, im_part = spectra.info["filter_impedance"]
        impedance = np.array(re_part) + 1j * np.array(im_part)
    else:
        spectra, impedance = measure(args.corner, workdir, args.band, args.vc, args.trim, steps=args.steps,
                                     kicks=args.kicks, workers=args.workers)
        spectra.to_json(workdir / "noise_spectra.json")
    print("\n".join(closed_loop_summary(spectra, impedance, workdir)))


if __name__ == "__main__":
    main()
