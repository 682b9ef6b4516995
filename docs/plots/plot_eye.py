#!/usr/bin/env python3
"""Generates docs/plots/eye_tt.png: the eye at the sampler input (the dq pin of the four samplers) from a transistor
lane run at its trained codes: dq folded over two UI about each sampler's own clock-pin rising edges (50 %), with
the vref of the run, and, when the lane's printed figures are given, the effective sampling instant (the clock pin
plus the aperture), the margin search's vref codes marked at the clock pin instant (pass or fail on the worst-case
patterns) and the codes named in the title.

This script generated the committed PNG. Regenerate it after `make lane CORNER=tt` with
    .venv/bin/python docs/plots/plot_eye.py [path/to/lane.txt [path/to/figures.log [out.png]]]
The defaults are the waveform and the log of the signoff run folder of `make lane CORNER=tt`; the log is any text
holding the lane's `name = number` lines.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
from lane import capture as cap  # noqa: E402

UI = 500e-12
VDD = 1.8
RUN = os.path.join(ROOT, "build/signoff/igmara.sim.lane/spec/lane/tt")
DEFAULT_WAVE = os.path.join(RUN, "lane_runs/lane_p0/lane.txt")   # the first of the lane's PRBS runs
DEFAULT_LOG = os.path.join(RUN, "run.log")
T_SETTLE = 20e-9


def read_figures(path):
    out = {}
    if path and os.path.isfile(path):
        with open(path) as f:
            for ln in f:
                m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def main(wave=DEFAULT_WAVE, log=DEFAULT_LOG, out=os.path.join(HERE, "eye_tt.png")):
    names = ["v(dq)", "v(xrx.vref)"] + [f"v(xrx.ck{p})" for p in (0, 90, 180, 270)]
    t, v = cap.read_wrdata(wave, names)
    vref = float(np.median(v["v(xrx.vref)"][t > T_SETTLE]))
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:purple"]
    for k, p in enumerate((0, 90, 180, 270)):
        ck = cap.crossings(t, v[f"v(xrx.ck{p})"], VDD / 2, rising=True)
        ck = ck[(ck > T_SETTLE) & (ck + UI < t[-1])]
        if ck.size < 4:
            raise SystemExit(f"plot_eye: fewer than 4 clock edges of sampler {k} after settling")
        for n, s in enumerate(ck):
            sel = (t >= s - UI) & (t <= s + UI)
            ax.plot((t[sel] - s) * 1e12, v["v(dq)"][sel] * 1e3, color=colours[k], lw=0.4, alpha=0.3,
                    label=f"sampler {k} (ck{p})" if n == 0 else None)
    ax.axhline(vref * 1e3, color="tab:red", lw=1, label=f"vref {vref * 1e3:.1f} mV")
    ax.axvline(0, color="k", lw=0.8, ls="--", label="clock pin 50 % (rising)")
    f = read_figures(log)
    if "aperture_ps" in f:
        ax.axvline(f["aperture_ps"], color="tab:red", lw=0.8, ls=":",
                   label=f"sampling instant (+{f['aperture_ps']:.0f} ps aperture)")
    for key, ok in f.items():
        m = re.match(r"margin_(low|high)_c(\d+)_pass$", key)
        if not m:
            continue
        vk = f.get(f"margin_{m.group(1)}_c{m.group(2)}_vref_mv")
        if vk is None:
            continue
        ax.plot([0], [vk], marker="o" if ok else "x", color="tab:green" if ok else "tab:red", ms=5, ls="none")
    if any(k.startswith("margin_") for k in f):
        ax.plot([], [], marker="o", color="tab:green", ls="none", label="margin run passes")
        ax.plot([], [], marker="x", color="tab:red", ls="none", label="margin run fails")
    codes = ", ".join(f"{n} {int(f[k])}" for n, k in (("vref", "vref_code"), ("dly", "dly_code"),
                                                      ("dfe", "dfe_code")) if k in f)
    trims = [int(f[f"trim{k}_code"]) for k in range(4) if f"trim{k}_code" in f]
    if trims:
        codes += ", trims " + "/".join(map(str, trims))
    ax.set_xlim(-UI * 1e12, UI * 1e12)
    ax.set_xlabel("time from the sampler's clock pin edge (ps)")
    ax.set_ylabel("dq at the sampler input (mV)")
    ax.set_title("Eye at the sampler input, transistor lane, tt (extracted sampler, schematic cells)" + (f"\n{codes}" if codes else ""),
                 fontsize=10)
    ax.legend(loc="upper right", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
