"""Tests of the lane script's own plumbing and bookkeeping (lane/): it fails loudly and prints no figure
when it can't measure, refuses its development flags under signoff, builds its decks from the codes as meant, and
finds the margin edges within its bound."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from lane import LaneError, decks, main, margin, runner, stage, capture as cap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDDQ": "0.6"}


def run_lane(args, env=None):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "lane"] + args, cwd=ROOT,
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
                                   ["--aperture-ps", "20"], ["--jobs", "1"], ["--bits", "2000"],
                                   ["--prbs-only"]])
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


def test_longer_prbs_run_counts_its_bits():
    """--bits N: the PRBS run ends late enough for N counted bits; fewer than the signed lane's 254 are refused."""
    for n in (254, 2000):
        t_end = decks.lane_t_end(n)
        n_words = math.floor((t_end - decks.HOLD - decks.T_SETTLE) / decks.WORD_PERIOD)
        assert n <= 8 * n_words - 8 <= n + 8
    assert main.parse(["lane", "--bits", "2000", "--prbs-only"]).bits == 2000
    with pytest.raises(SystemExit):
        main.parse(["lane", "--bits", "100"])


def test_unknown_standin_refused(tmp_path):
    with pytest.raises(LaneError):
        main.main(["lane", "--standin", "nokit_cell", "--header", "x", "--netlist", "x", "--dir", str(tmp_path)])


def test_failed_simulation_raises(tmp_path):
    h = _empty(tmp_path)
    r = runner.Runner(str(tmp_path / "runs"), h, h, [], 1.8, 0.6, 1.8)
    r.includes = lambda: ""  # the deck alone, without the project's levels
    with pytest.raises(LaneError):
        r.run("bad", "R1 a 0 1k\nxq a b no_such_subckt\n.control\nop\n.endc")
    assert r.cpu["bad"] >= 0


def test_run_has_no_time_limit():
    """No run is stopped after a time (the bench's `minutes` in signoff is the one wall-clock bound): the Runner's
    calls take no minutes."""
    import inspect
    for f in (runner.Runner.run, runner.Runner._run, runner.Runner.run_bench_deck):
        assert "minutes" not in inspect.signature(f).parameters


def test_figures_parse_and_ignore_other_lines():
    log = "noise\nbit_errors = 3\nlatency_ns = 2.5e0\nx = y\n  tap7_mv = -12.5\n"
    assert runner.figures(log) == {"bit_errors": 3.0, "latency_ns": 2.5, "tap7_mv": -12.5}


def test_code_bits_msb_first():
    assert decks.bits_of(0b100110, 6) == [1, 0, 0, 1, 1, 0]
    assert decks.bits_of(5, 3) == [1, 0, 1]


