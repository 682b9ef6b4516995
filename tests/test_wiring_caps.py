"""The table of extracted wiring capacitance per net (layout/wiring_caps.py), on a small netlist with known
totals (tests/cases/wiring_caps_small.spice) and on broken ones."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "wiring_caps_small.spice")


def _module():
    spec = importlib.util.spec_from_file_location("wiring_caps", os.path.join(ROOT, "layout", "wiring_caps.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_known_totals():
    wc = _module()
    seen, caps = wc.read(CASE)
    totals = wc.per_net(caps)
    known = {"dip": 2.25, "din_": 1.25, "xp": 1.00, "xn": 0.50, "tail": 1.50, "vss": 3.00, "vdd": 0.80}
    for net, ff in known.items():
        assert totals[net] == pytest.approx(ff, rel=1e-3), net
    assert sum(caps.values()) * 1e15 == pytest.approx(5.75, rel=1e-3)
    # nets that appear only on devices are known, with no wiring
    assert {"din", "dinr", "yp"} <= seen
    assert totals.get("din", 0.0) == 0.0


def test_table_rows_and_goals():
    wc = _module()
    text = wc.table(CASE, nets=["dip", "din_", "xp", "xn", "din"])
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
    assert "| 2.25 |" in rows["dip"] and "<= 4" in rows["dip"] and "over" not in rows["dip"]
    assert "| 1.25 |" in rows["din_"]
    assert "| 1.00 |" in rows["xp"] and "| 0.50 |" in rows["xn"]
    assert "| 0.00 |" in rows["din"]
    assert "| 5.8 |" in rows["total (every capacitor once)"]


def test_over_goal_is_marked(tmp_path):
    wc = _module()
    path = tmp_path / "over.spice"
    path.write_text(".subckt sampler vdd vss\nC0 xp vss 3.5f\nC1 xn vss 1f\n.ends\n")
    text = wc.table(str(path), nets=["xp", "xn"])
    assert "| xp | 3.50 | <= 3 (over) |" in text
    assert "| xn | 1.00 | <= 3 |" in text


def test_a_net_of_the_table_missing_fails():
    wc = _module()
    # the small case has no yn (nor ga0 ...): the full table must refuse it rather than print a zero
    with pytest.raises(wc.NetlistError, match="net yn is not in"):
        wc.table(CASE)


@pytest.mark.parametrize("text, why", [
    ("", "no .subckt"),
    (".subckt sampler vdd vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "no capacitors"),
    (".subckt sampler vdd vss\nC0 dip vss 1.5e-15\nC1 dip vss one\n.ends\n", "not a capacitance"),
    (".subckt sampler vdd vss\nC0 dip vss\n.ends\n", "two nodes and a value"),
    (".subckt sampler vdd vss\nC0 dip vss -1f\n.ends\n", "negative"),
    (".subckt sampler vdd vss\nC0 dip vss 1.5e-15\nC1 dip din_ 2", "no .ends"),
    ("+ vss 1f\n.subckt sampler vdd vss\n.ends\n", "continuation"),
])
def test_garbled_netlists_fail(tmp_path, text, why):
    wc = _module()
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(wc.NetlistError, match=why):
        wc.read(str(path))


def test_missing_file_fails_from_the_command_line(tmp_path):
    wc = _module()
    with pytest.raises(SystemExit) as exit_info:
        wc.main(["wiring_caps.py", str(tmp_path / "absent.spice")])
    assert "cannot read" in str(exit_info.value)
