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
                                   ["--prbs-only"], ["--prbs-runs", "1"], ["--hmargin"],
                                   ["--hmargin", "--h-bound", "8"]])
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
        i = next(j for j, b in enumerate(wp[k]) if b != fill)     # the core: from the first bit that differs
        assert i >= 20 and margin.margin_core(wp[k], wp[k + "_at"]) == (wp[k][i:], 31 - i, fill)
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


def _rx():
    r = runner.Runner.__new__(runner.Runner)
    r.vdd, r.vddq, r.vdd2 = 1.8, 0.6, 1.8
    return r


CODES = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
DELAY = 583.66e-12          # the project's channel at tt (a signoff sim of bench lane)


@pytest.mark.parametrize("name,n", [("lower", 33), ("upper", 33), ("lower", 14), ("upper", 60)])
def test_margin_runs_hold_the_far_tail_on_every_sampler(name, n):
    """A margin test's four runs: each holds the far tail's bit from the operating point up to the pattern's core
    (an endless run of it: every bit before the core, the idle bits and the operating point at that level), then
    the core (the model's enumerated bits) with the decided bit at sent bit first_decided + run: four consecutive
    bits, on the four samplers. Each run ends a read and a UI after its last core bit's slot at the pad."""
    pattern, at = _model_pattern(name, 5, n)
    fill = pattern[0]
    core, a, f = margin.margin_core(pattern, [at])
    assert f == fill and core == pattern[n - 13:] and a == 11
    side = "low" if name == "lower" else "high"
    pats = {name: pattern, name + "_at": [at]}
    decided = []
    for run in range(4):
        body, sent, t_end, lo, hi, dec = margin.margin_deck(_rx(), CODES, pats, side, 30, DELAY, run)
        # the divider's bound at this delay: 12 (the core's 11 bits before the decided one fit after no idle bits)
        assert dec == 12 + run and (lo, hi) == (dec - 11, dec + 2)
        assert sent[:lo] == [fill] * lo and sent[lo:hi] == core and sent[dec] == 1 - fill and len(sent) == hi
        assert t_end == pytest.approx(decks.T0 + hi * decks.UI + DELAY + margin.READ_AFTER + decks.UI, abs=1e-15)
        t, v = _pwl_points(body)["Vdin"]
        assert t[0] == 0.0 and v[0] == pytest.approx(1.8 * fill) and v[1] == pytest.approx(1.8 * fill)
        assert "Vrstb rstb_s 0 PWL(0 0 3.0000e-09 0 3.1000e-09 {vdd})" in body      # margin_rstb: 3 ns here
        decided.append(dec)
    assert sorted(d % 4 for d in decided) == [0, 1, 2, 3]
    with pytest.raises(LaneError):
        margin.margin_deck(_rx(), CODES, pats, side, 30, DELAY, 4)
    with pytest.raises(LaneError):
        margin.margin_deck(_rx(), CODES, pats, side, 30, DELAY, -1)


def test_margin_rstb_and_first_decided_and_refusals():
    # rstb: the PRBS run's 6 ns less whole strobe periods, no earlier than two strobe cycles at the pads
    # (T0 + delay + 2 ns)
    assert margin.margin_rstb(DELAY) == pytest.approx(3e-9, abs=1e-15)          # 2.68 ns: 3
    assert margin.margin_rstb(554e-12) == pytest.approx(3e-9, abs=1e-15)        # ff
    assert margin.margin_rstb(1.0e-9) == pytest.approx(4e-9, abs=1e-15)         # 3.1 ns: 4
    assert margin.margin_rstb(0.9e-9) == pytest.approx(3e-9, abs=1e-15)         # 3.0 exactly: 3
    assert margin.margin_rstb(2.58366e-9) == pytest.approx(5e-9, abs=1e-15)     # 2 ns more delay: 4.68 ns: 5
    assert margin.margin_rstb(3.8e-9) == pytest.approx(6e-9, abs=1e-15)         # the PRBS run's own
    # the bit before the decided one on the pad no earlier than t_div_ok (rstb + 0.1 ns + 3 ns): (t_div_ok - 0.1 ns
    # - delay) / 0.5 ns up, plus one; and no earlier than the core's bits before it allow
    assert margin.t_div_ok(DELAY) == pytest.approx(6.1e-9, abs=1e-15)
    assert margin.first_decided(11, DELAY) == 12                  # the divider: 10.83 up, 11, plus 1
    assert margin.first_decided(13, DELAY) == 13                  # the core: 13 bits before the decided one
    assert margin.first_decided(1, 100e-12) == 13                 # 11.8 up, 12, plus 1
    assert margin.first_decided(1, 2.58366e-9) == 12              # rstb at 5 ns: 10.83 up, 11, plus 1
    assert margin.first_decided(1, 1.0e-9) == 13                  # rstb at 4 ns: 12 exactly, not rounded up, plus 1
    for bad in (float("nan"), 0.0, -1e-9, float("inf")):
        with pytest.raises(LaneError):
            margin.first_decided(1, bad)
        with pytest.raises(LaneError):
            margin.margin_rstb(bad)
    for bad in ([1, 2] + [1] * 20, [0], [0] * 20 + [1, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1]):
        with pytest.raises(LaneError):                            # a bit 2, too short, not starting with the fill
            margin.margin_data(bad, 30, [len(bad) - 2])
    with pytest.raises(LaneError):                                # no room for the core's 11 bits before bit 10
        margin.margin_data([1] * 20 + [0] * 12 + [1], 10, [31])
    assert margin.margin_data([1] * 20 + [0] * 12 + [1], 11, [31]) == ([0] * 12 + [1], 0, 13)


