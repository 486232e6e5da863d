#!/usr/bin/env python3
"""Frequency and local gain of half of the array against the whole array at the same (band, vc) points."""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

FREQUENCY_LIMIT_PCT = 0.3
GAIN_LIMIT_PCT = 3.0


def frequency_rows(array, half):
    """Difference of the half deck's frequency from the array's at each point, in %."""
    if len(array) != len(half) or not array:
        raise ValueError(f"{len(array)} array points against {len(half)} half points")
    rows = []
    for a, r in zip(array, half):
        if (a.band, round(a.vc, 6)) != (r.band, round(r.vc, 6)):
            raise ValueError(f"array point at band {a.band}, {a.vc} V against half point at band {r.band}, {r.vc} V")
        rows.append({"band": a.band, "vc": a.vc, "array_mhz": a.frequency / 1e6, "half_mhz": r.frequency / 1e6,
                     "error_pct": (r.frequency / a.frequency - 1) * 100})
    return rows


def gain_row(array_pair, half_pair):
    """Local gain of each deck from its pair of runs and the half deck's difference from the array's, in %."""
    array_gain, _ = loop.local_gain(*array_pair)
    half_gain, _ = loop.local_gain(*half_pair)
    return {"band": array_pair[0].band, "vc": (array_pair[0].vc + array_pair[1].vc) / 2,
            "array_mhz_per_v": array_gain / 1e6, "half_mhz_per_v": half_gain / 1e6,
            "error_pct": (half_gain / array_gain - 1) * 100}


def worst(rows):
    return max(rows, key=lambda row: abs(row["error_pct"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default="build/tuning_deck/typical")
    parser.add_argument("--point", action="append", default=[], metavar="BAND:SHARE",
                        help="a frequency point at 40 ns (default 5:0.50 5:0.64 5:0.78 4:0.64)")
    parser.add_argument("--gain", action="append", default=[], metavar="BAND:SHARE",
                        help="a local gain point from two 150 ns runs (default 5:0.63 4:0.72)")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    bench = loop.Bench(args.corner, args.workdir, workers=args.workers)

    def parse(texts, default):
        pairs = [text.split(":") for text in texts or default]
        return [(int(band), float(share) * bench.vdd) for band, share in pairs]

    points = parse(args.point, ["5:0.50", "5:0.64", "5:0.78", "4:0.64"])
    gains = parse(args.gain, ["5:0.63", "4:0.72"])
    specs = [(band, vc, loop.MID_CODE, loop.STEPS_PER_CYCLE, loop.TUNE_STOP_NS, loop.TUNE_CYCLES)
             for band, vc in points]
    pair_specs = [(band, vc + side * loop.GAIN_SPAN_V / 2, loop.MID_CODE, loop.STEPS_PER_CYCLE, loop.GAIN_STOP_NS,
                   loop.GAIN_CYCLES) for band, vc in gains for side in (-1, 1)]
    found = {}
    for deck in ("array", "half"):
        found[deck] = bench.array_points(specs + pair_specs, deck)
    count = len(specs)
    rows = frequency_rows(found["array"][:count], found["half"][:count])
    gain_rows = [gain_row(found["array"][count + 2 * k:count + 2 * k + 2], found["half"][count + 2 * k:count + 2 * k + 2])
                 for k in range(len(gains))]
    cpu = {deck: sum(p.cpu_s for p in points) for deck, points in found.items()}

    for row in rows:
        print(f"band {row['band']}, vc {row['vc']:.4f} V: array {row['array_mhz']:.3f} MHz, half "
              f"{row['half_mhz']:.3f} MHz, {row['error_pct']:+.3f} %")
    for row in gain_rows:
        print(f"band {row['band']}, vc {row['vc']:.4f} V: gain array {row['array_mhz_per_v']:.1f} MHz/V, half "
              f"{row['half_mhz_per_v']:.1f} MHz/V, {row['error_pct']:+.2f} %")
    print(f"cpu: array {cpu['array']:.0f} s, half {cpu['half']:.0f} s")
    frequency_error = worst(rows)["error_pct"]
    gain_error = worst(gain_rows)["error_pct"]
    print(f"worst_frequency_error_pct = {frequency_error:.3f}")
    print(f"worst_gain_error_pct = {gain_error:.2f}")
    Path(args.workdir, "tuning_deck.json").write_text(json.dumps(
        {"frequency": rows, "gain": gain_rows, "cpu_s": cpu}, indent=1))
    if abs(frequency_error) > FREQUENCY_LIMIT_PCT or abs(gain_error) > GAIN_LIMIT_PCT:
        print(f"the half deck misses the array by more than {FREQUENCY_LIMIT_PCT} % in frequency or "
              f"{GAIN_LIMIT_PCT} % in gain")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