def _level(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    return 1 if line.split()[3] == "{vdd}" else 0


def test_code_sources_every_code_and_each_trim():
    codes = dict(vref=0b100101, dly=0b011010, dfe=0b110, trim=[0b00001, 0b10000, 0b01110, 0b11011])
    text = decks.code_sources(codes)
    assert [_level(text, f"Vvr{k}") for k in range(5, -1, -1)] == [1, 0, 0, 1, 0, 1]
    assert [_level(text, f"Vdl{k}") for k in range(5, -1, -1)] == [0, 1, 1, 0, 1, 0]
    assert [_level(text, f"Vdf{k}") for k in range(2, -1, -1)] == [1, 1, 0]
    for s, name in enumerate("abcd"):
        assert [_level(text, f"Vt{name}{k}") for k in range(4, -1, -1)] == decks.bits_of(codes["trim"][s], 5)
    assert _level(text, "Vodt") == 1 and _level(text, "Vcal") == 0


@pytest.mark.parametrize("bad", [dict(vref=64), dict(dly=-1), dict(dfe=8), dict(trim=[1, 2, 3]),
                                 dict(trim=[0, 0, 0, 32]), dict(vref=3.0), dict(vref=None)])
def test_bad_codes_fail(bad):
    codes = dict(dict(vref=32, dly=26, dfe=2, trim=[17] * 4), **bad)
    with pytest.raises(LaneError):
        decks.code_sources(codes)


def test_development_codes_four_or_seven():
    class A:
        edges = None
        margin_mv = None
    A.codes = "32,26,2,17"
    assert stage.dev_stage(A)["codes"] == dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    A.codes = "32,26,2,17,16,18,15"
    st = stage.dev_stage(A)
    assert st["codes"]["trim"] == [17, 16, 18, 15]
    assert (st["predicted_edges"]["low_code"], st["predicted_edges"]["high_code"]) == (24, 40)
    wp = st["worst_patterns"]
    # laid out as the model's: 33 bits, 20 of the far tail's bit, then 13 with the decided bit second last; lower:
    # 1s, then seven 1s and the decided 0; upper: 0s, then six 0s and the decided 1
    assert wp["lower_at"] == wp["upper_at"] == [31] and len(wp["lower"]) == len(wp["upper"]) == 33
    assert wp["lower"][:20] == [1] * 20 and wp["upper"][:20] == [0] * 20
    assert wp["lower"][24:32] == [1] * 7 + [0] and wp["lower"][23] == 0
    assert wp["upper"][25:32] == [0] * 6 + [1] and wp["upper"][24] == 1
    for k, fill in (("lower", 1), ("upper", 0)):
        assert margin.margin_block(wp[k], wp[k + "_at"]) == ([fill] * 72 + wp[k][20:], 83)
    A.codes = "32,26,2"
    with pytest.raises(LaneError):
        stage.dev_stage(A)


def test_deck_settings_and_saved_vectors():
    r = runner.Runner.__new__(runner.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    deck, sent = decks.lane_deck(r, codes, [1, 0, 1, 1], 10e-9)
    assert sent == [0] * 8 + [1, 0, 1, 1]
    s = decks.RUN_SETTINGS
    assert "tran 2.0000e-12 1.0000e-08 0 1.0000e-11" in deck
    assert f"tran {s['step']:.4e} 1.0000e-08 0 {s['maxstep']:.4e}" in deck
    assert ".options bypass=1 vntol=1e-5 abstol=1e-10" in deck
    assert "save v(dq)" in deck and "vvdd#branch" in deck
    wr = next(ln for ln in deck.splitlines() if ln.startswith("wrdata"))
    assert wr.split()[2:] == decks.LANE_VECTORS
    for p in ("0", "90", "180", "270"):
        assert f"v(xrx.ck{p})" in decks.LANE_VECTORS


def test_prbs_run_counts_enough_bits():
    t_end = decks.lane_t_end()
    # words from T_SETTLE on, 4 ns apart, each read 2 ns after its edge: at least ceil(254 / 8) + 1 of them
    n_words = math.floor((t_end - decks.HOLD - decks.T_SETTLE) / decks.WORD_PERIOD)
    assert 8 * n_words >= decks.MIN_BITS + 8
    assert len(decks.prbs_data(t_end)) * decks.UI >= t_end - decks.T_START


# ---- margin runs and the margin search ----------------------------------------------------------------------------

def _pattern(n, seed=3):
    return [int(x) for x in np.random.default_rng(seed).integers(0, 2, n)]


def _model_pattern(name, seed=3, n=33, core=13):
    """A worst-case pattern laid out as the model's: n - core bits of the far tail's bit (1s before the critical 0
    of "lower", 0s before the critical 1 of "upper"), then `core` bits whose first differs from that bit and whose
    second last is the decided bit. Returns (bits, at)."""
    fill = 1 if name == "lower" else 0
    c = _pattern(core, seed)
    c[0], c[-2] = 1 - fill, 1 - fill
    return [fill] * (n - core) + c, n - 2


def _model_pats(s1=1, s2=2):
    up, ua = _model_pattern("upper", s1)
    lo, la = _model_pattern("lower", s2)
    return dict(upper=up, lower=lo, upper_at=[ua], lower_at=[la])


@pytest.mark.parametrize("name,n", [("lower", 33), ("upper", 33), ("lower", 14), ("upper", 60)])
def test_margin_data_holds_the_far_tail_on_every_sampler(name, n):
    """Every decided bit of a margin run has the model's worst case over 80 UI before it: the pattern's 11 bits,
    then the far tail's bit; the first copy from the operating point on (the preamble all that bit), the others
    85 bits apart (1 modulo 4: on the four samplers)."""
    pattern, at = _model_pattern(name, 5, n)
    fill = pattern[0]
    core = pattern[n - 13:]
    data, first, last = margin.margin_data(pattern, 12, [at])
    assert first == 12 and data[:12] == [fill] * 12
    assert last - first == 13 + 3 * 85 == 268
    section, decided, f = margin.margin_section(pattern, [at])
    assert f == fill and data[first:last] == section
    assert section == core + ([fill] * 72 + core) * 3
    assert decided == [11, 96, 181, 266]
    assert all(section[i] == 1 - fill for i in decided)
    for start in range(4):
        assert sorted((start + i) % 4 for i in decided) == [0, 1, 2, 3]
    seq = [fill] * 500 + data[:last]              # the operating point's endless run of the fill before the data
    for i in decided:
        j = 500 + first + i
        assert seq[j - 11:j + 2] == core[:13]
        assert seq[j - 80:j - 11] == [fill] * 69      # the far tail: 80 UI before the decided bit, the fill
    assert len(data) == last + margin.MARGIN_TAIL == last + 8 and data[last:] == decks.prbs_bits(8)
    # the run's idle bits and operating point at the fill too
    r = runner.Runner.__new__(runner.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    pats = {name: pattern, name + "_at": [at]}
    body, sent, _, lo, hi = margin.margin_deck(r, dict(vref=32, dly=26, dfe=2, trim=[17] * 4), pats,
                                               "low" if name == "lower" else "high", 30, 6.5e-9)
    assert sent[:lo] == [fill] * 20 and sent[lo:hi] == section
    t, v = _pwl_points(body)["Vdin"]
    assert t[0] == 0.0 and v[0] == pytest.approx(1.8 * fill) and v[1] == pytest.approx(1.8 * fill)


def test_margin_block_length_and_refusals():
    core = [0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1]          # decided 0 second last: lower
    assert margin.margin_block_len(core, 11) == 85             # 80 before, the decided bit, one after: 82, to 85
    assert margin.margin_block_len(core[:12], 11) == 81        # no pre-cursor: 81 (1 modulo 4 already)
    assert margin.margin_block_len(core + [1], 11) == 85       # two after: 83, to 85
    assert margin.margin_block([1] * 20 + core, [31]) == ([1] * 72 + core, 83)
    assert margin.margin_block([1] * 3 + core, 14) == ([1] * 72 + core, 83)
    assert margin.margin_block([1] * 20 + core, None) == ([1] * 72 + core, 83)   # the model's layout by default
    assert margin.margin_fill([0] * 20 + [1, 0, 1, 1, 0], [23]) == 0
    for bad in ([1, 2] + [1] * 20, [0], [0] * 20 + core):       # a bit 2, too short, not starting with the fill
        with pytest.raises(LaneError):
            margin.margin_block(bad, [len(bad) - 2])
    for at in ([33], [31, 32], True, [2.5], [26]):              # outside, not one index, 6 bits after it
        with pytest.raises(LaneError):
            margin.margin_block([1] * 20 + core, at)


def test_margin_run_preamble_and_tail():
    # the section starts with the bit launched at T_MARGIN_COUNT (10 ns), after 8 idle and 12 PRBS bits
    assert margin.margin_lead() == 12
    assert decks.T0 + (decks.n_idle() + margin.margin_lead()) * decks.UI >= margin.T_MARGIN_COUNT
    assert decks.T0 + (decks.n_idle() + margin.margin_lead() - 1) * decks.UI < margin.T_MARGIN_COUNT
    assert 10e-9 <= margin.T_MARGIN_COUNT <= 12e-9 and decks.T_SETTLE == 20e-9
    # a run of 88 data bits with a 6.5 ns drain ends 6.5 ns after the last one's slot: 109 bit times
    assert margin.margin_t_end(88, 6.5e-9) == pytest.approx(decks.T0 + 96 * decks.UI + 6.5e-9, abs=1e-15)
    assert margin.margin_t_end(88, 6.5e-9) / decks.UI == pytest.approx(109.2, abs=1e-9)
    assert margin.margin_t_end(88, 8.5e-9) / decks.UI == pytest.approx(113.2, abs=1e-9)


@pytest.mark.parametrize("delay,latency,drain", [
    (583.66e-12, 3.1587e-9, 6.5e-9),     # the project's channel at tt (signoff sim of bench lane): 6.24 ns, to 6.5
    (618e-12, 3.2903e-9, 6.5e-9),        # ss: 6.41 ns
    (554e-12, 3.0238e-9, 6.5e-9),        # ff: 6.08 ns
    (1731e-12, 3.1587e-9, 7.5e-9),       # 1.15 ns more delay: 7.39 ns, to 7.5
    (2583.66e-12, 3.1587e-9, 8.5e-9),    # 2 ns more: 8.24 ns, to 8.5
    (1.0e-9, 3.0e-9, 6.5e-9)])           # 6.5 ns exactly: not rounded up a UI
def test_margin_drain_follows_the_measured_delay(delay, latency, drain):
    """The margin run's drain: the PRBS run's pad delay + latency + HOLD (2 ns) + 0.5 ns, up to a whole UI."""
    assert margin.margin_drain(delay, latency) == pytest.approx(drain, abs=1e-15)


def test_margin_drain_refuses_what_was_not_measured():
    for d, lat in ((float("nan"), 3e-9), (0.5e-9, 0.0), (-1e-9, 3e-9), (0.5e-9, float("inf"))):
        with pytest.raises(LaneError):
            margin.margin_drain(d, lat)


def test_margin_run_presents_its_last_word_at_a_long_delay():
    """A margin run at a pad delay of 2.58 ns (the project's channel and 2 ns more) and a latency of 3.16 ns: the
    word holding the section's last bit (its last bit the last data bit at most) is taken HOLD after it is valid,
    inside the run's end; with the project's fixed 6.5 ns it would not be."""
    delay, lat = 2583.66e-12, 3.1587e-9
    n_data = len(margin.margin_data(_model_pattern("lower")[0], margin.margin_lead())[0])
    assert n_data == 12 + 268 + 8
    last_launch = decks.T0 + (decks.n_idle() + n_data - 1) * decks.UI
    taken = last_launch + delay + lat + decks.HOLD
    assert margin.margin_t_end(n_data, margin.margin_drain(delay, lat)) >= taken + margin.MARGIN_SPARE
    assert margin.margin_t_end(n_data, 6.5e-9) < taken


def test_divider_must_have_run_before_the_first_counted_word():
    # rstb released at 6 ns (100 ps edge): three strobe cycles of 1 ns later is 9.1 ns
    assert margin.check_divider_ran(9.2e-9) == 9.2e-9
    assert margin.check_divider_ran(10.3e-9) == 10.3e-9
    for t in (9.0e-9, 7.0e-9, float("nan")):
        with pytest.raises(LaneError):
            margin.check_divider_ran(t)
    with pytest.raises(LaneError):
        margin.check_divider_ran(10.3e-9, t_rstb=8e-9)


def _margin_waveform(sent, align_bits, first_edge, n_words, flip=()):
    """wclk (rising every 4 ns from first_edge) and w0..w7 holding sent bits align_bits + 8 j .. + 7 from edge j
    on, with the bits in `flip` inverted, and vref at 0.18 V."""
    t = 25e-12 + np.arange(0, first_edge + 4e-9 * n_words + 3e-9, 50e-12)   # edges between samples
    wclk = np.where(((t - first_edge) % 4e-9 < 2e-9) & (t >= first_edge - 1e-12), 1.8, 0.0)
    v = {"v(wclk)": wclk, "v(xrx.vref)": np.full(t.size, 0.18)}
    for k in range(8):
        w = np.zeros(t.size)
        for j in range(n_words):
            n = align_bits + 8 * j + k
            b = sent[n] ^ (1 if n in flip else 0)
            w[t >= first_edge + 4e-9 * j + 100e-12] = 1.8 * b
        v[f"v(w{k})"] = w
    return t, v


def test_judge_margin_run_counts_the_section_at_the_carried_alignment():
    r = runner.Runner.__new__(runner.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    pats = _model_pats()
    body, sent, t_end, lo, hi = margin.margin_deck(r, codes, pats, "high", 40, 6.5e-9)
    assert (lo, hi) == (20, 288) and sent[lo:hi] == margin.margin_section(pats["upper"], [31])[0]
    assert margin.margin_deck(r, codes, pats, "high", 40, 8.5e-9)[2] == pytest.approx(t_end + 2e-9, abs=1e-15)
    assert "Vvr5 vr5_s 0 {vdd}" in body and "Vvr3 vr3_s 0 {vdd}" in body and "Vvr4 vr4_s 0 0" in body
    # the PRBS run's first counted word at 21.9 ns held sent bits from 33 on; this run's first edge after 10 ns is
    # at 9.9 + 4 = 13.9 ns (2 words of 4 ns earlier: 16 bits earlier)
    t, v = _margin_waveform(sent, 1, 5.9e-9, 36)
    errs, bits, vref_v = margin.judge_margin_run(t, v, 0.9, sent, lo, hi, 33, 21.9e-9)
    assert (errs, bits) == (0, 268) and vref_v == pytest.approx(0.18, abs=1e-9)
    # errors inside the section are counted, those just outside it are not
    t, v = _margin_waveform(sent, 1, 5.9e-9, 36, flip={lo - 1, lo, hi - 1, hi})
    assert margin.judge_margin_run(t, v, 0.9, sent, lo, hi, 33, 21.9e-9)[:2] == (2, 268)
    # a run too short to present the section's last word fails
    t, v = _margin_waveform(sent, 1, 5.9e-9, 34)
    with pytest.raises(cap.CaptureError):
        margin.judge_margin_run(t, v, 0.9, sent, lo, hi, 33, 21.9e-9)
    # the low edge's run holds the "lower" pattern after 1s (the high edge's after 0s); a decided bit that is not
    # opposite to the far tail's bit is refused
    _, sent_lo, _, lo2, hi2 = margin.margin_deck(r, codes, pats, "low", 20, 6.5e-9)
    assert sent_lo[lo2:hi2] == margin.margin_section(pats["lower"], [31])[0] and (lo2, hi2) == (lo, hi)
    assert sent_lo[:lo2] == [1] * 20 and sent[:lo] == [0] * 20
    with pytest.raises(LaneError):
        margin.margin_deck(r, codes, dict(pats, lower_at=[12]), "low", 20, 6.5e-9)


def test_judge_margin_run_checks_the_divider(monkeypatch):
    """Counting moved to before the divider has run three strobe cycles (9.1 ns): the run fails."""
    sent = decks.prbs_bits(100)
    t, v = _margin_waveform(sent, 1, 5.9e-9, 11)
    monkeypatch.setattr(margin, "T_MARGIN_COUNT", 5.5e-9)
    with pytest.raises(LaneError):
        margin.judge_margin_run(t, v, 0.9, sent, 20, 88, 33, 21.9e-9)
    monkeypatch.setattr(margin, "T_MARGIN_COUNT", 9.5e-9)
    assert margin.judge_margin_run(t, v, 0.9, sent, 20, 88, 33, 21.9e-9)[:2] == (0, 68)


def _fake_lane(lo, hi, log):
    """A transistor lane that passes the vref codes lo..hi, recording each batch."""
    def run_batch(batch):
        log.append(list(batch))
        return {(s, c): lo <= c <= hi for s, c in batch}
    return run_batch


def test_edge_found_bookkeeping():
    assert margin.edge_found("low", {20: True, 19: False}) == 20
    assert margin.edge_found("low", {20: True, 21: True}) is None
    assert margin.edge_found("low", {0: True}) == 0
    assert margin.edge_found("high", {40: True, 41: False}) == 40
    assert margin.edge_found("high", {40: True, 39: False}) is None
    assert margin.edge_found("high", {63: True}) == 63
    assert margin.edge_found("low", {}) is None


@pytest.mark.parametrize("lo,hi", [(lo, hi) for lo in range(20, 29) for hi in range(36, 45)]
                         + [(19, 40), (29, 40), (24, 35), (24, 45)])
def test_margin_search_finds_both_edges(lo, hi):
    """Edges within 4 codes of the predicted ones (24 and 40), either way, are found within the 12 runs, and so is
    one edge 5 codes off when the other is where predicted; the first round is 4 runs at once. (With the earlier
    bound of 8 runs an edge 3 codes off while the other was off too was not found, and with 12 runs and the first
    round of the guess and the code inside it, an edge 4 codes beyond while the other was off: those cases are in
    this grid.)"""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=margin.MAX_JOBS)
    assert edges == {"low": lo, "high": hi}
    assert runs == sum(len(b) for b in log) <= margin.MARGIN_BOUND == 14
    assert all(len(b) <= 4 for b in log)
    flat = [k for b in log for k in b]
    assert len(flat) == len(set(flat))          # no code run twice
    for side in tested:
        for c, ok in tested[side].items():
            assert ok == (lo <= c <= hi)
    # the first round: each predicted edge and the code one inside it
    assert sorted(log[0]) == sorted([("low", 24), ("low", 25), ("high", 40), ("high", 39)])


@pytest.mark.parametrize("lo,hi", [(26, 38), (27, 37), (28, 36)])
def test_margin_search_predicted_edges_failing_finds_passing_run(lo, hi):
    """The model predicts edges that both fail on transistors (the margin is narrower): the search walks back
    towards the middle until it finds passing codes, then the edges."""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32,
                                             bound=margin.MARGIN_BOUND, jobs=margin.MAX_JOBS)
    assert edges == {"low": lo, "high": hi}
    assert runs <= margin.MARGIN_BOUND
    assert any(tested["low"].values()) and any(tested["high"].values())


@pytest.mark.parametrize("lo,hi", [(5, 60), (29, 32), (17, 46), (15, 40), (24, 50)])
def test_margin_search_bound_reached(lo, hi):
    """Edges far from the predicted ones: the search stops at its bound with an edge not found."""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=margin.MAX_JOBS)
    assert runs == margin.MARGIN_BOUND == len(tested["low"]) + len(tested["high"])
    assert edges["low"] is None or edges["high"] is None
    assert all(lo <= c <= hi for c in (edges["low"], edges["high"]) if c is not None)
    log = []
    _, _, runs = margin.margin_search(_fake_lane(5, 60, log), {"low": 30, "high": 32}, 31, bound=3, jobs=2)
    assert runs == 3 and all(len(b) <= 2 for b in log)


def test_margin_search_narrow_margin_found_at_the_bound():
    """Edges 4 and 7 codes inside the predicted ones (28..33 for 24..40): found with the bound's last run (with the
    bound of 12 runs this case stopped at the bound; the far-off cases above still do)."""
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(28, 33, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 28, "high": 33} and runs == margin.MARGIN_BOUND == 14


def test_margin_search_one_at_a_time():
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(22, 41, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=1)
    assert edges == {"low": 22, "high": 41} and all(len(b) == 1 for b in log) and runs <= margin.MARGIN_BOUND


def test_margin_search_two_runs_an_edge_a_round():
    """The model's edges one code optimistic at each side (the lane passes 25..39 where 24..40 was predicted, as on
    the extracted tt lane with 80-UI margin runs, docs/notes/lane.md): round 1 (24, 25, 40, 39) finds both, 4 runs.
    The low edge three codes inside, the high one one code: round 1 finds the high edge and fails 24 and 25; round 2
    takes two codes inward, 26 and 27: 6 runs in two rounds."""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(25, 39, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 25, "high": 39} and runs == 4 and len(log) == 1
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(27, 39, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 27, "high": 39} and runs == 6
    assert [sorted(b) for b in log] == [sorted([("low", 24), ("low", 25), ("high", 40), ("high", 39)]),
                                        sorted([("low", 26), ("low", 27)])]
    # the low edge six codes inside: after round 1 only it is open; four an edge allowed, round 3 runs the three
    # codes left up to the centre's side (30..32), two an edge two (28, 29)
    log = []
    _, _, runs = margin.margin_search(_fake_lane(30, 39, log), {"low": 24, "high": 40}, 32, per_edge=4)
    assert [c for s, c in log[2]] == [30, 31, 32] and runs == 11
    log = []
    _, _, runs = margin.margin_search(_fake_lane(30, 39, log), {"low": 24, "high": 40}, 32)
    assert [c for s, c in log[2]] == [28, 29] and runs == 10
    # the edges where predicted: round 1 passes all four, round 2 runs two codes beyond each: 8 runs
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(24, 40, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 24, "high": 40} and runs == 8 and len(log) == 2
    assert sorted(log[1]) == sorted([("low", 23), ("low", 22), ("high", 41), ("high", 42)])
    # both edges open after round 1 (all four codes fail inside): two each in round 2
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(27, 37, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 27, "high": 37} and len(log[1]) == 4
    assert sorted(c for s, c in log[1] if s == "high") == [37, 38]


def test_margin_search_missing_result_fails():
    with pytest.raises(LaneError):
        margin.margin_search(lambda batch: {}, {"low": 24, "high": 40}, 32)


def test_passing_run():
    col = [0] * 10 + [1] * 5 + [0] + [1] * 8 + [0] * 40
    assert margin.passing_run(col, 12) == (10, 14)
    assert margin.passing_run(col, 20) == (16, 23)
    assert margin.passing_run(col, 40) == (16, 23)     # the trained code fails: the longest run
    with pytest.raises(LaneError):
        margin.passing_run([0] * 64, 30)


def test_model_error_pct():
    assert margin.model_error_pct(60.0, 50.0) == pytest.approx(20.0, abs=1e-9)
    assert margin.model_error_pct(40.0, 50.0) == pytest.approx(20.0, abs=1e-9)
    assert margin.model_error_pct(50.0, 40.0) == pytest.approx(25.0, abs=1e-9)
    with pytest.raises(LaneError):
        margin.model_error_pct(50.0, 0.0)


def _stage():
    return dict(codes=dict(vref=32, dly=26, dfe=2, trim=[17, 16, 18, 17]), figures={"eye_height_mv": 70.0},
                predicted_edges=dict(low_code=24, high_code=40, margin_mv=64.0),
                worst_patterns=dict(upper=[0] * 31 + [1, 0], lower=[1] * 31 + [0, 1], upper_at=[31], lower_at=[31]), params={}, params_path="p.json",
                map=[])


@pytest.mark.parametrize("breakage", [
    lambda s: s.pop("codes"), lambda s: s["codes"].update(dfe=9), lambda s: s.pop("predicted_edges"),
    lambda s: s["predicted_edges"].update(low_code=50), lambda s: s["predicted_edges"].update(margin_mv=-1.0),
    lambda s: s["worst_patterns"].update(upper=[0, 2] + [1] * 31), lambda s: s["worst_patterns"].pop("lower"),
    lambda s: s["worst_patterns"].update(lower=[1] * 16), lambda s: s["worst_patterns"].update(upper_at=[10]),
    lambda s: s.update(figures=None)])
def test_check_stage_refuses_a_malformed_result(breakage):
    assert stage.check_stage(_stage())["codes"]["trim"] == [17, 16, 18, 17]
    s = _stage()
    breakage(s)
    with pytest.raises(LaneError):
        stage.check_stage(s)


def test_run_alignment_carries_the_prbs_alignment():
    ui = decks.UI
    assert margin.run_alignment(33, 21.9e-9, 21.9e-9 + 3e-12) == 33
    assert margin.run_alignment(33, 21.9e-9, 19.9e-9) == 29          # the word boundary half a word earlier
    assert margin.run_alignment(29, 19.9e-9, 21.9e-9 - 5e-12) == 33
    assert margin.run_alignment(10, 20.0e-9, 20.0e-9 + 3 * ui) == 13
    with pytest.raises(LaneError):
        margin.run_alignment(33, 21.9e-9, 21.9e-9 + 0.3 * ui)      # strobe timing moved: not reusable


def test_model_bench_is_one_call_to_the_stage(tmp_path, monkeypatch, capsys):
    """Under signoff the bench `model` makes one call, run_stage(runner, rundir, train), and prints its figures and
    codes; a malformed result fails with nothing measured printed."""
    import types
    h = _empty(tmp_path)
    calls = []

    def run_stage(runner, rundir, train):
        calls.append((runner, rundir, train))
        return _stage()

    pkg = types.ModuleType("model")
    mod = types.ModuleType("model.stage")
    mod.run_stage = run_stage
    pkg.stage = mod
    monkeypatch.setitem(sys.modules, "model", pkg)
    monkeypatch.setitem(sys.modules, "model.stage", mod)
    for k, v in dict(SUPPLIES, SIGNOFF_HEADER=h, SIGNOFF_NETLIST=h, SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(k, v)
    assert main.main(["model"]) == 0
    out = capsys.readouterr().out
    assert "eye_height_mv = 70" in out and "vref_code = 32" in out and "trim1_code = 16" in out
    assert "bit_errors" not in out
    assert len(calls) == 1 and isinstance(calls[0][0], runner.Runner)
    assert calls[0][1].startswith(str(tmp_path))
    assert callable(calls[0][2]) and calls[0][2].__name__ == "train"      # rtl/bench/train.py's train
    mod.run_stage = lambda runner, rundir, train: dict(_stage(), codes=dict(vref=70, dly=0, dfe=0, trim=[0] * 4))
    with pytest.raises(LaneError):
        main.main(["model"])
    assert "eye_height_mv" not in capsys.readouterr().out


def _prbs_lane(monkeypatch, tmp_path, flip, dq):
    """The lane bench in a development run (--codes, --prbs-only) on a fake PRBS run: the words (sent bits from 1 on,
    those in `flip` inverted, presented every 4 ns from 5.9 ns) and the DQ pad `dq` (a function of t). Returns the
    arguments for main.main."""
    t_end = decks.lane_t_end(decks.MIN_BITS)
    _, sent = decks.stimuli(1.8, decks.prbs_data(t_end))
    t, v = _margin_waveform(sent, 1, 5.9e-9, 14, flip=flip)
    keep = t < 5.9e-9 + 13 * 4e-9 + 2.5e-9      # to just after the last word is taken (wclk runs on past it)
    t, v = t[keep], {k: x[keep] for k, x in v.items()}
    v["v(dq)"] = dq(t)
    for p in (0, 90, 180, 270):
        v[f"v(xrx.ck{p})"] = np.zeros(t.size)
    v["i(vvdd)"] = np.full(t.size, -1e-3)
    v["i(vvddq)"] = np.full(t.size, -1e-4)

    def run(self, name, body):
        self.cpu[name] = 1.0
        return str(tmp_path), ""

    monkeypatch.setattr(runner.Runner, "run", run)
    monkeypatch.setattr(main, "read_lane", lambda d: (t, v))
    for k, x in SUPPLIES.items():
        monkeypatch.setenv(k, x)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    h = _empty(tmp_path)
    return ["lane", "--codes", "32,26,2,17", "--aperture-ps", "88", "--prbs-only", "--header", h, "--netlist", h,
            "--dir", str(tmp_path)]


def test_bit_errors_printed_before_a_later_figure_fails(tmp_path, monkeypatch, capsys):
    """The PRBS run's errors are printed as soon as they are counted: a pad delay that can't be measured (the DQ
    pad never crosses vref) fails the bench after bit_errors and bits_counted are out, and nothing later is printed.
    Words from 21.9 ns counted (10 words, sent bits 33 on), two of their bits wrong (sent bits 50 and 100)."""
    args = _prbs_lane(monkeypatch, tmp_path, {50, 100}, lambda t: np.zeros(t.size))
    with pytest.raises(cap.CaptureError, match="never crosses"):
        main.main(args)
    out = capsys.readouterr().out
    assert "bit_errors = 2\n" in out and "bits_counted = 80\n" in out
    assert "latency_ns" not in out and "sample_offset_ps" not in out and "pad delay" not in out


def test_run_margin_batch_reports_each_run_before_a_failure(monkeypatch):
    """A round of two margin runs where the first fails to run: the second is still judged and reported, then the
    round raises the first one's error."""
    pats = _model_pats()
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)

    class R:
        vdd, vddq, vdd2 = 1.8, 0.6, 1.8
        cpu, margin_log = {}, {}

        def run(self, name, body):
            if name == "margin_low_20":
                raise LaneError("ngspice run margin_low_20 failed")
            self.cpu[name] = 200.0
            return name, ""

    r = R()
    _, sent, _, _, _ = margin.margin_deck(r, codes, pats, "high", 40, 6.5e-9)
    monkeypatch.setattr(margin, "read_lane", lambda d: _margin_waveform(sent, 5, 7.9e-9, 36))
    seen = []
    with pytest.raises(LaneError, match="margin_low_20"):
        margin.run_margin_batch(r, codes, pats, 33, 21.9e-9, [("low", 20), ("high", 40)], 2, 6.5e-9, seen.append)
    assert seen == [("high", 40)] and r.margin_log[("high", 40)]["errors"] == 0


@pytest.mark.parametrize("delay,align,ok", [
    (583.66e-12, 29, True), (2.58e-9, 24, True), (3.8e-9, 20, True),
    (4.0e-9, 20, False),                  # rstb at 6 ns, before two strobe cycles at the pads (6.1 ns)
    (583.66e-12, 7, False), (583.66e-12, 8, True)])   # the first counted bit an idle one, or the first data bit
def test_preamble_checked_against_the_measured_delay(delay, align, ok):
    from lane import prbs
    if ok:
        prbs.check_preamble(delay, align)
    else:
        with pytest.raises(cap.CaptureError):
            prbs.check_preamble(delay, align)


def test_run_margin_batch_judges_each_run(monkeypatch):
    """A round of two margin runs on a fake runner: each run's deck at its own code and pattern, judged on its
    capture (one with an error in its section), recorded with its bits, vref and CPU seconds."""
    pats = _model_pats()
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)

    class R:
        vdd, vddq, vdd2 = 1.8, 0.6, 1.8
        cpu, margin_log, decks = {}, {}, {}

        def run(self, name, body):
            self.decks[name] = body
            self.cpu[name] = 200.0 + len(self.decks)
            return name, ""

    r = R()
    sent = {}
    for side, code in (("low", 20), ("high", 40)):
        _, sent[f"margin_{side}_{code}"], _, _, _ = margin.margin_deck(r, codes, pats, side, code, 6.5e-9)
    waves = {"margin_low_20": _margin_waveform(sent["margin_low_20"], 1, 5.9e-9, 36),
             "margin_high_40": _margin_waveform(sent["margin_high_40"], 5, 7.9e-9, 36, flip={50})}
    monkeypatch.setattr(margin, "read_lane", lambda d: waves[d])
    seen = []
    got = margin.run_margin_batch(r, codes, pats, 33, 21.9e-9, [("low", 20), ("high", 40)], 2, 6.5e-9, seen.append)
    assert got == {("low", 20): True, ("high", 40): False}
    assert seen == [("low", 20), ("high", 40)]          # each run reported as judged, in the round's order
    assert r.margin_log[("low", 20)]["errors"] == 0 and r.margin_log[("high", 40)]["errors"] == 1
    assert all(m["bits"] == 268 and m["cpu_s"] > 200 for m in r.margin_log.values())
    assert "Vvr5 vr5_s 0 {vdd}" in r.decks["margin_high_40"] and "Vvr4 vr4_s 0 0" in r.decks["margin_high_40"]
    assert "Vvr5 vr5_s 0 0" in r.decks["margin_low_20"] and "Vvr4 vr4_s 0 {vdd}" in r.decks["margin_low_20"]


