#!/usr/bin/env python3
"""Ring bench: band coverage, band overlap and fine step of one inner ring at one corner."""
import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ringbench  # noqa: E402
import ringmeasure  # noqa: E402

WORKERS = int(os.environ.get("RING_WORKERS", "3"))
BANDS = ringbench.BANDS
TOP = BANDS - 1
MID = ringbench.TAP_MID
MID_CODE = ringbench.MID_CODE
# codes with every binary bit off, so a wrong binary weight cannot bend the smooth fit
STEP_CODES = [0, 128, 256, 512, 768, 896]
REFERENCE_BAND = TOP

# transients, as (band, share of vdd, fine code)
# The band rows take their own states. The rest span every current that the
# figures convert, and the two code changes confirm the conversion.
LOW_STATE = (0, ringbench.TAP_LO, MID_CODE)
HIGH_STATE = (TOP, ringbench.TAP_HI, MID_CODE)
BOTTOM_SHARE = 0.60
PAIRS = [((0, MID, 0), (0, MID, 1)), ((3, MID, 511), (3, MID, 512))]
# The ring's frequency bends most at low current, so one state lies below
# the lowest current of a figure, so that no figure rests on the end slope of
# the conversion. At tap_lo and code 0 the ring no longer swings rail to rail
# at the slow corner, so that state sits at 0.60 of vdd. The bands overlap least at the bottom, so the edges of bands
# 0 and 1 that meet there are run as they are.
STATES = [(0, BOTTOM_SHARE, 0), (0, MID, 0), (0, MID, 1), LOW_STATE, (0, ringbench.TAP_HI, MID_CODE),
          (1, ringbench.TAP_LO, MID_CODE), (2, MID, MID_CODE), (3, MID, 511), (3, MID, 512),
          (5, MID, MID_CODE), HIGH_STATE, (TOP, MID, 1023)]
EDGE_SHARES = (ringbench.TAP_LO, ringbench.TAP_HI)

# The conversion must reproduce each confirming code change's transient step
# to within this share of the step, or the bench fails.
CONFIRM_TOLERANCE = 0.10
# A pair's step is the difference of two reads, and a shorter window or
# settling time moves it by 2 to 12 % at one corner or another, so the pairs
# keep 16 cycles. The other states read within 0.013 % of their 12-cycle
# windows from 8 at every corner (Loop transient slower than planned, section
# Ring bench cut).
PAIR_CYCLES = 16
CYCLES = 8
# The masters settle in about 12 ring cycles after start-up. At the window's
# edges a read after 8 is still moving.
SETTLE_CYCLES = 12
# Transients share an ngspice run in groups of about this many, which saves
# the netlist expansion of all but one and keeps WORKERS runs side by side.
GROUP = 3
# drift at fixed codes, band nearest 600 MHz, mid-code and the middle tap
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_TARGET = 600e6
# Away from the corner's own temperature the masters take longer to settle.
# After 20 cycles an 8-cycle read lies within 0.014 % of one after 40 at -40
# and 125 C (run-length study, typical).
DRIFT_SETTLE_CYCLES = 20
# At a fixed current the ring runs 0.13 to 0.21 % a kelvin faster when hot
# (the corners' drift runs of 319cf76). The drift guess takes a figure near the
# lower end, since its 5 % margin covers the rest either way.
DRIFT_GUESS_PER_K = 0.0017
GUESS_MARGIN = 1.05
# Kvco of the drift band at mid-code, two control voltages about the middle tap
KVCO_TEMPS = (-40.0, 27.0, 125.0)
KVCO_SHARES = (0.60, 0.68)
# fine filter: one band and 128 fine codes up at once, the ring held
FILTER_FROM, FILTER_TO = (3, 448), (4, 576)
# First time constants, the landed cell's at typical. A run whose fit finds
# another is sized again from the fit, so a cell with another filter costs
# a rerun, not a wrong figure.
FILTER_TAU_GUESS = {1: 25e-9, 0: 0.8e-6}
FILTER_RUN_TAUS = 10
FILTER_STEPS_PER_TAU = 50
FILTER_LEAD_STEPS = 10
# The first nanosecond holds the band step and the switching, which settle
# faster than any filter.
FILTER_SKIP_S = 1e-9
FILTER_SPANS = 6
FILTER_POINTS = 20
# At typical the landed cell's current misses one exponential by 2.0 % rms
# with fine_fast high, where a component of a few nanoseconds and a tail of
# 0.4 % of the step at 200 ns sit beside the filter, and by 0.45 % with it low.
FILTER_MISFIT = 0.05


