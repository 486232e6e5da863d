#!/usr/bin/env python3
"""Model bench: block benches at one corner, then the phase-domain model."""
import argparse
import concurrent.futures
import json
import os
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop_params  # noqa: E402
import supply  # noqa: E402

from model import modes, spur  # noqa: E402

OPERATING_POINT = 2
PUMP_HIGH = 1.2


def loop_cases(params, mode):
    """The 600 MHz loop at the middle tap, at both inner-window edges, and with the pump 20 % high."""
    shares = params.window_shares
    cases = []
    for name, share, pump in (("middle tap", shares[modes.TAP_MID], 1.0),
                              ("tap_lo edge", shares[modes.TAP_LO], 1.0),
                              ("tap_hi edge", shares[modes.TAP_HI], 1.0),
                              ("pump 20 % high", shares[modes.TAP_MID], PUMP_HIGH)):
        vc = params.vc_of_share(share)
        loop = modes.loop_for(params, mode.band, mode.fine, vc, mode.ratio, mode.trim, pump=pump)
        cases.append({"case": name, "vc": vc, "pump": pump, "kvco_mhz_per_v": loop.kvco / 1e6,
                      "loop_bw_mhz": loop.bandwidth_hz() / 1e6, "phase_margin_deg": loop.phase_margin_deg(),
                      "crossover_mhz": loop.crossover_hz() / 1e6, "peaking_db": loop.peaking_db()})
    return cases


def far_ends(params, trim_code):
    """The 600 MHz loop at the far end of each ramp, on the codes and trim that calibration at its start gave."""
    cold, hot = loop_params.TEMPERATURE_ENDS
    found = {}
    for direction, start, end in (("up", cold, hot), ("down", hot, cold)):
        # Where no band holds 600 MHz at the start temperature the ramp cannot calibrate there,
        # and the far end has no figure; the reason is printed in its place.
        try:
            calibrated, far = modes.far_end(params, OPERATING_POINT, trim_code, start, end)
        except modes.NoBand as error:
            found[direction] = {"start_temp": start, "end_temp": end, "not_calibrated": str(error)}
            continue
        found[direction] = {"start_temp": start, "end_temp": end, "start": calibrated.as_dict(), "far": far.as_dict()}
    return found


def reference_spur(params, mode):
    loop = modes.loop_for(params, mode.band, mode.fine, mode.vc, mode.ratio, mode.trim)
    if params.pump_ripple_share is None:
        raise ValueError("no measured pump ripple")
    return spur.ref_spur_dbc(loop, params.pump_ripple_share * loop.icp)


def noise_modules():
    """The noise benches and the model's noise part, or None where they are not in the tree."""
    try:
        from benches.noise import run_noise
        from model import noise
    except ImportError:
        return None
    return run_noise, noise


class RingNoise:
    """The ring's part of the noise benches, started beside the block benches.

    It needs no trim code, only the band. The tuning runs give the band whose
    middle-tap frequency on the array is nearest 600 MHz long before the logic's
    cold start gives the mode's, so the ring part starts in that band. Where the
    two differ, it runs again in the mode's band. Its kicks share out over
    WORKERS transients, and its runs take slots of the bench's bound.
    """

    def __init__(self, corner, workdir, workers):
        self.corner = corner
        self.folder = Path(workdir) / "noise"
        self.workers = workers
        self.pool = concurrent.futures.ThreadPoolExecutor(1)
        self.future = None

    def start(self, band):
        modules = noise_modules()
        if modules is not None and self.future is None:
            self.future = self.pool.submit(modules[0].measure_ring, self.corner, self.folder, band=band,
                                           workers=self.workers)

    def for_band(self, band):
        if self.future is None:
            self.start(band)
        ring = self.future.result()
        if ring["band"] != band:
            print(f"# noise: the ring part ran in band {ring['band']} and the mode is in band {band}, "
                  "so it runs again in that band")
            run_noise, _ = noise_modules()
            ring = run_noise.measure_ring(self.corner, self.folder, band=band, workers=self.workers)
        return ring

    def close(self):
        self.pool.shutdown(wait=True)