def _latch_waveform(sent, t_end, delay=DELAY, m0=0, offs=(30e-12, 35e-12, 25e-12, 40e-12), flip=(), shift=0.0,
                    aperture=88e-12, t_start=3.5e-9):
    """Clock pins and latch outputs of the four samplers: sent bit n sampled at T0 + delay + (n + 0.5) UI + offs[k]
    + shift by sampler k = (n + m0) mod 4 (its clock pin rising `aperture` earlier, high for 1 ns), the latch q_k
    holding the decision (the sent bit, inverted for bits in `flip`) from 0.4 ns after the instant until 0.4 ns
    after that sampler's next one; clocks from t_start on; vref at 0.18 V."""
    ui = decks.UI
    t = np.arange(0.0, t_end + 1e-15, 5e-12)
    v = {"v(xrx.vref)": np.full(t.size, 0.18)}
    ck = [np.zeros(t.size) for _ in range(4)]
    q = [np.zeros(t.size) for _ in range(4)]
    for n in range(len(sent) + 8):
        k = (n + m0) % 4
        x = decks.T0 + delay + (n + 0.5) * ui + offs[k] + shift
        if x - aperture < t_start or x - aperture > t_end:
            continue
        ck[k][(t >= x - aperture) & (t < x - aperture + 1e-9)] = 1.8
        b = (sent[n] if n < len(sent) else sent[-1]) ^ (1 if n in flip else 0)
        q[k][t >= x + 0.4e-9] = 1.8 * b
    for k, p in enumerate((0, 90, 180, 270)):
        v[f"v(xrx.ck{p})"] = ck[k]
        v[f"v(xrx.q{k})"] = q[k]
    return t, v


def _phases(delay=DELAY, offs=(30e-12, 35e-12, 25e-12, 40e-12), m0=0):
    """The sampling phases that _latch_waveform's instants have, by sampler: (delay + UI / 2 + offs[k]) mod UI."""
    return [(delay + 0.5 * decks.UI + offs[k]) % decks.UI for k in range(4)]


def test_sampler_phases_circular_and_refusals():
    ui = decks.UI
    x = decks.T0 + np.arange(10) * 2e-9
    ph = margin.sampler_phases([x + 30e-12, x + 240e-12, x + ui - 2e-12, x + 3e-12])
    assert ph[0] == pytest.approx(30e-12, abs=1e-15) and ph[1] == pytest.approx(240e-12, abs=1e-15)
    # instants on both sides of the UI's wrap average across it, not to the middle of the UI
    mixed = np.concatenate([x[:5] + ui - 4e-12, x[5:] + 4e-12])
    assert min(margin.sampler_phases([mixed] * 4)[0], ui - margin.sampler_phases([mixed] * 4)[0]) < 1e-15
    assert ph[2] == pytest.approx(ui - 2e-12, abs=1e-15)
    for bad in ([x, x, x, np.array([])], [x, x, x, np.array([float("nan")])]):
        with pytest.raises(LaneError):
            margin.sampler_phases(bad)


@pytest.mark.parametrize("m0", [0, 1, 3])
def test_latch_decisions_stand_for_their_bits(m0):
    """Each latch decision is read READ_AFTER after its instant and stands for the bit on the pad then, whichever
    sampler took it; an inverted decision shows; the instants must lie at their samplers' phases."""
    sent = decks.prbs_bits(60)
    t, v = _latch_waveform(sent, 30e-9, m0=m0, flip={40})
    dec = margin.latch_decisions(t, v, 0.9, 88e-12, 9.1e-9, 28e-9)
    got = margin.bits_decided(dec, DELAY, _phases())
    assert len(got) >= 36 and [n for _, n, _ in got] == list(range(got[0][1], got[0][1] + len(got)))
    assert all(k == (n + m0) % 4 for k, n, _ in got)
    assert [n for _, n, b in got if b != sent[n]] == [40]
    # read with the aperture's sign turned, the instants fail the phase check; at a pad delay a UI longer, every
    # decision stands for the bit before
    with pytest.raises(LaneError):
        margin.bits_decided(margin.latch_decisions(t, v, 0.9, -88e-12, 9.1e-9, 28e-9), DELAY, _phases())
    assert [n for _, n, _ in margin.bits_decided(dec, DELAY + decks.UI, _phases())] == [n - 1 for _, n, _ in got]
    # a read past the record's end fails
    with pytest.raises(LaneError):
        margin.latch_decisions(t, v, 0.9, 88e-12, 9.1e-9, t[-1])