def edge_state(band, side):
    """The transient state at one edge of a band's window, side 0 low and 1 high."""
    return (band, EDGE_SHARES[side], MID_CODE)


class Bench(ringbench.RingBench):

    def carry_pairs(self):
        """Ring current at every code of a carry pair in the reference band, middle tap."""
        codes = ringmeasure.carry_codes()
        return dict(zip(codes, self.operating_points([(REFERENCE_BAND, code, MID) for code in codes],
                                                     name="op_carries")))

    def band_points(self):
        """Ring current on a coarse code grid of every band (middle tap), and at each window edge that no transient gives.

        Returns the grid and {(band, side): current}.
        """
        points = [(band, code, MID) for band in range(BANDS) for code in STEP_CODES]
        edges = [(band, side) for band in range(BANDS) for side in range(2) if edge_state(band, side) not in STATES]
        points += [(band, MID_CODE, EDGE_SHARES[side]) for band, side in edges]
        values = np.array(self.operating_points(points, name="op_bands"))
        coarse = values[:BANDS * len(STEP_CODES)].reshape(BANDS, len(STEP_CODES))
        return coarse, dict(zip(edges, values[BANDS * len(STEP_CODES):]))

    def state_currents(self):
        points = [(band, code, share) for band, share, code in STATES]
        return dict(zip(STATES, self.operating_points(points, name="op_states")))


def drift_guess(fit, current, temp, corner_temp, fallback):
    """A frequency a little above the ring's at another temperature.

    It is the corner's own conversion at that current, moved by the
    temperature, or fallback(current) where the current lies outside the
    conversion. Like GuessFromCurrent it sets time steps and run lengths only.
    """
    try:
        base = float(fit(current))
    except ValueError:
        base = fallback(current) / GUESS_MARGIN
    return GUESS_MARGIN * base * np.exp(DRIFT_GUESS_PER_K * (temp - corner_temp))


def drift(corner, workdir, band, fit, load_factor=1.0, plan=None):
    """Current and frequency of one band at mid-code at each temperature and share of vdd.

    Every run takes the corner's process and supply. plan maps each
    temperature to its shares of vdd, by default the middle tap at both ends
    of DRIFT_TEMPS. Each temperature takes one ngspice run of operating points
    and one of transients. Returns {temp: {share: (current, frequency)}}.
    """
    plan = plan or {temp: (MID,) for temp in DRIFT_TEMPS}
    guess = ringmeasure.GuessFromCurrent(corner, margin=GUESS_MARGIN)
    corner_temp = float(ringbench.spice.corner_settings(corner)["temp"])

    def run(temp):
        shares = plan[temp]
        bench = Bench(corner, Path(workdir) / f"drift_t{temp:g}", temp=temp, load_factor=load_factor)
        currents = bench.operating_points([(band, MID_CODE, share) for share in shares], name="op_drift")
        runs = []
        for share, current in zip(shares, currents):
            f_guess = drift_guess(fit, current, temp, corner_temp, lambda i: guess(i, load_factor))
            runs.append((band, MID_CODE, share, f_guess, CYCLES, 1e9 * DRIFT_SETTLE_CYCLES / f_guess,
                         f"tran_b{band}_{int(round(share * 100))}"))
        frequencies = bench.frequencies(runs, name=f"trans_b{band}")
        return dict(zip(shares, zip(currents, frequencies)))

    temps = list(plan)
    with concurrent.futures.ThreadPoolExecutor(min(WORKERS, len(temps))) as pool:
        return dict(zip(temps, pool.map(run, temps)))


def drift_plan(moved, temp):
    """Shares of vdd to run at each temperature.

    These are the drift and Kvco states, and the current exponent's pair at
    the run's own temperature. A run whose temperature a row moved takes that
    pair alone.
    """
    plan = {} if moved else {t: (MID,) + KVCO_SHARES for t in KVCO_TEMPS}
    plan[temp] = tuple(dict.fromkeys(plan.get(temp, ()) + KVCO_SHARES))
    return plan