def jitter(params, mode, workdir, reuse=False, workers=1, ring_noise=None, supply_found=None):
    """Closed-loop phase noise by source and the jitter, or None where the noise model is not in the tree.

    The noise benches measure every source's open-loop spectrum with the ring in
    the mode's band and the pump at its trim code, and the model's own loop gain
    closes the loop. With reuse, a spectrum that an earlier run of the same corner
    saved for the same band and trim is read back instead of measured again.
    RING_NOISE, where given, holds the ring part already started; WORKERS bounds
    the noise benches' ngspice runs at once. SUPPLY_FOUND, the block stage's
    supply runs, gives the jitter of white supply noise through the same loop
    gain, kept out of the total.
    """
    modules = noise_modules()
    if modules is None:
        return None
    run_noise, noise = modules
    folder = Path(workdir) / "noise"
    saved = folder / "noise_spectra.json"
    spectra = None
    if reuse and saved.is_file():
        spectra = noise.NoiseSpectra.from_json(saved)
        if (spectra.info.get("band"), spectra.info.get("trim_code")) != (mode.band, mode.trim):
            spectra = None
    if spectra is None:
        if ring_noise is not None:
            spectra, _ = run_noise.finish(ring_noise.for_band(mode.band), mode.trim, workers)
        else:
            spectra, _ = run_noise.measure(params.corner, folder, band=mode.band, trim_code=mode.trim,
                                           workers=workers)
        spectra.to_json(saved)
    loop = modes.loop_for(params, mode.band, mode.fine, mode.vc, mode.ratio, mode.trim)
    gain = loop.open_loop(spectra.offset_hz)
    result = noise.report(spectra, gain)
    supply_jitter = None
    if supply_found is not None:
        supply_jitter = supply.jitter_figures(spectra.offset_hz, gain, supply_found, spectra.f_osc)
    return {"jitter_rms_ps": result["jitter_s"]["total"] * 1e12,
            "by_source_ps": {name: value * 1e12 for name, value in result["jitter_s"].items()},
            "dbc_at": result["dbc_at"], "budget": budget_lines(result["jitter_s"]),
            "ring_open_dbc": ring_open_loop_dbc(spectra.offset_hz, noise.open_loop(spectra)),
            "cpu_s": sum(spectra.info.get("cpu_s", {}).values()), "supply": supply_jitter}


# the plan's jitter budget lines (ps) and the noise benches' sources that fall in each
BUDGET_LINES = (
    ("rings' own devices", 6.0, ("ring_thermal", "ring_flicker")),
    ("ring control path", 7.0, ("vtoi", "fine_dac", "band_bank", "mirrors", "bias_gen_ring", "control_other")),
    ("vc-referred", 4.0, ("follower", "tap_mid")),
    ("pump and R1", 2.5, ("pump", "bias_gen_pump", "filter", "pump_other", "filter_other")),
    ("PFD, ref_buffer, dividers and buffers", 3.0, ()),
)
RING_SOURCES = BUDGET_LINES[0][2]


def budget_lines(jitter_s):
    """Jitter (ps) of each budget line, the root sum of squares of its sources; None where none is measured.

    A source that falls in no line is an error, so that no measured noise is left out.
    """
    placed = {name for _, _, names in BUDGET_LINES for name in names}
    stray = sorted(set(jitter_s) - placed - {"total"})
    if stray:
        raise ValueError(f"noise sources in no budget line: {stray}")
    lines = []
    for label, budget, names in BUDGET_LINES:
        found = [jitter_s[name] for name in names if name in jitter_s]
        value = float(np.sqrt(np.sum(np.square(found)))) * 1e12 if found else None
        lines.append({"line": label, "budget_ps": budget, "jitter_ps": value,
                      "sources": [name for name in names if name in jitter_s]})
    return lines


