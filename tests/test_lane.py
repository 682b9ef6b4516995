"""Tests of the lane script's own plumbing and bookkeeping (benches/lane.py): it fails loudly and prints no figure
when it can't measure, refuses its development flags under signoff, builds its decks from the codes as meant, and
finds the margin edges within its bound."""
import math
import os
import subprocess
import sys

import pytest

import lane

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDDQ": "0.6"}


def run_lane(args, env=None):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py")] + args,
                          capture_output=True, text=True, env=e, timeout=120)


def _empty(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* empty\n")
    return str(h)


def test_no_signoff_environment_fails_without_figures():
    p = run_lane(["lane"], env=SUPPLIES)
    assert p.returncode != 0
    assert "=" not in p.stdout
    assert "SIGNOFF_HEADER" in p.stderr


def test_missing_header_fails_without_figures(tmp_path):
    p = run_lane(["lane", "--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"),
                  "--dir", str(tmp_path)], env=SUPPLIES)
    assert p.returncode != 0
    assert "=" not in p.stdout
    assert "missing" in p.stderr


def test_unknown_bench_refused():
    p = run_lane(["eye"], env=SUPPLIES)
    assert p.returncode != 0 and "=" not in p.stdout


@pytest.mark.parametrize("flags", [["--standin", "sampler"], ["--codes", "32,26,2,17"], ["--header", "H"],
                                   ["--netlist", "H"], ["--dir", "."], ["--edges", "24,40"], ["--margin-mv", "50"],
                                   ["--aperture-ps", "20"], ["--jobs", "1"], ["--settings", "old"],
                                   ["--compare-settings"]])
@pytest.mark.parametrize("bench", ["model", "lane"])
def test_development_flags_refused_under_signoff(tmp_path, flags, bench):
    h = _empty(tmp_path)
    flags = [h if f == "H" else f for f in flags]
    p = run_lane([bench] + flags, env=dict(SUPPLIES, SIGNOFF_HEADER=h, SIGNOFF_NETLIST=h, SIGNOFF_DIR=str(tmp_path)))
    assert p.returncode != 0
    assert "no development flag under signoff" in p.stderr
    assert "=" not in p.stdout


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_VDDQ"])
def test_missing_or_garbled_supply_fails(tmp_path, missing):
    h = _empty(tmp_path)
    args = ["lane", "--codes", "32,26,2,17", "--header", h, "--netlist", h, "--dir", str(tmp_path)]
    env = {k: v for k, v in SUPPLIES.items() if k != missing}
    p = run_lane(args, env=env)
    assert p.returncode != 0
    assert missing in p.stderr
    assert "=" not in p.stdout
    p = run_lane(args, env=dict(env, **{missing: "0.6V"}))
    assert p.returncode != 0 and missing in p.stderr and "=" not in p.stdout


@pytest.mark.skipif(os.path.isfile(os.path.join(ROOT, "model", "stage.py")),
                    reason="model/stage.py is present: the signed runs cover the stage")
def test_signed_lane_without_the_model_stage_fails(tmp_path):
    """Under signoff the codes come from model/stage.py alone; where it can't be imported, no figure is printed."""
    h = _empty(tmp_path)
    p = run_lane(["lane"], env=dict(SUPPLIES, SIGNOFF_HEADER=h, SIGNOFF_NETLIST=h, SIGNOFF_DIR=str(tmp_path)))
    assert p.returncode != 0
    assert "model stage" in p.stderr
    assert "=" not in p.stdout


