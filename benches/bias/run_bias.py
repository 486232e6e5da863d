"""Bias and control-voltage benches: bias_gen, vc_follower, window_comparator and vc_preset.

Prints one line a figure, `bias.NAME = VALUE`, and `bias.failures` last.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import spice  # noqa: E402

BLOCKS = ["bias_gen", "vc_follower", "window_comparator", "vc_preset"]
CORNERS = ["typical", "slow", "fast"]
OUTPUTS = ["pump", "ring1", "ring2", "ring3", "ring4", "foll1", "foll2", "foll3", "foll4", "comp"]
NOMINAL_UA = {name: (16.0 if name == "pump" else 10.0) for name in OUTPUTS}
THRESHOLDS = [0.50, 0.56, 0.64, 0.72, 0.78]
PRESET_CASES = [("lo", 0.56, 0.78), ("mid", 0.64, 0.50), ("mid", 0.64, 0.78), ("hi", 0.72, 0.50)]
OFFSET_SAMPLES = 40
# the logic holds each preset for 560 reference cycles
PRESET_WAIT_US = 11.2
WORKERS = 2


class Bench:
    def __init__(self, corner, workdir):
        self.corner = corner
        # absolute, because each deck runs in its own folder
        self.workdir = Path(workdir).resolve() / corner
        self.vdd = float(spice.corner_settings(corner)["vdd"])

    def header(self, run_dir, mismatch_seed=None):
        header = spice.header_for(self.corner, run_dir)
        if mismatch_seed is None:
            return header
        # mismatch needs the kit's own switch on and a seed of its own each sample
        text = header.read_text()
        if ".param MC_MM_SWITCH=0" not in text:
            raise RuntimeError(f"{header}: no mismatch switch to turn on")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"^\.option seed=\d+", f".option seed={mismatch_seed}", text, flags=re.M)
        sampled = run_dir / "header_mismatch.spice"
        sampled.write_text(text)
        return sampled

    def simulate(self, deck, name, cells, params, mismatch_seed=None, extra=()):
        run_dir = self.workdir / name
        run_dir.mkdir(parents=True, exist_ok=True)
        lines = [f".include {self.header(run_dir, mismatch_seed)}"]
        lines += [f".include {path}" for path in spice.cell_includes(cells)]
        for file_name, text in extra:
            (run_dir / file_name).write_text(text)
            lines.append(f".include {file_name}")
        lines.append(f".include {HERE / 'loads.spice'}")
        lines += [f".param {key}={value}" for key, value in params.items()]
        (run_dir / "setup.spice").write_text("\n".join(lines) + "\n")
        spice.run((HERE / deck).read_text(), run_dir)
        return run_dir


def fail(figures, name, ok):
    if not ok:
        figures.setdefault("_failed", []).append(name)


# bias_gen

def bench_bias_gen(bench, figures):
    ramp, step = 1e-6, 8e-6
    run = bench.simulate("bias_gen.cir", "bias_gen", ["bias_gen"],
                         {"tramp": ramp, "tstep": step, "tstop": step + 2e-6})
    waves = measure.read_table(run / "waves.txt")
    resistor = measure.read_printed(run / "resistor.txt")["r1_ohm"]
    t = waves["time"]
    settle = step - 0.1e-6
    currents = {}
    for name in OUTPUTS:
        column = f"v.x{name}.vmeter#branch"
        currents[name] = 1e6 * measure.value_at(t, waves[column], settle)
        figures[f"ib_{name}_ua"] = currents[name]

    # start-up time to 90 % of the settled pump current
    target = 0.9 * currents["pump"] * 1e-6
    figures["startup_us"] = 1e6 * measure.crossing(t, waves["v.xpump.vmeter#branch"], target, 1)
    figures["power_uw"] = 1e6 * bench.vdd * -measure.value_at(t, waves["vdd#branch"], settle)
    figures["r1_kohm"] = resistor / 1e3
    figures["pump_r1_v"] = currents["pump"] * 1e-6 * resistor

    # after the 50 mV supply step the current follows vdd and stops moving
    after = t > step + 1.5e-6
    wander = np.ptp(waves["v.xpump.vmeter#branch"][after]) / (currents["pump"] * 1e-6)
    figures["step_wander_pct"] = 100 * wander

    # loop gain with the OTA input fed from vr through a choke
    loop = bench.simulate("bias_gen_loop.cir", "bias_gen_loop", [], {},
                          extra=[("bias_gen_open.spice", open_loop_copy())])
    response = measure.read_table(loop / "loop.txt")
    crossover = measure.crossing(response["frequency"], -response["loop_gain"], -1.0, 1)
    figures["loop_crossover_mhz"] = crossover / 1e6
    figures["loop_phase_margin_deg"] = measure.value_at(response["frequency"], response["loop_phase"], crossover)
    fail(figures, "loop_phase_margin_deg", figures["loop_phase_margin_deg"] > 45)

    tens = np.array([currents[name] for name in OUTPUTS if name != "pump"])
    figures["ten_spread_pct"] = 100 * np.ptp(tens) / tens.mean()
    figures["pump_ratio"] = currents["pump"] / tens.mean()
    fail(figures, "ten_spread_pct", figures["ten_spread_pct"] < 1.0)
    fail(figures, "pump_ratio", abs(figures["pump_ratio"] - 1.6) < 0.02)
    fail(figures, "startup_us", figures["startup_us"] < 5)
    fail(figures, "power_uw", figures["power_uw"] < 500)
    fail(figures, "step_wander_pct", figures["step_wander_pct"] < 0.5)
    fail(figures, "ib_pump_ua", 0.6 < currents["pump"] / NOMINAL_UA["pump"] < 1.4)


def open_loop_copy():
    """bias_gen with the OTA's vr input brought out as its own pin, for the loop-gain bench."""
    text = (spice.ROOT / "cells" / "bias_gen.spice").read_text()
    cut = text.replace("XMA1 vd1 vr vt vss", "XMA1 vd1 vr_return vt vss")
    cut = cut.replace(".subckt bias_gen ib_pump", ".subckt bias_gen_open vr_return vr_out ib_pump")
    cut = cut.replace(".ends bias_gen", "Rtie vr_out vr 1m\n.ends bias_gen_open")
    if cut.count("vr_return") != 2 or "bias_gen_open" not in cut:
        raise RuntimeError("bias_gen changed; the loop-gain copy cannot find the OTA input")
    return cut


