import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = sorted((ROOT / "rtl").glob("*.sv"))


def synthesise(tmp_path, files):
    assert shutil.which("yosys"), "yosys is needed for this test"
    netlist = tmp_path / "sdo_ctrl.v"
    script = (f"read_slang {' '.join(str(f) for f in files)} --top sdo_ctrl; "
              f"synth -top sdo_ctrl; stat; write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True)
    return run, netlist


def test_rtl_synthesises_in_yosys(tmp_path):
    run, netlist = synthesise(tmp_path, RTL)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert not re.search(r"^ERROR", log, re.MULTILINE), log[-3000:]
    assert "Build succeeded: 0 errors" in log
    text = netlist.read_text()
    ports = ["ref_clk", "rst_n", "op_sel", "fb", "win", "band", "fine", "seg", "fine_fast", "ratio", "trim",
             "sel_lo", "sel_mid", "sel_hi", "pfd_hold", "lock", "cal_fail"]
    header = text[text.index("module sdo_ctrl"):text.index(";")]
    for port in ports:
        assert re.search(rf"\b{port}\b", header), port
    # the logic must not be optimised away
    cells = int(re.findall(r"(\d+) cells", run.stdout)[-1])
    assert cells > 500


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "sdo_broken.sv"
    broken.write_text("module sdo_ctrl(input logic a, output logic b); assign b = a & undeclared; endmodule\n")
    run, _ = synthesise(tmp_path, [broken])
    assert run.returncode != 0
