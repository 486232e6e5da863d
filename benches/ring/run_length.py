#!/usr/bin/env python3
"""The ring bench's frequency read against its settling time, from one long transient a state."""
import argparse
import concurrent.futures
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import edges  # noqa: E402
import ringbench  # noqa: E402
import ringmeasure  # noqa: E402
from run import Bench, CYCLES, PAIR_CYCLES, PAIRS  # noqa: E402

MID = ringbench.TAP_MID
# the lowest state, a pair's first state and the top band's edge, then the edges where bands 0 and 1 meet
STATES = [(0, 0.60, 0), (0, MID, 0), (7, ringbench.TAP_HI, ringbench.MID_CODE)]
EDGE_STATES = [(0, ringbench.TAP_LO, ringbench.MID_CODE), (0, ringbench.TAP_HI, ringbench.MID_CODE),
               (1, ringbench.TAP_LO, ringbench.MID_CODE)]
SETTLES = (4, 6, 8, 10, 12, 16, 20, 30, 40)


def study(corner, workdir, state, cycles, settles=SETTLES, temp=None, steps_per_cycle=100):
    """(settle cycles, frequency, drift, share off the longest read) for one state."""
    band, share, code = state
    bench = Bench(corner, Path(workdir) / (f"t{temp:g}" if temp is not None else "corner"), temp=temp)
    current = bench.operating_points([(band, code, share)], name=f"op_b{band}_{int(round(share * 100))}_f{code}")[0]
    f_guess = ringmeasure.GuessFromCurrent(corner)(current)

    # Off the corner's temperature the guess can lie below the ring, so a short first run sets the step.
    name = f"long_b{band}_{int(round(share * 100))}_f{code}"
    if temp is not None:
        f_ring = bench.frequency(band, code, share, f_guess=f_guess, cycles=cycles, settle_ns=1e9 * 12 / f_guess,
                                 name=name + "_rough")
        f_guess = max(f_guess, 1.05 * f_ring)
    step = 1 / (f_guess * steps_per_cycle)
    stimulus = bench.fixed_stimulus(band, code, share)
    stops = [settle / f_guess + 1.15 * (cycles + 2) / f_guess for settle in settles]
    _, data, _ = bench.out_transient(name, stimulus, step, float(f"{max(stops) + 1 / f_guess:.5g}"), "tran.dat")
    rows = ringmeasure.frequency_by_stop(data["time"], data["v(out)"], bench.vdd / 2, cycles, stops)
    final = rows[-1][1]
    return [(settle, f, drift, None if f is None or final is None else f / final - 1)
            for settle, (_, f, drift) in zip(settles, rows)]


