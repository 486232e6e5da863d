#!/usr/bin/env python3
"""Extra phase advance of the ring after fine code changes (review case T3)."""
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ringbench  # noqa: E402
import ringmeasure  # noqa: E402

CHANGES = ((63, 64), (127, 128), (511, 512))
BAND = 4
SHARE = ringbench.TAP_MID
T_CHANGE = 40e-9
T_STOP = 160e-9


def fine_jumps(corner, workdir, changes=CHANGES, band=BAND, share=SHARE, workers=2, load_factor=1.0):
    """Seconds of extra ring phase advance after each code change, keyed "63-64".

    Each change runs twice from the same code, once with the change at
    T_CHANGE and once without, and the advance is the changed run's lead over
    the other beyond what the new steady frequency explains.
    """
    bench = ringbench.RingBench(corner, workdir, load_factor=load_factor)
    first_codes = sorted({first for first, _ in changes})
    currents = dict(zip(first_codes, bench.operating_points([(band, code, share) for code in first_codes],
                                                            name="op_jumps")))
    guess = ringmeasure.GuessFromCurrent(corner)

    def edges(code_from, code_to):
        # both runs of a change take the same time step, so they match exactly before it
        f_guess = 1.02 * guess(currents[code_from], load_factor)
        return bench.code_change(band, share, code_from, code_to, f_guess, T_CHANGE, T_STOP,
                                 name=f"jump_b{band}_{code_from}_{code_to}")

    runs = sorted({(first, first) for first, _ in changes} | set(changes))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        rising = dict(zip(runs, pool.map(lambda pair: edges(*pair), runs)))
    result = {}
    for first, second in changes:
        figures = ringmeasure.phase_advance(rising[(first, first)], rising[(first, second)], T_CHANGE)
        result[f"{first}-{second}"] = figures
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    workdir = Path(args.workdir or f"build/ring/jumps_{args.corner}")
    result = fine_jumps(args.corner, workdir, workers=args.workers)
    for key, figures in result.items():
        print(f"code change {key}: extra advance {figures['advance_s'] * 1e12:.2f} ps, "
              f"frequency step {figures['step'] * 100:.4f} %, line misfit {figures['misfit_s'] * 1e12:.2f} ps")
    print(f"ngspice cpu {ringmeasure.child_cpu_seconds():.0f} s")
    (workdir / "jumps.json").write_text(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
