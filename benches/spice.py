"""Corner headers and ngspice runs for the project's benches.

Under signoff a bench takes the header that signoff wrote ($SIGNOFF_HEADER).
Outside it (make targets, development) the header is written here from the
corners of signoff/sdo_clock.limits.toml, in the same form, or for one of the
crossings below.
"""
import contextlib
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import cpu_ledger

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


# Crossings of the specification's ranges, run once outside signoff. Each
# takes res, cap and the met3 figures from the locked corner named under
# passives, because sky130 moves res and cap together and the lines follow.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "slow"},
    "fast_hot_low": {"process": "ff", "vdd": 1.71, "temp": 125, "passives": "fast"},
    "fast_passives_high": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "slow"},
    "slow_passives_low": {"process": "ss", "vdd": 1.71, "temp": 125, "passives": "fast"},
}


def corners():
    """The corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_settings(name):
    """Process, supply, temperature and parameters of one corner or crossing."""
    table = corners()
    if name in table and name in CROSSINGS:
        raise ValueError(f"crossing {name!r} shadows a locked corner")
    if name in table:
        corner = dict(table[name])
    elif name in CROSSINGS:
        corner = crossing_settings(name, table)
    else:
        raise KeyError(f"no corner {name!r} in {LIMITS.name} and no crossing of that name")
    corner.setdefault("res", "typ")
    corner.setdefault("cap", "typ")
    corner.setdefault("params", {})
    # A row's at = {vdd, temp} reaches a bench only through signoff's variables.
    if os.environ.get("SIGNOFF_CORNER") == name:
        for key, variable in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
            if os.environ.get(variable):
                corner[key] = float(os.environ[variable])
    return corner


def crossing_settings(name, table):
    crossing = CROSSINGS[name]
    passives = table[crossing["passives"]]
    return {"name": name, "process": crossing["process"], "vdd": crossing["vdd"],
            "temp": crossing["temp"], "res": passives.get("res", "typ"),
            "cap": passives.get("cap", "typ"), "params": dict(passives.get("params", {}))}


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


def cell_includes(names):
    """Signoff's netlist when it runs us, else the named blocks' files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return cell_files(names)
    netlist = Path(given).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(f"SIGNOFF_NETLIST {netlist} is not a file")
    return [netlist]


def with_mismatch(text, seed, source):
    """Corner header text with the kit's mismatch switched on and its own seed."""
    if ".param MC_MM_SWITCH=0" not in text:
        raise RuntimeError(f"{source}: no mismatch switch to turn on")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{source}: no seed line")
    return text


# every ngspice run of this process: (folder, CPU seconds, start, stop), for the benches' stage tables
LEDGER = []
_LEDGER_LOCK = threading.Lock()


def ledger_stages(under, depth=1):
    """CPU seconds and span of the ledger's runs below UNDER, by their first DEPTH folder names.

    Returns {stage: (cpu_s, start, stop)}, the times from time.monotonic().
    """
    under = Path(under).resolve()
    stages = {}
    with _LEDGER_LOCK:
        entries = list(LEDGER)
    for folder, cpu_s, start, stop in entries:
        try:
            parts = Path(folder).resolve().relative_to(under).parts
        except ValueError:
            continue
        name = "/".join(parts[:depth]) or "."
        cpu, first, last = stages.get(name, (0.0, start, stop))
        stages[name] = (cpu + cpu_s, min(first, start), max(last, stop))
    return stages


def ledger_cpu():
    """CPU seconds of every counted run, in both copies of this module.

    Some benches import it as `spice` and as `benches.spice`, and each copy
    keeps its own ledger.
    """
    copies = {id(module): module for module in (sys.modules.get("spice"), sys.modules.get("benches.spice"))
              if module is not None}
    copies.setdefault(id(sys.modules[__name__]), sys.modules[__name__])
    runs = []
    for module in copies.values():
        with module._LEDGER_LOCK:
            runs += [cpu_s for _, cpu_s, _, _ in module.LEDGER]
    return runs


# Every bench script imports this module, so each records its CPU at its exit
# where CI names a CPU ledger.
cpu_ledger.start(ngspice=ledger_cpu)


# A run beyond the first of this process waits while every core is busy. CI
# runs eight benches at once, each with runs side by side, and with twenty-odd
# runs on the eight cores the loop bench's settling runs took 18 to 36 % more
# CPU than with fifteen.
GATE_POLL_S = 1.0
# runs of this process that start whatever the load; a bench on CI's longest chain raises it
FREE_RUNS = 1
# A bench whose pools together must stay within a number of runs sets a semaphore here.
SLOTS = None


def runnable_tasks(text=None):
    """Tasks that the kernel counts as runnable now, this one included, from /proc/loadavg."""
    text = Path("/proc/loadavg").read_text() if text is None else text
    fields = text.split()
    if len(fields) < 4 or not re.fullmatch(r"\d+/\d+", fields[3]):
        raise RuntimeError(f"unreadable load line: {text!r}")
    return int(fields[3].split("/")[0])


def own_ngspice_runs(pid=None, proc=Path("/proc")):
    """ngspice processes whose parent is PID (this process by default)."""
    pid = os.getpid() if pid is None else pid
    count = 0
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        # the command name sits in parentheses and may hold spaces
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        parent = int(stat[stat.rindex(")") + 2:].split()[1])
        count += name == "ngspice" and parent == pid
    return count


def wait_for_core(cores=None, free=None):
    """Return once this process runs fewer than FREE ngspice runs, or a core is idle."""
    cores = cores or os.cpu_count()
    free = FREE_RUNS if free is None else free
    # the load line first, since counting the own runs reads every process's stat
    while runnable_tasks() > cores and own_ngspice_runs() >= free:
        time.sleep(GATE_POLL_S)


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
    with SLOTS or contextlib.nullcontext():
        wait_for_core()
        started = time.monotonic()
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir,
                                    stdout=out, stderr=subprocess.STDOUT)
            # wait4 gives this child's own usage, which stays right when other
            # threads of the bench run ngspice at the same time
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    with _LEDGER_LOCK:
        LEDGER.append((workdir, cpu_s, started, time.monotonic()))
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "failed" in line.lower() and "meas" in line.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir} (exit {proc.returncode}): {bad[:3]}")
    return text, cpu_s