def reread(rundir, window, settle_share, pair_window=None, saved_cycles=12, saved_pair_cycles=16,
           steps_per_cycle=100):
    """A saved ring bench run's transients read again as runs with another window and settling time would read them.

    The run is one of the bench before its transients shared ngspice runs,
    one folder a state with its deck and tran.dat (CI of 319cf76). The saved runs took saved_cycles (saved_pair_cycles for the confirming
    pairs) after their settling time. The new run keeps the saved time step,
    settles for settle_share of the saved time and reads `window` cycles
    (pair_window for the pairs, by default their saved length), and
    its read is the first part of the saved run up to its own stop. Returns
    {state: (frequency or None where still moving or too short, window drift,
    saved frequency)}.
    """
    rundir = Path(rundir)
    summary = json.loads((rundir / "summary.json").read_text())
    paired = {tuple(state) for pair in PAIRS for state in pair}
    rows = {}
    for state, _, saved in summary["conversion"]:
        band, share, code = state
        name = f"tran_b{band}_{int(round(share * 100))}_f{code}"
        match = re.search(r"^tran (\S+) (\S+)", (rundir / name / "deck.spice").read_text(), flags=re.M)
        if not match:
            raise ValueError(f"{name}: no tran line in its deck")
        step, stop = float(match.group(1)), float(match.group(2))
        f_guess = 1 / (step * steps_per_cycle)
        if tuple(state) in paired:
            cycles, use = saved_pair_cycles, pair_window or saved_pair_cycles
        else:
            cycles, use = saved_cycles, window
        settle = (stop - 1.15 * (cycles + 2) / f_guess) * settle_share
        data = edges.read_wrdata(rundir / name / "tran.dat")
        # the saved stop was printed to five digits, so the new one stops at the run's end at most
        new_stop = min(float(f"{settle + 1.15 * (use + 2) / f_guess:.5g}"), data["time"][-1])
        kept = data["time"] <= new_stop
        rising = edges.crossings(data["time"][kept], data["v(out)"][kept], summary["vdd"] / 2)
        if rising[rising >= settle].size < use + 1:
            rows[tuple(state)] = (None, None, saved)
            continue
        (_, frequency, drift), = ringmeasure.frequency_by_stop(data["time"], data["v(out)"], summary["vdd"] / 2,
                                                               use, [new_stop])
        rows[tuple(state)] = (frequency, drift, saved)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--drift", action="store_true", help="band 4 at -40 and 125 C instead of the corner's states")
    parser.add_argument("--edges", action="store_true", help="the edges of bands 0 and 1 instead")
    parser.add_argument("--cycles", type=int, default=None, help="window length instead of the bench's own")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--saved", help="a ring bench run's folder to read again instead of running")
    parser.add_argument("--window", type=int, default=CYCLES, help="with --saved: cycles read outside the pairs")
    parser.add_argument("--settle-share", type=float, default=1.0, help="with --saved: share of the saved settling")
    parser.add_argument("--pair-window", type=int, default=None, help="with --saved: cycles read in the pairs")
    args = parser.parse_args()
    if args.saved:
        rows = reread(args.saved, args.window, args.settle_share, args.pair_window)
        for state, (f, drift, saved) in rows.items():
            read = ("too short" if drift is None else f"moving by {drift * 100:.3f} %") if f is None else \
                f"{(f / saved - 1) * 100:+.4f} % off the saved read, window drift {drift * 100:.3f} %"
            print(f"{state}: {read}")
        for first, second in PAIRS:
            (f1, _, s1), (f2, _, s2) = rows[first], rows[second]
            if f1 is None or f2 is None:
                print(f"pair {first} to {second}: not read")
            else:
                print(f"pair {first} to {second}: step {(f2 / f1 - 1) * 100:.4f} %, saved {(s2 / s1 - 1) * 100:.4f} %, "
                      f"{((f2 / f1 - 1) / (s2 / s1 - 1) - 1) * 100:+.2f} % of the step")
        return
    workdir = Path(args.workdir or f"build/ring/run_length_{args.corner}")
    if args.drift:
        jobs = [((4, MID, ringbench.MID_CODE), CYCLES, temp) for temp in (-40.0, 125.0)]
    else:
        jobs = [(state, PAIR_CYCLES if state == (0, MID, 0) else CYCLES, None)
                for state in (EDGE_STATES if args.edges else STATES)]
    if args.cycles:
        jobs = [(state, args.cycles, temp) for state, _, temp in jobs]
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: study(args.corner, workdir, job[0], job[1], temp=job[2]), jobs))
    table = {}
    for (state, cycles, temp), rows in zip(jobs, results):
        label = f"{state} {cycles} cycles" + (f" at {temp:g} C" if temp is not None else "")
        table[label] = rows
        print(label)
        for settle, f, drift, off in rows:
            read = "moving" if f is None else f"{f / 1e6:.4f} MHz, {off * 100:+.4f} % off the longest"
            print(f"  settle {settle:3d} cycles: {read}, window drift "
                  f"{'-' if drift is None else f'{drift * 100:.4f} %'}")
    (workdir / "run_length.json").write_text(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
