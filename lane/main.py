"""The command of benches `model` and `lane` (python -m lane model|lane): the model stage, then the PRBS run and
the margin search on its codes (the package's docstring gives the flow)."""

import argparse
import math
import os
import sys

import lane
from lane import LaneError, capture as cap
from lane.decks import (CELLS, MIN_BITS, PRBS_RUNS, T_SETTLE, UI, WORD_PERIOD, lane_deck, lane_t_end, prbs_data,
                        prbs_starts, run_bits)
from concurrent.futures import ThreadPoolExecutor

from lane.margin import (H_BOUND, H_TOL, MARGIN_BOUND, MARGIN_RUNS, MAX_JOBS, READ_AFTER, ROUND_TESTS,
                         check_latches, delay_shift, edge_errors, horizontal_pattern, margin_search, model_error_pct,
                         row_edges, run_chunks, run_margin_batch, sampler_phases)
from lane.prbs import analyse_prbs_runs, read_lane
from lane.runner import Runner, strip_cells
from lane.slots import count_from_env, usable_cores
from lane.stage import _field, dev_stage, ideal_edges, model_stage, record_stage

DEV_FLAGS = ("standin", "codes", "edges", "margin_mv", "aperture_ps", "header", "netlist", "dir", "jobs", "bits",
             "prbs_only", "stage_record", "map_codes", "map_bound", "map_out",
             "map_tests", "prbs_runs", "hmargin", "h_bound")


def progress(msg):
    """A progress line on stderr as each stage starts ("lane: ..."), so that a run in the background can be
    followed (make lane shows these lines)."""
    print(f"lane: {msg}", file=sys.stderr, flush=True)


def parse(argv):
    ap = argparse.ArgumentParser(description=lane.__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["model", "lane"])
    ap.add_argument("--standin", help="development only: cells replaced by behavioural stand-ins")
    ap.add_argument("--header", help="development only: the corner header (default $SIGNOFF_HEADER)")
    ap.add_argument("--netlist", help="development only: the cells' netlist (default $SIGNOFF_NETLIST)")
    ap.add_argument("--dir", help="development only: run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--codes", help="development only: vref,dly,dfe,trim[,trim,trim,trim] instead of the stage")
    ap.add_argument("--edges", help="development only: low,high vref codes where the margin search starts")
    ap.add_argument("--margin-mv", type=float, help="development only: a model margin to compare with")
    ap.add_argument("--aperture-ps", type=float, help="development only: the samplers' aperture")
    ap.add_argument("--jobs", type=int, help="development only: most ngspice runs at once")
    ap.add_argument("--bits", type=int, help=f"development only: counted bits of the PRBS run (default {MIN_BITS})")
    ap.add_argument("--prbs-only", action="store_true", help="development only: the PRBS run alone, no margin search")
    ap.add_argument("--prbs-runs", type=int, help=f"development only: PRBS runs side by side (default {PRBS_RUNS}), "
                    "the counted bits shared between them")
    ap.add_argument("--hmargin", action="store_true", help="development only (make hmargin): the horizontal check "
                    "at the trained vref after the PRBS run, instead of the vertical margin search")
    ap.add_argument("--h-bound", type=int, help=f"development only: most tests of the horizontal check (default "
                    f"{H_BOUND})")
    ap.add_argument("--stage-record", help="development only: a model stage's record (model_stage.json) instead of "
                    "running the stage")
    ap.add_argument("--map-codes", help="development only: the transistor margin map at these delay codes (d,d,..., "
                    "run in this order) after the PRBS run, instead of the margin search and the horizontal check")
    ap.add_argument("--map-bound", type=int, help="development only: most tests a column of the map (default "
                    "lane.margin_map.MAP_BOUND)")
    ap.add_argument("--map-out", help="development only: the map's JSON record (default DIR/margin_map.json)")
    ap.add_argument("--map-tests", type=int, help="development only: most tests of the whole map (a column is started "
                    "only while its bound fits)")
    a = ap.parse_args(argv)
    if a.bits is not None and a.bits < MIN_BITS:
        ap.error(f"--bits: at least {MIN_BITS}")
    if a.codes and a.stage_record:
        ap.error("--codes and --stage-record: one source of codes")
    if a.map_bound is not None and a.map_bound < 1:
        ap.error("--map-bound: at least 1")
    if a.map_tests is not None and a.map_tests < 1:
        ap.error("--map-tests: at least 1")
    if (a.map_bound is not None or a.map_out or a.map_tests is not None) and not a.map_codes:
        ap.error("--map-bound, --map-out and --map-tests go with --map-codes")
    if a.map_codes and a.prbs_only:
        ap.error("--map-codes and --prbs-only: the map needs its margin runs")
    if a.prbs_runs is not None and a.prbs_runs < 1:
        ap.error("--prbs-runs: at least 1")
    if a.h_bound is not None and (a.h_bound < 1 or not a.hmargin):
        ap.error("--h-bound: at least 1, with --hmargin")
    if a.hmargin and (a.map_codes or a.prbs_only):
        ap.error("--hmargin goes without --map-codes and --prbs-only")
    return a


