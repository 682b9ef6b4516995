"""Tests of the lane model (model/params.py, model/pd_model.py, model/budget.py) on the synthetic parameter set of
tests/cases/model_params_synthetic.json (a piecewise-linear pulse with known cursors: see its generator).

Known answers at delay code 0 (instant 0.5 UI, the knots): cursors h-1 5, h0 200, h1 60, h2 20, h3 8 mV; with the
DFE tap at h1 (code 3) the eye height is h0 - h-1 - h2 - h3 = 167 mV. Moving the instant by x UI the cursors move
linearly to the next knots: the height falls by 355 mV a UI for x > 0 and by 385 mV a UI for x < 0, so the width is
0.167 / 0.355 + 0.167 / 0.385 UI."""
import copy
import json
import math
import os

import numpy as np
import pytest

from lane import stimulus
from model import budget
from model.params import ModelError, load_params, validate
from model.pd_model import LaneModel, trim_code

HERE = os.path.dirname(os.path.abspath(__file__))
SYNTH = os.path.join(HERE, "cases", "model_params_synthetic.json")
H0, H1, HM1, H2, H3 = 0.200, 0.060, 0.005, 0.020, 0.008
HEIGHT = H0 - HM1 - H2 - H3
WIDTH = HEIGHT / 0.355 + HEIGHT / 0.385
TRIMS = [16, 16, 16, 16]


@pytest.fixture()
def p():
    return load_params(SYNTH)


def with_race(p, t50):
    q = copy.deepcopy(p)
    q["race_t50_s"] = [t50] * len(q["race_overdrive_v"])
    return q


# ------------------------------------------------------------------------------------------ known eye

@pytest.mark.parametrize("race", [False, True])
def test_known_cursors_give_known_eye(p, race):
    e = LaneModel(p, race=race).eye(30, 0, 3, TRIMS)
    assert e["height_v"] == pytest.approx(HEIGHT, abs=1e-6)
    assert e["width_ui"] == pytest.approx(WIDTH, abs=2e-4)
    for d in e["per_sampler"]:
        assert d["instant_s"] == pytest.approx(250e-12, abs=1e-15)
        assert d["left_s"] == pytest.approx(-HEIGHT / 0.385 * 500e-12, abs=0.05e-12)
        assert d["right_s"] == pytest.approx(HEIGHT / 0.355 * 500e-12, abs=0.05e-12)


def test_tap_off_h1_costs_the_difference(p):
    # tap at code 2 (40 mV) leaves 20 mV of h1; code 5 (100 mV) overshoots by 40 mV
    m = LaneModel(p, race=False)
    assert m.eye(30, 0, 2, TRIMS)["height_v"] == pytest.approx(HEIGHT - 0.020, abs=1e-6)
    assert m.eye(30, 0, 5, TRIMS)["height_v"] == pytest.approx(HEIGHT - 0.040, abs=1e-6)


def test_no_tap_leaves_h1(p):
    m = LaneModel(p, race=False)
    assert m.eye(30, 0, 3, TRIMS, tap=0.0)["height_v"] == pytest.approx(HEIGHT - H1, abs=1e-6)


# ------------------------------------------------------------------------------------------ the common mode

def with_cm(p, scale=None, offset=None):
    q = copy.deepcopy(p)
    if scale is not None:
        q["cm_tap_scale"] = list(scale)
    if offset is not None:
        q["cm_offset_v"] = list(offset)
    return q


@pytest.mark.parametrize("race", [False, True])
def test_cm_tap_scale_makes_the_tap_at_that_vref(p, race):
    # code 3's tap (60 mV) scaled by 2/3 at vref code 30 only is code 2's tap there (40 mV): h1 is 20 mV short
    scale = [1.0] * 64
    scale[30] = 2.0 / 3.0
    m = LaneModel(with_cm(p, scale=scale), race=race)
    assert m.eye(30, 0, 3, TRIMS)["height_v"] == pytest.approx(HEIGHT - 0.020, abs=1e-6)
    assert m.eye(29, 0, 3, TRIMS)["height_v"] == pytest.approx(HEIGHT, abs=1e-6)
    # scaled by 5/3 it is code 5's tap (100 mV): 40 mV too much
    scale[30] = 5.0 / 3.0
    assert LaneModel(with_cm(p, scale=scale), race=race).eye(30, 0, 3, TRIMS)["height_v"] == pytest.approx(
        HEIGHT - 0.040, abs=1e-6)


def test_cm_offset_is_a_vref_shift(p):
    # a threshold shift of +7 mV at every code is the same map as vref 7 mV higher
    a = LaneModel(with_cm(p, offset=[0.007] * 64), race=True)
    q = copy.deepcopy(p)
    q["vref_v"] = [v + 0.007 for v in q["vref_v"]]
    b = LaneModel(q, race=True)
    assert (a.margin_map(3, TRIMS) == b.margin_map(3, TRIMS)).all()
    # the shift moves the passing codes: with +25 mV the highest passing code comes down
    hi = np.flatnonzero(LaneModel(p, race=True).column(0, 3, TRIMS)).max()
    hi_shift = np.flatnonzero(LaneModel(with_cm(p, offset=[0.025] * 64), race=True).column(0, 3, TRIMS)).max()
    lo_shift = np.flatnonzero(LaneModel(with_cm(p, offset=[-0.025] * 64), race=True).column(0, 3, TRIMS)).max()
    assert hi_shift < hi < lo_shift


