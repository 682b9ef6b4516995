"""The transistor margin map (development only: `python -m lane lane --stage-record ... --map-codes ...`, make
margin-map): at each delay code of a coarse grid, the vertical margin search of the lane (margin.margin_search, its
tests made by margin.run_margin_batch) finds the lowest and the highest passing vref code on transistors at that
delay. A column's runs carry the column's delay code, its strobe timing moved from the PRBS run's by the model's
delay difference (margin.delay_shift, as the horizontal check's runs are judged, within margin.H_TOL), and the
model's worst-case patterns at that delay. A column whose tests all fail is a closed column. The signed lane bench
runs none of this."""

import math

import numpy as np

from lane import LaneError
from lane.margin import margin_search, open_delay
from model import runs

MAP_STEP = 4               # the grid: every fourth delay code across the model's eye at the trained vref
MAP_BOUND = 8              # most tests a column (both edges together): an edge one code inside the model's takes 2
                           # tests, one at it 2, one k codes beyond it k + 2 (a closed column: 4 codes inward a side)
MAP_ROUND_TESTS = 2        # tests a round, one an edge: a test is MARGIN_RUNS (4) runs, as many as the map's runs at
                           # once, so a round of one test an edge keeps the cores busy and spends no test that the
                           # edge's last result makes needless (the signed search's rounds of 4 test each predicted
                           # edge and the code inside it at once)


def map_grid(model_lo, model_hi, trained, step=MAP_STEP):
    """The map's delay codes: every step-th code from the trained one across the model's passing delay codes at the
    trained vref (model_lo..model_hi), and one code beyond each end of that run (within 0..63), in the order they
    are run: from the trained code outwards, the nearer first, the lower first on a tie. Fails on a trained code
    outside the run or a step below 1."""
    for x in (model_lo, model_hi, trained, step):
        if isinstance(x, bool) or int(x) != x:
            raise LaneError(f"map grid: {x!r} is not a whole number")
    model_lo, model_hi, trained, step = int(model_lo), int(model_hi), int(trained), int(step)
    if step < 1:
        raise LaneError(f"map grid: step {step}: at least 1")
    if not 0 <= model_lo <= trained <= model_hi <= 63:
        raise LaneError(f"map grid: trained delay code {trained} outside the model's run {model_lo}..{model_hi}")
    codes = {c for c in range(model_lo, model_hi + 1) if (c - trained) % step == 0}
    codes |= {c for c in (model_lo - 1, model_hi + 1) if 0 <= c <= 63}
    return sorted(codes, key=lambda c: (abs(c - trained), c))


def parse_codes(text):
    """Delay codes given as 'a,b,c' (each 0..63, no repeats), in their order. Fails on anything else."""
    try:
        out = [int(s) for s in text.split(",")]
    except (AttributeError, ValueError) as e:
        raise LaneError(f"map codes {text!r}: whole numbers separated by commas") from e
    if not out or any(not 0 <= c <= 63 for c in out) or len(set(out)) != len(out):
        raise LaneError(f"map codes {text!r}: distinct delay codes 0..63")
    return out


def column_guesses(pmap, vref_code, dly_code, trained_dly):
    """The model's vertical edges at a delay code, from its margin map (pmap[vref][dly]): the passing run of the
    column that holds vref_code (the longest when it fails). Returns (guesses {'low', 'high'}, centre, model_run,
    guess_dly): the search starts at the model's edges, its centre the trained vref when the model's run holds it
    and the run's middle otherwise. A column that passes nothing on the model (model_run None) starts from the
    edges of the nearest delay code towards the trained one that passes something (guess_dly), the code where the
    model's eye closes."""
    m = np.asarray(pmap)
    if m.shape != (64, 64):
        raise LaneError(f"the model's map is {m.shape}, not 64 x 64")
    step = 1 if trained_dly >= dly_code else -1
    d = dly_code
    while True:
        run = runs.passing_run([bool(x) for x in m[:, d]], vref_code)
        if run is not None:
            break
        if d == trained_dly:
            raise LaneError(f"the model passes no vref code at delay code {d}")
        d += step
    lo, hi = run
    centre = vref_code if lo <= vref_code <= hi else (lo + hi) // 2
    return {"low": lo, "high": hi}, centre, (run if d == dly_code else None), d


def informed_guesses(guesses, done, dly_code, trained_dly, vref_code):
    """Where a column's search starts: the model's edges at its delay code (guesses, column_guesses) moved by the
    transistors' error at the nearest column already measured on the same side of the trained delay code (the
    trained column counts for both sides): each edge by that column's transistor less model code, where both are
    known. Edges that cross after the move meet at their middle. done: the records of the columns run so far
    ({'dly', 'low', 'high', 'model_low', 'model_high'}). Returns (guesses, centre, the column the error came from
    or None)."""
    same = [c for c in done if c["dly"] == trained_dly or (c["dly"] - trained_dly) * (dly_code - trained_dly) > 0]
    same = [c for c in same if c["dly"] != dly_code]
    out = dict(guesses)
    ref = None
    if same:
        ref = min(same, key=lambda c: (abs(c["dly"] - dly_code), c["dly"]))
        for side in ("low", "high"):
            tr, mo = ref.get(side), ref.get("model_" + side)
            if tr is not None and mo is not None:
                out[side] = min(63, max(0, guesses[side] + tr - mo))
        if out["low"] > out["high"]:
            out["low"] = out["high"] = (out["low"] + out["high"]) // 2
    centre = vref_code if out["low"] <= vref_code <= out["high"] else (out["low"] + out["high"]) // 2
    return out, centre, None if ref is None else ref["dly"]


