"""Tests of the lane script's own plumbing (benches/lane.py): it fails loudly and prints no figure when it can't
measure, and it reads figures and codes as meant."""
import os
import subprocess
import sys

import pytest

import lane

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_lane(args, env=None):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py")] + args,
                          capture_output=True, text=True, env=e, timeout=120)


def test_no_signoff_environment_fails_without_figures():
    p = run_lane([])
    assert p.returncode != 0
    assert "bit_errors" not in p.stdout and "bits_counted" not in p.stdout
    assert "SIGNOFF_HEADER" in p.stderr


def test_missing_header_fails_without_figures(tmp_path):
    p = run_lane(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"),
                  "--dir", str(tmp_path)])
    assert p.returncode != 0
    assert "=" not in p.stdout
    assert "missing" in p.stderr


def test_standin_refused_in_the_signed_lane(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* empty\n")
    p = run_lane(["--standin", "sampler"], env={"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(h),
                                                 "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode != 0
    assert "transistors only" in p.stderr


def test_unknown_standin_refused(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.main(["--standin", "nokit_cell", "--header", "x", "--netlist", "x", "--dir", str(tmp_path)])


def test_failed_simulation_raises(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* no models\n")
    r = lane.Runner(str(tmp_path / "runs"), str(h), str(h), [], 1.8, 0.6, 1.8)
    r.includes = lambda: ""  # the deck alone, without the project's levels
    with pytest.raises(lane.LaneError):
        r.run("bad", "R1 a 0 1k\nxq a b no_such_subckt\n.control\nop\n.endc")


def test_figures_parse_and_ignore_other_lines():
    log = "noise\nbit_errors = 3\nlatency_ns = 2.5e0\nx = y\n  tap7_mv = -12.5\n"
    assert lane.figures(log) == {"bit_errors": 3.0, "latency_ns": 2.5, "tap7_mv": -12.5}


def test_code_bits_msb_first():
    assert lane.bits_of(0b100110, 6) == [1, 0, 0, 1, 1, 0]
    assert lane.bits_of(5, 3) == [1, 0, 1]
    assert lane.ladder_step(5, 1.8).splitlines()[:3] == ["alter vc0 dc = 1.8", "alter vc1 dc = 0",
                                                        "alter vc2 dc = 1.8"]


def _pwl_of(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    nums = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(nums[k]), nums[k + 1]) for k in range(0, len(nums), 2)]


def test_stepped_delay_code_bits():
    codes = dict(vref=32, dly=0, dfe=2, trim=[17] * 4)
    text = lane.code_sources(codes, dly_steps=[(0.0, 0), (13e-9, 21), (17e-9, 42)])
    # 0 -> 21 (0b010101) -> 42 (0b101010): bit 0 rises at 13 ns and falls at 17 ns, bit 1 only rises at 17 ns
    assert _pwl_of(text, "Vdl0") == [(0.0, "0"), (13e-9, "0"), (13.05e-9, "{vdd}"), (17e-9, "{vdd}"),
                                     (17.05e-9, "0")]
    assert _pwl_of(text, "Vdl1") == [(0.0, "0"), (17e-9, "0"), (17.05e-9, "{vdd}")]
    assert _pwl_of(text, "Vdl5") == [(0.0, "0"), (17e-9, "0"), (17.05e-9, "{vdd}")]
    assert _pwl_of(text, "Vdl4") == [(0.0, "0"), (13e-9, "0"), (13.05e-9, "{vdd}"), (17e-9, "{vdd}"),
                                     (17.05e-9, "0")]
    # the static form is unchanged: code 42 as levels
    static = lane.code_sources(dict(codes, dly=42))
    assert "Vdl5 dl5_s 0 {vdd}" in static and "Vdl0 dl0_s 0 0" in static


@pytest.mark.parametrize("steps", [[], [(1e-9, 3)], [(0.0, 1), (5e-9, 2), (5e-9, 3)], [(0.0, 1), (4e-9, 2), (3e-9, 3)]])
def test_stepped_delay_code_bad_steps_fail(steps):
    with pytest.raises(lane.LaneError):
        lane.code_sources(dict(vref=0, dly=0, dfe=0, trim=[0] * 4), dly_steps=steps)
