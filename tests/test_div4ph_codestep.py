"""Tests of bench div4ph_codestep's reader (posts/div4ph_codestep.py) on synthetic waveforms with known answers.

The synthetic strobe path: dqs_ck rises at whole ns from 1 ns (falls half a ns later); each of its edges reaches the
taps d4, d8, d12 (inverted) and ck_dly after a quarter, half, three quarters and the whole of the line's delay (the
delay of the code that holds when the edge enters); xdiv.ck follows ck_dly by 0.1 ns; each ck_dly edge from the
release on advances a ring counter c (pin c mod 4 rises, pin c + 2 mod 4 falls, DD after the edge), unless it is
swallowed. Swallowing the two edges of one pulse is a 180-degree slip with the pins still in order; one edge, a
90-degree one.
"""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("div4ph_codestep", os.path.join(ROOT, "posts", "div4ph_codestep.py"))
cs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cs)

VDD = 1.8
DT = 5e-12
TR = 30e-12
DD = 0.5e-9
NS = 1e-9


def wave(t, edges, start=0.0, amp=None):
    """A trapezoid waveform from (time, rising) edges, ramps TR wide centred on each edge."""
    lvl = np.full_like(t, start)
    for te, rising in edges:
        ramp = np.clip((t - (te - TR / 2)) / TR, 0.0, 1.0)
        lvl += ramp if rising else -ramp
    return VDD * lvl if amp is None else amp * lvl


def synth(tend=28 * NS, changes=((15.3 * NS, 1.5 * NS, 1.2 * NS),), swallow=(), skip=(), release=5.2 * NS, d0=1.5 * NS,
          codes=None, icrun=0):
    """Waveforms of one run: changes = [(instant, delay before, delay after)]; swallow = indices of ck_dly edges
    (counted from the release) that do not advance the ring; skip = indices where the ring advances by two."""
    t = np.arange(0, tend + DT / 2, DT)
    src = []
    n = 1
    while n * NS < tend:
        src += [(n * NS, True), ((n + 0.5) * NS, False)]
        n += 1

    def delay(s):
        d = d0
        for tc, _, db in changes:
            if s >= tc:
                d = db
        return d

    taps = {name: [] for name in cs.TAPS}
    for s, rising in src:
        d = delay(s)
        for j, (name, inv) in enumerate(zip(cs.TAPS, cs.TAP_INVERTS)):
            taps[name].append((s + d * j / 4, rising != inv))
    v = {"v(vdd)": np.full_like(t, VDD)}
    for name, inv in zip(cs.TAPS, cs.TAP_INVERTS):
        ed = sorted(taps[name])
        v[name] = wave(t, ed, start=1.0 if inv else 0.0)
    ckd = sorted(taps["v(ck_dly)"])
    v["v(xdiv.ck)"] = wave(t, [(te + 0.1 * NS, r) for te, r in ckd])
    state = [0, 0, 1, 1]
    pin_edges = [[], [], [], []]
    c, m = 0, 0
    for te, rising in ckd:
        if te < release:
            continue
        if m in swallow:
            m += 1
            continue
        if m in skip:
            c += 1
        k, o = c % 4, (c + 2) % 4
        if state[k] == 0:
            pin_edges[k].append((te + DD, True))
            state[k] = 1
        if state[o] == 1:
            pin_edges[o].append((te + DD, False))
            state[o] = 0
        c += 1
        m += 1
    for k in range(4):
        v[cs.PINS[k]] = wave(t, sorted(pin_edges[k]), start=[0, 0, 1, 1][k])
    tcs = [x[0] for x in changes] + [1.0] * (3 - len(changes))
    codes = codes or [63, 0, 63, 31]
    for i in range(3):
        v[f"tc{i + 1}"] = np.full_like(t, tcs[i])
    for i in range(4):
        v[f"code{i}"] = np.full_like(t, codes[i])
    v["icrun"] = np.full_like(t, icrun)
    return t, v