@pytest.mark.parametrize("after", [10e-12, 40e-12, 80e-12])
def test_latch_decisions_keep_their_instants_up_to_t_to(after):
    """The instants, not their clock crossings, are bounded by t_to: a record that ends READ_AFTER and `after` (less
    than the 88 ps aperture) after a clock crossing, read up to its end less READ_AFTER, leaves that crossing's
    decision out (its instant lies past t_to, its read past the end) and keeps every other, each read inside the
    record; bounded by the crossings, as in the CI at b02e846 (the horizontal check's runs at delay codes 25 and 26),
    the read fell past the record's end and the run stopped."""
    sent = decks.prbs_bits(60)
    n = 40
    x = decks.T0 + DELAY + (n + 0.5) * decks.UI + (30e-12, 35e-12, 25e-12, 40e-12)[n % 4]   # bit 40's instant
    c = x - 88e-12                                                                           # its clock crossing
    t, v = _latch_waveform(sent, c + margin.READ_AFTER + after)
    t_to = t[-1] - margin.READ_AFTER
    assert c <= t_to < c + 88e-12 - 5e-12 or after >= 88e-12
    dec = margin.latch_decisions(t, v, 0.9, 88e-12, 9.1e-9, t_to)
    assert all(xi <= t_to and xi + margin.READ_AFTER <= t[-1] for _, xi, _ in dec)
    got = margin.bits_decided(dec, DELAY, _phases())
    assert got[-1][1] == n - 1 and [m for _, m, _ in got] == list(range(got[0][1], n))
    assert all(b == sent[m] for _, m, b in got)
    # the aperture's own sign: with a negative one the instants lie before their crossings, and one whose crossing
    # lies up to 88 ps after t_to is kept
    dec = margin.latch_decisions(t, v, 0.9, -88e-12, 9.1e-9, t_to - 100e-12)
    assert dec and all(xi <= t_to - 100e-12 for _, xi, _ in dec)


def test_bits_decided_with_the_strobe_delay_moved():
    """A horizontal run 120 ps later in its strobe path samples the same bits as the PRBS run, its instants moved by
    the shift; the shift not taken into account, or with its sign turned, fails the phase check."""
    sent = decks.prbs_bits(60)
    t, v = _latch_waveform(sent, 30e-9, shift=120e-12)
    dec = margin.latch_decisions(t, v, 0.9, 88e-12, 9.1e-9, 28e-9)
    got = margin.bits_decided(dec, DELAY, _phases(), 120e-12, 100e-12)
    assert all(b == sent[n] for _, n, b in got)
    for shift in (0.0, -120e-12):
        with pytest.raises(LaneError):
            margin.bits_decided(dec, DELAY, _phases(), shift, 100e-12)
    # a shift of a whole UI moves the mapping by one bit, which the phase check can't see: the shift is the model's
    # delay difference, well inside a UI
    moved = margin.bits_decided(dec, DELAY, _phases(), 120e-12 + decks.UI, 100e-12)
    assert [n for _, n, _ in moved] == [n - 1 for _, n, _ in got]


def test_judge_margin_run_counts_its_core():
    pats = _model_pats()
    body, sent, t_end, lo, hi, dec = margin.margin_deck(_rx(), CODES, pats, "high", 40, DELAY, 2)
    t, v = _latch_waveform(sent, t_end)
    errs, bits, vref_v, k = margin.judge_margin_run(t, v, 0.9, sent, lo, hi, dec, DELAY, 88e-12, _phases())
    # judged: the core's bits sampled from 6.1 ns on, to the run's end: sent bits 11 (sampled at 6.47 ns) to 15 of
    # the core's 3 .. 15 (decided bit 14, one pre-cursor after it)
    assert (lo, hi, dec) == (3, 16, 14)
    assert errs == 0 and bits == 5 and vref_v == pytest.approx(0.18, abs=1e-9)
    assert k == dec % 4
    # errors inside the core are counted, those before it are not
    t, v = _latch_waveform(sent, t_end, flip={dec, lo - 1})
    assert margin.judge_margin_run(t, v, 0.9, sent, lo, hi, dec, DELAY, 88e-12, _phases())[:2] == (1, bits)
    # a run too short to decide the decided bit fails
    t, v = _latch_waveform(sent, t_end - 1.5e-9)
    with pytest.raises(LaneError):
        margin.judge_margin_run(t, v, 0.9, sent, lo, hi, dec, DELAY, 88e-12, _phases())
    # a decided bit sampled before the divider has run three cycles (bit 10 at 5.97 ns) fails, and so does one
    # judged (bit 11 at 6.47 ns) whose DFE source, the bit before it, was sampled before then
    t, v = _latch_waveform(sent, t_end)
    for early in (10, 11):
        with pytest.raises(LaneError):
            margin.judge_margin_run(t, v, 0.9, sent, lo, hi, early, DELAY, 88e-12, _phases())
    assert margin.judge_margin_run(t, v, 0.9, sent, lo, hi, 12, DELAY, 88e-12, _phases())[0] == 0
    # a core that starts at its decided bit (the model's "upper" pattern where its enumerated bits before the critical
    # 1 are all 0s): the far tail's bits before it that are sampled from 6.1 ns on are judged too, the bit before the
    # decided one among them
    up = {"upper": [0] * 31 + [1, 1], "upper_at": [31]}
    body, sent, t_end, lo, hi, dec = margin.margin_deck(_rx(), CODES, up, "high", 40, DELAY, 1)
    assert (lo, hi, dec) == (13, 15, 13) and sent == [0] * 13 + [1, 1]
    t, v = _latch_waveform(sent, t_end)
    assert margin.judge_margin_run(t, v, 0.9, sent, lo, hi, dec, DELAY, 88e-12, _phases())[:2] == (0, 4)
    t, v = _latch_waveform(sent, t_end, flip={12})
    assert margin.judge_margin_run(t, v, 0.9, sent, lo, hi, dec, DELAY, 88e-12, _phases())[:2] == (1, 4)
    with pytest.raises(LaneError):                          # a decided bit outside its core
        margin.judge_margin_run(t, v, 0.9, sent, lo, hi, hi, DELAY, 88e-12, _phases())


