"""Tests of the model's fit (model/fit.py) and stage (model/stage.py) on known deck outputs: every parser on a known
excerpt and on garbled or missing ones, the pulse reader on a synthetic waveform with a known pulse and a periodic
kickback, the noise estimate's arithmetic, the whole fit on a stand-in runner that returns known figures, and the
stage's figures (1e-12 margins, predicted edges) on the synthetic parameter set."""
import copy
import math
import os
import re

import numpy as np
import pytest

from model import fit as F
from model import stage as S
from model.params import ModelError, load_params
from model.pd_model import LaneModel

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
UI = 500e-12


def figs_of(name):
    from lane.runner import figures
    with open(os.path.join(CASES, name)) as f:
        return figures(f.read())


def log_of(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ------------------------------------------------------------------------------------------ strobe and vref

def test_strobe_parser_known():
    d = F.parse_strobe(figs_of("model_strobe_log.txt"))
    assert len(d) == 64 and all(len(r) == 4 for r in d)
    assert d[0][0] == pytest.approx(1200e-12, abs=1e-16)
    assert d[63][3] == pytest.approx((1200 + 15 * 63 + 6) * 1e-12, abs=1e-16)
    assert d[10][1] - d[10][0] == pytest.approx(2e-12, abs=1e-16)


def test_strobe_parser_missing_or_garbled():
    f = figs_of("model_strobe_log.txt")
    g = dict(f)
    del g["dly_c17_p2_ps"]
    with pytest.raises(F.FitError):
        F.parse_strobe(g)
    g = dict(f)
    g["dly_c3_p1_ps"] = float("nan")
    with pytest.raises(F.FitError):
        F.parse_strobe(g)
    g = dict(f)
    g["dly_c3_p1_ps"] = 1245.0 + 300.0       # one pin a crossing off: more than a quarter UI from the others
    with pytest.raises(F.FitError):
        F.parse_strobe(g)




def _taps_figs(seg, rel, pin_of):
    """benches/model_strobe.sp's figures from seg(c, s) (its five segments pad -> d8 -> d12 -> d14 -> d15 -> pin in ps,
    to the first pin of the sense's pair), rel[k] (pin k less the first pin of its pair, ps) and pin_of(c, s)."""
    f = {}
    for k in range(4):
        f[f"dly_c0_p{k}_ps"] = float(sum(seg(0, "r" if k in (0, 2) else "f")) + rel[k])
    for c in F.STROBE_CODES:
        for s in ("r", "f"):
            g, p = seg(c, s), pin_of(c, s)
            f[f"pin_c{c}_{s}"] = float(p)
            f[f"dly_c{c}_{s}_ps"] = float(sum(g) + rel[p])
            for n, name in enumerate(F.STROBE_TAPS, 1):
                f[f"tap_c{c}_{s}_{name}_ps"] = float(sum(g[:n]))
    return f


# a line whose bits' weights and junctions differ by edge and half, with the slower edge that leaves a loaded run
# costing time in the run after it (spill): own[s][b] lands in bit b's own segment, spill[s][b] in the next one, and
# junction j (bits j + 1 and j both set) adds JN[s][j] in the segment of bit j's run
OWN = {"r": [11.0, 21.0, 43.0, 88.0, 171.0], "f": [9.0, 23.0, 41.0, 85.0, 176.0]}
SPILL = {"r": [1.5, 2.5, 3.0, 4.0, 5.0], "f": [0.5, 1.0, 2.0, 3.5, 6.0]}
UPPER = 1.25            # the weights and junctions with bit 5 set, as a factor
JN = {"r": [1.7, 0.3, 2.9, 0.8], "f": [0.4, 1.1, 0.6, 2.2]}
BASE = {("r", 0): [610.0, 205.0, 118.0, 77.0, 190.0], ("f", 0): [620.0, 207.0, 121.0, 79.0, 187.0]}
REL = [0.0, 0.0, -0.9, -1.7]
SEG_OF_BIT = (4, 3, 2, 1, 0)      # bit b's run is segment SEG_OF_BIT.index(b): A bit 4, B bit 3, C 2, E 1, F 0


def _weight(s, h, b):
    return (OWN[s][b] + SPILL[s][b]) * (UPPER if h else 1.0)


def _truth(c, s):
    """Delay (ps) to the pair's first pin at code c: the base, the weights, and the junctions."""
    h = 32 * (c >> 5)
    t = sum(_seg_base(s, h)) + sum(_weight(s, h, b) for b in range(5) if c >> b & 1)
    return t + sum(JN[s][j] * (UPPER if h else 1.0) for j in range(4) if (c >> j) & (c >> (j + 1)) & 1)


def _seg_base(s, h):
    return [x + (480.0 * n / 32 if h else 0.0) for x, n in zip(BASE[s, 0], (16, 8, 4, 2, 2))]


def _seg(c, s):
    h = 32 * (c >> 5)
    g = _seg_base(s, h)
    scale = UPPER if h else 1.0
    for b in range(5):
        if c >> b & 1:
            i = SEG_OF_BIT.index(b)
            g[i] += OWN[s][b] * scale
            g[min(i + 1, 4)] += SPILL[s][b] * scale
    for j in range(4):
        if (c >> j) & (c >> (j + 1)) & 1:
            g[SEG_OF_BIT.index(j)] += JN[s][j] * scale
    return g


def _pin_of(c, s):
    return {"r": (0, 2), "f": (1, 3)}[s][(c // 10) % 2]


def test_strobe_from_taps_known_answers():
    d = F.strobe_from_taps(_taps_figs(_seg, REL, _pin_of))
    for c in range(64):
        for k in range(4):
            s = "r" if k in (0, 2) else "f"
            assert d[c][k] == pytest.approx((_truth(c, s) + REL[k]) * 1e-12, abs=1e-16), (c, k)
    # spot values by hand: code 4 (bit 2 alone) takes its run's gain and the next run's, on pin 1 (falling)
    assert d[4][1] == pytest.approx((sum(BASE["f", 0]) + 41.0 + 2.0) * 1e-12, abs=1e-16)
    # code 3 (bits 1 and 0, junction 0) on pin 2 (rising, 0.9 ps before pin 0); code 24 (bits 4 and 3, junction 3)
    assert d[3][2] == pytest.approx((sum(BASE["r", 0]) + 12.5 + 23.5 + 1.7 - 0.9) * 1e-12, abs=1e-16)
    assert d[24][0] == pytest.approx((sum(BASE["r", 0]) + 92.0 + 176.0 + 0.8) * 1e-12, abs=1e-16)
    # code 48 (bits 5 and 4) on pin 3
    assert d[48][3] == pytest.approx((sum(BASE["f", 0]) + 480.0 + 1.25 * 182.0 - 1.7) * 1e-12, abs=1e-16)
    # the linear line of the deck-log excerpt: every code exact
    d = F.strobe_from_taps(figs_of("model_strobe_taps_log.txt"))
    for c, k in ((0, 0), (2, 1), (37, 3), (62, 2), (63, 0)):
        assert d[c][k] == pytest.approx((1200 + 15 * c + 2 * k) * 1e-12, abs=1e-16), (c, k)


def test_strobe_from_taps_refuses_bad_input():
    good = _taps_figs(_seg, REL, _pin_of)
    F.strobe_from_taps(good)
    for name in ("dly_c0_p3_ps", "pin_c21_f", "dly_c42_r_ps", "tap_c53_f_d14_ps", "tap_c10_r_d8_ps"):
        g = dict(good); del g[name]
        with pytest.raises(F.FitError, match="printed no"):
            F.strobe_from_taps(g)
    g = dict(good); g["tap_c31_r_d12_ps"] = float("nan")
    with pytest.raises(F.FitError):
        F.strobe_from_taps(g)
    g = dict(good); g["pin_c10_r"] = 1.0                   # a rising edge on a falling edge's pin
    with pytest.raises(F.FitError, match="makes pin"):
        F.strobe_from_taps(g)
    g = dict(good); g["tap_c21_f_d12_ps"] = g["tap_c21_f_d14_ps"] + 1.0     # the taps out of order
    with pytest.raises(F.FitError, match="not in order"):
        F.strobe_from_taps(g)
    g = dict(good); g["dly_c0_r_ps"] += 3.0                 # code 0's rising edge and its pin disagree
    with pytest.raises(F.FitError, match="code 0"):
        F.strobe_from_taps(g)
    g = dict(good); g["dly_c42_f_ps"] = g["dly_c32_f_ps"] - 1.0       # the delay falls from code 32 to 42
    for t in F.STROBE_TAPS:
        g[f"tap_c42_f_{t}_ps"] = min(g[f"tap_c42_f_{t}_ps"], g[f"tap_c32_f_{t}_ps"])
    with pytest.raises(F.FitError, match="does not rise"):
        F.strobe_from_taps(g)


def test_vref_parsers():
    a = F.parse_vref(figs_of("model_vref_log.txt"))
    assert a[28] == pytest.approx(0.6 * (0.05 + 0.55 * 28 / 63), abs=1e-7)
    g = figs_of("model_vref_log.txt")
    del g["vref_c63_mv"]
    with pytest.raises(F.FitError):
        F.parse_vref(g)


# ------------------------------------------------------------------------------------------ block decks

def test_taps_trim_levels():
    f = tp_figs()
    assert F.parse_taps(f)[7] == pytest.approx((4.4 + 126) * 1e-3, abs=1e-9)
    assert F.parse_taps(f)[1] == pytest.approx(22.4e-3, abs=1e-9)
    assert F.parse_taps(f)[0] == pytest.approx(-0.6e-3, abs=1e-9)
    del f["tp_v28_d3_th0_mv"]
    with pytest.raises(F.FitError):
        F.parse_taps(f)
    f = tp_figs()
    f["tp_v28_d2_th1_mv"], f["tp_v28_d2_th0_mv"] = f["tp_v28_d2_th0_mv"], f["tp_v28_d2_th1_mv"]
    with pytest.raises(F.FitError, match="no positive tap"):
        F.parse_taps(f)
    f = {f"trim_c{c}_mv": (-2.0 * c if c < 16 else 2.0 * (c - 16)) for c in range(32)}
    t = F.parse_trim(f)
    assert t[5] == pytest.approx(-0.010, abs=1e-9) and t[31] == pytest.approx(0.030, abs=1e-9)
    f["trim_c8_mv"] = 45.5
    with pytest.raises(F.FitError):
        F.parse_trim(f)
    # only the twelve codes are read; the others are composed, with magnitude 15 as measured on each side
    def nonadd(c):
        m, side = c % 16, (1 if c >= 16 else -1)
        lin = sum((2.0, 3.9, 7.7, 15.2)[j] for j in range(4) if (m >> j) & 1)
        return 0.5 + side * (lin * 0.95 if m == 15 else lin)
    g = {f"trim_c{c}_mv": nonadd(c) for c in F.TRIM_BIT_CODES}
    t = F.parse_trim(g)
    assert t[16 + 15] == pytest.approx((0.5 + 0.95 * 28.8) * 1e-3, abs=1e-9)
    assert t[16 + 6] == pytest.approx((0.5 + 0.95 * 11.6) * 1e-3, abs=1e-9)
    assert t[3] == pytest.approx((0.5 - 0.95 * 5.9) * 1e-3, abs=1e-9)
    assert t[0] == pytest.approx(0.5e-3, abs=1e-9) and t[16] == pytest.approx(0.5e-3, abs=1e-9)
    g2 = dict(g)
    g2["trim_c4_mv"] = 1.0                       # a negative-side bit that raises the threshold
    with pytest.raises(F.FitError):
        F.parse_trim(g2)
    g2 = dict(g)
    del g2["trim_c24_mv"]
    with pytest.raises(F.FitError):
        F.parse_trim(g2)
    assert F.parse_levels({"pad_high_mv": 346.3, "pad_low_mv": 0.0}) == pytest.approx((0.0, 0.3463), abs=1e-9)
    with pytest.raises(F.FitError):
        F.parse_levels({"pad_high_mv": 346.3})
    with pytest.raises(F.FitError):
        F.parse_levels({"pad_high_mv": 0.0, "pad_low_mv": 10.0})


RACE_FIGS = {"dt_od0p1_ps": 402.5, "dt_od1_ps": 341.0, "dt_od5_ps": 298.4, "dt_od20_ps": 268.9, "dt_od50_ps": 251.3,
             "tap_fall_ps": 41.7, "table_trim": 15.0}


def test_race_known():
    od, t50, rise = F.parse_race(RACE_FIGS)
    assert od == pytest.approx([0.0001, 0.001, 0.005, 0.020, 0.050], abs=1e-15)
    assert t50 == pytest.approx([402.5e-12, 341.0e-12, 298.4e-12, 268.9e-12, 251.3e-12], abs=1e-16)
    assert rise == pytest.approx(41.7e-12, abs=1e-16)
    # the table as the model takes it: 0.1 mV first, its regenerative law from the first two points
    m = LaneModel(dict(load_params(os.path.join(CASES, "model_params_synthetic.json")),
                       race_overdrive_v=od, race_t50_s=t50, tap_rise_s=rise))
    assert float(m.t50(0.00001)) == pytest.approx(402.5e-12 + 61.5e-12, abs=1e-15)


def test_race_from_the_decks_log():
    # the deck's log as lane.figures reads it: ngspice's own meas lines and the per-trim figures are not the table
    f = figs_of("model_race_log.txt")
    od, t50, rise = F.parse_race(f)
    assert t50 == pytest.approx([402.5e-12, 341.0e-12, 298.4e-12, 268.9e-12, 251.3e-12], abs=1e-16)
    assert rise == pytest.approx(41.7e-12, abs=1e-16) and od[0] == pytest.approx(1e-4, abs=1e-15)
    # a log cut before its table (the deck stopped, or printed "no figure") fails
    text = log_of("model_race_log.txt")
    from lane.runner import figures
    cut = figures(text[:text.index("dt_od5_ps")])
    with pytest.raises(F.FitError):
        F.parse_race(cut)


@pytest.mark.parametrize("name, value", [
    ("dt_od20_ps", 1.0),          # a meas that kept a stale small value
    ("dt_od1_ps", float("nan")),
    ("dt_od50_ps", 290.0),         # later at 50 mV than at 20 mV: rises with the overdrive
    ("dt_od0p1_ps", 330.0),        # 0.1 and 1 mV swapped: earlier at 0.1 mV than at 1 mV
    ("tap_fall_ps", 0.0),
    ("tap_fall_ps", 4000.0),
    ("table_trim", -15.0),         # the row's form with its table at the other trim end: not the fit's form
    ("table_trim", float("nan")),
])
def test_race_refuses_garbled(name, value):
    g = dict(RACE_FIGS)
    g[name] = value
    with pytest.raises(F.FitError):
        F.parse_race(g)


@pytest.mark.parametrize("name", ["dt_od0p1_ps", "dt_od5_ps", "dt_od50_ps", "tap_fall_ps", "table_trim"])
def test_race_refuses_missing(name):
    g = {k: v for k, v in RACE_FIGS.items() if k != name}
    with pytest.raises(F.FitError):
        F.parse_race(g)


def race_sign_figs():
    return {1: figs_of("model_race_sign1_log.txt"), 0: figs_of("model_race_sign0_log.txt")}


def test_race_signs_known():
    # the larger of the two signs at each overdrive: the 1 at 0.1, 1 and 50 mV, the 0 at 5 and 20 mV; the larger fall
    # (the 0's); the same whichever run is given first
    for order in ((1, 0), (0, 1)):
        runs = race_sign_figs()
        m = F.merge_race_signs({k: runs[k] for k in order})
        assert m == pytest.approx({"dt_od0p1_ps": 402.5, "dt_od1_ps": 341.0, "dt_od5_ps": 298.4, "dt_od20_ps": 268.9,
                                   "dt_od50_ps": 251.3, "tap_fall_ps": 44.9, "table_trim": 15.0}, abs=1e-9)
        assert F.parse_race(m)[1] == pytest.approx(F.parse_race(RACE_FIGS)[1], abs=1e-16)
    # the other sign the later one everywhere, and the other the slower fall: the picks follow
    runs = race_sign_figs()
    for n in F.RACE_OD_NAMES:
        runs[1][f"dt1_od{n}_ps"] += 30.0
    runs[1]["tap_fall1_ps"] = 50.2
    m = F.merge_race_signs(runs)
    assert m["dt_od5_ps"] == pytest.approx(327.1, abs=1e-9) and m["dt_od20_ps"] == pytest.approx(292.0, abs=1e-9)
    assert m["dt_od0p1_ps"] == pytest.approx(432.5, abs=1e-9) and m["tap_fall_ps"] == pytest.approx(50.2, abs=1e-9)


@pytest.mark.parametrize("sg, name, value, match", [
    (1, "race_sign", 0.0, "printed race_sign"),          # the two runs swapped (or a run of the other sign)
    (0, "race_sign", 1.0, "printed race_sign"),
    (0, "table_trim", -15.0, "tables at trim"),           # the two signs at other trim ends
    (0, "dt0_od0p1_ps", 420.0, "from 1 to 0.1 mV"),      # the 0's regeneration 82 against 61.5 ps: over 20 %
    (1, "dt1_od0p1_ps", 352.0, "from 1 to 0.1 mV"),      # the 1's 11 against 61.7 ps
    (1, "dt1_od5_ps", 350.0, "do not fall"),             # later at 5 mV than at 1 mV
    (0, "dt0_od50_ps", float("nan"), "not a finite"),
    (0, "tap_fall0_ps", 0.0, "plausible"),
])
def test_race_signs_refuse_garbled(sg, name, value, match):
    runs = race_sign_figs()
    runs[sg][name] = value
    with pytest.raises(F.FitError, match=match):
        F.merge_race_signs(runs)


def test_race_signs_refuse_missing():
    with pytest.raises(F.FitError, match="runs of signs"):
        F.merge_race_signs({1: race_sign_figs()[1]})
    for sg in (1, 0):
        for name in [f"dt{sg}_od{n}_ps" for n in F.RACE_OD_NAMES] + [f"tap_fall{sg}_ps", "race_sign", "table_trim"]:
            runs = race_sign_figs()
            del runs[sg][name]
            with pytest.raises(F.FitError, match=f"printed no {name}"):
                F.merge_race_signs(runs)
    # the combined run's figures are not a sign's run
    with pytest.raises(F.FitError):
        F.merge_race_signs({1: figs_of("model_race_log.txt"), 0: figs_of("model_race_log.txt")})


def test_taps_and_trim_from_their_two_runs():
    whole = tp_figs()
    runs = {k: {n: v for n, v in whole.items() if re.match(r"tp_v(\d+)_d(\d+)_", n) and
                tuple(int(x) for x in re.match(r"tp_v(\d+)_d(\d+)_", n).groups()) in F.TAPS_PARTS[k]}
            for k in (1, 2)}
    assert len(runs[1]) == len(runs[2]) == 24
    runs[1]["e0"], runs[2]["e0"] = 1.8, 0.0            # ngspice's meas lines: not figures of the deck
    assert F.taps_figures(runs) == whole
    assert F.parse_cm(F.taps_figures(runs), 0.001) == F.parse_cm(whole, 0.001)
    # a run that prints the other run's pairs (the deck did not take tapsets) fails, either run
    for k, other in ((1, 2), (2, 1)):
        bad = copy.deepcopy(runs)
        bad[k].update(runs[other])
        with pytest.raises(F.FitError, match=f"run of tapsets {k} printed"):
            F.taps_figures(bad)
    with pytest.raises(F.FitError, match="runs of tapsets"):
        F.taps_figures({1: runs[1]})
    # a pair missing from its own run is missing (parse_cm names it)
    bad = copy.deepcopy(runs)
    del bad[2]["tp_v44_d4_th1_mv"]
    with pytest.raises(F.FitError, match="printed no tp_v44_d4_th1_mv"):
        F.parse_cm(F.taps_figures(bad), 0.0)
    trim = {f"trim_c{c}_mv": (-2.0 * c if c < 16 else 2.0 * (c - 16)) for c in F.TRIM_BIT_CODES}
    tr = {1: {n: v for n, v in trim.items() if int(n[6:-3]) < 16}, 2: {n: v for n, v in trim.items()
                                                                      if int(n[6:-3]) >= 16}}
    assert len(tr[1]) == len(tr[2]) == 6
    assert F.trim_figures(tr) == trim and F.parse_trim(F.trim_figures(tr)) == F.parse_trim(trim)
    bad = copy.deepcopy(tr)
    bad[1]["trim_c24_mv"] = 0.0
    with pytest.raises(F.FitError, match="run of trimside 1 printed trim_c24_mv"):
        F.trim_figures(bad)
    bad = copy.deepcopy(tr)
    del bad[2]["trim_c20_mv"]
    with pytest.raises(F.FitError, match="printed no trim_c20_mv"):
        F.parse_trim(F.trim_figures(bad))


def test_parts_match_their_decks():
    """The fit's parts name the decks' own pairs and codes: benches/model_taps.sp's sixteen (vref code, DFE code)
    pairs, sets 1 and 2 the first eight (tapsets 1 runs ks 0 and 1), sets 3 and 4 the last eight; benches/
    model_trim.sp's twelve codes, the first six the negative side (trimside 1 ends the list at 6); the race deck's
    racesign parameter, which the fit sets."""
    def deck(name):
        with open(os.path.join(HERE, "..", name)) as f:
            return f.read()
    taps = deck(F.TAPS_DECK)
    sv = [int(x) for x in re.search(r"^compose sv values (.*)$", taps, re.M).group(1).split()]
    sd = [int(x) for x in re.search(r"^compose sd values (.*)$", taps, re.M).group(1).split()]
    pairs = list(zip(sv, sd))
    assert tuple(pairs[:8]) == F.TAPS_PARTS[1] and tuple(pairs[8:]) == F.TAPS_PARTS[2]
    assert "if tsets = 1\n  let ks1 = 2\n" in taps and "if tsets = 2\n  let ks = 2\n" in taps
    assert re.search(r"^\.param tapsets = 0$", taps, re.M)
    trim = deck(F.TRIM_DECK)
    clist = [int(x) for x in re.search(r"^compose clist values (.*)$", trim, re.M).group(1).split()]
    assert tuple(clist) == F.TRIM_BIT_CODES and tuple(clist[:6]) == F.TRIM_SIDES[1] and \
        tuple(clist[6:]) == F.TRIM_SIDES[2]
    assert "if tside = 1\n  let i1 = 6\n" in trim and "if tside = 2\n  let i0 = 6\n" in trim
    assert re.search(r"^\.param trimside = 0$", trim, re.M)
    race = deck(F.RACE_DECK)
    assert re.search(r"^\.param racesign = 2$", race, re.M) and re.search(r"^\.param racefit = 0$", race, re.M)


def test_race_reads_only_the_table():
    # the old deck's names (benches/model_race.sp) are not read
    old = {"race_od5_ps": 258.6, "race_od10_ps": 246.2, "race_od20_ps": 231.9, "race_od50_ps": 221.0,
           "race_od100_ps": 217.6, "race_od150_ps": 215.4, "tap_rise_ps": 72.6}
    with pytest.raises(F.FitError):
        F.parse_race(old)


def test_noise_estimate_known():
    s = F.noise_estimate(-3.3311, 19.1039, 25.0)
    kt = 1.380649e-23 * 298.15
    assert s == pytest.approx(math.sqrt(4 * kt / 19.1039e-15) / 3.3311, rel=1e-9, abs=1e-9)
    assert 2.5e-4 < s < 3.0e-4
    # hotter and smaller capacitance: more noise; twice the gain: half
    assert F.noise_estimate(3.3311, 19.1039, 95.0) > s
    assert F.noise_estimate(6.6622, 19.1039, 25.0) == pytest.approx(s / 2, rel=1e-9, abs=1e-9)
    for g, c, t in [(0.0, 19.0, 25.0), (3.3, 0.0, 25.0), (3.3, float("nan"), 25.0), (3.3, 19.0, 500.0)]:
        with pytest.raises(F.FitError):
            F.noise_estimate(g, c, t)
    ap, sv, gain, cint = F.parse_aperture({"aperture_ps": 83.17, "noise_gain": -3.3311, "noise_cint_ff": 19.1039},
                                          25.0)
    assert ap == pytest.approx(83.17e-12, abs=1e-16) and sv == pytest.approx(s, rel=1e-12, abs=1e-12)
    with pytest.raises(F.FitError):
        F.parse_aperture({"noise_gain": -3.3, "noise_cint_ff": 19.0}, 25.0)


# ------------------------------------------------------------------------------------------ wrdata and the pulse

def test_read_wrdata():
    t, w = F.read_wrdata(os.path.join(CASES, "model_wrdata_ok.txt"), ["v(dq)", "v(dqs_c)"])
    assert t[-1] == pytest.approx(3e-11, abs=1e-18) and w["v(dq)"][2] == pytest.approx(1.4e-3, abs=1e-12)
    for name in ("model_wrdata_garbled.txt", "model_wrdata_short.txt", "none.txt"):
        with pytest.raises(F.FitError):
            F.read_wrdata(os.path.join(CASES, name), ["v(dq)"])
    with pytest.raises(F.FitError):
        F.read_wrdata(os.path.join(CASES, "model_wrdata_ok.txt"), ["v(xx)"])


def synthetic_wave(delay=300e-12, kick=0.003, clocks=True, amp=0.2, t_end=None, tail=0.0, tail_ui=40.0, knots=None):
    """A pulse run as benches/model_pulse.sp makes it: DQS crossings at 0.6 ns + k UI + delay, a triangular pulse
    (0 at the crossing, amp at +0.6 UI, 0 at +3 UI) on dq from bit 25's crossing on, and from 3 UI on a tail
    tail exp(-(x - 3) / tail_ui) (x in UI after the crossing), a 2 ns periodic kickback; the record ends at t_end
    (default: pulse_t_end()). knots: [(x, v), ...] in place of the triangle and the tail, a piecewise-linear pulse
    (0 outside the knots)."""
    t_end = F.pulse_t_end() if t_end is None else t_end
    t = np.arange(0, t_end, 2e-12)
    tb = 0.6e-9 + delay
    ph = np.mod(t - tb, 2 * UI)
    dqst = np.where(ph < UI, 0.3, 0.0)
    # linear 60 ps edges centred on the crossings
    for k in range(int(t_end / UI) + 2):
        c = tb + k * UI
        m = np.abs(t - c) < 30e-12
        up = (k % 2 == 0)
        dqst[m] = 0.15 + (0.15 if up else -0.15) * (t[m] - c) / 30e-12
    dqsc = 0.3 - dqst
    tx = 12.6e-9 + delay
    x = (t - tx) / UI
    pulse = np.where((x > 0) & (x <= 0.6), amp * x / 0.6, 0.0) + np.where((x > 0.6) & (x < 3), amp * (3 - x) / 2.4, 0)
    pulse = pulse + np.where(x >= 3, tail * np.exp(-(np.maximum(x, 3) - 3) / tail_ui), 0.0)
    if knots is not None:
        pulse = np.interp(x, [k[0] for k in knots], [k[1] for k in knots], left=0.0, right=0.0)
    dq = 0.001 + kick * np.sin(2 * np.pi * t / 2e-9) + pulse
    ck = np.where(np.mod(t - 1e-9, 2e-9) < 1e-9, 1.8, 0.0) if clocks else np.zeros_like(t)
    return t, dq, dqst, dqsc, ck, tx


def test_pulse_from_wave_known():
    t, dq, a, b, ck, tx = synthetic_wave()
    t0, dt, pv, tcross = F.pulse_from_wave(t, dq, a, b, ck, 1.8)
    assert tcross == pytest.approx(tx, abs=0.2e-12)
    assert t0 == pytest.approx(-UI, abs=1e-18) and dt == pytest.approx(5e-12, abs=1e-18)
    assert len(pv) == 241 * 100 + 1
    pv = np.array(pv)
    i = lambda ui: int(round((ui + 1) * UI / dt))  # noqa: E731
    assert pv[i(0.6)] == pytest.approx(0.2, abs=1e-3)            # the kickback is taken out
    assert pv[i(1.5)] == pytest.approx(0.2 * 1.5 / 2.4, abs=1e-3)
    assert abs(pv[i(-0.5)]) < 1e-3 and abs(pv[i(5.0)]) < 1e-3
    # past 10 ns (PULSE_BACK) after the crossing the baseline is taken whole clock periods further back, before the
    # lone 1's launch: the kickback (3 mV at 2 ns) is still taken out to the window's end
    assert np.abs(pv[i(20.0):]).max() < 1e-6


def test_pulse_from_wave_long_tail_known():
    """A tail of 10 mV decaying over 40 UI: the window (240 UI) holds it to its end, each point at its known value
    (the baseline taken before the launch, where dq has not moved), past PULSE_BACK too."""
    t, dq, a, b, ck, tx = synthetic_wave(tail=0.010, tail_ui=40.0)
    t0, dt, pv, _ = F.pulse_from_wave(t, dq, a, b, ck, 1.8)
    pv = np.array(pv)
    for x in (5.0, 19.0, 21.0, 60.0, 150.0, 239.0):
        assert pv[int(round((x + 1) * UI / dt))] == pytest.approx(0.010 * math.exp(-(x - 3) / 40.0), abs=2e-6)


def test_pulse_from_wave_refuses():
    t, dq, a, b, ck, tx = synthetic_wave(clocks=False)
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t, dq, a, b, ck, 1.8)              # the samplers' clocks did not run
    t, dq, a, b, ck, tx = synthetic_wave(amp=0.005)
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t, dq, a, b, ck, 1.8)              # no pulse
    t, dq, a, b, ck, tx = synthetic_wave()
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t[t < 20e-9], dq[t < 20e-9], a[t < 20e-9], b[t < 20e-9], ck[t < 20e-9], 1.8)
    with pytest.raises(F.FitError, match="before the pulse's memory"):   # the old 17 UI deck's end: too short
        F.pulse_from_wave(t[t < 25.2e-9], dq[t < 25.2e-9], a[t < 25.2e-9], b[t < 25.2e-9], ck[t < 25.2e-9], 1.8)
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t, dq, b, a, ck, 1.8)              # DQS swapped: the crossing at the bit falls


