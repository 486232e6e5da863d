#!/usr/bin/env python3
"""Closed loop on transistors at one corner: tuning, pump trim, settling, lock run."""
import argparse
import concurrent.futures
import contextlib
import heapq
import itertools
import json
import math
import os
import sys
import threading
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import edges  # noqa: E402
import half_array  # noqa: E402
import loop_behavioural  # noqa: E402
from loop_common import (BEHAVIOURAL_CYCLES, F_REF, F_TARGET, LOCK_WINDOW_CYCLES, PHASE_ERROR_NS,  # noqa: E402
                         RATIO, SETTLE_WITHIN_PS, STEPS_PER_CYCLE, TAP_HI, TAP_LO, TAP_MID, TRAN_OPTIONS, pin_code,
                         pump_share, sources, subckt_ports, trim_levels, trim_pins)
import spice  # noqa: E402
import step_response  # noqa: E402
from model import trim  # noqa: E402

LEAF_CELLS = [
    "bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", "window_comparator",
    "vc_preset", "vc_follower", "ring_inner", "ring_end", "met3_line", "clock_buffer",
    "divider_tap", "div2_tspc", "div456",
]
LEVELS = ["ring_array", "sdo_clock"]

MID_CODE = 512
WINDOW_SHARES = [0.50, 0.56, 0.64, 0.72, 0.78]
BANDS = 8
# The band search starts from the band nearest 600 MHz at the corner in the CI
# run of commit 000a815, and moves on from there where the ring has changed.
FIRST_BAND = {"typical": 5, "slow": 7, "fast": 3}
COUNT_CYCLES = 512

TUNE_STOP_NS = 40
TUNE_CYCLES = 10
# A tuning run's step is set for the frequency it expects, so that a ring
# cycle takes 100 steps or more. The middle tap of the band nearest 600 MHz
# lies within 6 % of it, and over the window the frequency rose less than in
# proportion to vc at every corner (754.7 against 628.7 MHz at 0.78 and 0.64
# vdd, fast), so the points above the middle tap expect that with 5 % more.
MID_TAP_HEADROOM = 1.1
CURVE_HEADROOM = 1.05
# Cut from the CI run of commit 000a815 at typical, 90 ns and 40 cycles read
# the local gain 0.09 % low and the frequency 0.003 MHz high against 150 and 60.
GAIN_STOP_NS = 90
GAIN_CYCLES = 40
GAIN_SPAN_V = 3e-3
# Tuning and local gain run on half of the in-phase array, which is symmetric
# about its middle (loop design note, Tuning deck).
TUNING_DECK = "half"

PRERUN_NS = 40
SETTLE_MARGIN = 1.25
IN_LOCK_CYCLES = 10

# The settling run lasts the model's settling times this margin, then the lock
# window. A run that has not settled by then is run again for BEHAVIOURAL_CYCLES.
SETTLE_RUN_MARGIN = 1.2

# Longest lock run, in reference cycles from the first edge, that the CI run
# takes on transistors as a whole. Past it the two-run fallback serves. The
# whole deck took up to 25.6 s of CPU a reference cycle (fast corner), so 70
# cycles keep the whole transistor run within 30 minutes.
WHOLE_RUN_MAX_CYCLES = 70

WORKERS = 2

# ngspice runs wait for a slot by these priorities, lowest first
CRITICAL, BLOCKS, SPECULATIVE = 0, 1, 2

RING_NODES = ["n1", "n2", "n4"]
# the vectors that each deck of array points writes, and the only ones it keeps
POINT_SAVED = {"array": ["v(clk_out1)", "v(clk_out2)", "v(clk_out3)", "v(clk_out4)", "v(xarray.vc_ring2)"],
               "half": half_array.SAVED}
SUPPLY_SOURCES = ["vsupply", "vsupply_ring1", "vsupply_ring2", "vsupply_ring3", "vsupply_ring4"]


# pins and codes