def supply(name):
    v = os.environ.get(name)
    if v is None or v.strip() == "":
        raise LaneError(f"no ${name}: the corner's supply must be given (run under signoff)")
    try:
        x = float(v)
    except ValueError as e:
        raise LaneError(f"${name} = {v!r} is not a number") from e
    if not (x > 0 and math.isfinite(x)):
        raise LaneError(f"${name} = {v!r} is not a supply voltage")
    return x


def default_jobs():
    """Most ngspice runs at once: the cores this process may use, at most MAX_JOBS, and at most $LANE_JOBS when it
    is set (a machine shared with other work; the rounds and their codes do not depend on it). A $LANE_JOBS that is
    not a whole number of at least 1 fails."""
    n = usable_cores()
    cap = count_from_env("LANE_JOBS")
    if cap is not None:
        n = min(n, cap)
    return max(1, min(MAX_JOBS, n))


def main(argv=None):
    a = parse(argv)
    used = [f for f in DEV_FLAGS if getattr(a, f) not in (None, False)]
    if os.environ.get("SIGNOFF_DIR") and used:
        raise LaneError("the signed lane takes its codes from the model stage and runs on transistors only: "
                        f"no development flag under signoff (given: {', '.join('--' + f.replace('_', '-') for f in used)})")
    header = a.header or os.environ.get("SIGNOFF_HEADER")
    netlist = a.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    standins = [c for c in (a.standin or "").split(",") if c]
    for c in standins:
        if c not in CELLS:
            raise LaneError(f"no stand-in for {c}")
    if not (header and netlist and folder):
        raise LaneError("no $SIGNOFF_HEADER, $SIGNOFF_NETLIST or $SIGNOFF_DIR: run under signoff")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise LaneError(f"missing {p}")
    vdd = supply("SIGNOFF_VDD")
    vddq = supply("SIGNOFF_VDDQ")
    vdd2 = vdd  # the DRAM pre-driver supply of the bench model: see fixture/dram_drv.sp
    jobs = a.jobs or default_jobs()
    r = Runner(os.path.join(folder, "lane_runs"), header, strip_cells(netlist, standins, folder), standins,
               vdd, vddq, vdd2)
    r.margin_log = {}

    # 1. the model stage (or, in a development run, the codes given, or a stage's record)
    map_codes, map_source = None, None
    if a.map_codes:
        from lane.margin_map import parse_codes
        map_codes = parse_codes(a.map_codes)
    if a.stage_record:
        stage, map_source = record_stage(a.stage_record)
        print(f"note: development run: codes, patterns and map from a model stage's record, not a stage run here: "
              f"{a.stage_record}; map from {map_source}", file=sys.stderr)
    elif a.codes:
        stage = dev_stage(a)
        print(f"note: development run: codes from the command line, not from the model stage: {stage['codes']}",
              file=sys.stderr)
    else:
        progress("model stage: the fit (block runs), the DFE code, the logic's training on the model")
        stage = model_stage(r, os.path.join(folder, "model_stage"))
    for k, x in stage["figures"].items():
        print(f"{k} = {x:.6g}")
    codes = stage["codes"]
    for k, x in codes.items():
        print(f"code: {k} = {x}")
    print(f"vref_code = {codes['vref']}")
    print(f"dly_code = {codes['dly']}")
    print(f"dfe_code = {codes['dfe']}")
    for k, x in enumerate(codes["trim"]):
        print(f"trim{k}_code = {x}")
    if a.bench == "model":
        return 0

    aperture = None
    if stage.get("params") is not None:
        aperture = float(_field(stage["params"], "aperture_s"))
    elif a.aperture_ps is not None:
        aperture = a.aperture_ps * 1e-12
    if aperture is not None:
        print(f"aperture_ps = {aperture * 1e12:.2f}")
    # 2. the PRBS runs: PRBS_RUNS runs side by side, each from the operating point, each of its own stretch of the
    # one PRBS7 stream (prbs_starts), each counting at least RUN_BITS after its own settling preamble; every counted
    # bit compared with the bit sent, the figures over the runs together (prbs.measure_prbs_runs)
    n_runs = a.prbs_runs or PRBS_RUNS
    t_end = lane_t_end(run_bits(a.bits or MIN_BITS, n_runs))
    starts = prbs_starts(t_end, n_runs)
    runs_in = []
    for k, s0 in enumerate(starts):
        body, sent = lane_deck(r, codes, prbs_data(t_end, s0), t_end)
        runs_in.append((f"lane_p{k}", body, sent))
    progress(f"PRBS runs: {n_runs} ngspice runs of {t_end / UI:.0f} bit times of the whole lane, PRBS7 from stream "
             f"bits {', '.join(map(str, starts))}, {min(jobs, n_runs)} at once")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, n_runs))) as ex:
        folders = list(ex.map(lambda x: r.run(x[0], x[1])[0], runs_in))
    waves = []
    for d, (_, _, sent) in zip(folders, runs_in):
        t, v = read_lane(d)
        waves.append((t, v, sent))
    sim_bits = n_runs * t_end / UI
    prbs_cpu = sum(r.cpu[name] for name, _, _ in runs_in)

    def counted(c):
        # printed as soon as the bits are compared: a figure that fails later does not hide them
        print(f"bit_errors = {c['errors']}", flush=True)
        print(f"bits_counted = {c['counted']}", flush=True)

    res = analyse_prbs_runs(waves, vdd, vddq, aperture, on_counted=counted)
    pad = res["pad"]
    print(f"note: {n_runs} PRBS runs from stream bits {', '.join(map(str, starts))}: alignments "
          f"{', '.join(str(c['align']) for c in res['runs'])} bits, bits counted "
          f"{', '.join(str(c['counted']) for c in res['runs'])}, errors {', '.join(str(c['errors']) for c in res['runs'])}, "
          f"CPU s {', '.join(f'{r.cpu[n]:.0f}' for n, _, _ in runs_in)}; pad delay {res['pad_delay'] * 1e12:.0f} ps "
          f"({pad['k']} UI and {pad['phase'] * 1e12:.0f} ps; {pad['matched']} of {pad['expected']} transitions "
          f"matched), vref {res['vref_v'] * 1e3:.1f} mV, {prbs_cpu:.0f} CPU s for {sim_bits:.0f} bit times "
          f"({prbs_cpu / sim_bits:.2f} CPU s a bit time); the worst latency in run {res['latency_run']}, word "
          f"{res['latency_word']}; runs in {r.folder}")
    print(f"latency_ns = {res['latency'] * 1e9:.4f}")
    print(f"energy_pj_per_bit = {res['energy'] * 1e12:.4f}")
    print(f"lane_cpu_s_per_bit = {prbs_cpu / sim_bits:.3f}")
    print(f"prbs_runs = {n_runs}")
    print(f"prbs_cpu_s = {prbs_cpu:.0f}")
    missing = []
    if "sample_offset" in res:
        print(f"sample_offset_ps = {res['sample_offset'] * 1e12:.2f}")
        for k, x in enumerate(res["sample_offset_per"]):
            print(f"sample_offset_s{k}_ps = {x * 1e12:.2f}")
        for k, e in enumerate(res["eye"]):
            print(f"lane_eye_s{k}_height_mv = {e['height_dfe_v'] * 1e3:.2f}")
            print(f"lane_eye_s{k}_raw_height_mv = {e['height_raw_v'] * 1e3:.2f}")
            print(f"lane_eye_s{k}_raw_width_ui = {e['width_raw_ui']:.4f}")
    else:
        missing.append("sample_offset_ps (no aperture)")
    if a.prbs_only:
        print("note: development run: the PRBS run alone (--prbs-only), no margin search", file=sys.stderr)
        if missing:
            raise LaneError("not measured: " + "; ".join(missing))
        return 0

    # 3. the margin search near the model's predicted edges (or, in a development run with --hmargin, the horizontal
    # check at the trained vref in its place); each test MARGIN_RUNS short runs from the operating point, judged at
    # the samplers' latches by the PRBS runs' pad delay and sampling phases, a reading that every PRBS run checks
    # first against its captured words
    if aperture is None:
        raise LaneError("no aperture: the margin runs' decisions can't be timed")
    pe = stage["predicted_edges"]
    phases = sampler_phases(res["instants"])
    n_latch = 0
    for (t, v, _), c in zip(waves, res["runs"]):
        n_latch += check_latches(t, v, vdd / 2, aperture, c["stream"], c["align"], res["pad_delay"], phases,
                                 T_SETTLE - WORD_PERIOD, t[-1] - READ_AFTER, min_bits=len(c["stream"]) - 8)
    print(f"latch_checked_bits = {n_latch}")
    if map_codes is not None:
        # development only: the transistor margin map in place of the margin search
        from lane.margin_map import MAP_BOUND, run_map
        if stage.get("params") is None:
            raise LaneError("--map-codes: the map needs the model's parameters (--stage-record or the model stage)")
        out = a.map_out or os.path.join(folder, "margin_map.json")
        rec = run_map(r, stage, res["pad_delay"], aperture, phases, map_codes, jobs, out,
                      bound=a.map_bound or MAP_BOUND, progress=progress,
                      map_source=map_source or "the model stage run here", total=a.map_tests)
        bad = [c["dly"] for c in rec["columns"] if c["error"]]
        print(f"map_columns = {len(rec['columns'])}")
        print(f"map_columns_not_run = {len(rec['not_run'])}")
        print(f"map_tests = {sum(len(c['tests_log']) for c in rec['columns'])}")
        print(f"map_cpu_s = {sum(c['cpu_s'] for c in rec['columns']):.0f}")
        print(f"note: development run: the margin map's record in {out}", file=sys.stderr)
        if bad:
            raise LaneError(f"margin map: the runs of delay codes {bad} could not be judged (the record names why)")
        return 0
    print(f"note: the samplers' latches, read {READ_AFTER * 1e9:.1f} ns after each sampling instant, agree with the "
          f"captured words on all {n_latch} bits of the PRBS runs that both hold; each margin test is {MARGIN_RUNS} "
          "runs from the operating point, its decided bit on each sampler in turn, judged at the latches")
    params = stage.get("params")
    if a.hmargin:
        horizontal_check(r, stage, codes, res["pad_delay"], aperture, phases, jobs, a.h_bound or H_BOUND)
        return 0

    def report(key):
        # each test's result printed as soon as its runs are judged
        side, c = key
        m = r.margin_log[key]
        print(f"margin_{side}_c{c}_pass = {int(m['errors'] == 0)}", flush=True)
        print(f"margin_{side}_c{c}_vref_mv = {m['vref_v'] * 1e3:.2f}", flush=True)
        print(f"margin_{side}_c{c}_errors = {m['errors']}", flush=True)

    def batch(b):
        progress(f"margin search: a round of {len(b)} tests ({', '.join(f'{s} {c}' for s, c in b)}), "
                 f"{MARGIN_RUNS} runs each in {sum(len(x) for x in run_chunks(len(b), jobs))} ngspice processes, "
                 f"at most {jobs} at once, at most {MARGIN_BOUND} tests in all")
        return run_margin_batch(r, codes, stage["worst_patterns"], res["pad_delay"], aperture, phases, b, jobs,
                                report)

    edges, tested, runs = margin_search(batch, {"low": pe["low_code"], "high": pe["high_code"]}, codes["vref"],
                                        MARGIN_BOUND, ROUND_TESTS)
    print(f"note: margin search {runs} tests of {MARGIN_RUNS} runs (bound {MARGIN_BOUND} tests), rounds of up to "
          f"{ROUND_TESTS} tests, {jobs} ngspice processes at once; bits judged, processes and CPU s a test "
          + ", ".join(f"{s} {c}: {m['bits']}, {m['processes']}, {m['cpu_s']:.0f}"
                      for (s, c), m in sorted(r.margin_log.items())))
    print(f"margin_tests = {runs}")
    print(f"margin_runs = {runs * MARGIN_RUNS}")
    print(f"margin_cpu_s = {sum(m['cpu_s'] for m in r.margin_log.values()):.0f}")
    if edges["low"] is None or edges["high"] is None:
        # the transistor margin was not bracketed within the bound: model_error_pct is not printed (never a made-up
        # value), so the row model_agreement shows it as not measured; the lane's other figures stand
        print(f"lane: model_error_pct not measured: margin edges not found within {MARGIN_BOUND} tests: {edges}",
              file=sys.stderr)
    else:
        tr_lo = r.margin_log[("low", edges["low"])]["vref_v"] * 1e3
        tr_hi = r.margin_log[("high", edges["high"])]["vref_v"] * 1e3
        tr_mv = tr_hi - tr_lo
        print(f"margin_low_code = {edges['low']}")
        print(f"margin_high_code = {edges['high']}")
        print(f"margin_tr_low_mv = {tr_lo:.2f}")
        print(f"margin_tr_high_mv = {tr_hi:.2f}")
        print(f"margin_tr_mv = {tr_mv:.2f}")
        mv = pe["margin_mv"]
        if math.isfinite(mv):
            print(f"margin_model_mv = {mv:.2f}")
            print(f"model_error_span_pct = {model_error_pct(mv, tr_mv):.2f}")
        if params is not None:
            vref_v = _field(params, "vref_v")
            m_lo, m_hi = vref_v[pe["low_code"]] * 1e3, vref_v[pe["high_code"]] * 1e3
            e_lo, e_hi, pct = edge_errors(m_lo, m_hi, tr_lo, tr_hi)
            print(f"margin_model_low_code = {pe['low_code']}")
            print(f"margin_model_high_code = {pe['high_code']}")
            print(f"margin_model_low_mv = {m_lo:.2f}")
            print(f"margin_model_high_mv = {m_hi:.2f}")
            print(f"model_error_low_mv = {e_lo:.2f}")
            print(f"model_error_high_mv = {e_hi:.2f}")
            print(f"model_error_pct = {pct:.2f}")
            i_lo, i_hi, i_lo_mv, i_hi_mv = ideal_edges(stage)
            ie_lo, ie_hi, ipct = edge_errors(i_lo_mv, i_hi_mv, tr_lo, tr_hi)
            print(f"margin_model_ideal_low_code = {i_lo}")
            print(f"margin_model_ideal_high_code = {i_hi}")
            print(f"margin_model_ideal_mv = {i_hi_mv - i_lo_mv:.2f}")
            print(f"model_error_ideal_low_mv = {ie_lo:.2f}")
            print(f"model_error_ideal_high_mv = {ie_hi:.2f}")
            print(f"model_error_ideal_pct = {ipct:.2f}")
        else:
            missing.append("model_error_pct and model_error_ideal_pct (development run: no model's edges in mV)")
    if missing:
        raise LaneError("not measured: " + "; ".join(missing))
    return 0


