"""Division, ratio change, start-up, delays and power of div2_tspc, div456 and ref_buffer.

Prints one line a figure, `div.NAME = VALUE`, and `div.failures` last.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import counting  # noqa: E402
import edges  # noqa: E402
import spice  # noqa: E402

DIVIDERS = ["divider_tap", "div2_tspc", "div456"]
PINS = {4: (0, 0), 5: (1, 0), 6: (0, 1)}
RING_600 = 600e6
REF = 50e6
# 1.3 times the top band at typical, where band search runs the counters
COUNT_MHZ = 1040


class Bench:
    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir) / corner
        self.vdd = float(spice.corner_settings(corner)["vdd"])
        self.level = self.vdd / 2

    def simulate(self, deck, name, cells, params, initial=()):
        run_dir = self.workdir / name
        run_dir.mkdir(parents=True, exist_ok=True)
        header = spice.header_for(self.corner, run_dir)
        lines = [f".include {header}"]
        lines += [f".include {path}" for path in spice.cell_includes(cells)]
        lines += [f".param {key}={value}" for key, value in params.items()]
        lines += list(initial)
        (run_dir / "setup.spice").write_text("\n".join(lines) + "\n")
        spice.run((HERE / deck).read_text(), run_dir)
        return edges.read_wrdata(run_dir / "waves.txt")

    def rising(self, waves, name):
        return edges.crossings(waves["time"], waves[name], self.level)


# feedback path from the tap

def feedback_run(bench, freq, ratio, cycles, step):
    ratio0, ratio1 = PINS[ratio]
    stop = 1e-9 + (cycles * 2 * ratio + 4) / freq
    params = {"freq": freq, "rise": "150p", "ratio0": ratio0, "ratio1": ratio1,
              "tstep": step, "tstop": f"{stop:.4e}"}
    name = f"feedback_{freq / 1e6:.0f}_{ratio}"
    return bench.simulate("feedback.cir", name, DIVIDERS, params)


def check_feedback(bench, freq, ratio, figures, tag):
    waves = feedback_run(bench, freq, ratio, cycles=6, step="5p")
    clk, half, fb = (bench.rising(waves, n) for n in ("v(clk)", "v(half)", "v(fb)"))
    halves = counting.cycle_lengths(clk, half)[2:]
    fbs = counting.cycle_lengths(half, fb)[1:]
    figures[f"div2_ratio_{tag}"] = ratio_figure(halves, 2)
    figures[f"div456_ratio{ratio}_{freq / 2e6:.0f}"] = ratio_figure(fbs, ratio)
    return waves, clk, half, fb


def ratio_figure(lengths, ratio):
    """The ratio when every cycle agrees, else 0."""
    return ratio if lengths.size and np.all(lengths == ratio) else 0


def check_path(bench, figures):
    """Delays and power at a 600 MHz ring, ratio 6."""
    waves, clk, half, fb = check_feedback(bench, RING_600, 6, figures, "600")
    div2 = counting.path_delays(clk, half)[2:]
    div456 = counting.path_delays(half, fb)[1:]
    figures["delay_div2_ps"] = 1e12 * div2.mean()
    figures["delay_div456_ps"] = 1e12 * div456.mean()
    figures["delay_feedback_ps"] = figures["delay_div2_ps"] + figures["delay_div456_ps"]
    figures["delay_spread_ps"] = 1e12 * (np.ptp(div2) + np.ptp(div456))
    start, stop = fb[1], fb[-1]
    time = waves["time"]
    figures["power_div2_uw"] = 1e6 * edges.mean_power(time, waves["i(vdiv2)"], bench.vdd, start, stop)
    figures["power_div456_uw"] = 1e6 * edges.mean_power(time, waves["i(vdiv456)"], bench.vdd, start, stop)
    rise = edges.crossings(time, waves["v(clk)"], 0.1 * bench.vdd)[2]
    top = edges.crossings(time, waves["v(clk)"], 0.9 * bench.vdd)
    figures["tap_rise_ps"] = 1e12 * (top[top > rise][0] - rise)


# div456 alone

def div456_run(bench, name, freq, before, after, change, cycles):
    ratio0a, ratio1a = PINS[before]
    ratio0b, ratio1b = PINS[after]
    stop = 1e-9 + (cycles * max(before, after) + 4) / freq
    params = {"freq": freq, "rise": "50p", "ratio0a": ratio0a, "ratio1a": ratio1a,
              "ratio0b": ratio0b, "ratio1b": ratio1b, "tchange": f"{change:.4e}",
              "tstep": "10p", "tstop": f"{stop:.4e}"}
    return bench.simulate("div456.cir", name, ["div456"], params)


def check_div456(bench, ratio, freq, figures):
    waves = div456_run(bench, f"div456_{ratio}", freq, ratio, ratio, 1.0, cycles=8)
    lengths = counting.cycle_lengths(bench.rising(waves, "v(clk)"), bench.rising(waves, "v(fb)"))
    figures[f"div456_alone_ratio{ratio}_{freq / 1e6:.0f}"] = ratio_figure(lengths[1:], ratio)


def check_change(bench, before, after, freq, figures):
    """Ratio change 1 ns after an fb edge, as in lock, and half a clock before the load."""
    probe = div456_run(bench, f"change_{before}{after}_probe", freq, before, before, 1.0, cycles=8)
    fb = bench.rising(probe, "v(fb)")
    edge = fb[fb > 40e-9][0]
    changes = {"lock": edge + 1e-9, "late": edge + (before - 1.5) / freq}
    for phase, change in changes.items():
        waves = div456_run(bench, f"change_{before}{after}_{phase}", freq, before, after,
                           change, cycles=14)
        clk, fb = bench.rising(waves, "v(clk)"), bench.rising(waves, "v(fb)")
        lengths = counting.cycle_lengths(clk, fb)
        result = counting.ratio_switch(fb[1:], lengths[1:], before, after, change,
                                       lead=1 / freq)
        name = f"change_{before}to{after}_{phase}"
        figures[f"{name}_ok"] = int(result["ok"])
        figures[f"{name}_cycles"] = " ".join(str(n) for n in result["lengths"])


# start-up from forced states

def check_startup(bench, ratio, freq, figures):
    """Every state of q1 q2 q3, with the ratio register holding the opposite of the pins."""
    ratio0, ratio1 = PINS[ratio]
    worst = 0
    for state in range(8):
        q1, q2, q3 = (state >> 2) & 1, (state >> 1) & 1, state & 1
        vdd = bench.vdd
        initial = [f".ic v(xdiv456.n1)={vdd * (1 - q1)} v(xdiv456.q2)={vdd * q2}",
                   f".ic v(xdiv456.q3)={vdd * q3} v(xdiv456.m3)={vdd * (1 - q2)}",
                   f".ic v(xdiv456.r1b)={vdd * ratio1} v(xdiv456.r0b)={vdd * ratio0}",
                   f".ic v(xdiv456.r1)={vdd * (1 - ratio1)} v(xdiv456.r0)={vdd * (1 - ratio0)}"]
        params = {"freq": freq, "rise": "50p", "ratio0": ratio0, "ratio1": ratio1,
                  "tstep": "10p", "tstop": f"{1e-9 + (6 * ratio + 2) / freq:.4e}"}
        waves = bench.simulate("div456_start.cir", f"start_{ratio}_{state}", ["div456"],
                               params, initial)
        clk, fb = bench.rising(waves, "v(clk)"), bench.rising(waves, "v(fb)")
        lengths = counting.cycle_lengths(clk, fb)
        first = counting.settled_at(lengths, ratio)
        if first is None or lengths.size - first < 3:
            figures[f"startup_ratio{ratio}_clocks"] = -1
            return
        # clocks from the first clock edge to the start of the first good cycle
        worst = max(worst, int(np.searchsorted(clk, fb[first], side="right")))
    figures[f"startup_ratio{ratio}_clocks"] = worst


# reference buffer

def check_ref(bench, figures):
    stop = 2e-9 + 3 / REF
    params = {"freq": REF, "rise": "200p", "tstep": "2p", "tstop": f"{stop:.4e}"}
    waves = bench.simulate("ref_buffer.cir", "ref_buffer", ["ref_buffer"], params)
    time = waves["time"]
    rises = counting.path_delays(bench.rising(waves, "v(ref_clk)"), bench.rising(waves, "v(ref)"))
    falls = counting.path_delays(
        edges.crossings(time, waves["v(ref_clk)"], bench.level, rising=False),
        edges.crossings(time, waves["v(ref)"], bench.level, rising=False))
    figures["delay_ref_ps"] = 1e12 * rises.mean()
    figures["delay_ref_fall_ps"] = 1e12 * falls.mean()
    ref = bench.rising(waves, "v(ref)")
    figures["power_ref_uw"] = 1e6 * edges.mean_power(time, waves["i(vbuf)"], bench.vdd, ref[0], ref[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default="build/div")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", choices=["path", "division", "change", "startup"],
                        help="run these groups only")
    parser.add_argument("--top-mhz", type=float, default=COUNT_MHZ,
                        help="ring frequency of the counting check, 1.3 times the top band")
    args = parser.parse_args(argv)
    top = args.top_mhz * 1e6
    tag = f"{args.top_mhz:.0f}"

    bench = Bench(args.corner, args.workdir)
    figures = {}
    groups = {
        "path": [lambda: check_path(bench, figures),
                 lambda: check_ref(bench, figures)],
        "division": [lambda: check_feedback(bench, 250e6, 6, figures, "250"),
                     lambda: check_feedback(bench, top, 6, figures, tag),
                     lambda: check_feedback(bench, top, 5, figures, tag),
                     lambda: check_feedback(bench, top, 4, figures, tag),
                     lambda: check_div456(bench, 4, 200e6, figures),
                     lambda: check_div456(bench, 5, 250e6, figures),
                     lambda: check_div456(bench, 6, 300e6, figures)],
        "change": [lambda: check_change(bench, 5, 6, 300e6, figures),
                   lambda: check_change(bench, 6, 4, 300e6, figures),
                   lambda: check_change(bench, 4, 6, 300e6, figures)],
        "startup": [lambda r=r: check_startup(bench, r, 300e6, figures) for r in (4, 5, 6)],
    }
    chosen = args.only or list(groups)
    tasks = [task for name in chosen for task in groups[name]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(task) for task in tasks]:
            future.result()

    if "delay_ref_ps" in figures and "delay_feedback_ps" in figures:
        figures["delay_mismatch_ps"] = figures["delay_ref_ps"] - figures["delay_feedback_ps"]
    failures = [name for name, value in figures.items()
                if name.startswith(("div2_ratio", "div456_ratio", "div456_alone")) and value == 0
                or name.endswith("_ok") and value != 1
                or name.startswith("startup") and value < 0]
    for name in sorted(figures):
        value = figures[name]
        text = f"{value:.1f}" if isinstance(value, float) else str(value)
        print(f"div.{name} = {text}")
    print(f"div.failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
