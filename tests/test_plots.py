"""The margin-map plot's reading of the lane's margin points (docs/plots/plot_margin_map.py lane_points)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _plot_module():
    spec = importlib.util.spec_from_file_location("plot_margin_map",
                                                  os.path.join(ROOT, "docs", "plots", "plot_margin_map.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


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