def test_capture_carries_the_common_mode(p):
    bits = stimulus.prbs7(0x5A, 127 * 2)
    # at the lowest passing vref code, code 3's tap scaled down to 60 nV (code 0, the DFE off, has none) leaves h1
    # uncancelled: errors, the same decisions as code 0
    v = int(np.flatnonzero(LaneModel(p, race=False).column(0, 3, TRIMS)).min())
    scale = [1.0] * 64
    scale[v] = 1e-6
    a, _ = LaneModel(with_cm(p, scale=scale), race=False).capture(bits, v, 0, 3, TRIMS)
    b, _ = LaneModel(p, race=False).capture(bits, v, 0, 0, TRIMS)
    c, _ = LaneModel(p, race=False).capture(bits, v, 0, 3, TRIMS)
    assert (a == b).all() and (a != c).any() and (c == np.array(bits)).all()
    off = [0.0] * 64
    off[30] = 0.1             # beyond half the eye (HEIGHT / 2): errors
    q = copy.deepcopy(p)
    q["vref_v"][30] += 0.1
    a, _ = LaneModel(with_cm(p, offset=off), race=True).capture(bits, 30, 0, 3, TRIMS)
    b, _ = LaneModel(q, race=True).capture(bits, 30, 0, 3, TRIMS)
    c, _ = LaneModel(p, race=True).capture(bits, 30, 0, 3, TRIMS)
    assert (a == b).all() and (a != c).any()


@pytest.mark.parametrize("race", [False, True])
def test_column_over_all_codes_agrees_code_by_code(p, race):
    # a tap scale and an offset that change with the code, and a late tap (f < 1): the map over all codes at once
    # must agree with each code alone
    scale = [0.3 + 0.03 * c for c in range(64)]
    off = [0.0004 * (c - 30) for c in range(64)]
    m = LaneModel(with_cm(with_race(p, 510e-12), scale=scale, offset=off), race=race)
    col = m.column(0, 3, TRIMS)
    for v in range(64):
        one = True
        for k in range(4):
            mg, b, tlo, thi = m._margins(k, [v], 0, 3, TRIMS)
            one &= bool(mg[0, b == 1].min() + tlo > 0 and mg[0, b == 0].max() + thi < 0)
        assert col[v] == one, v
    assert col.any() and not col.all()


@pytest.mark.parametrize("race", [False, True])
def test_dfe_mid_is_a_threshold_shift_scaled_with_the_common_mode(p, race):
    # a mid-point shift of 4 mV at DFE code 3 with the tap scale 1.5 at every code is a 6 mV threshold shift there,
    # the same map as cm_offset_v of 6 mV; at DFE code 2 (no shift given) nothing moves
    mid = [0.0] * 8
    mid[3] = 0.004
    q = with_cm(p, scale=[1.5] * 64)
    a = LaneModel(dict(q, dfe_mid_v=mid), race=race)
    b = LaneModel(with_cm(q, offset=[0.006] * 64), race=race)
    c = LaneModel(q, race=race)
    assert (a.column(0, 3, TRIMS) == b.column(0, 3, TRIMS)).all()
    assert (a.column(0, 2, TRIMS) == c.column(0, 2, TRIMS)).all()
    bits = stimulus.prbs7(0x5A, 127 * 2)
    for v in (int(np.flatnonzero(b.column(0, 3, TRIMS)).min()) - 1, 30):
        assert (a.capture(bits, v, 0, 3, TRIMS)[0] == b.capture(bits, v, 0, 3, TRIMS)[0]).all()
    # with the DFE off (tap 0) the shift goes too
    assert a.eye(30, 0, 3, TRIMS, tap=0.0)["height_v"] == pytest.approx(c.eye(30, 0, 3, TRIMS, tap=0.0)["height_v"],
                                                                         abs=1e-12)


def test_cal_threshold_ignores_the_common_mode(p):
    m = LaneModel(with_cm(p, scale=[3.0] * 64, offset=[0.05] * 64), race=False)
    n = LaneModel(p, race=False)
    bits = [0] * 64
    assert (m.capture(bits, 30, 0, 3, TRIMS, cal=True)[0] == n.capture(bits, 30, 0, 3, TRIMS, cal=True)[0]).all()


# ------------------------------------------------------------------------------------------ the race

@pytest.mark.parametrize("late, f", [(0.0, 0.5), (35e-12, 0.1), (-35e-12, 0.9), (-43.75e-12, 1.0),
                                     (100e-12, 0.0)])
def test_late_tap_known_loss(p, late, f):
    # slack of the race: 1 UI + aperture = 520 ps; t50 = 520 ps + late: f = 0.5 - 0.8 late / 70 ps
    q = with_race(p, 520e-12 + late)
    e = LaneModel(q, race=True).eye(30, 0, 3, TRIMS)
    assert e["height_v"] == pytest.approx(HEIGHT - H1 * (1 - f), abs=1e-6)
    # the memoryless model does not see it
    assert LaneModel(q, race=False).eye(30, 0, 3, TRIMS)["height_v"] == pytest.approx(HEIGHT, abs=1e-6)


@pytest.mark.parametrize("late, f", [(0.0, 0.5), (35e-12, 0.1), (-43.75e-12, 1.0), (100e-12, 0.0)])
def test_late_tap_takes_the_mid_point_shift_with_it(p, late, f):
    # before the previous sampler resolves no DFE unit is on: the mid-point shift (dfe_mid_v) comes with the tap, in
    # the fraction f; the height does not see a common shift, the worst 1 and the worst 0 move by -f mid
    q = with_race(p, 520e-12 + late)
    r = copy.deepcopy(q)
    r["dfe_mid_v"] = [0.0, 0.0, 0.0, 0.008, 0.0, 0.0, 0.0, 0.0]
    a = LaneModel(q, race=True).eye(30, 0, 3, TRIMS)["per_sampler"][0]
    b = LaneModel(r, race=True).eye(30, 0, 3, TRIMS)["per_sampler"][0]
    assert b["worst_one_v"] - a["worst_one_v"] == pytest.approx(-0.008 * f, abs=1e-9)
    assert b["worst_zero_v"] - a["worst_zero_v"] == pytest.approx(-0.008 * f, abs=1e-9)
    assert b["height_v"] == pytest.approx(a["height_v"], abs=1e-9)


