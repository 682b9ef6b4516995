#!/usr/bin/env python3
"""Bench `logic`: igmara_logic's self-checking bench closed around the model, and the Icarus reset test.

1. cocotb on Icarus (rtl/bench/logic_cases.py on rtl/bench/tb_igmara.sv): the model decides the samplers'
   bits from the codes that the logic drives; cases: register reset values and read-back, the nominal training
   (trims, map and centre against the model), calibration with offsets inside the trim range and one that can't
   succeed, no eye, a time-out (no wclk), the eye step's time-out with accesses refused while training runs, planted
   PRBS7 errors, alignment at each of 16 phases; calibration after a slip that is not a multiple of 4, two trainings
   in a row, an alignment failure, calibration with noise above one trim step, reset mid-training, back-to-back APB
   transfers, a whole training whose calibration can't succeed, a closed eye on random decisions.
   The nominal and calibration cases draw the model's noise and jitter from a fixed-seed generator.
2. the reset test: plain Icarus on rtl/bench/reset_tb.sv (every output at three instants in and after reset, and
   through two rounds of APB reads of every register and map entry, the word unknown until wclk starts).
Prints each failing case with its reason, then `failures = N`, `cases = N` and `unknown_outputs = N`. Exits non-zero
only when it cannot run (a tool or file missing, the simulation crashed, a case that never reported, no reset-test
figure).

Development only (refused when $SIGNOFF_DIR is set, i.e. under signoff, which runs the bench as committed):
--params P.json (default model/params/tt.json), --dfe CODE (default: the budget's code on the model), and the
environment's IGMARA_WCLK_PHASE (ps: another phase of wclk to clk than the bench's 1300).
The cocotb tests are always split into the same MAX_PARTS (4) shares (parts: longest first, by the seconds in
TEST_SECONDS), each run in its own folder, part0 .. part3, so that every machine gives every case the same stimulus;
as many of the four run at once as the cores this process may use (at most four). Work files go to $SIGNOFF_DIR,
else a temporary folder: each run's simulator log is partK/cocotb_bench.log there. No run has a time limit of its
own: the bench's `minutes` in signoff/igmara.toml is the one wall-clock bound.
"""

import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)

CASES = (["register_reset", "register_readback", "nominal_training", "calibration_offsets",
          "calibration_cannot_succeed", "no_eye", "timeout_no_wclk", "timeout_eye_step",
          "prbs_errors_planted"]
         + [f"alignment_phase_{k}" for k in range(16)] + ["alignment_slip_follows_phase"]
         + ["calibration_after_slip", "training_twice", "alignment_failure", "calibration_noise_above_step",
            "reset_mid_training", "apb_back_to_back", "training_calibration_fails", "no_eye_random_data",
            "eye_minimum", "abort", "alignment_not_unique", "fifo_flush"])


RESET_READS = 2 * (17 + 64)    # the reset test's APB reads: registers 0x000..0x040 and the 64 map entries, twice


class BenchError(Exception):
    pass


def rtl_sources():
    src = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not src:
        raise BenchError("no rtl/*.sv")
    return src


def budget_dfe(params_path):
    from model.budget import dfe_code
    from model.params import load_params
    return int(dfe_code(load_params(params_path)))


