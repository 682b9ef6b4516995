#!/usr/bin/env python3
"""Generates docs/plots/margin_map_tt.png: the model's predicted margin map (Shmoo of pass and fail over vref and
strobe delay codes: every pattern of every sampler decided right, race-aware model, model/pd_model.py) at the trained
DFE code and trims, from the tt model parameters and the model stage's record of the same run (its map and codes),
with the trained codes and the predicted vref edges at the trained delay marked. A model figure: no transistor run
made it.

With --logic TRAIN.json (the record of the logic's training in the same run folder, train_raw.json) the map drawn is
the logic's own, as read from its register block (each delay column's longest passing vref run), the model's
worst-case map outlined over it; with --lane LOG (the lane bench's printed figures of the same run) the transistor
lane's margin runs are marked at the trained delay (circles pass, crosses fail); with --map MAP.json (the record of
the transistor margin map, make margin-map: `python -m lane lane --map-codes`) each of its delay columns is drawn
on the model's map: the transistors' passing vref codes between their two edges as a bar, every tested code (dots
pass, crosses fail), a closed column's failing codes in red; --run TEXT names the run in the title.

This script generated the committed PNG. Regenerate it after `make lane CORNER=tt` (or a model bench run at tt) with
    .venv/bin/python docs/plots/plot_margin_map.py PARAMS.json MODEL_STAGE.json [out.png] [--logic TRAIN.json]
        [--lane LOG] [--map MAP.json --run TEXT]
where MODEL_STAGE.json is the stage's model_stage.json in the same run folder as PARAMS.json.
"""
import json
import re
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from model.params import load_params  # noqa: E402


def lane_points(log_text):
    """{vref code: passed} of the lane's margin runs, from its `margin_{side}_c{code}_pass = 0|1` lines."""
    pts = {}
    for ln in log_text.splitlines():
        mm = re.match(r"\s*margin_(low|high)_c(\d+)_pass\s*=\s*([01])\s*$", ln)
        if mm:
            pts[int(mm.group(2))] = mm.group(3) == "1"
    if not pts:
        raise SystemExit("the lane log holds no margin_{side}_c{code}_pass lines")
    return pts


def map_columns(rec):
    """The transistor map's columns from its record: [(delay code, low or None, high or None, closed, [(vref code,
    passed)])], each tested code once (low and high side tests of one code: it passes only if both did). Fails on a
    record with no column or a column without its codes."""
    cols = rec.get("columns") if isinstance(rec, dict) else None
    if not cols:
        raise SystemExit("the map's record holds no column")
    out = []
    for c in cols:
        try:
            d, lo, hi, closed = int(c["dly"]), c["low"], c["high"], bool(c["closed"])
            pts = {}
            for side in ("low", "high"):
                for code, ok in c["tested"].get(side, {}).items() if c.get("tested") else []:
                    if not isinstance(ok, bool):
                        raise SystemExit(f"delay code {d}: result {ok!r} of vref code {code} is not a pass or a fail")
                    pts[int(code)] = pts.get(int(code), True) and ok
        except (KeyError, TypeError, ValueError) as e:
            raise SystemExit(f"the map's record: a column without its codes ({e!r})") from e
        out.append((d, lo, hi, closed, sorted(pts.items())))
    return sorted(out)


def main(argv):
    opts = {}
    for flag in ("--logic", "--lane", "--map", "--run"):
        if flag in argv:
            i = argv.index(flag)
            opts[flag] = argv[i + 1]
            argv = argv[:i] + argv[i + 2:]
    if len(argv) < 2:
        print(__doc__)
        return 2
    p = load_params(argv[0])
    with open(argv[1]) as f:
        st = json.load(f)
    out = argv[2] if len(argv) > 2 else os.path.join(HERE, f"margin_map_{p['corner']}.png")
    model_map = np.array(st["map"], dtype=int)
    if model_map.shape != (64, 64):
        raise SystemExit(f"{argv[1]}: the map is {model_map.shape}, not 64 x 64")
    c, pe = st["codes"], st["predicted_edges"]
    vref_mv = np.array(p["vref_v"]) * 1e3
    fig, ax = plt.subplots(figsize=(6.4, 5))
    if "--logic" in opts:
        with open(opts["--logic"]) as f:
            rec = json.load(f)
        rec = rec.get("out", rec)    # the model stage's train_raw.json holds the training's record under "out"
        m = np.array(rec["map"], dtype=int)
        if m.shape != (64, 64):
            raise SystemExit(f"{opts['--logic']}: the logic's map is {m.shape}, not 64 x 64")
        what = "the logic's map (register read-out) on the model, green passes; model worst case outlined"
        ax.pcolormesh(np.arange(65) - 0.5, np.arange(65) - 0.5, m, cmap="Greens", vmin=0, vmax=1.4, shading="flat")
        ax.contour(np.arange(64), np.arange(64), model_map, levels=[0.5], colors="k", linewidths=0.8,
                   linestyles="dashed")
    else:
        what = "the model's worst-case map, green passes"
        ax.pcolormesh(np.arange(65) - 0.5, np.arange(65) - 0.5, model_map, cmap="Greens", vmin=0, vmax=1.4,
                      shading="flat")
    ax.plot([c["dly"]], [c["vref"]], "k+", ms=12, mew=2, label=f"trained: vref {c['vref']}, delay {c['dly']}")
    ax.plot([c["dly"]] * 2, [pe["low_code"], pe["high_code"]], "r_", ms=14, mew=2,
            label=f"model's edges {pe['low_code']}..{pe['high_code']} ({pe['margin_mv']:.1f} mV)")
    if "--lane" in opts:
        with open(opts["--lane"]) as f:
            pts = lane_points(f.read())
        ok = [v for v, passed in pts.items() if passed]
        bad = [v for v, passed in pts.items() if not passed]
        ax.plot([c["dly"] + 1.5] * len(ok), ok, "o", mfc="none", mec="b", ms=6, label="transistor lane: pass")
        ax.plot([c["dly"] + 1.5] * len(bad), bad, "bx", ms=6, label="transistor lane: fail")
    if "--map" in opts:
        with open(opts["--map"]) as f:
            cols = map_columns(json.load(f))
        first = {"bar": True, "ok": True, "bad": True, "closed": True}

        def lab(k, text):
            if first[k]:
                first[k] = False
                return text
            return None
        for d, lo, hi, closed, pts in cols:
            if lo is not None and hi is not None:
                ax.plot([d, d], [lo, hi], "-", color="tab:blue", lw=2.5, solid_capstyle="butt",
                        label=lab("bar", "transistors: passing vref, edge to edge"))
            for v, ok in pts:
                if ok:
                    ax.plot([d], [v], "o", ms=3, color="tab:blue", label=lab("ok", "transistors: tested, pass"))
                else:
                    ax.plot([d], [v], "x", ms=4, mew=1.2, color="red" if closed else "tab:orange",
                            label=lab("closed" if closed else "bad", "transistors: closed column (all fail)" if closed
                                      else "transistors: tested, fail"))
        what = "the model's worst-case map (green passes) and the transistor map's columns"
    ax.set_xlabel("strobe delay code")
    ax.set_ylabel("vref code")
    sec = ax.secondary_yaxis("right", functions=(lambda v: np.interp(v, np.arange(64), vref_mv),
                                                 lambda mv: np.interp(mv, vref_mv, np.arange(64))))
    sec.set_ylabel("vref (mV)")
    run = f"\n{opts['--run']}" if "--run" in opts else ""
    ax.set_title(f"Margin map at {p['corner']} (DFE code {c['dfe']}, trims {c['trim']}):\n{what}{run}", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print(out)
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
