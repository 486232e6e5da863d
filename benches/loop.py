#!/usr/bin/env python3
"""Closed loop on transistors at one corner: tuning curve, preset, lock run."""
import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import spice  # noqa: E402

LEAF_CELLS = [
    "bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", "window_comparator",
    "vc_preset", "vc_follower", "ring_inner", "ring_end", "met3_line", "clock_buffer",
    "divider_tap", "div2_tspc", "div456",
]
LEVELS = ["ring_array", "sdo_clock"]

F_REF = 50e6
RATIO = 12
F_TARGET = F_REF * RATIO
MID_CODE = 512
WINDOW_SHARES = [0.50, 0.56, 0.64, 0.72, 0.78]
TUNE_STOP_NS = 40
TUNE_CYCLES = 10
STEPS_PER_CYCLE = 50
PHASE_ERROR_NS = 1.0
LOCK_WINDOW_CYCLES = 20
WORKERS = 3

RING_NODES = ["n1", "n2", "n4"]
SUPPLIES = ["vdd", "vdd_ring1", "vdd_ring2", "vdd_ring3", "vdd_ring4"]


def code_levels(band, fine, vdd):
    """Pin levels for a band and a ten-bit fine code (seven binary bits, seven segments)."""
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}
    levels.update({f"fine{k}": vdd * (((fine % 128) >> k) & 1) for k in range(7)})
    levels.update({f"seg{k}": vdd * (k <= fine // 128) for k in range(1, 8)})
    return levels


def code_pins():
    return ([f"band{k}" for k in range(3)] + [f"fine{k}" for k in range(7)]
            + [f"seg{k}" for k in range(1, 8)])


def preset_voltage(curve, vdd, target=F_TARGET):
    """Control voltage for the target frequency, from (share of vdd, frequency) points."""
    shares, freqs = (np.array(x, dtype=float) for x in zip(*sorted(curve)))
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("tuning curve is not monotonic")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the tuning curve "
                         f"({freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz)")
    return float(np.interp(target, freqs, shares * vdd))


def sources(levels):
    return "\n".join(f"V{name} {name} 0 {value}" for name, value in levels.items())


def ring_ic(prefix, vdd):
    """Start every ring from the same pattern of rail levels, so the array starts in phase."""
    values = []
    for ring in range(1, 5):
        for node, level in zip(RING_NODES, (0, vdd, vdd)):
            values.append(f"v({prefix}xring{ring}.{node})={level}")
        values.append(f"v({prefix}tap{ring})=0")
        values.append(f"v({prefix}out{ring})={vdd}")
    return ".ic " + " ".join(values)


class Bench:
    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(spice.corner_settings(corner)["vdd"])
        self.header = spice.header_for(corner, self.workdir)
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            self.netlist = Path(given)
        else:
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in spice.cell_files(LEAF_CELLS)))
        self.includes = [self.header, self.netlist] + spice.cell_files(LEVELS)

    def deck(self, title, body, control):
        lines = [f"* {title}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [body, ".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
                  control, ".endc", ".end", ""]
        return "\n".join(lines)

    def step(self):
        return 1.0 / F_TARGET / STEPS_PER_CYCLE

    # tuning

    def tune_point(self, band, share, fine=MID_CODE):
        vdd = self.vdd
        name = f"tune_b{band}_{int(round(share * 100))}"
        if fine != MID_CODE:
            name += f"_f{fine}"
        levels = code_levels(band, fine, vdd)
        body = "\n".join([
            f"Vsupply vdd 0 {vdd}",
            *(f"Vsupply_ring{k} vdd_ring{k} 0 {vdd}" for k in range(1, 5)),
            f"Vvc vc 0 {share * vdd}",
            sources(levels),
            "Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4"
            " ib_comp vdd 0 bias_gen",
            "Cload_pump ib_pump 0 1p",
            "Xload_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
            "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
            "Xarray vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 "
            + " ".join(code_pins())
            + " clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 0"
            " ring_array",
            *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
            "Xdiv2 tap_out2 div2_out vdd 0 div2_tspc",
            "Cw_div2_out div2_out 0 10f",
            ring_ic("xarray.", vdd),
        ])
        control = "\n".join([
            f"tran {self.step():.4g} {TUNE_STOP_NS}n",
            "wrdata tune.dat v(clk_out1) v(clk_out2) v(clk_out3) v(clk_out4)",
        ])
        rundir = self.workdir / name
        spice.run(self.deck(name, body, control), rundir)
        data = edges.read_wrdata(rundir / "tune.dat")
        # the lowest bands at the slow corner give fewer cycles in the same run
        rising = edges.crossings(data["time"], data["v(clk_out1)"], vdd / 2).size
        cycles = min(TUNE_CYCLES, rising - 3)
        if cycles < 4:
            raise RuntimeError(f"{name}: only {rising} rising edges in {TUNE_STOP_NS} ns")
        freqs = [edges.mean_frequency(data["time"], data[f"v(clk_out{k})"], vdd / 2, cycles)
                 for k in range(1, 5)]
        if max(freqs) / min(freqs) - 1 > 1e-3:
            raise RuntimeError(f"{name}: rings not in step, {freqs}")
        return float(np.mean(freqs))

    def tuning(self):
        """Every band at the middle tap, then the chosen band over the window."""
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            mids = list(pool.map(lambda b: self.tune_point(b, 0.64), range(8)))
            band = int(np.argmin([abs(f - F_TARGET) for f in mids]))
            shares = [s for s in WINDOW_SHARES if s != 0.64]
            others = list(pool.map(lambda s: self.tune_point(band, s), shares))
        curve = sorted(zip(shares + [0.64], others + [mids[band]]))
        return band, mids, curve

    # lock

    def loop_body(self, band, vc_preset, ref_first_ns, hold_release_ns, ref_on):
        vdd = self.vdd
        levels = code_levels(band, MID_CODE, vdd)
        # pump trim code 3, 10/16 of ib_pump, until the loop takes the logic's trim
        levels.update({"ratio0": 0, "ratio1": vdd, "trim0": vdd, "trim1": vdd, "trim2": 0,
                       "sel_lo": 0, "sel_mid": 0, "sel_hi": 0})
        period_ns = 1e9 / F_REF
        if ref_on:
            ref = (f"Vref ref_source 0 PULSE(0 {vdd} {ref_first_ns - 0.05:.4f}n 100p 100p "
                   f"{period_ns / 2 - 0.1:.4f}n {period_ns}n)")
        else:
            ref = (f"Vref ref_source 0 PULSE(0 {vdd} {ref_first_ns - 0.05:.4f}n 100p 100p "
                   f"{period_ns / 2 - 0.1:.4f}n {10 * period_ns}n 1)")
        if hold_release_ns is None:
            hold = f"Vhold pfd_hold 0 {vdd}"
        else:
            hold = f"Vhold pfd_hold 0 PWL(0 {vdd} {hold_release_ns}n {vdd} {hold_release_ns + 0.1}n 0)"
        pins = ("ref_clk clk_out1 clk_out2 clk_out3 clk_out4 fb win0 win1 win2 win3 win4 "
                + " ".join(code_pins())
                + " ratio0 ratio1 trim0 trim1 trim2 sel_lo sel_mid sel_hi pfd_hold"
                  " vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 0")
        return "\n".join([
            f"Vsupply vdd 0 {vdd}",
            *(f"Vsupply_ring{k} vdd_ring{k} 0 {vdd}" for k in range(1, 5)),
            sources(levels),
            ref,
            "Rref_source ref_source ref_clk 1k",
            hold,
            f"Xdut {pins} sdo_clock",
            *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
            ring_ic("xdut.xarray.", vdd),
            f".ic v(xdut.vc)={vc_preset:.5f} v(xdut.xfilter.nz)={vc_preset:.5f}",
        ])

    def first_feedback_edge(self, band, vc_preset):
        """Pre-run with the PFD held: the first fb edge after 10 ns and the ref buffer's delay."""
        body = self.loop_body(band, vc_preset, ref_first_ns=2.0, hold_release_ns=None, ref_on=False)
        control = "\n".join([
            f"tran {self.step():.4g} 40n",
            "wrdata prerun.dat v(ref_clk) v(xdut.ref) v(fb)",
        ])
        rundir = self.workdir / "prerun"
        spice.run(self.deck("loop prerun", body, control), rundir)
        data = edges.read_wrdata(rundir / "prerun.dat")
        t = data["time"]
        half = self.vdd / 2
        ref_in = edges.crossings(t, data["v(ref_clk)"], half)
        ref_pfd = edges.crossings(t, data["v(xdut.ref)"], half)
        fb = edges.crossings(t, data["v(fb)"], half)
        if len(ref_in) < 1 or len(ref_pfd) < 1:
            raise RuntimeError("prerun: no reference edge reached the PFD")
        fb = fb[fb > 10e-9]
        if len(fb) < 1:
            raise RuntimeError("prerun: no feedback edge after 10 ns")
        return fb[0] * 1e9, (ref_pfd[0] - ref_in[0]) * 1e9

    def lock_run(self, band, vc_preset, stop_ns):
        fb_first_ns, buffer_ns = self.first_feedback_edge(band, vc_preset)
        ref_first_ns = fb_first_ns - PHASE_ERROR_NS - buffer_ns
        release_ns = fb_first_ns - 5.0
        body = self.loop_body(band, vc_preset, ref_first_ns, release_ns, ref_on=True)
        saved = "v(xdut.ref) v(fb) v(xdut.vc) " + " ".join(f"v(clk_out{k})" for k in range(1, 5))
        currents = " ".join(f"i(vsupply{suffix})" for suffix in ["", "_ring1", "_ring2", "_ring3", "_ring4"])
        control = "\n".join([
            f"save {saved} {currents}",
            f"tran {self.step():.4g} {stop_ns}n",
            f"wrdata lock.dat {saved} {currents}",
        ])
        rundir = self.workdir / "lock"
        before = os.times()
        wall = time.time()
        spice.run(self.deck("loop lock", body, control), rundir)
        data = edges.read_wrdata(rundir / "lock.dat")
        t = data["time"]
        rings = {f"clk_out{k}": data[f"v(clk_out{k})"] for k in range(1, 5)}
        figures = edges.lock_figures(t, data["v(xdut.ref)"], data["v(fb)"], rings, self.vdd / 2,
                                     F_TARGET, 1 / F_REF, window_cycles=LOCK_WINDOW_CYCLES)
        power = 0.0
        if figures["locked"]:
            for suffix in ["", "_ring1", "_ring2", "_ring3", "_ring4"]:
                power += edges.mean_power(t, data[f"i(vsupply{suffix})"], self.vdd,
                                          figures["window_start"], figures["window_stop"])
        figures["power_w"] = power
        figures["fb_first_ns"] = fb_first_ns
        figures["ref_buffer_ns"] = buffer_ns
        figures["wall_s"] = time.time() - wall
        after = os.times()
        figures["cpu_s"] = (after.children_user + after.children_system
                            - before.children_user - before.children_system)
        return figures, data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop-ns", type=float, default=2400.0)
    args = parser.parse_args()
    workdir = args.workdir or f"build/loop/{args.corner}"
    bench = Bench(args.corner, workdir)

    band, mids, curve = bench.tuning()
    print(f"tuning at {args.corner}: band {band}; middle-tap frequency by band (MHz): "
          + " ".join(f"{f / 1e6:.1f}" for f in mids))
    print("tuning curve: " + ", ".join(f"{s:.2f} vdd {f / 1e6:.1f} MHz" for s, f in curve))
    vc_preset = preset_voltage(curve, bench.vdd)
    print(f"preset vc {vc_preset:.4f} V")

    figures, _ = bench.lock_run(band, vc_preset, args.stop_ns)
    print(f"lock run: first fb edge {figures['fb_first_ns']:.3f} ns, ref buffer {figures['ref_buffer_ns']*1e3:.1f} ps, "
          f"window {figures['window_start']*1e9:.1f} to {figures['window_stop']*1e9:.1f} ns, "
          f"offset spread {figures['offset_spread_ps']:.2f} ps, worst ring {figures['worst_ring']} "
          f"{figures['worst_period_error']*100:.4f} %, ngspice wall {figures['wall_s']:.0f} s, cpu {figures['cpu_s']:.0f} s")
    summary = {"corner": args.corner, "vdd": bench.vdd, "band": band, "band_mhz": [f / 1e6 for f in mids],
               "curve": [[s, f / 1e6] for s, f in curve], "vc_preset": vc_preset,
               "figures": {k: (v if isinstance(v, str) else float(v)) for k, v in figures.items()}}
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"locked = {int(figures['locked'])}")
    if figures["locked"]:
        print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.2f}")
        print(f"power_mw = {figures['power_w'] * 1e3:.3f}")
    else:
        print("not locked: static phase error and power are not given")


if __name__ == "__main__":
    main()