def test_dqs_starts_balanced():
    """Both DQS inputs sit at vdd2 / 2 until bit 0's boundary, then follow the clock; the data does not."""
    src, sent = decks.stimuli(1.8, [1, 0, 1, 1])
    lines = src.split("\n")
    vals = {}
    name = None
    for ln in lines:
        if ln.startswith("V"):
            name = ln.split()[0]
            vals[name] = []
        if ln.startswith("+"):
            toks = ln[1:].replace(")", "").split()
            vals[name] += [float(x) for x in toks]
    for n in ("Vdqst", "Vdqsc"):
        t, v = vals[n][0::2], vals[n][1::2]
        assert t[0] == 0.0 and v[0] == pytest.approx(0.9, abs=1e-9) and v[1] == pytest.approx(0.9, abs=1e-9)
        assert t[1] == pytest.approx(decks.T0 - decks.T_EDGE / 2, abs=1e-15)
        assert t[2] == pytest.approx(decks.T0 + decks.T_EDGE / 2, abs=1e-15)
    # DQS_t high in bit 0, DQS_c low; the first clock edge at the next boundary, as before
    assert vals["Vdqst"][5] == pytest.approx(1.8) and vals["Vdqsc"][5] == pytest.approx(0.0)
    tt = vals["Vdqst"][0::2]
    assert any(abs(x - (decks.T0 + decks.UI - decks.T_EDGE / 2)) < 1e-15 for x in tt)
    # the data line starts at its idle low level
    assert vals["Vdin"][1] == 0.0
    with pytest.raises(IndexError):
        decks.balanced_start([], 1.8)


