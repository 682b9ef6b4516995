#!/usr/bin/env python3
"""Generates docs/plots/bathtub_tt.png: the model's bathtub at the trained codes, from the tt model parameters and
the model stage's record of the same run: for each of the four samplers, the error rate against the sampling
instant's shift, BER(x) = Q((x - left) / sigma_t) + Q((right - x) / sigma_t), with left and right the edges of the
worst-case eye after DFE (race-aware model, model/pd_model.py) and sigma_t the parameters' jitter_rms_s (a stated
assumption, model/fit.py), and the 1e-12 line. It is a model figure, an estimate: no bit error rate was measured.

This script generated the committed PNG. Regenerate it after `make model-params` (or a model bench run at tt) with
    .venv/bin/python docs/plots/plot_bathtub.py PARAMS.json MODEL_STAGE.json [out.png]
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
from model.pd_model import LaneModel  # noqa: E402
from model.stage import bathtub, timing_margin_ui  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    p = load_params(argv[0])
    with open(argv[1]) as f:
        st = json.load(f)
    out = argv[2] if len(argv) > 2 else os.path.join(HERE, f"bathtub_{p['corner']}.png")
    c = st["codes"]
    e = LaneModel(p, race=True).eye(c["vref"], c["dly"], c["dfe"], c["trim"])
    ui, sig = p["ui_s"], p["jitter_rms_s"]
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for k, ek in enumerate(e["per_sampler"]):
        x, ber = bathtub(ek, sig, ui)
        ax.semilogy((x + ek["instant_s"]) / ui, np.maximum(ber, 1e-18), label=(
            f"sampler {k}: eye {ek['width_ui']:.3f} UI, at 1e-12 {timing_margin_ui(ek, sig, ui):.3f} UI"))
    ax.axhline(1e-12, color="k", lw=0.8, ls="--")
    ax.set_ylim(1e-18, 2)
    ax.set_xlabel("sampling instant after the DQS pad crossing of the bit's leading edge (UI)")
    ax.set_ylabel("error rate (model estimate)")
    ax.set_title(f"Bathtub, model at {p['corner']}: codes vref {c['vref']}, dly {c['dly']}, DFE {c['dfe']}; "
                 f"jitter {sig * 1e12:.1f} ps rms (assumed)", fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