def test_unknown_standin_refused(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.main(["lane", "--standin", "nokit_cell", "--header", "x", "--netlist", "x", "--dir", str(tmp_path)])


def test_failed_simulation_raises(tmp_path):
    h = _empty(tmp_path)
    r = lane.Runner(str(tmp_path / "runs"), h, h, [], 1.8, 0.6, 1.8)
    r.includes = lambda: ""  # the deck alone, without the project's levels
    with pytest.raises(lane.LaneError):
        r.run("bad", "R1 a 0 1k\nxq a b no_such_subckt\n.control\nop\n.endc")
    assert r.cpu["bad"] >= 0


def test_simulation_time_out_raises(tmp_path):
    h = _empty(tmp_path)
    r = lane.Runner(str(tmp_path / "runs"), h, h, [], 1.8, 0.6, 1.8)
    r.includes = lambda: ""
    with pytest.raises(lane.LaneError, match="did not finish"):
        r.run("slow", "V1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n.control\ntran 1e-14 1e-3\n.endc", minutes=0.02)


def test_figures_parse_and_ignore_other_lines():
    log = "noise\nbit_errors = 3\nlatency_ns = 2.5e0\nx = y\n  tap7_mv = -12.5\n"
    assert lane.figures(log) == {"bit_errors": 3.0, "latency_ns": 2.5, "tap7_mv": -12.5}


def test_code_bits_msb_first():
    assert lane.bits_of(0b100110, 6) == [1, 0, 0, 1, 1, 0]
    assert lane.bits_of(5, 3) == [1, 0, 1]


def _level(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    return 1 if line.split()[3] == "{vdd}" else 0


def test_code_sources_every_code_and_each_trim():
    codes = dict(vref=0b100101, dly=0b011010, dfe=0b110, trim=[0b00001, 0b10000, 0b01110, 0b11011])
    text = lane.code_sources(codes)
    assert [_level(text, f"Vvr{k}") for k in range(5, -1, -1)] == [1, 0, 0, 1, 0, 1]
    assert [_level(text, f"Vdl{k}") for k in range(5, -1, -1)] == [0, 1, 1, 0, 1, 0]
    assert [_level(text, f"Vdf{k}") for k in range(2, -1, -1)] == [1, 1, 0]
    for s, name in enumerate("abcd"):
        assert [_level(text, f"Vt{name}{k}") for k in range(4, -1, -1)] == lane.bits_of(codes["trim"][s], 5)
    assert _level(text, "Vodt") == 1 and _level(text, "Vcal") == 0


@pytest.mark.parametrize("bad", [dict(vref=64), dict(dly=-1), dict(dfe=8), dict(trim=[1, 2, 3]),
                                 dict(trim=[0, 0, 0, 32]), dict(vref=3.0), dict(vref=None)])
def test_bad_codes_fail(bad):
    codes = dict(dict(vref=32, dly=26, dfe=2, trim=[17] * 4), **bad)
    with pytest.raises(lane.LaneError):
        lane.code_sources(codes)


def test_development_codes_four_or_seven():
    class A:
        edges = None
        margin_mv = None
    A.codes = "32,26,2,17"
    assert lane.dev_stage(A)["codes"] == dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    A.codes = "32,26,2,17,16,18,15"
    st = lane.dev_stage(A)
    assert st["codes"]["trim"] == [17, 16, 18, 15]
    assert (st["predicted_edges"]["low_code"], st["predicted_edges"]["high_code"]) == (24, 40)
    A.codes = "32,26,2"
    with pytest.raises(lane.LaneError):
        lane.dev_stage(A)


def test_deck_settings_and_saved_vectors():
    r = lane.Runner.__new__(lane.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    new, sent = lane.lane_deck(r, codes, [1, 0, 1, 1], 10e-9, "new")
    old, _ = lane.lane_deck(r, codes, [1, 0, 1, 1], 10e-9, "old")
    assert sent == [0] * 8 + [1, 0, 1, 1]
    s = lane.SETTINGS["new"]
    assert f"tran {s['step']:.4e} 1.0000e-08 0 {s['maxstep']:.4e}" in new
    assert "tran 2.0000e-12 1.0000e-08 0 1.0000e-11" in old
    assert "save v(dq)" in new and "vvdd#branch" in new and "\nsave " not in old
    for deck in (new, old):
        wr = next(ln for ln in deck.splitlines() if ln.startswith("wrdata"))
        assert wr.split()[2:] == lane.LANE_VECTORS
    for p in ("0", "90", "180", "270"):
        assert f"v(xrx.ck{p})" in lane.LANE_VECTORS


def test_prbs_run_counts_enough_bits():
    t_end = lane.lane_t_end()
    # words from T_SETTLE on, 4 ns apart, each read 2 ns after its edge: at least ceil(254 / 8) + 1 of them
    n_words = math.floor((t_end - lane.HOLD - lane.T_SETTLE) / lane.WORD_PERIOD)
    assert 8 * n_words >= lane.MIN_BITS + 8
    assert len(lane.prbs_data(t_end)) * lane.UI >= t_end - lane.T_START


# ---- margin runs and the margin search ----------------------------------------------------------------------------

@pytest.mark.parametrize("n", [5, 6, 7, 8, 21])
def test_margin_data_puts_every_pattern_bit_on_every_sampler(n):
    pattern = [0] + [1, 0] * ((n - 1) // 2) + [1] * ((n - 1) % 2)
    assert len(pattern) == n
    data, first, last = lane.margin_data(pattern, 10)
    assert data[:10] == lane.prbs_bits(10)
    L = (last - first) // 4
    assert last - first == 4 * L and L % 4 == 1 and n <= L < n + 4
    starts = [first + k * L + (L - n) for k in range(4)]
    assert sorted(s % 4 for s in starts) == [0, 1, 2, 3]
    for s in starts:
        assert data[s:s + n] == pattern
        assert data[s - (L - n):s] == [pattern[0]] * (L - n)
    assert len(data) == last + lane.MARGIN_TAIL
    # a sequence that already holds four copies of a block of 1 modulo 4 is kept as it is
    assert lane.margin_data(pattern, 10)[0][first:last] == lane.four_samplers(data[first:last])
    block = [0, 0, 1, 0, 1]
    kept, f2, l2 = lane.margin_data(block * 4, 10)
    assert kept[f2:l2] == block * 4
    # four copies of a block of another length are not: they are padded and repeated
    assert len(lane.four_samplers([0, 1, 1, 0] * 4)) == 4 * 17
    with pytest.raises(lane.LaneError):
        lane.margin_data([1], 10)
    with pytest.raises(lane.LaneError):
        lane.margin_data([1, 2, 0], 10)


def _fake_lane(lo, hi, log):
    """A transistor lane that passes the vref codes lo..hi, recording each batch."""
    def run_batch(batch):
        log.append(list(batch))
        return {(s, c): lo <= c <= hi for s, c in batch}
    return run_batch


def test_edge_found_bookkeeping():
    assert lane.edge_found("low", {20: True, 19: False}) == 20
    assert lane.edge_found("low", {20: True, 21: True}) is None
    assert lane.edge_found("low", {0: True}) == 0
    assert lane.edge_found("high", {40: True, 41: False}) == 40
    assert lane.edge_found("high", {40: True, 39: False}) is None
    assert lane.edge_found("high", {63: True}) == 63
    assert lane.edge_found("low", {}) is None


@pytest.mark.parametrize("lo,hi", [(lo, hi) for lo in range(21, 28) for hi in range(37, 44)])
def test_margin_search_finds_both_edges(lo, hi):
    """Edges within 3 codes of the predicted ones (24 and 40), either way, are found within 10 runs."""
    log = []
    edges, tested, runs = lane.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=10, jobs=4)
    assert edges == {"low": lo, "high": hi}
    assert runs == sum(len(b) for b in log) <= 10
    assert all(len(b) <= 4 for b in log)
    flat = [k for b in log for k in b]
    assert len(flat) == len(set(flat))          # no code run twice
    for side in tested:
        for c, ok in tested[side].items():
            assert ok == (lo <= c <= hi)
    # the first round: the predicted edges and the code beyond each
    assert sorted(log[0]) == sorted([("low", 24), ("low", 23), ("high", 40), ("high", 41)])


def test_margin_search_predicted_edges_failing_finds_passing_run():
    """The model predicts edges that both fail on transistors (the margin is narrower): the search walks back
    towards the middle until it finds passing codes, then the edges."""
    log = []
    edges, tested, runs = lane.margin_search(_fake_lane(27, 37, log), {"low": 24, "high": 40}, 32, bound=10, jobs=4)
    assert edges == {"low": 27, "high": 37}
    assert runs <= 10
    assert any(tested["low"].values()) and any(tested["high"].values())


@pytest.mark.parametrize("lo,hi", [(5, 60), (28, 33), (17, 46)])
def test_margin_search_bound_reached(lo, hi):
    """Edges far from the predicted ones: the search stops at its bound with an edge not found."""
    log = []
    edges, tested, runs = lane.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=10, jobs=4)
    assert runs == 10 == len(tested["low"]) + len(tested["high"])
    assert edges["low"] is None or edges["high"] is None
    assert all(lo <= c <= hi for c in (edges["low"], edges["high"]) if c is not None)
    log = []
    _, _, runs = lane.margin_search(_fake_lane(5, 60, log), {"low": 30, "high": 32}, 31, bound=3, jobs=2)
    assert runs == 3 and all(len(b) <= 2 for b in log)


def test_margin_search_one_at_a_time():
    log = []
    edges, _, runs = lane.margin_search(_fake_lane(22, 41, log), {"low": 24, "high": 40}, 32, bound=10, jobs=1)
    assert edges == {"low": 22, "high": 41} and all(len(b) == 1 for b in log) and runs <= 10


def test_margin_search_missing_result_fails():
    with pytest.raises(lane.LaneError):
        lane.margin_search(lambda batch: {}, {"low": 24, "high": 40}, 32)


def test_passing_run():
    col = [0] * 10 + [1] * 5 + [0] + [1] * 8 + [0] * 40
    assert lane.passing_run(col, 12) == (10, 14)
    assert lane.passing_run(col, 20) == (16, 23)
    assert lane.passing_run(col, 40) == (16, 23)     # the trained code fails: the longest run
    with pytest.raises(lane.LaneError):
        lane.passing_run([0] * 64, 30)


def test_model_error_pct():
    assert lane.model_error_pct(60.0, 50.0) == pytest.approx(20.0, abs=1e-9)
    assert lane.model_error_pct(40.0, 50.0) == pytest.approx(20.0, abs=1e-9)
    assert lane.model_error_pct(50.0, 40.0) == pytest.approx(25.0, abs=1e-9)
    with pytest.raises(lane.LaneError):
        lane.model_error_pct(50.0, 0.0)


def _stage():
    return dict(codes=dict(vref=32, dly=26, dfe=2, trim=[17, 16, 18, 17]), figures={"eye_height_mv": 70.0},
                predicted_edges=dict(low_code=24, high_code=40, margin_mv=64.0),
                worst_patterns=dict(upper=[0, 0, 0, 1, 0], lower=[1, 1, 1, 0, 1]), params={}, params_path="p.json",
                map=[])


@pytest.mark.parametrize("breakage", [
    lambda s: s.pop("codes"), lambda s: s["codes"].update(dfe=9), lambda s: s.pop("predicted_edges"),
    lambda s: s["predicted_edges"].update(low_code=50), lambda s: s["predicted_edges"].update(margin_mv=-1.0),
    lambda s: s["worst_patterns"].update(upper=[0, 2, 1]), lambda s: s["worst_patterns"].pop("lower"),
    lambda s: s.update(figures=None)])
def test_check_stage_refuses_a_malformed_result(breakage):
    assert lane.check_stage(_stage())["codes"]["trim"] == [17, 16, 18, 17]
    s = _stage()
    breakage(s)
    with pytest.raises(lane.LaneError):
        lane.check_stage(s)


def test_run_alignment_carries_the_prbs_alignment():
    ui = lane.UI
    assert lane.run_alignment(33, 21.9e-9, 21.9e-9 + 3e-12) == 33
    assert lane.run_alignment(33, 21.9e-9, 19.9e-9) == 29          # the word boundary half a word earlier
    assert lane.run_alignment(29, 19.9e-9, 21.9e-9 - 5e-12) == 33
    assert lane.run_alignment(10, 20.0e-9, 20.0e-9 + 3 * ui) == 13
    with pytest.raises(lane.LaneError):
        lane.run_alignment(33, 21.9e-9, 21.9e-9 + 0.3 * ui)      # strobe timing moved: not reusable


def test_model_bench_is_one_call_to_the_stage(tmp_path, monkeypatch, capsys):
    """Under signoff the bench `model` makes one call, run_stage(runner, rundir), and prints its figures and codes;
    a malformed result fails with nothing measured printed."""
    import types
    h = _empty(tmp_path)
    calls = []

    def run_stage(runner, rundir):
        calls.append((runner, rundir))
        return _stage()

    pkg = types.ModuleType("model")
    mod = types.ModuleType("model.stage")
    mod.run_stage = run_stage
    pkg.stage = mod
    monkeypatch.setitem(sys.modules, "model", pkg)
    monkeypatch.setitem(sys.modules, "model.stage", mod)
    for k, v in dict(SUPPLIES, SIGNOFF_HEADER=h, SIGNOFF_NETLIST=h, SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(k, v)
    assert lane.main(["model"]) == 0
    out = capsys.readouterr().out
    assert "eye_height_mv = 70" in out and "vref_code = 32" in out and "trim1_code = 16" in out
    assert "bit_errors" not in out
    assert len(calls) == 1 and isinstance(calls[0][0], lane.Runner)
    assert calls[0][1].startswith(str(tmp_path))
    mod.run_stage = lambda runner, rundir: dict(_stage(), codes=dict(vref=70, dly=0, dfe=0, trim=[0] * 4))
    with pytest.raises(lane.LaneError):
        lane.main(["model"])
    assert "eye_height_mv" not in capsys.readouterr().out
