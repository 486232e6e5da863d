"""Where the benches find the project's cells: signoff's netlist when it runs them, else cells/."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import spice  # noqa: E402
from benches.noise import netlist  # noqa: E402
from loop import LEAF_CELLS, LEVELS  # noqa: E402


class CellLibrary:
    def __init__(self, workdir):
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            self.netlist = Path(given).resolve()
            if not self.netlist.is_file():
                raise FileNotFoundError(self.netlist)
        else:
            workdir = Path(workdir).resolve()
            workdir.mkdir(parents=True, exist_ok=True)
            self.netlist = workdir / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in spice.cell_files(LEAF_CELLS)))

    def subcircuit(self, name):
        if name in LEVELS:
            return netlist.read_subcircuit(spice.ROOT / "cells" / f"{name}.spice", name)
        return netlist.read_subcircuit(self.netlist, name)

    def includes(self, levels=()):
        return [self.netlist] + [spice.ROOT / "cells" / f"{name}.spice" for name in levels]