def write(path, t, v, names=None):
    names = names or cs.NAMES
    with open(path, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for i in range(len(t)):
            f.write(" ".join(f"{x:.8e}" for x in [t[i]] + [v[n][i] for n in names]) + "\n")


def waves(**kw):
    t, v = synth(**kw)
    return cs.Waves(t, v)


def test_unslipped_change_known_answer():
    # 1.5 -> 1.2 ns at 15.3 ns: ck_dly edges 16.5 (rise), 16.7 (fall, the first at the new delay): a 200 ps pulse;
    # pins 17.0, 17.2 (0.2 ns apart: the count restarts), then in order from 17.2 ns, 1.9 ns after the change
    out = {}
    fails = cs.measure_changes(waves(), out)
    assert fails == []
    assert out["recover_63_0_ns"] == pytest.approx(1.9, abs=0.005)
    assert out["recover_63_0_cycles"] == 2
    assert out["order_breaks_63_0"] == 0
    assert out["slip_63_0_deg"] == 0
    assert out["ckdly_min_pulse_63_0_ps"] == pytest.approx(200, abs=2)
    assert out["ckdly_runts_63_0"] == 0
    assert out["div_delay_63_0_ps"] == pytest.approx(500, abs=2)


def test_planted_180_slip_fails_with_pins_in_order():
    # the 200 ps pulse swallowed (ck_dly edges 22 and 23 from the ring's start at 5.2 ns: 16.5 and 16.7 ns): the pins stay
    # in order (only a 1.2 ns gap), but every phase now runs where the opposite one ran
    out = {}
    fails = cs.measure_changes(waves(swallow=(22, 23)), out)
    assert out["slip_63_0_deg"] == 180
    assert out["order_breaks_63_0"] == 0
    assert out["recover_63_0_ns"] == pytest.approx(2.4, abs=0.005)
    assert out["recover_63_0_cycles"] == 3
    assert any("slipped by 180 degrees" in f for f in fails)


@pytest.mark.parametrize("after, cycles", [(6e-9, 12), (7e-9, 13)])
def test_identity_counts_the_strobe_cycles_between_the_edge_sets(after, cycles):
    # the edge set after the change 12 or 13 strobe cycles after the one before it (from 10 ns, then 22 or 23 ns):
    # an odd count moves each phase by 180 degrees, which the phase number takes out
    w = waves()
    assert cs.edge_set(w, 15.3 * NS + after)[0] - cs.edge_set(w, 15.3 * NS - 6e-9)[0] == pytest.approx(cycles * NS)
    assert cs.identity(w, 15.3 * NS, after=after)[0] == 0
    assert cs.identity(waves(swallow=(22, 23)), 15.3 * NS, after=after)[0] == 180
    assert cs.identity(waves(swallow=(22,)), 15.3 * NS, after=after)[0] == 270


def test_phases_out_of_order_before_the_change_fail():
    # ck90 and ck270 exchanged throughout: the four strobe edges make pins 0, 3, 2, 1 (or 2, 1, 0, 3)
    t, v = synth()
    v["v(ck90)"], v["v(ck270)"] = v["v(ck270)"], v["v(ck90)"]
    fails = cs.measure_changes(cs.Waves(t, v), {})
    assert any("identity: before the change" in f and "not four in order" in f for f in fails)


def test_planted_90_slip_fails():
    out = {}
    fails = cs.measure_changes(waves(swallow=(22,)), out)
    assert out["slip_63_0_deg"] == 270
    assert any("slipped by 270 degrees" in f for f in fails)


def test_skipped_phase_is_an_order_break_and_a_slip():
    out = {}
    # the ring advances by two at ck_dly edge 23: pin c + 1 rises in place of pin c (out of turn), the next edge finds
    # pin c + 2 already high, and the one after makes pin c + 3 after pin c + 1 (out of turn again): two breaks
    fails = cs.measure_changes(waves(skip=(23,)), out)
    assert out["order_breaks_63_0"] == 2
    assert out["slip_63_0_deg"] == 90
    assert fails


def test_slower_code_stretches_without_slip():
    # 1.2 -> 2.4 ns at 15.3 ns (a longer code): the pulses in the line stretch; edges 15.0 -> 16.2, 15.5 -> 17.9
    out = {}
    fails = cs.measure_changes(waves(d0=1.2 * NS, changes=((15.3 * NS, 1.2 * NS, 2.4 * NS),), codes=[0, 63, 63, 63]),
                               out)
    assert fails == []
    assert out["slip_0_63_deg"] == 0
    assert out["ckdly_min_pulse_0_63_ps"] == pytest.approx(500, abs=2)
    # the pins at 16.7 then 18.4 (1.7 ns gap), in order from 18.4 ns: 3.1 ns after the change
    assert out["recover_0_63_ns"] == pytest.approx(3.1, abs=0.005)
    assert out["recover_0_63_cycles"] == 4


@pytest.mark.parametrize("slipped_first", [True, False])
def test_two_changes_the_slipped_one_fails_in_either_order(tmp_path, slipped_first):
    # changes at 15.3 and 30.3 ns (1.5 -> 1.2 -> 1.5 ns); the first change's 200 ps pulse is ck_dly edges 22 and 23,
    # the second change stretches (no short pulse): the slip after it is planted by swallowing edges 54 and 55 (32.5
    # and 33.0 ns), a whole pulse
    ch = ((15.3 * NS, 1.5 * NS, 1.2 * NS), (30.3 * NS, 1.2 * NS, 1.5 * NS))
    sw = (22, 23) if slipped_first else (54, 55)
    t, v = synth(tend=46 * NS, changes=ch, swallow=sw, codes=[63, 0, 63, 63])
    write(tmp_path / "codestep_change.txt", t, v)
    out, fails = cs.measure_folder(str(tmp_path))
    assert out["slipped_changes"] == 1
    assert (out["slip_63_0_deg"], out["slip_0_63_deg"]) == ((180, 0) if slipped_first else (0, 180))
    assert len([f for f in fails if "slipped" in f]) == 1
    assert cs.main(["x", str(tmp_path)]) == 1


@pytest.mark.parametrize("first", [0, 1])
def test_recover_max_picks_the_worst_in_either_order(tmp_path, first):
    # after a change at tc (x.3 ns) from delay Da to Db the pins are in order from the edge that the strobe edge at
    # x.5 ns makes, x.5 + Db + DD: 0.7 ns + Db after the change. 1.5 -> 1.2 ns: 1.9 ns, 2 cycles; 1.2 -> 2.4 ns:
    # 3.1 ns, 4 cycles; 2.4 -> 2.0 ns: 2.7 ns, 3 cycles
    if first == 0:
        ch, d0, want = ((15.3 * NS, 1.5 * NS, 1.2 * NS), (30.3 * NS, 1.2 * NS, 2.4 * NS)), 1.5 * NS, (2, 4)
    else:
        ch, d0, want = ((15.3 * NS, 1.2 * NS, 2.4 * NS), (30.3 * NS, 2.4 * NS, 2.0 * NS)), 1.2 * NS, (4, 3)
    t, v = synth(tend=46 * NS, changes=ch, d0=d0, codes=[1, 2, 3, 3])
    write(tmp_path / "codestep_change.txt", t, v)
    out, fails = cs.measure_folder(str(tmp_path))
    assert fails == []
    assert out["slipped_changes"] == 0
    assert (out["recover_1_2_cycles"], out["recover_2_3_cycles"]) == want
    assert out["recover_cycles_max"] == 4


def test_worst_point_is_the_slipped_one_in_either_order():
    good = {"ok": True, "cycles": 3, "breaks": 0, "slip": 0, "at_ns": 14.0}
    bad = {"ok": False, "cycles": 2, "breaks": 0, "slip": 180, "at_ns": 14.5}
    assert cs.worst([good, bad]) is bad
    assert cs.worst([bad, good]) is bad
    slow = dict(good, cycles=5)
    assert cs.worst([good, slow]) is slow
    assert cs.worst([slow, good]) is slow
    with pytest.raises(cs.CaptureError):
        cs.worst([])


def test_point_result_and_summary(tmp_path):
    # point folders as signoff sim names them: CORNER_codea_A_codeb_B_sweep_1.0_tchg_T
    p1 = tmp_path / "ss_codea_63.0_codeb_0.0_sweep_1.0_tchg_14n"
    p2 = tmp_path / "ss_codea_63.0_codeb_0.0_sweep_1.0_tchg_14.5n"
    p1.mkdir()
    p2.mkdir()
    (p1 / "post.log").write_text(
        "change_63_0_at_ns = 14\nrecover_63_0_ns = 1.9\nrecover_63_0_cycles = 2\norder_breaks_63_0 = 0\n"
        "slip_63_0_deg = 0\nckdly_min_pulse_63_0_ps = 200\nckdly_runts_63_0 = 0\n")
    (p2 / "post.log").write_text(
        "change_63_0_at_ns = 14.5\nrecover_63_0_ns = 2.4\nrecover_63_0_cycles = 3\norder_breaks_63_0 = 0\n"
        "slip_63_0_deg = 180\ndiv4ph_codestep: change 63 -> 0 at 1.45e-08 s: the phases slipped by 180 degrees\n")
    for order in ([p1, p2], [p2, p1]):
        text, status = cs.summary([str(p) for p in order])
        assert status == 1
        assert "worst point: ss 63 -> 0 at 14.5000 ns: cycles 3, order breaks 0, slip 180 deg, FAIL" in text
        assert "| ss | 63 -> 0 | 2 | 1 | 1 | 0 | 0 | 200.0 | 3 | 2 | 14.5000 |" in text
    text, status = cs.summary([str(p1)])
    assert status == 0
    assert "points 1, failed 0" in text
    text, status = cs.summary([str(tmp_path / "ss_codea_1_codeb_2_sweep_1.0_tchg_14n")])
    assert status == 1


def test_start_from_state_known_answer():
    # a run with no change: ck_dly's first rising edge at 2.5 ns (dqs_ck at 1 ns plus 1.5 ns), xdiv.ck's at 2.6 ns;
    # the ring starts at 5.2 ns, so the first pin edge is at 6.0 ns (the ck_dly edge at 5.5 ns plus DD) and the walk
    # is in order from there (its first edge always restarts the count): 3.4 ns after xdiv.ck, 3.5 ns after ck_dly
    w = waves(tend=14 * NS, changes=(), icrun=1)
    out = {}
    assert cs.measure_start(w, "0000", out) == []
    assert out["ic_recover_cycles_s0000"] == 4
    assert out["ic_recover_pin_cycles_s0000"] == 4
    w = waves(tend=14 * NS, changes=(), icrun=1, release=3.2 * NS)
    out = {}
    assert cs.measure_start(w, "0000", out) == []
    assert out["ic_recover_cycles_s0000"] == 2
    assert out["ic_recover_pin_cycles_s0000"] == 2


def test_start_with_no_strobe_fails():
    t, v = synth(tend=14 * NS, changes=())
    v["v(ck_dly)"] = np.zeros_like(t)
    assert cs.measure_start(cs.Waves(t, v), "0110", {})


def test_missing_file_fails(tmp_path):
    assert cs.main(["x", str(tmp_path)]) == 1
    with pytest.raises(cs.CaptureError):
        cs.measure_folder(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    t, v = synth()
    write(tmp_path / "codestep_change.txt", t, v)
    lines = (tmp_path / "codestep_change.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    (tmp_path / "codestep_change.txt").write_text("\n".join(lines) + "\n")
    assert cs.main(["x", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    t, v = synth()
    write(tmp_path / "codestep_change.txt", t, v, names=[n for n in cs.NAMES if n != "v(ck180)"])
    with pytest.raises(cs.CaptureError):
        cs.measure_folder(str(tmp_path))


def test_pins_that_stop_fail():
    t, v = synth()
    v["v(ck90)"] = np.where(t > 20 * NS, 0.0, v["v(ck90)"])
    fails = cs.measure_changes(cs.Waves(t, v), {})
    assert any("not in order at the end" in f for f in fails)
    assert any("identity" in f for f in fails)


def test_wrong_number_of_start_files_fails(tmp_path):
    t, v = synth()
    write(tmp_path / "codestep_change.txt", t, v)
    ti, vi = synth(tend=14 * NS, changes=(), icrun=1)
    write(tmp_path / "codestep_ic_s0101", ti, vi)
    out, fails = cs.measure_folder(str(tmp_path))
    assert any("start-state files, not 16" in f for f in fails)
