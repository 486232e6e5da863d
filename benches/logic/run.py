#!/usr/bin/env python3
"""Logic bench: sdo_ctrl in Icarus, closed around the model, printing its figures."""
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
sys.path.append(str(HERE.parent))

import cpu_ledger  # noqa: E402
from model import closed_loop as loop  # noqa: E402

cpu_ledger.start()

# cases that fail today and stay in as listed misses (name: reason)
LISTED_MISSES = {}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    figures_path = workdir / "figures.json"
    if figures_path.exists():
        figures_path.unlink()
    results_xml = workdir / "results.xml"

    started = cpu_seconds()
    runner = loop.build(workdir)
    os.environ["SDO_LOGIC_FIGURES"] = str(figures_path)
    try:
        runner.test(test_module="cases", hdl_toplevel="sdo_harness", build_dir=str(workdir / "sim"),
                    test_dir=str(workdir), results_xml=str(results_xml), log_file=str(workdir / "cases.log"),
                    extra_env=loop.SIMULATOR_ENV, seed=1)
    except SystemExit as stop:
        print(f"logic bench: simulation failed ({stop.code}); see {workdir / 'cases.log'}")
        return 1

    names, failed = loop.failed_tests(results_xml)
    figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
    seconds = {case.get("name"): float(case.get("time", 0.0))
               for case in ElementTree.parse(results_xml).getroot().iter("testcase")}
    for name in names:
        state = "failed" if name in failed else "passed"
        note = f" (listed miss: {LISTED_MISSES[name]})" if name in LISTED_MISSES else ""
        print(f"case {name}: {state} in {seconds[name]:.1f} s{note}")
    print(f"cases = {len(names)}")
    print(f"failures = {len(failed)}")
    missing = [name for name in ("no_band_flagged", "unknown_outputs") if name not in figures]
    for name in ("no_band_flagged", "unknown_outputs"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"logic bench took {cpu_seconds() - started:.1f} s of CPU with its simulator; log in {workdir / 'cases.log'}")
    if missing:
        print(f"logic bench: no figure for {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
