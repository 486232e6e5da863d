#!/usr/bin/env python3
"""Clock buffer delay spread under mismatch and its shift at 10 % low supply, from a real ring edge."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import edges  # noqa: E402
import run_array  # noqa: E402
import spice  # noqa: E402

BUFFERS = 16
SOURCE_OHM = 50
START_NS, STOP_NS = 3.0, 27.0


def ring_edge(waves_path, node="v(xarray.out2)", length_ns=30.0):
    """Time and voltage of a ring node over the last `length_ns` of an array run, from zero."""
    data = edges.read_wrdata(waves_path)
    if node not in data:
        raise ValueError(f"{waves_path}: no column {node}")
    t = data["time"]
    keep = t >= t[-1] - length_ns * 1e-9
    if t[-1] - t[0] < length_ns * 1e-9:
        raise ValueError(f"{waves_path}: run shorter than {length_ns} ns")
    return t[keep] - t[keep][0], data[node][keep]


def split_supply(text):
    """The clock_buffer netlist with its first stage on a supply pin of its own, vdd_first."""
    split = text.replace(".subckt clock_buffer in out vdd vss", ".subckt clock_buffer in out vdd vss vdd_first")
    split = split.replace("XP1 mid in vdd vdd", "XP1 mid in vdd_first vdd_first")
    if split.count("vdd_first") != 3:
        raise ValueError("clock_buffer changed; its first-stage PMOS was not found")
    return split


def deck(header, cells, t, v, supply, first_supply=None):
    points = " ".join(f"{a:.5e} {b:.5f}" for a, b in zip(t, v))
    lines = ["* clock buffer delay", f".include {header}", f".include {cells}",
             f"Vsupply vdd 0 {supply}", f"Vring ring_source 0 PWL({points})"]
    pins = "vdd 0"
    if first_supply is not None:
        lines.append(f"Vsupply_first vdd_first 0 {first_supply}")
        pins = "vdd 0 vdd_first"
    # each buffer has its own source resistor, as each sits at its own ring node
    for k in range(BUFFERS):
        lines += [f"Rsource{k} ring_source in{k} {SOURCE_OHM}",
                  f"Xbuffer{k} in{k} out{k} {pins} clock_buffer", f"Cload{k} out{k} 0 100f"]
    saved = "v(ring_source) " + " ".join(f"v(out{k})" for k in range(BUFFERS))
    lines += [".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {t[-1] * 1e9:.2f}n 0 10p", f"wrdata delay.dat {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def delays(path, supply, vdd):
    """Mean delay of each buffer from the ring node at vdd/2 to its output at half its supply, in ps."""
    data = edges.read_wrdata(path)
    t = data["time"]
    result = {}
    for rising in (True, False):
        source = edges.crossings(t, data["v(ring_source)"], vdd / 2, rising)
        source = source[(source > START_NS * 1e-9) & (source < STOP_NS * 1e-9)]
        if source.size < 5:
            raise ValueError(f"{path}: {source.size} ring edges in the window")
        values = []
        for k in range(BUFFERS):
            out = edges.crossings(t, data[f"v(out{k})"], supply / 2, rising)
            index = np.searchsorted(out, source)
            if np.any(index >= out.size):
                raise ValueError(f"{path}: buffer {k} gave too few edges")
            values.append(np.mean(out[index] - source) * 1e12)
        result["rising" if rising else "falling"] = np.array(values)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True, help="waves.dat of an array skew run at typical")
    parser.add_argument("--cell", default=str(spice.ROOT / "cells" / "clock_buffer.spice"),
                        help="clock_buffer netlist, for comparing a variant")
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--split-supply", action="store_true",
                        help="first stage held at the nominal vdd while the rest takes the lowered supply")
    parser.add_argument("--workdir", default="build/array/buffer_delay")
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.corner_settings("typical")["vdd"])
    header = spice.write_header("typical", workdir / "header_typical.spice")
    cells = workdir / "clock_buffer.spice"
    text = Path(args.cell).read_text()
    cells.write_text(split_supply(text) if args.split_supply else text)
    first = vdd if args.split_supply else None
    t, v = ring_edge(args.waves)

    # mismatch, one run a seed
    spread = {"rising": [], "falling": []}
    for seed in range(1, args.seeds + 1):
        rundir = workdir / f"seed{seed}"
        rundir.mkdir(exist_ok=True)
        sampled = run_array.mismatch_header(header, seed, rundir)
        spice.run(deck(sampled, cells, t, v, vdd, first), rundir)
        for edge, values in delays(rundir / "delay.dat", vdd, vdd).items():
            spread[edge] += list(values)

    # nominal and 10 % low supply
    shift = {}
    for supply in (vdd, vdd * (1 - run_array.DROOP)):
        rundir = workdir / f"supply{supply:.3f}"
        spice.run(deck(header, cells, t, v, supply, first), rundir)
        shift[supply] = {edge: float(values.mean()) for edge, values in delays(rundir / "delay.dat", supply, vdd).items()}

    low = vdd * (1 - run_array.DROOP)
    summary = {"buffers": BUFFERS * args.seeds}
    for edge in ("rising", "falling"):
        values = np.array(spread[edge])
        summary[edge] = {"mean_ps": float(values.mean()), "sigma_ps": float(values.std(ddof=1)),
                         "shift_at_low_supply_ps": shift[low][edge] - shift[vdd][edge]}
        print(f"{edge} ring edge: delay {values.mean():.1f} ps, sigma {values.std(ddof=1):.2f} ps over "
              f"{values.size} buffers, shift at {1 - run_array.DROOP:.2f} vdd "
              f"{shift[low][edge] - shift[vdd][edge]:+.1f} ps")
    (workdir / "summary.json").write_text(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