def test_check_latches_against_the_words():
    sent = decks.prbs_bits(80)
    t, v = _latch_waveform(sent, 40e-9)
    align = 20
    stream = np.array(sent[align:align + 40])
    n = margin.check_latches(t, v, 0.9, 88e-12, stream, align, DELAY, _phases(), 9.1e-9, 38e-9, 30)
    assert n >= 30
    with pytest.raises(LaneError):                     # fewer compared than asked for
        margin.check_latches(t, v, 0.9, 88e-12, stream, align, DELAY, _phases(), 9.1e-9, 38e-9, n + 1)
    bad = stream.copy()
    bad[7] ^= 1
    with pytest.raises(LaneError):                     # a latch that disagrees with a word's bit
        margin.check_latches(t, v, 0.9, 88e-12, bad, align, DELAY, _phases(), 9.1e-9, 38e-9, 30)
    with pytest.raises(LaneError):                     # the alignment a bit off
        margin.check_latches(t, v, 0.9, 88e-12, stream, align + 1, DELAY, _phases(), 9.1e-9, 38e-9, 30)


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
    edges, tested, runs = margin.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=margin.ROUND_TESTS)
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
                                             bound=margin.MARGIN_BOUND, jobs=margin.ROUND_TESTS)
    assert edges == {"low": lo, "high": hi}
    assert runs <= margin.MARGIN_BOUND
    assert any(tested["low"].values()) and any(tested["high"].values())


@pytest.mark.parametrize("lo,hi", [(5, 60), (29, 32), (17, 46), (15, 40), (24, 50)])
def test_margin_search_bound_reached(lo, hi):
    """Edges far from the predicted ones: the search stops at its bound with an edge not found."""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(lo, hi, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=margin.ROUND_TESTS)
    assert runs == margin.MARGIN_BOUND == len(tested["low"]) + len(tested["high"])
    assert edges["low"] is None or edges["high"] is None
    assert all(lo <= c <= hi for c in (edges["low"], edges["high"]) if c is not None)
    log = []
    _, _, runs = margin.margin_search(_fake_lane(5, 60, log), {"low": 30, "high": 32}, 31, bound=3, jobs=2)
    assert runs == 3 and all(len(b) <= 2 for b in log)


def test_margin_search_narrow_margin_found_at_the_bound():
    """Edges 4 and 7 codes inside the predicted ones (28..33 for 24..40): found within the bound, with 13 tests
    since a later round takes one code an edge (with two an edge, the bound's last, 14; with the bound of 12 runs
    this case stopped at the bound; the far-off cases above still do)."""
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(28, 33, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 28, "high": 33} and runs == 13 and margin.MARGIN_BOUND == 14


def test_margin_search_one_at_a_time():
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(22, 41, log), {"low": 24, "high": 40}, 32, bound=margin.MARGIN_BOUND, jobs=1)
    assert edges == {"low": 22, "high": 41} and all(len(b) == 1 for b in log) and runs <= margin.MARGIN_BOUND


def test_margin_search_one_code_an_edge_after_the_first_round():
    """The first round is two codes an edge (the predicted edge and the code one inside it), every later round one
    code an edge: the edge's last results decide its next code. The model's edges one code optimistic at each side
    (the lane passes 25..39 where 24..40 was predicted): round 1 (24, 25, 40, 39) finds both, 4 tests. As in the tt
    lane of the CI at b02e846 (transistors 13..42, the model 13..43: here 24..39 against 24..40): round 1 finds the
    high edge and passes 24 and 25; round 2 runs 23 alone (with two an edge it ran 22 too, needless once 23 fails):
    5 tests. The low edge three codes inside: 26, then 27, one a round: 6 tests in three rounds."""
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(25, 39, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 25, "high": 39} and runs == 4 and len(log) == 1
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(24, 39, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 24, "high": 39} and runs == 5
    assert [sorted(b) for b in log] == [sorted([("low", 24), ("low", 25), ("high", 40), ("high", 39)]), [("low", 23)]]
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(24, 39, log), {"low": 24, "high": 40}, 32, per_edge=2)
    assert runs == 6 and sorted(log[1]) == [("low", 22), ("low", 23)]        # the old rule: 22 run for nothing
    log = []
    edges, tested, runs = margin.margin_search(_fake_lane(27, 39, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 27, "high": 39} and runs == 6
    assert log[1:] == [[("low", 26)], [("low", 27)]]
    # the low edge six codes inside: after round 1 only it is open; four an edge allowed, round 3 runs the three
    # codes left up to the centre's side (30..32); one an edge: 26, 27, 28, 29, 30, one a round
    log = []
    _, _, runs = margin.margin_search(_fake_lane(30, 39, log), {"low": 24, "high": 40}, 32, per_edge=4)
    assert [c for s, c in log[2]] == [30, 31, 32] and runs == 11
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(30, 39, log), {"low": 24, "high": 40}, 32)
    assert edges["low"] == 30 and [b for b in log[1:]] == [[("low", c)] for c in (26, 27, 28, 29, 30)] and runs == 9
    # the edges where predicted: round 1 passes all four, round 2 runs one code beyond each: 6 tests
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(24, 40, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 24, "high": 40} and runs == 6 and len(log) == 2
    assert sorted(log[1]) == sorted([("low", 23), ("high", 41)])
    # both edges open after round 1 (all four codes fail inside): one each in round 2
    log = []
    edges, _, runs = margin.margin_search(_fake_lane(27, 37, log), {"low": 24, "high": 40}, 32)
    assert edges == {"low": 27, "high": 37} and sorted(log[1]) == [("high", 38), ("low", 26)]
    # the first round's two an edge are the rule's own, not the later rounds'
    log = []
    margin.margin_search(_fake_lane(25, 39, log), {"low": 24, "high": 40}, 32, first_per_edge=1)
    assert sorted(log[0]) == [("high", 40), ("low", 24)]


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