def _pwl_points(src):
    """{source name: (times, values)} of the PWL sources in a deck's text."""
    vals, name = {}, None
    for ln in src.split("\n"):
        if ln.startswith("V"):
            name = ln.split()[0]
            vals[name] = []
        elif ln.startswith("+") and name is not None:
            vals[name] += [float(x) for x in ln[1:].replace(")", "").split()]
    return {n: (np.array(x[0::2]), np.array(x[1::2])) for n, x in vals.items()}


def test_strobe_runs_to_the_run_end():
    """A margin run's strobe toggles to its end, past its data (whose last level is held): the receiver presents a
    word only on strobe edges. The data line stops at the last data bit. The PRBS run's data reach past its end, so
    its strobe is the same with or without t_end."""
    r = runner.Runner.__new__(runner.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    pats = _model_pats()
    for drain in (6.5e-9, 8.5e-9):
        body, sent, t_end, _, _ = margin.margin_deck(r, codes, pats, "high", 40, drain)
        pts = _pwl_points(body)
        last_data = decks.T0 + len(sent) * decks.UI
        assert pts["Vdin"][0][-1] == pytest.approx(last_data, abs=1e-15)
        for n in ("Vdqst", "Vdqsc"):
            t, v = pts[n]
            edges = t[1:][np.diff(v) != 0]
            assert edges.max() > t_end - decks.UI                      # an edge in the run's last UI
            assert edges[edges > last_data].size >= int((t_end - last_data) / decks.UI) - 1   # one a UI
    t_end = decks.lane_t_end(decks.MIN_BITS)
    assert decks.stimuli(1.8, decks.prbs_data(t_end), t_end) == decks.stimuli(1.8, decks.prbs_data(t_end))
    src, _ = decks.stimuli(1.8, [1, 0, 1, 1], decks.T0 + 20 * decks.UI)
    t, v = _pwl_points(src)["Vdqst"]
    assert t[-1] == pytest.approx(decks.T0 + 20 * decks.UI, abs=1e-15)


def test_set_deck_params_known():
    body = "* deck\n.param vcode = 28\n.param racefit = 0\n.PARAM other=3\nvx a 0 {racefit}\n"
    out = runner.set_deck_params(body, {"racefit": 1, "other": 7})
    assert out.split("\n") == ["* deck", ".param vcode = 28", ".param racefit = 1", ".param other = 7",
                               "vx a 0 {racefit}", ""]
    assert runner.set_deck_params(body, {}) == body


def test_set_deck_params_refuses_missing_or_twice():
    with pytest.raises(LaneError):
        runner.set_deck_params(".param vcode = 28\n", {"racefit": 1})          # no such line: not set silently
    with pytest.raises(LaneError):
        runner.set_deck_params(".param racefit = 0\n.param racefit = 0\n", {"racefit": 1})
    with pytest.raises(LaneError):
        runner.set_deck_params(".param racefitx = 0\n", {"racefit": 1})        # another name is not it


def test_run_bench_deck_sets_the_race_deck_parameter(tmp_path):
    # the race deck's fit form: run_bench_deck writes racefit = 1 on the deck's own line, once
    h = _empty(tmp_path)
    r = runner.Runner(str(tmp_path / "runs"), h, h, [], 1.8, 0.6, 1.8)
    sent = {}
    r.run = lambda name, body: (sent.update(body=body), ("", "x_ps = 1.5\n"))[1]
    assert r.run_bench_deck("race", "benches/sampler_race.sp", params={"racefit": 1}) == {"x_ps": 1.5}
    lines = sent["body"].splitlines()
    assert lines.count(".param racefit = 1") == 1 and not any(ln.startswith(".param racefit = 0") for ln in lines)
    r.run_bench_deck("race", "benches/sampler_race.sp")
    assert sent["body"].splitlines().count(".param racefit = 0") == 1


# ---- the model's error each edge apart, and the horizontal check ---------------------------------------------------

def test_edge_errors_each_edge_apart():
    # transistors 100..250 mV (150 mV); the model 110..245: the low edge 10 mV high, the high one 5 mV low
    assert margin.edge_errors(110.0, 245.0, 100.0, 250.0) == pytest.approx((10.0, -5.0, 10.0 / 150 * 100), abs=1e-9)
    # the worse edge either way round
    assert margin.edge_errors(96.0, 262.0, 100.0, 250.0) == pytest.approx((-4.0, 12.0, 8.0), abs=1e-9)
    # both edges 30 mV higher: the span's error is 0, each edge's is 30 mV (20 %)
    lo, hi, pct = margin.edge_errors(130.0, 280.0, 100.0, 250.0)
    assert (lo, hi) == pytest.approx((30.0, 30.0)) and pct == pytest.approx(20.0, abs=1e-9)
    assert margin.model_error_pct(280.0 - 130.0, 150.0) == 0.0
    for bad in ((110.0, 245.0, 250.0, 250.0), (110.0, 245.0, 250.0, 100.0), (float("nan"), 245.0, 100.0, 250.0),
                (110.0, 245.0, 100.0, float("inf"))):
        with pytest.raises(LaneError):
            margin.edge_errors(*bad)


def test_run_alignment_with_the_strobe_delay_moved():
    ui = decks.UI
    # a horizontal run 120 ps later in its strobe path: its words move with it, the alignment does not
    assert margin.run_alignment(33, 21.9e-9, 21.9e-9 + 120e-12, 100e-12, 120e-12) == 33
    assert margin.run_alignment(33, 21.9e-9, 21.9e-9 - 2 * ui - 80e-12, 100e-12, -80e-12) == 31
    # the shift not taken into account, or with its sign turned, fails at the horizontal tolerance
    with pytest.raises(LaneError):
        margin.run_alignment(33, 21.9e-9, 21.9e-9 + 230e-12, 100e-12, 0.0)
    with pytest.raises(LaneError):
        margin.run_alignment(33, 21.9e-9, 21.9e-9 + 120e-12, 100e-12, -120e-12)


def test_row_edges_delay_shift_and_binding_side():
    pmap = np.zeros((64, 64), int)
    pmap[30, 20:41] = 1
    pmap[30, 45:50] = 1
    pmap[31, 10:60] = 1
    assert margin.row_edges(pmap, 30, 33) == (20, 40)
    assert margin.row_edges(pmap, 30, 47) == (45, 49)
    assert margin.row_edges(pmap, 31, 33) == (10, 59)
    with pytest.raises(LaneError):
        margin.row_edges(pmap, 5, 33)
    delays = [[1e-9 + c * 10e-12 + k * 500e-12 for k in range(4)] for c in range(64)]
    assert margin.delay_shift(delays, 45, 40) == pytest.approx(50e-12, abs=1e-18)
    assert margin.delay_shift(delays, 35, 40) == pytest.approx(-50e-12, abs=1e-18)
    for bad in (delays[:63], [[float("nan")] * 4] * 64):
        with pytest.raises(LaneError):
            margin.delay_shift(bad, 45, 40)
    col = [0] * 10 + [1] * 21 + [0] * 33                       # passes 10..30
    assert margin.binding_side(col, 18) == "lower" and margin.binding_side(col, 24) == "upper"
    assert margin.binding_side(col, 20) == "lower"             # a tie
    assert margin.binding_side(col, 40) == "upper" and margin.binding_side(col, 5) == "lower"   # outside it
    assert margin.binding_side([0] * 64, 20) is None


class _FakeModel:
    """A model whose column at delay code d passes vref codes 30 - w(d) .. 40 + u(d); worst_patterns names its
    delay code in the pattern (the bits of d after the fill)."""

    def __init__(self, lo_of, hi_of):
        self.lo_of, self.hi_of, self.asked = lo_of, hi_of, []

    def column(self, d, dfe, trims):
        lo, hi = self.lo_of(d), self.hi_of(d)
        return [lo <= v <= hi for v in range(64)]

    def worst_patterns(self, v, d, dfe, trims):
        self.asked.append(d)
        tag = [int(x) for x in format(d, "06b")]
        return dict(lower=[1] * 20 + tag + [0] * 5 + [1, 0, 1], upper=[0] * 20 + tag + [1] * 5 + [0, 1, 0],
                    lower_at=[31], upper_at=[31])


def test_horizontal_pattern_the_one_that_binds_at_the_trained_vref():
    # early delay codes close the low side (the 0s' edge rises towards vref 32), late ones the high side
    m = _FakeModel(lambda d: 30 if d < 36 else 20, lambda d: 50 if d < 36 else 33)
    name, bits, at = margin.horizontal_pattern(m, 32, 30, 2, [17] * 4, 40)
    assert name == "lower" and bits[20:26] == [0, 1, 1, 1, 1, 0] and at == [31]
    name, bits, at = margin.horizontal_pattern(m, 32, 45, 2, [17] * 4, 40)
    assert name == "upper" and bits[20:26] == [1, 0, 1, 1, 0, 1]
    # a delay code where nothing passes takes the nearest code towards the trained delay that passes something
    m = _FakeModel(lambda d: 30 if d >= 25 else 64, lambda d: 34 if d >= 25 else -1)
    name, bits, _ = margin.horizontal_pattern(m, 33, 22, 2, [17] * 4, 40)
    assert m.asked == [25] and name == "upper"
    m = _FakeModel(lambda d: 64, lambda d: -1)
    with pytest.raises(LaneError):
        margin.horizontal_pattern(m, 33, 22, 2, [17] * 4, 24)


def test_horizontal_round_on_a_fake_runner(monkeypatch):
    """A round of two horizontal runs: each deck at its delay code (vref as trained), its own pattern, judged at
    the PRBS run's alignment moved by its shift, logged in hmargin_log (not margin_log)."""
    pats = _model_pats()
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)

    class R:
        vdd, vddq, vdd2 = 1.8, 0.6, 1.8
        cpu, margin_log, hmargin_log, decks = {}, {}, {}, {}

        def run(self, name, body):
            self.decks[name] = body
            self.cpu[name] = 300.0
            return name, ""

    r = R()
    plans = {("low", 20): ("hmargin_low_20", "dly", ("lower", pats["lower"], pats["lower_at"]), -60e-12, 100e-12),
             ("high", 33): ("hmargin_high_33", "dly", ("upper", pats["upper"], pats["upper_at"]), 70e-12, 100e-12)}
    sent = {}
    for key, (name, knob, pat, _, _) in plans.items():
        _, sent[name], _, _, _ = margin.margin_deck(r, codes, pats, key[0], key[1], 6.5e-9, knob, pat)
    # the low run's words 60 ps earlier than the PRBS run's grid, the high run's 70 ps later and a word later
    waves = {"hmargin_low_20": _margin_waveform(sent["hmargin_low_20"], 1, 5.9e-9 - 60e-12, 36),
             "hmargin_high_33": _margin_waveform(sent["hmargin_high_33"], 5, 7.9e-9 + 70e-12, 36, flip={100})}
    monkeypatch.setattr(margin, "read_lane", lambda d: waves[d])
    got = margin.run_margin_batch(r, codes, pats, 33, 21.9e-9, list(plans), 2, 6.5e-9, plan=plans.__getitem__)
    assert got == {("low", 20): True, ("high", 33): False}
    assert r.margin_log == {} and r.hmargin_log[("high", 33)]["errors"] == 1
    assert r.hmargin_log[("low", 20)]["pattern"] == "lower" and r.hmargin_log[("high", 33)]["pattern"] == "upper"
    # the delay code set (20 = 010100, 33 = 100001), vref as trained (32 = 100000)
    d20, d33 = r.decks["hmargin_low_20"], r.decks["hmargin_high_33"]
    assert "Vdl4 dl4_s 0 {vdd}" in d20 and "Vdl2 dl2_s 0 {vdd}" in d20 and "Vdl5 dl5_s 0 0" in d20
    assert "Vdl5 dl5_s 0 {vdd}" in d33 and "Vdl0 dl0_s 0 {vdd}" in d33 and "Vdl4 dl4_s 0 0" in d33
    assert all("Vvr5 vr5_s 0 {vdd}" in d and "Vvr4 vr4_s 0 0" in d for d in (d20, d33))
    # without the shift the same waveforms are not read
    plans0 = {k: (n, kn, p, 0.0, 20e-12) for k, (n, kn, p, _, _) in plans.items()}
    with pytest.raises(LaneError):
        margin.run_margin_batch(r, codes, pats, 33, 21.9e-9, list(plans0), 2, 6.5e-9, plan=plans0.__getitem__)


