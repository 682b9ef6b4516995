"""Tests of the transistor margin map (lane/margin_map.py, `python -m lane lane --map-codes`): its grid, each
column's edges found by the lane's margin search on a fake lane of known edges, a closed column, the worst open
column picked whatever the order, a missing or garbled result failing, the runs of a column carrying its delay code
and the model's delay shift, and its flags refused under signoff."""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

from lane import LaneError, margin, margin_map as mm, stage

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params", "tt.json")

# the known answer: the transistors' passing vref codes at each delay code (None: a closed column)
ANSWER = {24: None, 26: None, 30: (18, 37), 34: (14, 41), 38: (13, 43), 42: (13, 43), 46: (14, 42), 50: (16, 40),
          54: (20, 36), 57: (25, 31)}
# the model's edges at each (its guesses): one code outside the transistors', or a few codes off
MODEL = {24: (30, 31), 26: (20, 36), 30: (17, 38), 34: (13, 42), 38: (12, 44), 42: (12, 44), 46: (13, 43),
         50: (15, 41), 54: (22, 34), 57: None}


def fake_lane(d, log=None):
    """run_batch of a lane passing ANSWER[d] at delay code d, recording its batches."""
    def run_batch(batch):
        if log is not None:
            log.append(list(batch))
        e = ANSWER[d]
        return {(s, c): e is not None and e[0] <= c <= e[1] for s, c in batch}
    return run_batch


def model_map():
    m = np.zeros((64, 64), int)
    for d, e in MODEL.items():
        if e is not None:
            m[e[0]:e[1] + 1, d] = 1
    return m


def test_grid_every_fourth_code_from_the_trained_one_centre_outwards():
    assert mm.map_grid(25, 56, 42) == [42, 38, 46, 34, 50, 30, 54, 57, 26, 24]
    assert mm.map_grid(0, 63, 1, step=30) == [1, 31, 61]          # no code beyond 0..63
    assert mm.map_grid(10, 10, 10) == [10, 9, 11]
    for bad in [(30, 56, 25), (25, 56, 42.5), (25, 56, 42, 0)]:
        with pytest.raises(LaneError):
            mm.map_grid(*bad)


def test_parse_codes():
    assert mm.parse_codes("42,38,46") == [42, 38, 46]
    for bad in ["", "42,,38", "42,64", "-1", "42,42", "a"]:
        with pytest.raises(LaneError):
            mm.parse_codes(bad)


@pytest.mark.parametrize("d", sorted(ANSWER))
def test_known_answer_map_gives_its_edges(d):
    """Each column of the known answer, searched from the model's edges at that delay code: the edges of the answer,
    or a closed column where it passes nothing, within the column's bound, no code tested twice."""
    pmap = model_map()
    guesses, centre, run, _ = mm.column_guesses(pmap, 28, d, 42)
    log = []
    col = mm.search_column(fake_lane(d, log), d, guesses, centre)
    e = ANSWER[d]
    if e is None:
        assert col["closed"] and col["low"] is None and col["high"] is None
    else:
        assert (col["low"], col["high"]) == e and not col["closed"]
    assert col["dly"] == d and col["tests"] == sum(len(b) for b in log) <= mm.MAP_BOUND
    flat = [k for b in log for k in b]
    assert len(flat) == len(set(flat))
    for side, res in col["tested"].items():
        for c, ok in res.items():
            assert ok == (e is not None and e[0] <= c <= e[1])


def test_column_guesses():
    pmap = model_map()
    assert mm.column_guesses(pmap, 28, 42, 42) == ({"low": 12, "high": 44}, 28, (12, 44), 42)
    # the trained vref outside the model's run: the run's middle is the centre
    assert mm.column_guesses(pmap, 28, 24, 42) == ({"low": 30, "high": 31}, 30, (30, 31), 24)
    # nothing passes on the model at 57: the edges of the nearest code towards the trained one that passes (54)
    assert mm.column_guesses(pmap, 28, 57, 42) == ({"low": 22, "high": 34}, 28, None, 54)
    assert mm.column_guesses(pmap, 28, 25, 42)[3] == 26
    with pytest.raises(LaneError):
        mm.column_guesses(pmap[:63], 28, 42, 42)
    with pytest.raises(LaneError):
        mm.column_guesses(np.zeros((64, 64), int), 28, 40, 42)


