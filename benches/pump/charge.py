"""Net charge per reference period from pfd and charge_pump into loop_filter."""
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

PERIOD = 20e-9
EDGE = 50e-12
OFFSETS_PS = list(range(-400, 401, 50))
PRESET = 0.64
FIRST_EDGE = 5e-9
MEASURED_PERIOD = 1

DECK = """pump charge, fb offset {offset_ps} ps
.include {header}
{cells}
.options method=trap
.option seed=1

VDD vdd 0 {{vdd}}
VHOLD hold 0 0
VT0 trim0 0 {{vdd}}
VT1 trim1 0 0

* ideal 16 uA standing in for bias_gen's ib_pump mirror
IB vdd ib 16u

* reference and feedback, each through 1 kohm into a driving inverter
VREF refsrc 0 pulse({{vdd}} 0 {first_edge} {edge} {edge} {half} {period})
VFB fbsrc 0 pulse({{vdd}} 0 {fb_edge} {edge} {edge} {half} {period})
RREF refsrc refin 1k
RFB fbsrc fbin 1k
XDRN ref refin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDRP ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDFN fb fbin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDFP fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWREF ref 0 5f
CWFB fb 0 5f

XPFD ref fb hold up upb dn dnb vdd 0 pfd
XCP up upb dn dnb vc ib trim0 trim1 vdd 0 charge_pump
VAM vc vcf 0
XLF vcf 0 loop_filter
.ic v(vc)={{{preset}*vdd}} v(vcf)={{{preset}*vdd}} v(xlf.nz)={{{preset}*vdd}}

.control
tran {step} {stop} 0 {step}
meas tran qnet integ i(vam) from={start} to={end}
meas tran vcstart find v(vcf) at={start}
meas tran dnwidth trig v(dn) val={half_vdd} rise={edge_count} targ v(dn) val={half_vdd} fall={edge_count}
meas tran upwidth trig v(upb) val={half_vdd} fall={edge_count} targ v(upb) val={half_vdd} rise={edge_count}
.endc
.end
"""


def deck(corner, offset_ps, workdir):
    """The deck for one feedback offset (positive: fb edge after ref edge)."""
    settings = spice.corner_settings(corner)
    header = spice.header_for(corner, workdir)
    cells = "\n".join(f".include {path}" for path in spice.cell_files(["pfd", "charge_pump", "loop_filter"]))
    middle = FIRST_EDGE + MEASURED_PERIOD * PERIOD
    return DECK.format(
        offset_ps=offset_ps, header=header, cells=cells, period=PERIOD, half=PERIOD / 2 - EDGE,
        edge=EDGE, first_edge=FIRST_EDGE, fb_edge=FIRST_EDGE + offset_ps * 1e-12, preset=PRESET,
        step=2e-12, stop=middle + PERIOD / 2, start=middle - PERIOD / 2, end=middle + PERIOD / 2,
        half_vdd=settings["vdd"] / 2, edge_count=MEASURED_PERIOD + 1)


def parse(log):
    """Measured values from an ngspice log, by name; a missing one is an error."""
    values = {}
    for name in ("qnet", "vcstart", "dnwidth", "upwidth"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise ValueError(f"no {name} in the ngspice log")
        values[name] = float(match.group(1))
    return values


def run_offset(corner, offset_ps, root):
    workdir = Path(root) / f"{corner}_{offset_ps:+d}ps"
    workdir.mkdir(parents=True, exist_ok=True)
    values = parse(spice.run(deck(corner, offset_ps, workdir), workdir))
    values["offset_ps"] = offset_ps
    return values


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default="build/pump")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = out / "charge_runs"
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda x: run_offset(args.corner, x, runs), OFFSETS_PS))
    offsets = [r["offset_ps"] for r in results]
    charges = [r["qnet"] for r in results]
    table = out / ("charge.csv" if args.corner == "typical" else f"charge_{args.corner}.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_ps", "charge_fc", "vc_v", "up_width_ps", "dn_width_ps"])
        for r in results:
            writer.writerow([r["offset_ps"], f"{r['qnet'] * 1e15:.3f}", f"{r['vcstart']:.4f}",
                             f"{r['upwidth'] * 1e12:.1f}", f"{r['dnwidth'] * 1e12:.1f}"])
    print(table.read_text(), end="")
    crossing = zero_crossing(offsets, charges)
    gain = slope(offsets, charges)
    near = slope(offsets, charges, span=50.0)
    far = far_slope(offsets, charges)
    print(f"pump.corner {args.corner}")
    print(f"pump.zero_crossing_ps {crossing:.1f}")
    print(f"pump.charge_slope_fc_per_ns {gain * 1e18:.3f}")
    print(f"pump.charge_slope_near_fc_per_ns {near * 1e18:.3f}")
    print(f"pump.charge_slope_far_fc_per_ns {far * 1e18:.3f}")


if __name__ == "__main__":
    main()
