#!/usr/bin/env python3
"""Dump follower of the ring cell: dump against fold, and its peaking from M1's gate to dump."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ringbench  # noqa: E402

# (band, fine code, share of vdd)
POINTS = [(0, 0, 0.50), (0, 512, 0.64), (4, 512, 0.64), (7, 0, 0.50), (7, 1023, 0.50), (7, 1023, 0.78)]
AC_POINTS = [(0, 0, 0.50), (3, 0, 0.64), (7, 1023, 0.78)]


def peaking(freq, response):
    """Largest gain over the low-frequency gain, and where it lies."""
    gain = np.abs(np.asarray(response))
    if gain.size < 10 or not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise ValueError("unusable response")
    k = int(np.argmax(gain))
    return float(gain[k] / gain[0]), float(np.asarray(freq)[k])


def offsets(bench):
    """dump less fold (V) at each of POINTS."""
    vdd = bench.vdd
    stimulus = [f"Vvc vc 0 {POINTS[0][2] * vdd}", ringbench.HOLD]
    stimulus += [f"V{pin} {pin} 0 {level}" for pin, level in ringbench.code_levels(*POINTS[0][:2], vdd).items()]
    control = []
    for index, (band, code, share) in enumerate(POINTS):
        control.append(f"alter Vvc dc = {share * vdd}")
        control += [f"alter V{pin} dc = {level}" for pin, level in ringbench.code_levels(band, code, vdd).items()]
        control += ["op", f"print v(xring.dump)-v(xring.fold) > point{index}.txt"]
    rundir = bench.run("op_follower", "\n".join(stimulus), "\n".join(control), options=ringbench.DC_OPTIONS,
                       divider=False)
    values = []
    for index in range(len(POINTS)):
        match = re.search(r"=\s*(\S+)", (rundir / f"point{index}.txt").read_text())
        if not match:
            raise ValueError(f"no value in point{index}.txt")
        values.append(float(match.group(1)))
    return values


def response(bench, band, code, share):
    """Peaking of dump against M1's gate, with a small current into the gate."""
    vdd = bench.vdd
    stimulus = [f"Vvc vc 0 {share * vdd}", ringbench.HOLD, "Iprobe 0 xring.vin dc 0 ac 1u"]
    stimulus += [f"V{pin} {pin} 0 {level}" for pin, level in ringbench.code_levels(band, code, vdd).items()]
    control = "ac dec 40 1e4 1e10\nwrdata ac.dat vr(xring.dump) vi(xring.dump) vr(xring.vin) vi(xring.vin)"
    rundir = bench.run(f"ac_b{band}_f{code}", "\n".join(stimulus), control, options=".options klu", divider=False)
    table = np.loadtxt(rundir / "ac.dat", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 5:
        raise ValueError(f"unexpected ac table of shape {table.shape}")
    gain = (table[:, 1] + 1j * table[:, 2]) / (table[:, 3] + 1j * table[:, 4])
    return peaking(table[:, 0], gain)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    bench = ringbench.RingBench(args.corner, Path(args.workdir or f"build/ring/follower_{args.corner}"))
    for point, offset in zip(POINTS, offsets(bench)):
        print(f"band {point[0]}, code {point[1]}, {point[2]:.2f} of vdd: dump less fold {offset * 1e3:+.1f} mV")
    for point in AC_POINTS:
        peak, where = response(bench, *point)
        print(f"band {point[0]}, code {point[1]}: peak {peak:.3f} of the low-frequency gain at {where / 1e6:.1f} MHz")


if __name__ == "__main__":
    main()
