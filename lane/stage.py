"""The model stage as the lane takes it: model/stage.py's run_stage with this bench's runner and the logic's
training on the model (rtl/bench/train.py) as its arguments, the result's checks, the development codes in its
place, and the memoryless model's margin."""

import importlib.util
import math
import os

import numpy as np

from lane import LaneError
from lane.decks import PRBS_PERIOD, check_codes, prbs_bits
from lane.margin import margin_core, passing_run
from lane.runner import ROOT

TRAIN = os.path.join(ROOT, "rtl", "bench", "train.py")


def _field(obj, name):
    return obj[name] if isinstance(obj, dict) else getattr(obj, name)


def check_stage(st):
    """The model stage's result as the interface gives it; fails on a missing or malformed part."""
    try:
        check_codes(st["codes"])
        pe = st["predicted_edges"]
        lo, hi, mv = int(pe["low_code"]), int(pe["high_code"]), float(pe["margin_mv"])
        wp = st["worst_patterns"]
        for k in ("upper", "lower"):
            if any(b not in (0, 1) for b in wp[k]):
                raise LaneError(f"model stage: worst_patterns[{k!r}] is not a bit sequence")
            margin_core(wp[k], wp.get(k + "_at"))
        if not (0 <= lo <= hi <= 63) or not math.isfinite(mv) or mv <= 0:
            raise LaneError(f"model stage: predicted edges {pe!r} out of range")
        if not isinstance(st["figures"], dict):
            raise LaneError("model stage: figures is not a dict")
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"model stage: malformed result ({e!r})") from e
    return st


def training():
    """The logic's training on the model, train(params_path, dfe_code, rundir) of rtl/bench/train.py (loaded by
    path: the logic bench is not a package). Fails when the file is not there."""
    if not os.path.isfile(TRAIN):
        raise LaneError(f"the logic's training on the model ({os.path.relpath(TRAIN, ROOT)}) is not there")
    spec = importlib.util.spec_from_file_location("igmara_logic_train", TRAIN)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.train


def model_stage(r, rundir):
    """The model stage at this corner (model/stage.py run_stage, one call)."""
    try:
        from model.stage import run_stage
    except ImportError as e:
        raise LaneError(f"the model stage (model/stage.py run_stage) can't be imported: {e}") from e
    return check_stage(run_stage(r, rundir, training()))


DEV_PATTERN_LEN = 33     # the development patterns' length, the model's (13 enumerated bits after 20 of far tail)
DEV_ENUM = 13


def dev_stage(a):
    """Development only: the codes given on the command line in place of the model stage, with the predicted
    edges (--edges) as the margin search's starting points (default: vref code -8 and +8) and, as worst-case
    patterns laid out as the model's (33 bits: 20 of the far tail's bit, then 13 enumerated bits with the decided
    bit second last, one pre-cursor after it), 13 bits of PRBS7: its run of seven 1s and the lone 0 after it (the
    high 0 that sets the lowest passing vref) after 1s, and its run of six 0s and the 1 after it (the low 1 that
    sets the highest) after 0s."""
    x = [int(s) for s in a.codes.split(",")]
    if len(x) == 4:
        codes = dict(vref=x[0], dly=x[1], dfe=x[2], trim=[x[3]] * 4)
    elif len(x) == 7:
        codes = dict(vref=x[0], dly=x[1], dfe=x[2], trim=x[3:7])
    else:
        raise LaneError("--codes: vref,dly,dfe,trim or vref,dly,dfe,trim0,trim1,trim2,trim3")
    check_codes(codes)
    if a.edges:
        lo, hi = (int(s) for s in a.edges.split(","))
    else:
        lo, hi = max(0, codes["vref"] - 8), min(63, codes["vref"] + 8)
    p = prbs_bits(2 * PRBS_PERIOD)
    s = "".join(map(str, p))
    i1, i0 = s.index("1111111", 16), s.index("1000000", 16) + 1
    lo0, hi1 = i1 + 7, i0 + 6          # the decided bits: the 0 after the seven 1s, the 1 after the six 0s
    b = DEV_ENUM - 2
    pad = DEV_PATTERN_LEN - DEV_ENUM
    return dict(codes=codes, figures={}, params=None,
                predicted_edges=dict(low_code=lo, high_code=hi,
                                     margin_mv=a.margin_mv if a.margin_mv is not None else float("nan")),
                worst_patterns=dict(lower=[1] * pad + p[lo0 - b:lo0 + 2], upper=[0] * pad + p[hi1 - b:hi1 + 2],
                                    lower_at=[pad + b], upper_at=[pad + b]))


def ideal_edges(stage):
    """The memoryless (ideal-DFE) model's vertical margin at the trained delay: the run of passing vref codes of
    its margin map's column that holds the trained vref code: (lowest code, highest code, its lowest and highest
    vref in mV)."""
    from model.pd_model import LaneModel
    c = stage["codes"]
    m = LaneModel(stage["params"], race=False)
    col = np.asarray(m.margin_map(c["dfe"], c["trim"]))[:, c["dly"]]
    lo, hi = passing_run(col, c["vref"])
    vref = _field(stage["params"], "vref_v")
    return lo, hi, vref[lo] * 1e3, vref[hi] * 1e3


def ideal_margin_mv(stage):
    """The memoryless model's vertical margin at the trained delay (ideal_edges): highest less lowest vref (mV)."""
    _, _, lo_mv, hi_mv = ideal_edges(stage)
    return hi_mv - lo_mv


def record_stage(path):
    """Development only (the margin map, make margin-map): a model stage's record, model_stage.json, in place of
    running the stage: its codes, edges, worst-case patterns and map, and the model's parameters from the file that
    its params_path names. Where the record holds no map, the map is the model's race-aware margin map at the
    trained DFE code and trims from those parameters. Returns (stage, where its map came from). Fails on a missing
    or malformed record."""
    import json
    from model.params import ModelError, load_params
    try:
        with open(path) as f:
            st = json.load(f)
        params = load_params(st["params_path"])
    except (OSError, ValueError, KeyError, TypeError, ModelError) as e:
        raise LaneError(f"model stage record {path}: can't be read ({e!r})") from e
    st = check_stage(dict(st, params=params))
    if st.get("map") is not None:
        source = f"the model stage's record {path}"
    else:
        from model.pd_model import LaneModel
        c = st["codes"]
        st["map"] = LaneModel(params, race=True).margin_map(c["dfe"], c["trim"]).astype(int).tolist()
        source = f"the model's parameters {st['params_path']} (the record {path} holds no map)"
    m = np.asarray(st["map"])
    if m.shape != (64, 64) or not np.isin(m, (0, 1)).all():
        raise LaneError(f"model stage record {path}: its map is not 64 x 64 of 0 and 1")
    return st, source
