"""Net charge per reference period from pfd and charge_pump into loop_filter."""
import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import trim_pins  # noqa: E402

PERIOD = 20e-9
EDGE = 50e-12
FULL_OFFSETS_PS = sorted(list(range(-400, 401, 50)) + [-25, 25])
PRESET = 0.64
FIRST_EDGE = 5e-9
SETTLE_PERIODS = 2
STEP = 5e-12
QUIET_STEP = 50e-12
FINE_WINDOW = (-0.3e-9, 1.3e-9)

# ib_pump from an ideal source, or from bias_gen with its other outputs loaded
IDEAL_BIAS = "IB vdd ib {ib_ua}u"
BIAS_GEN = """Xbias ib ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp vdd 0 bias_gen
""" + "\n".join(f"Xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                for name in ("ib_ring1", "ib_ring2", "ib_ring3", "ib_ring4",
                             "ib_foll1", "ib_foll2", "ib_foll3", "ib_foll4", "ib_comp"))

DECK = """pump charge, trim {code}, fb offsets {offsets}
.include {header}
{cells}
.options method=trap
.option seed=1

VDD vdd 0 {{vdd}}
VHOLD hold 0 0
{trim_sources}

* Breakpoints every {step_ps:g} ps around each pair of edges, and time steps of at
* most {quiet_ps:g} ps elsewhere. The slope near zero offset matches that of a
* fixed 1 ps step within 0.2 % at a seventh of the CPU time.
VGRID grid 0 pwl({grid_pwl})
RGRID grid 0 1meg

{bias}

* reference and feedback, each through 1 kohm into a driving inverter
VREF refsrc 0 pulse({{vdd}} 0 {first_edge} {edge} {edge} {half} {period})
VFB fbsrc 0 pwl({fb_pwl})
RREF refsrc refin 1k
RFB fbsrc fbin 1k
XDRN ref refin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRP ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDFN fb fbin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDFP fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWREF ref 0 5f
CWFB fb 0 5f

XPFD ref fb hold up upb dn dnb vdd 0 pfd
XCP up upb dn dnb vc ib trim0 trim1 trim2 vdd 0 charge_pump
VAM vc vcf 0
XLF vcf 0 loop_filter
.ic v(vc)={{{preset}*vdd}} v(vcf)={{{preset}*vdd}} v(xlf.nz)={{{preset}*vdd}}

.control
save i(vam) v(dn) v(upb)
tran {step} {stop} 0 {quiet_step}
{measures}
.endc
.end
"""


def cell_includes(blocks):
    """Include lines for the blocks: signoff's netlist when it runs us, else the cells' own files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(given).resolve()] if given else spice.cell_files(blocks)
    return "\n".join(f".include {path}" for path in paths)


def fb_pwl(offsets_ps, vdd_text="{vdd}"):
    """Feedback source edges: one falling edge a period, offset from ref's by each entry."""
    points = [f"0 {vdd_text}"]
    for index, offset_ps in enumerate(offsets_ps):
        fall = FIRST_EDGE + index * PERIOD + offset_ps * 1e-12
        rise = fall + EDGE + PERIOD / 2 - EDGE
        points += [f"{fall:.6e} {vdd_text}", f"{fall + EDGE:.6e} 0",
                   f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd_text}"]
    return " ".join(points)


def grid_pwl(offsets_ps, step=STEP):
    """A source that changes level every step round each period's ref and fb edges, for its breakpoints."""
    points, level = ["0 0"], 0
    for index, offset_ps in enumerate(offsets_ps):
        edge = FIRST_EDGE + index * PERIOD
        start = edge + min(0.0, offset_ps * 1e-12) + FINE_WINDOW[0]
        end = edge + max(0.0, offset_ps * 1e-12) + FINE_WINDOW[1]
        for n in range(int(round((end - start) / step))):
            level = 1 - level
            points.append(f"{start + n * step:.6e} {level}")
    return " ".join(points)


def measures(count, half_vdd):
    """Net charge and up and dn widths in each period from the first after settling."""
    lines = []
    for index in range(SETTLE_PERIODS, count):
        middle = FIRST_EDGE + index * PERIOD
        edge = index + 1
        lines += [
            f"meas tran q{index} integ i(vam) from={middle - PERIOD / 2:.6e} to={middle + PERIOD / 2:.6e}",
            f"meas tran dn{index} trig v(dn) val={half_vdd} rise={edge} targ v(dn) val={half_vdd} fall={edge}",
            f"meas tran up{index} trig v(upb) val={half_vdd} fall={edge} targ v(upb) val={half_vdd} rise={edge}",
        ]
    return "\n".join(lines)