@pytest.mark.parametrize("name, end, want", [("model_pulse.sp", F.pulse_near_t_end, 26.7e-9),
                                              ("model_pulse_far.sp", F.pulse_t_end, 136.7e-9)])
def test_pulse_deck_covers_every_delay_the_fit_takes(name, end, want):
    """benches/model_pulse.sp (the near record) runs to pulse_near_t_end() (26.7 ns: the split and the overlap, 20 UI,
    after a DQS crossing 4 ns after the lone 1's launch, and 0.1 ns), benches/model_pulse_far.sp to pulse_t_end()
    (136.7 ns: the whole 240 UI window after that crossing, and 0.1 ns), each no further than a UI beyond; both launch
    the lone 1 at PULSE_BIT_T (the two share the time axis)."""
    import re
    with open(os.path.join(HERE, "..", "benches", name)) as f:
        deck = f.read()
    tran = re.findall(r"^tran\s+(\S+)\s+(\S+)", deck, re.M)
    assert len(tran) == 1

    def si(x):
        return float(x[:-1]) * {"n": 1e-9, "p": 1e-12}[x[-1]] if x[-1] in "np" else float(x)
    stop = si(tran[0][1])
    assert end() == pytest.approx(want, abs=1e-15)
    assert end() <= stop + 1e-15 < end() + UI
    bit = re.search(r"^vdin din_dq_s 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}", deck, re.M)
    assert 0.5 * (si(bit.group(1)) + si(bit.group(2))) == pytest.approx(F.PULSE_BIT_T, abs=1e-15)