def column_patterns(model, vref_code, dly_code, dfe_code, trims, trained_dly):
    """The model's worst-case patterns for a column's two edges ("lower" for the low edge, "upper" for the high
    one, model.worst_patterns at vref_code): at dly_code, or, where the model passes no vref code there, at the
    nearest delay code towards the trained one that passes one (margin.open_delay). Returns (patterns, the delay
    code they are from)."""
    d = open_delay(model, dly_code, trained_dly, dfe_code, trims)
    return model.worst_patterns(vref_code, d, dfe_code, trims), d


def _checked(run_batch):
    """run_batch with its answer checked: a dict holding, for every test asked, a pass (True or 1) or a fail (False
    or 0); anything else fails (a garbled result never counts as a pass)."""
    def wrapped(batch):
        got = run_batch(batch)
        if not isinstance(got, dict):
            raise LaneError(f"margin map: a round's result is {type(got).__name__}, not a dict")
        out = {}
        for key in batch:
            if key not in got:
                raise LaneError(f"margin map: no result for {key}")
            v = got[key]
            if isinstance(v, (bool, np.bool_)):
                out[key] = bool(v)
            elif isinstance(v, (int, np.integer)) and v in (0, 1):
                out[key] = bool(v)
            else:
                raise LaneError(f"margin map: result {v!r} for {key} is not a pass or a fail")
        return out
    return wrapped


def search_column(run_batch, dly_code, guesses, centre, bound=MAP_BOUND):
    """One column: margin_search at this delay code (run_batch([(side, vref code), ...]) -> {key: passed}, its
    answers checked). Returns {'dly', 'low', 'high' (codes or None: not bracketed within the bound), 'closed'
    (every test failed), 'tests', 'tested' {side: {code: passed}}}."""
    edges, tested, n = margin_search(_checked(run_batch), guesses, centre, bound, MAP_ROUND_TESTS, per_edge=1)
    results = [ok for s in tested for ok in tested[s].values()]
    closed = bool(results) and not any(results)
    return dict(dly=int(dly_code), low=edges["low"], high=edges["high"], closed=closed, tests=n,
                tested={s: dict(sorted(tested[s].items())) for s in tested})


def narrowest(columns):
    """The worst open column: of the columns with both edges found, the one whose highest less lowest passing vref
    (mV, 'low_mv' and 'high_mv') is the smallest, the lower delay code on a tie. None when no column has both."""
    both = [c for c in columns if c.get("low_mv") is not None and c.get("high_mv") is not None]
    for c in both:
        if not (math.isfinite(c["low_mv"]) and math.isfinite(c["high_mv"])):
            raise LaneError(f"margin map: delay code {c['dly']}: an edge's vref is not finite")
    if not both:
        return None
    return min(both, key=lambda c: (c["high_mv"] - c["low_mv"], c["dly"]))


def _write(path, record):
    import json
    import os
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        json.dump(record, f, indent=1)
    os.replace(tmp, path)