def ring_open_loop_dbc(offset_hz, open_psd):
    """Free-running phase noise of the rings' own devices (dBc/Hz) at the report offsets."""
    missing = [name for name in RING_SOURCES if name not in open_psd]
    if missing:
        raise ValueError(f"no ring source {missing} in the noise spectra")
    psd = np.sum([open_psd[name] for name in RING_SOURCES], axis=0)
    offset_hz = np.asarray(offset_hz, dtype=float)
    return {f"{f:g}": float(10 * np.log10(np.exp(np.interp(np.log(f), np.log(offset_hz), np.log(psd))) / 2))
            for f in (100e3, 1e6)}


SCENARIOS = (("cold_start", "cold_start", {}),
             ("ramp_up", "ramp", {"direction": "up"}),
             ("ramp_down", "ramp", {"direction": "down"}),
             ("relock", "relock", {}))


def closed_loop(params_json, workdir, beside=None):
    """Cold start, both ramps and relock with the logic in Icarus around the reference-cycle loop.

    The four scenarios run at once, each in a folder of its own. BESIDE, where
    given, is called with the cold start's results while the others go on, and
    its value is returned under "beside". Returns None where the logic's closed
    loop is not on this branch. A figure that a scenario cannot give (a ramp
    whose cold start does not lock) is None.
    """
    try:
        from model import closed_loop as runner
    except ImportError:
        return None
    folder = Path(workdir) / "closed_loop"
    with concurrent.futures.ThreadPoolExecutor(len(SCENARIOS)) as pool:
        futures = {name: pool.submit(runner.run, scenario, params_json, folder / name / f"{name}.json",
                                     folder / name, options)
                   for name, scenario, options in SCENARIOS}
        extra = beside(futures["cold_start"].result()) if beside else None
        runs = {name: future.result() for name, future in futures.items()}
    summary = closed_loop_summary(runs)
    summary["beside"] = extra
    return summary


def stored_codes(cold_start):
    stored = [r.get("stored") for r in cold_start.get("runs", []) if r.get("locked")]
    return stored[-1] if stored else None


def closed_loop_summary(runs):
    ramps = [runs["ramp_up"], runs["ramp_down"]]
    unlocks = [r["ramp_unlocks"] for r in ramps]
    peaks = [r["peak_error_ps"] for r in ramps]
    return {
        "calibrated_points": runs["cold_start"]["calibrated_points"],
        "stored": stored_codes(runs["cold_start"]),
        "ramp_unlocks": None if None in unlocks else sum(unlocks),
        "ramp_peak_error_ps": None if None in peaks else max(peaks),
        "relock_us": runs["relock"]["relock_us"],
        "ramps": [{key: r.get(key) for key in ("direction", "band_planned", "residual_planned", "ramp_unlocks",
                                               "peak_error_ps", "cal_fail", "lock_at_end", "fine_first",
                                               "fine_last", "cpu_s")} for r in ramps],
        "relock_changes": [{key: c.get(key) for key in ("from", "to", "relock_us", "peak_error_ps")}
                           for c in runs["relock"].get("changes", [])],
        "cpu_s": sum(r.get("cpu_s_total", 0.0) for r in runs.values()),
    }


def evaluate(params, workdir, trim_code=None, reuse_noise=False, workers=1, ring_noise=None, supply_found=None):
    """Every model figure of one corner's parameters.

    The mode table takes the codes that the logic stored in its cold start where
    its closed loop ran, and the model's own calibration otherwise. The noise
    benches, which need those codes, run beside the ramps and relock.
    """
    rule_name = "given"
    if trim_code is None:
        trim_code, rule_name = modes.trim_rule()

    def mode_table(stored):
        if stored:
            return [modes.mode_at(params, point, code["band"], code["fine"], code["trim"])
                    for point, code in enumerate(stored)], "logic cold start"
        return modes.mode_table(params, trim_code), "model calibration"

    def noise_of(cold_start):
        table, _ = mode_table(stored_codes(cold_start))
        return jitter(params, table[OPERATING_POINT], workdir, reuse_noise, workers, ring_noise, supply_found)

    loop = closed_loop(Path(workdir) / "loop_params.json", workdir, beside=noise_of)
    table, codes_from = mode_table(loop["stored"] if loop else None)
    mode = table[OPERATING_POINT]
    noise_figures = (loop.pop("beside") if loop
                     else jitter(params, mode, workdir, reuse_noise, workers, ring_noise, supply_found))
    return {"corner": params.corner, "trim_rule": rule_name, "codes_from": codes_from,
            "modes": [m.as_dict() for m in table], "cases": loop_cases(params, mode),
            "far_ends": far_ends(params, trim_code),
            "ref_spur_dbc": reference_spur(params, mode), "noise": noise_figures,
            "closed_loop": loop}


