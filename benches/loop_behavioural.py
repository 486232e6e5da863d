"""Settling run: behavioural oscillator and dividers around the transistor pump path and followers."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import loop_common as common  # noqa: E402
import spice  # noqa: E402

PUMP_PATH = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter", "window_comparator", "vc_preset",
             "vc_follower"]
BEHAVIOURAL = [spice.ROOT / "cells/behavioural/vco_behavioural.spice",
               spice.ROOT / "cells/behavioural/divider_behavioural.spice"]
# the vectors that a settling run writes, and the only ones it keeps
SAVED = ["v(ref)", "v(fb)", "v(vc)", "v(phase)", "v(vc_ring2)"]
BIAS_OUTPUTS = ["ib_pump", "ib_ring1", "ib_ring2", "ib_ring3", "ib_ring4", "ib_foll1", "ib_foll2", "ib_foll3",
                "ib_foll4", "ib_comp"]

# The ring's V-to-I gate on each follower's filter, as in the follower's own bench.
RING_GATE_F = 50e-15

# The reference buffer, PFD and pump set the step here, and they are as
# step-sensitive as the ring: over 30 cycles at typical, steps of 50 and 100 ps
# moved the offset by up to 20 and 30 ps against 16.7 ps. The divider's edge
# needs no fine step, because the phase integrator places it exactly (its fb
# edges fell within 0.04 ps of the fixed-step run's at 100 ps steps).
MAX_STEP_PS = 1e12 / common.F_TARGET / common.STEPS_PER_CYCLE

# ngspice keeps one largest step for a whole run, so the step is held fine by a
# guard node instead: its charge swings with GUARD_PERIOD_PS only in windows
# about the reference source's rising and falling edges, which hold the pump's
# and the fb edges, and its truncation error keeps the step within 13 to 17 ps
# there. The falling edges count, because the buffer's stacked inverters keep
# their inner nodes from one edge to the next. The window source's corners are
# breakpoints, which cut the step as a window opens. Without them a 100 ps step
# samples the guard's swing as a slow one and runs through the window. Between
# the windows the pump is off and vc, the followers and the phase integrator
# move slowly, so the step there may grow to COARSE_STEP_PS. Over the first 30
# cycles at typical, 400 ps moved no offset by more than 0.2 ps against 100 ps.
COARSE_STEP_PS = 400
GUARD_PERIOD_PS = 80
GUARD_WINDOWS_NS = ((-0.3, 3.0), (9.8, 12.2))
GUARD_RAMP_NS = 0.1

# With the model's offsets known, each cycle's windows hold only the ref and fb
# edges expected at the PFD, widened by TRACK_MARGIN_NS for the model's error
# (44 ps at the first edge, typical). The pump's pulse ends 0.6 ns after the
# later rising edge, hence the longer rising tail. A run whose edges strayed
# past the margin is run again with the fixed windows. Over the first 30 cycles
# at typical these windows moved no offset by more than 0.22 ps against the
# fixed ones, where a guard period of 100 ps moved them by 1.5 ps.
TRACK_LEAD_NS = 0.1
TRACK_MARGIN_NS = 0.12
RISING_TAIL_NS = 0.8
FALLING_TAIL_NS = 0.4


@dataclass
class Fit:
    """Line of the array's frequency against ring 2's control voltage, and the dividers' delay."""
    f_center: float
    kvco: float
    vc_center: float
    delay_cycles: float


def fit_line(curve, vdd):
    """Frequency and gain at the middle of the inner window, from the tuning curve."""
    shares, freqs = (np.array(x) for x in zip(*curve))
    volts = shares * vdd
    inner = (shares >= common.TAP_LO) & (shares <= common.TAP_HI)
    slope, offset = np.polyfit(volts[inner], freqs[inner], 1)
    vc_center = common.TAP_MID * vdd
    return slope * vc_center + offset, slope, vc_center


def hold_source(vdd, release_ns):
    """pfd_hold high from the start and released with a 100 ps edge, as the logic does after a preset."""
    return f"Vhold pfd_hold 0 PWL(0 {vdd} {release_ns:.4f}n {vdd} {release_ns + 0.1:.4f}n 0)"