def kvco_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def filter_fit(bench, fine_fast, tau_guess, attempts=3):
    """One exponential through the held ring's current after the band and fine code step.

    The run is sized in time constants of tau_guess. A run whose fit finds it
    too short or too coarse for the time constant runs again from that fit.
    """
    step = tau_guess / FILTER_STEPS_PER_TAU
    t_change = FILTER_LEAD_STEPS * step
    stop = t_change + FILTER_RUN_TAUS * tau_guess
    t, current = bench.held_code_step(FILTER_FROM, FILTER_TO, MID, fine_fast, step, t_change, stop,
                                      name=f"filter_fast{fine_fast}")
    fit = ringmeasure.exponential_fit(t, current, t_change, FILTER_SKIP_S)
    if attempts > 1 and (fit["span"] < FILTER_SPANS * fit["tau"] or fit["points"] < FILTER_POINTS):
        return filter_fit(bench, fine_fast, fit["tau"], attempts - 1)
    return ringmeasure.settled_exponential(t, current, t_change, FILTER_SKIP_S, FILTER_SPANS, FILTER_MISFIT,
                                           FILTER_POINTS)


def groups(items, costs, size=GROUP):
    """Items in groups of at most `size`, their summed costs as even as the longest first allows, each in its given order."""
    if len(items) != len(costs) or not items:
        raise ValueError("need one cost an item, and an item")
    count = -(-len(items) // size)
    bins = [[] for _ in range(count)]
    totals = [0.0] * count
    for index in sorted(range(len(items)), key=lambda k: -costs[k]):
        open_bins = [b for b in range(count) if len(bins[b]) < size]
        target = min(open_bins, key=lambda b: (totals[b], b))
        bins[target].append(index)
        totals[target] += costs[index]
    return [[items[k] for k in sorted(members)] for members in bins]


def temperature_moved(corner):
    """Whether a row's `at` moved this run off its locked corner's temperature."""
    locked = ringbench.spice.corners().get(corner)
    return locked is not None and ringbench.spice.corner_settings(corner)["temp"] != locked["temp"]


def confirm_pairs(fit, currents, measured, pairs=PAIRS):
    """Each pair's transient step against the step the conversion gives from its currents."""
    rows = []
    for first, second in pairs:
        measured_step = measured[second] / measured[first] - 1
        if measured_step == 0:
            raise ValueError(f"no frequency step from {first} to {second}")
        predicted_step = float(fit(currents[second]) / fit(currents[first]) - 1)
        rows.append((first, second, measured_step, predicted_step, abs(predicted_step / measured_step - 1)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--load-factor", type=float, default=1.0,
                        help="scale of the ring cell's own wire loads")
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/ring/{args.corner}")
    started = time.time()
    bench = Bench(args.corner, workdir, load_factor=args.load_factor)
    currents = bench.state_currents()
    guess = ringmeasure.GuessFromCurrent(bench.corner, margin=GUESS_MARGIN, temp=bench.temp)

    def transient(state):
        band, share, code = state
        cycles = PAIR_CYCLES if any(state in pair for pair in PAIRS) else CYCLES
        f_guess = guess(currents[state], args.load_factor)
        return (band, code, share, f_guess, cycles, SETTLE_CYCLES * 1e9 / f_guess,
                f"tran_b{band}_{int(round(share * 100))}_f{code}")

    runs = {state: transient(state) for state in STATES}
    # every state settles alike, so a run's length follows its window
    tran_groups = groups(STATES, [runs[state][4] for state in STATES])

    def group_frequencies(group):
        return bench.frequencies([runs[state] for state in group], name="trans_" + "_".join(
            runs[state][6].removeprefix("tran_") for state in group))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        pairs_job = pool.submit(bench.carry_pairs)
        bands_job = pool.submit(bench.band_points)
        tran_jobs = [(group, pool.submit(group_frequencies, group)) for group in tran_groups]
        filter_jobs = {fine_fast: pool.submit(filter_fit, bench, fine_fast, FILTER_TAU_GUESS[fine_fast])
                       for fine_fast in (1, 0)}
        pair_currents, (coarse, edges) = pairs_job.result(), bands_job.result()
        measured = {state: f for group, job in tran_jobs for state, f in zip(group, job.result())}
    measured = {state: measured[state] for state in STATES}

    fit = ringmeasure.Conversion([currents[s] for s in STATES], [measured[s] for s in STATES])

    # band rows, with every edge that has a transient of its own taken from it
    spans = np.array([[measured[edge_state(band, side)] if edge_state(band, side) in measured
                       else float(fit(edges[(band, side)])) for side in range(2)] for band in range(BANDS)])
    band_low, band_high, overlap, overlap_at = ringmeasure.band_figures(spans)

    # fine steps at the middle tap, every code of every band
    # A confirming pair's own transient step counts too, because the
    # conversion is good to a few percent of a step at the lowest currents.
    # Where the DAC's current bends away from a smooth curve (its switches
    # starve at ss and -40 C) the carry pairs no longer stand for every code,
    # so the fine step is left unmeasured and its row fails, and the band rows
    # are still printed.
    try:
        reference, reference_steps = ringmeasure.code_steps(pair_currents, STEP_CODES, coarse[REFERENCE_BAND])
        smooth, steps = ringmeasure.band_steps(reference, reference_steps, coarse, STEP_CODES, REFERENCE_BAND)
    except ValueError as error:
        worst, unmeasured = None, str(error)
    else:
        worst = (0.0, 0, 0)
        for band in range(BANDS):
            step, code = ringmeasure.worst_converted_step(fit, smooth[band], steps[band])
            if step > worst[0]:
                worst = (step, band, code)
        for first, second in PAIRS:
            step = 100 * abs(measured[second] / measured[first] - 1)
            if step > worst[0]:
                worst = (step, first[0], first[2])

    mid_frequencies = fit(coarse[:, STEP_CODES.index(MID_CODE)])
    drift_band = ringmeasure.nearest_band(mid_frequencies, DRIFT_TARGET)
    # The drift and Kvco runs take the corner's process and supply at three
    # temperatures, so a run whose temperature a row moved would repeat the corner's.
    moved = temperature_moved(args.corner)
    states = drift(args.corner, workdir, drift_band, fit, args.load_factor, drift_plan(moved, bench.temp))
    figures, failures = [], {}
    own = [states[bench.temp][share] for share in KVCO_SHARES]
    try:
        figures.append(("current_exponent", ringmeasure.current_exponent(*own), ".4f"))
    except ValueError as error:
        failures["current_exponent"] = str(error)
    drift_frequencies, ratio, gains = {}, None, {}
    if not moved:
        drift_frequencies = {temp: states[temp][MID][1] for temp in DRIFT_TEMPS}
        ratio = ringmeasure.drift_ratio(drift_frequencies[DRIFT_TEMPS[0]], drift_frequencies[DRIFT_TEMPS[1]])
        try:
            gains = {temp: ringmeasure.frequency_slope(*[(share * bench.vdd, states[temp][share][1])
                                                         for share in KVCO_SHARES]) for temp in KVCO_TEMPS}
            spread = ringmeasure.gain_spread([gains[temp] for temp in KVCO_TEMPS],
                                             [states[temp][MID][1] for temp in KVCO_TEMPS])
        except ValueError as error:
            gains, failures["kvco"] = {}, str(error)
        else:
            figures += [(f"kvco_{kvco_label(temp)}_mhz_per_v", gains[temp] / 1e6, ".2f") for temp in KVCO_TEMPS]
            figures.append(("kvco_over_f_spread", spread, ".4f"))

    # fine filter, fine_fast high and low
    filters = {}
    for fine_fast, job in filter_jobs.items():
        try:
            filters[fine_fast] = job.result()
        except ValueError as error:
            failures[f"filter with fine_fast {'high' if fine_fast else 'low'}"] = str(error)
    if 1 in filters:
        figures.append(("fast_filter_tau_ns", filters[1]["tau"] * 1e9, ".2f"))
    if 0 in filters:
        figures.append(("filter_tau_us", filters[0]["tau"] * 1e6, ".4f"))

    confirm = confirm_pairs(fit, currents, measured)
    cpu_s = ringmeasure.child_cpu_seconds()
    summary = {
        "corner": args.corner, "load_factor": args.load_factor, "vdd": bench.vdd,
        "band_spans_mhz": (spans / 1e6).tolist(),
        "worst_step": {"pct": worst[0], "band": worst[1], "code": worst[2]} if worst else unmeasured,
        "conversion": [[list(s), currents[s], measured[s]] for s in STATES],
        "conversion_leave_one_out_pct": 100 * fit.leave_one_out(),
        "confirm": [[list(a), list(b), m, p, e] for a, b, m, p, e in confirm],
        "carry_pairs": {str(code): current for code, current in pair_currents.items()},
        "drift": {"band": drift_band, "frequencies_hz": {f"{k:g}": v for k, v in drift_frequencies.items()},
                  "ratio": ratio},
        "drift_states": {f"{temp:g}": {f"{share:g}": list(values) for share, values in by_share.items()}
                         for temp, by_share in states.items()},
        "kvco_hz_per_v": {f"{temp:g}": gain for temp, gain in gains.items()},
        "filter": {("fine_fast_high" if fine_fast else "fine_fast_low"): fit for fine_fast, fit in filters.items()},
        "figures": {name: value for name, value, _ in figures},
        "not_measured": failures,
        "wall_s": time.time() - started, "cpu_s": cpu_s,
        "run_cpu_s": {name: cpu for name, (cpu, _, _) in ringbench.spice.ledger_stages(workdir, depth=2).items()},
    }
    (workdir / "summary.json").write_text(json.dumps(summary, indent=1))

    for band in range(BANDS):
        print(f"band {band}: {spans[band, 0] / 1e6:.1f} to {spans[band, 1] / 1e6:.1f} MHz")
    print(f"conversion: {len(STATES)} transients, worst leave-one-out error {fit.leave_one_out() * 100:.2f} %")
    for first, second, m, p, e in confirm:
        print(f"confirming {first} to {second}: transient step {m * 100:.4f} %, "
              f"converted {p * 100:.4f} %, off by {e * 100:.1f} % of the step")
    if worst:
        print(f"worst fine step in band {worst[1]} from code {worst[2]}")
    else:
        print(f"fine step not measured: {unmeasured}", file=sys.stderr)
    print(f"smallest overlap between bands {overlap_at} and {overlap_at + 1}")
    if ratio is None:
        print(f"drift and Kvco not run: the temperature was moved off the {args.corner} corner's, "
              "whose run gives them")
    else:
        print(f"drift of band {drift_band}: " + ", ".join(f"{f / 1e6:.2f} MHz at {temp:g} C"
                                                        for temp, f in drift_frequencies.items()))
    if gains:
        print(f"Kvco of band {drift_band} from {KVCO_SHARES[0]:.2f} to {KVCO_SHARES[1]:.2f} of vdd: " + ", ".join(
            f"{gains[temp] / 1e6:.1f} MHz/V at {states[temp][MID][1] / 1e6:.2f} MHz, {temp:g} C"
            for temp in KVCO_TEMPS))
    (current_low, f_low), (current_high, f_high) = own
    print(f"current exponent of band {drift_band} at {bench.temp:g} C: {current_low * 1e6:.3f} to "
          f"{current_high * 1e6:.3f} uA, {f_low / 1e6:.2f} to {f_high / 1e6:.2f} MHz")
    for fine_fast, found in filters.items():
        print(f"ring current from band {FILTER_FROM[0]} code {FILTER_FROM[1]} to band {FILTER_TO[0]} code "
              f"{FILTER_TO[1]}, fine_fast {'high' if fine_fast else 'low'}: "
              f"time constant {found['tau'] * 1e9:.2f} ns, one exponential off by {found['misfit']:.2%} rms")
    for name, reason in failures.items():
        print(f"{name} not measured: {reason}", file=sys.stderr)
    print(f"ngspice cpu {cpu_s:.0f} s, wall {summary['wall_s']:.0f} s")
    bad = [row for row in confirm if row[4] > CONFIRM_TOLERANCE]
    if bad:
        print(f"conversion not confirmed within {CONFIRM_TOLERANCE * 100:.0f} % of the step", file=sys.stderr)
        sys.exit(1)
    print(f"band_low_mhz = {band_low / 1e6:.2f}")
    print(f"band_high_mhz = {band_high / 1e6:.2f}")
    print(f"band_overlap_pct = {overlap:.2f}")
    if worst:
        print(f"fine_step_pct = {worst[0]:.4f}")
    if ratio is not None:
        print(f"drift_ratio = {ratio:.4f}")
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
