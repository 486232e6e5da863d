"""pump_figures(workdir, corner=None, jobs=1) -> PumpFigures: slope near zero offset (A), zero crossing (s) and leakage (A) for trim codes 0 to 7, ib_pump from bias_gen."""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge  # noqa: E402
import spice  # noqa: E402
import trim_pins  # noqa: E402

# Each offset runs for two periods and the second counts, because a jump of
# 50 ps leaves the first up to 0.03 fC away from its steady state.
NEAR_OFFSETS_PS = (-50, 0, 50)
REPEAT = 2
NEAR_SPAN_PS = 50.0
TAP_MID = 0.64

LEAK_DECK = """pump leakage, both switches off, every trim code
.include {header}
{cells}
.options method=trap
.option seed=1
VDD vdd 0 {{vdd}}
VUP up 0 0
VUPB upb 0 {{vdd}}
VDN dn 0 0
VDNB dnb 0 {{vdd}}
{copies}
.control
op
{prints}
.endc
.end
"""

LEAK_COPY = """* code {code}
{trim_sources}
Xbias{code} ib{code} r1_{code} r2_{code} r3_{code} r4_{code} f1_{code} f2_{code} f3_{code} f4_{code} c_{code} vdd 0 bias_gen
{loads}
VIB{code} ib{code} ibp{code} 0
XCP{code} up upb dn dnb vc{code} ibp{code} trim0_{code} trim1_{code} trim2_{code} vdd 0 charge_pump
VVC{code} vc{code} 0 {{{tap}*vdd}}
"""


@dataclass
class PumpFigures:
    corner: str
    ib_pump_a: float
    # charge per second of offset within 50 ps of zero offset, by trim code (A)
    icp: list
    # offset of fb after ref at which the net charge is zero, by trim code (s)
    offset_s: list
    # current into vc at the middle tap with both switches off, by trim code (A)
    leak_a: list

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))


def leak_deck(corner, workdir):
    header = spice.header_for(corner, workdir)
    cells = charge.cell_includes(["bias_gen", "charge_pump"])
    copies, prints = [], []
    for code in trim_pins.CODES:
        loads = "\n".join(f"Xload_{name}_{code} {name}_{code} {name}_{code} 0 0 sky130_fd_pr__nfet_01v8 "
                          "w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                          for name in ("r1", "r2", "r3", "r4", "f1", "f2", "f3", "f4", "c"))
        copies.append(LEAK_COPY.format(code=code, loads=loads, tap=TAP_MID,
                                       trim_sources=trim_pins.sources(code, suffix=f"_{code}")))
        prints.append(f"print i(VVC{code}) i(VIB{code})")
    return LEAK_DECK.format(header=header, cells=cells, copies="\n".join(copies), prints="\n".join(prints))


def parse_leak(log):
    """Leakage into vc and ib_pump for every code, from the op prints."""
    leak, ib = [], []
    for code in trim_pins.CODES:
        values = []
        for name in (f"vvc{code}", f"vib{code}"):
            match = re.search(rf"^i\({name}\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise ValueError(f"no i({name}) in the ngspice log")
            values.append(float(match.group(1)))
        leak.append(values[0])
        ib.append(values[1])
    return leak, ib


def near_figures(offsets_ps, charges):
    """Slope (A) and zero crossing (s) of net charge against offset within NEAR_SPAN_PS."""
    near = [(x, q) for x, q in zip(offsets_ps, charges) if abs(x) <= NEAR_SPAN_PS]
    if len(near) < 3:
        raise ValueError("fewer than three offsets within the near span")
    xs, qs = zip(*near)
    slope = charge.slope(xs, qs, span=NEAR_SPAN_PS) * 1e12
    if slope <= 0:
        raise ValueError(f"net charge falls with offset ({slope:.3g} A): up and down swapped")
    return slope, charge.zero_crossing(xs, qs) * 1e-12


def pump_figures(workdir, corner=None, jobs=1):
    """Pump figures at the corner of $SIGNOFF_CORNER (or the one named), ib_pump from bias_gen."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ValueError("no corner given and SIGNOFF_CORNER is not set")
    workdir = Path(workdir)
    leak_dir = workdir / f"leak_{corner}"
    leak_dir.mkdir(parents=True, exist_ok=True)
    leak, ib = parse_leak(spice.run(leak_deck(corner, leak_dir), leak_dir))

    def one(code):
        rows = charge.sweep(corner, code, NEAR_OFFSETS_PS, workdir / f"near_{corner}_t{code}", bias="bias_gen",
                            repeat=REPEAT)
        return near_figures([r["offset_ps"] for r in rows], [r["qnet"] for r in rows])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        near = list(pool.map(one, trim_pins.CODES))
    return PumpFigures(corner=corner, ib_pump_a=ib[0], icp=[s for s, _ in near],
                       offset_s=[z for _, z in near], leak_a=leak)


def main():
    parser = argparse.ArgumentParser(description="Pump figures for the model at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default="build/pump/gain")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    figures = pump_figures(args.out, args.corner, args.jobs)
    figures.to_json(Path(args.out) / f"pump_{figures.corner}.json")
    print(f"pump.corner {figures.corner}")
    print(f"pump.ib_pump_ua {figures.ib_pump_a * 1e6:.3f}")
    for code in trim_pins.CODES:
        print(f"pump.code{code} icp_ua {figures.icp[code] * 1e6:.3f} offset_ps {figures.offset_s[code] * 1e12:.1f} "
              f"leak_na {figures.leak_a[code] * 1e9:.3f}")


if __name__ == "__main__":
    main()