def body(bench, fit, vc_start, trim_code, ref_first_ns, phase_start, hold_release_ns):
    vdd = bench.vdd
    period_ns = 1e9 / common.F_REF
    pump_ports = common.subckt_ports(spice.ROOT / "cells" / "charge_pump.spice", "charge_pump")
    pins = common.trim_pins(pump_ports)
    levels = common.trim_levels(common.pin_code(trim_code, len(pins)), pins, vdd)
    pump = " ".join({"vss": "0"}.get(port, port) for port in pump_ports)
    lines = [
        f"Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 PULSE(0 {vdd} {ref_first_ns - 0.05:.4f}n 100p 100p {period_ns / 2 - 0.1:.4f}n "
        f"{period_ns}n)",
        "Rref_source ref_source ref_clk 1k",
        common.sources(levels),
        "Xbias " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias_gen",
        *(f"Xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
          for name in ["ib_ring1", "ib_ring2", "ib_ring3", "ib_ring4"]),
        "Xref ref_clk ref vdd 0 ref_buffer",
        hold_source(vdd, hold_release_ns),
        "Xpfd ref fb pfd_hold up upb dn dnb vdd 0 pfd",
        f"Xpump {pump} charge_pump",
        "Xfilter vc 0 loop_filter",
        "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
        "Xpreset vc tap_lo tap_mid tap_hi 0 0 0 vdd 0 vc_preset",
        *(f"Xfollow{k} vc vc_ring{k} ib_foll{k} vdd 0 vc_follower" for k in range(1, 5)),
        *(f"Cring{k} vc_ring{k} 0 {RING_GATE_F * 1e15:g}f" for k in range(1, 5)),
        *(f"Cw_vc_ring{k} vc_ring{k} 0 10f" for k in range(1, 5)),
        f"Xvco vc_ring2 phase 0 vco_behavioural f_center={fit.f_center:.7g} kvco={fit.kvco:.6g} "
        f"vc_center={fit.vc_center:.6f}",
        f"Xdivider phase fb vdd 0 divider_behavioural ratio={common.RATIO} delay_cycles={fit.delay_cycles:.5f}",
        "Cw_vc vc 0 300f",
        "Cw_fb fb 0 10f",
        "Cw_ref ref 0 5f",
        f".ic v(vc)={vc_start:.6f} v(xfilter.nz)={vc_start:.6f} v(phase)={phase_start:.6f}",
    ]
    return "\n".join(lines)


def tracking_windows(expected_ns, ref_delay_ns, margin_ns=TRACK_MARGIN_NS):
    """Rising and falling windows of each cycle about the edges expected at the PFD, from the ref source's edge.

    EXPECTED_NS holds fb minus ref at the PFD for each cycle, and REF_DELAY_NS
    the ref source's edge to the PFD's ref input.
    """
    half_ns = 0.5e9 / common.F_REF
    windows = []
    for offset in expected_ns:
        early = min(0.0, ref_delay_ns + offset - margin_ns) - TRACK_LEAD_NS
        late = ref_delay_ns + max(0.0, offset + margin_ns)
        windows.append(((early, late + RISING_TAIL_NS), (half_ns + early, half_ns + late + FALLING_TAIL_NS)))
    return windows


def strayed_cycles(data, vdd, expected_ns, margin_ns=TRACK_MARGIN_NS):
    """Cycles whose rising or falling fb edge lies more than MARGIN_NS from its expected offset at the PFD."""
    t = data["time"]
    strayed = set()
    for rising in (True, False):
        ref = edges.crossings(t, data["v(ref)"], vdd / 2, rising=rising)
        fb = edges.crossings(t, data["v(fb)"], vdd / 2, rising=rising)
        ref = ref[ref <= t[-1] - 0.5 / common.F_REF]
        offsets, _ = edges.edge_offsets(ref, fb)
        count = min(offsets.size, len(expected_ns))
        if count < len(expected_ns) - 1:
            raise ValueError(f"{offsets.size} {'rising' if rising else 'falling'} ref edges for "
                             f"{len(expected_ns)} expected offsets")
        error = np.abs(offsets[:count] * 1e9 - np.asarray(expected_ns[:count]))
        strayed.update(np.flatnonzero(error > margin_ns).tolist())
    return sorted(strayed)


