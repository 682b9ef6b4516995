"""Step 2 of docs/plots/logic_layout.png (step 1, docs/plots/plot_layout.py, renders the flow's GDS with KLayout):
draws build/plots/logic_layout_raw.png on axes in um (the cell's box from the step's JSON), with a 100 um scale
bar, a legend of the drawn layers that hold shapes (the platform's colours) and the pins: each bus or single pin a
marker of its own colour at every one of its pins on the cell's edge, named once at the middle of its pins. This
script generated the committed PNG (`make plot-logic-layout`); run in the project's venv (matplotlib). It exits
non-zero if step 1's image or JSON is missing or holds no pin.
"""
import json
import os
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.patches as mpatches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RAW = os.path.join(ROOT, "build", "plots", "logic_layout_raw")
OUT = os.path.join(ROOT, "docs", "plots", "logic_layout.png")
LABEL_GAP = 0.028          # least distance between two pin labels along an edge, a fraction of the cell's width


def groups(pins):
    """Pins by bus: name[k] under name, a single pin under its own name. {name: [(x, y), ...]}, sorted by name."""
    out = defaultdict(list)
    for p in pins:
        out[re.sub(r"\[\d+\]$", "", p["name"])].append((p["x"], p["y"]))
    return dict(sorted(out.items()))


def main():
    try:
        img = mpimg.imread(RAW + ".png")
        with open(RAW + ".json") as f:
            meta = json.load(f)
    except OSError as e:
        sys.exit(f"plot_layout_annotate: {e}: run docs/plots/plot_layout.py first")
    if not meta.get("pins"):
        sys.exit("plot_layout_annotate: no pins in the step's JSON")
    x0, y0, x1, y1 = meta["view_um"]
    fig, ax = plt.subplots(figsize=(11, 9.2), dpi=100)
    ax.imshow(img, extent=(x0, x1, y0, y1), origin="upper", interpolation="antialiased")
    bx0, by0, bx1, by1 = meta["box_um"]
    ax.add_patch(mpatches.Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, lw=0.8, ec="black"))
    g = groups(meta["pins"])
    cmap = plt.get_cmap("tab20")
    cx, cy = 0.5 * (bx0 + bx1), 0.5 * (by0 + by1)
    edges = defaultdict(list)                  # the edge that a group's pins lie on: its labels spread along it
    for k, (name, pts) in enumerate(g.items()):
        pts = np.array(pts)
        col = cmap(k % 20)
        ax.plot(pts[:, 0], pts[:, 1], "o", ms=3.5, color=col, mec="black", mew=0.3)
        mx, my = pts.mean(axis=0)
        dx, dy = mx - cx, my - cy
        side = ("right" if dx > 0 else "left") if abs(dx) > abs(dy) else ("top" if dy > 0 else "bottom")
        label = f"{name}[{len(pts) - 1}:0]" if len(pts) > 1 else name
        edges[side].append((my if side in ("left", "right") else mx, mx, my, label, col))
    gap = LABEL_GAP * (bx1 - bx0)
    for side, items in edges.items():
        items.sort()
        pos = []
        for p, *_ in items:                    # in order along the edge, each at least `gap` after the one before
            pos.append(max(p, pos[-1] + gap) if pos else p)
        for q, (_, mx, my, label, col) in zip(pos, items):
            if side in ("left", "right"):
                tx, ty = (bx1 + 0.1 * (bx1 - bx0), q) if side == "right" else (bx0 - 0.1 * (bx1 - bx0), q)
                ha, va, rot = ("left" if side == "right" else "right"), "center", 0
            else:
                tx, ty = (q, by1 + 0.1 * (by1 - by0)) if side == "top" else (q, by0 - 0.1 * (by1 - by0))
                ha, va, rot = "center", ("bottom" if side == "top" else "top"), 90
            ax.plot([mx, tx], [my, ty], lw=0.4, color=col)
            ax.text(tx, ty, label, fontsize=6.5, color=col, ha=ha, va=va, rotation=rot, fontweight="bold")
    # the scale bar: 100 um at the lower left, under the cell
    sb_y = by0 - 0.17 * (by1 - by0)
    ax.plot([bx0, bx0 + 100], [sb_y, sb_y], color="black", lw=3, solid_capstyle="butt")
    ax.text(bx0 + 50, sb_y - 6, "100 um", ha="center", va="top", fontsize=8)
    drawn = [l for l in meta["layers"] if ".drawing" in l["name"] and "@" not in l["name"]]
    handles = [mpatches.Patch(color=l["colour"], label=l["name"].split(" - ")[0].replace(".drawing", ""))
               for l in drawn]
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.12, 1.0), fontsize=7, title="layers",
              title_fontsize=8, frameon=False)
    pad = 0.3 * (bx1 - bx0)
    ax.set_xlim(bx0 - pad, bx1 + pad)
    ax.set_ylim(by0 - pad, by1 + pad)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{meta['cell']}: routed logic, sky130hd, {bx1 - bx0:.1f} x {by1 - by0:.1f} um "
                 f"({len(meta['pins'])} pins in {len(g)} groups)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"plot_layout_annotate: wrote {OUT}")


if __name__ == "__main__":
    main()