@pytest.mark.parametrize("delay", [1.731e-9, 3.9e-9])
def test_pulse_from_wave_long_link_delay(delay):
    """A link 1.73 ns long (a user's channel, which the deck's old 22 ns end stopped) and one 3.9 ns long: with the
    record to the deck's end the window starts at the measured crossing and holds the whole pulse."""
    t, dq, a, b, ck, tx = synthetic_wave(delay=delay, t_end=F.pulse_t_end())
    t0, dt, pv, tcross = F.pulse_from_wave(t, dq, a, b, ck, 1.8)
    assert tcross == pytest.approx(tx, abs=0.2e-12)
    pv = np.array(pv)
    assert pv[int(round(1.6 * UI / dt))] == pytest.approx(0.2, abs=1e-3)       # the peak, 0.6 UI after the crossing
    assert abs(pv[-1]) < 1e-3


def test_pulse_from_wave_window_follows_the_delay_allowed():
    """With a wider delay window (6 ns) a 5.5 ns link is found: the pulse's peak is looked for up to 2 UI past the
    latest crossing taken, not at a fixed time after the launch."""
    t, dq, a, b, ck, tx = synthetic_wave(delay=5.5e-9, t_end=F.pulse_t_end() + 2e-9)
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t, dq, a, b, ck, 1.8)
    assert F.pulse_from_wave(t, dq, a, b, ck, 1.8, max_delay=6e-9)[3] == pytest.approx(tx, abs=0.2e-12)


