"""The model stage of benches `model` and `lane` (interfaces section 8): run_stage(runner, rundir, train) -> dict.

Both the runner and the training come in as arguments (the lane passes its own, lane/stage.py); model/ imports
nothing of the lane or of the logic bench.
    1. fit the model's parameters at this corner from block simulations (model/fit.py, through `runner`; the
       corner's name and temperature come from $SIGNOFF_CORNER and $SIGNOFF_TEMP);
    2. write them to RUNDIR/model_params_CORNER.json;
    3. choose the DFE code by the budget on the model (model/budget.py);
    4. train the logic on the model: train(params_path, dfe_code, rundir) (the lane passes rtl/bench/train.py's:
       Icarus through cocotb, the model deciding the samplers' bits); it returns the trained codes;
    5. the figures at the trained codes (stage_figures).

Figures (all numbers; names with their units):
    eye_height_mv, eye_width_ui          worst-case eye after DFE at the samplers' input, direct tap's race and the
                                         sampler's latency charged (LaneModel(race=True).eye at the trained codes):
                                         the height the worst of the four samplers, the width the window common to
                                         the four (the earliest right edge less the latest left edge)
    eye_height_ideal_mv, eye_width_ideal_ui   the same from the memoryless (ideal-DFE) model (race=False)
    margin_mv_1e12                       eye height less 2 Q sigma_v, Q = 7.03 (1e-12), sigma_v = noise_vrms (an
                                         estimate, see model/fit.py)
    margin_ui_1e12                       the span of instants over which the bathtub (bathtub()) of the common
                                         window stays at or below 1e-12, jitter_rms_s (a stated assumption, see
                                         model/fit.py)
    vmargin_mv, vmargin_ideal_mv         predicted vertical margin at the trained delay: highest less lowest
                                         passing vref (mV) of the margin map's column (run holding the trained
                                         vref), race-aware and memoryless
    vref_low_code, vref_high_code        its lowest and highest passing vref codes (race-aware)
    noise_uv_rms, jitter_ps_rms          the noise and jitter that the 1e-12 margins assume
    dfe_h1_mv                            h1 at the budget's sampling instant
    race_vref_code, far_tail_max_mv      the vref code of the fit's race table (predicted for the training before
                                         it, model/fit.py predict_trained_vref; vref_code is the training's), and the
                                         pulse's far tail beyond its window (largest over the UI), when the fit has
                                         them
Returned: {"params", "params_path", "codes": {"vref", "dly", "dfe", "trim": [4]}, "figures", "predicted_edges":
{"low_code", "high_code", "margin_mv"}, "predicted_edges_ideal" (the same, memoryless), "worst_patterns", "map"
(the race-aware margin map, [64 vref][64 dly] of 0/1), "training" (train()'s record)}.
"""

import json
import math
import os
import sys

import numpy as np

from model import budget
from model.fit import fit
from model.params import ModelError, dump_params
from model.pd_model import LaneModel
from model.runs import passing_run

Q_1E12 = 7.03
BER = 1e-12


class StageError(ModelError):
    pass


def _q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def bathtub(eye_k, jitter_s, ui, n=2001):
    """Bathtub of an eye: BER(x) = Q((x - left) / sigma) + Q((right - x) / sigma) over instant shifts x (s), left and
    right the eye's edges (eye()'s common window, or one of its per-sampler dicts), sigma the rms jitter. Returns
    (x, ber)."""
    xl, xr = eye_k["left_s"], eye_k["right_s"]
    x = np.linspace(xl - 0.25 * ui, xr + 0.25 * ui, n)
    if jitter_s <= 0:
        ber = np.where((x > xl) & (x < xr), 0.0, 1.0)
    else:
        ber = np.array([_q((xi - xl) / jitter_s) + _q((xr - xi) / jitter_s) for xi in x])
    return x, np.minimum(ber, 1.0)


def timing_margin_ui(eye_k, jitter_s, ui, ber=BER):
    """Span (UI) of instants where the bathtub is at or below ber: the eye's width less 2 x 7.03 sigma when it is
    wider than that, 0 otherwise (solved on the bathtub's closed form)."""
    if eye_k["width_ui"] <= 0:
        return 0.0
    if jitter_s <= 0:
        return eye_k["width_ui"]
    xl, xr = eye_k["left_s"], eye_k["right_s"]
    f = lambda x: _q((x - xl) / jitter_s) + _q((xr - x) / jitter_s) - ber  # noqa: E731
    mid = 0.5 * (xl + xr)
    if f(mid) > 0:
        return 0.0
    edges = []
    for a, b in ((xl - 10 * jitter_s, mid), (mid, xr + 10 * jitter_s)):
        fa = f(a)
        for _ in range(100):
            c = 0.5 * (a + b)
            if (f(c) > 0) == (fa > 0):
                a, fa = c, f(c)
            else:
                b = c
        edges.append(0.5 * (a + b))
    return (edges[1] - edges[0]) / ui


def passing_edges(column, vref_v, vref_code):
    """Lowest and highest passing vref codes of a map column, in the run that holds vref_code (the longest run when
    vref_code fails), and their span in mV."""
    run = passing_run([bool(x) for x in column], vref_code)
    if run is None:
        raise StageError("no vref code passes at the trained delay on the model")
    lo, hi = run
    return lo, hi, (vref_v[hi] - vref_v[lo]) * 1e3