def test_late_tap_capture_takes_the_mid_point_shift_with_it(p):
    # f = 0.5 on every bit (t50 = the slack): capture's threshold is base + 0.5 (mid + (d - 1/2) tap), the same as
    # the memoryless model's with half the tap and half the mid-point shift: the same vref codes pass (error-free)
    q = with_race(p, 520e-12)
    q["dfe_mid_v"] = [0.0, 0.0, 0.0, 0.020, 0.0, 0.0, 0.0, 0.0]
    h = copy.deepcopy(p)
    h["dfe_tap_v"][3] = 0.5 * p["dfe_tap_v"][3]
    h["dfe_mid_v"] = [0.0, 0.0, 0.0, 0.010, 0.0, 0.0, 0.0, 0.0]
    full = copy.deepcopy(h)
    full["dfe_mid_v"][3] = 0.020
    bits = np.array(stimulus.prbs7(0x5A, 127))
    ok = lambda m, v: bool((m.capture(bits, v, 0, 3, TRIMS)[0] == bits).all())  # noqa: E731
    a, b, c = LaneModel(q, race=True), LaneModel(h, race=False), LaneModel(full, race=False)
    pa = [ok(a, v) for v in range(64)]
    assert pa == [ok(b, v) for v in range(64)]
    assert 10 < sum(pa) < 60
    assert pa != [ok(c, v) for v in range(64)]      # the whole mid-point shift passes other codes


def test_late_tap_capture_agrees(p):
    # with the tap at half its value at the instant (f = 0.5), the decision of a 0 after 1 1 sees h1 + h2 ...
    q = with_race(p, 520e-12)
    bits = stimulus.prbs7(0x5A, 127 * 2)
    m = LaneModel(q, race=True)
    # threshold at the eye's mid level: no error; the capture follows the same f
    dec, samp = m.capture(bits, 26, 0, 3, m.expected_trims())
    assert (dec == np.array(bits)).all()
    assert list(samp[:6]) == [0, 1, 2, 3, 0, 1]


def test_regenerative_law_below_table(p):
    # the table: 400, 330, 280, 250, 235 ps at 0.1, 1, 5, 20, 50 mV (benches/sampler_race.sp's overdrives)
    m = LaneModel(p, race=True)
    tau = 70e-12 / math.log(10)
    assert float(m.t50(0.0001)) == pytest.approx(400e-12, abs=1e-15)
    # below the table: the log law from its first two points, without bound as od -> 0
    assert float(m.t50(0.00001)) == pytest.approx(470e-12, abs=1e-15)
    assert float(m.t50(1e-8)) == pytest.approx(400e-12 + tau * math.log(1e4), abs=1e-15)
    assert math.isinf(float(m.t50(0.0)))
    # within: linear in ln(od) between the points
    assert float(m.t50(math.sqrt(0.0001 * 0.001))) == pytest.approx(365e-12, abs=1e-15)
    assert float(m.t50(math.sqrt(0.02 * 0.05))) == pytest.approx(242.5e-12, abs=1e-15)
    assert float(m.t50(0.005)) == pytest.approx(280e-12, abs=1e-15)
    # above: the last value held (a larger overdrive decides no later)
    assert float(m.t50(0.05)) == pytest.approx(235e-12, abs=1e-15)
    assert float(m.t50(0.3)) == pytest.approx(235e-12, abs=1e-15)
    # the scalar form that capture() uses agrees
    for od in (1e-8, 0.00001, 0.0003, 0.012, 0.05, 0.3):
        assert m._t50_scalar(od) == pytest.approx(float(m.t50(od)), abs=1e-18)


def test_table_of_sampler_race_in_both_orders(p):
    # a steeper low end (tau from 0.1 and 1 mV) makes a small overdrive later, not earlier; a table whose first two
    # points rise with the overdrive is refused
    q = copy.deepcopy(p)
    q["race_t50_s"] = [500e-12, 330e-12, 280e-12, 250e-12, 235e-12]
    a, b = LaneModel(p, race=True), LaneModel(q, race=True)
    assert float(b.t50(0.00001)) - float(a.t50(0.00001)) == pytest.approx(
        100e-12 + (100e-12 / math.log(10)) * math.log(10), abs=1e-15)
    q["race_t50_s"] = [330e-12, 400e-12, 280e-12, 250e-12, 235e-12]
    with pytest.raises(ModelError):
        LaneModel(q, race=True)


def test_small_overdrive_delays_the_tap(p):
    # a slow sampler (t50 large at small overdrive) loses part of the tap on the patterns with a small overdrive
    # of the previous bit: worse than the memoryless model, never better (tap <= h1)
    q = copy.deepcopy(p)
    q["race_t50_s"] = [700e-12, 560e-12, 450e-12, 380e-12, 330e-12]
    for v, d in [(26, 0), (33, 60), (40, 0), (41, 2)]:
        for code in (2, 3):
            r = LaneModel(q, race=True).eye(v, d, code, TRIMS)
            i = LaneModel(q, race=False).eye(v, d, code, TRIMS)
            assert r["height_v"] <= i["height_v"] + 1e-12
            assert r["width_ui"] <= i["width_ui"] + 1e-9
    # near the top of the eye a previous 1 is decided with a few mV of overdrive: its tap comes late
    r = LaneModel(q, race=True).eye(40, 0, 3, TRIMS)
    assert r["height_v"] < HEIGHT - 0.010


