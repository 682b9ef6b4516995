#!/usr/bin/env python3
"""Bench `flow`: the Igmara logic through the kit's stock OpenROAD flow (sky130hd), then each corner timed alone.

1. flow/run.sh WORK route runs the flow from an empty work folder ($SIGNOFF_DIR/flow under signoff, else build/flow;
   its logs, objects, reports and results are removed first) to the routed block (ORFS's `route` target: synthesis
   to detailed routing and filler cells, 5_route.odb and 5_route.sdc), repairing at the slow and fast corners
   (CORNERS), with flow/constraint.sdc. ORFS's `finish` (the final report's extraction, IR drop and images, the GDS)
   is not run: no figure reads it, and its 6_final.odb and 6_final.sdc are 5_route's with the power pins connected
   and a copy (both corners' reports came out the same line for line on either, docs/notes/flow.md). flow/run.sh
   with no target still runs the whole flow to the GDS (docs/plots/plot_layout.py draws it).
2. flow/sta_corner.tcl on 5_route.odb, once with the slow Liberty alone (ss, 100 C, 1.60 V; the kit's max RC rules)
   and once with the fast one alone (ff, -40 C, 1.95 V; min RC), with the same SDC and its 5 % derate.
3. Prints, read from those reports and the flow's own (flow/flow_report.py): period_ns (clk's), derate_pct (the
   flow's routed SDC, 5_route.sdc, and both corner sessions: the smallest), setup_slack_slow_ns, hold_slack_slow_ns,
   setup_slack_fast_ns, hold_slack_fast_ns, route_violations (5_2_route.log against 5_route_drc.rpt),
   antenna_violations (5_2_route.log's last check against drt_antennas.log); and period_wclk_ns beside them.
   Each corner's check_setup -verbose must find nothing: an unconstrained endpoint (or a port without its delay, an
   unclocked register, a loop) fails the bench, its names printed.
A figure whose report is missing or can't be read is not printed, and the bench exits non-zero; so does a flow that
fails. NUM_CORES is what the flow's tools may use: when it is not set, flow_threads() gives the cores this process may
use, at most FLOW_THREADS.
"""

import os
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from flow_report import (ReportError, antenna_violations, check_setup_findings, derate_pct,  # noqa: E402
                         route_violations, sta_figures)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
RCX = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "openlane")
# the corners as flow/config.mk gives them to the flow, and the kit's RC rules for each
CORNERS = {
    "slow": (os.path.join(LIB, "sky130_fd_sc_hd__ss_100C_1v60.lib"), os.path.join(RCX, "rules.openrcx.sky130A.max.calibre")),
    "fast": (os.path.join(LIB, "sky130_fd_sc_hd__ff_n40C_1v95.lib"), os.path.join(RCX, "rules.openrcx.sky130A.min.calibre")),
}
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
STAGE = os.path.join("sky130hd", "igmara_logic", "base")
# The flow's threads when NUM_CORES is not set: at most this many, fewer where this process may use fewer cores.
# The logic's flow notes, "Threads" and "Threads, OpenMP's wait and the antenna margin": on an idle machine the flow's
# CPU time hardly depends on its threads; on a loaded one, threads spinning at OpenMP's barriers cost CPU time
# (global placement 120.7 CPU s with libgomp's spinning, 46.9 without, 2 threads, the same ODB, 2026-12-21), which
# OMP_WAIT_POLICY=PASSIVE (below) removes. Held to 2 threads the flow took 61.6 minutes on two shared cores (07daf50)
# and needs at least 31 on two free ones, past what CI can give the bench that signoff starts last; with the threads
# asleep at their barriers, threads on cores that other runs hold cost no CPU time, so the cap is the machine's eight.
FLOW_THREADS = 8


def flow_threads(env, cores):
    """NUM_CORES for the flow: env's own when it is set (a positive whole number, else ValueError), else the
    number of cores that this process may use (cores), at most FLOW_THREADS."""
    given = env.get("NUM_CORES")
    if given is None:
        if cores < 1:
            raise ValueError(f"no core to run on ({cores})")
        return min(FLOW_THREADS, cores)
    if not given.strip().isdigit() or int(given) < 1:
        raise ValueError(f"NUM_CORES is not a positive whole number: {given!r}")
    return int(given)