def _prbs_lane(monkeypatch, tmp_path, flips, dq):
    """The lane bench in a development run (--codes, --prbs-only) on fake PRBS runs: each run's words (its own sent
    bits from 1 on, those in flips[k] inverted in run k, presented every 4 ns from 5.9 ns) and the DQ pad `dq` (a
    function of t). Returns the arguments for main.main."""
    t_end = decks.lane_t_end(decks.run_bits())
    waves = {}
    for k, s0 in enumerate(decks.prbs_starts(t_end)):
        _, sent = decks.stimuli(1.8, decks.prbs_data(t_end, s0))
        t, v = _margin_waveform(sent, 1, 5.9e-9, 14, flip=flips.get(k, ()))
        keep = t < 5.9e-9 + 13 * 4e-9 + 2.5e-9      # to just after the last word is taken (wclk runs on past it)
        t, v = t[keep], {n: x[keep] for n, x in v.items()}
        v["v(dq)"] = dq(t)
        for p in (0, 90, 180, 270):
            v[f"v(xrx.ck{p})"] = np.zeros(t.size)
        v["i(vvdd)"] = np.full(t.size, -1e-3)
        v["i(vvddq)"] = np.full(t.size, -1e-4)
        waves[f"lane_p{k}"] = (t, v)

    def run(self, name, body):
        self.cpu[name] = 1.0
        return name, ""

    monkeypatch.setattr(runner.Runner, "run", run)
    monkeypatch.setattr(main, "read_lane", lambda d: waves[d])
    for k, x in SUPPLIES.items():
        monkeypatch.setenv(k, x)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    h = _empty(tmp_path)
    return ["lane", "--codes", "32,26,2,17", "--aperture-ps", "88", "--prbs-only", "--header", h, "--netlist", h,
            "--dir", str(tmp_path)]


def test_bit_errors_printed_before_a_later_figure_fails(tmp_path, monkeypatch, capsys):
    """The PRBS runs' errors are printed as soon as they are counted, summed over the runs: a pad delay that can't be
    measured (the DQ pad never crosses vref) fails the bench after bit_errors and bits_counted are out, and nothing
    later is printed. In each of the three runs words from 21.9 ns counted (10 words, sent bits 33 on), two of their
    bits wrong in the first run (sent bits 50 and 100), one in the third (sent bit 60)."""
    args = _prbs_lane(monkeypatch, tmp_path, {0: {50, 100}, 2: {60}}, lambda t: np.zeros(t.size))
    with pytest.raises(cap.CaptureError, match="never crosses"):
        main.main(args)
    out = capsys.readouterr().out
    assert "bit_errors = 3\n" in out and "bits_counted = 240\n" in out
    assert "latency_ns" not in out and "sample_offset_ps" not in out and "pad delay" not in out


def test_prbs_runs_follow_one_another_in_the_stream():
    """Three PRBS runs of one PRBS7 stream: each at least 88 counted bits (264 in all, at least the rows' 254), each
    run's data the stream from its start (k times the most bits a run can count, 13 words of 8), so the stretches
    that they count follow one another and none is counted twice, each after its own 32 bits of the stream."""
    t_end = decks.lane_t_end(decks.run_bits())
    assert decks.run_bits() == 88 and decks.run_bits(300) == 100 and decks.run_bits(254, 2) == 127
    assert t_end == pytest.approx(71e-9, abs=1e-15)       # 142 bit times a run
    assert decks.words_at_most(t_end) == 13 and decks.prbs_starts(t_end) == [0, 104, 208]
    stream = decks.prbs_bits(600)
    for s0 in decks.prbs_starts(t_end):
        data = decks.prbs_data(t_end, s0)
        assert data == stream[s0:s0 + len(data)] and len(data) * decks.UI >= t_end - decks.T_START
    # the first word counted from T_SETTLE on at the latest a word period later: 12 words at least, 13 at most
    for first in (decks.T_SETTLE, decks.T_SETTLE + decks.WORD_PERIOD - 1e-12):
        n = math.floor((t_end - decks.HOLD - first) / decks.WORD_PERIOD + 1e-9) + 1
        assert 88 <= 8 * n <= 8 * decks.words_at_most(t_end)
    for bad in (-1, 2.0, True):
        with pytest.raises(LaneError):
            decks.prbs_data(t_end, bad)
    with pytest.raises(LaneError):
        decks.run_bits(254, 0)


def _latch_runs(codes, pats, keys, flips=None, shifts=None, m0=None, plan=None):
    """The waveforms of each run of the tests `keys` ((side, code), or plan(key)'s name and pattern): {run name:
    (t, v)}, each from _latch_waveform on the run's own sent bits, with flips[name] inverted, the instants moved by
    shifts[key] and the samplers' rotation m0[name] (default 0)."""
    waves = {}
    for key in keys:
        name, knob, pat = (f"margin_{key[0]}_{key[1]}", "vref", None) if plan is None else plan(key)[:3]
        for j in range(margin.MARGIN_RUNS):
            rn = f"{name}_r{j}"
            _, sent, t_end, _, _, _ = margin.margin_deck(_rx(), codes, pats, key[0], key[1], DELAY, j, knob, pat)
            waves[rn] = _latch_waveform(sent, t_end, flip=(flips or {}).get(rn, ()),
                                        shift=(shifts or {}).get(key, 0.0), m0=(m0 or {}).get(rn, 0))
    return waves