# ------------------------------------------------------------------------------------------ unequal samplers

@pytest.mark.parametrize("race", [False, True])
def test_unequal_samplers_same_worst_in_both_orders(p, race):
    heights = []
    for late in (1, 3):
        q = copy.deepcopy(p)
        for row in q["strobe_delay_s"]:
            row[late] += 40e-12
        e = LaneModel(q, race=race).eye(30, 0, 3, TRIMS)
        per = [d["height_v"] for d in e["per_sampler"]]
        assert e["height_v"] == min(per)
        assert int(np.argmin(per)) == late
        heights.append(e["height_v"])
    # the late sampler samples 40 ps (0.08 UI) after the knot: 355 mV a UI lower
    assert heights[0] == pytest.approx(HEIGHT - 0.355 * 0.08, abs=1e-6)
    assert heights[1] == pytest.approx(heights[0], abs=1e-9)


@pytest.mark.parametrize("late", [1, 3])
def test_eye_width_is_the_common_window(p, late):
    # sampler `late` clocks 40 ps (0.08 UI) late: its window, in shifts of the four clocks together, is the others'
    # moved 40 ps earlier (the pulse is piecewise linear about the knot). The lane's width is the common window:
    # from the others' left edge to its right edge, 0.08 UI less than each sampler's own width
    q = copy.deepcopy(p)
    for row in q["strobe_delay_s"]:
        row[late] += 40e-12
    e = LaneModel(q, race=False).eye(30, 0, 3, TRIMS)
    per = e["per_sampler"]
    h_late = HEIGHT
    assert per[late]["right_s"] == pytest.approx(h_late / 0.355 * 500e-12 - 40e-12, abs=0.05e-12)
    assert per[late]["left_s"] == pytest.approx(-h_late / 0.385 * 500e-12 - 40e-12, abs=0.05e-12)
    assert e["left_s"] == pytest.approx(-HEIGHT / 0.385 * 500e-12, abs=0.05e-12)
    assert e["right_s"] == pytest.approx(per[late]["right_s"], abs=1e-15)
    assert e["width_ui"] == pytest.approx(HEIGHT / 0.385 + h_late / 0.355 - 0.08, abs=2e-4)
    assert min(d["width_ui"] for d in per) > e["width_ui"] + 0.07
    # a sampler 40 ps early: the common window loses its left part instead
    q = copy.deepcopy(p)
    for row in q["strobe_delay_s"]:
        row[late] -= 40e-12
    e = LaneModel(q, race=False).eye(30, 0, 3, TRIMS)
    assert e["right_s"] == pytest.approx(HEIGHT / 0.355 * 500e-12, abs=0.05e-12)
    assert e["left_s"] == pytest.approx(e["per_sampler"][late]["left_s"], abs=1e-15)
    assert e["left_s"] > -HEIGHT / 0.385 * 500e-12 + 39e-12
    # a sampler 450 ps late, closed at the trained instant: no common window
    q = copy.deepcopy(p)
    for row in q["strobe_delay_s"]:
        row[late] += 450e-12
    e = LaneModel(q, race=False).eye(30, 0, 3, TRIMS)
    assert e["width_ui"] == 0.0


@pytest.mark.parametrize("late", [1, 3])
def test_unequal_delays_move_the_race(p, late):
    # t50 = 520 ps: f = 0.5 at the nominal slack (1 UI + 20 ps aperture). Sampler `late` clocks 20 ps late: its own
    # slack grows by 20 ps (f = 0.5 + 0.8 x 20 / 70), the next sampler's shrinks by 20 ps (f = 0.5 - 0.8 x 20 / 70)
    q = with_race(p, 520e-12)
    for row in q["strobe_delay_s"]:
        row[late] += 20e-12
    e = LaneModel(q, race=True).eye(30, 0, 3, TRIMS)
    per = [d["height_v"] for d in e["per_sampler"]]
    f_own, f_next = 0.5 + 0.8 * 20 / 70, 0.5 - 0.8 * 20 / 70
    xi = 0.04    # the late sampler's instant, in UI after the knot
    own = (H0 - 0.14 * xi) - (HM1 + 0.195 * xi + H2 - 0.012 * xi + H3 - 0.008 * xi) - abs(H1 - 0.04 * xi - H1 * f_own)
    assert per[late] == pytest.approx(own, abs=1e-6)
    assert per[(late + 1) % 4] == pytest.approx(HEIGHT - H1 * (1 - f_next), abs=1e-6)
    assert e["height_v"] == pytest.approx(HEIGHT - H1 * (1 - f_next), abs=1e-6)
    others = [per[k] for k in range(4) if k not in (late, (late + 1) % 4)]
    assert others == pytest.approx([HEIGHT - H1 * 0.5] * 2, abs=1e-6)


def test_unequal_offsets_in_both_orders(p):
    # a raw offset of +21 mV (four vref steps of 5.24 mV) on one sampler lowers the highest passing vref by four
    # codes, whichever sampler has it; the lowest passing vref stays
    q = copy.deepcopy(p)
    q["offset_v"] = [0.0] * 4
    ref = LaneModel(q, race=True).column(0, 3, TRIMS)
    maps = []
    for k in (0, 2):
        q = copy.deepcopy(p)
        q["offset_v"] = [0.0] * 4
        q["offset_v"][k] = 4 * 0.6 * 0.55 / 63 + 1e-4
        maps.append(LaneModel(q, race=True).column(0, 3, TRIMS))
    assert (maps[0] == maps[1]).all()
    col = maps[0]
    assert np.flatnonzero(col).min() == np.flatnonzero(ref).min()
    assert np.flatnonzero(col).max() == np.flatnonzero(ref).max() - 4