def code_levels(band, fine, vdd, fine_fast=0):
    """Pin levels for a band, a ten-bit fine code (seven binary bits, seven segments) and fine_fast."""
    if not 0 <= band < BANDS or not 0 <= fine < 1024 or fine_fast not in (0, 1):
        raise ValueError(f"band {band}, fine code {fine} or fine_fast {fine_fast} out of range")
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(3)}
    levels.update({f"fine{k}": vdd * (((fine % 128) >> k) & 1) for k in range(7)})
    levels.update({f"seg{k}": vdd * (k <= fine // 128) for k in range(1, 8)})
    levels["fine_fast"] = vdd * fine_fast
    return levels


def code_pins():
    return ([f"band{k}" for k in range(3)] + [f"fine{k}" for k in range(7)]
            + [f"seg{k}" for k in range(1, 8)] + ["fine_fast"])


def feedback_counts(f_lo, f_hi, cycles=COUNT_CYCLES):
    """Whole fb cycles counted over CYCLES reference cycles at tap_lo and tap_hi, and their difference."""
    count_lo = math.floor(cycles * f_lo / (RATIO * F_REF))
    count_hi = math.floor(cycles * f_hi / (RATIO * F_REF))
    return count_lo, count_hi, count_hi - count_lo


# tuning

def preset_voltage(curve, vdd, target=F_TARGET):
    """Control voltage for the target frequency, from (share of vdd, frequency) points."""
    shares, freqs = (np.array(x, dtype=float) for x in zip(*sorted(curve)))
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("tuning curve is not monotonic")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside the tuning curve "
                         f"({freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz)")
    return float(np.interp(target, freqs, shares * vdd))


def local_gain(low, high):
    """Frequency slope between two array points, in Hz/V of vc and of ring 2's control voltage."""
    if high.vc <= low.vc:
        raise ValueError("the points must be in rising vc")
    if high.frequency <= low.frequency:
        raise ValueError(f"frequency falls from {low.frequency:.6e} to {high.frequency:.6e} Hz as vc rises")
    rise = high.frequency - low.frequency
    return rise / (high.vc - low.vc), rise / (high.vc_ring - low.vc_ring)


@dataclass
class ArrayPoint:
    band: int
    vc: float
    fine: int
    steps: float
    frequency: float
    vc_ring: float
    points_per_cycle: float
    drift: float
    cpu_s: float


@dataclass
class Tuning:
    band: int
    band_freq: list
    curve: list
    vc_preset: float
    source: str = "tuning runs"
    points: list = field(default_factory=list)
    cpu_s: float = 0.0

    def tap_frequencies(self):
        curve = dict(self.curve)
        return curve[TAP_LO], curve[TAP_HI]

    @classmethod
    def from_params(cls, params):
        """Band and window curve from the block measurements of the model's LoopParams."""
        mids = [float(np.interp(TAP_MID * params.vdd, params.vc_grid, freqs)) for freqs in params.band_freq]
        band = int(np.argmin([abs(f - F_TARGET) for f in mids]))
        curve = [(share, float(np.interp(share * params.vdd, params.vc_grid, params.band_freq[band])))
                 for share in WINDOW_SHARES]
        return cls(band, mids, curve, preset_voltage(curve, params.vdd), source=f"LoopParams ({params.source})")


def curve_steps(f_middle, share):
    """Steps a 600 MHz cycle for a tuning run at SHARE of vdd, from the band's middle-tap frequency."""
    expected = f_middle * max(1.0, share / TAP_MID * CURVE_HEADROOM)
    return math.ceil(STEPS_PER_CYCLE * max(1.0, expected / F_TARGET))


def band_search(measure, target=F_TARGET, bands=BANDS, first=FIRST_BAND["typical"]):
    """The band nearest TARGET at the middle tap, and the frequency of every band (NaN where not run).

    MEASURE gives the frequencies of a list of bands. The frequency rises with
    the band code, so a band above the target leaves every higher band farther
    from it, and a band below it every lower one. Bands run one at a time from
    FIRST towards the target until two measured bands lie about it.
    """
    freqs = {}
    band = first
    for _ in range(bands):
        freqs.update(zip([band], measure([band])))
        known = [freqs[b] for b in sorted(freqs)]
        if sorted(freqs) != list(range(min(freqs), max(freqs) + 1)) or np.any(np.diff(known) <= 0):
            raise ValueError(f"band frequencies do not rise with the band: {freqs}")
        below = [b for b in freqs if freqs[b] <= target]
        above = [b for b in freqs if freqs[b] >= target]
        if (below or 0 in freqs) and (above or bands - 1 in freqs):
            break
        band = min(freqs) - 1 if above else max(freqs) + 1
    band = min(freqs, key=lambda b: abs(freqs[b] - target))
    return band, [freqs.get(b, float("nan")) for b in range(bands)]


def ring_ic(prefix, vdd):
    """Start every ring from the same pattern of rail levels, so the array starts in phase."""
    values = []
    for ring in range(1, 5):
        for node, level in zip(RING_NODES, (0, vdd, vdd)):
            values.append(f"v({prefix}xring{ring}.{node})={level}")
        values.append(f"v({prefix}tap{ring})=0")
        values.append(f"v({prefix}out{ring})={vdd}")
    return ".ic " + " ".join(values)


def point_name(deck, band, vc, fine, steps):
    name = f"{deck}_b{band}_{vc * 1e3:.1f}mV_{steps:g}"
    return name if fine == MID_CODE else name + f"_f{fine}"


def point_file(deck, index):
    """Data file of the point at INDEX in a deck of array points."""
    return f"{deck}.dat" if index == 0 else f"{deck}{index + 1}.dat"


def point_sources(band, vc, fine, vdd):
    """Source values that differ between array points on one circuit, written as the deck writes them."""
    values = {"vvc": f"{vc:.6f}"}
    values.update({f"v{pin}": f"{level}" for pin, level in code_levels(band, fine, vdd).items()})
    return values


def balanced_groups(costs, count):
    """Indices of COSTS in at most COUNT groups of nearly equal total, largest first onto the lightest group.

    Each group keeps its indices in order, and the groups come in the order of their first index.
    """
    if count < 1:
        raise ValueError(f"{count} groups")
    if any(not cost > 0 for cost in costs):
        raise ValueError(f"costs must be positive: {costs}")
    loads = [[0.0, []] for _ in range(min(count, len(costs)))]
    for k in sorted(range(len(costs)), key=lambda k: (-costs[k], k)):
        lightest = min(loads, key=lambda load: load[0])
        lightest[0] += costs[k]
        lightest[1].append(k)
    return sorted((sorted(members) for _, members in loads), key=lambda members: members[0])


class Slots:
    """At most COUNT ngspice runs at once; a waiting run with a lower priority number starts first."""

    def __init__(self, count):
        if count < 1:
            raise ValueError("at least one ngspice run must be allowed")
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.changed = threading.Condition()

    @contextlib.contextmanager
    def hold(self, priority=CRITICAL):
        with self.changed:
            ticket = (priority, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while not (self.free and self.waiting[0] == ticket):
                self.changed.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.changed.notify_all()
        try:
            yield
        finally:
            with self.changed:
                self.free += 1
                self.changed.notify_all()


class Bench:
    def __init__(self, corner, workdir, workers=None):
        self.corner = corner
        self.workers = workers or WORKERS
        self.slots = Slots(self.workers)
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
        self.ports = subckt_ports(spice.ROOT / "cells" / "sdo_clock.spice", "sdo_clock")
        self.trim_pins = trim_pins(self.ports)

    def deck(self, title, body, control):
        lines = [f"* {title}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [body, TRAN_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
                  control, ".endc", ".end", ""]
        return "\n".join(lines)

    @staticmethod
    def tran(stop_ns, steps=STEPS_PER_CYCLE):
        step = 1.0 / F_TARGET / steps
        return f"tran {step:.5g} {stop_ns}n 0 {step:.5g}"

    def run_one(self, deck, rundir, priority=CRITICAL, started=None):
        """One ngspice run when a slot is free; its CPU seconds. STARTED, an event, is set once it has a slot."""
        with self.slots.hold(priority):
            if started is not None:
                started.set()
            return spice.run_counted(deck, rundir)[1]

    def run_all(self, jobs, priority=CRITICAL):
        """Run (deck, folder) pairs within the bench's slots; their CPU seconds in order."""
        if not jobs:
            return []
        with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
            return list(pool.map(lambda job: self.run_one(*job, priority=priority), jobs))

    # array alone

    def array_body(self, band, vc, fine=MID_CODE):
        vdd = self.vdd
        return "\n".join([
            f"Vsupply vdd 0 {vdd}",
            *(f"Vsupply_ring{k} vdd_ring{k} 0 {vdd}" for k in range(1, 5)),
            f"Vvc vc 0 {vc:.6f}",
            sources(code_levels(band, fine, vdd)),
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

    def point_body(self, deck, band, vc, fine):
        if deck == "half":
            return half_array.body(self.vdd, vc, code_levels(band, fine, self.vdd))
        return self.array_body(band, vc, fine)

    def point_control(self, deck, points):
        """Control lines for (band, vc, fine, steps, stop_ns) points on one circuit, each into its own file.

        The circuit is the first point's. Before each later point the sources
        that differ are altered to the values that its own deck would give
        them, and its transient starts again from the operating point and .ic.
        """
        saved = " ".join(POINT_SAVED[deck])
        lines = [f"save {saved}"]
        current = None
        for index, (band, vc, fine, steps, stop_ns) in enumerate(points):
            values = point_sources(band, vc, fine, self.vdd)
            if current is not None:
                lines.append("destroy all")
                lines += [f"alter {name} dc = {value}" for name, value in values.items() if value != current[name]]
            current = values
            lines += [self.tran(stop_ns, steps), f"wrdata {point_file(deck, index)} {saved}"]
        return "\n".join(lines)

    def points_job(self, deck, points, name=None):
        """One deck and run folder for (band, vc, fine, steps, stop_ns) points, run in turn in one ngspice process."""
        name = name or "+".join(point_name(deck, band, vc, fine, steps) for band, vc, fine, steps, _ in points)
        band, vc, fine = points[0][:3]
        return self.deck(name, self.point_body(deck, band, vc, fine), self.point_control(deck, points)), \
            self.workdir / name

    def array_job(self, band, vc, fine=MID_CODE, steps=STEPS_PER_CYCLE, stop_ns=TUNE_STOP_NS, name=None):
        return self.points_job("array", [(band, vc, fine, steps, stop_ns)], name)

    def array_point(self, rundir, band, vc, fine, steps, cycles, cpu_s, data_file="array.dat"):
        data = edges.read_wrdata(Path(rundir) / data_file)
        t = data["time"]
        half = self.vdd / 2
        rising = edges.crossings(t, data["v(clk_out1)"], half)
        # the lowest bands at the slow corner give fewer cycles in the same run
        cycles = min(cycles, rising.size - 3)
        if cycles < 4:
            raise RuntimeError(f"{rundir.name}: only {rising.size} rising edges")
        freqs = [edges.mean_frequency(t, data[f"v(clk_out{k})"], half, cycles) for k in range(1, 5)]
        if max(freqs) / min(freqs) - 1 > 1e-3:
            raise RuntimeError(f"{rundir.name}: rings not in step, {freqs}")
        start, stop = rising[-1 - cycles], rising[-1]
        inside = (t >= start) & (t <= stop)
        half_way = rising[-1 - cycles // 2]
        drift = (cycles // 2 / (stop - half_way)) / ((cycles - cycles // 2) / (half_way - start)) - 1
        return ArrayPoint(band=band, vc=vc, fine=fine, steps=steps, frequency=float(np.mean(freqs)),
                          vc_ring=float(np.mean(data["v(xarray.vc_ring2)"][inside])),
                          points_per_cycle=float(np.count_nonzero(inside) / cycles),
                          drift=float(drift), cpu_s=cpu_s)

    def half_job(self, band, vc, fine=MID_CODE, steps=STEPS_PER_CYCLE, stop_ns=TUNE_STOP_NS, name=None):
        return self.points_job("half", [(band, vc, fine, steps, stop_ns)], name)

    def half_point(self, rundir, band, vc, fine, steps, cycles, cpu_s, data_file="half.dat"):
        found = half_array.point(edges.read_wrdata(Path(rundir) / data_file), self.vdd, cycles)
        return ArrayPoint(band=band, vc=vc, fine=fine, steps=steps, cpu_s=cpu_s, **found)

    def array_points(self, specs, deck="array", groups=None):
        """Runs for (band, vc, fine, steps, stop_ns, cycles) specs, within the bench's slots.

        DECK is "array" for the four coupled rings or "half" for rings 1 and 2
        alone. Each point has an ngspice run of its own, or with GROUPS the
        points share that many runs, balanced by their time steps, and each
        run's CPU time is shared among its points in the same proportion.
        """
        reader = {"array": self.array_point, "half": self.half_point}[deck]
        costs = [stop_ns * steps for _, _, _, steps, stop_ns, _ in specs]
        members = [[k] for k in range(len(specs))] if groups is None else balanced_groups(costs, groups)
        jobs = [self.points_job(deck, [specs[k][:5] for k in group]) for group in members]
        found = {}
        for group, (_, rundir), seconds in zip(members, jobs, self.run_all(jobs)):
            total = sum(costs[k] for k in group)
            for index, k in enumerate(group):
                band, vc, fine, steps, _, cycles = specs[k]
                found[k] = reader(rundir, band, vc, fine, steps, cycles, seconds * costs[k] / total,
                                  data_file=point_file(deck, index))
        return [found[k] for k in range(len(specs))]

    def tuning_points(self, specs, groups=None):
        return self.array_points(specs, TUNING_DECK, groups)

    def tune_point(self, band, share, fine=MID_CODE):
        point, = self.tuning_points([(band, share * self.vdd, fine, STEPS_PER_CYCLE, TUNE_STOP_NS, TUNE_CYCLES)])
        return point.frequency

    def tuning(self):
        """The band nearest 600 MHz at the middle tap, then that band over the window."""
        vdd = self.vdd
        found = {}
        mid_steps = math.ceil(STEPS_PER_CYCLE * MID_TAP_HEADROOM)

        def middles(bands):
            points = self.tuning_points([(band, TAP_MID * vdd, MID_CODE, mid_steps, TUNE_STOP_NS, TUNE_CYCLES)
                                         for band in bands])
            found.update(zip(bands, points))
            return [p.frequency for p in points]

        band, freqs = band_search(middles, first=FIRST_BAND.get(self.corner, FIRST_BAND["typical"]))
        shares = [s for s in WINDOW_SHARES if s != TAP_MID]
        # The band's other points share one ngspice run a slot, since they run on the same circuit.
        others = self.tuning_points([(band, s * vdd, MID_CODE, curve_steps(freqs[band], s), TUNE_STOP_NS,
                                      TUNE_CYCLES) for s in shares], groups=self.workers)
        curve_points = [found[band]] + others
        short = [p for p in curve_points if p.points_per_cycle < STEPS_PER_CYCLE]
        if short:
            raise RuntimeError("tuning runs below 100 steps a ring cycle: " + ", ".join(
                f"{p.vc:.3f} V {p.frequency / 1e6:.1f} MHz {p.points_per_cycle:.1f}" for p in short))
        curve = sorted(zip(shares + [TAP_MID], [p.frequency for p in others] + [freqs[band]]))
        points = [found[b] for b in sorted(found)] + others
        return Tuning(band, freqs, curve, preset_voltage(curve, vdd),
                      points=points, cpu_s=sum(p.cpu_s for p in points))

    def gain_pair(self, band, vc, steps=STEPS_PER_CYCLE, span=GAIN_SPAN_V):
        """The tuning deck at vc - span/2 and vc + span/2, in long runs for the local gain."""
        return self.tuning_points([(band, vc + side * span / 2, MID_CODE, steps, GAIN_STOP_NS, GAIN_CYCLES)
                                  for side in (-1, 1)])

    # whole loop

    def loop_body(self, band, vc_start, trim_code, ref_first_ns, hold_release_ns, ref_on):
        vdd = self.vdd
        levels = code_levels(band, MID_CODE, vdd)
        levels.update({"ratio0": 0, "ratio1": vdd, "sel_lo": 0, "sel_mid": 0, "sel_hi": 0})
        levels.update(trim_levels(pin_code(trim_code, len(self.trim_pins)), self.trim_pins, vdd))
        period_ns = 1e9 / F_REF
        count = "" if ref_on else " 1"
        repeat = period_ns if ref_on else 10 * period_ns
        ref = (f"Vref ref_source 0 PULSE(0 {vdd} {ref_first_ns - 0.05:.4f}n 100p 100p "
               f"{period_ns / 2 - 0.1:.4f}n {repeat}n{count})")
        if hold_release_ns is None:
            hold = f"Vhold pfd_hold 0 {vdd}"
        else:
            hold = f"Vhold pfd_hold 0 PWL(0 {vdd} {hold_release_ns:.4f}n {vdd} {hold_release_ns + 0.1:.4f}n 0)"
        pins = " ".join("0" if port == "vss" else port for port in self.ports)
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
            f".ic v(xdut.vc)={vc_start:.6f} v(xdut.xfilter.nz)={vc_start:.6f}",
        ])

    def prerun(self, band, vc_start, trim_code):
        """The deck with the PFD held: first fb edge after 10 ns, ref buffer and feedback path delays, frequency."""
        body = self.loop_body(band, vc_start, trim_code, ref_first_ns=2.0, hold_release_ns=None, ref_on=False)
        saved = "v(ref_clk) v(xdut.ref) v(fb) v(xdut.tap_out2) v(clk_out2)"
        control = "\n".join([
            f"save {saved}",
            self.tran(PRERUN_NS),
            f"wrdata prerun.dat {saved}",
        ])
        rundir = self.workdir / "prerun"
        cpu_s, = self.run_all([(self.deck("loop prerun", body, control), rundir)])
        data = edges.read_wrdata(rundir / "prerun.dat")
        return prerun_figures(data, self.vdd, cpu_s)

    def lock_job(self, name, band, vc_start, trim_code, pre, stop_ns):
        ref_first_ns = pre["fb_first_ns"] - PHASE_ERROR_NS - pre["ref_buffer_ns"]
        release_ns = pre["fb_first_ns"] - 5.0
        body = self.loop_body(band, vc_start, trim_code, ref_first_ns, release_ns, ref_on=True)
        saved = "v(xdut.ref) v(fb) v(xdut.vc) " + " ".join(f"v(clk_out{k})" for k in range(1, 5))
        currents = " ".join(f"i({source})" for source in SUPPLY_SOURCES)
        control = "\n".join([
            f"save {saved} {currents}",
            self.tran(f"{stop_ns:.3f}"),
            f"wrdata {name}.dat {saved} {currents}",
        ])
        return self.deck(f"loop {name}", body, control), self.workdir / name

    def lock_run(self, name, band, vc_start, trim_code, pre, cycles, priority=CRITICAL):
        """The whole deck from a 1 ns phase error for CYCLES reference cycles after the first ref edge."""
        stop_ns = pre["fb_first_ns"] - PHASE_ERROR_NS + (cycles + 0.6) * 1e9 / F_REF
        job = self.lock_job(name, band, vc_start, trim_code, pre, stop_ns)
        cpu_s = self.run_one(*job, priority=priority)
        data = edges.read_wrdata(job[1] / f"{name}.dat")
        return data, cpu_s

    def power(self, data, start, stop):
        return sum(edges.mean_power(data["time"], data[f"i({source})"], self.vdd, start, stop)
                   for source in SUPPLY_SOURCES)


def prerun_figures(data, vdd, cpu_s=0.0):
    t = data["time"]
    half = vdd / 2
    ref_in = edges.crossings(t, data["v(ref_clk)"], half)
    ref_pfd = edges.crossings(t, data["v(xdut.ref)"], half)
    fb = edges.crossings(t, data["v(fb)"], half)
    taps = edges.crossings(t, data["v(xdut.tap_out2)"], half)
    if ref_in.size < 1 or ref_pfd.size < 1:
        raise RuntimeError("prerun: no reference edge reached the PFD")
    fb = fb[fb > 10e-9]
    if fb.size < 1:
        raise RuntimeError("prerun: no feedback edge after 10 ns")
    before = taps[taps < fb[0]]
    if before.size < 1:
        raise RuntimeError("prerun: no tap edge before the first feedback edge")
    ring = edges.crossings(t, data["v(clk_out2)"], half)
    ring = ring[ring > t[-1] / 2]
    if ring.size < 6:
        raise RuntimeError(f"prerun: {ring.size} ring edges in the second half")
    return {"fb_first_ns": fb[0] * 1e9, "ref_buffer_ns": (ref_pfd[0] - ref_in[0]) * 1e9,
            "feedback_delay_ns": (fb[0] - before[-1]) * 1e9,
            "frequency": (ring.size - 1) / (ring[-1] - ring[0]), "cpu_s": cpu_s}


# lock, fallback and the figures

def lock_cycles(settle_cycles, margin=SETTLE_MARGIN, window=LOCK_WINDOW_CYCLES):
    """Reference cycles of a lock run: the settling with its margin, then the lock window."""
    if settle_cycles < 0:
        raise ValueError("negative settling")
    return math.ceil(settle_cycles * margin) + window + 1


def choose_mode(cycles, requested="auto", limit=WHOLE_RUN_MAX_CYCLES):
    if requested not in ("auto", "whole", "fallback", "both"):
        raise ValueError(f"unknown mode {requested!r}")
    if requested != "auto":
        return requested
    return "whole" if cycles <= limit else "fallback"


# the model's own block stage

def block_stage(bench, tuning, code, log=print):
    """Pump charge at the trim code and the vc node's filter, load and poles, on the model bench's decks.

    These are the parameters of the model's step response that the tuning, the
    local gain and the prerun do not give.
    """
    sys.path.insert(0, str(Path(__file__).resolve().parent / "model"))
    import loop_params  # imports this module, so it comes in here

    class Blocks(loop_params.Blocks):
        cpu_s = 0.0

        def run(self, name, deck):
            rundir = self.workdir / name
            seconds = bench.run_one(deck, rundir, priority=BLOCKS)
            Blocks.cpu_s += seconds
            return rundir, (rundir / "ngspice.log").read_text(errors="replace")

    blocks = Blocks(bench.corner, bench.workdir / "blocks")
    pins = loop_params.trim_pins(blocks.ports("charge_pump"))
    driven = pin_code(code, len(pins))
    offsets_ps = loop_params.PUMP_OFFSETS_PS
    with concurrent.futures.ThreadPoolExecutor(len(offsets_ps) + 2) as pool:
        node = pool.submit(loop_params.vc_node, blocks, pool)
        runs = list(pool.map(lambda x: loop_params.pump_run(blocks, x, pins, driven), offsets_ps))
        figures = node.result()
    shape = loop_params.charge_shape([r["offset_s"] for r in runs], [r["charge_c"] for r in runs])
    figures.update({f"pump_{key}": value for key, value in shape.items()})
    figures.update({"trim_driven": driven, "cpu_s": Blocks.cpu_s})
    log(f"block stage: pump {shape['icp'] * 1e6:.2f} uA near zero offset at code {driven}, far share "
        f"{shape['far_share']:.3f}, knee {shape['knee_s'] * 1e12:.0f} ps; R1 {figures['r1'] / 1e3:.2f} kohm, "
        f"C1 {figures['c1'] * 1e12:.2f} pF, C2 {figures['c2'] * 1e12:.3f} pF with {figures['vc_load_f'] * 1e12:.3f} "
        f"pF more on vc; poles {figures['follower_pole_hz'] / 1e6:.1f} and "
        f"{figures['ring_filter_pole_hz'] / 1e6:.1f} MHz; cpu {Blocks.cpu_s:.0f} s")
    return figures


def stage_params(bench, tuning, blocks, pre):
    """The model's LoopParams from the loop bench's own measurements at this corner."""
    from model.params import BANDS, LoopParams
    shares = [s for s, _ in tuning.curve]
    if sorted(shares) != list(WINDOW_SHARES):
        raise ValueError(f"tuning curve at {shares}, not the window points")
    curve = np.array([f for _, f in sorted(tuning.curve)])
    shape = curve / dict(tuning.curve)[TAP_MID]
    code = blocks["trim_driven"]
    icp = [blocks["pump_icp"] * (7 + k) / (7 + code) for k in range(BANDS)]
    return LoopParams(
        corner=bench.corner, source=f"loop bench's block stage at {bench.corner}", vdd=bench.vdd, f_ref=F_REF,
        vc_grid=[s * bench.vdd for s in WINDOW_SHARES],
        band_freq=[(f * shape).tolist() for f in tuning.band_freq],
        icp=icp, pump_offset_s=blocks["pump_zero_crossing_s"], pump_far_share=blocks["pump_far_share"],
        pump_knee_s=blocks["pump_knee_s"], r1=blocks["r1"], c1=blocks["c1"], c2=blocks["c2"] + blocks["vc_load_f"],
        vc_load_f=blocks["vc_load_f"], follower_pole_hz=blocks["follower_pole_hz"],
        ring_filter_pole_hz=blocks["ring_filter_pole_hz"], feedback_delay_s=pre["feedback_delay_ns"] * 1e-9,
        ref_buffer_delay_s=pre["ref_buffer_ns"] * 1e-9,
        sources={"band_freq": "the loop bench's tuning, other bands scaled by the shape of the chosen one",
                 "icp": f"measured at code {code} alone, the other codes scaled by (7 + k)/16"})


def model_step_offsets(params, code, point, cycles=BEHAVIOURAL_CYCLES):
    """The model's offsets in s a cycle from the 1 ns phase step."""
    return step_response.model_response(params, code, PHASE_ERROR_NS * 1e-9, cycles, **point)


def model_settle_cycles(offsets):
    """Reference cycles after which the model's OFFSETS, one a cycle, stay within SETTLE_WITHIN_PS of their end."""
    times = np.arange(len(offsets)) / F_REF
    return (edges.settling_time(times, offsets, within_ps=SETTLE_WITHIN_PS) - times[0]) * F_REF


def settling_run_cycles(model_cycles, margin=SETTLE_RUN_MARGIN, window=LOCK_WINDOW_CYCLES,
                        longest=BEHAVIOURAL_CYCLES):
    """Length of the settling run: the model's settling with its margin, then the lock window."""
    if not model_cycles >= 0:
        raise ValueError(f"model settling of {model_cycles} cycles")
    return min(longest, math.ceil(model_cycles * margin) + window + 1)


def settled_within(behavioural, cycles, window=LOCK_WINDOW_CYCLES):
    """Whether a settling run of CYCLES reference cycles settled with the whole lock window after it."""
    return bool(behavioural["locked"]) and behavioural["settle_cycles"] + window <= cycles


def compare_with_model(params, code, point, offsets_ps, baseline_ps):
    """The model's response from the transistor run's own first offset, and the largest difference in % of it."""
    response = (np.asarray(offsets_ps, dtype=float) - baseline_ps) * 1e-12
    model = step_response.model_response(params, code, response[0], response.size, freq_error=0.0, **point)
    return step_response.model_error_pct(response, model), (model * 1e12).tolist()


# the transistor stage

def transistor_stage(bench, tuning, params=None, mode="auto", log=print):
    """Trim, settling and lock on transistors after the tuning, with the model's comparison.

    PARAMS is the model's LoopParams where the model bench has measured the
    blocks already; otherwise the bench's own block stage gives them. The
    transistor cycles started in lock need no settling, so they run beside the
    settling run and are left unused where the whole run is chosen.
    """
    vdd = bench.vdd
    band = tuning.band
    figures = {"band": band, "tuning_source": tuning.source}

    # pump trim by the logic's rule
    f_lo, f_hi = tuning.tap_frequencies()
    count_lo, count_hi, delta = feedback_counts(f_lo, f_hi)
    code = trim.trim_code(delta)
    driven = pin_code(code, len(bench.trim_pins))
    share = pump_share(driven, len(bench.trim_pins))
    figures.update({"delta": delta, "trim_code": code, "trim_pins": len(bench.trim_pins), "trim_driven": driven,
                    "pump_share": share})
    log(f"trim: counts {count_lo} and {count_hi} over {COUNT_CYCLES} cycles, delta {delta}, code {code}; "
        f"{len(bench.trim_pins)} trim pins driven with {driven}, {share:.3f} of 16 uA")

    with concurrent.futures.ThreadPoolExecutor(2) as side:
        blocks = None if params is not None else side.submit(block_stage, bench, tuning, code, log)

        # local gain and the preset
        low, high = bench.gain_pair(band, tuning.vc_preset)
        gain, gain_ring = local_gain(low, high)
        f_mid = (low.frequency + high.frequency) / 2
        vc_mid = (low.vc + high.vc) / 2
        vc_start = vc_mid + (F_TARGET - f_mid) / gain
        vc_ring_start = (low.vc_ring + high.vc_ring) / 2 + (F_TARGET - f_mid) / gain_ring
        figures.update({"gain_mhz_per_v": gain / 1e6, "gain_ring_mhz_per_v": gain_ring / 1e6,
                        "vc_start": vc_start, "gain_cpu_s": low.cpu_s + high.cpu_s})
        log(f"local gain at {vc_mid:.4f} V: {gain / 1e6:.1f} MHz/V ({gain_ring / 1e6:.1f} MHz/V at the ring), "
            f"start vc {vc_start:.5f} V")

        # transistor deck with the PFD held
        pre = bench.prerun(band, vc_start, code)
        figures.update({f"prerun_{key}": value for key, value in pre.items()})
        log(f"prerun: first fb edge {pre['fb_first_ns']:.3f} ns, ref buffer {pre['ref_buffer_ns'] * 1e3:.1f} ps, "
            f"tap to fb {pre['feedback_delay_ns'] * 1e3:.1f} ps, ring {pre['frequency'] / 1e6:.3f} MHz")

        # The whole deck ran about 0.1 % faster than the array alone at the same vc
        # (typical, 40 ns with the PFD held), so the lock runs start from the deck's
        # own 600 MHz point and the step they see is a phase step alone.
        vc_deck = vc_start - (pre["frequency"] - F_TARGET) / gain
        figures["vc_deck"] = vc_deck
        log(f"deck start vc {vc_deck:.5f} V")
        context = {"band": band, "vc_start": vc_deck, "code": code, "pre": pre}

        # The cycles started in lock wait until the settling run holds its slot,
        # so that they never take the one that it needs.
        settling_started = threading.Event()
        in_lock = None
        if mode in ("auto", "fallback", "both"):
            def cycles_in_lock():
                settling_started.wait()
                return bench.lock_run("in_lock", band, vc_deck, code, pre, IN_LOCK_CYCLES, SPECULATIVE)
            in_lock = side.submit(cycles_in_lock)

        try:
            # the model at this corner, and the settling run's length from it
            if blocks is not None:
                figures["blocks"] = blocks.result()
                params = stage_params(bench, tuning, figures["blocks"], pre)
            point = {"band": band, "fine": MID_CODE, "vc": vc_start, "kvco": gain}
            # The same offsets place the settling run's fine windows.
            offsets = model_step_offsets(params, code, point)
            figures["model_settle_cycles"] = model_settle_cycles(offsets)
            run_cycles = settling_run_cycles(figures["model_settle_cycles"])
            log(f"model ({params.source}): settles to within {SETTLE_WITHIN_PS:.0f} ps after "
                f"{figures['model_settle_cycles']:.0f} cycles, so the settling run lasts {run_cycles}")

            # settling with the behavioural oscillator and dividers
            fit = loop_behavioural.Fit(f_center=F_TARGET, kvco=gain_ring, vc_center=vc_ring_start,
                                       delay_cycles=pre["feedback_delay_ns"] * 1e-9 * F_TARGET)
            expected_ps = (np.asarray(offsets) * 1e12).tolist()
            behavioural = loop_behavioural.settle(bench, fit, vc_start, code, pre["ref_buffer_ns"],
                                                  cycles=run_cycles, allow_unsettled=True,
                                                  started=settling_started, expected_ps=expected_ps[:run_cycles])
        finally:
            settling_started.set()
        behavioural["run_cycles"] = run_cycles
        if not settled_within(behavioural, run_cycles) and run_cycles < BEHAVIOURAL_CYCLES:
            log(f"settling run of {run_cycles} cycles did not settle with the lock window after it, "
                f"so it runs again for {BEHAVIOURAL_CYCLES}")
            longer = loop_behavioural.settle(bench, fit, vc_start, code, pre["ref_buffer_ns"],
                                             name="behavioural_long", expected_ps=expected_ps)
            longer["cpu_s"] += behavioural["cpu_s"]
            behavioural = longer | {"run_cycles": BEHAVIOURAL_CYCLES}
        figures.update({f"behavioural_{key}": value for key, value in behavioural.items()})
        if behavioural["strayed_cycles"]:
            log(f"settling run: fb edges strayed from the model's in cycles {behavioural['strayed_cycles'][:10]}, "
                "so it ran again with the fixed windows")
        log(f"behavioural run ({behavioural['windows']} fine windows): settled to within {SETTLE_WITHIN_PS:.0f} ps "
            f"after {behavioural['settle_cycles']:.1f} cycles, locked {behavioural['locked']}, offset "
            f"{behavioural['mean_offset_ps']:.1f} ps, cpu {behavioural['cpu_s']:.0f} s")
        cycles = lock_cycles(behavioural["settle_cycles"])
        figures["lock_cycles"] = cycles
        if mode == "settling":
            if in_lock is not None:
                in_lock.cancel()
            return figures
        chosen = choose_mode(cycles, mode)
        figures["mode"] = chosen
        log(f"lock run length {cycles} reference cycles; mode {chosen}")

        context["behavioural"] = behavioural
        if chosen == "fallback":
            result = fallback_runs(bench, context, *in_lock.result(), log)
        else:
            result = whole_run(bench, context, cycles)
            if chosen == "both":
                result["fallback"] = fallback_runs(bench, context, *in_lock.result(), log)
            elif in_lock is not None:
                unused = in_lock.result()[1]
                result["unused_in_lock_cpu_s"] = unused
                log(f"the transistor cycles started in lock ({unused:.0f} s) are not used, "
                    "because the whole run serves")
    figures.update(result)

    # how well the settling run follows the transistor loop, as a check of the fallback
    if figures["mode"] != "fallback" and np.isfinite(figures["baseline_ps"]):
        figures["behavioural_error_pct"] = behavioural_agreement(figures["offsets_ps"], figures["baseline_ps"],
                                                                 behavioural["offsets_ps"],
                                                                 behavioural["mean_offset_ps"])

    figures["model_source"] = params.source
    figures["model_error_pct"], figures["model_offsets_ps"] = compare_with_model(
        params, code, point, figures["offsets_ps"], figures["baseline_ps"])
    figures["model_settling_error_pct"], _ = compare_with_model(params, code, point, behavioural["offsets_ps"],
                                                                behavioural["mean_offset_ps"])
    log(f"model against the settling run: largest difference {figures['model_settling_error_pct']:.2f} % of the "
        f"step over its {len(behavioural['offsets_ps'])} cycles")
    figures["cpu_s"] = (tuning.cpu_s + figures["gain_cpu_s"] + pre["cpu_s"] + behavioural["cpu_s"]
                        + figures["lock_cpu_s"] + figures.get("fallback", {}).get("lock_cpu_s", 0.0)
                        + figures.get("unused_in_lock_cpu_s", 0.0) + figures.get("blocks", {}).get("cpu_s", 0.0))
    return figures


def behavioural_agreement(offsets_ps, baseline_ps, behavioural_ps, behavioural_baseline_ps):
    """The step-response comparison of the whole transistor run with the settling run, over their common cycles."""
    count = min(len(offsets_ps), len(behavioural_ps))
    return step_response.model_error_pct(np.asarray(offsets_ps[:count]) - baseline_ps,
                                         np.asarray(behavioural_ps[:count]) - behavioural_baseline_ps)


def whole_run(bench, context, cycles):
    """The whole transistor deck from the preset with a 1 ns phase error, for CYCLES reference cycles."""
    vdd = bench.vdd
    data, cpu_s = bench.lock_run("lock", context["band"], context["vc_start"], context["code"], context["pre"],
                                 cycles)
    t = data["time"]
    rings = {f"clk_out{k}": data[f"v(clk_out{k})"] for k in range(1, 5)}
    result = edges.lock_figures(t, data["v(xdut.ref)"], data["v(fb)"], rings, vdd / 2, F_TARGET, 1 / F_REF,
                                window_cycles=LOCK_WINDOW_CYCLES)
    result.update({"lock_cpu_s": cpu_s, "run": "whole transistor run"})
    result["power_w"] = (bench.power(data, result["window_start"], result["window_stop"])
                         if result["locked"] else float("nan"))
    offsets, _ = edges.cycle_offsets(t, data["v(xdut.ref)"], data["v(fb)"], vdd / 2, 1 / F_REF)
    result["offsets_ps"] = (offsets * 1e12).tolist()
    result["baseline_ps"] = result["mean_offset_ps"]
    result["figure_runs"] = {
        "locked": "whole transistor run",
        "static_phase_error_ps": "whole transistor run",
        "power_mw": "whole transistor run, over the lock window",
        "model_error_pct": "whole transistor run, against the model from the same 1 ns phase step, each from its "
                           "own final offset"}
    return result


def fallback_runs(bench, context, data, cpu_s, log=print):
    """The settling run's figures with the transistor cycles started in lock."""
    vdd = bench.vdd
    behavioural = context["behavioural"]
    t = data["time"]
    rings = {f"clk_out{k}": data[f"v(clk_out{k})"] for k in range(1, 5)}
    checks = edges.in_lock_checks(t, data["v(xdut.ref)"], data["v(fb)"], data["v(xdut.vc)"], rings,
                                  vdd / 2, RATIO, 1 / F_REF, cycles=IN_LOCK_CYCLES)
    offsets, ref_edges = edges.cycle_offsets(t, data["v(xdut.ref)"], data["v(fb)"], vdd / 2, 1 / F_REF)
    result = {"lock_cpu_s": cpu_s, "run": "behavioural settling run and transistor cycles started in lock"}
    result.update({f"in_lock_{key}": value for key, value in checks.items()})
    result["locked"] = int(behavioural["locked"] and checks["count_ok"] and checks["sign_ok"])
    result["static_phase_error_ps"] = behavioural["static_phase_error_ps"]
    result["power_w"] = bench.power(data, ref_edges[0], ref_edges[IN_LOCK_CYCLES])
    result["offsets_ps"] = (offsets[:IN_LOCK_CYCLES + 1] * 1e12).tolist()
    result["baseline_ps"] = behavioural["mean_offset_ps"]
    result["figure_runs"] = {
        "locked": "behavioural settling run, with the count and the sign of the correction from the transistor "
                  "cycles started in lock",
        "static_phase_error_ps": "behavioural settling run (transistor pump path, fitted oscillator and dividers)",
        "power_mw": f"transistor cycles started in lock, over {IN_LOCK_CYCLES} reference cycles",
        "model_error_pct": f"{IN_LOCK_CYCLES} transistor cycles started in lock with a 1 ns phase step at their "
                           "start, against the model from the same step, the final offset taken from the "
                           "settling run"}
    log(f"cycles started in lock: {checks['fb_count']} fb edges, ring cycles {checks['ring_counts']}, "
        f"vc moved {checks['vc_change_mv']:+.2f} mV, offset {checks['first_offset_ps']:.0f} to "
        f"{checks['last_offset_ps']:.0f} ps, cpu {cpu_s:.0f} s")
    return result


def print_figures(figures, log=print):
    """The figures that signoff reads, each after the run it comes from."""
    runs = figures["figure_runs"]
    for name in ("locked", "static_phase_error_ps", "power_mw", "model_error_pct"):
        log(f"{name} comes from the {runs[name]}")
    if "model_source" in figures:
        log(f"the model's parameters come from the {figures['model_source']}")
    log(f"locked = {int(figures['locked'])}")
    if figures["locked"]:
        log(f"static_phase_error_ps = {figures['static_phase_error_ps']:.2f}")
        log(f"power_mw = {figures['power_w'] * 1e3:.3f}")
    else:
        log("not locked, so static phase error and power are not given")
    if np.isfinite(figures["model_error_pct"]):
        log(f"model_error_pct = {figures['model_error_pct']:.2f}")
    else:
        log("model_error_pct is not given: the model's response or the transistor run's offsets are not finite")


def to_json(value):
    if isinstance(value, dict):
        return {str(k): to_json(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(v) for v in value]
    if isinstance(value, (np.integer, np.floating)):
        value = value.item()
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--mode", choices=["auto", "whole", "fallback", "both", "settling"], default="auto",
                        help="whole transistor run, two-run fallback, both (figures from the whole run), "
                             "by the settling length, or the settling run alone")
    parser.add_argument("--tuning", help="tuning.json of an earlier run at this corner, in place of the tuning runs")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    # the settling run and the cycles in lock are CI's longest chain
    spice.FREE_RUNS = args.workers
    bench = Bench(args.corner, args.workdir or f"build/loop/{args.corner}", workers=args.workers)

    if args.tuning:
        saved = json.loads(Path(args.tuning).read_text())
        band_freq = [float("nan") if f is None else f for f in saved["band_freq"]]
        tuning = Tuning(saved["band"], band_freq, [tuple(p) for p in saved["curve"]], saved["vc_preset"],
                        source=f"tuning runs of {args.tuning}", cpu_s=saved["cpu_s"])
    else:
        tuning = bench.tuning()
        (bench.workdir / "tuning.json").write_text(json.dumps(to_json(asdict(tuning)), indent=1))
    print(f"tuning at {args.corner} ({tuning.source}, {STEPS_PER_CYCLE} steps a ring cycle or more, "
          f"cpu {tuning.cpu_s:.0f} s): band {tuning.band}; middle-tap frequency by band (MHz): "
          + " ".join(f"{f / 1e6:.1f}" if np.isfinite(f) else "not-run" for f in tuning.band_freq))
    print("tuning curve: " + ", ".join(f"{s:.2f} vdd {f / 1e6:.2f} MHz" for s, f in tuning.curve))
    print(f"preset vc {tuning.vc_preset:.4f} V")

    figures = transistor_stage(bench, tuning, mode=args.mode)
    if args.mode == "settling":
        print(f"settled to within {SETTLE_WITHIN_PS:.0f} ps after {figures['behavioural_settle_cycles']:.1f} "
              f"reference cycles; offset spread {figures['behavioural_offset_spread_ps']:.2f} ps over the last "
              f"{LOCK_WINDOW_CYCLES}")
        print(f"behavioural locked {int(figures['behavioural_locked'])}, static phase error "
              f"{figures['behavioural_static_phase_error_ps']:.2f} ps")
        return
    summary = {"corner": args.corner, "vdd": bench.vdd, "band": tuning.band,
               "band_mhz": to_json([f / 1e6 for f in tuning.band_freq]),
               "curve": [[s, f / 1e6] for s, f in tuning.curve], "vc_preset": tuning.vc_preset,
               "figures": to_json(figures)}
    (bench.workdir / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"{figures['run']}: cpu {figures['lock_cpu_s']:.0f} s for the lock run, {figures['cpu_s']:.0f} s "
          f"for the whole bench")
    if figures["mode"] in ("whole", "both"):
        print(f"lock window {figures['window_start'] * 1e9:.1f} to {figures['window_stop'] * 1e9:.1f} ns, "
              f"offset spread {figures['offset_spread_ps']:.2f} ps, worst ring {figures['worst_ring']} "
              f"{figures['worst_period_error'] * 100:.4f} %")
    print_figures(figures)


if __name__ == "__main__":
    main()