def test_pulse_from_wave_record_short_or_delay_too_long():
    # a record that ends early: a 1.731 ns link needs 134.33 ns, the error names it
    t, dq, a, b, ck, tx = synthetic_wave(delay=1.731e-9, t_end=130e-9)
    with pytest.raises(F.FitError, match=r"before the pulse's memory \(134\.33 ns"):
        F.pulse_from_wave(t, dq, a, b, ck, 1.8)
    # a crossing beyond the window that the fit takes (4 ns after the launch) fails, record long enough or not
    t, dq, a, b, ck, tx = synthetic_wave(delay=4.05e-9, t_end=F.pulse_t_end() + 2e-9)
    with pytest.raises(F.FitError):
        F.pulse_from_wave(t, dq, a, b, ck, 1.8)


# ------------------------------------------------------------------------------------------ the whole fit

# the fake pulse run's pulse: knots a whole number of UIs apart (so its cursors add up to the same at every
# instant), a peak of 200 mV 0.4 UI after the crossing and a tail falling linearly from 1.456 mV at 1.4 UI to 0 at
# 201.4 UI: 0.2 + 0.001456 x 201 / 2 = 346.3 mV in all, the fake levels' swing
FAKE_PULSE_KNOTS = [(-0.6, 0.0), (0.4, 0.2), (1.4, 0.001456), (201.4, 0.0)]


class FakeRunner:
    """Stands in for the lane's Runner: known figures per deck, and the pulse run's wrdata file."""

    def __init__(self, folder, figs, fail=None, far_end=None):
        self.folder, self.figs, self.fail, self.vdd = str(folder), figs, fail, 1.8
        self.far_end = far_end      # the far record's end (None: pulse_t_end()), or "missing": no record
        self.ran = []
        self.params = {}

    def run_bench_deck(self, name, deck, params=None):
        self.ran.append(deck)
        if params is not None:
            self.params[name] = dict(params)
        if deck == self.fail:
            raise RuntimeError(f"ngspice run {name} failed")
        d = os.path.join(self.folder, name)
        os.makedirs(d, exist_ok=True)
        if deck == "benches/model_pulse.sp":
            t, dq, a, b, ck, _ = synthetic_wave(knots=FAKE_PULSE_KNOTS, t_end=F.pulse_near_t_end())
            with open(os.path.join(d, "pulse.txt"), "w") as f:
                f.write(" time v(dq) v(dqs_t) v(dqs_c) v(ck0)\n")
                for row in zip(t, dq, a, b, ck):
                    f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
        if deck == "benches/model_pulse_far.sp" and self.far_end != "missing":
            # the far deck: the same pulse on the same time axis, no clocks (no kickback)
            t, dq, _, _, _, _ = synthetic_wave(knots=FAKE_PULSE_KNOTS, kick=0.0, t_end=self.far_end)
            with open(os.path.join(d, "pulse.txt"), "w") as f:
                f.write(" time v(dq)\n")
                for row in zip(t, dq):
                    f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
        log = self.figs.get(deck, {})
        # the decks that the fit runs in parts print their part's figures alone, as the decks do
        if deck == F.RACE_DECK and isinstance(log, dict) and "sign1" in log:
            log = log[f"sign{(params or {}).get('racesign', 2)}"]
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(log if isinstance(log, str) else "")
        if isinstance(log, str):
            from lane.runner import figures
            out = figures(log)
        else:
            out = dict(log)
        part = (params or {}).get({F.TAPS_DECK: "tapsets", F.TRIM_DECK: "trimside"}.get(deck, ""), 0)
        if deck == F.TAPS_DECK and part:
            keep = {f"tp_v{v}_d{c}_" for v, c in F.TAPS_PARTS[part]}
            out = {k: v for k, v in out.items()
                   if not k.startswith("tp_") or re.match(r"tp_v\d+_d\d+_", k).group(0) in keep}
        if deck == F.TRIM_DECK and part:
            keep = {f"trim_c{c}_mv" for c in F.TRIM_SIDES[part]}
            out = {k: v for k, v in out.items() if not k.startswith("trim_c") or k in keep}
        return out


def known_figs():
    return {
        "benches/model_strobe.sp": log_of("model_strobe_taps_log.txt"),
        "benches/model_trim.sp": {f"trim_c{c}_mv": (-2.0 * c if c < 16 else 2.0 * (c - 16)) for c in range(32)},
        "benches/model_pulse.sp": {},
        "benches/model_pulse_far.sp": {},
        "benches/sampler_race.sp": {"sign1": log_of("model_race_sign1_log.txt"),
                                    "sign0": log_of("model_race_sign0_log.txt")},
        "benches/model_aperture.sp": {"aperture_ps": 83.17, "noise_gain": -3.3311, "noise_cint_ff": 19.1039},
        "benches/model_vref.sp": log_of("model_vref_log.txt"),
        "benches/model_levels.sp": {"pad_high_mv": 346.3, "pad_low_mv": 0.0},
        "benches/model_taps.sp": tp_figs(),
    }


def cm_tap_mv(c):
    # 76.4 mV at code 28 (DFE code 4's tap there: the taps rise with the code, as the budget requires), twice as much
    # at code 84 (beyond the table)
    return 76.4 * (0.5 + c / 56.0)


def cm_mid_mv(c):
    return -2.0 + 0.05 * c


def tp_figs():
    """benches/model_taps.sp's figures: at vref code 28, DFE code d's tap 4.4 + 18 d mV for d = 1..7 and -0.6 mV at
    code 0 (the DFE off: zero within the bisection), mid-point -1 mV; at DFE code 4, the vref codes of the
    common-mode table with cm_tap_mv and cm_mid_mv."""
    out = {}

    def pair(v, d, mid, tap):
        out[f"tp_v{v}_d{d}_vref_mv"] = 5.2 * (6 + v)
        out[f"tp_v{v}_d{d}_th1_mv"] = mid + tap / 2
        out[f"tp_v{v}_d{d}_th0_mv"] = mid - tap / 2

    for d in range(8):
        if d != 4:
            pair(28, d, -1.0, 4.4 + 18 * d if d else -0.6)
    for c in F.CM_CODES:
        pair(c, 4, cm_mid_mv(c), cm_tap_mv(c))
    return out


@pytest.mark.parametrize("tap0_mv, ok", [(-0.6, True), (1.9, True), (-1.9, True), (2.1, False), (-2.1, False),
                                         (4.4, False)])
def test_taps_code_0_is_the_dfe_off(tap0_mv, ok):
    # code 0 has no unit on: its tap must be zero within model/budget.py's TAP0_BOUND_V (2 mV), of either sign
    f = tp_figs()
    f["tp_v28_d0_th1_mv"], f["tp_v28_d0_th0_mv"] = -1.0 + tap0_mv / 2, -1.0 - tap0_mv / 2
    if ok:
        assert F.parse_taps(f)[0] == pytest.approx(tap0_mv * 1e-3, abs=1e-9)
        assert F.parse_mids(f, 0.0)[0] == pytest.approx(-1.0e-3, abs=1e-12)
    else:
        with pytest.raises(F.FitError, match="DFE off"):
            F.parse_taps(f)