def guard(edge_ns, cycles, windows=GUARD_WINDOWS_NS, period_ps=GUARD_PERIOD_PS, ramp_ns=GUARD_RAMP_NS,
          per_cycle=None):
    """The guard node and its capacitor, fine-stepping WINDOWS about the reference edges from EDGE_NS.

    PER_CYCLE, where given, holds each cycle's own windows in place of
    WINDOWS, its last entry serving the cycles after it.
    """
    points = []
    period_ns = 1e9 / common.F_REF
    for cycle in range(cycles + 2):
        if per_cycle is not None:
            windows = per_cycle[min(cycle, len(per_cycle) - 1)]
        for start, stop in windows:
            start_ns, stop_ns = edge_ns + cycle * period_ns + start, edge_ns + cycle * period_ns + stop
            points += [(start_ns - ramp_ns, 0), (start_ns, 1), (stop_ns, 1), (stop_ns + ramp_ns, 0)]
    times = [t for t, _ in points]
    if times[0] <= 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"guard windows {windows} overlap or start before the run")
    pairs = [f"{t:.4f}n {level}" for t, level in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "\n".join(["Vguard_window guard_window 0 PWL(0 0", *(f"+ {row}" for row in rows), "+ )",
                      f"Bguard step_guard 0 V = 2 + sin(6.283185307 * time / {period_ps:g}e-12) * v(guard_window)",
                      "Cguard step_guard 0 1p"])


def settle(bench, fit, vc_start, trim_code, ref_buffer_ns, cycles=common.BEHAVIOURAL_CYCLES, name="behavioural",
           fixed_step_ps=None, allow_unsettled=False, started=None, expected_ps=None):
    """Behavioural loop from a 1 ns phase error for CYCLES reference cycles: lock figures and settling.

    The step is held fine about the reference edges only, or at FIXED_STEP_PS
    throughout where given. EXPECTED_PS, the model's offsets a cycle from the
    step, narrows the fine windows to the edges expected in each cycle. With
    ALLOW_UNSETTLED a run whose offset still moves at its end comes back
    unlocked, with no settling, where it would fail otherwise. STARTED, an
    event, is set once the run has an ngspice slot.
    """
    vdd = bench.vdd
    # fb starts low, four and a half ring cycles before its first rising edge
    lead = 4.5
    phase_start = fit.delay_cycles - common.RATIO / 2 + (common.RATIO / 2 - lead)
    fb_first_ns = lead / common.F_TARGET * 1e9
    ref_first_ns = fb_first_ns - common.PHASE_ERROR_NS - ref_buffer_ns
    # The PFD's latches come out of the operating point in either state, and a
    # latch left set takes the first edge as its own, which slips a cycle. Hold
    # it until 5 ns before the first fb edge, as the transistor runs do.
    hold_release_ns = fb_first_ns - 5.0
    stop_ns = fb_first_ns - common.PHASE_ERROR_NS + (cycles + 0.6) * 1e9 / common.F_REF
    source_edge_ns = ref_first_ns - 0.05
    tracking = expected_ps is not None and fixed_step_ps is None
    expected_ns = None if expected_ps is None else [offset * 1e-3 for offset in expected_ps]

    def run(run_name, per_cycle, after=None):
        if fixed_step_ps is None:
            step_control = guard(source_edge_ns, cycles, per_cycle=per_cycle)
            largest_ps = COARSE_STEP_PS
        else:
            step_control, largest_ps = "", fixed_step_ps
        control = "\n".join([
            f"save {' '.join(SAVED)}",
            f"tran {MAX_STEP_PS:.4g}p {stop_ns:.3f}n 0 {largest_ps:.4g}p",
            f"wrdata {run_name}.dat {' '.join(SAVED)}",
        ])
        deck = [f"* {run_name}: loop with behavioural oscillator and dividers"]
        deck += [f".include {bench.header}", f".include {bench.netlist}"]
        deck += [f".include {path}" for path in BEHAVIOURAL]
        deck += [body(bench, fit, vc_start, trim_code, ref_first_ns, phase_start, hold_release_ns), step_control,
                 common.TRAN_OPTIONS,
                 ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""]
        rundir = bench.workdir / run_name
        cpu_s = bench.run_one("\n".join(deck), rundir, started=after)
        return edges.read_wrdata(rundir / f"{run_name}.dat"), cpu_s

    ref_delay_ns = ref_first_ns - source_edge_ns + ref_buffer_ns
    windows = tracking_windows(expected_ns, ref_delay_ns) if tracking else None
    data, cpu_s = run(name, windows, started)
    strayed = strayed_cycles(data, vdd, expected_ns) if tracking else []
    if strayed:
        data, more = run(f"{name}_fixed", None)
        cpu_s += more
    result = figures(data, vdd, allow_unsettled)
    result.update({"cpu_s": cpu_s, "windows": "tracking" if tracking and not strayed else "fixed",
                   "strayed_cycles": strayed})
    return result


def figures(data, vdd, allow_unsettled=False):
    t = data["time"]
    ring = {"vco": vdd / 2 * (1 + np.sin(2 * np.pi * data["v(phase)"]))}
    lock = edges.lock_figures(t, data["v(ref)"], data["v(fb)"], ring, vdd / 2, common.F_TARGET, 1 / common.F_REF,
                              window_cycles=common.LOCK_WINDOW_CYCLES)
    offsets, times = edges.cycle_offsets(t, data["v(ref)"], data["v(fb)"], vdd / 2, 1 / common.F_REF)
    try:
        settle_cycles = (edges.settling_time(times, offsets, within_ps=common.SETTLE_WITHIN_PS) - times[0]) * common.F_REF
    except ValueError:
        if not allow_unsettled:
            raise
        lock["locked"], settle_cycles = 0, float("nan")
    return {"locked": lock["locked"], "static_phase_error_ps": lock["static_phase_error_ps"],
            "mean_offset_ps": lock["mean_offset_ps"], "offset_spread_ps": lock["offset_spread_ps"],
            "first_offset_ps": offsets[0] * 1e12, "settle_cycles": settle_cycles,
            "offsets_ps": (offsets * 1e12).tolist()}
