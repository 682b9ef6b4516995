"""igmara_logic's SystemVerilog: Yosys reads and synthesises it, Verilator lints it, Icarus runs its reset test."""

import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
MODULES = ["eye_search", "igmara_logic", "offset_cal", "prbs7_check", "reg_block", "rx_gearbox", "train_seq"]


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed: the check cannot run"
    return path


def test_one_module_a_file():
    assert sorted(os.path.basename(p)[:-3] for p in RTL) == MODULES
    for p in RTL:
        text = open(p).read()
        mods = re.findall(r"^\s*module\s+(\w+)", text, re.M)
        assert mods == [os.path.basename(p)[:-3]], f"{p}: modules {mods}"


def synth_stat():
    need("yosys")
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(RTL)} --top igmara_logic; synth -top igmara_logic; stat"
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=env)
    return p


def test_yosys_synthesises():
    p = synth_stat()
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert not re.search(r"^ERROR", p.stdout, re.M)
    stat = p.stdout[p.stdout.rindex("Printing statistics"):]
    m = re.search(r"^\s+(\d+)\s+cells$", stat, re.M)
    assert m, "no cell count in Yosys's statistics"
    cells = int(m.group(1))
    print(f"yosys generic cells = {cells}")
    flops = sum(int(n) for n, _ in re.findall(r"^\s+(\d+)\s+\$_(S?DFFE?_\w+)$", stat, re.M))
    print(f"yosys flip-flops = {flops}")
    assert "DLATCH" not in stat and "$_SR_" not in stat, "the logic must have no latch"
    # 7739 before the minimum-eye, abort and FIFO-flush registers, the code restore, the alignment's scoring, the
    # centre's map scan and the registered APB outputs; 9099 with them (docs/notes/logic.md, Size)
    assert 1000 < cells < 10000, f"{cells} cells: a few thousand expected"
    assert flops > 900, f"{flops} flip-flops: the margin map alone has 896"


def test_verilator_lint_clean():
    need("verilator")
    p = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "igmara_logic"] + RTL,
                       capture_output=True, text=True)
    warnings = [l for l in (p.stdout + p.stderr).splitlines() if l.startswith("%")]
    assert p.returncode == 0 and not warnings, "\n".join(warnings[:20])


def test_reset_test_in_icarus(tmp_path):
    need("iverilog")
    vvp = tmp_path / "reset.vvp"
    tb = os.path.join(ROOT, "rtl", "bench", "reset_tb.sv")
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), tb] + RTL, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    m = re.findall(r"^unknown_outputs = (\d+)$", p.stdout, re.M)
    assert m == ["0"], p.stdout
    assert "outputs_checked = 13" in p.stdout
    assert "reads_checked = 162" in p.stdout


def test_yosys_maps_to_sky130hd():
    """The same synthesis mapped onto the kit's sky130_fd_sc_hd cells (typical library): the count that the
    OpenROAD flow starts from."""
    need("yosys")
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert os.path.exists(lib), f"no {lib}: the check cannot run"
    script = (f"read_slang {' '.join(RTL)} --top igmara_logic; synth -top igmara_logic; dfflibmap -liberty {lib}; "
              f"abc -D 8000 -liberty {lib}; opt_clean; stat -liberty {lib}")
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    stat = p.stdout[p.stdout.rindex("Printing statistics"):]
    m = re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.M)
    a = re.search(r"Chip area for module '\\igmara_logic': ([\d.]+)", stat)
    assert m and a, "no cell count or area in Yosys's statistics"
    cells, area = int(m.group(1)), float(a.group(1))
    print(f"yosys sky130hd cells = {cells}, area = {area:.0f} um2")
    assert not re.search(r"\$_\w+", stat), "generic cells left unmapped"
    assert 1000 < cells < 7500           # 6582 at the registered APB outputs (80 880 um2), 6135 before (83 192 um2)
