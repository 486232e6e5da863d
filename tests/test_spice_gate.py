import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


def test_runnable_tasks_read_from_the_load_line():
    assert spice.runnable_tasks("10.75 13.21 15.16 12/238 28982\n") == 12
    assert spice.runnable_tasks("0.00 0.01 0.05 1/95 4000") == 1


@pytest.mark.parametrize("line", ["", "10.75 13.21 15.16", "1.0 1.0 1.0 x/238 1", "1.0 1.0 1.0 12 1"])
def test_garbled_load_line_fails(line):
    with pytest.raises(RuntimeError):
        spice.runnable_tasks(line)


def fake_proc(tmp_path, entries):
    for pid, name, parent in entries:
        folder = tmp_path / str(pid)
        folder.mkdir()
        (folder / "stat").write_text(f"{pid} ({name}) S {parent} {pid} {pid} 0 -1\n")
    (tmp_path / "self").mkdir()
    return tmp_path


def test_own_ngspice_runs_counts_children_named_ngspice(tmp_path):
    proc = fake_proc(tmp_path, [(11, "ngspice", 10), (12, "ngspice", 10), (13, "ngspice", 99),
                                (14, "python3", 10), (15, "ngspice x", 10)])
    assert spice.own_ngspice_runs(10, proc) == 2
    assert spice.own_ngspice_runs(99, proc) == 1
    assert spice.own_ngspice_runs(12, proc) == 0


def test_first_run_never_waits(monkeypatch):
    monkeypatch.setattr(spice, "own_ngspice_runs", lambda: 0)
    monkeypatch.setattr(spice, "runnable_tasks", lambda: 100)
    spice.wait_for_core(cores=8, free=1)


def test_free_runs_never_wait(monkeypatch):
    monkeypatch.setattr(spice, "own_ngspice_runs", lambda: 1)
    monkeypatch.setattr(spice, "runnable_tasks", lambda: 100)
    spice.wait_for_core(cores=8, free=2)


def test_extra_run_waits_for_an_idle_core(monkeypatch):
    loads = iter([12, 9, 8])
    slept = []
    monkeypatch.setattr(spice, "own_ngspice_runs", lambda: 1)
    monkeypatch.setattr(spice, "runnable_tasks", lambda: next(loads))
    monkeypatch.setattr(spice.time, "sleep", slept.append)
    spice.wait_for_core(cores=8, free=1)
    assert len(slept) == 2