def horizontal_check(r, stage, codes, delay, aperture, phases, jobs, bound):
    """Development only (`--hmargin`, make hmargin; the signed bench runs none of it): the passing delay codes at the
    trained vref on transistors against the model's race-aware map's row (lane/margin.py: row_edges,
    horizontal_pattern, delay_shift), by the margin search's rounds over delay codes, at most `bound` tests. Prints
    the hmargin_* figures; fails (after printing what it measured) on a run that can't be judged or an edge not
    found within the bound."""
    from model.pd_model import LaneModel
    params = stage.get("params")
    if params is None:
        raise LaneError("--hmargin: the horizontal check needs the model's parameters (--stage-record)")
    r.hmargin_log = {}
    hm = LaneModel(params, race=True)
    h_lo, h_hi = row_edges(stage["map"], codes["vref"], codes["dly"])
    delays = _field(params, "strobe_delay_s")
    print(f"hmargin_model_low_dly_code = {h_lo}")
    print(f"hmargin_model_high_dly_code = {h_hi}")
    print(f"hmargin_model_ps = {delay_shift(delays, h_hi, h_lo) * 1e12:.1f}")

    def plan(key):
        side, c = key
        pat = horizontal_pattern(hm, codes["vref"], c, codes["dfe"], codes["trim"], codes["dly"])
        return f"hmargin_{side}_{c}", "dly", pat, delay_shift(delays, c, codes["dly"]), H_TOL

    def hreport(key):
        side, c = key
        m = r.hmargin_log[key]
        print(f"hmargin_{side}_d{c}_pass = {int(m['errors'] == 0)}", flush=True)
        print(f"hmargin_{side}_d{c}_errors = {m['errors']}", flush=True)
        print(f"note: horizontal test {side} delay code {c}: the model's \"{m['pattern']}\" pattern at that delay, "
              f"{m['bits']} bits judged, {m['cpu_s']:.0f} CPU s", flush=True)

    def hbatch(b):
        progress(f"horizontal check: a round of {len(b)} tests ({', '.join(f'{s} {c}' for s, c in b)}) at vref "
                 f"code {codes['vref']}, {MARGIN_RUNS} runs each, at most {bound} tests in all")
        return run_margin_batch(r, codes, stage["worst_patterns"], delay, aperture, phases, b, jobs, hreport,
                                plan=plan)

    hedges, _, hruns = margin_search(hbatch, {"low": h_lo, "high": h_hi}, codes["dly"], bound, ROUND_TESTS)
    print(f"note: horizontal check {hruns} tests of {MARGIN_RUNS} runs (bound {bound} tests) at vref code "
          f"{codes['vref']}; bits judged and CPU s a test " + ", ".join(
              f"{s} {c}: {m['bits']}, {m['cpu_s']:.0f}" for (s, c), m in sorted(r.hmargin_log.items())))
    print(f"hmargin_tests = {hruns}")
    print(f"hmargin_runs = {hruns * MARGIN_RUNS}")
    print(f"hmargin_cpu_s = {sum(m['cpu_s'] for m in r.hmargin_log.values()):.0f}")
    if hedges["low"] is None or hedges["high"] is None:
        raise LaneError(f"the horizontal check not measured: delay edges not found within {bound} tests: {hedges}")
    print(f"hmargin_tr_low_dly_code = {hedges['low']}")
    print(f"hmargin_tr_high_dly_code = {hedges['high']}")
    tr_ps = delay_shift(delays, hedges["high"], hedges["low"]) * 1e12
    print(f"hmargin_tr_ps = {tr_ps:.1f}")
    el = delay_shift(delays, h_lo, hedges["low"]) * 1e12
    eh = delay_shift(delays, h_hi, hedges["high"]) * 1e12
    print(f"hmargin_error_low_codes = {h_lo - hedges['low']}")
    print(f"hmargin_error_high_codes = {h_hi - hedges['high']}")
    print(f"hmargin_error_low_ps = {el:.1f}")
    print(f"hmargin_error_high_ps = {eh:.1f}")
    if tr_ps > 0:
        print(f"hmargin_error_pct = {max(abs(el), abs(eh)) / tr_ps * 100:.2f}")


def run(argv=None):
    """main() with the lane's and the reader's errors as a message on stderr and exit status 1."""
    try:
        return main(argv)
    except (LaneError, cap.CaptureError) as e:
        print(f"lane: {e}", file=sys.stderr)
        return 1
