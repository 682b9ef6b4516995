"""The plots' own readings: the margin-map plot's of the lane's margin points (docs/plots/plot_margin_map.py
lane_points) and the logic layout plot's grouping of the pins (docs/plots/plot_layout_annotate.py groups)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _load(name):
    """A plot script of docs/plots/ as a module (they are scripts, not a package)."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "docs", "plots", f"{name}.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _plot_module():
    return _load("plot_margin_map")


def test_lane_points_known_answer():
    pm = _plot_module()
    log = "\n".join(["vref_code = 30", "margin_low_c7_pass = 1", "margin_low_c6_pass = 0", "margin_low_c6_vref_mv = 62.61",
                     "margin_high_c52_pass = 1", "margin_high_c53_pass = 0"])
    assert pm.lane_points(log) == {7: True, 6: False, 52: True, 53: False}


def test_lane_points_missing_or_garbled():
    pm = _plot_module()
    with pytest.raises(SystemExit):
        pm.lane_points("bit_errors = 0\n")
    with pytest.raises(SystemExit):
        pm.lane_points("margin_low_c7_pass = yes\n")


def test_layout_pins_grouped_by_bus():
    pa = _load("plot_layout_annotate")
    pins = [dict(name="dly_code[1]", x=1.0, y=0.0), dict(name="clk", x=0.0, y=5.0), dict(name="dly_code[0]", x=2.0, y=0.0),
            dict(name="trim0[10]", x=9.0, y=3.0), dict(name="trim0", x=8.0, y=3.0)]
    g = pa.groups(pins)
    assert list(g) == ["clk", "dly_code", "trim0"]
    assert g["dly_code"] == [(1.0, 0.0), (2.0, 0.0)] and g["clk"] == [(0.0, 5.0)]
    assert sorted(g["trim0"]) == [(8.0, 3.0), (9.0, 3.0)]      # a bus bit and a pin of the bus's name: one group


def test_map_columns_known_answer():
    """The transistor map's record read for the plot: each column's edges, closed flag and tested codes, a code
    tested on both sides passing only if both passed, the columns in delay order."""
    pm = _plot_module()
    rec = {"columns": [
        {"dly": 46, "low": 14, "high": 42, "closed": False,
         "tested": {"low": {"13": False, "14": True}, "high": {"42": True, "43": False}}},
        {"dly": 26, "low": None, "high": None, "closed": True,
         "tested": {"low": {"20": False, "28": False}, "high": {"28": True, "36": False}}}]}
    assert pm.map_columns(rec) == [(26, None, None, True, [(20, False), (28, False), (36, False)]),
                                   (46, 14, 42, False, [(13, False), (14, True), (42, True), (43, False)])]


@pytest.mark.parametrize("rec", [{}, {"columns": []}, [], {"columns": [{"dly": 30}]},
                                 {"columns": [{"dly": 30, "low": 1, "high": 2, "closed": False,
                                               "tested": {"low": {"1": "yes"}}}]}])
def test_map_columns_missing_or_garbled(rec):
    pm = _plot_module()
    with pytest.raises(SystemExit):
        pm.map_columns(rec)
