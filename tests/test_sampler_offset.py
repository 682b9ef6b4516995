"""The control section of benches/sampler_offset.sp (its trim search, its threshold searches and its figures) run by
ngspice on the deck itself, with its cells replaced by the ideal stand-ins of tests/cases/sampler_offset_standin.sp:
samplers whose thresholds, trim gain, history term (after the previous sampler's 1 or 0) and memory of their own
last decision are set per instance, so that every code and offset that the deck prints has an answer worked out here.

The deck is taken as it is; only its four sampler instance lines get the stand-in's parameters (and, for some
cases, its .param rawoff, rawfast or trimfast line is set)."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sampler_offset.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "sampler_offset_standin.sp")

G = 2e-3      # the stand-ins' trim gain, V a code
H = 0.3e-3    # threshold + H after the previous sampler's 1, - H after its 0 (cal low)
M = 0.15e-3   # threshold + M after the sampler's own 1, - M after its own 0
RAW_GRID = 5e-3
RES_GRID = 1.125e-3

# per sampler: o (cal-low threshold at s = 0, V), oc (cal-high threshold at s = 0, V), stuck
CASES = {
    # worst residual positive (sampler 1), worst raw positive (sampler 2); sampler 1 alternates at s = 3 (cal high:
    # -5.95 + 6 = +0.05 mV, within +-M), so the logic's majority passes s = 3 and its code is s = 4, where a first 0
    # after a 1 would give s = 3
    "a": [(1.4e-3, 3.3e-3, 0), (-6.3e-3, -5.95e-3, 0), (21.0e-3, 21.0e-3, 0), (-13.5e-3, -13.2e-3, 0)],
    # worst residual negative (sampler 0), worst raw negative (sampler 3)
    "b": [(-0.8e-3, 3.3e-3, 0), (-6.3e-3, -5.95e-3, 0), (1.4e-3, 3.3e-3, 0), (-21.0e-3, -21.0e-3, 0)],
    # two calibrations that cannot succeed: sampler 0 decides 0 at -15 already, sampler 1 still 1 at +15
    "c": [(1.7e-3, 45e-3, 0), (-0.6e-3, -45e-3, 0), (21.0e-3, 21.0e-3, 0), (-13.5e-3, -13.2e-3, 0)],
    # a residual beyond the deck's reach (16.875 mV): cal high and cal low 20 mV apart
    "d": [(1.4e-3, 3.3e-3, 0), (20.9e-3, 0.9e-3, 0), (21.0e-3, 21.0e-3, 0), (-13.5e-3, -13.2e-3, 0)],
    # a sampler that never decides 1 (a missing input)
    "e": [(1.4e-3, 3.3e-3, 0), (-6.3e-3, -5.95e-3, 0), (21.0e-3, 21.0e-3, 1), (-13.5e-3, -13.2e-3, 0)],
}


def _bracket_mid(t, grid):
    """Mid-point of the grid bracket that holds threshold t, in mV; the case must keep t +- M (the sampler's memory of
    its own decision, which the deck does not set) inside that bracket, clear of its ends."""
    lo = math.floor(t / grid)
    for x in (t - M, t + M):
        if math.floor(x / grid) != lo or abs(x / grid - round(x / grid)) < 0.02:
            raise AssertionError(f"case design: {t * 1e3:.4f} mV +- {M * 1e3} mV leaves its bracket")
    return round((lo + 0.5) * grid * 1e3, 6)


def _code(oc):
    """The logic's signed trim s: the first s in -15..15 whose decision after the sampler's own 0 is 0 (threshold
    oc + G s - M above the input, 0 with cal high); None if that is s = -15 or no s (a failed calibration)."""
    for s in range(-15, 16):
        if oc + G * s - M > 0:
            return None if s == -15 else s
    return None


def expected(case):
    """The figures that the deck must print for a case: raw offsets, trims (s), residual offsets (mV), codes."""
    raw, res, s_found, codes, raw_th, res_th = [], [], [], [], [], []
    for o, oc, _ in CASES[case]:
        raw_th.append((_bracket_mid(o + H, RAW_GRID), _bracket_mid(o - H, RAW_GRID)))
        raw.append(sum(raw_th[-1]) / 2)
        s = _code(oc)
        s_found.append(s)
        st = 0 if s is None else s
        codes.append(16 + st if st >= 0 else -st)
        r = o + G * st
        res_th.append((_bracket_mid(r + H, RES_GRID), _bracket_mid(r - H, RES_GRID)))
        res.append(sum(res_th[-1]) / 2)
    return {"raw": raw, "res": res, "s": s_found, "codes": codes, "raw_th": raw_th, "res_th": res_th,
            "raw_mv": max(abs(x) for x in raw), "residual_mv": max(abs(x) for x in res),
            "cal_failed": sum(1 for s in s_found if s is None)}


def _deck(case, params=None, deck_path=DECK):
    """The deck with the stand-ins' parameters on its sampler instances and its .param switches (rawoff, rawfast,
    trimfast, trimfull; 0 or 1) set as given."""
    text = open(deck_path).read()
    n = 0

    def sub(m):
        nonlocal n
        n += 1
        o, oc, stuck = CASES[case][int(m.group(1))]
        return f"{m.group(0)} o={o} oc={oc} g={G} h={H} m={M} stuck={stuck}"

    text = re.sub(r"^xs([0-3]) .* sampler$", sub, text, flags=re.M)
    if n != 4:
        raise AssertionError(f"the deck's sampler instances: {n} found, 4 expected")
    for name, value in (params or {}).items():
        text, k = re.subn(r"^\.param " + name + r" = [01]$", f".param {name} = {value}", text, flags=re.M)
        if k != 1:
            raise AssertionError(f"no '.param {name} = 0/1' line in the deck")
    head = f"* stand-in run of benches/sampler_offset.sp\n.param vdd=1.8\n.param vddq=0.6\n.temp 25\n.include {STANDIN}\n"
    return head + text


def run(tmp_path, case, params=None, deck_path=DECK):
    """ngspice on the stand-in deck; returns its log (stdout and stderr)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    d = tmp_path / (case + "".join(f"_{k}{v}" for k, v in sorted((params or {}).items())))
    d.mkdir()
    (d / "run.sp").write_text(_deck(case, params, deck_path))
    # the settings that signoff's runs have (one thread, its compatibility mode and printing)
    (d / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                  "set ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(d))
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True, env=env)
    log = res.stdout + res.stderr
    if res.returncode != 0 or "Compatibility modes selected: hs a" not in log:
        raise RuntimeError(f"ngspice on the stand-in deck ({res.returncode}): {log[-2000:]}")
    return log