def stage_figures(params, codes):
    """Figures, edges, worst patterns and map at the trained codes (see the module's docstring)."""
    v, d, dfe, tr = codes["vref"], codes["dly"], codes["dfe"], list(codes["trim"])
    m, mi = LaneModel(params, race=True), LaneModel(params, race=False)
    e, ei = m.eye(v, d, dfe, tr), mi.eye(v, d, dfe, tr)
    ui = params["ui_s"]
    pmap, imap = m.margin_map(dfe, tr), mi.margin_map(dfe, tr)
    lo, hi, mv = passing_edges(pmap[:, d], params["vref_v"], v)
    ilo, ihi, imv = passing_edges(imap[:, d], params["vref_v"], v)
    sig_v, sig_t = params["noise_vrms"], params["jitter_rms_s"]
    t_margin = timing_margin_ui(e, sig_t, ui)       # the common window's edges (LaneModel.eye)
    figs = {
        "eye_height_mv": e["height_v"] * 1e3,
        "eye_width_ui": e["width_ui"],
        "margin_ui_1e12": t_margin,
        "margin_mv_1e12": (e["height_v"] - 2 * Q_1E12 * sig_v) * 1e3,
        "eye_height_ideal_mv": ei["height_v"] * 1e3,
        "eye_width_ideal_ui": ei["width_ui"],
        "vmargin_mv": mv,
        "vmargin_ideal_mv": imv,
        "vref_low_code": float(lo),
        "vref_high_code": float(hi),
        "noise_uv_rms": sig_v * 1e6,
        "jitter_ps_rms": sig_t * 1e12,
    }
    for k, x in enumerate(e["per_sampler"]):
        figs[f"eye_height_s{k}_mv"] = x["height_v"] * 1e3
        figs[f"eye_width_s{k}_ui"] = x["width_ui"]
    return {
        "figures": figs,
        "predicted_edges": {"low_code": int(lo), "high_code": int(hi), "margin_mv": float(mv)},
        "predicted_edges_ideal": {"low_code": int(ilo), "high_code": int(ihi), "margin_mv": float(imv)},
        "worst_patterns": m.worst_patterns(v, d, dfe, tr),
        "map": pmap.astype(int).tolist(),
        "eye": e,
        "eye_ideal": ei,
    }


def model_centre_codes(params, dfe_code):
    """Development and tests only (never the signed stage): the codes that the logic's training would find on an
    ideal logic, from the model itself: trims by section 3's algorithm, (vref, dly) by section 6's centre rule on the
    race-aware map."""
    m = LaneModel(params, race=True)
    tr = m.expected_trims()
    if any(t is None for t in tr):
        raise StageError(f"a sampler fails calibration on the model: {tr}")
    v, d = m.centre(m.margin_map(dfe_code, tr))
    return {"vref": int(v), "dly": int(d), "dfe": int(dfe_code), "trim": [int(t) for t in tr]}


def _train(train, params_path, dfe_code, rundir):
    try:
        return train(params_path, dfe_code, rundir)
    except Exception as e:  # the training's own error (TrainError) or a crash: the stage fails with its message
        raise StageError(f"the logic's training on the model failed: {e}") from e


def _codes_of(rec):
    try:
        codes = {"vref": int(rec["vref_code"]), "dly": int(rec["dly_code"]), "dfe": int(rec["dfe_code"]),
                 "trim": [int(t) for t in rec["trims"]]}
    except (KeyError, TypeError, ValueError) as e:
        raise StageError(f"the training's record has no usable codes: {e!r}") from e
    if len(codes["trim"]) != 4:
        raise StageError("the training's record has not four trims")
    return codes


def run_stage(runner, rundir, train):
    """Fit, budget, training and figures at this corner (see the module's docstring). runner: runs the fit's decks
    (run_bench_deck, folder, vdd); train: the logic's training on the model, train(params_path, dfe_code, rundir)
    -> its record."""
    corner = os.environ.get("SIGNOFF_CORNER")
    temp = os.environ.get("SIGNOFF_TEMP")
    if corner is None or temp is None:
        raise StageError("no $SIGNOFF_CORNER or $SIGNOFF_TEMP: the model stage runs under signoff")
    return _stage(runner, rundir, corner, float(temp), train)


def _stage(runner, rundir, corner, temp_c, train):
    os.makedirs(rundir, exist_ok=True)
    params = fit(runner, temp_c, corner)
    params_path = os.path.join(rundir, f"model_params_{corner}.json")
    dump_params(params, params_path)
    dfe = budget.dfe_code(params)
    print(f"stage: the logic's training on the model at {corner} (DFE code {dfe}, Icarus)", file=sys.stderr, flush=True)
    rec = _train(train, params_path, dfe, rundir)
    codes = _codes_of(rec)
    if codes["dfe"] != dfe:
        raise StageError(f"the training ran at DFE code {codes['dfe']}, the budget chose {dfe}")
    out = stage_figures(params, codes)
    out["figures"]["dfe_h1_mv"] = budget.h1_at(params, budget.sampling_code(params)) * 1e3
    for k in ("fit_cpu_s", "race_vref_code", "far_tail_max_mv"):
        if k in params.get("figures", {}):
            out["figures"][k] = float(params["figures"][k])
    out.update({"params": params, "params_path": params_path, "codes": codes, "training": rec})
    with open(os.path.join(rundir, "model_stage.json"), "w") as f:
        json.dump({k: out[k] for k in ("codes", "figures", "predicted_edges", "predicted_edges_ideal",
                                       "worst_patterns", "params_path", "map")}, f, indent=1)
    return out
