"""The logic bench's own measurement code (rtl/bench/dram.py, measure.py): known answers and garbled input."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl", "bench"))

import dram  # noqa: E402
import measure  # noqa: E402
from dram import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402


# ---------------------------------------------------------------------------------------------- PRBS7 and words
def test_prbs7_known_bits_and_period():
    b = dram.prbs7(20, seed=0x7F)
    # b[t] = b[t-6] ^ b[t-7]: seven 1s, then 0 (1^1) six times, then b[13] = b[7]^b[6] = 0^1 = 1
    assert b[:7] == [1] * 7
    assert b[7:13] == [0] * 6
    assert b[13] == 1 and b[14] == b[8] ^ b[7] == 0
    p = dram.prbs7(254)
    assert p[:127] == p[127:]
    assert p[:63] != p[63:126]
    assert sum(p[:127]) == 64          # an m-sequence of period 127 has 64 ones
    with pytest.raises(BenchError):
        dram.prbs7(10, seed=0)


def test_pack_words_time_order_lsb_first():
    bits = [1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 1, 0, 0, 0, 0, 1]
    assert dram.pack_words(bits) == [0x01, 0x86]
    assert dram.unpack_words([0x01, 0x86]) == bits
    assert dram.pack_words(bits[8:] + bits[:8]) == [0x86, 0x01]
    with pytest.raises(BenchError):
        dram.pack_words(bits[:7])
    with pytest.raises(BenchError):
        dram.pack_words([0, 1, 2, 0, 0, 0, 0, 0])
    with pytest.raises(BenchError):
        dram.unpack_words([256])


def test_stream_int_bit_order_and_wrap():
    bits = [0] * dram.STREAM_BITS
    bits[0], bits[3], bits[-1] = 1, 1, 1
    v = dram.stream_int(bits)
    assert v & 0xFF == 0x09                                   # bits 0 and 3
    assert (v >> (dram.STREAM_BITS - 1)) & 1 == 1
    assert (v >> dram.STREAM_BITS) & 0xFF == 0x09            # the first 8 again at the top
    assert v >> (dram.STREAM_BITS + 8) == 0
    with pytest.raises(BenchError):
        dram.stream_int(bits[:-1])
    with pytest.raises(BenchError):
        dram.stream_int([2] + bits[1:])


def test_rotate_and_tile():
    assert dram.rotate([1, 2, 3, 4], 1) == [2, 3, 4, 1]
    assert dram.rotate([1, 2, 3, 4], -1) == [4, 1, 2, 3]
    assert dram.tile([1, 0], 6) == [1, 0, 1, 0, 1, 0]
    with pytest.raises(BenchError):
        dram.tile([1, 0, 1], 8)
    assert dram.align_bits() == [1] * 8 + [0] * 8


class FakeModel:
    """capture(): decisions = sent bits, except sampler 2, which inverts (a known answer)."""

    def __init__(self, bad_order=False):
        self.calls = 0
        self.bad_order = bad_order

    def capture(self, bits, vref_code, dly_code, dfe_code, trims, cal=False):
        self.calls += 1
        n = len(bits)
        samp = [(i + (1 if self.bad_order else 0)) % 4 for i in range(n)]
        if cal:
            return [1 if trims[i % 4] >= 16 else 0 for i in range(n)], samp
        return [b ^ (1 if i % 4 == 2 else 0) for i, b in enumerate(bits)], samp


def test_analog_side_decisions_tiling_and_cache():
    side = dram.AnalogSide(FakeModel())
    codes = {"vref": 10, "dly": 5, "dfe": 0, "trims": [16] * 4, "cal": 0}
    dec = side.decisions(codes, 0, 3)
    sent = dram.tile(dram.rotate(dram.prbs7(508), 3), dram.STREAM_BITS)
    assert len(dec) == dram.STREAM_BITS
    assert [int(d) ^ s for d, s in zip(dec, sent)][:8] == [0, 0, 1, 0, 0, 0, 1, 0]
    assert side.decisions(codes, 0, 3) is dec and side.model.calls == 1
    assert not side.reference_pass(codes, 3)                  # sampler 2 is wrong
    assert not side.checker_pass(codes, 3)                    # ... and no PRBS7 stream at any phase
    # calibration: only the trims matter (sampler k's bits k and k + 4 of each word)
    cal = side.decisions(dict(codes, cal=1, trims=[16, 15, 16, 15]), 0, 0)
    w = dram.pack_words([int(x) for x in cal[:16]])
    assert w == [0x55, 0x55]
    # the alignment word and the silent DRAM
    al = side.decisions(codes, 1, 0)
    assert [int(a) ^ (1 if i % 4 == 2 else 0) for i, a in enumerate(al[:16])] == dram.align_bits()
    assert set(side.decisions(codes, 0, 0, silent=True).tolist()) <= {0, 1}


class ShiftModel:
    """capture(): the bits sent, taken one bit late (the previous bit), or with one bit wrong."""

    def __init__(self, wrong_bit=None):
        self.wrong_bit = wrong_bit

    def capture(self, bits, vref_code, dly_code, dfe_code, trims, cal=False):
        dec = [bits[i - 1] for i in range(len(bits))]
        if self.wrong_bit is not None:
            dec[self.wrong_bit] ^= 1
        return dec, [i % 4 for i in range(len(bits))]


def test_checker_pass_takes_a_shifted_prbs7_and_refuses_an_error():
    codes = {"vref": 10, "dly": 60, "dfe": 3, "trims": [16] * 4}
    side = dram.AnalogSide(ShiftModel())
    assert side.checker_pass(codes, 3)                        # one bit late: still PRBS7, the check passes
    assert not side.reference_pass(codes, 3)                  # but not bit for bit
    for k in (0, 5, 300):                                     # one wrong decision anywhere in the period: fails
        assert not dram.AnalogSide(ShiftModel(wrong_bit=k)).checker_pass(codes, 3)
    p = dram.prbs7(508)
    assert dram.is_prbs7_stream(p) and dram.is_prbs7_stream(dram.rotate(p, 11))
    assert not dram.is_prbs7_stream([0] * 508)                # all 0 obeys the recurrence but never locks
    assert not dram.is_prbs7_stream([1 - b for b in p])       # the inverted stream does not obey it
    with pytest.raises(BenchError):
        dram.is_prbs7_stream(p[:100])                         # not a whole number of periods
    with pytest.raises(BenchError):
        dram.is_prbs7_stream([2] * 127)                       # not bits


def test_analog_side_rejects_a_wrong_sampler_order():
    side = dram.AnalogSide(FakeModel(bad_order=True))
    with pytest.raises(BenchError):
        side.decisions({"vref": 1, "dly": 1, "dfe": 0, "trims": [16] * 4, "cal": 0}, 0, 0)


# ---------------------------------------------------------------------------------------------- map read-out
def entry(lo, hi, multi=False):
    return lo | hi << 8 | 1 << 16 | (1 << 17 if multi else 0)


def test_decode_map_entry_fields():
    assert measure.decode_map_entry(entry(5, 0x1A)) == (True, False, 5, 0x1A)
    assert measure.decode_map_entry(entry(7, 7, True)) == (True, True, 7, 7)
    assert measure.decode_map_entry(0) == (False, False, 0, 0)
    for bad in (entry(9, 8), 0x1A05, 1 << 18, entry(1, 2) | 0x40, -1, 1 << 32, "0x10000"):
        with pytest.raises(MeasureError):
            measure.decode_map_entry(bad)


def test_map_from_regs_vref_major():
    words = [0] * 64
    words[3] = entry(10, 12)
    P, cols = measure.map_from_regs(words)
    assert [P[v][3] for v in range(9, 14)] == [0, 1, 1, 1, 0]
    assert sum(map(sum, P)) == 3 and P[3][10] == 0 and P[10][3] == 1
    assert cols[3] == (True, False, 10, 12)
    with pytest.raises(MeasureError):
        measure.map_from_regs(words[:63])


def test_runs_count():
    assert measure.runs_count([1, 0, 1, 1, 0, 1]) == 3


def rect(v0, v1, d0, d1):
    P = [[0] * 64 for _ in range(64)]
    for v in range(v0, v1 + 1):
        for d in range(d0, d1 + 1):
            P[v][d] = 1
    return P


def test_centre_rule_rounds_down():
    assert measure.centre(rect(10, 20, 5, 9)) == (15, 7)
    assert measure.centre(rect(10, 13, 5, 8)) == (11, 6)
    P = rect(10, 13, 5, 8)
    for v in range(30, 40):                                   # a longer second run in column 6
        P[v][6] = 1
    assert measure.centre(P) == (34, 6)
    assert measure.centre([[0] * 64 for _ in range(64)]) is None
    with pytest.raises(MeasureError):
        measure.centre([[0] * 64 for _ in range(63)])


def test_centre_from_columns_at_least_half_the_tallest():
    # an eye of height 20 over delay codes 20..29, edge columns of 2 and 1 passing codes at 14..19 and 30..40
    P = rect(20, 39, 20, 29)
    for d in list(range(14, 20)) + list(range(30, 41)):
        for v in range(29, 31 if d % 2 else 30):
            P[v][d] = 1
    assert measure.column_heights(P)[14:16] == [1, 2] and measure.column_heights(P)[25] == 20
    assert measure.delay_run(P) == (14, 40)                   # the run of columns with any pass
    assert measure.tall_run(P) == (20, 29)                    # the columns at least 10 tall
    assert measure.centre(P) == (29, 24)                      # not the middle of 14..40 (27)
    assert measure.eye_size(P) == (10, 20)
    # exactly half the tallest counts, one below does not (both orders of the two blocks)
    Q = rect(0, 9, 0, 4)
    for d in range(5, 9):
        for v in range(0, 5):
            Q[v][d] = 1
    assert measure.tall_run(Q) == (0, 8) and measure.centre(Q) == (4, 4)
    Q[4][8] = 0                                               # column 8: 4 of 10
    assert measure.tall_run(Q) == (0, 7)
    R = rect(0, 4, 0, 3)
    for d in range(4, 10):
        for v in range(0, 10):
            R[v][d] = 1
    assert measure.tall_run(R) == (0, 9)
    R[4][3] = 0
    assert measure.tall_run(R) == (4, 9) and measure.eye_size(R) == (6, 10)
    assert measure.eye_size([[0] * 64 for _ in range(64)]) is None
    with pytest.raises(MeasureError):
        measure.tall_run([[0] * 64 for _ in range(63)])


def test_column_entries_known_words():
    P = rect(10, 13, 5, 5)
    P[20][5] = 1
    w = measure.column_entries(P)
    assert w[5] == entry(10, 13, multi=True)
    assert w[4] == 0 and w[6] == 0


def test_compare_columns_tolerance_and_presence():
    a, b = rect(10, 20, 5, 9), rect(12, 20, 5, 9)
    assert measure.compare_columns(a, b, 2) == []
    assert len(measure.compare_columns(a, b, 1)) == 5
    assert len(measure.compare_columns(b, a, 1)) == 5
    c = rect(10, 20, 5, 10)
    assert measure.compare_columns(c, a, 5) == ["column 10: run (10, 20) against no pass"]
    assert measure.compare_columns(a, c, 5) == ["column 10: no pass against run (10, 20)"]
    with pytest.raises(MeasureError):
        measure.compare_columns(a, [[2] * 64 for _ in range(64)], 0)


def test_compare_to_worst_case():
    worst = rect(12, 20, 6, 9)
    assert measure.compare_to_worst_case(rect(10, 22, 4, 10), worst, 2, 2) == []
    r = measure.compare_to_worst_case(rect(10, 22, 4, 10), worst, 1, 2)
    assert len(r) == 4 and all("vref run" in x for x in r)
    r = measure.compare_to_worst_case(rect(12, 20, 3, 9), worst, 0, 2)
    assert r == ["delay run (3, 9) against (6, 9) (tolerance 2)"]
    # without a bound the PRBS7 map may reach beyond the worst case by any amount, never fall inside it
    assert measure.compare_to_worst_case(rect(2, 40, 0, 20), worst) == []
    r = measure.compare_to_worst_case(rect(12, 19, 6, 9), worst, 3, 3)
    assert r[0].startswith("4 worst-case passes fail") and len(r) == 5
    assert all(x.endswith("vref run (12, 19) inside (12, 20)") for x in r[1:])
    r = measure.compare_to_worst_case(rect(13, 20, 6, 9), worst)          # the low edge inside, by one code
    assert r[0].startswith("4 worst-case passes fail") and r[1] == "column 6: vref run (13, 20) inside (12, 20)"
    assert measure.compare_to_worst_case([[0] * 64 for _ in range(64)], worst, 3, 3)[-1] == \
        "delay run None against (6, 9)"
    # in both orders: a smaller map is refused, the larger accepted
    assert measure.compare_to_worst_case(worst, rect(12, 21, 6, 9), 3, 3) != []
    assert measure.compare_to_worst_case(worst, rect(12, 21, 6, 9)) != []
    assert measure.compare_to_worst_case(rect(12, 21, 6, 9), worst, 3, 3) == []


def test_erode_by_the_reach_of_noise_and_jitter():
    worst = rect(12, 20, 6, 19)                       # vref 12..20, delay 6..19
    t = [10e-12 * d for d in range(64)]               # 10 ps a delay code
    v = [0.005 * c for c in range(64)]                # 5 mV a vref code
    # 25 ps of jitter reach takes 2 codes off each delay edge, 6 mV of noise reach 1 code off each vref edge
    assert measure.erode(worst, t, 25e-12, v, 6e-3) == rect(13, 19, 8, 17)
    # delay and vref apart: each reach acts on its own axis only
    assert measure.erode(worst, t, 25e-12, v, 0.0) == rect(12, 20, 8, 17)
    assert measure.erode(worst, t, 0.0, v, 11e-3) == rect(14, 18, 6, 19)
    # the reach goes by the delay table's times, not by codes: codes 17 and 18 moved to 155 and 156 ps keep code 18
    # (its neighbours within 35 ps are 13..19) while 19 (190 ps) reaches 20..22; at the low edge 35 ps is 3 codes
    t2 = list(t)
    t2[17], t2[18] = 155e-12, 156e-12
    assert measure.erode(worst, t2, 35e-12, v, 0.0) == rect(12, 20, 9, 18)
    assert measure.erode(worst, t2, 0.0, None, 0.0) == worst
    # an eroded map must still be covered by the map it came from, never the reverse
    assert measure.compare_to_worst_case(worst, measure.erode(worst, t, 25e-12, v, 6e-3)) == []
    assert measure.compare_to_worst_case(measure.erode(worst, t, 25e-12, v, 6e-3), worst) != []
    for bad in (dict(dly_t=t[:63]), dict(dly_t=t[:63] + [float("nan")]), dict(t_reach=-1e-12),
                dict(vref_v=v[:10]), dict(v_reach=-1.0)):
        kw = dict(dly_t=t, t_reach=25e-12, vref_v=v, v_reach=6e-3)
        kw.update(bad)
        with pytest.raises(MeasureError):
            measure.erode(worst, **kw)
    with pytest.raises(MeasureError):
        measure.erode([[0] * 64], t, 0.0)


def test_worst_case_excess():
    worst = rect(12, 20, 6, 9)
    assert measure.worst_case_excess(rect(8, 21, 5, 9), worst) == {"vref_low": 4, "vref_high": 1, "dly_low": 1,
                                                                    "dly_high": 0}
    assert measure.worst_case_excess(rect(13, 19, 6, 10), worst) == {"vref_low": -1, "vref_high": -1,
                                                                     "dly_low": 0, "dly_high": 1}
    assert measure.worst_case_excess([[0] * 64 for _ in range(64)], worst) is None
    with pytest.raises(MeasureError):
        measure.worst_case_excess([[2] * 64 for _ in range(64)], worst)


def test_covers_and_delay_run():
    a, b = rect(10, 20, 5, 9), rect(12, 21, 5, 9)
    assert measure.covers(a, b) == [(21, d) for d in range(5, 10)]
    assert measure.covers(b, rect(13, 14, 6, 6)) == []
    assert measure.delay_run(a) == (5, 9)


# ---------------------------------------------------------------------------------------------- error counting
def test_prbs7_errors_counts_each_wrong_bit_once():
    bits = dram.prbs7(300, seed=0x35)
    assert measure.prbs7_errors(bits) == (0, 293)
    bad = list(bits)
    for i in (20, 21, 150):
        bad[i] ^= 1
    assert measure.prbs7_errors(bad) == (3, 293)
    assert measure.prbs7_errors(bits[5:])[0] == 0            # any start of the sequence
    with pytest.raises(MeasureError):
        measure.prbs7_errors([0] * 20)
    with pytest.raises(MeasureError):
        measure.prbs7_errors(bits[:7])
    with pytest.raises(MeasureError):
        measure.prbs7_errors(bits[:10] + [2])


# ---------------------------------------------------------------------------------------------- the training plot
def test_plot_training_reads_only_a_training_record(tmp_path):
    import importlib.util
    import json
    spec = importlib.util.spec_from_file_location("plot_training", os.path.join(ROOT, "docs", "plots",
                                                                                 "plot_training.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    rec = {"trace": [[10, "cal", 28, 0], [400, "eye", 0, 0], [420, "eye", 1, 0], [900, "align", 30, 45]],
           "vref_code": 30, "dly_code": 45, "trims": [16] * 4, "cycles": 1000, "status": {"done": 1, "fail": 0}}
    assert mod.steps(rec["trace"]) == [["cal", 10, 10], ["eye", 400, 420], ["align", 900, 900]]
    ok = tmp_path / "ok.json"
    ok.write_text(json.dumps(rec))
    mod.main(str(ok), out=str(tmp_path / "t.png"))
    assert (tmp_path / "t.png").stat().st_size > 1000
    for bad in ({k: v for k, v in rec.items() if k != "trace"}, dict(rec, trace=[[1, "eye", 2]]), dict(rec, trace=[])):
        p = tmp_path / "bad.json"
        p.write_text(json.dumps(bad))
        with pytest.raises(mod.PlotError):
            mod.load(str(p))


class NoiseModel:
    """capture() with rng: the sent bits, each flipped when its draw from rng exceeds 1 (about 16 % of them);
    calibration: a decision of 1 when its draw exceeds 0 (half of them)."""

    def __init__(self):
        self.lengths = []

    def capture(self, bits, vref_code, dly_code, dfe_code, trims, cal=False, rng=None):
        n = len(bits)
        self.lengths.append(n)
        x = rng.normal(0.0, 1.0, n)
        if cal:
            return [int(v > 0) for v in x], [i % 4 for i in range(n)]
        return [b ^ int(v > 1) for b, v in zip(bits, x)], [i % 4 for i in range(n)]


def test_analog_side_noise_draws_fixed_seed_and_calibration_length():
    codes = {"vref": 10, "dly": 5, "dfe": 0, "trims": [16] * 4, "cal": 0}
    a = dram.AnalogSide(NoiseModel(), noise_seed=5)
    b = dram.AnalogSide(NoiseModel(), noise_seed=5)
    c = dram.AnalogSide(NoiseModel(), noise_seed=6)
    da, db, dc = (s.decisions(codes, 0, 0) for s in (a, b, c))
    assert (da == db).all() and not (da == dc).all()            # the seed fixes the draws, another seed moves them
    sent = dram.tile(dram.prbs7(508), dram.STREAM_BITS)
    flips = sum(int(x) ^ y for x, y in zip(da[:508], sent))
    assert 40 < flips < 130                                     # about 16 % of 508 (81), not 0 nor half
    cal = a.decisions(dict(codes, cal=1), 0, 0)
    assert a.model.lengths[-1] == dram.STREAM_BITS              # one draw a decision in calibration, not 4
    assert 800 < int(cal.sum()) < 1230                          # about half of 2032
    assert a.decisions(dict(codes, cal=1), 0, 0) is cal         # cached: a code set keeps its draws


def test_analog_side_closed_eye_random_decisions():
    codes = {"vref": 10, "dly": 5, "dfe": 0, "trims": [16] * 4, "cal": 0}
    s = dram.AnalogSide(FakeModel(), closed_seed=7)
    d = s.decisions(codes, 0, 0)
    assert len(d) == dram.STREAM_BITS and 800 < int(d.sum()) < 1230
    assert not dram.is_prbs7_stream(d)
    assert not (d[:508] == d[508:1016]).all()                   # not one period tiled: random over the whole stream
    cal = s.decisions(dict(codes, cal=1, trims=[16, 15, 16, 15]), 0, 0)
    assert dram.pack_words([int(x) for x in cal[:16]]) == [0x55, 0x55]   # calibration is not garbled


# ---------------------------------------------------------------------------------------------- the runs' shares
def _run_module():
    import importlib
    return importlib.import_module("run")


def test_parts_longest_first_to_the_least_loaded():
    run = _run_module()
    sec = {"a": 5, "b": 4, "c": 3, "d": 3, "e": 1}
    # a to 0 (5); b to 1 (4); c to 1 (7); d to 0 (8); e to 1 (8)
    assert run.parts(2, sec) == [["a", "d"], ["b", "c", "e"]]
    assert run.parts(1, sec) == [["a", "b", "c", "d", "e"]]
    assert run.parts(9, sec) == [["a"], ["b"], ["c"], ["d"], ["e"]]      # no empty share
    # given in another order, the same shares
    assert run.parts(2, dict(reversed(list(sec.items())))) == [["a", "d"], ["b", "c", "e"]]
    shares = run.parts(4)
    names = [t for s in shares for t in s]
    assert sorted(names) == sorted(run.TEST_SECONDS) and len(names) == len(set(names))
    assert max(sum(run.TEST_SECONDS[t] for t in s) for s in shares) < 0.35 * sum(run.TEST_SECONDS.values())


def test_every_cocotb_test_has_a_share():
    """TEST_SECONDS names exactly the cocotb tests that logic_cases.py defines: a test left out would run nowhere."""
    import re
    run = _run_module()
    with open(os.path.join(ROOT, "rtl", "bench", "logic_cases.py")) as f:
        src = f.read()
    defined = set(re.findall(r"^@(?:bench_case|cocotb\.test\(\))\s*\nasync def (\w+)", src, re.M))
    assert defined and defined == set(run.TEST_SECONDS)


def test_run_cases_merges_and_refuses_a_case_reported_twice(tmp_path, monkeypatch):
    import json
    run = _run_module()

    def fake(workdir, params, dfe, mode, extra=None, testcase=None):
        path = os.path.join(workdir, "results_bench.jsonl")
        with open(path, "w") as f:
            for t in testcase:
                f.write(json.dumps({"case": t.replace("case_", ""), "ok": True, "reasons": [], "info": {}}) + "\n")
            if dup and "case_eye_minimum" in testcase:
                f.write(json.dumps({"case": "nominal", "ok": True, "reasons": [], "info": {}}) + "\n")
        return path

    monkeypatch.setattr(run, "run_cocotb", fake)
    dup = False
    recs = run.run_cases(str(tmp_path), "p.json", 2, 4)
    assert set(recs) == {t.replace("case_", "") for t in run.TEST_SECONDS}
    assert all(os.path.isdir(tmp_path / f"part{k}") for k in range(4))
    dup = True
    with pytest.raises(run.BenchError, match="reported twice"):
        run.run_cases(str(tmp_path / "b"), "p.json", 2, 4)


def test_run_cases_gives_every_machine_the_same_shares(tmp_path, monkeypatch):
    """The shares (which tests run together in one simulation, and so the simulated time at which each case starts)
    do not depend on the cores: one core, two or eight give the same four shares, in the same folders."""
    run = _run_module()
    seen = {}

    def fake(workdir, params, dfe, mode, extra=None, testcase=None):
        seen.setdefault(n, {})[os.path.basename(workdir)] = tuple(testcase)
        path = os.path.join(workdir, "results_bench.jsonl")
        with open(path, "w") as f:
            pass
        return path

    monkeypatch.setattr(run, "run_cocotb", fake)
    for n in (1, 2, 8):
        run.run_cases(str(tmp_path / f"n{n}"), "p.json", 2, n)
    assert len(seen[1]) == run.MAX_PARTS == 4
    assert seen[1] == seen[2] == seen[8]
    assert seen[1] == {f"part{k}": tuple(s) for k, s in enumerate(run.parts(run.MAX_PARTS))}