def test_taps_code_1_must_be_positive():
    f = tp_figs()
    f["tp_v28_d1_th1_mv"], f["tp_v28_d1_th0_mv"] = -1.1, -0.9          # -0.2 mV: code 1 has no tap
    with pytest.raises(F.FitError, match="no positive tap"):
        F.parse_taps(f)


def test_cm_known_answer():
    scale, off = F.parse_cm(tp_figs(), 0.001)
    assert len(scale) == len(off) == 64
    assert scale[28] == pytest.approx(1.0, abs=1e-12)
    assert scale[4] == pytest.approx(cm_tap_mv(4) / cm_tap_mv(28), abs=1e-9)
    assert scale[52] == pytest.approx(cm_tap_mv(52) / cm_tap_mv(28), abs=1e-9)
    # between measured codes: linear; beyond them: the nearest measured value
    assert scale[8] == pytest.approx(0.5 * (scale[4] + scale[12]), abs=1e-12)
    assert scale[0] == scale[4] and scale[63] == scale[52]
    # the offset left after the DFE's mid-point shift at code 28, scaled by the tap's scale, is taken out
    def rest(c):
        return (cm_mid_mv(c) * 1e-3 - 0.001) - (cm_mid_mv(28) * 1e-3 - 0.001) * cm_tap_mv(c) / cm_tap_mv(28)
    assert off[28] == pytest.approx(0.0, abs=1e-12)
    assert off[44] == pytest.approx(rest(44), abs=1e-12) and off[4] == pytest.approx(rest(4), abs=1e-12)
    assert abs(rest(4)) > 1e-3            # a case where the rest is not 0
    assert off[48] == pytest.approx(0.5 * (rest(44) + rest(52)), abs=1e-12)
    assert off[0] == off[4]


def test_mids_known_answer():
    m = F.parse_mids(tp_figs(), 0.0005)
    assert len(m) == 8
    assert m[2] == pytest.approx(-1.0e-3 - 0.0005, abs=1e-12)
    assert m[4] == pytest.approx(cm_mid_mv(28) * 1e-3 - 0.0005, abs=1e-12)
    f = tp_figs()
    del f["tp_v28_d6_th1_mv"]
    with pytest.raises(F.FitError):
        F.parse_mids(f, 0.0)


def test_cm_refuses_a_tap_of_the_wrong_sign_and_garbled_figures():
    figs = tp_figs()
    figs["tp_v40_d4_th1_mv"], figs["tp_v40_d4_th0_mv"] = figs["tp_v40_d4_th0_mv"], figs["tp_v40_d4_th1_mv"]
    with pytest.raises(F.FitError, match="no positive tap"):
        F.parse_cm(figs, 0.0)
    figs = tp_figs()
    figs["tp_v12_d4_th0_mv"] = float("nan")
    with pytest.raises(F.FitError):
        F.parse_cm(figs, 0.0)
    figs = tp_figs()
    figs["tp_v4_d4_th1_mv"] = 400.0          # beyond the deck's window: not plausible
    with pytest.raises(F.FitError):
        F.parse_cm(figs, 0.0)


TAPS_RUNS = {True: {"model_fit_taps_a": {"tapsets": 1}, "model_fit_taps_b": {"tapsets": 2}}, False: {}}


@pytest.mark.parametrize("split", [False, True])
def test_fit_on_known_figures(tmp_path, monkeypatch, split):
    monkeypatch.setattr(F, "TAPS_SPLIT", split)
    r = FakeRunner(tmp_path, known_figs())
    p = F.fit(r, 25.0, "tt")
    # the trim and the race each in two runs, the taps in two (split) or one, every other deck once
    twice = (F.TAPS_DECK, F.TRIM_DECK, F.RACE_DECK) if split else (F.TRIM_DECK, F.RACE_DECK)
    assert sorted(r.ran) == sorted(list(known_figs()) + list(twice))
    # the race deck in its fit form (racefit = 1), each sign its own run, at the vref code that the memoryless model
    # predicts for the training (its centre rule at the budget's DFE code); the taps' two halves and the trim's two
    # sides; every other deck as it stands
    want_v, want_dfe = F.predict_trained_vref(p)
    assert r.params == {"model_fit_race_s1": {"racefit": 1, "vcode": want_v, "racesign": 1},
                        "model_fit_race_s0": {"racefit": 1, "vcode": want_v, "racesign": 0},
                        "model_fit_trim_n": {"trimside": 1}, "model_fit_trim_p": {"trimside": 2}, **TAPS_RUNS[split]}
    assert p["figures"]["race_vref_code"] == want_v and p["figures"]["race_predicted_dfe_code"] == want_dfe
    q = dict(p, **F.RACE_PLACEHOLDER)
    m = LaneModel(q, race=False)
    assert want_v == m.centre(m.margin_map(want_dfe, m.expected_trims()))[0]
    assert "vref at code %d" % want_v in p["sources"]["race_t50_s"]
    # the race deck's two runs come last, after the others (their vref comes from them)
    assert r.ran[-2:] == [F.RACE_DECK] * 2 and F.RACE_DECK not in r.ran[:-2]
    assert p["corner"] == "tt" and p["dfe_tap_v"][1] == pytest.approx(0.0224, abs=1e-9)
    assert p["dfe_tap_v"][0] == pytest.approx(-0.0006, abs=1e-9)
    assert p["race_overdrive_v"][0] == pytest.approx(0.0001, abs=1e-15)
    # the larger of the two signs' runs: 402.5 ps of the 1 at 0.1 mV, 298.4 ps of the 0 at 5 mV, the 0's 44.9 ps fall
    assert p["race_t50_s"] == pytest.approx([402.5e-12, 341.0e-12, 298.4e-12, 268.9e-12, 251.3e-12], abs=1e-16)
    assert p["tap_rise_s"] == pytest.approx(44.9e-12, abs=1e-16)
    assert "benches/sampler_race.sp" in p["sources"]["race_t50_s"]
    assert p["dfe_tap_v"][4] == pytest.approx(cm_tap_mv(28) * 1e-3, abs=1e-9)
    assert p["strobe_delay_s"][2][1] == pytest.approx(1232e-12, abs=1e-16)
    assert p["aperture_s"] == pytest.approx(83.17e-12, abs=1e-16)
    assert p["high_v"] == pytest.approx(0.3463, abs=1e-9) and p["offset_v"] == [0.0] * 4
    assert max(p["pulse_v"]) == pytest.approx(0.2, abs=2e-3)
    assert p["cm_tap_scale"][28] == pytest.approx(1.0, abs=1e-12)
    assert p["cm_offset_v"][28] == pytest.approx(0.0, abs=1e-12)
    assert p["dfe_mid_v"][4] == pytest.approx(cm_mid_mv(28) * 1e-3 - p["trim_shift_v"][16], abs=1e-12)
    assert p["dfe_mid_v"][1] == pytest.approx(-1.0e-3 - p["trim_shift_v"][16], abs=1e-12)
    assert "fit_cpu_s" not in p["figures"]          # the stand-in runner keeps no CPU times
    assert abs(p["figures"]["far_tail_min_mv"]) < 0.01 and abs(p["figures"]["far_tail_max_mv"]) < 0.01
    LaneModel(p)      # a usable parameter set
    r2 = FakeRunner(tmp_path / "cpu", known_figs())
    runs = ("taps_a", "taps_b") if split else ("taps",)
    runs += ("strobe", "trim_n", "trim_p", "pulse", "pulse_far", "race_s1", "race_s0", "aperture", "vref", "levels")
    r2.cpu = {f"model_fit_{k}": 10.0 + i for i, k in enumerate(runs)}
    n = len(runs)
    assert F.fit(r2, 25.0, "tt")["figures"]["fit_cpu_s"] == pytest.approx(10.0 * n + n * (n - 1) / 2, abs=1e-9)
    r3 = FakeRunner(tmp_path / "cpu3", known_figs())
    r3.cpu = dict(r2.cpu)
    del r3.cpu["model_fit_race_s0"]                     # a run's time missing: no total rather than a short one
    assert "fit_cpu_s" not in F.fit(r3, 25.0, "tt")["figures"]





def test_fit_corner_names(tmp_path):
    # the kit's skewed sections sf and fs (make strobe-corners) fit as the signed corners do, and the name is kept;
    # a corner that is none of them fails before any run
    p = F.fit(FakeRunner(tmp_path / "sf", known_figs()), 25.0, "sf")
    assert p["corner"] == "sf" and p["dfe_tap_v"][1] == pytest.approx(0.0224, abs=1e-9)
    for bad in ("xx", "SF", "", None):
        r = FakeRunner(tmp_path / f"bad{bad}", known_figs())
        with pytest.raises(F.FitError, match="corner"):
            F.fit(r, 25.0, bad)
        assert r.ran == []


@pytest.mark.parametrize("deck", ["benches/model_taps.sp", "benches/model_pulse.sp", "benches/model_trim.sp",
                                  "benches/sampler_race.sp"])
def test_fit_failed_run_raises(tmp_path, deck):
    with pytest.raises(RuntimeError):
        F.fit(FakeRunner(tmp_path, known_figs(), fail=deck), 25.0, "tt")


@pytest.mark.parametrize("deck, name, sg", [("benches/sampler_race.sp", "dt1_od0p1_ps", "sign1"),
                                            ("benches/sampler_race.sp", "dt0_od50_ps", "sign0"),
                                            ("benches/sampler_race.sp", "tap_fall0_ps", "sign0"),
                                            ("benches/sampler_race.sp", "race_sign", "sign0"),
                                            ("benches/sampler_race.sp", "table_trim", "sign1"),
                                            ("benches/model_aperture.sp", "noise_cint_ff", None),
                                            ("benches/model_levels.sp", "pad_low_mv", None),
                                            ("benches/model_taps.sp", "tp_v28_d7_th1_mv", None),
                                            ("benches/model_taps.sp", "tp_v40_d4_th0_mv", None),
                                            ("benches/model_trim.sp", "trim_c15_mv", None),
                                            ("benches/model_trim.sp", "trim_c17_mv", None)])