def read(path):
    """The file's text, or None when it does not exist (the reader then fails on it)."""
    try:
        with open(path) as f:
            return f.read()
    except FileNotFoundError:
        return None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(folder, "flow") if folder else os.path.join(ROOT, "build", "flow")
    env = dict(os.environ, TMPDIR="/tmp")
    # OpenMP's threads sleep at a barrier instead of spinning there (libgomp spins by default): on a machine shared
    # with other runs a spinning thread burns CPU time while the one that it waits for is not running. The results
    # do not depend on it (the same threads do the same work in the same order).
    env.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    try:
        env["NUM_CORES"] = str(flow_threads(os.environ, len(os.sched_getaffinity(0))))
    except ValueError as e:
        print(f"bench flow: {e}; no figure")
        return 1
    t0 = time.time()
    os.makedirs(work, exist_ok=True)
    # run.sh empties WORK only for the whole flow; with a target it goes on from what WORK holds
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, sub), ignore_errors=True)
    with open(os.path.join(work, "flow_run.log"), "w") as log:
        flow = subprocess.run([os.path.join(HERE, "run.sh"), work, "route"], stdout=log, stderr=subprocess.STDOUT,
                              env=env)
    print(f"bench flow: flow/run.sh {work} route (NUM_CORES {env['NUM_CORES']}, OMP_WAIT_POLICY "
          f"{env['OMP_WAIT_POLICY']}) exit {flow.returncode} "
          f"after {time.time() - t0:.0f} s; log {log.name}")
    if flow.returncode != 0:
        print("bench flow: the flow failed; no figure")
        return 1
    results = os.path.join(work, "results", STAGE)
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    odb = os.path.join(results, "5_route.odb")
    if not os.path.exists(odb):
        print(f"bench flow: no {odb}; no figure")
        return 1

    # each corner alone, both at once (one openroad each)
    runs = {}
    for name, (lib, rcx) in CORNERS.items():
        out = os.path.join(work, "sta", name)
        os.makedirs(out, exist_ok=True)
        cenv = dict(env, IGMARA_ODB=odb, IGMARA_LIB=lib, IGMARA_RCX=rcx, IGMARA_SDC=SDC, IGMARA_OUT=out)
        f = open(os.path.join(out, "sta.log"), "w")
        p = subprocess.Popen(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(HERE, "sta_corner.tcl")],
                             stdout=f, stderr=subprocess.STDOUT, env=cenv, cwd=out)
        runs[name] = (p, f, out)
    sta = {}
    failed = False
    for name, (p, f, out) in runs.items():
        p.wait()
        f.close()
        text = read(os.path.join(out, "sta.log"))
        if p.returncode != 0:
            print(f"bench flow: the {name} corner's timing exited {p.returncode} (see {out}/sta.log)")
            failed = True
            continue
        try:
            sta[name] = sta_figures(text)
            sta[name]["sdc"] = read(os.path.join(out, "constraints_as_read.sdc"))
        except ReportError as e:
            print(f"bench flow: {name}: {e}")
            failed = True
        # check_setup: any finding (an unconstrained endpoint, a port without its delay, an unclocked register, a
        # loop) fails the bench; a section that can't be read fails it too
        try:
            found = check_setup_findings(text)
        except ReportError as e:
            print(f"bench flow: {name}: {e}")
            failed = True
        else:
            for what, names in found.items():
                print(f"bench flow: {name}: check_setup: {len(names)} {what}: {', '.join(names[:10])}"
                      + (" ..." if len(names) > 10 else ""))
            if found:
                failed = True
            else:
                print(f"bench flow: {name}: check_setup: no unconstrained endpoint, no other finding")

    figures = []
    try:
        periods = {p for s in sta.values() for p in [s["periods"].get("clk")]}
        if len(sta) != len(CORNERS) or None in periods or len(periods) != 1:
            raise ReportError(f"clk's period is not read from both corners alike: {periods}")
        figures.append(("period_ns", periods.pop()))
    except ReportError as e:
        print(f"bench flow: period: {e}")
        failed = True
    try:
        sdcs = [read(os.path.join(results, "5_route.sdc"))] + [s["sdc"] for s in sta.values()]
        if len(sdcs) != 1 + len(CORNERS):
            raise ReportError("a corner's constraints as read are missing")
        figures.append(("derate_pct", min(derate_pct(t) for t in sdcs)))
    except ReportError as e:
        print(f"bench flow: derate: {e}")
        failed = True
    for name in CORNERS:
        if name in sta:
            figures.append((f"setup_slack_{name}_ns", sta[name]["setup_slack_ns"]))
            figures.append((f"hold_slack_{name}_ns", sta[name]["hold_slack_ns"]))
    for label, reader, args in (
            ("route_violations", route_violations,
             (read(os.path.join(logs, "5_2_route.log")), read(os.path.join(reports, "5_route_drc.rpt")))),
            ("antenna_violations", antenna_violations,
             (read(os.path.join(logs, "5_2_route.log")), read(os.path.join(reports, "drt_antennas.log"))))):
        try:
            figures.append((label, reader(*args)))
        except ReportError as e:
            print(f"bench flow: {label}: {e}")
            failed = True
    if "slow" in sta and "wclk" in sta["slow"]["periods"]:
        figures.append(("period_wclk_ns", sta["slow"]["periods"]["wclk"]))

    for name, value in figures:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench flow: {time.time() - t0:.0f} s in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