def print_figures(results, params, report):
    print(f"# trim rule: {results['trim_rule']}; codes from the {results['codes_from']}")
    for case in results["cases"]:
        print(f"# 600 MHz loop, {case['case']}: vc {case['vc']:.4f} V, Kvco {case['kvco_mhz_per_v']:.1f} MHz/V, "
              f"crossover {case['crossover_mhz']:.3f} MHz, peaking {case['peaking_db']:.2f} dB")
        print(f"loop_bw_mhz = {case['loop_bw_mhz']:.4f}")
        print(f"phase_margin_deg = {case['phase_margin_deg']:.3f}")
    for direction, found in results["far_ends"].items():
        if "not_calibrated" in found:
            print(f"# ramp {direction}: no figure at the far end, because calibration at {found['start_temp']:g} C "
                  f"fails: {found['not_calibrated']}")
            continue
        start, far = found["start"], found["far"]
        print(f"# ramp {direction}: calibrated at {found['start_temp']:g} C to band {start['band']}, fine "
              f"{start['fine']}, trim {start['trim']}, Kvco {start['kvco'] / 1e6:.1f} MHz/V; at {found['end_temp']:g} C "
              f"Kvco {far['kvco'] / 1e6:.1f} MHz/V")
        print(f"ramp_far_bw_mhz_{direction} = {far['bandwidth_hz'] / 1e6:.4f}")
        print(f"ramp_far_pm_deg_{direction} = {far['phase_margin_deg']:.3f}")
    print(f"ref_spur_dbc = {results['ref_spur_dbc']:.2f}")
    if results["noise"] is None:
        print("# jitter: the noise model is not in the tree, so jitter_rms_ps is not given")
    else:
        found = results["noise"]
        for name, value in found["by_source_ps"].items():
            if name != "total":
                at = found["dbc_at"][name]
                print(f"# jitter from {name}: {value:.3f} ps; {at['100000']:.1f} dBc/Hz at 100 kHz, "
                      f"{at['1e+06']:.1f} at 1 MHz")
        for line in found["budget"]:
            value = "not measured by the noise benches" if line["jitter_ps"] is None else f"{line['jitter_ps']:.3f} ps"
            print(f"# jitter budget line, {line['line']}: {value} against {line['budget_ps']:g} ps")
        ring = found["ring_open_dbc"]
        print(f"# rings' own phase noise, loop open: {ring['100000']:.1f} dBc/Hz at 100 kHz, "
              f"{ring['1e+06']:.1f} at 1 MHz")
        total = found["dbc_at"]["total"]
        print(f"# closed-loop phase noise at 600 MHz: {total['100000']:.1f} dBc/Hz at 100 kHz, "
              f"{total['1e+06']:.1f} at 1 MHz")
        print(f"jitter_rms_ps = {found['jitter_rms_ps']:.3f}")
        for line in supply_jitter_lines(found.get("supply"), report.get("supply")):
            print(line)
    if results["closed_loop"] is None:
        print("# cold start, ramp and relock: the logic's closed loop is not in the tree, so "
              "calibrated_points, ramp_unlocks, ramp_peak_error_ps and relock_us are not given")
    else:
        loop = results["closed_loop"]
        for ramp in loop["ramps"]:
            print(f"# ramp {ramp['direction']} from band {ramp['band_planned']}, residual "
                  f"{ramp['residual_planned'] * 100:+.2f} %: unlocks {ramp['ramp_unlocks']}, peak "
                  f"{ramp['peak_error_ps']} ps, fine {ramp['fine_first']} to {ramp['fine_last']}, "
                  f"cal_fail {ramp['cal_fail']}")
        for change in loop["relock_changes"]:
            print(f"# relock {change['from']} to {change['to']}: {change['relock_us']:.3f} us")
        for name in ("calibrated_points", "ramp_unlocks", "ramp_peak_error_ps", "relock_us"):
            if loop[name] is None:
                print(f"# {name} is not given: a scenario did not reach lock before it")
            else:
                print(f"{name} = {loop[name]:.6g}")

    for m in results["modes"]:
        k = m["point"]
        print(f"op{k}_band = {m['band']}")
        print(f"op{k}_fine = {m['fine']}")
        print(f"op{k}_delta = {m['delta']}")
        print(f"op{k}_trim = {m['trim']}")
        print(f"op{k}_kvco_mhz_per_v = {m['kvco'] / 1e6:.2f}")
        print(f"op{k}_bandwidth_mhz = {m['bandwidth_hz'] / 1e6:.4f}")
        print(f"op{k}_phase_margin_deg = {m['phase_margin_deg']:.3f}")

    print(f"block_r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"block_c1_pf = {params.c1 * 1e12:.3f}")
    print(f"block_c2_pf = {(params.c2 - params.vc_load_f) * 1e12:.4f}")
    print(f"block_vc_load_pf = {params.vc_load_f * 1e12:.4f}")
    print(f"block_follower_pole_mhz = {params.follower_pole_hz / 1e6:.2f}")
    print(f"block_ring_filter_pole_mhz = {params.ring_filter_pole_hz / 1e6:.2f}")
    print(f"block_feedback_delay_ps = {params.feedback_delay_s * 1e12:.1f}")
    print(f"block_ref_buffer_delay_ps = {params.ref_buffer_delay_s * 1e12:.1f}")
    pump = report["pump"]
    print(f"block_pump_slope_fc_per_ns = {pump['slope'] * 1e6:.3f}")
    print(f"block_pump_far_share = {pump['far_share']:.4f}")
    print(f"block_pump_knee_ps = {pump['knee_s'] * 1e12:.1f}")
    print(f"block_pump_zero_crossing_ps = {pump['zero_crossing_s'] * 1e12:.2f}")
    print(f"block_pump_ripple_na = {pump['ripple_a'] * 1e9:.3f}")
    tuning = report["tuning"]
    print(f"block_measured_band = {tuning['measured_band']}")
    for band, f in enumerate(tuning["middles"]):
        print(f"block_band{band}_middle_mhz = {f / 1e6:.3f}")
    print(f"block_drift_cold = {params.drift_cold[0]:.4f}")
    print(f"block_drift_hot = {params.drift_hot[0]:.4f}")
    print(f"block_kvco_cold = {params.kvco_cold[0]:.4f}")
    print(f"block_kvco_hot = {params.kvco_hot[0]:.4f}")
    gains = report["drift"]["gain_hz_per_v"]
    print("# Kvco of the measured band between tap_lo and tap_hi: "
          + ", ".join(f"{gain / 1e6:.1f} MHz/V at {temp} C" for temp, gain in gains.items()))
    for line in supply_pushing_lines(report.get("supply")):
        print(line)
    for name, text in params.sources.items():
        print(f"# stand-in for {name}: {text}")
    for m in unmeasured_trims(results["modes"], pump.get("icp_codes")):
        print(f"# op{m['point']} takes trim code {m['trim']}, which the pump bench did not run; its slope is scaled")


def supply_pushing_lines(pushing_found):
    if pushing_found is None:
        return ["# supply pushing: the block figures hold no supply runs, so the supply_pushing figures "
                "are not given"]
    lines = []
    supply.print_pushing(pushing_found, lines.append)
    return lines


def supply_jitter_lines(jitter_found, pushing_found):
    """The jitter of white supply noise, or a line that says why it is not given."""
    if pushing_found is None:
        return ["# supply jitter: the block figures hold no supply runs, so supply_jitter_ps and "
                "supply_jitter_ring_ps are not given"]
    if jitter_found is None:
        raise ValueError("supply runs found but no supply jitter computed")
    return [f"# supply jitter: an estimate from the pushing of noiseless transients and "
            f"{supply.NOISE_RMS_V * 1e3:g} mV rms of white supply noise over "
            f"{supply.NOISE_LOW_HZ / 1e3:g} kHz to {supply.NOISE_HIGH_HZ / 1e6:g} MHz through the loop's "
            "error function, not a random-jitter simulation, and not part of jitter_rms_ps",
            f"supply_jitter_ps = {jitter_found['supply_jitter_ps']:.3f}",
            f"supply_jitter_ring_ps = {jitter_found['supply_jitter_ring_ps']:.3f}"]


def unmeasured_trims(modes_found, codes_run):
    """The modes whose trim code the pump bench did not run; none where it ran every code or is not in the tree."""
    if not codes_run:
        return []
    return [m for m in modes_found if m["trim"] not in codes_run]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, choices=(1, 2, 3),
                        default=int(os.environ.get("MODEL_WORKERS", loop_params.WORKERS)),
                        help="ngspice runs at once (default 3, or $MODEL_WORKERS)")
    parser.add_argument("--blocks", help="skip the block benches and take their figures from this blocks.json")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or f"build/model/{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)

    bound_runs(args.workers)
    started = time.monotonic()
    reuse_noise = bool(args.blocks) and (workdir / "noise" / "noise_spectra.json").is_file()
    ring_noise = None if reuse_noise else RingNoise(args.corner, workdir, args.workers)
    if args.blocks:
        report = json.loads(Path(args.blocks).read_text())
        params = loop_params.assemble(args.corner, report)
        params.to_json(workdir / "loop_params.json")
    else:
        params, report = loop_params.measure(args.corner, workdir, args.workers,
                                             on_band=ring_noise.start if ring_noise else None)
        (workdir / "blocks.json").write_text(json.dumps(report, indent=1, default=_plain))
    results = evaluate(params, workdir, reuse_noise=reuse_noise, workers=args.workers, ring_noise=ring_noise,
                       supply_found=report.get("supply"))
    if ring_noise is not None:
        ring_noise.close()
    results["stages"] = stage_cpu(workdir, started)
    cpu = sum(found["cpu_s"] for stage, found in results["stages"].items() if not stage.startswith("noise"))
    results["ngspice_cpu_s"] = cpu
    (workdir / "results.json").write_text(json.dumps(results, indent=1, default=_plain))
    print_figures(results, params, report)
    print(f"# ngspice CPU time of the block benches: {cpu:.0f} s")
    for stage, found in results["stages"].items():
        print(f"# stage {stage}: cpu {found['cpu_s']:.0f} s, from {found['from_s']:.0f} to {found['to_s']:.0f} s")
    return 0