def _read_runs(waves):
    """A fake read_lane(folder, file) over {run name: (t, v)}: a process folder margin_low_20_r0-3 (or _r2) and its
    file lane_r2.txt are run margin_low_20_r2."""
    import re

    def read(d, f="lane.txt"):
        j = re.fullmatch(r"lane_r(\d+)\.txt", f)
        assert j is not None, f
        return waves[re.sub(r"_r\d+(-\d+)?$", "", d) + f"_r{j.group(1)}"]
    return read


class _FakeRx:
    """A fake runner: records each process's deck and gives it CPU seconds; processes named in `fail` raise."""

    def __init__(self, fail=()):
        self.vdd, self.vddq, self.vdd2 = 1.8, 0.6, 1.8
        self.cpu, self.margin_log, self.hmargin_log, self.decks, self.fail = {}, {}, {}, {}, set(fail)

    def run(self, name, body):
        if name in self.fail:
            raise LaneError(f"ngspice run {name} failed")
        self.decks[name] = body
        self.cpu[name] = 50.0 + len(self.decks)
        return name, ""


def test_run_margin_batch_reports_each_test_before_a_failure(monkeypatch):
    """A round of two margin tests where the process of the first fails to run: the second test is still judged and
    reported, then the round raises the first one's error."""
    pats = _model_pats()
    waves = _latch_runs(CODES, pats, [("low", 20), ("high", 40)])
    monkeypatch.setattr(margin, "read_lane", _read_runs(waves))
    r = _FakeRx(fail={"margin_low_20_r0-3"})
    seen = []
    with pytest.raises(LaneError, match="margin_low_20_r0-3"):
        margin.run_margin_batch(r, CODES, pats, DELAY, 88e-12, _phases(), [("low", 20), ("high", 40)], 2,
                                seen.append)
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


def _pwl_points_of(body, name):
    """A source's PWL points as text tokens, from a single run's deck."""
    import re
    m = re.search(rf"(?ms)^{name} \S+ 0 PWL\((.*?)\)$", body)
    return m.group(1).replace("\n+", " ").split()


def test_multi_run_body_runs_each_run_with_its_own_stimuli_and_end():
    """A test's four runs in one deck: run 0's deck, its waveform to lane_r0.txt, then each further run's three
    stimulus sources set by alter to that run's own points, its own transient (its own end) and its own file; decks
    that differ in more than their stimuli and end (another vref code) are refused, and so is a deck without its
    wrdata line."""
    pats = _model_pats()
    decks_ = [margin.margin_deck(_rx(), CODES, pats, "low", 20, DELAY, j) for j in range(4)]
    bodies = [d[0] for d in decks_]
    files = [f"lane_r{j}.txt" for j in range(4)]
    body = margin.multi_run_body(bodies, files)
    lines = body.splitlines()
    assert body.startswith(bodies[0][:bodies[0].index("wrdata lane.txt")])
    wr = [k for k, ln in enumerate(lines) if ln.startswith("wrdata ")]
    assert [lines[k].split()[1] for k in wr] == files
    assert len({" ".join(lines[k].split()[2:]) for k in wr}) == 1 and lines[wr[0]].split()[2:] == decks.LANE_VECTORS
    trans = [ln for ln in lines if ln.startswith("tran ")]
    assert len(trans) == 4
    for j in range(4):
        assert trans[j] == f"tran {2e-12:.4e} {decks_[j][2]:.4e} 0 {10e-12:.4e}"          # its own end
        assert lines.index(trans[j]) < wr[j] and (j == 0 or lines.index(trans[j]) > wr[j - 1])
    for j in range(1, 4):
        block = lines[wr[j - 1] + 1:lines.index(trans[j])]
        assert len(block) == 3
        for ln, name in zip(block, margin.STIMULUS_SOURCES):
            assert ln == f"alter @{name.lower()}[pwl] = [ {' '.join(_pwl_points_of(bodies[j], name))} ]"
    assert _pwl_points_of(bodies[1], "Vdin") != _pwl_points_of(bodies[2], "Vdin")
    assert margin.multi_run_body(bodies[:1], files[:1]) == bodies[0].replace("wrdata lane.txt", "wrdata lane_r0.txt")
    other = margin.margin_deck(_rx(), CODES, pats, "low", 21, DELAY, 1)[0]
    with pytest.raises(LaneError, match="differs"):
        margin.multi_run_body([bodies[0], other], files[:2])
    with pytest.raises(LaneError):
        margin.multi_run_body([b.replace("wrdata lane.txt", "wrdata x.txt") for b in bodies[:2]], files[:2])
    with pytest.raises(LaneError):
        margin.multi_run_body(bodies[:2], files[:1])


