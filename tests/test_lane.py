"""Tests of the lane script's own plumbing (benches/lane.py): it fails loudly and prints no figure when it can't
measure, and it reads figures and codes as meant."""
import os
import subprocess
import sys

import numpy as np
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


# ---- read_delays: a synthetic strobe path with known delays -------------------------------------------------------

NS = 1e-9
VDD = 1.8
DRX = 0.34 * NS      # pad to dqs_rx output
CLK = 0.20 * NS      # dly_line output to the clock pin


def _wave(t, edges, v0, v1, ramp=40e-12):
    """A two-level waveform from alternating (time, rising) edges, each a linear ramp centred on its time."""
    edges = sorted(edges)
    assert all(a[1] != b[1] for a, b in zip(edges, edges[1:])), "edges must alternate"
    v = np.full_like(t, v1 if edges and not edges[0][1] else v0)
    for te, rising in edges:
        frac = np.clip((t - te) / ramp + 0.5, 0, 1)
        lo, hi = (v0, v1) if rising else (v1, v0)
        v = np.where(t >= te - ramp / 2, lo + (hi - lo) * frac, v)
    return v


def _delay_waves(steps, ddl, t_end=26 * NS, swap_after=None, ck0_first=False):
    """Waveforms of a delay run: DQS pad rising crossings at n + 0.6 ns, falling at n + 0.1 ns; each edge takes the
    code active when it enters (ddl(code) through the line); ck_dly rising edges alternate between ck180 and ck0
    (ck0 first if ck0_first), the roles swapped from swap_after on."""
    t = np.arange(0, t_end, 1e-12)
    pad = [(n * NS + 0.6 * NS, True) for n in range(int(t_end / NS))] + \
          [(n * NS + 0.1 * NS, False) for n in range(int(t_end / NS))]

    def code_at(te):
        return [c for tc, c in steps if tc <= te][-1]

    def through(frac, invert):
        return [(te + DRX + frac * ddl(code_at(te)), rising != invert) for te, rising in pad]

    v = {"v(dqs_t)": _wave(t, pad, 0.1, 0.3), "v(dqs_c)": _wave(t, [(te, not r) for te, r in pad], 0.1, 0.3)}
    v["v(xrx.dqs_ck)"] = _wave(t, through(0, False), 0, VDD)
    v["v(xrx.xdly.d4)"] = _wave(t, through(0.25, True), 0, VDD)
    v["v(xrx.xdly.d8)"] = _wave(t, through(0.5, True), 0, VDD)   # the taps invert, as in dly_line
    v["v(xrx.xdly.d12)"] = _wave(t, through(0.75, True), 0, VDD)
    out = sorted(through(1.0, False))
    v["v(xrx.ck_dly)"] = _wave(t, out, 0, VDD)
    rises = [te for te, r in out if r]
    ck = {"ck0": [], "ck180": []}
    for k, te in enumerate(rises):
        first = (k % 2 == 0) != ck0_first
        if swap_after is not None and te > swap_after:
            first = not first
        p = "ck180" if first else "ck0"
        ck[p] += [(te + CLK, True), (te + CLK + 1 * NS, False)]
    for p in ck:
        v[f"v(xrx.{p})"] = _wave(t, ck[p], 0, VDD)
    return t, v


def _ddl(code):
    return 0.7 * NS + 0.015 * NS * code


@pytest.mark.parametrize("ck0_first", [False, True])
def test_read_delays_known_chain(ck0_first):
    steps = lane.delay_steps([0, 21, 42, 63])
    assert steps == [(0.0, 0), (13 * NS, 21), (17 * NS, 42), (21 * NS, 63)]
    t, v = _delay_waves(steps, _ddl, ck0_first=ck0_first)
    got = lane.read_delays(t, v, steps, VDD / 2)
    assert sorted(got) == [0, 21, 42, 63]
    for c in got:
        assert got[c] == pytest.approx(DRX + _ddl(c) + CLK, abs=1e-13)


def test_read_delays_pin_change_fails():
    steps = lane.delay_steps([0, 21, 42, 63])
    t, v = _delay_waves(steps, _ddl, swap_after=16 * NS)
    with pytest.raises(lane.LaneError, match="lost or added"):
        lane.read_delays(t, v, steps, VDD / 2)


def test_read_delays_edge_still_in_line_at_next_change_fails():
    steps = lane.delay_steps([0, 21, 42])
    t, v = _delay_waves(steps, lambda c: 0.7 * NS + 0.15 * NS * c)   # 3.85 ns at code 21: past the next change
    with pytest.raises(lane.LaneError, match="after the next code change"):
        lane.read_delays(t, v, steps, VDD / 2)


def test_read_delays_change_too_close_to_the_edge_before_fails():
    steps = [(0.0, 0), (13.25 * NS, 21)]   # the falling edge before 13.6 ns reaches the line at 13.44 ns
    t, v = _delay_waves(steps, _ddl)
    with pytest.raises(lane.LaneError, match="before the code settled"):
        lane.read_delays(t, v, steps, VDD / 2)


def test_read_delays_flat_line_output_fails():
    steps = lane.delay_steps([0, 21])
    t, v = _delay_waves(steps, _ddl)
    v["v(xrx.ck_dly)"] = np.zeros_like(t)
    with pytest.raises(lane.cap.CaptureError):
        lane.read_delays(t, v, steps, VDD / 2)
