#!/usr/bin/env python3
"""Array skew at 600 MHz, with one ring's supply lowered or under mismatch."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import edges  # noqa: E402
import skew  # noqa: E402
import spice  # noqa: E402
from loop import code_levels  # noqa: E402
from loop_common import TRAN_OPTIONS  # noqa: E402

LEAF_CELLS = ["bias_gen", "window_comparator", "vc_follower", "ring_inner", "ring_end",
              "met3_line", "clock_buffer", "divider_tap", "div2_tspc"]
LEVELS = ["ring_array"]
OUTPUTS = [f"clk_out{k}" for k in range(1, 5)]
RING_OUTPUTS = [f"xarray.out{k}" for k in range(1, 5)]

F_TARGET = 600e6
FREQUENCY_TOLERANCE = 0.005
DROOP = 0.10
MID_CODE = 512
BANDS = 8
# The band search starts where the droop runs of the CI run of commit 000a815
# found 600 MHz (bands 7, 5 or 6, and 3 at slow, typical and fast), and moves on
# from there where the ring has changed.
FIRST_BAND = {"typical": 5, "slow": 7, "fast": 3}
MID_SHARE = 0.64
WINDOW = (0.50, 0.78)
STEPS_PER_CYCLE = 100

# tuning runs
PROBE_NS = 20
PROBE_CYCLES = 8
MAX_PROBES = 4
# A band's current is 2 + band units of the bank, and the ring's frequency goes
# about as the 0.45 power of its current. Both only guide the search.
CURRENT_EXPONENT = 0.45
GAIN_GUESS_PER_V = 0.7
MAX_SKEW_RUNS = 3

# skew runs
# The array's period settles about 17 ns after the start (bias and ring filter
# nodes), longer than the skew does. Cut from the CI run of commit 000a815 at
# these lengths, with skew.py's windows, every droop run and mismatch sample
# kept its skew within 0.03 ps of the 50 ns run and settled.
DROOP_RUN_NS = 42
MISMATCH_RUN_NS = 40

# Band and vc at which the array without mismatch runs at 600 MHz (600.17 MHz
# in a skew run of `run_array.py --corner typical`, the point from `--search`).
# A mismatch sample takes its skew run there with no tuning runs. Mismatch
# moves the array by up to 0.9 % at that vc, and in three samples at typical
# the skew at 594.6 to 604.4 MHz came within 0.05 ps of the skew steered to
# 600 MHz, so a sample accepts MISMATCH_TOLERANCE. One beyond it steers its vc
# by the guessed gain, and one more than NOMINAL_REACH away, as after a change
# of the ring, searches as the droop runs do.
NOMINAL_POINT = {"typical": (5, 1.1289)}
MISMATCH_TOLERANCE = 0.015
NOMINAL_REACH = 0.03

# Ring nodes from input to output; out drives n1 again.
RING_NODES = ["n1", "n2", "tap", "n4", "out"]
# Stage shifts of rings 1 to 4 for the droop runs, in tenths of a period. Neighbours
# start 180, 108 and 180 degrees apart, a pattern with no symmetry that could hold it.
OUT_OF_PHASE = (0, 5, 2, 7)
IN_PHASE = (0, 0, 0, 0)


def ring_state(shift):
    """Logic levels of the five ring nodes, `shift` stage delays after out starts to fall."""
    state = [0, 1, 0, 1, 1]
    for _ in range(shift % 10):
        # the one node equal to its driver is the one switching next
        node = next(k for k in range(5) if state[k] == state[k - 1])
        state[node] ^= 1
    return state


def initial_conditions(shifts, supplies):
    values = []
    for ring, (shift, supply) in enumerate(zip(shifts, supplies), start=1):
        for node, level in zip(RING_NODES, ring_state(shift)):
            path = f"xarray.{node}{ring}" if node in ("tap", "out") else f"xarray.xring{ring}.{node}"
            values.append(f"v({path})={level * supply:.4g}")
    return ".ic " + " ".join(values)


def ignored_initial_conditions(log):
    """Nodes of .ic lines that ngspice ignored because the netlist has no such node."""
    return re.findall(r"IC on non-existent node - (\S+), ignored", log)


def predicted_band(measured, target=F_TARGET):
    """The band expected nearest the target, from the mid-tap frequencies measured so far."""
    def guess(band):
        if band in measured:
            return measured[band]
        near = min(measured, key=lambda b: abs(b - band))
        return measured[near] * ((2 + band) / (2 + near)) ** CURRENT_EXPONENT
    return min(range(BANDS), key=lambda band: abs(guess(band) - target))


def secant(points, target=F_TARGET):
    """Control voltage for the target from the two (vc, frequency) points nearest it."""
    near = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    (v0, f0), (v1, f1) = near
    if f1 == f0:
        raise RuntimeError(f"no frequency change between vc {v0:.4f} and {v1:.4f} V")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def mismatch_header(header, seed, workdir):
    """A copy of a corner header with the kit's mismatch switched on and its own seed."""
    text = spice.with_mismatch(Path(header).read_text(), seed, header)
    path = Path(workdir) / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