# ------------------------------------------------------------------------------------------ map, centre, trims

def test_map_agrees_with_capture(p):
    m = LaneModel(p, race=True)
    mp = m.margin_map(3, m.expected_trims())
    assert (mp[:, 0] == m.column(0, 3, m.expected_trims())).all()
    assert (mp[:, 50] == mp[:, 0]).all()       # one UI later: the same eye
    bits = stimulus.prbs7(0x5A, 127 * 2)
    col = mp[:, 0]
    passing = np.flatnonzero(col)
    assert passing.size > 10
    for v in (passing[0], passing[-1], (passing[0] + passing[-1]) // 2):
        dec, _ = m.capture(bits, int(v), 0, 3, m.expected_trims())
        assert (dec == np.array(bits)).all()
    for v in (passing[0] - 1, passing[-1] + 1):
        dec, _ = m.capture(bits, int(v), 0, 3, m.expected_trims())
        assert (dec != np.array(bits)).any()


def test_centre_rule():
    P = np.zeros((64, 64), bool)
    P[10:20, 5:9] = True            # delay run 5..8 (4 codes)
    P[30:41, 20:26] = True          # delay run 20..25 (6 codes): longest; centre d = 22
    P[50:53, 22] = True             # a second, shorter vref run in column 22
    assert LaneModel.centre(P) == (35, 22)
    Q = np.zeros((64, 64), bool)
    Q[4:8, 2:5] = True              # tie of runs 2..4 and 10..12: the first wins
    Q[40:44, 10:13] = True
    Q[20:24, 3] = True              # tie in column 3: 4..7 and 20..23, the lowest wins
    assert LaneModel.centre(Q) == (5, 3)
    with pytest.raises(ModelError):
        LaneModel.centre(np.zeros((64, 64), bool))


def test_expected_trims(p):
    m = LaneModel(p)
    # offsets 3, -5, 0, 11 mV against 2 mV steps: s = -1, +3, 0, -5
    assert m.expected_trims() == [trim_code(-1), trim_code(3), trim_code(0), trim_code(-5)] == [1, 19, 16, 5]
    q = copy.deepcopy(p)
    q["offset_v"] = [0.031, -0.031, 0.0295, -0.0295]   # +-30 mV of trim: the first two fail; s = -14 (code 14), +15 (31)
    assert LaneModel(q).expected_trims() == [None, None, 14, 31]


def test_cal_mode_decisions(p):
    m = LaneModel(p)
    dec, samp = m.capture([0, 1] * 8, 30, 0, 3, [1, 19, 16, 5], cal=True)
    # offset + trim: 3-2 = 1 mV, -5+6 = 1 mV, 0, 11-10 = 1 mV: all >= 0, every decision 0
    assert not dec.any()
    dec, _ = m.capture([0] * 8, 30, 0, 3, [2, 18, 0, 4], cal=True)
    # 3-4 = -1 mV (1), -5+4 = -1 mV (1), 0 - 0 = 0 (code 0, "-0": 0), 11-8 = 3 mV (0)
    assert list(dec[:4]) == [1, 1, 0, 0]


def test_worst_patterns(p):
    m = LaneModel(p, race=True)
    tr = m.expected_trims()
    w = m.worst_patterns(26, 0, 3, tr)
    for name, bit in (("upper", 1), ("lower", 0)):
        seq, (i,) = w[name], w[name + "_at"]
        assert len(seq) == 33 and len(seq) % 4 == 1 and seq[i] == bit
        assert i == len(seq) - 2            # the pre-cursor bit after it is the last
        assert set(seq[:20]) == {1 - bit}   # the far tail made worst too
    # the highest vref fails first on a lone 1 (only h-1 is absent): its neighbours are 0
    i = w["upper_at"][0]
    assert w["upper"][i - 3:i + 2] == [0, 0, 0, 1, 0]
    # one code beyond the passing vref, the captures of four copies (as the lane sends them) err on a critical bit
    col = m.column(0, 3, tr)
    hi = int(np.flatnonzero(col).max())
    lo = int(np.flatnonzero(col).min())
    for name, code, bit in (("upper", hi + 1, 1), ("lower", lo - 1, 0)):
        seq, i = w[name], w[name + "_at"][0]
        dec, _ = m.capture(seq * 4, code, 0, 3, tr)
        assert any(dec[i + k * len(seq)] != bit for k in range(4))
        dec, _ = m.capture(seq * 4, code + (-1 if bit else 1), 0, 3, tr)
        assert all(dec[i + k * len(seq)] == bit for k in range(4))


def test_capture_noise_is_seeded(p):
    m = LaneModel(p)
    bits = stimulus.prbs7(0x5A, 127)
    a, _ = m.capture(bits, 41, 0, 3, TRIMS, rng=np.random.default_rng(1))
    b, _ = m.capture(bits, 41, 0, 3, TRIMS, rng=np.random.default_rng(1))
    assert (a == b).all()


def test_capture_refuses_bad_input(p):
    m = LaneModel(p)
    for args in [([0, 2, 1], 30, 0, 3, TRIMS), ([], 30, 0, 3, TRIMS), ([0, 1], 64, 0, 3, TRIMS),
                 ([0, 1], 30, -1, 3, TRIMS), ([0, 1], 30, 0, 8, TRIMS), ([0, 1], 30, 0, 3, [16, 16, 16]),
                 ([0, 1], 30, 0, 3, [16, 16, 16, 32])]:
        with pytest.raises(ModelError):
            m.capture(*args)


# ------------------------------------------------------------------------------------------ parameters

def test_synthetic_loads(p):
    assert p["corner"] == "synthetic" and len(p["strobe_delay_s"]) == 64


@pytest.mark.parametrize("field", ["pulse_v", "vref_v", "dfe_tap_v", "trim_shift_v", "offset_v", "noise_vrms",
                                   "aperture_s", "race_t50_s", "strobe_delay_s", "tap_rise_s", "sources",
                                   "cm_tap_scale", "cm_offset_v", "dfe_mid_v"])
def test_missing_field_fails(p, field):
    q = copy.deepcopy(p)
    del q[field]
    with pytest.raises(ModelError):
        validate(q)


@pytest.mark.parametrize("field, value", [
    ("vref_v", [0.1] * 63), ("dfe_tap_v", [0.01] * 9), ("trim_shift_v", [0.0] * 31), ("offset_v", [0.0] * 3),
    ("race_t50_s", [3e-10] * 4), ("strobe_delay_s", [[1e-9] * 4] * 63), ("strobe_delay_s", [[1e-9] * 3] * 64),
    ("pulse_v", [0.1] * 50), ("cm_tap_scale", [1.0] * 63), ("cm_offset_v", [0.0] * 65), ("dfe_mid_v", [0.0] * 7),
])
def test_wrong_length_fails(p, field, value):
    q = copy.deepcopy(p)
    q[field] = value
    with pytest.raises(ModelError):
        validate(q)


@pytest.mark.parametrize("field, value", [
    ("noise_vrms", float("nan")), ("ui_s", float("inf")), ("low_v", "0.02"), ("aperture_s", None),
    ("ui_s", -5e-10), ("tap_rise_s", 0.0), ("jitter_rms_s", -1e-12), ("race_overdrive_v", [0.01, 0.003, 0.1]),
    ("race_overdrive_v", [0.0001, 0.001, 0.005, 0.05, 0.02]), ("race_t50_s", [400e-12, 330e-12, 280e-12, 251e-12, 252e-12]),
    ("race_t50_s", [330e-12, 400e-12, 280e-12, 250e-12, 235e-12]), ("race_t50_s", [400e-12, 330e-12, 0.0, 250e-12, 235e-12]),
    ("schema", "igmara-model-params/1"), ("corner", "sff"), ("corner", "SF"), ("pulse_t0_s", 0.0), ("high_v", 0.0),
    ("offset_v", [0.0, 0.0, True, 0.0]), ("cm_tap_scale", [1.0] * 40 + [0.0] + [1.0] * 23),
    ("cm_offset_v", [0.0] * 63 + [float("nan")]),
])
def test_garbled_field_fails(p, field, value):
    q = copy.deepcopy(p)
    q[field] = value
    with pytest.raises(ModelError):
        validate(q)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text(open(SYNTH).read()[:-200])
    with pytest.raises(ModelError):
        load_params(str(bad))
    with pytest.raises(ModelError):
        load_params(str(tmp_path / "none.json"))
    q = json.load(open(SYNTH))
    q["sources"]["pulse_v"] = ""
    with pytest.raises(ModelError):
        validate(q)
    q = json.load(open(SYNTH))
    q["pulse_vv"] = q.pop("pulse_v")
    with pytest.raises(ModelError):
        validate(q)


# ------------------------------------------------------------------------------------------ budget

def test_budget_known_code(p):
    # h1 = 60 mV at the instant 0.5 UI (codes 0 and 50: one UI apart); tap of code 3 is 60 mV
    assert budget.h1_at(p, 0) == pytest.approx(H1, abs=1e-9)
    assert budget.dfe_code(p, 0) == 3
    assert budget.dfe_code(p) == 3
    q = copy.deepcopy(p)
    q["dfe_tap_v"] = [-0.0012, 0.010, 0.030, 0.050, 0.070, 0.090, 0.110, 0.130]  # 50 and 70 tie at h1 = 60: lower
    assert budget.dfe_code(q, 0) == 3
    q["dfe_tap_v"] = [0.0006, 0.010, 0.030, 0.049, 0.069, 0.090, 0.110, 0.130]
    assert budget.dfe_code(q, 0) == 4
    # an h1 below half of code 1's tap takes code 0, the DFE off
    q["dfe_tap_v"] = [0.0, 0.130, 0.140, 0.150, 0.160, 0.170, 0.180, 0.190]
    assert budget.dfe_code(q, 0) == 0


@pytest.mark.parametrize("tap0", [0.0, 0.0019, -0.0019, -0.0012, 0.0006])
def test_budget_takes_code_0_within_its_bound(p, tap0):
    taps = [tap0, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130]
    assert list(budget.check_taps(taps)) == pytest.approx(taps, abs=1e-15)


@pytest.mark.parametrize("taps", [
    [0.0021, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],          # code 0 with a tap: a unit left on
    [-0.0021, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],         # the same, of the other sign
    [0.004, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],           # the old sampler's code 0 (a tap)
    [0.0, -0.020, -0.040, -0.060, -0.080, -0.100, -0.115, -0.130],      # swapped polarity
    [-0.130, -0.115, -0.100, -0.080, -0.060, -0.040, -0.020, -0.004],   # wrong sign, rising
    [0.0, -0.001, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],            # code 1 of the wrong sign
    [0.0, 0.0, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],               # code 1 no tap
    [0.0, 0.020, 0.040, 0.030, 0.080, 0.100, 0.115, 0.130],             # not monotonic
    [0.0, 0.020, 0.040, 0.040, 0.080, 0.100, 0.115, 0.130],             # flat step
    [0.0, 0.020, 0.040, 0.060, 0.080, 0.100, 0.130, 0.115],             # the top two swapped
    [0.0, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, float("nan")],      # garbled
])
def test_budget_refuses_bad_taps(p, taps):
    q = copy.deepcopy(p)
    q["dfe_tap_v"] = taps
    with pytest.raises(ModelError):
        budget.check_taps(taps)
    if all(math.isfinite(t) for t in taps):
        with pytest.raises(ModelError):
            budget.dfe_code(q, 0)


# ------------------------------------------------------------------------------------------ the race, analytically

def test_od_settled_inverts_the_log_law(p):
    # synthetic table: 0.1, 1, 5, 20, 50 mV -> 400, 330, 280, 250, 235 ps; tap_rise 70 ps; tau = 70 ps / ln 10
    m = LaneModel(p, race=True)
    tau = 70e-12 / math.log(10)
    assert m.tau == pytest.approx(tau, rel=1e-12)
    for slack in (520e-12, 700e-12, 1.2e-9):
        limit = slack - 0.625 * 70e-12
        od = m._od_settled(slack)
        assert od == pytest.approx(1e-4 * math.exp(-(limit - 400e-12) / tau), rel=1e-9)
        assert float(m.t50(od)) == pytest.approx(limit, abs=1e-18)
    # far below 1 nV (the grid that searched from 1 nV found no late overdrive there): 1.2 ns of slack puts it at
    # about 1.6e-15 V, still an overdrive that is charged
    assert 1e-15 < m._od_settled(1.2e-9) < 3e-15
    # within the table: between 1 mV (330 ps) and 5 mV (280 ps), ln(od) linear in t50
    limit = 300e-12
    od = m._od_settled(limit + 0.625 * 70e-12)
    assert od == pytest.approx(1e-3 * 5 ** 0.6, rel=1e-9)
    # the limit before the table's last point (235 ps): every overdrive late
    assert m._od_settled(235e-12 + 0.625 * 70e-12 - 1e-12) == math.inf
    assert m._od_settled(235e-12 + 0.625 * 70e-12) == pytest.approx(0.05, rel=1e-12)


def slow_race(p):
    """A decision time that leaves the tap late up to about 10 mV of overdrive (f = 0 below it) and settled from
    50 mV: 0.1, 1, 5, 20, 50 mV -> 800, 700, 600, 500, 400 ps (slack 520 ps, tap_rise 70 ps)."""
    q = copy.deepcopy(p)
    q["race_t50_s"] = [800e-12, 700e-12, 600e-12, 500e-12, 400e-12]
    return q


def test_capture_late_tap_changes_a_decision(p):
    # two codes below the lowest passing vref the threshold sits among the 0s: decisions there are close to it, and
    # with a decision time that leaves such a decision's tap late (slow_race) the next bit is decided on a threshold
    # without most of its tap, which changes decisions against the same lane with its taps settled
    bits = stimulus.prbs7(0x5A, 127 * 4)
    ideal = LaneModel(p, race=False)          # every tap settled: f = 1
    v = int(np.flatnonzero(ideal.column(0, 3, TRIMS)).min()) - 2
    d_id, _, mg_id = ideal.capture(bits, v, 0, 3, TRIMS, margins=True)
    slow = LaneModel(slow_race(p), race=True)
    d_slow, _, mg_slow = slow.capture(bits, v, 0, 3, TRIMS, margins=True)
    changed = np.flatnonzero(d_slow != d_id)
    assert changed.size > 0
    # each bit's threshold against the closed form: the tap's fraction f from the previous bit's overdrive (its
    # |v - th|), f = clip(0.5 + 0.8 (slack - t50(od)) / tap_rise, 0, 1), slack = 1 UI + aperture = 520 ps. The sample
    # is the ideal run's (the same pulse, no noise): v - base = mg_id + (d_id_prev - 1/2) tap, so
    # mg_slow = mg_id + (d_id_prev - 1/2) tap - (d_slow_prev - 1/2) tap f (mid-point shift 0, the tap 60 mV)
    tap = 0.060
    n = len(bits)
    prev = (np.arange(n) - 1) % n
    od = np.abs(mg_slow[prev])
    f = np.clip(0.5 + 0.8 * (520e-12 - slow.t50(od)) / 70e-12, 0.0, 1.0)
    want = mg_id + (d_id[prev] - 0.5) * tap - (d_slow[prev] - 0.5) * tap * f
    assert mg_slow == pytest.approx(want, abs=1e-12)
    assert ((f > 0) & (f < 1)).any() and (f == 0).any() and (f == 1).any()
    # a changed bit that follows the same previous decision in both runs: only its tap's lateness changed it
    same_prev = [i for i in changed if d_slow[prev[i]] == d_id[prev[i]]]
    assert same_prev and all(f[i] < 1 and od[i] < 0.02 for i in same_prev)


def test_capture_noise_against_its_closed_form(p):
    # noise of 6 mV rms (jitter off, the DFE off so that an error does not move the next threshold) one code above
    # the lowest vref without an error (its closest bits 6.3 mV from the threshold): the expected count of errors is
    # the sum over the bits of Q(|v - th| / sigma) from the noiseless margins, about 184 in 200 passes of PRBS7; the
    # count agrees with it within 15 % (at 3 mV rms it would be about 15), and without the noise there is no error
    q = copy.deepcopy(p)
    q["noise_vrms"] = 0.006
    q["jitter_rms_s"] = 0.0
    m = LaneModel(q, race=False)
    bits = np.array(stimulus.prbs7(0x5A, 127 * 4))
    clean = [c for c in range(64) if (m.capture(bits, c, 0, 0, TRIMS)[0] == bits).all()]
    v = clean[1]
    d0, _, mg = m.capture(bits, v, 0, 0, TRIMS, margins=True)
    assert (d0 == bits).all()
    sigma = 0.006
    expect = 200 * sum(0.5 * math.erfc(abs(x) / sigma / math.sqrt(2)) for x in mg)
    rng = np.random.default_rng(7)
    got = sum(int((m.capture(bits, v, 0, 0, TRIMS, rng=rng)[0] != bits).sum()) for _ in range(200))
    assert 150 < expect < 220, expect
    assert got == pytest.approx(expect, rel=0.15)


# ------------------------------------------------------------------------------------------ a long known tail

def long_tail_params(p, b=0.005, tau_ui=10.0, window_ui=100):
    """The synthetic pulse (cursors 5, 200, 60, 20, 8 mV at the knots, 0 from 2.25 ns) with a tail b exp(-(t - 2.25
    ns) / tau) from 2.25 ns (cursor 4 at the knots) to the window's end (window_ui after the bit), and high_v set to
    the DC swing of the whole, tail to infinity: 293 mV + b / (1 - r), r = exp(-1 / tau_ui)."""
    q = copy.deepcopy(p)
    dt, t0 = q["pulse_dt_s"], q["pulse_t0_s"]
    n = int(round((window_ui * 500e-12 - t0) / dt)) + 1
    t = t0 + dt * np.arange(n)
    pv = np.zeros(n)
    pv[:len(q["pulse_v"])] = q["pulse_v"]
    ta = 2.25e-9
    k = t >= ta - 1e-15
    pv[k] = b * np.exp(-(t[k] - ta) / (tau_ui * 500e-12))
    q["pulse_v"] = [float(x) for x in pv]
    r = math.exp(-1 / tau_ui)
    q["high_v"] = q["low_v"] + 0.293 + b / (1 - r)
    return q, r


@pytest.mark.parametrize("race", [False, True])
@pytest.mark.parametrize("window", [100, 30])
def test_long_known_tail_eye_closed_form(p, race, window):
    # peak distortion: the worst 0 holds every cursor of the tail (b / (1 - r) = 52.5 mV at b = 5 mV, tau = 10 UI),
    # in the enumerated span, beyond it within the window, and beyond the window (the far tail, extrapolated: 3.5 uV
    # beyond 100 UI, 3.9 mV beyond 30 UI); the worst 1 none
    q, r = long_tail_params(p, window_ui=window)
    tail = 0.005 / (1 - r)
    m = LaneModel(q, race=race)
    assert m.far_tail(250e-12) == pytest.approx(0.005 * r ** (window - 4) / (1 - r), rel=1e-6)
    e = m.eye(30, 0, 3, TRIMS)
    assert e["height_v"] == pytest.approx(HEIGHT - tail, abs=1e-6)
    # a run of 1s settles at high_v, every cursor and the far tail held (and a run of 0s at low_v)
    code = 30
    for bit, level in ((1, q["high_v"]), (0, q["low_v"])):
        dec, samp, mg = m.capture([bit] * 64, code, 0, 0, TRIMS, margins=True)
        base = np.array([float(m.base(code, k, TRIMS)) for k in range(4)])[samp]
        assert mg + base == pytest.approx(np.full(64, level), abs=1e-9)


def test_long_known_tail_capture_closed_form(p):
    # a period of 64 bits: 40 1s then 24 0s (DFE off, race off, no noise): the sample of bit n is low + the sum over
    # the periodic sequence of every cursor, tail to infinity, in closed form by the geometric series
    q, r = long_tail_params(p)
    m = LaneModel(q, race=False)
    bits = [1] * 40 + [0] * 24
    code = 30
    dec, samp, mg = m.capture(bits, code, 0, 0, TRIMS, margins=True)
    base = np.array([float(m.base(code, k, TRIMS)) for k in range(4)])[samp]
    v = mg + base
    P = len(bits)
    head = {-1: 0.005, 0: 0.200, 1: 0.060, 2: 0.020, 3: 0.008}
    b = 0.005
    for n in range(P):
        want = q["low_v"]
        for mm, h in head.items():
            want += bits[(n - mm) % P] * h
        # tail: cursor m >= 4 is b r^(m - 4); the 1s of the periodic sequence at lags m: sum over the periods
        for mm in range(4, 4 + P):
            if bits[(n - mm) % P]:
                want += b * r ** (mm - 4) / (1 - r ** P)
        assert v[n] == pytest.approx(want, abs=5e-6), n     # the far tail (3.5 uV) as its sum times the density
    # the 0 after 40 1s sits the tail's 40 cursors above low_v + h1 + h2 + h3 + ...
    assert v[40] - q["low_v"] > 0.088 + 0.005 * (1 - r ** 37) / (1 - r) - 1e-6


def test_worst_patterns_length(p):
    m = LaneModel(p, race=True)
    short = m.worst_patterns(30, 0, 3, TRIMS)
    long = m.worst_patterns(30, 0, 3, TRIMS, length=81)     # 68 bits of the far tail's worst before the 13
    for name, lead in (("upper", 0), ("lower", 1)):
        assert len(short[name]) == 33 and len(long[name]) == 81
        assert long[name][-13:] == short[name][-13:] and long[name][:68] == [lead] * 68
        assert long[name + "_at"] == [short[name + "_at"][0] + 48]
    for bad in (80, 9, True, 33.0):
        with pytest.raises(ModelError):
            m.worst_patterns(30, 0, 3, TRIMS, length=bad)