def test_informed_guesses():
    model = {"low": 20, "high": 36}
    done = [dict(dly=42, low=13, high=43, model_low=12, model_high=44),
            dict(dly=38, low=15, high=40, model_low=12, model_high=44),
            dict(dly=46, low=None, high=41, model_low=10, model_high=44),
            dict(dly=50, low=None, high=None, model_low=None, model_high=None)]
    # the nearest measured column on the same side: 38 for 34 (+3 and -4 codes)
    assert mm.informed_guesses(model, done, 34, 42, 28) == ({"low": 23, "high": 32}, 28, 38)
    # 54: its side's nearest is 50 (no edges: no move)
    assert mm.informed_guesses(model, done, 54, 42, 28) == (model, 28, 50)
    # 47: the nearest on its side is 46, its low edge unknown: only the high edge moves (-3)
    assert mm.informed_guesses(model, done, 47, 42, 28) == ({"low": 20, "high": 33}, 28, 46)
    # nothing measured: the model's
    assert mm.informed_guesses(model, [], 30, 42, 28) == (model, 28, None)
    # the trained column is on both sides; crossing edges meet at their middle; the centre follows
    assert mm.informed_guesses({"low": 30, "high": 33}, [dict(dly=42, low=17, high=40, model_low=12, model_high=44)],
                               30, 42, 28) == ({"low": 32, "high": 32}, 32, 42)


def test_narrowest_open_column_either_order():
    a = dict(dly=30, low_mv=120.0, high_mv=230.0)      # 110 mV
    b = dict(dly=54, low_mv=140.0, high_mv=220.0)      # 80 mV: the worst
    closed = dict(dly=26, low_mv=None, high_mv=None)
    assert mm.narrowest([a, b, closed])["dly"] == 54
    assert mm.narrowest([closed, b, a])["dly"] == 54
    c = dict(dly=50, low_mv=100.0, high_mv=180.0)      # 80 mV too: the lower delay code on a tie
    assert mm.narrowest([b, c])["dly"] == 50 and mm.narrowest([c, b])["dly"] == 50
    assert mm.narrowest([closed]) is None
    with pytest.raises(LaneError):
        mm.narrowest([dict(dly=30, low_mv=float("nan"), high_mv=200.0)])


@pytest.mark.parametrize("answer", [{}, None, [], "pass", {"x": True}])
def test_missing_result_fails(answer):
    with pytest.raises(LaneError):
        mm.search_column(lambda batch: answer, 42, {"low": 12, "high": 44}, 28)


@pytest.mark.parametrize("bad", ["1", "0", None, 2, 0.5, float("nan"), [True]])
def test_garbled_result_fails(bad):
    """A result that is neither a pass nor a fail fails, never counted as either (bool("0") would pass)."""
    def run_batch(batch):
        out = {k: True for k in batch}
        out[batch[-1]] = bad
        return out
    with pytest.raises(LaneError):
        mm.search_column(run_batch, 42, {"low": 12, "high": 44}, 28)


