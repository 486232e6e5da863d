"""Corner headers and ngspice runs for the project's benches.

Under signoff a bench takes the header that signoff wrote ($SIGNOFF_HEADER).
Outside it (make targets, development) the header is written here from the
corners of signoff/sdo_clock.limits.toml, in the same form.
"""
import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sdo_clock.limits.toml"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
    "rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
]

RESCAP = {"typ": "typical", "high": "high", "low": "low"}
PARAM_FILE = {"typ": "nom", "high": "high", "low": "low"}


def corners():
    """The corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_settings(name):
    """Process, supply, temperature and parameters of one corner."""
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name!r} in {LIMITS.name}")
    corner = dict(table[name])
    corner.setdefault("res", "typ")
    corner.setdefault("cap", "typ")
    corner.setdefault("params", {})
    return corner


def write_header(name, path, seed=1):
    """Write a model header for corner NAME, as signoff writes it."""
    corner = corner_settings(name)
    fields = {
        "process": corner["process"],
        "res": PARAM_FILE[corner["res"]],
        "cap": PARAM_FILE[corner["cap"]],
        "rescap_res": RESCAP[corner["res"]],
        "rescap_cap": RESCAP[corner["cap"]],
    }
    lines = [f"* {name}"]
    lines += [f".param {p}=0" for p in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for pattern in MODEL_FILES:
        model = COMBINED / pattern.format(**fields)
        if not model.exists():
            raise FileNotFoundError(model)
        lines.append(f".include {model}")
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def header_for(corner, workdir):
    """The header to include: signoff's own when it runs us, else a fresh one."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER", corner) == corner:
        return Path(given).resolve()
    # absolute, because every deck runs in its own folder
    return write_header(corner, Path(workdir).resolve() / f"header_{corner}.spice")


def cell_files(names):
    """The project's subcircuit files for the named blocks."""
    return [ROOT / "cells" / f"{name}.spice" for name in names]


def run(deck, workdir):
    """Run one ngspice deck in batch mode on one thread; fail on any error."""
    return run_counted(deck, workdir)[0]


def run_counted(deck, workdir):
    """As run(), and the CPU seconds of that ngspice process alone.

    There is no time-out here. Every deck bounds its own run by its stop time,
    and signoff's limit per bench is the outer bound.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / "deck.spice" if isinstance(deck, str) else Path(deck)
    if isinstance(deck, str):
        deck_path.write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    log = workdir / "ngspice.log"
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, which stays right when other
        # threads of the bench run ngspice at the same time
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "failed" in line.lower() and "meas" in line.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir} (exit {proc.returncode}): {bad[:3]}")
    return text, cpu_s
