#!/usr/bin/env python3
"""Shortest block benches at the crossings of the specification's ranges."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "pump"))
import edges  # noqa: E402
import gain  # noqa: E402
import spice  # noqa: E402

PYTHON = sys.executable
LOCKED = ["typical", "slow", "fast"]
CROSSINGS = list(spice.CROSSINGS)

TOP_BAND = 7
TOP_SHARE = 0.78
COUNT_MARGIN = 1.3
ARRAY_STEPS_PER_CYCLE = 100
ARRAY_GUESS_HZ = 1.2e9
ARRAY_STOP_NS = 40
TARGET_HZ = 600e6
ARRAY_CYCLES = 10
PARTS = ["bias", "ring", "div", "path", "pump", "filter"]
# the locked corners run only what the span rows are judged against
SPAN_PARTS = ["bias", "pump", "filter"]

# Top band (band 7, vc at 0.78 of vdd, fine 512) of the array schematic at
# each crossing, measured by the ring part below before the pump's trim went
# to three bits, then at 50 steps a ring cycle (the part now takes 100). The ring cells have not changed since. The dividers count at
# 1.3 times it when the ring part is left out, because the ring cell is
# changing and is not run at the crossings for now.
TOP_BAND_MHZ = {"slow_cold": 499.2, "fast_hot_low": 1030.0, "fast_passives_high": 846.1,
                "slow_passives_low": 783.8}
# trim codes adjacent in pump current differ by at most this ratio
TRIM_STEP = 8 / 7


# targets
#
# Each row: block, figure, kind and bound(s), and where the target comes from.
# "span" rows have no limit of their own. They must lie inside the span of
# the locked corners, because the loop was analysed over that span.
TARGETS = [
    ("bias_gen", "ib_pump_ua", "range", (9.6, 22.4), "bench, 0.6 to 1.4 of 16 uA"),
    ("bias_gen", "pump_r1_v", "span", None, "inside the locked corners"),
    ("bias_gen", "startup_us", "max", 5.0, "bench"),
    ("bias_gen", "loop_phase_margin_deg", "min", 45.0, "bench"),
    ("bias_gen", "power_uw", "max", 500.0, "bench"),
    ("vc_follower", "follower_bw_lo_mhz", "min", 40.0, "plan"),
    ("vc_follower", "follower_bw_mid_mhz", "min", 40.0, "plan"),
    ("vc_follower", "follower_bw_hi_mhz", "min", 40.0, "plan"),
    ("vc_follower", "ring_bw_mid_mhz", "span", None, "inside the locked corners"),
    ("vc_follower", "gain_lo", "min", 0.9, "bench"),
    ("vc_follower", "gain_mid", "min", 0.9, "bench"),
    ("vc_follower", "gain_hi", "min", 0.9, "bench"),
    ("vc_follower", "offset_sigma_mv", "max", 3.0, "plan"),
    ("window_comparator", "tap_error_worst_mv", "absmax", 2.0, "bench"),
    ("window_comparator", "trip_rise_worst_mv", "absmax", 4.0, "block note"),
    ("window_comparator", "hysteresis_min_mv", "min", 5.0, "bench"),
    ("window_comparator", "hysteresis_max_mv", "max", 20.0, "bench"),
    ("window_comparator", "decision_rise_ns", "max", 1000.0, "bench"),
    ("window_comparator", "decision_fall_ns", "max", 1000.0, "bench"),
    ("vc_preset", "preset_settle_worst_us", "max", 11.2, "logic's preset wait"),
    ("vc_preset", "preset_leak_pa", "max", 1000.0, "bench"),
    ("ring_array", "top_band_mhz", "info", None, "sets the count frequency"),
    ("dividers", "count_ok", "min", 1, "plan, 1.3 times the top band"),
    ("dividers", "changes_ok", "min", 1, "bench"),
    ("dividers", "startup_worst_clocks", "finite", None, "bench, every forced state joins"),
    ("dividers", "delay_feedback_ps", "info", None, ""),
    ("dividers", "delay_mismatch_ps", "absmax", 30.0, "budget, PFD path asymmetry"),
    ("clock_buffer", "ring_mhz", "info", None, "band nearest 600 MHz, middle tap"),
    ("clock_buffer", "ring_edge_ps", "info", None, "ring output, slower of 10-90 % rise and fall"),
    ("clock_buffer", "delay_ps", "max", 80.0, "plan"),
    ("clock_buffer", "delay_top_ps", "info", None, "at the top band"),
    ("charge_pump", "ib_pump_ua", "info", None, "from bias_gen"),
    ("charge_pump", "zero_crossing_worst_ps", "absmax", 75.0, "review R8, worst code"),
    ("charge_pump", "icp_code0_ua", "span", None, "inside the locked corners"),
    ("charge_pump", "icp_code7_ua", "span", None, "inside the locked corners"),
    ("charge_pump", "step_ratio_max", "max", TRIM_STEP, "trim steps of at most 8/7"),
    ("charge_pump", "code7_over_code0", "info", None, ""),
    ("charge_pump", "leak_worst_na", "absmax", 10.0, "budget"),
    ("loop_filter", "r1_kohm", "span", None, "inside the locked corners"),
    ("loop_filter", "c1_pf", "span", None, "inside the locked corners"),
    ("loop_filter", "c2_pf", "span", None, "inside the locked corners"),
]


def judge(kind, bound, value, span=None):
    """'pass', 'miss' or 'info' for one figure; a missing or non-finite value is a miss."""
    if kind == "info":
        return "info"
    if value is None or not math.isfinite(value):
        return "miss"
    if kind == "finite":
        return "pass" if value >= 0 else "miss"
    if kind == "min":
        return "pass" if value >= bound else "miss"
    if kind == "max":
        return "pass" if value <= bound else "miss"
    if kind == "absmax":
        return "pass" if abs(value) <= bound else "miss"
    if kind == "range":
        low, high = bound
        return "pass" if low <= value <= high else "miss"
    if kind == "span":
        if not span or len(span) < 2:
            raise ValueError("a span target needs the locked corners' values")
        return "pass" if min(span) <= value <= max(span) else "outside"
    raise ValueError(f"unknown target kind {kind!r}")


# output of the block benches

def parse_bias(text, corner):
    """`bias.BLOCK.NAME[CORNER] = VALUE` lines, by (block, name); the failure count must be there."""
    figures = {}
    pattern = re.compile(rf"^bias\.(\w+)\.(\w+)\[{re.escape(corner)}\] = (\S+)$")
    failures = None
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            figures[(match.group(1), match.group(2))] = float(match.group(3))
        elif line.startswith("bias.failures = "):
            failures = int(line.split("=")[1])
    if failures is None:
        raise ValueError("no bias.failures line: the bias bench did not finish")
    if not figures:
        raise ValueError(f"no bias figures for {corner}")
    return figures, failures


def parse_div(text):
    """`div.NAME = VALUE` lines; values that are not numbers are kept as text."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^div\.(\w+) = (.+)$", line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = match.group(2)
    if "failures" not in figures:
        raise ValueError("no div.failures line: the divider bench did not finish")
    return figures


