"""Readers of the OpenROAD flow's reports and logs for bench `flow` (flow/flow_bench.py).

Each reader takes a report's text and returns its figure, or raises ReportError when the report is missing, a
section is absent, or a line that should carry a figure can't be read: the bench then prints no figure for it and
fails. None of them guesses a value.

- sta_figures: flow/sta_corner.tcl's log for one corner (OpenSTA): each clock's period, the worst max-type slack
  (setup, recovery, max_delay) and the worst min-type slack (hold, removal).
- derate_pct: an SDC written by OpenSTA (the flow's routed 5_route.sdc, or a corner session's constraints as read): the
  smaller of the early and late derates, as a percentage of 1, from set_timing_derate lines that cover both cell and
  net delays of data and clock paths.
- route_violations: the detailed router's log (5_2_route.log): the count of its last "Number of violations" line
  after the last detailed_route; and its DRC report (5_route_drc.rpt), whose markers must be as many.
- antenna_violations: the route log's last check_antennas count ("Found N net violations") after detailed routing,
  against check_antennas's report (drt_antennas.log), which lists the violating nets.
- check_setup_findings: the section of flow/sta_corner.tcl's log between "check_setup:" and "check_setup end"
  (OpenSTA's check_setup -verbose): each finding ("Warning: There are N unconstrained endpoints." and the like)
  with the N names listed under it. The bench fails on any finding, an unconstrained endpoint above all.
"""

import re

NUM = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def _need(text, what):
    if text is None:
        raise ReportError(f"{what}: the report is missing")
    if not text.strip():
        raise ReportError(f"{what}: the report is empty")
    return text


def sta_figures(text):
    """{'periods': {clock: ns}, 'setup_slack_ns': float, 'hold_slack_ns': float} from a corner's STA log."""
    _need(text, "sta log")
    periods = {}
    for line in text.splitlines():
        if line.startswith("clock "):
            m = re.fullmatch(rf"clock (\S+) period ({NUM})", line.strip())
            if not m:
                raise ReportError(f"sta log: unreadable clock line {line!r}")
            periods[m.group(1)] = float(m.group(2))
    if not periods:
        raise ReportError("sta log: no clock period line")
    slack = {}
    for side in ("max", "min"):
        lines = [l.strip() for l in text.splitlines() if l.strip().startswith(f"worst slack {side}")]
        if not lines:
            raise ReportError(f"sta log: no 'worst slack {side}' line")
        if len(lines) > 1:
            raise ReportError(f"sta log: {len(lines)} 'worst slack {side}' lines, one expected")
        m = re.fullmatch(rf"worst slack {side} ({NUM})", lines[0])
        if not m:
            raise ReportError(f"sta log: unreadable line {lines[0]!r}")
        slack[side] = float(m.group(1))
    return {"periods": periods, "setup_slack_ns": slack["max"], "hold_slack_ns": slack["min"]}


def derate_pct(sdc_text):
    """The smaller of the early and late OCV derates in percent, from OpenSTA's written SDC."""
    _need(sdc_text, "sdc")
    early = late = None
    for line in sdc_text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        words = line.split()
        m = re.fullmatch(NUM, words[-1]) if len(words) > 1 else None
        if not m:
            raise ReportError(f"sdc: unreadable derate line {line!r}")
        opts = set(words[1:-1])
        if not opts <= {"-early", "-late"} or len(opts) != 1:
            # a derate on part of the delays (cells only, nets only, clocks or data only, one instance) does not
            # make the block's derate
            continue
        factor = float(words[-1])
        if "-early" in opts:
            early = factor
        else:
            late = factor
    if early is None or late is None:
        raise ReportError("sdc: no set_timing_derate "
                          + ("-early and -late" if early is None and late is None else
                             "-early" if early is None else "-late")
                          + " on all delays")
    return round(min((1.0 - early) * 100.0, (late - 1.0) * 100.0), 6)


def route_violations(log_text, drc_text):
    """Detailed-route DRC markers: the router log's last count, checked against the DRC report's markers."""
    _need(log_text, "route log")
    if drc_text is None:
        raise ReportError("route DRC report: the report is missing")
    if "detailed_route" not in log_text:
        raise ReportError("route log: no detailed_route run in it")
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" in line:
            m = re.search(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$", line)
            if not m:
                raise ReportError(f"route log: unreadable line {line!r}")
            counts.append(int(m.group(1)))
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    if not re.search(r"Complete detail routing|DRT-0198", log_text):
        raise ReportError("route log: detailed routing did not complete")
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if markers != counts[-1]:
        raise ReportError(f"route: the log's last count {counts[-1]} and the DRC report's {markers} markers differ")
    return counts[-1]


def antenna_violations(log_text, report_text):
    """Nets with antenna violations: the last check_antennas count in the route log after detailed routing completed
    (an earlier one may precede a repair), checked against check_antennas's report file (drt_antennas.log), which
    lists the violating nets and is empty when there are none."""
    _need(log_text, "route log")
    if report_text is None:
        raise ReportError("antenna report: the report is missing")
    done = [m.end() for m in re.finditer(r"Complete detail routing", log_text)]
    if not done:
        raise ReportError("route log: detailed routing did not complete")
    tail = log_text[done[-1]:]
    found = re.findall(r"Found\s+(\S+)\s+net violations", tail)
    if not found:
        raise ReportError("route log: no 'Found N net violations' line after detailed routing")
    if not re.fullmatch(r"\d+", found[-1]):
        raise ReportError(f"route log: unreadable antenna count {found[-1]!r}")
    nets = int(found[-1])
    if nets == 0 and "VIOLATED" in report_text:
        raise ReportError("antenna: the log counts no net but the report lists violations")
    return nets


def check_setup_findings(text):
    """{finding: [names]} from check_setup -verbose's section of a corner's STA log; {} when it found nothing.
    Each finding reads "Warning: There is 1 X." or "Warning: There are N X.", followed by N indented names; a count
    that the list does not match, a line of another form, or a section without its end marker raises."""
    _need(text, "sta log")
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == "check_setup:"]
    ends = [i for i, l in enumerate(lines) if l.strip() == "check_setup end"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReportError(f"sta log: {len(starts)} 'check_setup:' and {len(ends)} 'check_setup end' lines, "
                          "one of each in order expected")
    out = {}
    cur = None
    want = 0
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(?:\[WARNING STA-\d+\]|Warning:)\s+There (?:is|are) (\d+) (.+?)\.\s*", line)
        if m:
            if cur is not None and len(out[cur]) != want:
                raise ReportError(f"check_setup: {want} {cur} counted, {len(out[cur])} listed")
            cur, want = m.group(2), int(m.group(1))
            if cur in out:
                raise ReportError(f"check_setup: {cur!r} reported twice")
            out[cur] = []
        elif cur is not None and re.fullmatch(r"\s+\S.*", line):
            out[cur].append(line.strip())
        else:
            raise ReportError(f"check_setup: unreadable line {line!r}")
    if cur is not None and len(out[cur]) != want:
        raise ReportError(f"check_setup: {want} {cur} counted, {len(out[cur])} listed")
    return out