class ArrayBench:
    def __init__(self, corner, workdir, droop_ring=0, seed=None, steps=STEPS_PER_CYCLE, search=False):
        if droop_ring not in range(5):
            raise ValueError(f"droop ring {droop_ring} is not 0 to 4")
        self.corner = corner
        self.droop_ring = droop_ring
        self.steps = steps
        self.search = search
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner_settings(corner)["vdd"])
        self.supplies = [self.vdd * (1 - DROOP) if k == droop_ring else self.vdd for k in range(1, 5)]
        header = spice.header_for(corner, self.workdir)
        self.header = header if seed is None else mismatch_header(header, seed, self.workdir)
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            netlist = Path(given).resolve()
        else:
            netlist = self.workdir / "cells.spice"
            netlist.write_text("".join(p.read_text() for p in spice.cell_files(LEAF_CELLS)))
        self.includes = [self.header, netlist] + spice.cell_files(LEVELS)
        self.cpu_s = 0.0
        self.runs = []

    def body(self, band, vc, shifts):
        vdd = self.vdd
        levels = code_levels(band, MID_CODE, vdd)
        pins = " ".join(levels)
        lines = [f"Vsupply vdd 0 {vdd}"]
        lines += [f"Vsupply_ring{k} vdd_ring{k} 0 {self.supplies[k - 1]:.5g}" for k in range(1, 5)]
        lines += [f"Vvc vc 0 {vc:.5f}"]
        lines += [f"V{name} {name} 0 {value}" for name, value in levels.items()]
        lines += [
            "Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4"
            " ib_comp vdd 0 bias_gen",
            "Xload_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "Cw_ib_pump ib_pump 0 1p",
            "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
            f"Xarray vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 {pins}"
            " clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 0"
            " ring_array",
            *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
            "Xdiv2 tap_out2 div2_out vdd 0 div2_tspc",
            "Cw_div2_out div2_out 0 10f",
            "Cw_tap_mid tap_mid 0 300f",
            initial_conditions(shifts, self.supplies),
        ]
        return "\n".join(lines)

    def simulate(self, name, band, vc, shifts, stop_ns):
        step = 1 / F_TARGET / self.steps
        outputs = " ".join(f"v({node})" for node in OUTPUTS + RING_OUTPUTS)
        deck = "\n".join([
            f"* array {name}",
            *(f".include {path}" for path in self.includes),
            self.body(band, vc, shifts),
            TRAN_OPTIONS,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {outputs}",
            f"tran {step:.4g} {stop_ns}n 0 {step:.4g}",
            f"wrdata waves.dat {outputs}",
            ".endc",
            ".end",
            "",
        ])
        rundir = self.workdir / name
        before = os.times()
        log = spice.run(deck, rundir)
        after = os.times()
        # a renamed ring node would otherwise leave that ring's start pattern out silently
        ignored = ignored_initial_conditions(log)
        if ignored:
            raise RuntimeError(f"{name}: initial conditions on missing nodes {ignored}")
        cpu = after.children_user + after.children_system - before.children_user - before.children_system
        self.cpu_s += cpu
        data = edges.read_wrdata(rundir / "waves.dat")
        waves = {node: data[f"v({node})"] for node in OUTPUTS + RING_OUTPUTS}
        # each clock output at half its own supply, the shared ring nodes at half the nominal
        levels = dict(zip(OUTPUTS, (supply / 2 for supply in self.supplies)))
        levels.update({name: self.vdd / 2 for name in RING_OUTPUTS})
        self.runs.append({"name": name, "band": band, "vc": vc, "stop_ns": stop_ns, "cpu_s": cpu})
        return data["time"], waves, levels

    # tuning

    def frequency(self, band, vc, name):
        t, waves, levels = self.simulate(name, band, vc, IN_PHASE, PROBE_NS)
        freqs = [edges.mean_frequency(t, waves[out], levels[out], PROBE_CYCLES) for out in OUTPUTS]
        if max(freqs) / min(freqs) - 1 > 1e-3:
            raise RuntimeError(f"{name}: outputs not in step, {[f'{f / 1e6:.2f}' for f in freqs]} MHz")
        self.runs[-1]["frequency_mhz"] = float(np.mean(freqs)) / 1e6
        return float(np.mean(freqs))

    def choose_band(self):
        vc = MID_SHARE * self.vdd
        measured = {}
        band = FIRST_BAND.get(self.corner, FIRST_BAND["typical"])
        for _ in range(MAX_PROBES):
            measured[band] = self.frequency(band, vc, f"band{band}")
            band = predicted_band(measured)
            if band in measured:
                break
        best = min(measured, key=lambda b: abs(measured[b] - F_TARGET))
        return best, measured

    def first_vc(self, f_mid):
        mid = MID_SHARE * self.vdd
        move = (F_TARGET / f_mid - 1) / GAIN_GUESS_PER_V
        move = np.sign(move) * max(abs(move), 0.02 * self.vdd)
        return float(np.clip(mid + move, WINDOW[0] * self.vdd, WINDOW[1] * self.vdd))

    # skew

    def skew_run(self, band, vc):
        shifts = IN_PHASE if self.droop_ring == 0 else OUT_OF_PHASE
        stop = MISMATCH_RUN_NS if self.droop_ring == 0 else DROOP_RUN_NS
        index = 1 + sum(run["name"].startswith("skew") for run in self.runs)
        t, waves, levels = self.simulate(f"skew{index}", band, vc, shifts, stop)
        clocks = {out: waves[out] for out in OUTPUTS}
        rings = {out: waves[out] for out in RING_OUTPUTS}
        rising = skew.output_edges(t, clocks, levels)
        figures = skew.skew_figures(rising)
        figures["falling_skew_ps"] = skew.skew_figures(skew.output_edges(t, clocks, levels, rising=False))["skew_ps"]
        figures["ring_skew_ps"] = skew.skew_figures(skew.output_edges(t, rings, levels))["skew_ps"]
        figures["trace"] = [list(map(float, x)) for x in skew.skew_trace(rising)]
        self.runs[-1]["frequency_mhz"] = figures["frequency_hz"] / 1e6
        return figures

    def ring_shift(self):
        """Frequency change of the array with every ring's supply lowered, at 600 MHz nominal."""
        if self.droop_ring != 0:
            raise ValueError("the ring shift is taken from the array with no drooped ring")
        band, measured = self.choose_band()
        mid = MID_SHARE * self.vdd
        vc = self.first_vc(measured[band])
        points = [(mid, measured[band]), (vc, self.frequency(band, vc, "vc1"))]
        vc = secant(points)
        nominal = self.frequency(band, vc, "nominal")
        self.supplies = [self.vdd * (1 - DROOP)] * 4
        lowered = self.frequency(band, vc, "lowered")
        self.supplies = [self.vdd] * 4
        return {"band": band, "vc": vc, "nominal_hz": nominal, "lowered_hz": lowered,
                "shift": lowered / nominal - 1}

    def nominal_point(self):
        """Band and vc of the nominal array at 600 MHz, for a mismatch sample at nominal supply."""
        nominal_vdd = float(spice.corner_settings(self.corner)["vdd"])
        if self.search or self.droop_ring != 0 or self.corner not in NOMINAL_POINT or self.vdd != nominal_vdd:
            return None
        return NOMINAL_POINT[self.corner]

    def measure(self):
        nominal = self.nominal_point()
        if nominal is not None:
            band, vc = nominal
            figures = self.skew_run(band, vc)
            if abs(figures["frequency_hz"] / F_TARGET - 1) <= NOMINAL_REACH:
                slope = GAIN_GUESS_PER_V * F_TARGET
                return self.steer(band, [(vc, figures["frequency_hz"])], figures, slope, {}, MISMATCH_TOLERANCE)
        band, measured = self.choose_band()
        f_mid = measured[band]
        mid = MID_SHARE * self.vdd
        points = [(mid, f_mid)]
        vc = self.first_vc(f_mid)
        points.append((vc, self.frequency(band, vc, "vc1")))
        probe_slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        vc = secant(points)
        if not WINDOW[0] * self.vdd <= vc <= WINDOW[1] * self.vdd:
            raise RuntimeError(f"600 MHz needs vc {vc:.4f} V, outside the outer window in band {band}")
        figures = self.skew_run(band, vc)
        return self.steer(band, [(vc, figures["frequency_hz"])], figures, probe_slope, measured)

    def steer(self, band, skew_points, figures, slope, measured, tolerance=FREQUENCY_TOLERANCE):
        """Skew runs until one lies within TOLERANCE of 600 MHz, from the first one's point."""
        # The probes are short and a bias node can still be moving at their end
        # (at fast, hot and low supply band 1 read 602 MHz in a probe and 585 MHz
        # in a skew run at the same vc), so the skew runs steer themselves once
        # there are two, and the second one moves along SLOPE.
        while abs(figures["frequency_hz"] / F_TARGET - 1) > tolerance:
            if len(skew_points) >= MAX_SKEW_RUNS:
                raise RuntimeError(f"no skew run within {tolerance:.1%} of 600 MHz "
                                   f"after {MAX_SKEW_RUNS} runs")
            if len(skew_points) >= 2:
                vc = secant(skew_points)
            else:
                vc = skew_points[0][0] + (F_TARGET - skew_points[0][1]) / slope
            if not WINDOW[0] * self.vdd <= vc <= WINDOW[1] * self.vdd:
                raise RuntimeError(f"600 MHz needs vc {vc:.4f} V, outside the outer window in band {band}")
            figures = self.skew_run(band, vc)
            skew_points.append((vc, figures["frequency_hz"]))
        vc = skew_points[-1][0]
        figures.update({"band": band, "vc": vc, "vc_share": vc / self.vdd,
                        "band_mhz": {b: f / 1e6 for b, f in measured.items()}})
        return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--droop-ring", type=int, default=int(os.environ.get("SIGNOFF_DROOP_RING", "0")))
    parser.add_argument("--seed", type=int, default=None,
                        help="mismatch sample seed, for runs outside signoff")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--search", action="store_true",
                        help="find band and vc by tuning runs even where the nominal point is known")
    parser.add_argument("--ring-shift", action="store_true",
                        help="only the frequency change with every ring's supply 10 %% low")
    args = parser.parse_args()
    workdir = args.workdir or f"build/array/{args.corner}_droop{args.droop_ring}"
    bench = ArrayBench(args.corner, workdir, args.droop_ring, args.seed, args.steps, args.search)
    if args.ring_shift:
        shift = bench.ring_shift()
        print(f"array at {args.corner}, band {shift['band']}, vc {shift['vc']:.4f} V: "
              f"{shift['nominal_hz'] / 1e6:.2f} MHz, every ring at {1 - DROOP:.2f} vdd "
              f"{shift['lowered_hz'] / 1e6:.2f} MHz, shift {shift['shift'] * 100:+.2f} %; "
              f"runs: {len(bench.runs)}, ngspice cpu {bench.cpu_s:.0f} s")
        return
    figures = bench.measure()

    print(f"array at {args.corner}, droop ring {args.droop_ring}"
          + (f", mismatch seed {args.seed}" if args.seed is not None else "")
          + f": band {figures['band']}, vc {figures['vc']:.4f} V ({figures['vc_share']:.3f} vdd), "
          f"{figures['frequency_hz'] / 1e6:.2f} MHz")
    if figures["band_mhz"]:
        print("mid-tap frequency of the bands tried (MHz): "
              + ", ".join(f"band {b} {f:.1f}" for b, f in figures["band_mhz"].items()))
    else:
        print("no tuning runs: the skew run started at the nominal array's 600 MHz point")
    print("output offsets from the mean edge (ps): "
          + ", ".join(f"{name} {value:+.2f}" for name, value in figures["offsets_ps"].items()))
    print(f"earliest {figures['earliest']}, latest {figures['latest']}, mean skew {figures['mean_skew_ps']:.2f} ps, "
          f"falling-edge skew {figures['falling_skew_ps']:.2f} ps, ring-node skew {figures['ring_skew_ps']:.2f} ps, "
          f"drift {figures['drift_ps']:.2f} ps")
    times, spreads = figures["trace"]
    print(f"first rising edges {spreads[0]:.1f} ps apart at {times[0] * 1e9:.2f} ns, "
          f"largest spread after 10 ns {max(s for t, s in zip(times, spreads) if t > 10e-9):.1f} ps")
    print(f"runs: {len(bench.runs)}, ngspice cpu {bench.cpu_s:.0f} s")
    summary = {"corner": args.corner, "droop_ring": args.droop_ring, "seed": args.seed,
               "cpu_s": bench.cpu_s, "runs": bench.runs, **figures}
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    if not figures["settled"]:
        print(f"not settled: an output's mean offset moved by {figures['drift_ps']:.2f} ps "
              f"between the last two windows of {skew.WINDOW_CYCLES} cycles")
        sys.exit(1)
    print(f"skew_ps = {figures['skew_ps']:.2f}")


if __name__ == "__main__":
    main()