def test_slots_bound_the_runs_of_two_searches_at_once():
    """The vertical search and the horizontal check side by side: never more ngspice runs at once than the slots."""
    import threading
    import time
    pats = _model_pats()
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    lock = threading.Lock()
    state = dict(now=0, most=0)

    class R:
        vdd, vddq, vdd2 = 1.8, 0.6, 1.8
        cpu, margin_log, hmargin_log = {}, {}, {}

        def run(self, name, body):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.05)
            with lock:
                state["now"] -= 1
            self.cpu[name] = 1.0
            return name, ""

    r = R()
    monkeypatch_wave = {}

    def judge(*a, **k):
        return 0, 268, 0.18
    orig = margin.judge_margin_run, margin.read_lane
    margin.judge_margin_run, margin.read_lane = judge, lambda d: (None, None)
    try:
        for n in (1, 3):
            state.update(now=0, most=0)
            slots = margin.Slots(n)
            plan = lambda key: (f"h_{key[0]}_{key[1]}", "dly", ("lower", pats["lower"], [31]), 0.0, 1e-10)  # noqa
            with __import__("concurrent.futures").futures.ThreadPoolExecutor(2) as ex:
                a = ex.submit(margin.run_margin_batch, r, codes, pats, 33, 21.9e-9,
                              [("low", c) for c in (20, 21, 22, 23)], 4, 6.5e-9, None, None, slots)
                b = ex.submit(margin.run_margin_batch, r, codes, pats, 33, 21.9e-9,
                              [("high", c) for c in (30, 31, 32, 33)], 4, 6.5e-9, None, plan, slots)
                assert all(a.result().values()) and all(b.result().values())
            assert state["most"] == n
    finally:
        margin.judge_margin_run, margin.read_lane = orig