def figures(log):
    """name = value figures and each sampler's summary line, as the deck prints them."""
    figs = {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    per = {}
    for m in re.finditer(r"^sampler (\d): s = (-?\d+), (?:raw (\S+) mV, )?residual (\S+) mV", log, re.M):
        per[int(m.group(1))] = (int(m.group(2)), None if m.group(3) is None else float(m.group(3)),
                                float(m.group(4)))
    th = {}
    for m in re.finditer(r"^sampler (\d) (untrimmed|trimmed): threshold (\S+) mV after a 1, (\S+) mV after a 0", log,
                         re.M):
        th[(int(m.group(1)), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return figs, per, th


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    base = tmp_path_factory.mktemp("sampler_offset")
    out = {c: run(base, c) for c in ("a", "b", "c", "d", "e")}
    out["a_rawoff0"] = run(base, "a", {"rawoff": 0})
    for c in ("a", "b", "c"):
        out[c + "_fast"] = run(base, c, {"rawfast": 1, "trimfast": 1})
    return out


@pytest.mark.parametrize("case", ["a", "b", "c", "a_fast", "b_fast", "c_fast"])
def test_known_answers(logs, case):
    # the default searches, and the raw gallop with the trim search stopped once the rule decides (rawfast = 1,
    # trimfast = 1, not used by signoff): the same answers
    exp = expected(case.split("_")[0])
    figs, per, th = figures(logs[case])
    assert sorted(per) == [0, 1, 2, 3]
    for k in range(4):
        # each threshold, after the previous sampler's 1 and after its 0 (the history's sign)
        assert th[(k, "untrimmed")] == pytest.approx(exp["raw_th"][k], abs=1e-6), f"sampler {k}'s raw thresholds"
        assert th[(k, "trimmed")] == pytest.approx(exp["res_th"][k], abs=1e-6), f"sampler {k}'s thresholds"
        s, raw, res = per[k]
        assert s == (0 if exp["s"][k] is None else exp["s"][k]), f"sampler {k}'s trim"
        assert raw == pytest.approx(exp["raw"][k], abs=1e-6), f"sampler {k}'s raw offset"
        assert res == pytest.approx(exp["res"][k], abs=1e-6), f"sampler {k}'s residual"
        assert figs[f"trim{k}_code"] == exp["codes"][k]
    assert figs["cal_failed"] == exp["cal_failed"]
    assert figs["raw_mv"] == pytest.approx(exp["raw_mv"], abs=1e-6)
    assert figs["residual_mv"] == pytest.approx(exp["residual_mv"], abs=1e-6)


def test_case_answers_as_designed():
    # the worked answers themselves: the majority's code above a first 0 after a 1, the worst in both orders and signs
    a, b, c = expected("a"), expected("b"), expected("c")
    assert a["s"] == [-1, 4, -10, 7] and a["codes"] == [1, 20, 10, 23]
    assert a["residual_mv"] == pytest.approx(1.6875) and a["res"][1] == pytest.approx(1.6875)
    assert a["raw_mv"] == pytest.approx(22.5) and a["raw"][2] == pytest.approx(22.5)
    assert b["res"][0] == pytest.approx(-2.8125) and b["residual_mv"] == pytest.approx(2.8125)
    assert b["raw"][3] == pytest.approx(-22.5) and b["raw_mv"] == pytest.approx(22.5)
    assert c["cal_failed"] == 2 and c["codes"][:2] == [16, 16]
    # one sampler whose two thresholds lie in different brackets, so that a swapped history shows
    assert a["res_th"][2] == (pytest.approx(1.6875), pytest.approx(0.5625))


def test_rawoff0_same_trims_and_residuals(logs):
    exp = expected("a")
    figs, per, _ = figures(logs["a_rawoff0"])
    assert "raw_mv" not in figs
    for k in range(4):
        s, raw, res = per[k]
        assert raw is None
        assert s == exp["s"][k] and res == pytest.approx(exp["res"][k], abs=1e-6)
    assert figs["residual_mv"] == pytest.approx(exp["residual_mv"], abs=1e-6)


@pytest.mark.parametrize("case", ["d", "e"])
def test_no_figure_when_out_of_reach_or_stuck(logs, case):
    figs, _, _ = figures(logs[case])
    assert "residual_mv" not in figs and "raw_mv" not in figs
    assert "no figure" in logs[case]


def test_garbled_deck_fails(tmp_path):
    # a deck without its sampler instances is refused, not run
    bad = tmp_path / "bad.sp"
    bad.write_text(open(DECK).read().replace(" sampler\n", " samplerx\n"))
    with pytest.raises(AssertionError):
        _deck("a", deck_path=str(bad))
