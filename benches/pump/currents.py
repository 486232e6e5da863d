"""Up and down pump current against vc, and leakage with both switches off."""
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import trim_pins  # noqa: E402

WINDOW = (0.50, 0.78)
POINTS = 15

# switch states as (up, upb, dn, dnb) in units of vdd
STATES = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}

DECK = """pump currents {state} trim {trim}
.include {header}
.include {cell}
.options method=trap
.option seed=1

* ideal current standing in for bias_gen's ib_pump mirror
IB vdd ib {ib_ua}u
VDD vdd 0 {{vdd}}
VVC vc 0 {{0.64*vdd}}
VUP up 0 {{{up}*vdd}}
VUPB upb 0 {{{upb}*vdd}}
VDN dn 0 {{{dn}*vdd}}
VDNB dnb 0 {{{dnb}*vdd}}
{trim_sources}
XP up upb dn dnb vc ib trim0 trim1 trim2 vdd 0 charge_pump

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
dc VVC {lo} {hi} {step}
let icurrent = i(VVC)
wrdata {out} icurrent
.endc
.end
"""


def sweep(corner, state, trim, workdir, ib_ua=16.0):
    """Current out of the pump into vc (positive charges vc) over the window."""
    workdir = Path(workdir) / f"{corner}_{state}_t{trim}_{ib_ua:g}ua"
    workdir.mkdir(parents=True, exist_ok=True)
    header = spice.header_for(corner, workdir)
    up, upb, dn, dnb = STATES[state]
    vdd = spice.corner_settings(corner)["vdd"]
    lo, hi = WINDOW[0] * vdd, WINDOW[1] * vdd
    deck = DECK.format(state=state, trim=trim, header=header, ib_ua=ib_ua,
                       cell=spice.cell_files(["charge_pump"])[0],
                       up=up, upb=upb, dn=dn, dnb=dnb, trim_sources=trim_pins.sources(trim),
                       lo=f"{lo:.6f}", hi=f"{hi:.6f}", step=f"{(hi - lo) / (POINTS - 1):.6f}",
                       out="current.txt")
    spice.run(deck, workdir)
    return read_sweep(workdir / "current.txt")


def read_sweep(path):
    """Pairs of (vc, current) from a wrdata file with one vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 2:
        raise ValueError(f"{path}: expected a header and two columns")
    pairs = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path}: row {number} has {len(row)} fields")
        vc, current = float(row[0]), float(row[1])
        if not (math.isfinite(vc) and math.isfinite(current)):
            raise ValueError(f"{path}: row {number} is not finite")
        pairs.append((vc, current))
    return pairs


def mismatch(up, down):
    """Largest |up - down| over the mean of the two, in percent, at common vc points."""
    if len(up) != len(down) or not up:
        raise ValueError("up and down sweeps differ in length or are empty")
    worst = 0.0
    for (vu, iu), (vd, idn) in zip(up, down):
        if abs(vu - vd) > 1e-6:
            raise ValueError(f"sweeps do not share vc points ({vu} against {vd})")
        down_magnitude = -idn
        if iu <= 0 or down_magnitude <= 0:
            raise ValueError(f"wrong sign at vc {vu}: up {iu}, down {idn}")
        worst = max(worst, abs(iu - down_magnitude) / (0.5 * (iu + down_magnitude)) * 100)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--trim", type=int, default=3, choices=trim_pins.CODES)
    parser.add_argument("--ib-ua", type=float, default=16.0, help="current into ib_pump")
    parser.add_argument("--out", default="build/pump")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    up, down, off = (sweep(args.corner, state, args.trim, out / "currents", args.ib_ua)
                     for state in ("up", "down", "off"))
    table = out / f"currents_{args.corner}_t{args.trim}_{args.ib_ua:g}ua.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vc_v", "up_ua", "down_ua", "off_na"])
        for (vc, iu), (_, idn), (_, ioff) in zip(up, down, off):
            writer.writerow([f"{vc:.4f}", f"{iu * 1e6:.3f}", f"{-idn * 1e6:.3f}", f"{ioff * 1e9:.3f}"])
    print(table.read_text(), end="")
    leak = max(abs(i) for _, i in off)
    vdd = spice.corner_settings(args.corner)["vdd"]
    middle = min(range(len(up)), key=lambda n: abs(up[n][0] - 0.64 * vdd))
    print(f"pump.corner {args.corner}")
    print(f"pump.trim {args.trim}")
    print(f"pump.middle_up_down_ua {up[middle][1] * 1e6:.3f} {-down[middle][1] * 1e6:.3f}")
    print(f"pump.mismatch_pct {mismatch(up, down):.2f}")
    print(f"pump.leak_na {leak * 1e9:.3f}")


if __name__ == "__main__":
    main()