def parse_words(text, prefix, names):
    """`PREFIX.NAME VALUE` lines of the pump and filter benches; each name must be there."""
    figures = {}
    for name in names:
        match = re.search(rf"^{re.escape(prefix)}\.{name} (\S+)$", text, re.M)
        if not match:
            raise ValueError(f"no {prefix}.{name} line")
        figures[name] = float(match.group(1))
    return figures


def comparator_summary(figures):
    """Worst tap error, rising trip and hysteresis range over the five comparators."""
    taps = [figures[f"tap{k}_error_mv"] for k in range(5)]
    trips = [figures[f"trip{k}_rise_mv"] for k in range(5)]
    hysteresis = [figures[f"hysteresis{k}_mv"] for k in range(5)]
    return {"tap_error_worst_mv": max(taps, key=abs),
            "trip_rise_worst_mv": max(trips, key=abs),
            "hysteresis_min_mv": min(hysteresis),
            "hysteresis_max_mv": max(hysteresis)}


def divider_summary(figures, tag):
    """Whether every count, change and start-up held, from the divider bench's figures."""
    counts = [f"div2_ratio_{tag}"] + [f"div456_ratio{r}_{tag_half(tag)}" for r in (4, 5, 6)]
    missing = [name for name in counts if name not in figures]
    if missing:
        raise ValueError(f"divider figures missing: {missing}")
    count_ok = (figures[counts[0]] == 2
                and all(figures[counts[r - 3]] == r for r in (4, 5, 6)))
    changes = [value for name, value in figures.items() if name.endswith("_ok")]
    startups = [value for name, value in figures.items() if name.startswith("startup_ratio")]
    if len(changes) != 6 or len(startups) != 3:
        raise ValueError("divider bench gave too few change or start-up figures")
    return {"count_ok": int(count_ok),
            "changes_ok": int(all(value == 1 for value in changes)),
            "startup_worst_clocks": max(startups) if min(startups) >= 0 else math.inf,
            "delay_feedback_ps": figures["delay_feedback_ps"],
            "delay_mismatch_ps": figures["delay_mismatch_ps"]}


