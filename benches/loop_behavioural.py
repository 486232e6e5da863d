#!/usr/bin/env python3
"""Loop with the behavioural oscillator and dividers around the transistor pump path."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

PUMP_PATH = ["bias_gen", "ref_buffer", "pfd", "charge_pump", "loop_filter"]
BEHAVIOURAL = [spice.ROOT / "cells/behavioural/vco_behavioural.spice",
               spice.ROOT / "cells/behavioural/divider_behavioural.spice"]


def fit_line(curve, vdd):
    """Frequency and gain at the middle of the inner window, from the tuning curve."""
    shares, freqs = (np.array(x) for x in zip(*curve))
    volts = shares * vdd
    inner = (shares >= 0.56) & (shares <= 0.72)
    slope, offset = np.polyfit(volts[inner], freqs[inner], 1)
    vc_center = 0.64 * vdd
    return slope * vc_center + offset, slope, vc_center


def run(bench, f_center, kvco, vc_center, vc_preset, stop_ns, delay_cycles=0.0):
    vdd = bench.vdd
    ratio = loop.RATIO
    period_ns = 1e9 / loop.F_REF
    # fb falls at the start and first rises when the phase reaches zero, half a
    # feedback period later; ref leads that edge by the phase error
    phase_start = -ratio / 2
    fb_first_ns = ratio / 2 / loop.F_TARGET * 1e9
    ref_first_ns = fb_first_ns - loop.PHASE_ERROR_NS
    body = "\n".join([
        f"Vsupply vdd 0 {vdd}",
        f"Vref ref_source 0 PULSE(0 {vdd} {ref_first_ns - 0.05:.4f}n 100p 100p {period_ns / 2 - 0.1:.4f}n {period_ns}n)",
        "Rref_source ref_source ref_clk 1k",
        "Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp vdd 0 bias_gen",
        *(f"Xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
          for name in ["ib_ring1", "ib_ring2", "ib_ring3", "ib_ring4", "ib_foll1", "ib_foll2", "ib_foll3",
                       "ib_foll4", "ib_comp"]),
        "Xref ref_clk ref vdd 0 ref_buffer",
        "Xpfd ref fb 0 up upb dn dnb vdd 0 pfd",
        # pump trim code 3, as in the transistor loop
        "Xpump up upb dn dnb vc ib_pump trim0 trim0 0 vdd 0 charge_pump",
        f"Vtrim0 trim0 0 {vdd}",
        "Xfilter vc 0 loop_filter",
        "Cw_vc vc 0 300f",
        f"Xvco vc phase clk vdd 0 vco_behavioural f_center={f_center:.6g} kvco={kvco:.6g} vc_center={vc_center:.5f}",
        f"Xdivider phase fb vdd 0 divider_behavioural ratio={ratio} delay_cycles={delay_cycles:.4f}",
        "Cw_fb fb 0 20f",
        f".ic v(vc)={vc_preset:.5f} v(xfilter.nz)={vc_preset:.5f} v(phase)={phase_start:.6f}",
    ])
    control = "\n".join([
        f"tran {bench.step():.4g} {stop_ns}n",
        "wrdata behavioural.dat v(ref) v(fb) v(clk) v(vc)",
    ])
    rundir = bench.workdir / "behavioural"
    deck = ["* loop with behavioural oscillator"]
    deck += [f".include {bench.header}"]
    deck += [f".include {path}" for path in spice.cell_files(PUMP_PATH) + BEHAVIOURAL]
    deck += [body, ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", control,
             ".endc", ".end", ""]
    spice.run("\n".join(deck), rundir)
    data = edges.read_wrdata(rundir / "behavioural.dat")
    figures = edges.lock_figures(data["time"], data["v(ref)"], data["v(fb)"], {"vco": data["v(clk)"]},
                                 vdd / 2, loop.F_TARGET, 1 / loop.F_REF,
                                 window_cycles=loop.LOCK_WINDOW_CYCLES)
    return figures, data


def settling_time(data, vdd, within_ps=10.0):
    """Time after which the PFD offset stays within a band of its final value."""
    ref = edges.crossings(data["time"], data["v(ref)"], vdd / 2)
    fb = edges.crossings(data["time"], data["v(fb)"], vdd / 2)
    offsets, times = edges.edge_offsets(ref[:-1], fb)
    final = np.mean(offsets[-10:])
    outside = np.nonzero(np.abs(offsets - final) * 1e12 > within_ps)[0]
    return times[outside[-1] + 1] if len(outside) else times[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--stop-ns", type=float, default=2000.0)
    args = parser.parse_args()
    bench = loop.Bench(args.corner, args.workdir or f"build/loop_behavioural/{args.corner}")
    band, _, curve = bench.tuning()
    f_center, kvco, vc_center = fit_line(curve, bench.vdd)
    vc_preset = vc_center + (loop.F_TARGET - f_center) / kvco
    print(f"fitted at {args.corner}: band {band}, {f_center / 1e6:.1f} MHz at {vc_center:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, preset {vc_preset:.4f} V")
    figures, data = run(bench, f_center, kvco, vc_center, vc_preset, args.stop_ns)
    print(f"settled to within 10 ps at {settling_time(data, bench.vdd) * 1e9:.0f} ns; "
          f"offset spread {figures['offset_spread_ps']:.2f} ps over the last {loop.LOCK_WINDOW_CYCLES} cycles")
    print(f"locked = {int(figures['locked'])}")
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.2f}")


if __name__ == "__main__":
    main()