def run_cocotb(workdir, params_path, dfe, mode, extra=None, testcase=None):
    """Build and run the cocotb cases; returns the path of the results file."""
    from cocotb_tools.runner import get_runner
    results = os.path.join(workdir, f"results_{mode}.jsonl")
    if os.path.exists(results):
        os.remove(results)
    runner = get_runner("icarus")
    build = os.path.join(workdir, "sim_build")
    # IGMARA_WCLK_PHASE (ps, development only): another phase of wclk to clk than the bench's 1300 ps
    phase = os.environ.get("IGMARA_WCLK_PHASE")
    if phase and os.environ.get("SIGNOFF_DIR"):
        raise BenchError("IGMARA_WCLK_PHASE is a development switch, refused under signoff ($SIGNOFF_DIR is set)")
    params = {"WCLK_PHASE": int(phase)} if phase else {}
    runner.build(sources=rtl_sources() + [os.path.join(HERE, "tb_igmara.sv")], hdl_toplevel="tb_igmara",
                 build_args=["-g2012"], build_dir=build, always=True, parameters=params,
                 log_file=os.path.join(workdir, f"build_{mode}.log"))
    env = {"IGMARA_PARAMS": os.path.abspath(params_path), "IGMARA_DFE": str(dfe), "IGMARA_RESULTS": results,
           "IGMARA_MODE": mode,
           "PYTHONPATH": os.pathsep.join([HERE, ROOT] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep)
                                                        if p])}
    env.update(extra or {})
    log = os.path.join(workdir, f"cocotb_{mode}.log")
    try:
        runner.test(hdl_toplevel="tb_igmara", test_module="logic_cases", test_dir=HERE, build_dir=build,
                    extra_env=env, results_xml=os.path.join(workdir, f"results_{mode}.xml"), log_file=log,
                    testcase=testcase)
    except Exception as e:      # the runner raises when the simulator fails
        raise BenchError(f"the cocotb run failed ({type(e).__name__}: {e}); see {log}")
    return results


MAX_PARTS = 4                  # the cocotb tests' shares, each one cocotb run: the same four on every machine

# The cocotb tests of logic_cases.py in bench mode (a test may record several cases: case_alignment the 16 phases
# and the slip, case_registers the reset values and the read-back, case_calibration both calibrations), with their
# seconds in one run of all of them (results_bench.xml of `signoff sim signoff/igmara.toml logic` at a60466b on one
# core, 2026-12-21; the others under 3 s), by which parts() shares them out. A test missing here runs nowhere, and
# its cases fail as never reported.
TEST_SECONDS = {"case_eye_minimum": 217, "case_nominal": 151, "case_training_twice": 137, "case_fifo_flush": 132,
                "case_no_eye_random_data": 114, "case_no_eye": 22, "case_abort": 3, "case_alignment": 2,
                "case_reset_mid_training": 2, "case_eye_timeout": 1, "case_calibration": 1, "case_prbs_errors": 1,
                "case_calibration_after_slip": 1, "case_training_calibration_fails": 1, "case_registers": 1,
                "case_timeout": 1, "case_calibration_noise": 1, "case_alignment_not_unique": 1,
                "case_alignment_failure": 1, "case_apb_back_to_back": 1}


def parts(n, seconds=None):
    """The cocotb tests in at most n shares, each test in exactly one: longest first, each to the share with the
    least time so far (ties to the lower share). Returns the shares that hold a test, each in that order."""
    seconds = TEST_SECONDS if seconds is None else seconds
    shares = [[] for _ in range(max(1, n))]
    load = [0.0] * len(shares)
    for name in sorted(seconds, key=lambda k: (-seconds[k], k)):
        k = min(range(len(shares)), key=lambda j: (load[j], j))
        shares[k].append(name)
        load[k] += seconds[name]
    return [s for s in shares if s]


def run_cases(workdir, params_path, dfe, n):
    """The cocotb tests in their MAX_PARTS shares (parts(MAX_PARTS): the same shares on every machine and every run,
    so a run repeats whatever the cores), at most n runs at once, each in its own folder (part0 ..) with its own
    build. Every case starts from its own reset and draws its noise
    from its own fixed-seed generators, but what it meets still depends on the simulated time at which it starts:
    the word boundary that the gearbox powers up with (the slip that alignment finds) and so the decisions that
    consume the noise generator. Against one run of all the tests (a60466b, 2026-12-21) the 4 shares gave every
    case the same verdict, the alignment cases other slips (their slip plus phase constant, 8 against 0), and
    calibration_noise_above_step other trims inside its bound. Returns the records of all the runs (read_results),
    a case reported twice failing."""
    from concurrent.futures import ThreadPoolExecutor
    shares = parts(MAX_PARTS)
    dirs = [os.path.join(workdir, f"part{k}") for k in range(len(shares))]
    for d in dirs:
        os.makedirs(d, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(n, len(shares)))) as ex:
        futs = [ex.submit(run_cocotb, d, params_path, dfe, "bench", testcase=share) for d, share in zip(dirs, shares)]
        paths = [f.result() for f in futs]
    recs = {}
    for path in paths:
        for name, r in read_results(path).items():
            if name in recs:
                raise BenchError(f"case {name} reported twice")
            recs[name] = r
    return recs


