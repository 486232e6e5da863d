"""R1, C1 and C2 of loop_filter, fitted to its admittance from an AC run."""
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

DECK = """loop_filter admittance
.include {header}
.include {cell}
.options method=trap
.option seed=1
VT vc 0 dc {{0.64*vdd}} ac 1
XLF vc 0 loop_filter
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10g
let yreal = real(-i(vt))
let yimag = imag(-i(vt))
wrdata admittance.txt yreal yimag
.endc
.end
"""


def read_admittance(path):
    """Frequency and complex admittance from a wrdata file of yreal and yimag."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4 or lines[0][1:] != ["yreal", "yimag"]:
        raise ValueError(f"{path}: expected frequency, yreal and yimag columns")
    table = np.array([[float(x) for x in row] for row in lines[1:] if len(row) == 3])
    if len(table) != len(lines) - 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: ragged or non-finite rows")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def admittance(frequency, r1, c1, c2):
    w = 2j * np.pi * frequency
    return w * c2 + 1 / (r1 + 1 / (w * c1))


def fit(frequency, measured):
    """R1, C1 and C2 that best match the admittance, in relative terms."""
    def residual(p):
        model = admittance(frequency, p[0] * 1e4, p[1] * 1e-11, p[2] * 1e-12)
        error = (model - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])
    result = least_squares(residual, [1.0, 3.0, 2.0], bounds=([0.01, 0.01, 0.01], [100, 100, 100]))
    r1, c1, c2 = result.x[0] * 1e4, result.x[1] * 1e-11, result.x[2] * 1e-12
    worst = np.max(np.abs(residual(result.x)))
    return r1, c1, c2, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default="build/pump")
    args = parser.parse_args()
    workdir = Path(args.out) / "filter" / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = spice.header_for(args.corner, workdir)
    spice.run(DECK.format(header=header, cell=spice.cell_files(["loop_filter"])[0]), workdir)
    r1, c1, c2, worst = fit(*read_admittance(workdir / "admittance.txt"))
    print(f"filter.corner {args.corner}")
    print(f"filter.r1_kohm {r1 / 1e3:.3f}")
    print(f"filter.c1_pf {c1 * 1e12:.3f}")
    print(f"filter.c2_pf {c2 * 1e12:.3f}")
    print(f"filter.fit_error_pct {worst * 100:.2f}")


if __name__ == "__main__":
    main()