def test_run_map_columns_carry_their_delay_code_and_shift(tmp_path, monkeypatch):
    """run_map on a fake run_margin_batch: each column's tests are run at the column's delay code (every other code
    as trained), with the model's worst-case patterns at that delay and its delay shift from the trained code (the
    horizontal check's tolerance); the record holds each column's edges in codes and in mV (the median vref of the
    edge's test) and the model's, and a column whose runs fail to be judged is recorded with its error."""
    from model.params import load_params
    from model.pd_model import LaneModel
    p = load_params(PARAMS)
    codes = dict(vref=28, dly=42, dfe=2, trim=[18, 18, 18, 18])
    lm = LaneModel(p, race=True)
    pmap = lm.margin_map(codes["dfe"], codes["trim"]).astype(int)
    st = dict(params=p, codes=codes, map=pmap.tolist(), worst_patterns={"lower": [1, 0], "upper": [0, 1]})
    seen = []

    class R:
        hmargin_log = {}

    def fake_batch(r, c, patterns, delay, aperture, phases, batch, jobs, report=None, plan=None, slots=None):
        assert plan is not None and delay == 583e-12 and phases == [1e-12] * 4
        d = c["dly"]
        assert {k: v for k, v in c.items() if k != "dly"} == {k: v for k, v in codes.items() if k != "dly"}
        if d == 38:
            raise LaneError("sampler 0: a margin run's sampling instant lies off its phase")
        out = {}
        for key in batch:
            name, knob, pattern, shift, tol = plan(key)
            side, v = key
            assert knob == "vref" and tol == margin.H_TOL and name == f"map_d{d}_{side}_{v}"
            assert shift == pytest.approx(margin.delay_shift(p["strobe_delay_s"], d, 42))
            want = lm.worst_patterns(28, d, 2, codes["trim"])["lower" if side == "low" else "upper"]
            assert pattern[1] == want and pattern[0] == ("lower" if side == "low" else "upper")
            seen.append((d, key))
            lo, hi = margin.passing_run(pmap[:, d], 28)
            ok = lo + 1 <= v <= hi - 1          # each edge one code inside the model's
            r.hmargin_log[key] = dict(errors=0 if ok else 3, bits=40, vref_v=p["vref_v"][v] + 1e-3, cpu_s=300.0,
                                      samplers=[0, 1, 2, 3])
            out[key] = ok
        return out

    monkeypatch.setattr(margin, "run_margin_batch", fake_batch)
    out = str(tmp_path / "map.json")
    rec = mm.run_map(R(), st, 583e-12, 20e-12, [1e-12] * 4, [42, 34, 38], 4, out)
    assert json.load(open(out)) == json.loads(json.dumps(rec))
    cols = {c["dly"]: c for c in rec["columns"]}
    assert rec["not_run"] == [] and list(cols) == [42, 34, 38]
    for d in (42, 34):
        c = cols[d]
        lo, hi = margin.passing_run(pmap[:, d], 28)
        assert (c["low"], c["high"]) == (lo + 1, hi - 1) and c["error"] is None and not c["closed"]
        assert c["low_mv"] == pytest.approx(p["vref_v"][lo + 1] * 1e3 + 1) and c["high_mv"] == pytest.approx(
            p["vref_v"][hi - 1] * 1e3 + 1)
        assert (c["model_low"], c["model_high"]) == (lo, hi)
        assert c["model_low_mv"] == pytest.approx(p["vref_v"][lo] * 1e3)
        assert c["cpu_s"] == 300.0 * len(c["tests_log"])
    assert {d for d, _ in seen} == {42, 34}
    # column 34 starts from the model's edges moved by column 42's error (one code inward each): 2 tests an edge
    assert cols[34]["error_from_dly"] == 42 and len(cols[34]["tests_log"]) == 4
    assert cols[38]["error"] and cols[38]["low"] is None and not cols[38]["closed"]
    # a budget of tests for the whole map (a count): a column starts only while its bound fits
    seen.clear()
    rec = mm.run_map(R(), st, 583e-12, 20e-12, [1e-12] * 4, [42, 34, 38], 4, out, bound=8, total=11)
    assert [c["dly"] for c in rec["columns"]] == [42] and rec["not_run"] == [34, 38] and rec["stopped"]
    assert json.load(open(out))["not_run"] == [34, 38]


def test_stage_record_read_and_checked(tmp_path):
    rec = dict(codes=dict(vref=28, dly=42, dfe=2, trim=[18] * 4), figures={},
               predicted_edges=dict(low_code=12, high_code=44, margin_mv=160.0),
               worst_patterns={"lower": [1] * 20 + [0, 1], "upper": [0] * 20 + [1, 0]}, params_path=PARAMS,
               map=[[1] * 64] * 64)
    path = tmp_path / "model_stage.json"
    path.write_text(json.dumps(rec))
    st, source = stage.record_stage(str(path))
    assert st["params"]["corner"] == "tt" and "record" in source and np.asarray(st["map"]).shape == (64, 64)
    for broken in [dict(rec, map=[[1] * 64] * 63), dict(rec, params_path=str(tmp_path / "none.json")),
                   {k: v for k, v in rec.items() if k != "codes"}]:
        path.write_text(json.dumps(broken))
        with pytest.raises(LaneError):
            stage.record_stage(str(path))
    path.write_text("{")
    with pytest.raises(LaneError):
        stage.record_stage(str(path))


@pytest.mark.parametrize("flags", [["--stage-record", "x.json"], ["--map-codes", "42"], ["--map-codes", "42",
                                                                                           "--map-bound", "8"],
                                   ["--map-codes", "42", "--map-out", "m.json"],
                                   ["--map-codes", "42", "--map-tests", "40"]])
def test_map_flags_refused_under_signoff(tmp_path, flags):
    h = tmp_path / "h.spice"
    h.write_text("* empty\n")
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(SIGNOFF_VDD="1.8", SIGNOFF_VDDQ="0.6", SIGNOFF_HEADER=str(h), SIGNOFF_NETLIST=str(h),
             SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "lane", "lane"] + flags, cwd=ROOT, capture_output=True, text=True,
                       env=e, timeout=120)
    assert p.returncode != 0 and "no development flag under signoff" in p.stderr and "=" not in p.stdout
