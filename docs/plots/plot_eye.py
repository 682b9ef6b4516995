#!/usr/bin/env python3
"""Generates docs/plots/eye_tt.png: the eye at the sampler input (the DQ pin of the four samplers) from the
transistor lane, folded over two UI about the sampling clock's rising edges, with vref and the sampling instants.

This script generated the committed PNG. Regenerate it after `make lane CORNER=tt` with
    .venv/bin/python docs/plots/plot_eye.py [path/to/lane.txt]
(the default path is the lane's waveform in the signoff run folder of `make lane CORNER=tt`).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import capture as cap  # noqa: E402

UI = 500e-12
DEFAULT = os.path.join(ROOT, "build/signoff/igmara.sim.lane/spec/lane/tt/lane_runs/lane/lane.txt")


def main(path=DEFAULT, out=os.path.join(HERE, "eye_tt.png"), t_settle=30e-9):
    t, v = cap.read_wrdata(path, ["v(dq)", "v(xrx.vref)", "v(xrx.ck0)"])
    ck = cap.crossings(t, v["v(xrx.ck0)"], 0.9, rising=True)
    ck = ck[ck > t_settle]
    if ck.size < 4:
        raise SystemExit("plot_eye: fewer than 4 sampling clock edges after settling")
    vref = float(np.median(v["v(xrx.vref)"][t > t_settle]))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    # every UI after a ph0 edge is another sampler's instant (ph90, ph180, ph270 are one UI apart)
    starts = np.concatenate([ck + k * UI for k in range(4)])
    for s in starts:
        sel = (t >= s - UI) & (t <= s + UI)
        if sel.sum() > 2 and s + UI < t[-1]:
            ax.plot((t[sel] - s) * 1e12, v["v(dq)"][sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    ax.axhline(vref * 1e3, color="tab:red", lw=1, label=f"vref {vref * 1e3:.0f} mV")
    ax.axvline(0, color="k", lw=0.8, ls="--", label="sampling clock edge (50 %)")
    ax.set_xlim(-UI * 1e12, UI * 1e12)
    ax.set_xlabel("time from the sampler's clock edge (ps)")
    ax.set_ylabel("DQ at the sampler input (mV)")
    ax.set_title("Eye at the sampler input, transistor lane, tt (schematic)")
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