def bound_runs(workers):
    """At most WORKERS ngspice runs at once over every pool of the bench.

    The noise benches import the helper module by its package name, so both
    copies share one semaphore.
    """
    from benches import spice as package_spice
    slots = threading.BoundedSemaphore(workers)
    for module in (loop_params.spice, package_spice):
        module.SLOTS = slots


def stage_cpu(workdir, started):
    """CPU seconds and the span in seconds from the bench's start of each stage's ngspice runs.

    The noise benches import the same helper module by its package name, so
    both copies of its ledger are read.
    """
    stages = {}
    modules = {id(m): m for m in (sys.modules.get("spice"), sys.modules.get("benches.spice")) if m is not None}
    for module in modules.values():
        for stage, (cpu, first, last) in module.ledger_stages(workdir, depth=2).items():
            top = stage.split("/")[0]
            key = stage if top == "noise" else top
            old = stages.get(key, (0.0, first, last))
            stages[key] = (old[0] + cpu, min(old[1], first), max(old[2], last))
    return {key: {"cpu_s": cpu, "from_s": first - started, "to_s": last - started}
            for key, (cpu, first, last) in sorted(stages.items(), key=lambda item: item[1][1])}


def _plain(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value)} is not JSON")


if __name__ == "__main__":
    sys.exit(main())