def deck(corner, code, offsets_ps, workdir, bias="ideal", ib_ua=16.0, step=STEP, repeat=1):
    """One deck: SETTLE_PERIODS at the first offset, then repeat periods for each offset in turn."""
    if bias not in ("ideal", "bias_gen"):
        raise ValueError(f"bias must be ideal or bias_gen, not {bias!r}")
    settings = spice.corner_settings(corner)
    header = spice.header_for(corner, workdir)
    blocks = ["pfd", "charge_pump", "loop_filter"] + (["bias_gen"] if bias == "bias_gen" else [])
    cells = cell_includes(blocks)
    # The bias gates and the vc replica remember the last period, so the first
    # period after the operating point, or after a jump of 50 ps in offset, is
    # up to 0.03 fC away from its steady state, and the second within 0.003 fC.
    sequence = [offsets_ps[0]] * SETTLE_PERIODS + [x for x in offsets_ps for _ in range(repeat)]
    stop = FIRST_EDGE + (len(sequence) - 0.5) * PERIOD
    return DECK.format(
        code=code, offsets=" ".join(str(x) for x in offsets_ps), header=header, cells=cells,
        trim_sources=trim_pins.sources(code),
        bias=IDEAL_BIAS.format(ib_ua=ib_ua) if bias == "ideal" else BIAS_GEN,
        period=PERIOD, half=PERIOD / 2 - EDGE, edge=EDGE, first_edge=FIRST_EDGE,
        fb_pwl=fb_pwl(sequence), preset=PRESET, step=step, stop=f"{stop:.6e}",
        grid_pwl=grid_pwl(sequence, step), quiet_step=QUIET_STEP,
        step_ps=step * 1e12, quiet_ps=QUIET_STEP * 1e12,
        measures=measures(len(sequence), settings["vdd"] / 2))


def parse(log, count, first=SETTLE_PERIODS):
    """Charge and widths of periods first to count-1; a missing value is an error."""
    rows = []
    for index in range(first, count):
        row = {}
        for key, name in (("qnet", f"q{index}"), ("dnwidth", f"dn{index}"), ("upwidth", f"up{index}")):
            match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
            if not match:
                raise ValueError(f"no {name} in the ngspice log")
            row[key] = float(match.group(1))
        rows.append(row)
    return rows


def sweep(corner, code, offsets_ps, workdir, bias="ideal", ib_ua=16.0, step=STEP, repeat=1):
    """Net charge and pulse widths at each offset (positive: fb edge after ref edge), from its last period."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = spice.run(deck(corner, code, offsets_ps, workdir, bias, ib_ua, step, repeat), workdir)
    rows = parse(text, SETTLE_PERIODS + repeat * len(offsets_ps))[repeat - 1::repeat]
    for row, offset_ps in zip(rows, offsets_ps):
        row["offset_ps"] = offset_ps
    return rows


def zero_crossing(offsets, charges):
    """Offset where net charge crosses zero, by linear interpolation; one crossing only."""
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise ValueError("need matching offsets and charges, two or more")
    pairs = sorted(zip(offsets, charges))
    crossings = []
    for (x0, q0), (x1, q1) in zip(pairs, pairs[1:]):
        if q0 == 0:
            crossings.append(x0)
        elif q0 * q1 < 0:
            crossings.append(x0 - q0 * (x1 - x0) / (q1 - q0))
    if pairs[-1][1] == 0:
        crossings.append(pairs[-1][0])
    if len(crossings) != 1:
        raise ValueError(f"expected one zero crossing, found {len(crossings)}")
    return crossings[0]


def slope(offsets, charges, span=200.0):
    """Least-squares slope of charge against offset within +-span of zero offset."""
    points = [(x, q) for x, q in zip(offsets, charges) if abs(x) <= span]
    return fitted_slope(points)


def far_slope(offsets, charges, inner=200.0):
    """Mean of the slopes fitted separately to the points at or beyond +-inner."""
    right = [(x, q) for x, q in zip(offsets, charges) if x >= inner]
    left = [(x, q) for x, q in zip(offsets, charges) if x <= -inner]
    return 0.5 * (fitted_slope(right) + fitted_slope(left))


def fitted_slope(points):
    if len(points) < 2:
        raise ValueError("fewer than two points inside the slope span")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("all offsets equal")
    return sum((x - mean_x) * (q - mean_q) for x, q in points) / spread


def chunks(items, count):
    """items split into count runs of nearly equal length, in order."""
    size, extra = divmod(len(items), count)
    out, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        if end > start:
            out.append(items[start:end])
        start = end
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--trim", type=int, default=3, choices=trim_pins.CODES)
    parser.add_argument("--bias", default="ideal", choices=("ideal", "bias_gen"))
    parser.add_argument("--out", default="build/pump")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    name = f"charge_{args.corner}_t{args.trim}_{args.bias}"
    parts = chunks(FULL_OFFSETS_PS, args.jobs)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = pool.map(lambda item: sweep(args.corner, args.trim, item[1], out / "charge_runs" / f"{name}_{item[0]}",
                                           args.bias), enumerate(parts))
        results = [row for rows in runs for row in rows]
    offsets = [r["offset_ps"] for r in results]
    charges = [r["qnet"] for r in results]
    table = out / f"{name}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "charge_fc", "up_width_ps", "dn_width_ps"])
        for r in results:
            writer.writerow([r["offset_ps"], f"{r['qnet'] * 1e15:.3f}",
                             f"{r['upwidth'] * 1e12:.1f}", f"{r['dnwidth'] * 1e12:.1f}"])
    print(table.read_text(), end="")
    zero = results[offsets.index(0)]
    print(f"pump.corner {args.corner}")
    print(f"pump.trim {args.trim}")
    print(f"pump.zero_crossing_ps {zero_crossing(offsets, charges):.1f}")
    print(f"pump.charge_slope_fc_per_ns {slope(offsets, charges) * 1e18:.3f}")
    print(f"pump.charge_slope_near_fc_per_ns {slope(offsets, charges, span=50.0) * 1e18:.3f}")
    print(f"pump.charge_slope_far_fc_per_ns {far_slope(offsets, charges) * 1e18:.3f}")
    print(f"pump.up_dn_width_at_zero_ps {zero['upwidth'] * 1e12:.1f} {zero['dnwidth'] * 1e12:.1f}")


if __name__ == "__main__":
    main()
