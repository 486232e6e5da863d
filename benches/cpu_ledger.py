#!/usr/bin/env python3
"""Simulation CPU of every bench run under signoff: one JSON line a run, and CI's table of them."""
import argparse
import atexit
import json
import os
import re
import resource
import sys
from pathlib import Path

VARIABLE = "SDO_CPU_LEDGER"
# the process that records; the benches' own Python children find it set and leave the count to it
OWNER = "SDO_CPU_LEDGER_OWNER"
# all of CI's simulations, so that it fits two hours on a machine of two cores
BUDGET_S = 12000
FIELDS = {"bench": str, "point": str, "corner": str, "phase": str, "simulation_s": float, "own_s": float,
          "ngspice_s": float, "ngspice_runs": int}


def run_place(folder):
    """Bench, point and phase of a run from its signoff folder (.../spec/BENCH/POINT).

    A planted fault's runs sit under faults/NAME/run/, and their phase is the
    fault's name.
    """
    parts = Path(folder).parts
    if len(parts) < 3 or parts[-3] != "spec":
        raise ValueError(f"{folder} is not a bench run's folder of signoff (spec/BENCH/POINT)")
    if len(parts) >= 6 and parts[-4] == "run" and parts[-6] == "faults":
        return parts[-2], parts[-1], f"fault {parts[-5]}"
    return parts[-2], parts[-1], "specification"


def entry(bench=None, ngspice=(), environ=None, usage=None):
    """The ledger line of this process: its children's CPU, its own, and its ngspice runs.

    NGSPICE holds the CPU seconds of each ngspice run that the bench counted
    itself. USAGE, for tests, stands for the two getrusage() results.
    """
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR", "")
    if folder:
        bench_from_folder, point, phase = run_place(folder)
    else:
        bench_from_folder, point, phase = None, environ.get("SIGNOFF_CORNER", ""), "outside signoff"
    children, own = usage or (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF))
    ngspice = list(ngspice)
    return {"bench": bench or bench_from_folder or Path(sys.argv[0]).stem, "point": point,
            "corner": environ.get("SIGNOFF_CORNER", ""), "phase": phase,
            "simulation_s": round(children.ru_utime + children.ru_stime, 3),
            "own_s": round(own.ru_utime + own.ru_stime, 3),
            "ngspice_s": round(sum(ngspice), 3), "ngspice_runs": len(ngspice)}


def append(path, line):
    # one write of one line, so that benches that end together do not interleave
    with open(path, "a") as handle:
        handle.write(json.dumps(line, sort_keys=True) + "\n")


def start(bench=None, ngspice=lambda: ()):
    """Record this process's CPU in the ledger at its exit, where CI names a ledger.

    NGSPICE gives the CPU seconds of the bench's counted ngspice runs at that
    time. A bench that ends by an exception is still recorded; one that signoff
    kills at its time limit is not.
    """
    path = os.environ.get(VARIABLE)
    if not path or os.environ.get(OWNER):
        return False
    os.environ[OWNER] = str(os.getpid())
    pid = os.getpid()

    def record():
        if os.getpid() != pid:
            return
        # a message, not a traceback, since the bench's own output is judged
        try:
            append(path, entry(bench, ngspice()))
        except (OSError, ValueError) as problem:
            print(f"cpu ledger: no entry written for this run ({problem})", file=sys.stderr)

    atexit.register(record)
    return True


def read(path):
    """Every line of a ledger as a dict; a line that is not a whole entry is an error."""
    lines = Path(path).read_text().splitlines()
    entries = []
    for number, text in enumerate(lines, start=1):
        try:
            line = json.loads(text)
        except json.JSONDecodeError:
            raise ValueError(f"{path}, line {number}: not a ledger entry: {text[:80]!r}") from None
        if not isinstance(line, dict) or set(line) != set(FIELDS):
            raise ValueError(f"{path}, line {number}: fields {sorted(line) if isinstance(line, dict) else line} "
                             f"are not {sorted(FIELDS)}")
        for name, kind in FIELDS.items():
            value = line[name]
            if kind is str and not isinstance(value, str) or kind is not str and (
                    isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0):
                raise ValueError(f"{path}, line {number}: {name} = {value!r}")
        entries.append(line)
    return entries