def tag_half(tag):
    return f"{float(tag) / 2:.0f}"


def pump_summary(figures):
    """Worst zero crossing, trim steps and leakage over the eight codes of one pump_figures run."""
    icp = list(figures.icp)
    if len(icp) != 8 or len(figures.offset_s) != 8 or len(figures.leak_a) != 8:
        raise ValueError("pump figures need all eight trim codes")
    if min(icp) <= 0:
        raise ValueError("pump slope not positive")
    steps = [high / low for low, high in zip(icp, icp[1:])]
    if min(steps) <= 1:
        raise ValueError("pump slope does not rise with the trim code")
    summary = {"ib_pump_ua": 1e6 * figures.ib_pump_a,
               "zero_crossing_worst_ps": 1e12 * max(figures.offset_s, key=abs),
               "icp_code0_ua": 1e6 * icp[0], "icp_code7_ua": 1e6 * icp[7],
               "step_ratio_max": max(steps), "code7_over_code0": icp[7] / icp[0],
               "leak_worst_na": 1e9 * max(figures.leak_a, key=abs)}
    for code in range(8):
        summary[f"icp{code}_ua"] = 1e6 * icp[code]
        summary[f"offset{code}_ps"] = 1e12 * figures.offset_s[code]
    return summary


# ring array at the top band