def run_map(r, stage, delay, aperture, phases, dly_codes, jobs, out_path, bound=MAP_BOUND, progress=None,
            map_source="the model stage's record", total=None):
    """The transistor map at the delay codes dly_codes, in their order, after the PRBS run (its pad delay `delay`
    and sampling phases `phases`, its samplers' aperture): each column searched by search_column, its tests made by
    run_margin_batch with the column's delay code, its model's worst-case patterns and its strobe timing moved by
    delay_shift (judged within H_TOL). Each test's result is printed as it is judged, each column's as it ends,
    and the record (JSON) is rewritten at out_path after every column, with the columns not run yet listed. A
    column whose runs fail to be judged (a LaneError or a reading error) is recorded with its error and the map
    goes on. total, when given, is the most tests of the whole map (a count): a column is started only while the
    tests spent leave room for its bound, and the columns not started stay in the record's not_run. Returns the
    record."""
    from lane import capture as cap
    from lane.margin import H_TOL, MARGIN_RUNS, delay_shift, run_margin_batch
    from lane.stage import _field
    from model.pd_model import LaneModel
    params, codes = stage["params"], stage["codes"]
    if params is None:
        raise LaneError("the margin map needs the model's parameters (its delay table, ladder and patterns)")
    model = LaneModel(params, race=True)
    pmap = np.asarray(stage["map"], dtype=int)
    delays = _field(params, "strobe_delay_s")
    vref_v = _field(params, "vref_v")
    record = dict(what="transistor margin map: lowest and highest passing vref code at each delay code, the lane's "
                       "margin search (lane/margin_map.py)",
                  codes=codes, map_source=map_source, params_path=stage.get("params_path"), bound=bound,
                  runs_a_test=MARGIN_RUNS, jobs=jobs, pad_delay_ps=delay * 1e12,
                  phases_ps=[x * 1e12 for x in phases], aperture_ps=aperture * 1e12, order=list(dly_codes),
                  total_tests=total, columns=[], not_run=list(dly_codes), stopped=None)
    _write(out_path, record)
    spent = 0
    for d in dly_codes:
        if total is not None and spent + bound > total:
            record["stopped"] = (f"{spent} tests spent of the map's {total}: delay codes {record['not_run']} not run "
                                 f"(each column may take {bound})")
            print(f"note: margin map: {record['stopped']}", flush=True)
            break
        mguess, _, mrun, g_d = column_guesses(pmap, codes["vref"], d, codes["dly"])
        guesses, centre, err_d = informed_guesses(mguess, record["columns"], d, codes["dly"], codes["vref"])
        wp, wp_d = column_patterns(model, codes["vref"], d, codes["dfe"], codes["trim"], codes["dly"])
        shift = delay_shift(delays, d, codes["dly"])
        ccodes = dict(codes, dly=d)
        r.hmargin_log = {}

        def plan(key, d=d, wp=wp, shift=shift):
            side, c = key
            name = "lower" if side == "low" else "upper"
            return (f"map_d{d}_{side}_{c}", "vref", (name, [int(b) for b in wp[name]], wp.get(name + "_at")),
                    shift, H_TOL)

        def report(key, d=d):
            side, c = key
            m = r.hmargin_log[key]
            print(f"map_d{d}_{side}_c{c}_pass = {int(m['errors'] == 0)}", flush=True)
            print(f"map_d{d}_{side}_c{c}_errors = {m['errors']}", flush=True)
            print(f"map_d{d}_{side}_c{c}_vref_mv = {m['vref_v'] * 1e3:.2f}", flush=True)

        def batch(b, d=d, ccodes=ccodes, plan=plan, report=report):
            if progress is not None:
                progress(f"margin map: delay code {d}, a round of {len(b)} tests "
                         f"({', '.join(f'{s} {c}' for s, c in b)}), {MARGIN_RUNS} runs each, at most {bound} tests "
                         f"a column, {jobs} runs at once")
            return run_margin_batch(r, ccodes, stage["worst_patterns"], delay, aperture, phases, b, jobs, report,
                                    plan=plan)

        col = dict(dly=d, model_low=None if mrun is None else mrun[0], model_high=None if mrun is None else mrun[1],
                   model_guesses=mguess, error_from_dly=err_d,
                   shift_ps=shift * 1e12, patterns_at_dly=wp_d, guesses=guesses, guesses_at_dly=g_d, centre=centre)
        try:
            col.update(search_column(batch, d, guesses, centre, bound))
            col["error"] = None
        except (LaneError, cap.CaptureError) as e:
            col.update(low=None, high=None, closed=False, error=str(e))
        log = r.hmargin_log
        col["tests_log"] = [dict(side=s, vref_code=c, passed=m["errors"] == 0, errors=m["errors"], bits=m["bits"],
                                 vref_mv=m["vref_v"] * 1e3, cpu_s=m["cpu_s"], samplers=m["samplers"])
                            for (s, c), m in sorted(log.items())]
        col["cpu_s"] = sum(m["cpu_s"] for m in log.values())
        spent += len(log)
        for side in ("low", "high"):
            c = col.get(side)
            col[f"{side}_mv"] = log[(side, c)]["vref_v"] * 1e3 if c is not None else None
            mc = col[f"model_{side}"]
            col[f"model_{side}_mv"] = float(vref_v[mc]) * 1e3 if mc is not None else None
        record["columns"].append(col)
        record["not_run"].remove(d)
        _write(out_path, record)
        state = ("error: " + col["error"]) if col["error"] else ("closed" if col["closed"] else
                                                                 f"{col['low']}..{col['high']}")
        print(f"map_d{d}_tests = {len(log)}", flush=True)
        if col["low"] is not None:
            print(f"map_d{d}_low_code = {col['low']}", flush=True)
            print(f"map_d{d}_low_mv = {col['low_mv']:.2f}", flush=True)
        if col["high"] is not None:
            print(f"map_d{d}_high_code = {col['high']}", flush=True)
            print(f"map_d{d}_high_mv = {col['high_mv']:.2f}", flush=True)
        print(f"map_d{d}_closed = {int(col['closed'])}", flush=True)
        print(f"note: margin map delay code {d}: {state} on transistors, the model's "
              f"{'nothing' if mrun is None else f'{mrun[0]}..{mrun[1]}'} at the trained vref's run; {len(log)} tests, "
              f"{col['cpu_s']:.0f} CPU s, strobe shift {shift * 1e12:+.1f} ps, patterns of delay code {wp_d}",
              flush=True)
    w = narrowest(record["columns"])
    record["narrowest_open"] = None if w is None else dict(dly=w["dly"], mv=w["high_mv"] - w["low_mv"])
    _write(out_path, record)
    return record