def totals(entries):
    """CPU seconds by (phase, bench, point), each with its run count, in the ledger's order."""
    table = {}
    for line in entries:
        key = (line["phase"], line["bench"], line["point"])
        simulation, own, ngspice, runs = table.get(key, (0.0, 0.0, 0.0, 0))
        table[key] = (simulation + line["simulation_s"], own + line["own_s"], ngspice + line["ngspice_s"], runs + 1)
    return table


def shell_times(text):
    """User and system seconds of the shell's children from the second line of bash's `times`."""
    lines = text.strip().splitlines()
    found = re.fullmatch(r"\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*", lines[1]) if len(lines) == 2 else None
    if not found:
        raise ValueError(f"unreadable output of times: {text!r}")
    user = int(found[1]) * 60 + float(found[2])
    system = int(found[3]) * 60 + float(found[4])
    return user, system


def run_folders(build):
    """Bench run folders that signoff run made under BUILD (build/signoff), as (phase, bench, point).

    The folders of `signoff sim` (CONFIG.sim.BENCH) are left out.
    """
    build = Path(build)
    if not build.is_dir():
        return set()
    folders = [folder.relative_to(build) for folder in build.rglob("spec/*/*") if folder.is_dir()]
    places = (run_place(folder) for folder in folders if ".sim." not in folder.parts[0])
    return {(phase, bench, point) for bench, point, phase in places}


def report(entries, whole_run=None, folders=(), out=print):
    """CI's table: each bench's CPU by point, each phase's sum, the total, and the whole run's CPU."""
    table = totals(entries)
    out("| Phase | Bench | Point | Runs | Simulation CPU (s) | Bench's own CPU (s) | of it ngspice (s) |")
    out("|---|---|---|---|---|---|---|")
    for (phase, bench, point), (simulation, own, ngspice, runs) in sorted(
            table.items(), key=lambda item: (item[0][0] != "specification", item[0])):
        out(f"| {phase} | {bench} | {point} | {runs} | {simulation:.0f} | {own:.0f} | {ngspice:.0f} |")
    phases, own_total = {}, 0.0
    for (phase, _, _), (simulation, own, _, _) in table.items():
        phases[phase] = phases.get(phase, 0.0) + simulation
        own_total += own
    for phase in sorted(phases, key=lambda p: (p != "specification", p)):
        out(f"simulation CPU of the {phase}: {phases[phase]:.0f} s")
    total = sum(phases.values())
    out(f"simulation CPU of every bench run: {total:.0f} s, and the benches' own Python {own_total:.0f} s")
    verdict = "within" if total <= BUDGET_S else f"over by {total - BUDGET_S:.0f} s"
    out(f"budget of {BUDGET_S} s of simulation CPU: {verdict}")
    missing = sorted(set(folders) - {key for key in table})
    for phase, bench, point in missing:
        out(f"no ledger entry for {bench} at {point} ({phase}): the bench did not reach its end")
    if whole_run is not None:
        out(f"CPU of the whole CI run, from the shell's children: {whole_run:.0f} s")
        if whole_run > 0:
            out(f"the bench runs' simulation and own CPU are {100 * (total + own_total) / whole_run:.0f} % of it")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ledger")
    parser.add_argument("--build", help="signoff's output folder, whose bench runs the ledger must cover")
    parser.add_argument("--times", help="output of bash's times, for the whole run's CPU")
    args = parser.parse_args()
    folders = run_folders(args.build) if args.build else set()
    if not Path(args.ledger).is_file():
        if folders:
            print(f"CPU ledger {args.ledger} is missing, although signoff ran {len(folders)} bench runs")
            return 1
        print(f"CPU ledger {args.ledger} is missing and signoff ran no bench")
        return 0
    try:
        entries = read(args.ledger)
    except (OSError, ValueError) as error:
        print(f"CPU ledger unreadable: {error}")
        return 1
    if folders and not entries:
        print(f"CPU ledger {args.ledger} is empty, although signoff ran {len(folders)} bench runs")
        return 1
    whole_run = sum(shell_times(args.times)) if args.times else None
    report(entries, whole_run, folders)
    return 0


if __name__ == "__main__":
    sys.exit(main())