def test_fit_missing_figure_raises(tmp_path, deck, name, sg):
    from lane.runner import figures
    figs = known_figs()
    if sg is not None:
        got = figures(figs[deck][sg])
        assert name in got
        figs[deck][sg] = "\n".join(f"{k} = {v}" for k, v in got.items() if k != name)
    else:
        got = figs[deck] if isinstance(figs[deck], dict) else figures(figs[deck])
        assert name in got
        figs[deck] = {k: v for k, v in got.items() if k != name}
    with pytest.raises(F.FitError):
        F.fit(FakeRunner(tmp_path, figs), 25.0, "tt")


# ------------------------------------------------------------------------------------------ stage figures

SYNTH = os.path.join(CASES, "model_params_synthetic.json")


def test_timing_margin_known():
    e = {"left_s": -100e-12, "right_s": 150e-12, "width_ui": 0.5}
    m = S.timing_margin_ui(e, 5e-12, UI)
    # 1e-12 where one tail alone is 1e-12: Q^-1(1e-12) = 7.034 sigma from each edge
    assert m == pytest.approx((250e-12 - 2 * 7.0345 * 5e-12) / UI, abs=2e-4)
    assert S.timing_margin_ui(e, 0.0, UI) == 0.5
    assert S.timing_margin_ui(e, 30e-12, UI) == 0.0         # 14 sigma wider than the eye
    x, ber = S.bathtub(e, 5e-12, UI)
    assert ber.min() < 1e-12 and ber[0] == pytest.approx(1.0, abs=1e-9) and ber[-1] == pytest.approx(1.0, abs=1e-9)
    # 3 sigma inside either edge: Q(3) = 1.35e-3
    for xe in (-100e-12 + 15e-12, 150e-12 - 15e-12):
        assert float(np.interp(xe, x, ber)) == pytest.approx(1.35e-3, rel=0.05, abs=1e-5)


def test_stage_timing_margin_on_the_common_window():
    # sampler 2 clocks 40 ps late: the eye width and the 1e-12 timing margin are the four samplers' common window,
    # 0.08 UI narrower than any sampler's own
    p = load_params(SYNTH)
    for row in p["strobe_delay_s"]:
        row[2] += 40e-12
    codes = {"vref": 30, "dly": 0, "dfe": 3, "trim": [16, 16, 16, 16]}
    f = S.stage_figures(p, codes)["figures"]
    own = min(f[f"eye_width_s{k}_ui"] for k in range(4))
    assert f["eye_width_ui"] < own - 0.07
    assert f["margin_ui_1e12"] == pytest.approx(f["eye_width_ui"] - 2 * 7.0345 * 5e-12 / UI, abs=2e-3)


def test_stage_figures_on_synthetic():
    p = load_params(SYNTH)
    codes = S.model_centre_codes(p, 3)
    assert codes["trim"] == [1, 19, 16, 5]
    out = S.stage_figures(p, codes)
    f = out["figures"]
    e = LaneModel(p).eye(codes["vref"], codes["dly"], 3, codes["trim"])
    assert f["eye_height_mv"] == pytest.approx(e["height_v"] * 1e3, abs=1e-9)
    assert f["margin_mv_1e12"] == pytest.approx(f["eye_height_mv"] - 2 * 7.03 * 1.0, abs=1e-9)   # 1 mV rms
    assert f["margin_ui_1e12"] == pytest.approx(f["eye_width_ui"] - 2 * 7.0345 * 5e-12 / UI, abs=2e-3)
    assert f["eye_height_ideal_mv"] >= f["eye_height_mv"] - 1e-9
    pe = out["predicted_edges"]
    col = np.array(out["map"])[:, codes["dly"]]
    assert col[pe["low_code"]] and col[pe["high_code"]]
    assert not col[pe["low_code"] - 1] and not col[pe["high_code"] + 1]
    assert pe["margin_mv"] == pytest.approx((p["vref_v"][pe["high_code"]] - p["vref_v"][pe["low_code"]]) * 1e3,
                                            abs=1e-9)
    assert all(isinstance(v, float) for v in f.values())


def test_passing_edges():
    col = [False] * 64
    for i in list(range(5, 9)) + list(range(20, 31)):
        col[i] = True
    v = [0.01 * i for i in range(64)]
    assert S.passing_edges(col, v, 7)[:2] == (5, 8)
    assert S.passing_edges(col, v, 40)[:2] == (20, 30)      # vref outside: the longest run
    with pytest.raises(ModelError):
        S.passing_edges([False] * 64, v, 3)


def test_stage_needs_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ModelError):
        S.run_stage(FakeRunner(tmp_path, known_figs()), str(tmp_path / "stage"), lambda *a: {})


# ------------------------------------------------------------------------------------------ model_taps.sp's search

TAPS_PAIRS = [(28, d) for d in range(8)] + [(v, 4) for v in (4, 8, 12, 20, 36, 40, 44, 52)]
TAPS_GRID_MV = 240.0 / 512      # the wide window's bracket: every window's last bracket lies on this grid


