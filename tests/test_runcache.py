"""benches/runcache.py: the key of a run (what enters it and what doesn't) and the store; the Runner's reuse."""

import os

import pytest

import lane
import runcache as rc

INIT = "set num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n"

CELLS = """* cells
.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
xi a m inner
R2 m b 2k
.ends
.subckt spare a b
R3 a b 3k
.ends
"""

HEADER = """* corner
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 25
.param vdd=1.8
"""

BODY = """V1 a 0 1
xo a 0 outer
xk a 0 sky130_fd_pr__res_generic_po w=1 l=1
.control
op
.endc
"""


def _project(root, cells=CELLS, header=HEADER):
    os.makedirs(root, exist_ok=True)
    for name, text in (("cells.spice", cells), ("header.spice", header)):
        with open(os.path.join(root, name), "w") as f:
            f.write(text)
    return [os.path.join(root, "header.spice"), os.path.join(root, "cells.spice")]


def _key(root, body=BODY, **kw):
    root = str(root)
    return rc.run_key(INIT.format(root=root), body, _project(root, **kw), root)


def test_same_content_at_two_paths_same_key(tmp_path):
    assert _key(tmp_path / "a") == _key(tmp_path / "copy" / "b")


def test_comments_and_blank_lines_do_not_count(tmp_path):
    cells = CELLS.replace("R1 a b 1k", "* a comment\n\nR1 a b 1k")
    assert _key(tmp_path / "a") == _key(tmp_path / "b", cells=cells, body="* title note\n" + BODY)


def test_a_used_subckt_counts_even_two_levels_down(tmp_path):
    k0 = _key(tmp_path / "a")
    assert _key(tmp_path / "b", cells=CELLS.replace("R1 a b 1k", "R1 a b 1.1k")) != k0   # inner, used by outer
    assert _key(tmp_path / "c", cells=CELLS.replace("R2 m b 2k", "R2 m b 2.2k")) != k0   # outer


def test_an_unused_subckt_does_not_count(tmp_path):
    assert _key(tmp_path / "a") == _key(tmp_path / "b", cells=CELLS.replace("R3 a b 3k", "R3 a b 9k"))


def test_header_lines_and_body_count(tmp_path):
    k0 = _key(tmp_path / "a")
    assert _key(tmp_path / "b", header=HEADER.replace(".temp 25", ".temp 95")) != k0
    assert _key(tmp_path / "c", header=HEADER.replace("tt.spice", "ss.spice")) != k0
    assert _key(tmp_path / "d", body=BODY.replace("V1 a 0 1", "V1 a 0 1.1")) != k0


def test_quoted_parameter_expressions_do_not_hide_the_subckt(tmp_path):
    # xschem writes expressions with spaces in quotes; the subcircuit is still the last bare token, and a change in
    # an unused cell that carries them leaves the key alone
    cells = CELLS.replace("R3 a b 3k", "XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 nrd='0.29 / W' ad={1 * 2}")
    body = BODY.replace("xo a 0 outer", "xo a 0 outer nrs='0.29 / W'")
    k0 = _key(tmp_path / "a", cells=cells, body=body)
    assert _key(tmp_path / "b", cells=cells.replace("w=1 ", "w=2 "), body=body) == k0
    assert _key(tmp_path / "c", cells=cells.replace("R1 a b 1k", "R1 a b 7k"), body=body) != k0
    assert rc.instance_subckt("XM1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 nrd='0.29 / W' m=1") == "sky130_fd_pr__nfet_01v8"


def test_continuation_lines_are_read_whole(tmp_path):
    cells = CELLS.replace(".subckt outer a b\nxi a m inner", ".subckt outer a b\nxi a\n+ m inner")
    k0 = _key(tmp_path / "a", cells=cells)
    assert _key(tmp_path / "b", cells=cells.replace("R1 a b 1k", "R1 a b 5k")) != k0


def test_an_unknown_subckt_puts_everything_in_the_key(tmp_path):
    body = BODY + "xz a 0 made_elsewhere\n"
    k0 = _key(tmp_path / "a", body=body)
    # the spare cell is unused, but with a subcircuit of unknown origin nothing is left out
    assert _key(tmp_path / "b", body=body, cells=CELLS.replace("R3 a b 3k", "R3 a b 9k")) != k0


def test_a_relative_include_in_the_body_is_read(tmp_path):
    root = tmp_path / "p"
    os.makedirs(root / "fixture")
    (root / "fixture" / "part.sp").write_text(".subckt part a\nR9 a 0 1k\n.ends\n")
    body = ".include fixture/part.sp\nxp a part\n" + BODY
    k0 = _key(root, body=body)
    (root / "fixture" / "part.sp").write_text(".subckt part a\nR9 a 0 2k\n.ends\n")
    assert _key(root, body=body) != k0


def test_missing_or_garbled_input_gets_no_key(tmp_path):
    with pytest.raises(rc.CacheKeyError):
        rc.run_key(INIT, BODY, [str(tmp_path / "nothing.spice")], str(tmp_path))
    with pytest.raises(rc.CacheKeyError):
        _key(tmp_path / "a", cells=CELLS.replace(".ends\n.subckt outer", ".subckt outer", 1))
    with pytest.raises(rc.CacheKeyError):
        _key(tmp_path / "b", body=".include no_such_file.sp\n" + BODY)


def test_store_keeps_and_fetches(tmp_path):
    s = rc.Store(str(tmp_path / "store"))
    src = tmp_path / "run"
    src.mkdir()
    (src / "run.log").write_text("x = 1\n")
    (src / "wave.txt").write_text("0 1\n")
    assert s.fetch("k1", str(tmp_path / "dest")) is None
    lk = s.lock("k1")
    s.keep("k1", str(src), ["run.log", "wave.txt"], {"cpu_s": "2.50"})
    lk.close()
    rec = s.fetch("k1", str(tmp_path / "dest"))
    assert rec == {"cpu_s": "2.50"}
    assert (tmp_path / "dest" / "wave.txt").read_text() == "0 1\n"
    (tmp_path / "store" / "k1" / "meta.txt").write_text("garbled\n")
    with pytest.raises(rc.CacheKeyError):
        s.fetch("k1", str(tmp_path / "dest2"))


def test_runner_reuses_an_identical_run_and_only_that(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "RUN_STORE", str(tmp_path / "store"))
    files = _project(str(tmp_path / "cells"), header="* empty corner\n")
    body = "V1 a 0 1\nxo a 0 outer\n.control\nop\nprint v(xo.m)\n.endc"
    r1 = lane.Runner(str(tmp_path / "r1"), files[0], files[1], [], 1.8, 0.6, 1.8)
    _, log1 = r1.run("one", body, reuse=True)
    assert "v(xo.m)" in log1 and "one" not in r1.reused
    r2 = lane.Runner(str(tmp_path / "r2"), files[0], files[1], [], 1.8, 0.6, 1.8)
    _, log2 = r2.run("again", body, reuse=True)
    assert r2.reused.get("again") and r2.cpu["again"] == 0.0
    assert log2 == log1
    assert os.path.isfile(tmp_path / "r2" / "again" / "reused.txt")
    _, log3 = r2.run("other", body.replace("V1 a 0 1", "V1 a 0 2"), reuse=True)
    assert "other" not in r2.reused and log3 != log1
