"""Bench `flow`'s readers of the OpenROAD flow's reports (flow/flow_report.py): known answers on typed excerpts
(tests/cases/flow/), and garbled or missing input that must fail."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

from flow_report import (ReportError, antenna_violations, check_setup_findings, derate_pct,  # noqa: E402
                         route_violations, sta_figures)

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- one corner's STA log ----

def test_sta_known_answer():
    got = sta_figures(case("sta_slow.log"))
    assert got["periods"] == {"clk": 8.0, "wclk": 4.0}
    assert got["setup_slack_ns"] == pytest.approx(0.2173, abs=1e-9)
    assert got["hold_slack_ns"] == pytest.approx(0.0841, abs=1e-9)


def test_sta_negative_slack_read_as_negative():
    text = case("sta_slow.log").replace("worst slack max 0.2173", "worst slack max -1.3514")
    assert sta_figures(text)["setup_slack_ns"] == pytest.approx(-1.3514, abs=1e-9)


def test_sta_garbled_slack_fails():
    with pytest.raises(ReportError, match="unreadable"):
        sta_figures(case("sta_garbled.log"))


def test_sta_missing_hold_fails():
    with pytest.raises(ReportError, match="worst slack min"):
        sta_figures(case("sta_no_hold.log"))


def test_sta_missing_clock_or_report_fails():
    text = "\n".join(l for l in case("sta_slow.log").splitlines() if not l.startswith("clock "))
    with pytest.raises(ReportError, match="clock"):
        sta_figures(text)
    with pytest.raises(ReportError, match="missing"):
        sta_figures(None)
    with pytest.raises(ReportError, match="empty"):
        sta_figures("\n")


def test_sta_garbled_clock_line_fails():
    text = case("sta_slow.log").replace("clock clk period 8.0000", "clock clk period eight")
    with pytest.raises(ReportError, match="clock line"):
        sta_figures(text)


def test_sta_two_worst_lines_fail():
    text = case("sta_slow.log") + "worst slack max 5.0\n"
    with pytest.raises(ReportError, match="one expected"):
        sta_figures(text)


# ---- derate from the written SDC ----

def test_derate_known_answer():
    assert derate_pct(case("final.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_derate_takes_the_smaller_in_both_orders():
    early_small = case("final.sdc").replace("-early 0.9500", "-early 0.9600")   # early 4 %, late 5 %
    late_small = case("final.sdc").replace("-late 1.0500", "-late 1.0400")      # early 5 %, late 4 %
    assert derate_pct(early_small) == pytest.approx(4.0, abs=1e-9)
    assert derate_pct(late_small) == pytest.approx(4.0, abs=1e-9)


def test_derate_missing_late_fails():
    text = "\n".join(l for l in case("final.sdc").splitlines() if "-late" not in l)
    with pytest.raises(ReportError, match="-late"):
        derate_pct(text)


def test_derate_on_cells_only_is_not_the_blocks():
    text = case("final.sdc").replace("set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500")
    with pytest.raises(ReportError, match="-late"):
        derate_pct(text)


def test_derate_garbled_fails():
    text = case("final.sdc").replace("-early 0.9500", "-early 0,95")
    with pytest.raises(ReportError, match="unreadable"):
        derate_pct(text)
    with pytest.raises(ReportError, match="missing"):
        derate_pct(None)


# ---- detailed-route DRC ----

def test_route_known_answers():
    assert route_violations(case("route_ok.log"), case("route_ok_drc.rpt")) == 0
    assert route_violations(case("route_two.log"), case("route_two_drc.rpt")) == 2


def test_route_count_and_report_must_agree():
    with pytest.raises(ReportError, match="differ"):
        route_violations(case("route_ok.log"), case("route_two_drc.rpt"))
    with pytest.raises(ReportError, match="differ"):
        route_violations(case("route_two.log"), case("route_ok_drc.rpt"))


def test_route_garbled_count_fails():
    with pytest.raises(ReportError, match="unreadable"):
        route_violations(case("route_garbled.log"), case("route_ok_drc.rpt"))


def test_route_missing_inputs_fail():
    with pytest.raises(ReportError, match="missing"):
        route_violations(None, case("route_ok_drc.rpt"))
    with pytest.raises(ReportError, match="missing"):
        route_violations(case("route_ok.log"), None)
    unfinished = case("route_ok.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="did not complete"):
        route_violations(unfinished, case("route_ok_drc.rpt"))
    no_counts = "\n".join(l for l in case("route_ok.log").splitlines() if "Number of violations" not in l)
    with pytest.raises(ReportError, match="Number of violations"):
        route_violations(no_counts, case("route_ok_drc.rpt"))


# ---- antennas ----

def test_antenna_known_answers():
    # the check before detailed routing (2 nets) is not the routed block's
    assert antenna_violations(case("antenna_route_ok.log"), case("antenna_report_empty.log")) == 0
    three = case("antenna_route_ok.log").replace("Design area", "[INFO ANT-0002] Found 3 net violations.\nDesign area")
    assert antenna_violations(three, case("antenna_report_three.log")) == 3


def test_antenna_takes_the_last_check_in_both_orders():
    log = case("antenna_route_ok.log")
    i = log.index("[INFO ANT-0002] Found 0 net violations.")
    body = log[:i]
    after = "[INFO ANT-0002] Found {} net violations.\n[INFO ANT-0002] Found {} net violations.\n"
    assert antenna_violations(body + after.format(3, 0), case("antenna_report_empty.log")) == 0
    assert antenna_violations(body + after.format(0, 3), case("antenna_report_three.log")) == 3


def test_antenna_garbled_and_missing_fail():
    log = case("antenna_route_ok.log")
    garbled = log.replace("Found 0 net violations.", "Found O net violations.")
    with pytest.raises(ReportError, match="unreadable"):
        antenna_violations(garbled, case("antenna_report_empty.log"))
    after = log[log.index("[INFO DRT-0198]"):]
    no_check = log.replace(after, "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="Found N net violations"):
        antenna_violations(no_check, case("antenna_report_empty.log"))
    with pytest.raises(ReportError, match="did not complete"):
        antenna_violations(log.replace("Complete detail routing", "Stopped"), case("antenna_report_empty.log"))
    with pytest.raises(ReportError, match="missing"):
        antenna_violations(None, case("antenna_report_empty.log"))
    with pytest.raises(ReportError, match="missing"):
        antenna_violations(log, None)


def test_antenna_log_and_report_must_agree():
    with pytest.raises(ReportError, match="lists violations"):
        antenna_violations(case("antenna_route_ok.log"), case("antenna_report_three.log"))


# ---- check_setup -verbose ----

def test_check_setup_clean_section_finds_nothing():
    text = case("sta_slow.log").replace("check_setup:\n", "check_setup:\ncheck_setup end\n", 1)
    assert check_setup_findings(text) == {}


def test_check_setup_known_findings():
    got = check_setup_findings(case("check_setup_findings.log"))
    assert got["unconstrained endpoints"] == ["z", "r2/D", "r3/D"]
    assert got["input port missing set_input_delay"] == ["b"]
    assert got["unclocked register/latch pin"] == ["r3/CLK"]
    assert len(got) == 4


def test_check_setup_count_against_list_and_garbled_fail():
    text = case("check_setup_findings.log")
    with pytest.raises(ReportError, match="3 unconstrained endpoints counted, 2 listed"):
        check_setup_findings(text.replace("  r3/D\n", ""))
    with pytest.raises(ReportError, match="counted"):
        check_setup_findings(text.replace("There is 1 unclocked", "There are 2 unclocked"))
    with pytest.raises(ReportError, match="unreadable"):
        check_setup_findings(text.replace("Warning: There are 3 unconstrained endpoints.", "Warning: 3 endpoints"))


def test_check_setup_missing_section_or_end_fails():
    text = case("check_setup_findings.log")
    with pytest.raises(ReportError, match="one of each"):
        check_setup_findings(text.replace("check_setup end\n", ""))
    with pytest.raises(ReportError, match="one of each"):
        check_setup_findings(text.replace("check_setup:\n", ""))
    with pytest.raises(ReportError, match="missing"):
        check_setup_findings(None)


# ---- the flow's threads (flow/flow_bench.py) ----

def test_flow_threads_capped():
    from flow_bench import FLOW_THREADS, flow_threads
    assert FLOW_THREADS == 8
    assert flow_threads({}, 16) == 8
    assert flow_threads({}, 8) == 8
    assert flow_threads({}, 3) == 3


def test_flow_threads_fewer_cores_than_the_cap():
    from flow_bench import flow_threads
    assert flow_threads({}, 1) == 1


def test_flow_threads_num_cores_given():
    from flow_bench import flow_threads
    assert flow_threads({"NUM_CORES": "5"}, 2) == 5
    assert flow_threads({"NUM_CORES": "1"}, 8) == 1


@pytest.mark.parametrize("bad", ["", "two", "0", "-2", "2.5"])
def test_flow_threads_garbled_num_cores_fails(bad):
    from flow_bench import flow_threads
    with pytest.raises(ValueError):
        flow_threads({"NUM_CORES": bad}, 8)


def test_flow_threads_no_core_fails():
    from flow_bench import flow_threads
    with pytest.raises(ValueError):
        flow_threads({}, 0)
