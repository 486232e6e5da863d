#!/usr/bin/env python3
"""Fine DAC range of the ring array: frequency at codes 0, 512 and 1023, middle tap."""
import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

CODES = (0, loop.MID_CODE, 1023)


def fine_range(freqs):
    """Range below and above mid-code, as shares of the mid-code frequency."""
    low, mid, high = (freqs[code] for code in CODES)
    if not low < mid < high:
        raise ValueError(f"frequency does not rise with the fine code: {low}, {mid}, {high}")
    return 1 - low / mid, high / mid - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    bench = loop.Bench(args.corner, args.workdir or f"build/fine_range/{args.corner}")
    with concurrent.futures.ThreadPoolExecutor(loop.WORKERS) as pool:
        freqs = dict(zip(CODES, pool.map(lambda code: bench.tune_point(args.band, 0.64, code), CODES)))
    for code in CODES:
        print(f"fine code {code}: {freqs[code] / 1e6:.2f} MHz")
    below, above = fine_range(freqs)
    print(f"range below mid-code {below * 100:.1f} %, above {above * 100:.1f} %")


if __name__ == "__main__":
    main()
