"""Step 1 of docs/plots/logic_layout.png: renders the routed Igmara logic from the flow's GDS with KLayout and
writes what step 2 (docs/plots/plot_layout_annotate.py, matplotlib) needs to draw it with a scale, a legend and the
pins. The PNG is regenerated after the flow by

    make plot-logic-layout [LOGIC_GDS=path/to/6_final.gds]

which runs this script in $PYTHON_EXE (the klayout module) and then step 2 in the project's venv. This step draws the
GDS (default build/flow/results/sky130hd/igmara_logic/base/6_final.gds, written by flow/run.sh) with the platform's
layer colours (sky130hd.lyp), every layer shown, the whole cell in view, no text, to build/plots/logic_layout_raw.png,
and writes build/plots/logic_layout_raw.json: the cell's name and box (um), the image's size, the drawn layers that
hold shapes (name and colour, for the legend) and the pins (the top cell's labels: name, x, y in um, layer). It
exits non-zero if the GDS or the klayout module is missing, or if the GDS holds no pin label.
"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "igmara_logic" / "base" / "6_final.gds"
LYP = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
OUT = ROOT / "build" / "plots"
SIZE = 1600          # pixels a side


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not gds.exists():
        sys.exit(f"plot_layout: no {gds}: run flow/run.sh first")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_layout: no klayout module in this Python (use $PYTHON_EXE)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.add_missing_layers()
    ly = view.cellview(0).layout()
    top = ly.top_cell()
    box = top.dbbox()
    view.zoom_box(box)
    OUT.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUT / "logic_layout_raw.png"), SIZE, SIZE)
    layers = []
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        li = node.layer_index()
        if li >= 0 and node.visible and not top.bbox_per_layer(li).empty():
            layers.append(dict(name=node.name or node.source, source=node.source,
                               colour=f"#{node.fill_color & 0xffffff:06x}"))
        it.next()
    pins = []
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each(db.Shapes.STexts):
            pins.append(dict(name=sh.text.string, x=sh.text.x * ly.dbu, y=sh.text.y * ly.dbu,
                             layer=str(ly.get_info(li))))
    if not pins:
        sys.exit(f"plot_layout: {gds} holds no pin label")
    # the view's drawn area: zoom_box fits the cell into the square image, centred, with the view's margin
    vb = view.box()
    meta = dict(gds=str(gds), cell=top.name, box_um=[box.left, box.bottom, box.right, box.top],
                view_um=[vb.left, vb.bottom, vb.right, vb.top], size_px=[SIZE, SIZE], layers=layers, pins=pins)
    with open(OUT / "logic_layout_raw.json", "w") as f:
        json.dump(meta, f, indent=1)
    print(f"plot_layout: wrote {OUT / 'logic_layout_raw.png'} and its JSON from {gds} ({len(pins)} pins, "
          f"{len(layers)} layers)")


if __name__ == "__main__":
    main()