# vc_follower

FOLLOWER_CELLS = ["bias_gen", "vc_follower"]


def bench_vc_follower(bench, figures, samples=OFFSET_SAMPLES):
    vdd = bench.vdd
    params = {"vlow": 0.45 * vdd, "vhigh": 0.82 * vdd,
              "vlo": 0.50 * vdd, "vmid": 0.64 * vdd, "vhi": 0.78 * vdd}
    run = bench.simulate("vc_follower.cir", "vc_follower", FOLLOWER_CELLS, params)
    sweep = measure.read_table(run / "dc.txt")
    vc, ring = sweep["v(vc)"], sweep["v(vc_ring)"]
    figures["input_current_pa"] = 1e12 * np.max(np.abs(sweep["vin#branch"]))
    for point, fraction in (("lo", 0.50), ("mid", 0.64), ("hi", 0.78)):
        at = fraction * vdd
        gain = measure.slope(vc, ring, at, 0.02)
        error = 1e3 * (measure.value_at(vc, ring, at) - at)
        response = measure.read_table(run / f"ac_{point}.txt")
        follower_bw = measure.bandwidth(response["frequency"], response["follower"])
        ring_bw = measure.bandwidth(response["frequency"], response["ring"])
        cin = measure.value_at(response["frequency"], response["cin"], 1e6)
        figures[f"gain_{point}"] = gain
        figures[f"error_{point}_mv"] = error
        figures[f"follower_bw_{point}_mhz"] = follower_bw / 1e6
        figures[f"ring_bw_{point}_mhz"] = ring_bw / 1e6
        figures[f"input_cap_{point}_ff"] = 1e15 * cin
        fail(figures, f"gain_{point}", gain > 0.9)
        fail(figures, f"follower_bw_{point}_mhz", follower_bw > 40e6)
    fail(figures, "input_current_pa", figures["input_current_pa"] < 1)

    if samples:
        def one(seed):
            sample = bench.simulate("follower_offset.cir", f"offset/{seed}", FOLLOWER_CELLS,
                                    {"vmid": params["vmid"]}, mismatch_seed=seed)
            return measure.read_printed(sample / "offset.txt")["offset"]
        with ThreadPoolExecutor(WORKERS) as pool:
            offsets = np.array(list(pool.map(one, range(1, samples + 1))))
        figures["offset_mean_mv"] = 1e3 * offsets.mean()
        figures["offset_sigma_mv"] = 1e3 * measure.sample_sigma(offsets)
        fail(figures, "offset_sigma_mv", figures["offset_sigma_mv"] < 3)


