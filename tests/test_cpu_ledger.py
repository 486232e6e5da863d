import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import cpu_ledger  # noqa: E402

RUN = "/ci/build/signoff/sdo_clock"


def line(**changes):
    base = {"bench": "loop", "point": "typical", "corner": "typical", "phase": "specification",
            "simulation_s": 100.0, "own_s": 2.0, "ngspice_s": 98.0, "ngspice_runs": 3}
    return base | changes


def write(path, entries):
    path.write_text("".join(json.dumps(e) + "\n" for e in entries))
    return path


# where a run belongs

def test_run_place_specification_and_fault():
    assert cpu_ledger.run_place(f"{RUN}/spec/array/typical_droop_ring_1") == (
        "array", "typical_droop_ring_1", "specification")
    assert cpu_ledger.run_place(f"{RUN}/faults/pump-bias-doubled/run/spec/model/slow") == (
        "model", "slow", "fault pump-bias-doubled")


def test_run_place_refuses_other_folders():
    with pytest.raises(ValueError):
        cpu_ledger.run_place("/ci/build/loop/typical")


def test_entry_counts_children_and_own_time():
    usage = (SimpleNamespace(ru_utime=30.0, ru_stime=2.5), SimpleNamespace(ru_utime=1.0, ru_stime=0.25))
    environ = {"SIGNOFF_DIR": f"{RUN}/faults/fine-msb-doubled/run/spec/ring/fast", "SIGNOFF_CORNER": "fast"}
    found = cpu_ledger.entry(ngspice=[10.0, 20.0], environ=environ, usage=usage)
    assert found == {"bench": "ring", "point": "fast", "corner": "fast", "phase": "fault fine-msb-doubled",
                     "simulation_s": 32.5, "own_s": 1.25, "ngspice_s": 30.0, "ngspice_runs": 2}


# reading the ledger

def test_read_and_totals_known_answer(tmp_path):
    ledger = write(tmp_path / "ledger.jsonl", [
        line(), line(point="slow", corner="slow", simulation_s=250.0),
        line(phase="fault pump-bias-doubled", bench="model", simulation_s=40.0, own_s=1.0),
        line(simulation_s=5.0, own_s=0.5, ngspice_s=4.0, ngspice_runs=1)])
    table = cpu_ledger.totals(cpu_ledger.read(ledger))
    assert table[("specification", "loop", "typical")] == (105.0, 2.5, 102.0, 2)
    assert table[("specification", "loop", "slow")][0] == 250.0
    assert table[("fault pump-bias-doubled", "model", "typical")][0] == 40.0


def test_report_sums_phases_apart():
    printed = []
    entries = [line(simulation_s=300.0), line(phase="fault band-search-farthest", bench="logic", simulation_s=70.0),
               line(point="fast", simulation_s=200.0)]
    total = cpu_ledger.report(entries, whole_run=900.0, out=printed.append)
    assert total == 570.0
    assert "simulation CPU of the specification: 500 s" in printed
    assert "simulation CPU of the fault band-search-farthest: 70 s" in printed
    assert "CPU of the whole CI run, from the shell's children: 900 s" in printed
    assert "the bench runs' simulation and own CPU are 64 % of it" in printed
    # the specification's rows come ahead of the fault's
    rows = [text for text in printed if text.startswith("| ") and "Phase" not in text]
    assert rows[-1].startswith("| fault band-search-farthest | logic |")


def test_report_judges_the_budget_both_ways():
    within, over = [], []
    cpu_ledger.report([line(simulation_s=cpu_ledger.BUDGET_S)], out=within.append)
    cpu_ledger.report([line(simulation_s=cpu_ledger.BUDGET_S - 1.0), line(point="slow", simulation_s=501.0)],
                      out=over.append)
    assert "budget of 12000 s of simulation CPU: within" in within
    assert "budget of 12000 s of simulation CPU: over by 500 s" in over


def test_report_names_runs_without_entry():
    printed = []
    cpu_ledger.report([line()], folders={("specification", "loop", "typical"), ("specification", "array", "slow")},
                      out=printed.append)
    assert [t for t in printed if t.startswith("no ledger entry")] == [
        "no ledger entry for array at slow (specification): the bench did not reach its end"]


@pytest.mark.parametrize("text", [
    '{"bench": "loop", "point": "typical"',
    json.dumps(line(simulation_s="100")),
    json.dumps(line(simulation_s=-1.0)),
    json.dumps({k: v for k, v in line().items() if k != "phase"}),
    json.dumps(line() | {"extra": 1}),
    "loop typical 100",
])
def test_garbled_line_fails(tmp_path, text):
    ledger = tmp_path / "ledger.jsonl"
    ledger.write_text(json.dumps(line()) + "\n" + text + "\n")
    with pytest.raises(ValueError, match="line 2"):
        cpu_ledger.read(ledger)


def test_shell_times_known_answer_and_garbled():
    assert cpu_ledger.shell_times("0m0.010s 0m0.004s\n61m2.500s 1m0.250s\n") == (3662.5, 60.25)
    with pytest.raises(ValueError):
        cpu_ledger.shell_times("0m0.010s 0m0.004s\n")


# CI's command

def run_main(*args):
    return subprocess.run([sys.executable, str(BENCHES / "cpu_ledger.py"), *map(str, args)],
                          capture_output=True, text=True)


