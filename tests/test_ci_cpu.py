""".ci/cpu_by_bench.py: CI's CPU seconds by bench and corner, sampled from the processes."""

import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, ".ci", "cpu_by_bench.py")
_spec = importlib.util.spec_from_file_location("cpu_by_bench", PATH)
cpu = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cpu)


def test_where_a_process_belongs():
    b = cpu.belongs
    assert b("/ci/build/signoff/igmara/spec/lane/ss", "/ci", "python") == "lane ss"
    assert b("", "/ci/build/signoff/igmara/spec/sampler_offset/tt_sample_7", "ngspice") == "sampler_offset tt_sample_7"
    # the environment's folder first, the working folder after it
    assert b("/ci/build/signoff/igmara/spec/model/ff", "/ci/build/signoff/igmara/spec/lane/tt/x", "ngspice") == "model ff"
    assert b("/ci/build/signoff/igmara/faults/odt_leg_count/spec/model/ss", "/tmp/copy", "ngspice") == \
        "fault odt_leg_count: model ss"
    assert b("", "/ci/build/signoff/igmara/faults/logic_trim_sign", "vvp") == "fault logic_trim_sign"
    assert b("", "/ci", "make") == "outside signoff: make"


def test_the_table_sums_each_part_and_keeps_each_process_s_largest_figure():
    seen = {}
    cpu.merge(seen, {11: ("lane tt", 10.0), 12: ("lane tt", 5.0), 13: ("model ss", 30.0)})
    cpu.merge(seen, {11: ("lane tt", 40.0), 13: ("model ss", 31.5)})      # 12 ended: its last figure stands
    cpu.merge(seen, {11: ("lane tt", 39.0)})                              # a figure never falls
    cpu.merge(seen, {12: ("flow tt", 7.0)})                               # pid 12 again, another process
    rows = cpu.table(seen)
    assert rows == [("lane tt", 45.0, 2), ("model ss", 31.5, 1), ("flow tt", 7.0, 1)]
    # the same processes met in the other order give the same table
    seen2 = {}
    cpu.merge(seen2, {13: ("model ss", 31.5), 12: ("flow tt", 7.0)})
    cpu.merge(seen2, {11: ("lane tt", 40.0)})
    cpu.merge(seen2, {14: ("lane tt", 5.0)})
    assert cpu.table(seen2) == rows


def test_a_sample_of_this_machine_holds_this_process_and_its_children_only():
    child = subprocess.Popen([sys.executable, "-c", "import time; sum(range(3000000)); time.sleep(5)"])
    try:
        import time
        time.sleep(0.5)
        now = cpu.sample(root=os.getppid())
        assert child.pid in now and os.getppid() in now
        mine = cpu.sample(root=child.pid)
        assert set(mine) == {child.pid}                  # this process is not the child's descendant
        where, c = mine[child.pid]
        assert where.startswith("outside signoff: ") and c > 0
    finally:
        child.kill()
        child.wait()


def test_descendants():
    parents = {1: 0, 10: 1, 11: 10, 12: 11, 20: 1, 21: 20, 30: 99}
    assert cpu.descendants(parents, 10) == {10, 11, 12}
    assert cpu.descendants(parents, 20) == {20, 21}
    assert cpu.descendants(parents, 1) == {1, 10, 11, 12, 20, 21}
    assert cpu.descendants(parents, 12) == {12}
    assert cpu.descendants(parents, 5) == set()


def test_a_garbled_or_empty_record_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu.table({"1": ["lane tt", "ten"]})
    with pytest.raises(ValueError):
        cpu.table({"1": ["lane tt"]})
    for text in ("{}", "[1, 2]", "not json"):
        f = tmp_path / "cpu.json"
        f.write_text(text)
        p = subprocess.run([sys.executable, PATH, "table", str(f)], capture_output=True, text=True)
        assert p.returncode != 0
    f.write_text(json.dumps({"1": ["lane tt", 12.0], "2": ["lane tt", 3.0]}))
    p = subprocess.run([sys.executable, PATH, "table", str(f)], capture_output=True, text=True)
    assert p.returncode == 0 and "15 CPU s in all" in p.stdout and "lane tt" in p.stdout