# window_comparator

COMPARATOR_CELLS = ["bias_gen", "window_comparator"]


def bench_window_comparator(bench, figures):
    vdd = bench.vdd
    ramp = 200e-6
    params = {"vlow": 0.44 * vdd, "vhigh": 0.84 * vdd, "vmid": 0.64 * vdd,
              "tramp": ramp, "tstop": 2 * ramp + 12e-6}
    run = bench.simulate("window_comparator.cir", "window_comparator", COMPARATOR_CELLS, params)
    op = measure.read_printed(run / "op.txt")
    waves = measure.read_table(run / "waves.txt")
    t = waves["time"]
    for k, fraction in enumerate(THRESHOLDS):
        tap = op[f"tap{k}"]
        figures[f"tap{k}_error_mv"] = 1e3 * (tap - fraction) * vdd
        sweep = t <= 2 * ramp
        rise, fall = measure.trip_points(waves["v(vc)"][sweep], waves[f"v(win{k})"][sweep], vdd / 2)
        figures[f"trip{k}_rise_mv"] = 1e3 * (rise - tap * vdd)
        figures[f"hysteresis{k}_mv"] = 1e3 * (rise - fall)
        fail(figures, f"tap{k}_error_mv", abs(figures[f"tap{k}_error_mv"]) < 2)
        fail(figures, f"hysteresis{k}_mv", 5 < figures[f"hysteresis{k}_mv"] < 20)
        high = waves[f"v(win{k})"][np.argmin(np.abs(t - ramp))]
        low = waves[f"v(win{k})"][np.argmin(np.abs(t - 2 * ramp))]
        fail(figures, f"win{k}_swing", high > 0.95 * vdd and low < 0.05 * vdd)

    # decision after steps of 20 mV past each trip point about the middle tap
    up_at = 2 * ramp + 4e-6
    down_at = 2 * ramp + 8e-6
    rise = measure.crossing(t, waves["v(win2)"], vdd / 2, 1, start=up_at)
    fall = measure.crossing(t, waves["v(win2)"], vdd / 2, -1, start=down_at)
    figures["decision_rise_ns"] = 1e9 * (rise - up_at)
    figures["decision_fall_ns"] = 1e9 * (fall - down_at)
    fail(figures, "decision_rise_ns", figures["decision_rise_ns"] < 1000)
    fail(figures, "decision_fall_ns", figures["decision_fall_ns"] < 1000)

    response = measure.read_table(run / "ac.txt")
    figures["input_cap_ff"] = 1e15 * measure.value_at(response["frequency"], response["cin"], 1e6)
    figures["input_current_pa"] = 1e12 * abs(op["vc_current"])
    figures["supply_ua"] = 1e6 * op["supply"]
    fail(figures, "input_current_pa", figures["input_current_pa"] < 1)