def reset_test(workdir):
    """The Icarus reset test; returns (unknown_outputs, log)."""
    vvp = os.path.join(workdir, "reset_tb.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(HERE, "reset_tb.sv")] + rtl_sources(),
                       capture_output=True, text=True)
    if p.returncode:
        raise BenchError(f"iverilog failed on the reset test: {p.stderr.strip()[:500]}")
    # no time limit of its own: reset_tb.sv ends by $finish after a fixed count of cycles, and the bench's
    # `minutes` is the one wall-clock bound
    p = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    m = re.findall(r"^unknown_outputs = (\d+)$", p.stdout, re.M)
    if p.returncode or len(m) != 1:
        raise BenchError(f"reset test gave no unknown_outputs figure (exit {p.returncode}): {p.stdout[-500:]}")
    r = re.findall(r"^reads_checked = (\d+)$", p.stdout, re.M)
    if r != [str(RESET_READS)]:
        raise BenchError(f"reset test made {r or 'no'} APB reads, {RESET_READS} expected: {p.stdout[-500:]}")
    return int(m[0]), p.stdout


def read_results(path):
    if not os.path.exists(path):
        raise BenchError("the cocotb run wrote no results (it crashed before its first case)")
    recs = {}
    with open(path) as f:
        for line in f:
            r = json.loads(line)
            if r["case"] in recs:
                raise BenchError(f"case {r['case']} reported twice")
            recs[r["case"]] = r
    return recs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=None, help="development only: model parameters (default model/params/tt.json)")
    ap.add_argument("--dfe", type=int, default=None, help="development only: the DFE code (default: the budget's)")
    a = ap.parse_args(argv)
    dev = [n for n, used in (("--params", a.params is not None), ("--dfe", a.dfe is not None),
                             ("IGMARA_WCLK_PHASE", bool(os.environ.get("IGMARA_WCLK_PHASE")))) if used]
    if os.environ.get("SIGNOFF_DIR") and dev:
        print(f"bench logic cannot run: development switches refused under signoff ($SIGNOFF_DIR is set): "
              f"{', '.join(dev)}", file=sys.stderr)
        return 2
    if a.params is None:
        a.params = os.path.join(ROOT, "model", "params", "tt.json")
    t0 = time.time()
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="igmara_logic_")
    os.makedirs(workdir, exist_ok=True)
    try:
        if not os.path.exists(a.params):
            raise BenchError(f"no model parameters at {a.params}")
        dfe = budget_dfe(a.params) if a.dfe is None else a.dfe
        print(f"bench logic: params {os.path.relpath(a.params, ROOT)}, DFE code {dfe}"
              f"{' (the budget on the model)' if a.dfe is None else ''}")
        n = max(1, min(MAX_PARTS, len(os.sched_getaffinity(0))))
        print(f"bench logic: the {len(CASES)} cases ({len(TEST_SECONDS)} cocotb tests) in {MAX_PARTS} cocotb runs, "
              f"{n} at once")
        recs = run_cases(workdir, a.params, dfe, n)
        unknown, _ = reset_test(workdir)
    except BenchError as e:
        print(f"bench logic cannot run: {e}", file=sys.stderr)
        return 2
    failures = 0
    for name in CASES:
        r = recs.get(name)
        if r is None:
            print(f"case {name}: FAIL: never reported (the case crashed)")
            failures += 1
        elif not r["ok"]:
            print(f"case {name}: FAIL: {'; '.join(r['reasons'])}")
            failures += 1
        else:
            info = ", ".join(f"{k} {v}" for k, v in r["info"].items())
            print(f"case {name}: pass{' (' + info + ')' if info else ''}")
    extra = sorted(set(recs) - set(CASES))
    for name in extra:
        print(f"case {name}: FAIL: not a case of this bench")
        failures += 1
    print(f"bench run time: {time.time() - t0:.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown}")
    missing = [n for n in CASES if n not in recs]
    return 2 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