def array_deck(corner, workdir, band, share, fine=512):
    vdd = float(spice.corner_settings(corner)["vdd"])
    header = spice.header_for(corner, workdir)
    cells = ["bias_gen", "window_comparator", "vc_follower", "ring_inner", "ring_end", "met3_line",
             "clock_buffer", "divider_tap", "div2_tspc", "ring_array"]
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}
    levels.update({f"fine{k}": vdd * (((fine % 128) >> k) & 1) for k in range(7)})
    levels.update({f"seg{k}": vdd * (k <= fine // 128) for k in range(1, 8)})
    pins = " ".join(levels)
    start = " ".join(f"v(xarray.xring{r}.{node})={level}" for r in range(1, 5)
                     for node, level in (("n1", 0), ("n2", vdd), ("n4", vdd)))
    step = 1 / ARRAY_GUESS_HZ / ARRAY_STEPS_PER_CYCLE
    lines = [f"* ring array, band {band}, vc at {share} of vdd",
             f".include {header}"]
    lines += [f".include {path}" for path in spice.cell_files(cells)]
    lines += [f"Vsupply vdd 0 {vdd}"]
    lines += [f"Vsupply_ring{k} vdd_ring{k} 0 {vdd}" for k in range(1, 5)]
    lines += [f"Vvc vc 0 {share * vdd}"]
    lines += [f"V{name} {name} 0 {value}" for name, value in levels.items()]
    lines += [
        "Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4"
        " ib_comp vdd 0 bias_gen",
        "Cload_pump ib_pump 0 1p",
        "Xload_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
        f"Xarray vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 {pins}"
        " clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 0"
        " ring_array",
        *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
        "Xdiv2 tap_out2 div2_out vdd 0 div2_tspc",
        "Cw_div2_out div2_out 0 10f",
        f".ic {start}",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {ARRAY_STOP_NS}n",
        "wrdata array.txt v(xarray.out2) v(clk_out2) v(tap_out2) v(clk_out1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd


def edge_time(t, v, rising=True):
    """Mean 10-90 % (or 90-10 %) time of the last full edges of v, taken on its own swing."""
    # a starved ring output does not reach either rail at low supply
    bottom, top = np.min(v[t > t[-1] / 2]), np.max(v[t > t[-1] / 2])
    low, high = bottom + 0.1 * (top - bottom), bottom + 0.9 * (top - bottom)
    first = edges.crossings(t, v, low if rising else high, rising)
    second = edges.crossings(t, v, high if rising else low, rising)
    times = []
    for start in first:
        after = second[second > start]
        if after.size:
            times.append(after[0] - start)
    if len(times) < 2:
        raise ValueError("fewer than two full edges")
    return float(np.mean(times[-ARRAY_CYCLES:]))


def array_figures(waves, vdd):
    """Frequency, ring output edges and buffer delay from one array run."""
    t = waves["time"]
    level = vdd / 2
    out, clk = waves["v(xarray.out2)"], waves["v(clk_out2)"]
    frequency = edges.mean_frequency(t, clk, level, ARRAY_CYCLES)
    rises = edges.crossings(t, out, level, rising=True)[-ARRAY_CYCLES:]
    falls = edges.crossings(t, out, level, rising=False)[-ARRAY_CYCLES:]
    # the buffer does not invert, so each output edge follows an input edge of the same sense
    clk_rises = edges.crossings(t, clk, level, rising=True)
    clk_falls = edges.crossings(t, clk, level, rising=False)
    delays = []
    for inputs, outputs in ((rises, clk_rises), (falls, clk_falls)):
        for edge in inputs:
            later = outputs[outputs > edge]
            if later.size:
                delays.append(later[0] - edge)
    if len(delays) < 4:
        raise ValueError("too few buffer edges")
    return {"frequency_mhz": frequency / 1e6,
            "out_rise_ps": 1e12 * edge_time(t, out, True),
            "out_fall_ps": 1e12 * edge_time(t, out, False),
            "tap_rise_ps": 1e12 * edge_time(t, waves["v(tap_out2)"], True),
            "delay_array_ps": 1e12 * float(np.max(delays))}


def near_target(corner, workdir):
    """The band whose middle-tap frequency lies nearest 600 MHz, searched from the top band down."""
    previous = None
    for band in range(TOP_BAND, -1, -1):
        figures = dict(run_array(corner, workdir, band, 0.64), band=band)
        if figures["frequency_mhz"] * 1e6 <= TARGET_HZ:
            if previous and (previous["frequency_mhz"] * 1e6 - TARGET_HZ
                             < TARGET_HZ - figures["frequency_mhz"] * 1e6):
                return previous
            return figures
        previous = figures
    return previous


def run_array(corner, workdir, band=TOP_BAND, share=TOP_SHARE):
    run_dir = Path(workdir).resolve() / f"array_b{band}_{round(100 * share)}"
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, vdd = array_deck(corner, run_dir, band, share)
    spice.run(deck, run_dir)
    return array_figures(edges.read_wrdata(run_dir / "array.txt"), vdd)


# one crossing

def run_script(command, log):
    """Run a bench script, keep its output, and fail with it on a non-zero exit."""
    proc = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    Path(log).write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 and not proc.stdout.strip():
        raise RuntimeError(f"{' '.join(command)} failed:\n{proc.stderr[-2000:]}")
    return proc.stdout, proc.returncode


PART_BLOCKS = {"bias": ["bias_gen", "vc_follower", "window_comparator", "vc_preset"],
               "ring": ["ring_array", "clock_buffer"], "div": ["dividers"], "path": ["dividers"],
               "pump": ["charge_pump"], "filter": ["loop_filter"]}


def part_bias(corner, work, samples, result):
    text, _ = run_script([PYTHON, str(HERE / "bias/run_bias.py"), "all", "--corner", corner,
                          "--jobs", "1", "--samples", str(samples), "--workdir", str(work / "bias")],
                         work / "bias.log")
    bias, _ = parse_bias(text, corner)
    for (block, name), value in bias.items():
        result.setdefault(block, {})[name] = value
    result["window_comparator"].update(comparator_summary(result["window_comparator"]))


def part_ring(corner, work, samples, result):
    array = run_array(corner, work)
    result["ring_array"] = {"top_band_mhz": array["frequency_mhz"],
                            "out_rise_ps": array["out_rise_ps"], "out_fall_ps": array["out_fall_ps"],
                            "tap_rise_ps": array["tap_rise_ps"]}
    near = near_target(corner, work)
    result["clock_buffer"] = {"band": near["band"], "ring_mhz": near["frequency_mhz"],
                              "ring_edge_ps": max(near["out_rise_ps"], near["out_fall_ps"]),
                              "delay_ps": near["delay_array_ps"], "delay_top_ps": array["delay_array_ps"]}


def part_div(corner, work, samples, result):
    top = result["ring_array"]["top_band_mhz"] if "ring_array" in result else TOP_BAND_MHZ[corner]
    count_mhz = math.ceil(COUNT_MARGIN * top / 10) * 10
    text, _ = run_script([PYTHON, str(HERE / "div/run_div.py"), "--corner", corner, "--jobs", "1",
                          "--top-mhz", str(count_mhz), "--workdir", str(work / "div")],
                         work / "div.log")
    result["dividers"] = divider_summary(parse_div(text), f"{count_mhz:.0f}")
    result["dividers"]["count_mhz"] = count_mhz


def part_path(corner, work, samples, result):
    text, _ = run_script([PYTHON, str(HERE / "div/run_div.py"), "--corner", corner, "--jobs", "1",
                          "--only", "path", "--workdir", str(work / "div")], work / "path.log")
    figures = parse_div(text)
    result.setdefault("dividers", {}).update({name: figures[name]
                                              for name in ("delay_feedback_ps", "delay_mismatch_ps")})


def part_pump(corner, work, samples, result):
    result["charge_pump"] = pump_summary(gain.pump_figures(work / "pump_gain", corner=corner, jobs=1))


def part_filter(corner, work, samples, result):
    text, _ = run_script([PYTHON, str(HERE / "pump/admittance.py"), "--corner", corner,
                          "--out", str(work / "pump")], work / "filter.log")
    result["loop_filter"] = parse_words(text, "filter", ["r1_kohm", "c1_pf", "c2_pf", "fit_error_pct"])


PART_RUNS = {"bias": part_bias, "ring": part_ring, "div": part_div, "path": part_path, "pump": part_pump,
             "filter": part_filter}


def run_corner(corner, workdir, samples, parts):
    """Figures of the chosen parts at one corner. A part that fails is kept under failed, with its error."""
    work = Path(workdir).resolve() / corner
    work.mkdir(parents=True, exist_ok=True)
    result = {"failed": {}}
    for part in PARTS:
        if part not in parts:
            continue
        try:
            PART_RUNS[part](corner, work, samples, result)
        except (RuntimeError, ValueError, KeyError, OSError) as error:
            result["failed"][part] = f"{type(error).__name__}: {error}"[:500]
            print(f"crossings: {corner} {part} failed: {error}", file=sys.stderr, flush=True)
    return result


def failed_part(results, corner, block):
    failed = results.get(corner, {}).get("failed", {})
    return next((part for part, blocks in PART_BLOCKS.items() if block in blocks and part in failed), None)


def table(results):
    """Markdown table a block (figure, target, each crossing, the verdicts) and the count of misses."""
    lines, misses = [], 0
    blocks = list(dict.fromkeys(row[0] for row in TARGETS))
    for block in blocks:
        lines += [f"### {block}", "",
                  "| Figure | Target | " + " | ".join(CROSSINGS) + " | " + ", ".join(LOCKED) + " |",
                  "|---" * (len(CROSSINGS) + 3) + "|"]
        for name, figure, kind, bound, source in ((r[0], r[1], r[2], r[3], r[4]) for r in TARGETS
                                                  if r[0] == block):
            locked_values = [results.get(c, {}).get(block, {}).get(figure) for c in LOCKED]
            span = [v for v in locked_values if v is not None]
            cells = []
            for corner in CROSSINGS:
                value = results.get(corner, {}).get(block, {}).get(figure)
                if value is None:
                    failed = failed_part(results, corner, block)
                    if failed and kind != "info":
                        misses += 1
                        cells.append(f"{failed} bench failed, miss")
                    else:
                        cells.append(f"{failed} bench failed" if failed else "not run")
                    continue
                if kind == "span" and len(span) < 2:
                    cells.append(f"{value:.4g} not judged")
                    continue
                verdict = judge(kind, bound, value, span if kind == "span" else None)
                misses += verdict == "miss"
                mark = "" if verdict in ("pass", "info") else f" {verdict}"
                cells.append(f"{value:.4g}{mark}")
            locked = ", ".join("not run" if v is None else f"{v:.4g}" for v in locked_values) if span else ""
            lines.append(f"| {figure} | {target_text(kind, bound, source)} | " + " | ".join(cells)
                         + f" | {locked} |")
        lines.append("")
    return "\n".join(lines), misses


def target_text(kind, bound, source):
    text = {"min": lambda: f"at least {bound:g}", "max": lambda: f"at most {bound:g}",
            "absmax": lambda: f"within ±{bound:g}", "range": lambda: f"{bound[0]:g} to {bound[1]:g}",
            "span": lambda: "locked span", "info": lambda: "none", "finite": lambda: "settles"}[kind]()
    return f"{text} ({source})" if source else text


# figures printed for signoff's rows at a crossing, by printed name
ROW_FIGURES = {
    "follower_gain_hi": ("vc_follower", "gain_hi"),
    "comparator_trip_worst_mv": ("window_comparator", "trip_rise_worst_mv"),
    "comparator_hysteresis_min_mv": ("window_comparator", "hysteresis_min_mv"),
    "preset_settle_us": ("vc_preset", "preset_settle_worst_us"),
    "ref_less_feedback_ps": ("dividers", "delay_mismatch_ps"),
}
ROW_PARTS = ["bias", "path"]


def row_lines(result):
    """`name = value` lines of ROW_FIGURES, failing on a missing figure."""
    lines = []
    for printed, (block, figure) in ROW_FIGURES.items():
        value = result.get(block, {}).get(figure)
        if value is None or not math.isfinite(value):
            raise ValueError(f"no finite {block} {figure}: {result.get('failed', {})}")
        lines.append(f"{printed} = {value:.6g}")
    return lines


def signoff_rows():
    """Run the row parts at signoff's corner, in its run folder, and print their figures."""
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not corner or not folder:
        raise SystemExit("--signoff needs SIGNOFF_CORNER and SIGNOFF_DIR")
    result = run_corner(corner, folder, 0, ROW_PARTS)
    print("\n".join(row_lines(result)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=CROSSINGS,
                        choices=CROSSINGS + LOCKED)
    parser.add_argument("--parts", nargs="+", default=["bias", "div", "pump", "filter"], choices=PARTS)
    parser.add_argument("--workdir", default="build/crossings")
    parser.add_argument("--samples", type=int, default=40, help="follower offset samples")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="corners at once")
    parser.add_argument("--signoff", action="store_true", help="the row figures at signoff's corner")
    args = parser.parse_args(argv)
    if args.signoff:
        return signoff_rows()
    if "div" in args.parts and "ring" not in args.parts:
        unknown = [c for c in args.corner if c in CROSSINGS and c not in TOP_BAND_MHZ]
        if unknown:
            raise SystemExit(f"no stored top band for {unknown}: add the ring part")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    store = workdir / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}
    lock = threading.Lock()

    # each corner runs its benches one at a time, so jobs is the count of ngspice runs at once
    def one(corner):
        parts = args.parts if corner in CROSSINGS else [p for p in args.parts if p in SPAN_PARTS]
        figures = run_corner(corner, workdir, args.samples, parts)
        with lock:
            stored = results.setdefault(corner, {})
            # a part run again drops its old figures and its old failure
            failed = {part: error for part, error in stored.get("failed", {}).items() if part not in parts}
            failed.update(figures.pop("failed"))
            for part in parts:
                for block in PART_BLOCKS[part]:
                    stored.pop(block, None)
            stored.update(figures)
            stored["failed"] = failed
            store.write_text(json.dumps(results, indent=1, sort_keys=True))
            print(f"crossings: {corner} done", flush=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(one, args.corner))

    missing = [c for c in LOCKED if c not in results]
    if missing:
        print(f"crossings: locked corners {missing} not run, so span rows are not judged", flush=True)
        for corner in missing:
            results.setdefault(corner, {})
    text, misses = table(results)
    (workdir / "table.md").write_text(text)
    print(text)
    print(f"crossings.misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
