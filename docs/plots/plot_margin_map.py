#!/usr/bin/env python3
"""Generates docs/plots/margin_map_tt.png: the model's predicted margin map (Shmoo of pass and fail over vref and
strobe delay codes: every pattern of every sampler decided right, race-aware model, model/pd_model.py) at the trained
DFE code and trims, from the tt model parameters and the model stage's record of the same run (its map and codes),
with the trained codes and the predicted vref edges at the trained delay marked. A model figure: no transistor run
made it.

This script generated the committed PNG. Regenerate it after `make model-params` (or a model bench run at tt) with
    .venv/bin/python docs/plots/plot_margin_map.py PARAMS.json MODEL_STAGE.json [out.png]
where MODEL_STAGE.json is the stage's model_stage.json in the same run folder as PARAMS.json.
"""
import json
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


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    p = load_params(argv[0])
    with open(argv[1]) as f:
        st = json.load(f)
    out = argv[2] if len(argv) > 2 else os.path.join(HERE, f"margin_map_{p['corner']}.png")
    m = np.array(st["map"], dtype=int)
    if m.shape != (64, 64):
        raise SystemExit(f"{argv[1]}: the map is {m.shape}, not 64 x 64")
    c, pe = st["codes"], st["predicted_edges"]
    vref_mv = np.array(p["vref_v"]) * 1e3
    fig, ax = plt.subplots(figsize=(6.4, 5))
    ax.pcolormesh(np.arange(65) - 0.5, np.arange(65) - 0.5, m, cmap="Greens", vmin=0, vmax=1.4, shading="flat")
    ax.plot([c["dly"]], [c["vref"]], "k+", ms=12, mew=2, label=f"trained: vref {c['vref']}, delay {c['dly']}")
    ax.plot([c["dly"]] * 2, [pe["low_code"], pe["high_code"]], "r_", ms=14, mew=2,
            label=f"predicted edges {pe['low_code']}..{pe['high_code']} ({pe['margin_mv']:.1f} mV)")
    ax.set_xlabel("strobe delay code")
    ax.set_ylabel("vref code")
    sec = ax.secondary_yaxis("right", functions=(lambda v: np.interp(v, np.arange(64), vref_mv),
                                                 lambda mv: np.interp(mv, vref_mv, np.arange(64))))
    sec.set_ylabel("vref (mV)")
    ax.set_title(f"Model margin map at {p['corner']} (DFE code {c['dfe']}, trims {c['trim']}): green passes",
                 fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