def test_lane_jobs_knob(monkeypatch):
    monkeypatch.setattr(main.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv("LANE_JOBS", raising=False)
    assert main.default_jobs() == margin.MAX_JOBS == 4
    monkeypatch.setenv("LANE_JOBS", "3")
    assert main.default_jobs() == 3
    monkeypatch.setenv("LANE_JOBS", "9")
    assert main.default_jobs() == 4
    monkeypatch.setattr(main.os, "sched_getaffinity", lambda pid: {0, 1})
    assert main.default_jobs() == 2
    for bad in ("0", "x", "-2", "2.5"):
        monkeypatch.setenv("LANE_JOBS", bad)
        with pytest.raises(LaneError):
            main.default_jobs()


def test_slots_serve_the_vertical_search_first():
    """One slot held; two horizontal runs wait, then two vertical ones: as the slot frees, the vertical runs take it
    first (in the order they came), then the horizontal ones."""
    import threading
    import time
    slots = margin.Slots(1)
    order = []
    hold = slots.take(0)
    hold.__enter__()

    def run(tag, rank):
        with slots.take(rank):
            order.append(tag)
            time.sleep(0.01)
    ts = []
    for tag, rank in (("h1", 1), ("h2", 1), ("v1", 0), ("v2", 0)):
        t = threading.Thread(target=run, args=(tag, rank))
        t.start()
        ts.append(t)
        time.sleep(0.05)
    hold.__exit__(None, None, None)
    for t in ts:
        t.join(5)
    assert order == ["v1", "v2", "h1", "h2"]