def _taps_stand_in(tmp_path, tap_mv, mid_mv, tapsets=0):
    """benches/model_taps.sp's own .control section and data source run by ngspice on a stand-in circuit: sampler k's
    decision (o{k}p at the deck's instants) is 1 when its trial level (dq in its trial's interval, less its vref) is
    above a known threshold,
    mid + tap / 2 after a 1 and mid - tap / 2 after a 0, tap and mid given as parameter expressions of the sampler's
    vref code vc and DFE code dc (mV); tapsets: the deck's parameter of that name (which sets the run makes), its
    other parameters (tap4guess, mid4guess) at the deck's own values. Returns (the printed figures, the number of
    transients, the log)."""
    import shutil
    import subprocess
    from lane.runner import figures
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    with open(os.path.join(os.path.dirname(HERE), "benches", "model_taps.sp")) as f:
        deck = f.read()
    ctl = deck[deck.index("\n.control\n") + 1:]
    import re
    guess = {k: re.search(rf"^\.param {k} = (\S+)$", deck, re.M).group(1) for k in ("tap4guess", "mid4guess")}
    lines = ["* model_taps.sp's search on a stand-in", ".param vdd = 1.8 vddq = 0.6", ".csparam vh = {vdd/2}",
             f".csparam tsets = {tapsets}", f".csparam tap4g = {{{guess['tap4guess']}/1000}}",
             f".csparam mid4g = {{{guess['mid4guess']}/1000}}"]
    for k in range(4):
        lines += [f".param vc{k} = 28 dc{k} = 0 vr{k} = 0 y{k}a1 = 0 y{k}a0 = 0"]
        t = tap_mv.replace("vc", f"vc{k}").replace("dc", f"dc{k}")
        m = mid_mv.replace("vc", f"vc{k}").replace("dc", f"dc{k}")
        lines += [f".param t{k}a1 = {{1e-3 * (({m}) + ({t}) / 2)}} t{k}a0 = {{1e-3 * (({m}) - ({t}) / 2)}}",
                  f"vrs{k} vrs{k} 0 {{vddq * (6 + vc{k}) / 115}}", f"rth{k} vrs{k} vref{k} 1k", f"cv{k} vref{k} 0 1p"]
    # the deck's own data source (its trial levels are set by an alter of its pwl vector, each step), and for each
    # sampler and trial a hold node that takes dq's mean over the trial's interval (a B current source into 1 F);
    # the deck reads o0p at 9.1 ns (after a 0; its trial 8.4 .. 8.85 ns) and 11.1 ns (after a 1; from 10.4 ns), o1p at
    # 3.6 (1; 2.9 ns) and 5.6 (0; 4.9 ns), o2p at 8.1 (1; 7.4 ns) and 10.1 (0; 9.4 ns), o3p at 4.6 (0; 3.9 ns) and
    # 6.6 (1; 5.9 ns)
    src = re.search(r"^vdq dq0 0 pwl\(.*?\)\n", deck, re.M | re.S).group(0)
    lines += [src.rstrip("\n"), "rdq dq0 dq 24"]
    for k, (first, then, t_sw, t_first, t_then) in enumerate((("a0", "a1", "10n", 8.4, 10.4),
                                                              ("a1", "a0", "4.6n", 2.9, 4.9),
                                                              ("a1", "a0", "9.1n", 7.4, 9.4),
                                                              ("a0", "a1", "5.6n", 3.9, 5.9))):
        for which, t0 in (("f", t_first), ("t", t_then)):
            lines += [f"bh{which}{k} 0 h{which}{k} i = (time > {t0 + 0.1:.2f}n && time < {t0 + 0.4:.2f}n) ? "
                      f"v(dq) / 0.3n : 0", f"ch{which}{k} h{which}{k} 0 1", f"rh{which}{k} h{which}{k} 0 1e15"]
        lines += [f"bo{k} o{k}p 0 v = time < {t_sw} ? (v(hf{k}) - v(vref{k}) > {{t{k}{first}}} ? {{vdd}} : 0) : "
                  f"(v(ht{k}) - v(vref{k}) > {{t{k}{then}}} ? {{vdd}} : 0)", f"ro{k} o{k}p 0 1k"]
    (tmp_path / "taps.sp").write_text("\n".join(lines) + "\n" + ctl)
    res = subprocess.run(["ngspice", "-b", "taps.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = res.stdout + res.stderr
    if res.returncode != 0:
        raise RuntimeError(f"ngspice exited with {res.returncode}: {log[-2000:]}")
    return figures(log), log.count("Initial Transient Solution"), log


def _grid_cell_mv(th_mv):
    k = math.floor((th_mv + 120.0) / TAPS_GRID_MV)
    return -120.0 + (k + 0.5) * TAPS_GRID_MV


TAPS_CASES = {
    # about the extracted sampler at ss: 19.5 mV a code, the tap falling at low vref, the mid-point up with bit 2
    "ss-like": ("19.5 * dc * (0.62 + 0.016 * (vc - 4) + 0.0002 * (vc - 4) * (vc - 4))",
                "(dc > 3.5 ? 2.3 : -0.9 * dc) + 0.3 * sin(vc)",
                lambda v, d: 19.5 * d * (0.62 + 0.016 * (v - 4) + 0.0002 * (v - 4) ** 2),
                lambda v, d: (2.3 if d > 3.5 else -0.9 * d) + 0.3 * math.sin(v)),
    # the mid-point 20 mV up from code 4
    "mid-up": ("19.5 * dc * (0.62 + 0.016 * (vc - 4))", "(dc > 3.5 ? 20.1 : -0.9 * dc)",
               lambda v, d: 19.5 * d * (0.62 + 0.016 * (v - 4)), lambda v, d: 20.1 if d > 3.5 else -0.9 * d),
    # a tap three times as steep over vref
    "steep": ("19.5 * dc * (0.3 + 0.04 * (vc - 4))", "1.1", lambda v, d: 19.5 * d * (0.3 + 0.04 * (v - 4)),
              lambda v, d: 1.1),
    # as steep, and the mid-point 40 mV up below vref code 24
    "steep-low-up": ("19.5 * dc * (0.3 + 0.04 * (vc - 4))", "(vc < 24 ? 40 : 1.1)",
                     lambda v, d: 19.5 * d * (0.3 + 0.04 * (v - 4)), lambda v, d: 40.0 if v < 24 else 1.1),
    # the tap bending up above vref code 30
    "bend": ("19.5 * dc * (0.62 + 0.016 * (vc - 4) + (vc > 30 ? 0.05 * (vc - 30) : 0))", "1.1",
             lambda v, d: 19.5 * d * (0.62 + 0.016 * (v - 4) + (0.05 * (v - 30) if v > 30 else 0.0)),
             lambda v, d: 1.1),
}


@pytest.mark.parametrize("case, tapsets, transients, wide_sets", [
    # the whole deck (tapsets 0, one chain: set 3 about set 2's code 4, set 4 about the line over set 3 and it)
    ("ss-like", 0, 7 + 6 + 6 + 6, ()),
    ("mid-up", 0, 7 + 6 + 9 + 6 + 6, (1,)),          # set 2's prediction misses: its thresholds over the wide window
    ("steep", 0, 7 + 6 + 6 + 9 + 6, (2,)),           # set 3 (ks 2) misses
    # the fit's run of sets 3 and 4 (tapsets 2: set 3 about its own guesses, set 4 about set 3's line and mid-points)
    ("ss-like", 2, 7 + 7, ()),
    ("mid-up", 2, 7 + 7, ()),                        # 20 mV within set 3's 60 mV windows
    ("steep", 2, 7 + 7, ()),
    ("steep-low-up", 2, 7 + 9 + 7 + 9, (2, 3)),      # set 3 misses its guesses, set 4 its mid-points
    ("bend", 2, 7 + 7 + 9, (3,)),                    # set 3's line misses set 4 alone
    # the fit's run of sets 1 and 2 (tapsets 1)
    ("ss-like", 1, 7 + 6, ()),
    ("mid-up", 1, 7 + 6 + 9, (1,)),
])
def test_taps_search_known(tmp_path, case, tapsets, transients, wide_sets):
    """Every printed threshold is the 0.47 mV grid cell that holds the known threshold (what the wide bisection of
    9 steps over +-120 mV gives), the vrefs are the ladder's, and the count of transients is the windows' steps plus
    9 for each set whose prediction missed; a run of part of the deck prints its own sets' pairs alone."""
    tap, mid, tap_py, mid_py = TAPS_CASES[case]
    figs, n, log = _taps_stand_in(tmp_path, tap, mid, tapsets)
    assert n == transients
    sets = {0: range(4), 1: (0, 1), 2: (2, 3)}[tapsets]
    for ks in range(4):
        assert (f"model_taps: set {ks}, a bracket" in log) == (ks in wide_sets)
    for i, (v, d) in enumerate(TAPS_PAIRS):
        if i // 4 not in sets:
            assert not any(k.startswith(f"tp_v{v}_d{d}_") for k in figs)
            continue
        t, m = tap_py(v, d), mid_py(v, d)
        assert figs[f"tp_v{v}_d{d}_vref_mv"] == pytest.approx(600.0 * (6 + v) / 115, abs=1e-3)
        assert figs[f"tp_v{v}_d{d}_th1_mv"] == pytest.approx(_grid_cell_mv(m + t / 2), abs=1e-3)
        assert figs[f"tp_v{v}_d{d}_th0_mv"] == pytest.approx(_grid_cell_mv(m - t / 2), abs=1e-3)


@pytest.mark.parametrize("tapsets, sets, transients", [(1, (0, 1), 7 + 6), (2, (2, 3), 7 + 7)])
def test_taps_search_halves(tmp_path, tapsets, sets, transients):
    """The fit's two runs of the deck (tapsets 1: sets 1 and 2; 2: sets 3 and 4): each prints its own sets' figures
    alone, the same as the whole deck's (tapsets 0), in its own count of transients."""
    tap, mid = "19.5 * dc * (0.62 + 0.016 * (vc - 4) + 0.0002 * (vc - 4) * (vc - 4))", "(dc > 3.5 ? 2.3 : -0.9 * dc)"
    (tmp_path / "whole").mkdir()
    (tmp_path / "part").mkdir()
    whole, n_whole, _ = _taps_stand_in(tmp_path / "whole", tap, mid)
    part, n, _ = _taps_stand_in(tmp_path / "part", tap, mid, tapsets)
    assert n_whole == 7 + 6 + 6 + 6 and n == transients
    mine = {f"tp_v{v}_d{d}_{q}_mv" for i, (v, d) in enumerate(TAPS_PAIRS) if i // 4 in sets
            for q in ("vref", "th1", "th0")}
    assert {k for k in part if k.startswith("tp_")} == mine and len(mine) == 24
    assert all(part[k] == whole[k] for k in mine)


@pytest.mark.parametrize("tapsets", [3, -1, 1.5])
def test_taps_search_refuses_another_tapsets(tmp_path, tapsets):
    # no set is run and no figure printed: ngspice, with no analysis made, exits with an error (the Runner raises)
    with pytest.raises(RuntimeError, match=f"tapsets {tapsets:g} is not 0, 1 or 2, no figure") as e:
        _taps_stand_in(tmp_path, "19.5 * dc", "1.1", tapsets)
    assert "tp_v" not in str(e.value) and "+-120 mV window" not in str(e.value)


def test_taps_search_beyond_the_wide_window(tmp_path):
    """A threshold beyond +-120 mV (after a 1 at DFE code 7: 3.3 + 120.75 mV) is not measured: no figure at all."""
    figs, _, log = _taps_stand_in(tmp_path, "34.5 * dc", "3.3")
    assert not any(k.startswith("tp_") for k in figs)
    assert "stayed at an end of its +-120 mV window, no figure" in log


# ------------------------------------------------------------------------------------------ the far tail

def rc_pulse(amp, tau_ui, dt=5e-12):
    """A linear channel's pulse on the fit's window (1 UI before to 240 UI after the bit): the step
    amp (1 - exp(-t / tau)) less the same step a UI later. Its cursors sum to amp at every instant; the part beyond
    the window at instant s (0 < s < UI) is amp exp(-(s + 239 UI) / tau), the step's shortfall 239 UI after s."""
    t = F.PULSE_SPAN[0] * UI + dt * np.arange(int(round((F.PULSE_SPAN[1] - F.PULSE_SPAN[0]) * UI / dt)) + 1)
    step = lambda x: np.where(x > 0, amp * (1 - np.exp(-np.maximum(x, 0) / (tau_ui * UI))), 0.0)  # noqa: E731
    return F.PULSE_SPAN[0] * UI, dt, list(step(t) - step(t - UI))


def test_far_tail_known_answer():
    t0, dt, pv = rc_pulse(0.3, 37.36)
    out = F.check_far_tail(t0, dt, pv, 0.01, 0.31)
    lo, hi = out["far_min"], out["far_max"]
    # the exponential tail extrapolated from the window's last 40 UI: the largest at the UI's start (0 .. 5 ps: 239 UI
    # of the step left, within 0.15 uV), the smallest at its end
    assert hi == pytest.approx(0.3 * math.exp(-239 / 37.36), abs=2e-7)
    assert lo == pytest.approx(0.3 * math.exp(-(495e-12 / UI + 239) / 37.36), abs=1e-8)   # 0.49 mV at 495 ps
    assert 0.45e-3 < lo < hi < 0.55e-3
    # the window's cursors and the far tail add up to the swing
    assert abs(out["dc_min"]) < 1e-7 and abs(out["dc_max"]) < 1e-7


def test_far_tail_refused():
    t0, dt, pv = rc_pulse(0.3, 47.7)         # 2 mV beyond the window: the window too short for this channel
    with pytest.raises(F.FitError, match="far tail beyond"):
        F.check_far_tail(t0, dt, pv, 0.01, 0.31)
    t0, dt, pv = rc_pulse(-0.3, 47.7)        # the same with the other sign (a pulse below low_v)
    with pytest.raises(F.FitError, match="far tail beyond"):
        F.check_far_tail(t0, dt, pv, 0.31, 0.01)
    t0, dt, pv = rc_pulse(-0.3, 20.0)
    assert -3e-6 < F.check_far_tail(t0, dt, pv, 0.31, 0.01)["far_min"] < 0
    t0, dt, pv = rc_pulse(0.3, 20.0)         # no tail left (1.9 uV); the swing 5 mV off the pulse's sum, either way,
    out = F.check_far_tail(t0, dt, pv, 0.01, 0.31)     # is within 3 % of it; 12 mV is not
    assert 0 < out["far_max"] < 3e-6
    for hi, ok in ((0.315, True), (0.305, True), (0.322, False), (0.298, False)):
        if ok:
            assert F.check_far_tail(t0, dt, pv, 0.01, hi)["dc_min"] == pytest.approx(hi - 0.31, abs=1e-5)
        else:
            with pytest.raises(F.FitError, match="DC swing"):
                F.check_far_tail(t0, dt, pv, 0.01, hi)
    # a tail that does not decay over the window's last 40 UI (a step left in the record), or of two signs
    bad = list(np.array(pv) + np.where(np.arange(len(pv)) > len(pv) - 3000, 1e-4, 0.0))
    with pytest.raises(F.FitError, match="do not decay"):
        F.check_far_tail(t0, dt, bad, 0.01, 0.31)
    bad = list(np.array(pv) + np.where(np.arange(len(pv)) > len(pv) - 4001, -1e-4, 2e-4))
    with pytest.raises(F.FitError, match="do not decay"):
        F.check_far_tail(t0, dt, bad, 0.01, 0.31)
    pv[100] = float("nan")
    with pytest.raises(F.FitError):
        F.check_far_tail(t0, dt, pv, 0.01, 0.31)


class CpuRunner(FakeRunner):
    """The stand-in runner with the Runner's per-run CPU seconds: a run's time is set as it ends."""

    def __init__(self, folder, figs, times):
        super().__init__(folder, figs)
        self.cpu, self.times = {}, times

    def run_bench_deck(self, name, deck, params=None):
        out = super().run_bench_deck(name, deck, params)
        if name in self.times:
            self.cpu[name] = self.times[name]
        return out


def test_fit_progress_lines_carry_each_runs_cpu(tmp_path, capsys, monkeypatch):
    # unequal times, so that a line that printed another run's time (or the total) would show
    monkeypatch.setattr(F, "TAPS_SPLIT", True)
    times = {"model_fit_pulse": 871.4, "model_fit_taps_a": 702.6, "model_fit_taps_b": 650.2,
             "model_fit_race_s1": 199.5, "model_fit_race_s0": 180.6, "model_fit_levels": 0.4}
    F.fit(CpuRunner(tmp_path, known_figs(), times), 25.0, "tt")
    lines = [ln for ln in capsys.readouterr().err.splitlines() if " done (" in ln]
    assert len(lines) == 12
    by_name = {ln.split()[1]: ln for ln in lines}
    assert by_name["model_fit_pulse"].endswith("), 871 CPU s")
    assert by_name["model_fit_taps_a"].endswith("), 703 CPU s")
    assert by_name["model_fit_taps_b"].endswith("), 650 CPU s")
    # the race's two runs are the last two, each with its own time
    assert {by_name["model_fit_race_s1"][:-len(" (11 of 12), 200 CPU s")] + "*",
            by_name["model_fit_race_s0"][:-len(" (11 of 12), 181 CPU s")] + "*"} == {
        "fit: model_fit_race_s1 done*", "fit: model_fit_race_s0 done*"}
    assert by_name["model_fit_race_s1"].endswith(" of 12), 200 CPU s")
    assert by_name["model_fit_race_s0"].endswith(" of 12), 181 CPU s")
    assert {ln.split("(")[1].split(")")[0] for ln in lines if "race_s" in ln} == {"11 of 12", "12 of 12"}
    # the taps whole: one run
    monkeypatch.setattr(F, "TAPS_SPLIT", False)
    F.fit(CpuRunner(tmp_path / "whole", known_figs(), {"model_fit_taps": 1352.8}), 25.0, "tt")
    lines = [ln for ln in capsys.readouterr().err.splitlines() if " done (" in ln]
    assert len(lines) == 11 and any(ln.startswith("fit: model_fit_taps done (") and ln.endswith("), 1353 CPU s")
                                    for ln in lines)
    assert by_name["model_fit_levels"].endswith("), 0 CPU s")
    # a run whose time the runner did not keep says so: no zero in its place
    assert by_name["model_fit_strobe"].endswith("), CPU s not recorded")
    assert F.run_cpu_text(object(), "model_fit_pulse") == "CPU s not recorded"
    assert F.run_cpu_text(CpuRunner(tmp_path, {}, {}), "model_fit_pulse") == "CPU s not recorded"


# ------------------------------------------------------------------------------------------ the pulse's two records

def test_pulse_decks_share_the_stimulus():
    # the far deck's DQ source is the near deck's, to the character (the two records share the time axis)
    import re
    lines = {}
    for name in ("model_pulse.sp", "model_pulse_far.sp"):
        with open(os.path.join(HERE, "..", "benches", name)) as f:
            deck = f.read()
        lines[name] = re.findall(r"^(?:vdin|rdin|xl_dq|xodt_dq|rodt|cw_dq) .*$", deck, re.M)
        assert len(lines[name]) == 6
    assert lines["model_pulse.sp"] == lines["model_pulse_far.sp"]


def two_records(near_extra=None, far_extra=None, far_shift=0.0, far_end=None, near_end=None, tail=0.010):
    """A near record (kickback, the clocks) and a far one (no clocks) of the same pulse with a 10 mV tail decaying over
    40 UI (x in UI after the crossing); near_extra / far_extra: functions of x added to one record alone; far_shift:
    the far record's time axis moved (s)."""
    near = synthetic_wave(tail=tail, t_end=F.pulse_near_t_end() if near_end is None else near_end)
    t, dq, a, b, ck, tx = near
    if near_extra is not None:
        dq = dq + near_extra((t - tx) / UI)
    tf, dqf, _, _, _, _ = synthetic_wave(tail=tail, kick=0.0, t_end=F.pulse_t_end() if far_end is None else far_end)
    if far_extra is not None:
        dqf = dqf + far_extra((tf - tx) / UI)
    return (t, dq, a, b, ck), (tf + far_shift, dqf), tx


def tail_v(x):
    return 0.010 * math.exp(-(x - 3) / 40.0)


def test_pulse_from_runs_known():
    """Before the split (15 UI) the pulse is the near record's, from it the far record's: the near record carries a
    bump of 5 mV at 1 UI that the far one lacks (the samplers' load), the far one 60 uV more than the near one from
    12 UI on (within the 0.1 mV bound over 15..20 UI). Known values at both sides of the split and to the window's
    end, where only the far record reaches."""
    def bump(x):
        return np.where(np.abs(x - 1.0) < 0.25, 0.005, 0.0)

    def step(x):
        return np.where(x >= 12.0, 60e-6, 0.0)
    near, far, tx = two_records(near_extra=bump, far_extra=step)
    t0, dt, pv, tcross, mismatch = F.pulse_from_runs(near, far, 1.8)
    assert tcross == pytest.approx(tx, abs=0.2e-12) and t0 == pytest.approx(-UI, abs=1e-18)
    assert len(pv) == 241 * 100 + 1
    pv = np.array(pv)
    i = lambda x: int(round((x + 1) * UI / dt))  # noqa: E731
    assert pv[i(0.6)] == pytest.approx(0.2, abs=1e-3)                     # the near record's peak
    assert pv[i(1.0)] == pytest.approx(0.2 * 2.0 / 2.4 + 0.005, abs=1e-4)  # its bump: the near record before 15 UI
    assert pv[i(14.99)] == pytest.approx(tail_v(14.99), abs=2e-6)          # the near record (no step)
    assert pv[i(15.0)] == pytest.approx(tail_v(15.0) + 60e-6, abs=2e-6)    # the far one from the split on
    for x in (60.0, 150.0, 239.0):
        assert pv[i(x)] == pytest.approx(tail_v(x) + 60e-6, abs=2e-6)
    assert mismatch == pytest.approx(60e-6, abs=2e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pulse_stitch_overlap_mismatch_fails(sign):
    # 0.15 mV between the two over the overlap, either above or below: refused; 0.05 mV: taken
    near, far, _ = two_records(far_extra=lambda x: np.where((x > 16) & (x < 17), sign * 150e-6, 0.0))
    with pytest.raises(F.FitError, match="differ by 0.150 mV from 15 to 20 UI"):
        F.pulse_from_runs(near, far, 1.8)
    near, far, _ = two_records(near_extra=lambda x: np.where((x > 19) & (x < 19.5), sign * 150e-6, 0.0))
    with pytest.raises(F.FitError, match="differ by 0.150 mV"):
        F.pulse_from_runs(near, far, 1.8)
    near, far, _ = two_records(far_extra=lambda x: np.where((x > 16) & (x < 17), sign * 50e-6, 0.0))
    assert F.pulse_from_runs(near, far, 1.8)[4] == pytest.approx(50e-6, abs=2e-6)


def test_pulse_stitch_refuses_another_link():
    # a far record of another pulse (its tail 20 % lower: another corner), one whose time axis is 1 UI off, one
    # without the lone 1
    near, far, _ = two_records()
    t, dq = far
    for bad in ((t, 0.001 + 0.8 * (dq - 0.001)), (t + UI, dq), (t, np.full_like(dq, 0.001))):
        with pytest.raises(F.FitError, match="pulse stitch: the near and far records differ"):
            F.pulse_from_runs(near, bad, 1.8)


def test_pulse_stitch_short_or_missing_records_fail(tmp_path):
    near, far, _ = two_records(far_end=130e-9)                 # the far record ends before the window's end
    with pytest.raises(F.FitError, match="far pulse run"):
        F.pulse_from_runs(near, far, 1.8)
    near, far, _ = two_records(near_end=20e-9)                 # the near record ends before the overlap's end
    with pytest.raises(F.FitError, match="before the pulse's memory"):
        F.pulse_from_runs(near, far, 1.8)
    near, far, _ = two_records()
    with pytest.raises(F.FitError, match="far pulse run"):     # an empty far record
        F.pulse_from_runs(near, (far[0][:0], far[1][:0]), 1.8)
    with pytest.raises(F.FitError, match="overlap of 4"):
        F.stitch_pulse(np.zeros(2102), np.zeros(24101), overlap_ui=4)
    with pytest.raises(F.FitError, match="far record holds"):
        F.stitch_pulse(np.zeros(2102), np.zeros(24000))
    with pytest.raises(F.FitError, match="near record ends"):
        F.stitch_pulse(np.zeros(2000), np.zeros(24101))
    # through the whole fit: the far deck's record missing, or short
    with pytest.raises(F.FitError):
        F.fit(FakeRunner(tmp_path / "missing", known_figs(), far_end="missing"), 25.0, "tt")
    with pytest.raises(F.FitError, match="far pulse run"):
        F.fit(FakeRunner(tmp_path / "short", known_figs(), far_end=100e-9), 25.0, "tt")