def make_run_folder(build, *parts):
    folder = build.joinpath("sdo_clock", *parts)
    folder.mkdir(parents=True)
    return folder


def test_missing_ledger_fails_after_bench_runs(tmp_path):
    build = tmp_path / "signoff"
    make_run_folder(build, "spec", "loop", "typical")
    done = run_main(tmp_path / "none.jsonl", "--build", build)
    assert done.returncode == 1 and "missing" in done.stdout
    assert run_main(tmp_path / "none.jsonl", "--build", tmp_path / "empty").returncode == 0


def test_signoff_sim_folders_are_not_bench_runs_of_ci(tmp_path):
    build = tmp_path / "signoff"
    (build / "sdo_clock.sim.logic" / "spec" / "logic" / "typical").mkdir(parents=True)
    assert cpu_ledger.run_folders(build) == set()
    assert run_main(tmp_path / "none.jsonl", "--build", build).returncode == 0


def test_garbled_or_empty_ledger_fails(tmp_path):
    build = tmp_path / "signoff"
    make_run_folder(build, "spec", "loop", "typical")
    ledger = tmp_path / "ledger.jsonl"
    ledger.write_text("")
    assert run_main(ledger, "--build", build).returncode == 1
    ledger.write_text(json.dumps(line())[:-5] + "\n")
    done = run_main(ledger, "--build", build)
    assert done.returncode == 1 and "unreadable" in done.stdout


def test_whole_command_prints_table(tmp_path):
    build = tmp_path / "signoff"
    make_run_folder(build, "spec", "loop", "typical")
    make_run_folder(build, "faults", "pump-bias-doubled", "run", "spec", "model", "fast")
    ledger = write(tmp_path / "ledger.jsonl", [line(simulation_s=1200.0),
                                               line(phase="fault pump-bias-doubled", bench="model", point="fast",
                                                    corner="fast", simulation_s=300.0)])
    done = run_main(ledger, "--build", build, "--times", "0m1.000s 0m0.500s\n25m0.000s 1m40.000s")
    assert done.returncode == 0, done.stdout
    assert "simulation CPU of every bench run: 1500 s" in done.stdout
    assert "CPU of the whole CI run, from the shell's children: 1600 s" in done.stdout
    assert "no ledger entry" not in done.stdout


# recording at a bench's exit

BENCH = """
import subprocess, sys, time
sys.path.insert(0, {benches!r})
import cpu_ledger
cpu_ledger.start()
# a child Python that would record again if the owner were not known
subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, {benches!r}); import cpu_ledger; "
                "print(cpu_ledger.start())"], check=True)
subprocess.run([sys.executable, "-c", "import time\\nt = time.process_time()\\n"
                "while time.process_time() - t < 0.5: pass"], check=True)
{ending}
"""


@pytest.mark.parametrize("ending", ["", "raise RuntimeError('simulation failed')"])
def test_bench_records_once_at_exit_even_when_it_fails(tmp_path, ending):
    folder = tmp_path / "build/signoff/sdo_clock/spec/crossing/slow_temp_-40"
    ledger = tmp_path / "ledger.jsonl"
    environ = {k: v for k, v in os.environ.items() if k != cpu_ledger.OWNER}
    environ |= {cpu_ledger.VARIABLE: str(ledger), "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "slow"}
    done = subprocess.run([sys.executable, "-c", BENCH.format(benches=str(BENCHES), ending=ending)],
                          env=environ, capture_output=True, text=True)
    assert done.returncode == (1 if ending else 0), done.stderr
    assert done.stdout.strip() == "False"
    entries = cpu_ledger.read(ledger)
    assert len(entries) == 1
    assert entries[0]["bench"] == "crossing" and entries[0]["point"] == "slow_temp_-40"
    assert 0.5 <= entries[0]["simulation_s"] < 5.0


def test_bench_outside_a_signoff_folder_says_so_and_keeps_its_exit_code(tmp_path):
    ledger = tmp_path / "ledger.jsonl"
    environ = {k: v for k, v in os.environ.items() if k != cpu_ledger.OWNER}
    environ |= {cpu_ledger.VARIABLE: str(ledger), "SIGNOFF_DIR": str(tmp_path / "elsewhere")}
    code = f"import sys; sys.path.insert(0, {str(BENCHES)!r}); import cpu_ledger; cpu_ledger.start()"
    done = subprocess.run([sys.executable, "-c", code], env=environ, capture_output=True, text=True)
    assert done.returncode == 0
    assert "no entry written" in done.stderr and "Traceback" not in done.stderr
    assert not ledger.exists()


# both copies of the ngspice helper

def test_ngspice_cpu_counts_both_import_names():
    script = f"""
import sys
sys.path.insert(0, {str(BENCHES)!r}); sys.path.insert(0, {str(BENCHES.parent)!r})
import spice
from benches import spice as package_spice
assert spice is not package_spice
spice.LEDGER.append(("a", 3.0, 0.0, 1.0))
package_spice.LEDGER.append(("b", 5.0, 0.0, 1.0))
print(sorted(spice.ledger_cpu()), sorted(package_spice.ledger_cpu()))
"""
    environment = {k: v for k, v in os.environ.items() if k != cpu_ledger.VARIABLE}
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment,
                            check=True)
    assert result.stdout.split() == ["[3.0,", "5.0]", "[3.0,", "5.0]"]