def test_multi_run_body_in_ngspice_equals_separate_runs(tmp_path):
    """ngspice itself: three runs of a small deck with the lane's stimulus sources (decks.stimuli: other data and
    other ends each run) in one process write the same waveform files, to the last digit, as three processes of one
    run each (the lane's own check at tt: a margin test's four runs, 305 CPU s in one process against 366 in four,
    the same files: docs/notes/lane.md)."""
    import shutil
    exe = shutil.which("ngspice")
    assert exe is not None, "ngspice not found on PATH"
    datas = [[0, 1, 1, 0, 1], [1, 0, 0, 1, 0, 0, 1], [0, 0, 1, 1, 1, 0]]
    bodies = []
    for j, data in enumerate(datas):
        t_end = decks.T0 + (len(data) + 1.5) * decks.UI
        src, _ = decks.stimuli(1.8, data, t_end, idle=data[0], n_lead=2)
        bodies.append(f"""{src}
Cl1 din_dq 0 0.5p
Dl1 din_dq 0 dl
Cl2 din_dqst din_dqsc 0.3p
Rl2 din_dqst 0 1k
Rl3 din_dqsc 0 2k
.model dl d is=1e-15
.control
tran 2.0000e-12 {t_end:.4e} 0 1.0000e-11
set wr_singlescale
set wr_vecnames
wrdata lane.txt v(din_dq) v(din_dqst) v(din_dqsc)
.endc
""")
    files = [f"lane_r{j}.txt" for j in range(3)]

    def ngspice(d, body):
        d.mkdir()
        (d / "run.sp").write_text(f"* multi-run test\n{body}\n.end\n")
        res = subprocess.run([exe, "-b", "run.sp"], cwd=d, capture_output=True, text=True)
        assert res.returncode == 0, res.stdout + res.stderr
    ngspice(tmp_path / "multi", margin.multi_run_body(bodies, files))
    for j, b in enumerate(bodies):
        ngspice(tmp_path / f"single{j}", b)
        one = (tmp_path / f"single{j}" / "lane.txt").read_text()
        assert (tmp_path / "multi" / files[j]).read_text() == one
        assert len(one.splitlines()) > 50
    # the runs differ: each file is its own run's
    assert (tmp_path / "multi" / files[0]).read_text() != (tmp_path / "multi" / files[1]).read_text()


def test_run_chunks_share_the_jobs():
    assert margin.run_chunks(4, 4) == [[[0, 1, 2, 3]]] * 4
    assert margin.run_chunks(6, 4) == [[[0, 1, 2, 3]]] * 6
    assert margin.run_chunks(1, 4) == [[[0], [1], [2], [3]]]
    assert margin.run_chunks(2, 4) == [[[0, 1], [2, 3]]] * 2
    assert margin.run_chunks(1, 3) == [[[0, 1], [2], [3]]]
    assert margin.run_chunks(2, 3) == [[[0, 1], [2, 3]], [[0, 1, 2, 3]]]
    assert margin.run_chunks(3, 4) == [[[0, 1], [2, 3]], [[0, 1, 2, 3]], [[0, 1, 2, 3]]]
    assert margin.run_chunks(1, 1) == [[[0, 1, 2, 3]]]
    assert margin.run_chunks(1, 8) == [[[0], [1], [2], [3]]]
    for n, j in ((1, 2), (2, 5), (3, 7), (5, 2)):
        ch = margin.run_chunks(n, j)
        assert len(ch) == n and all(sorted(r for c in t for r in c) == [0, 1, 2, 3] for t in ch)
        assert sum(len(t) for t in ch) <= max(j, n)
    for bad in ((0, 4), (2, 0)):
        with pytest.raises(LaneError):
            margin.run_chunks(*bad)