# vc_preset

PRESET_CELLS = ["bias_gen", "window_comparator", "vc_preset", "loop_filter"]


def bench_vc_preset(bench, figures):
    vdd = bench.vdd
    tsel = 0.2e-6

    def one(case):
        select, fraction, start = case
        flags = {name: int(name == select) for name in ("lo", "mid", "hi")}
        params = {"vstart": start * vdd, "tsel": tsel, "tstop": tsel + 20e-6, **flags}
        run = bench.simulate("vc_preset.cir", f"preset_{select}_from_{start:.2f}", PRESET_CELLS, params)
        return case, measure.read_table(run / "waves.txt")

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, PRESET_CASES))
    tap_names = {"lo": "v(tap_lo)", "mid": "v(tap_mid)", "hi": "v(tap_hi)"}
    worst = 0.0
    for (select, fraction, start), waves in results:
        t = waves["time"]
        target = waves[tap_names[select]][-1]
        tag = f"{select}_from_{round(100 * start)}"
        for after in (2e-6, 5e-6, 10e-6):
            error = 1e3 * (measure.value_at(t, waves["v(vc)"], tsel + after) - target)
            figures[f"preset_{tag}_error_{after * 1e6:.0f}us_mv"] = error
        try:
            settle = measure.settling_time(t, waves["v(vc)"], target, 5e-3, tsel)
        except ValueError:
            # still moving at the end of the run, so printed as inf and failed below
            settle = math.inf
        figures[f"preset_{tag}_settle_us"] = 1e6 * settle
        worst = max(worst, settle)
    figures["preset_settle_worst_us"] = 1e6 * worst
    fail(figures, "preset_settle_worst_us", figures["preset_settle_worst_us"] < PRESET_WAIT_US)

    run = bench.simulate("preset_leak.cir", "preset_leak", ["bias_gen", "window_comparator", "vc_preset"],
                         {"vlow": 0.50 * vdd, "vhigh": 0.78 * vdd})
    leak = measure.read_table(run / "leak.txt")
    figures["preset_leak_pa"] = 1e12 * np.max(np.abs(leak["leak"]))
    fail(figures, "preset_leak_pa", figures["preset_leak_pa"] < 1000)


BENCHES = {"bias_gen": bench_bias_gen, "vc_follower": bench_vc_follower,
           "window_comparator": bench_window_comparator, "vc_preset": bench_vc_preset}


def main(argv=None):
    global WORKERS
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("block", choices=BLOCKS + ["all"])
    parser.add_argument("--corner", default="typical", choices=CORNERS + list(spice.CROSSINGS) + ["all"])
    parser.add_argument("--workdir", default="build/bias")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES,
                        help="mismatch samples of the follower offset, 0 to skip")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=(1, 2),
                        help="ngspice runs at once")
    args = parser.parse_args(argv)
    WORKERS = args.jobs
    blocks = BLOCKS if args.block == "all" else [args.block]
    corners = CORNERS if args.corner == "all" else [args.corner]

    failures = []
    products = {}
    for corner in corners:
        bench = Bench(corner, args.workdir)
        for block in blocks:
            figures = {}
            if block == "vc_follower":
                bench_vc_follower(bench, figures, samples=args.samples)
            else:
                BENCHES[block](bench, figures)
            failed = figures.pop("_failed", [])
            failures += [f"{corner}:{block}:{name}" for name in failed]
            for name, value in figures.items():
                print(f"bias.{block}.{name}[{corner}] = {value:.6g}")
            if "pump_r1_v" in figures:
                products[corner] = figures["pump_r1_v"]

    if len(products) == len(CORNERS):
        spread = measure.spread_percent([products[c] for c in CORNERS])
        print(f"bias.bias_gen.pump_r1_spread_pct = {spread:.3g}")
    for name in failures:
        print(f"# failed {name}", file=sys.stderr)
    print(f"bias.failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