def test_run_margin_batch_judges_each_test(monkeypatch):
    """A round of two margin tests on a fake runner: each test four runs at its own code and pattern, its decided
    bit on the four samplers, judged at the latches (one run of the second with an error in its core), recorded
    with its bits, vref, CPU seconds and samplers; a test whose runs put the decided bit twice on one sampler
    fails."""
    pats = _model_pats()
    keys = [("low", 20), ("high", 40)]
    _, _, _, _, _, dec = margin.margin_deck(_rx(), CODES, pats, "high", 40, DELAY, 1)
    waves = _latch_runs(CODES, pats, keys, flips={"margin_high_40_r1": {dec}})
    monkeypatch.setattr(margin, "read_lane", _read_runs(waves))
    r = _FakeRx()
    seen = []
    got = margin.run_margin_batch(r, CODES, pats, DELAY, 88e-12, _phases(), keys, 2, seen.append)
    assert got == {("low", 20): True, ("high", 40): False}
    assert seen == keys                                  # each test reported as judged, in the round's order
    assert r.margin_log[("low", 20)]["errors"] == 0 and r.margin_log[("high", 40)]["errors"] == 1
    # two tests on two jobs: one ngspice process a test, its four runs one after another, its CPU seconds the test's
    assert sorted(r.decks) == ["margin_high_40_r0-3", "margin_low_20_r0-3"]
    for (s, c), m in r.margin_log.items():
        assert sorted(m["samplers"]) == [0, 1, 2, 3] and m["bits"] >= 4 * 4 and m["processes"] == 1
        assert m["cpu_s"] == r.cpu[f"margin_{s}_{c}_r0-3"]
    d = r.decks["margin_high_40_r0-3"]
    assert "Vvr5 vr5_s 0 {vdd}" in d and "Vvr4 vr4_s 0 0" in d
    assert [ln.split()[1] for ln in d.splitlines() if ln.startswith("wrdata")] == [f"lane_r{j}.txt" for j in range(4)]
    d = r.decks["margin_low_20_r0-3"]
    assert "Vvr5 vr5_s 0 0" in d and "Vvr4 vr4_s 0 {vdd}" in d
    # one test on four jobs: four processes of one run each, started together; two tests on four: two of two runs
    r = _FakeRx()
    margin.run_margin_batch(r, CODES, pats, DELAY, 88e-12, _phases(), keys[1:], 4)
    assert sorted(r.decks) == [f"margin_high_40_r{j}" for j in range(4)]
    assert r.margin_log[("high", 40)]["processes"] == 4 and r.margin_log[("high", 40)]["errors"] == 1
    assert r.margin_log[("high", 40)]["cpu_s"] == sum(r.cpu.values())
    r = _FakeRx()
    margin.run_margin_batch(r, CODES, pats, DELAY, 88e-12, _phases(), keys, 4)
    assert sorted(r.decks) == sorted(f"margin_{s}_{c}_r{a}-{b}" for s, c in keys for a, b in ((0, 1), (2, 3)))
    # the samplers rotated in one run (its decided bit on the sampler of another run's): the test can't be judged
    waves = _latch_runs(CODES, pats, keys[:1], m0={"margin_low_20_r2": 3})
    monkeypatch.setattr(margin, "read_lane", _read_runs(waves))
    with pytest.raises(LaneError, match="samplers"):
        margin.run_margin_batch(_FakeRx(), CODES, pats, DELAY, 88e-12, _phases(), keys[:1], 2)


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
    """A margin run's strobe toggles to its end, past its data (whose last level is held): the samplers decide and
    the receiver presents a word only on strobe edges. The data line stops at the last data bit. The PRBS run's
    data reach past its end, so its strobe is the same with or without t_end."""
    r = _rx()
    codes = dict(vref=32, dly=26, dfe=2, trim=[17] * 4)
    pats = _model_pats()
    for delay, run in ((DELAY, 0), (DELAY + 2e-9, 3)):
        body, sent, t_end, _, _, _ = margin.margin_deck(r, codes, pats, "high", 40, delay, run)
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
    """A round of two horizontal tests: each test's decks at its delay code (vref as trained), its own pattern, judged
    at the PRBS run's phases moved by its shift, logged in hmargin_log (not margin_log)."""
    pats = _model_pats()
    plans = {("low", 20): ("hmargin_low_20", "dly", ("lower", pats["lower"], pats["lower_at"]), -60e-12, 100e-12),
             ("high", 33): ("hmargin_high_33", "dly", ("upper", pats["upper"], pats["upper_at"]), 70e-12, 100e-12)}
    _, _, _, _, _, dec = margin.margin_deck(_rx(), CODES, pats, "high", 33, DELAY, 0, "dly", plans[("high", 33)][2])
    # the low test's instants 60 ps earlier than the PRBS run's phases, the high test's 70 ps later
    waves = _latch_runs(CODES, pats, list(plans), flips={"hmargin_high_33_r0": {dec}},
                        shifts={k: p[3] for k, p in plans.items()}, plan=plans.__getitem__)
    monkeypatch.setattr(margin, "read_lane", _read_runs(waves))
    r = _FakeRx()
    got = margin.run_margin_batch(r, CODES, pats, DELAY, 88e-12, _phases(), list(plans), 2, plan=plans.__getitem__)
    assert got == {("low", 20): True, ("high", 33): False}
    assert r.margin_log == {} and r.hmargin_log[("high", 33)]["errors"] == 1
    assert r.hmargin_log[("low", 20)]["pattern"] == "lower" and r.hmargin_log[("high", 33)]["pattern"] == "upper"
    # the delay code set (20 = 010100, 33 = 100001), vref as trained (32 = 100000)
    d20, d33 = r.decks["hmargin_low_20_r0-3"], r.decks["hmargin_high_33_r0-3"]
    assert "Vdl4 dl4_s 0 {vdd}" in d20 and "Vdl2 dl2_s 0 {vdd}" in d20 and "Vdl5 dl5_s 0 0" in d20
    assert "Vdl5 dl5_s 0 {vdd}" in d33 and "Vdl0 dl0_s 0 {vdd}" in d33 and "Vdl4 dl4_s 0 0" in d33
    assert all("Vvr5 vr5_s 0 {vdd}" in d and "Vvr4 vr4_s 0 0" in d for d in (d20, d33))
    # without the shift the same waveforms are not read
    plans0 = {k: (n, kn, p, 0.0, 20e-12) for k, (n, kn, p, _, _) in plans.items()}
    with pytest.raises(LaneError):
        margin.run_margin_batch(_FakeRx(), CODES, pats, DELAY, 88e-12, _phases(), list(plans0), 2,
                                plan=plans0.__getitem__)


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

    def judge(t, v, vth, sent, lo, hi, decided, *a, **k):
        return 0, 6, 0.18, decided % 4               # consecutive decided bits on consecutive samplers
    orig = margin.judge_margin_run, margin.read_lane
    margin.judge_margin_run, margin.read_lane = judge, lambda d, f="lane.txt": (None, None)
    try:
        for n in (1, 3):
            state.update(now=0, most=0)
            slots = margin.Slots(n)
            plan = lambda key: (f"h_{key[0]}_{key[1]}", "dly", ("lower", pats["lower"], [31]), 0.0, 1e-10)  # noqa
            with __import__("concurrent.futures").futures.ThreadPoolExecutor(2) as ex:
                a = ex.submit(margin.run_margin_batch, r, codes, pats, DELAY, 88e-12, _phases(),
                              [("low", c) for c in (20, 21, 22, 23)], 4, None, None, slots)
                b = ex.submit(margin.run_margin_batch, r, codes, pats, DELAY, 88e-12, _phases(),
                              [("high", c) for c in (30, 31, 32, 33)], 4, None, plan, slots)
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
