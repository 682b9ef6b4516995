"""The margin search: short lane runs at vref codes near the model's predicted edges, each holding the model's
worst-case pattern for its edge, to find the lowest and highest passing vref codes on transistors at the trained
delay, and the model's error against them."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lane import LaneError, capture as cap
from lane.decks import HOLD, T0, T_DQS, T_RSTB, UI, lane_deck, n_idle, prbs_bits
from lane.prbs import captured_stream, read_lane
from model import runs

T_MARGIN_COUNT = 10e-9     # a margin run counts the words presented from here on (vref is settled at its code from
                           # the operating point; the divider, released at T_RSTB, reaches its legal ring within two
                           # strobe cycles)
DIV_CYCLES = 3             # strobe cycles that the divider must have run after rstb's edge before a margin run's
                           # first counted word is presented (checked on every run)
MARGIN_BOUND = 14          # most margin runs a corner (both edges together): edges within 4 codes of the model's,
                           # either way, are found within it (tests/test_lane.py)
ROUND_PER_EDGE = 2         # most runs a round for one edge
MAX_JOBS = 4               # most ngspice runs at once (each single-threaded, in its own folder), and the runs a round
MARGIN_MEMORY = 80         # UI before each decided bit that a margin run holds at the model's worst: its enumerated
                           # bits, then the far tail's one sign (1s before a critical 0, 0s before a critical 1)
MARGIN_COPIES = 4          # copies of that block in a margin run, one for each sampler
MARGIN_TAIL = 8            # PRBS bits after a margin run's patterns: the rest of the word that holds the last one
MARGIN_SPARE = 0.5e-9      # added to a margin run's drain (margin_drain) for the latency's spread between runs


def _decided(at):
    """The decided bit's index as the model gives it (an int or a one-element list), or None."""
    if at is None:
        return None
    if isinstance(at, (list, tuple)):
        if len(at) != 1:
            raise LaneError(f"worst-case pattern: decided bit {at!r} is not one index")
        at = at[0]
    if isinstance(at, bool) or int(at) != at:
        raise LaneError(f"worst-case pattern: decided bit {at!r} is not an index")
    return int(at)


def margin_fill(pattern, at=None):
    """The far tail's bit of a worst-case pattern: the sign that makes the decided bit's far tail worst, the bit
    opposite to the decided one (1s before the critical 0 of "lower", 0s before the critical 1 of "upper"), which
    the model puts first in the pattern (its pad). With no decided bit given, the pattern's first bit. Fails on a
    pattern that does not start with it (a far tail of mixed signs can't be held by one run of one level)."""
    pattern = _bits(pattern)
    at = _decided(at)
    if at is not None and not 0 <= at < len(pattern):
        raise LaneError(f"worst-case pattern: the decided bit {at} is not in its {len(pattern)} bits")
    fill = pattern[0] if at is None else 1 - pattern[at]
    if pattern[0] != fill:
        raise LaneError(f"worst-case pattern {pattern!r}: it does not start with its far tail's bit {fill} "
                        "(the bit opposite to the decided one)")
    return fill


def _bits(pattern):
    pattern = [int(b) if b in (0, 1) else b for b in pattern]
    if any(b not in (0, 1) for b in pattern):
        raise LaneError(f"worst-case pattern {pattern!r}: a bit other than 0 and 1")
    if len(pattern) < 2:
        raise LaneError(f"worst-case pattern of {len(pattern)} bits: no decided bit and memory before it")
    return pattern


def margin_core(pattern, at=None):
    """The pattern without its leading run of the far tail's bit (margin_fill): (core, index of the decided bit in
    it or None, fill). The decided bit defaults to the pattern's second last (the model's layout, one pre-cursor
    after it). The core's bits are the model's enumerated worst signs; everything before them is the fill."""
    pattern = _bits(pattern)
    fill = margin_fill(pattern, at)
    at = _decided(at)
    if at is None:
        at = len(pattern) - 2
    k = next(i for i, b in enumerate(pattern) if b != fill)     # the decided bit itself differs from the fill
    if len(pattern) - at - 1 > 4:
        raise LaneError(f"worst-case pattern: {len(pattern) - at - 1} bits after the decided bit {at} (a pre-cursor "
                        "or two is the model's layout)")
    return pattern[k:], at - k, fill


def margin_block_len(core, a):
    """Bits from one copy's decided bit to the next's: at least MARGIN_MEMORY (80) before the decided bit, the
    decided bit and the bits after it, up to 1 modulo 4 (the copies' decided bits on the four samplers in turn), and
    never shorter than the core: 85 for the model's layout (13 bits, one pre-cursor)."""
    n = max(MARGIN_MEMORY + len(core) - a, len(core))
    return n + (1 - n) % 4


def margin_block(pattern, at=None):
    """One copy of a worst-case pattern as a margin run holds it between copies: the pattern's core (margin_core:
    the model's enumerated bits) after enough of the far tail's bit that the MARGIN_MEMORY (80) bits before the
    decided bit are the model's worst case: its enumerated signs, then the far tail's one sign. Length
    margin_block_len, 1 modulo 4. Returns (block, index of the decided bit in the block). Fails on a pattern with a
    bit other than 0 and 1, one that does not start with its far tail's bit, or a decided bit that is not one index
    inside it."""
    core, a, fill = margin_core(pattern, at)
    n = margin_block_len(core, a)
    return [fill] * (n - len(core)) + core, n - len(core) + a


def margin_section(pattern, at=None):
    """A margin run's worst-case section: the pattern's core, then MARGIN_COPIES - 1 (3) more copies of margin_block.
    The first copy's memory is the run's preamble, every bit of it the far tail's bit, from the operating point on
    (the line's DC state with the driver held at that bit: an endless run of it, no bits spent); each later copy
    carries its own MARGIN_MEMORY bits. The copies' decided bits lie margin_block_len apart, 1 modulo 4: on four
    different samplers. Returns (section, [index of the decided bit in each copy], fill)."""
    core, a, fill = margin_core(pattern, at)
    block, b = margin_block(pattern, at)
    section = core + block * (MARGIN_COPIES - 1)
    return section, [a + k * len(block) for k in range(MARGIN_COPIES)], fill


def margin_data(pattern, n_lead, at=None):
    """A margin run's data bits: n_lead bits of the far tail's bit (margin_fill: the run's idle bits and its
    operating point are that bit too, margin_deck), the worst-case section (margin_section), then MARGIN_TAIL
    PRBS7 bits. Returns (data, first, last): the section is data bits first..last-1."""
    section, _, fill = margin_section(pattern, at)
    data = [fill] * n_lead
    first = len(data)
    data += section
    last = len(data)
    data += prbs_bits(MARGIN_TAIL)
    return data, first, last


def margin_lead():
    """PRBS bits of a margin run before its section: up to the bit launched at T_MARGIN_COUNT (every section bit
    then lands in a counted word, since a word is presented after its bits)."""
    return int(math.ceil((T_MARGIN_COUNT - T0) / UI)) - n_idle()


def margin_drain(delay, latency):
    """A margin run's time after its last data bit's slot, from the PRBS run's measured pad delay and worst latency:
    the word that holds the last bit is valid `delay + latency` after that bit's launch and is taken HOLD after its
    wclk edge (no later than valid), plus MARGIN_SPARE, rounded up to a whole UI (counted from the slot's end, this
    leaves one UI more). On the project's channel it is 6.5 ns at tt, ss and ff (signoff sim runs of bench lane:
    584 + 3159, 618 + 3290 and 554 + 3024 ps of delay and latency), the constant MARGIN_DRAIN that it replaces,
    which held only for that channel's delay. Fails on a delay or latency that is not positive and finite."""
    if not (math.isfinite(delay) and math.isfinite(latency) and delay > 0 and latency > 0):
        raise LaneError(f"margin drain: pad delay {delay!r} s and latency {latency!r} s are not both positive")
    return math.ceil((delay + latency + HOLD + MARGIN_SPARE) / UI - 1e-9) * UI


def margin_t_end(n_data, drain):
    """End of a margin run of n_data data bits: `drain` (margin_drain) after the last one's launch slot."""
    return T0 + (n_idle() + n_data) * UI + drain


def check_divider_ran(first_edge, t_rstb=T_RSTB):
    """A margin run's first counted word must be presented after the divider has run DIV_CYCLES strobe cycles
    from the end of rstb's 100 ps edge; fails otherwise."""
    t_ok = t_rstb + 100e-12 + DIV_CYCLES * T_DQS
    if not first_edge >= t_ok:
        raise LaneError(f"a margin run's first counted word ({first_edge * 1e9:.3f} ns) comes before the divider has "
                        f"run {DIV_CYCLES} strobe cycles after reset ({t_ok * 1e9:.3f} ns)")
    return first_edge


def edge_found(side, tested):
    """The edge code if the results show it: for side 'low', a passing code whose next lower code failed (or code
    0 passing); for 'high', a passing code whose next higher code failed (or 63 passing). tested: {code: passed}.
    Of several, the one nearest the passing codes' middle. None if not found yet."""
    step = -1 if side == "low" else 1
    found = [c for c, ok in tested.items() if ok and (tested.get(c + step) is False or not 0 <= c + step <= 63)]
    if not found:
        return None
    passing = [c for c, ok in tested.items() if ok]
    mid = 0.5 * (min(passing) + max(passing))
    return min(found, key=lambda c: (abs(c - mid), c))


def _spread(gap, n):
    """n codes spread evenly over gap (all of them if it holds n or fewer)."""
    if len(gap) <= n:
        return list(gap)
    idx = sorted({round((k + 1) * (len(gap) + 1) / (n + 1)) - 1 for k in range(n)})
    return [gap[i] for i in idx]


def next_codes(side, guess, centre, tested, n):
    """Up to n codes to test next for one edge, none tested before. Before any result: the guess (the model's
    predicted edge, a passing code on the model) and the code one inside it, so that an edge one code inside the
    guess, where the model with its far tail has put it (one code optimistic at each edge at tt on 80-UI margin
    runs, docs/notes/lane.md), is found by the first round alone, and an edge at the guess by one more run (the code
    beyond). Earlier first rounds: the codes one inside and one beyond the guess (6 runs for edges at the guess or
    one code inside), and before that the guess and the code beyond it. With a bracket (a passing code and, beyond it, a
    failing one): codes spread over the gap between them. With passes only: the codes beyond the furthest pass, one
    by one outward (with the bound of 12 runs there are two rounds after the first, and a failure right next to a
    pass is what it must find). With failures only: codes one by one back from the failure nearest the centre (the
    trained vref code), up to the centre itself."""
    if n <= 0:
        return []
    step = -1 if side == "low" else 1
    passing = sorted(c for c, ok in tested.items() if ok)
    failing = sorted(c for c, ok in tested.items() if not ok)
    if not tested:
        cand = [guess, guess - step]
    elif passing:
        outer = passing[0] if side == "low" else passing[-1]
        beyond = [c for c in failing if (c - outer) * step > 0]
        if beyond:
            stop = min(beyond, key=lambda c: abs(c - outer))
            cand = _spread(list(range(outer + step, stop, step)), n)
        else:
            cand = [outer + step * k for k in range(1, 64)]
    else:
        near = max(failing) if side == "low" else min(failing)
        cand = [c for c in (near - step * k for k in range(1, 64)) if (c - centre) * step >= 0]
    out = []
    for c in cand:
        if 0 <= c <= 63 and c not in tested and c not in out:
            out.append(c)
        if len(out) == n:
            break
    return out


def margin_search(run_batch, guesses, centre, bound=MARGIN_BOUND, jobs=MAX_JOBS, per_edge=ROUND_PER_EDGE):
    """Find the lowest and highest passing vref codes. guesses: {'low': code, 'high': code}, the model's predicted
    edges; centre: the trained vref code. Each round asks run_batch([(side, code), ...]) for {(side, code): passed}:
    at most `jobs` runs a round (MAX_JOBS: the first round is the predicted edge and the code one inside it at each
    side), shared between the edges not bracketed yet (edge_found), at most `per_edge` (ROUND_PER_EDGE, 2) for
    one edge: where an edge lies one or two codes beyond the last results, the common case, a round of four on one
    edge costs two runs more than one of two; at most `bound` runs in all. Returns (edges, tested, runs): edges
    {'low': code or None, 'high': code or None} (None: not found within the bound), tested {side: {code:
    passed}}, and the count of runs."""
    tested = {"low": {}, "high": {}}
    runs = 0
    while True:
        todo = [s for s in ("low", "high") if edge_found(s, tested[s]) is None]
        room = min(jobs, bound - runs)
        if not todo or room <= 0:
            break
        share = {s: min(per_edge, room // len(todo) + (1 if k < room % len(todo) else 0))
                 for k, s in enumerate(todo)}
        batch = [(s, c) for s in todo for c in next_codes(s, guesses[s], centre, tested[s], share[s])]
        if not batch:
            break
        got = run_batch(batch)
        for key in batch:
            if key not in got:
                raise LaneError(f"margin search: no result for {key}")
            tested[key[0]][key[1]] = bool(got[key])
        runs += len(batch)
    return {s: edge_found(s, tested[s]) for s in tested}, tested, runs


def run_alignment(align, first_edge_prbs, first_edge_run, tol=20e-12, shift=0.0):
    """A margin run's word alignment from the PRBS run's: words follow the sent bits at one bit a UI, so a run whose
    first counted wclk edge lies k UI after the PRBS run's holds sent bits from align + k on (demux12's word
    boundary is arbitrary after power-up and may differ by half a word between runs). shift: the strobe path's delay
    moved from the PRBS run's (a horizontal run at another delay code: its words move with its sampling clocks, and
    the bits that its samplers should take are those of the PRBS run's instants moved by the shift). Fails unless
    the edge lies a whole number of UI off, after the shift, within tol."""
    k = round((first_edge_run - first_edge_prbs - shift) / UI)
    if abs(first_edge_run - first_edge_prbs - shift - k * UI) > tol:
        raise LaneError(f"a margin run's first counted wclk edge ({first_edge_run * 1e9:.3f} ns) is not a whole "
                        f"number of UI from the PRBS run's ({first_edge_prbs * 1e9:.3f} ns): its strobe timing "
                        "differs, and the PRBS run's alignment can't be reused")
    return align + k


def margin_deck(r, codes, patterns, side, code, drain, knob="vref", pattern=None):
    """One margin run's deck: the trained codes with `knob` (vref for the vertical margin, dly for the horizontal
    check) at `code`, the worst-case pattern of its side ("lower" for the low edge, "upper" for the high one, with
    the model's *_at when given; or `pattern`, a (name, bits, at) chosen by the caller), `drain` after the last data
    bit's slot (margin_drain). The DQ driver is held at the pattern's far-tail bit from the operating point through
    the idle bits and the preamble. Returns (body, sent bits, t_end, section's first and last sent bit,
    lo..hi-1)."""
    if pattern is None:
        name = "lower" if side == "low" else "upper"
        bits, at = patterns[name], patterns.get(name + "_at")
    else:
        _, bits, at = pattern
    data, first, last = margin_data(bits, margin_lead(), at)
    t_end = margin_t_end(len(data), drain)
    body, sent = lane_deck(r, dict(codes, **{knob: code}), data, t_end, idle=margin_fill(bits, at))
    return body, sent, t_end, n_idle() + first, n_idle() + last


def judge_margin_run(t, v, vth, sent, lo, hi, align, first_edge, shift=0.0, tol=20e-12):
    """A margin run's result from its waveforms: the words from T_MARGIN_COUNT on (the first one presented after
    the divider has run, check_divider_ran), read at the PRBS run's alignment carried over by run_alignment (shift:
    the strobe path's delay moved from the PRBS run's, 0 at the trained delay code); the errors over the section's
    sent bits lo..hi-1, every one of which must be captured. Returns (errors, bits, vref_v: the ladder's median
    output over the counted part)."""
    edges, _, stream = captured_stream(t, v, vth, T_MARGIN_COUNT)
    check_divider_ran(edges[0])
    d_run = run_alignment(align, first_edge, edges[0], tol, shift)
    errs, bits = cap.count_errors_span(stream, sent, d_run, lo, hi)
    vref_v = float(np.median(v["v(xrx.vref)"][t > T_MARGIN_COUNT]))
    return errs, bits, vref_v


class Slots:
    """The ngspice runs allowed at once, shared by searches that run side by side (the vertical margin search and
    the horizontal check): a run waits for a free slot, and a run of a higher rank (a lower number: the vertical
    search's 0, the row's figure) waiting takes a slot that frees before any of a lower rank (the horizontal check's
    1), in the order they came within a rank. The rounds and their codes do not depend on it."""

    def __init__(self, n):
        import itertools
        import threading
        self.n = max(1, int(n))
        self.free = self.n
        self.cond = threading.Condition()
        self.waiting = []                 # (rank, arrival) of the runs waiting
        self.count = itertools.count()
        self.lock = threading.Lock()      # one report at a time

    def take(self, rank=0):
        """A context manager holding one slot, taken by rank (see the class)."""
        import contextlib

        @contextlib.contextmanager
        def held():
            with self.cond:
                me = (rank, next(self.count))
                self.waiting.append(me)
                self.cond.wait_for(lambda: self.free > 0 and min(self.waiting) == me)
                self.waiting.remove(me)
                self.free -= 1
                self.cond.notify_all()
            try:
                yield
            finally:
                with self.cond:
                    self.free += 1
                    self.cond.notify_all()
        return held()


def run_margin_batch(r, codes, patterns, align, first_edge, batch, jobs, drain, report=None, plan=None, slots=None):
    """Run one margin round: one short lane run a (side, code), at most `jobs` at once (or `slots`, shared with
    another search), each `drain` long after its last data bit (margin_drain). Each run is judged at the PRBS run's
    word alignment carried over by run_alignment (the same strobe, reset and delay code give the same sampling
    phases); with `slots`, a vertical run (no plan) takes a slot before a horizontal one. plan(key), when given, returns the run's (name, knob, pattern, shift, tol) for a run other than the
    vertical margin's (the horizontal check); by default a key (side, code) is vref `code` with its side's pattern.
    Returns {(side, code): passed} and records each run's errors, bits, vref and CPU seconds in r.margin_log (with
    a plan, r.hmargin_log) under its key; report(key), when given, is called for each run judged, in the
    round's order, before a failed run of the round raises (the bench prints each run's errors there)."""
    def one(key):
        side, code = key
        if plan is None:
            name, knob, pattern, shift, tol = f"margin_{side}_{code}", "vref", None, 0.0, 20e-12
        else:
            name, knob, pattern, shift, tol = plan(key)
        body, sent, _, lo, hi = margin_deck(r, codes, patterns, side, code, drain, knob, pattern)
        if slots is None:
            d, _ = r.run(name, body)
        else:
            with slots.take(0 if plan is None else 1):
                d, _ = r.run(name, body)
        t, v = read_lane(d)
        errs, bits, vref_v = judge_margin_run(t, v, r.vdd / 2, sent, lo, hi, align, first_edge, shift, tol)
        log = r.margin_log if plan is None else r.hmargin_log
        log[key] = dict(errors=errs, bits=bits, vref_v=vref_v, cpu_s=r.cpu.get(name, float("nan")),
                                     pattern=None if pattern is None else pattern[0])
        return errs == 0

    # with shared slots every run of the round waits at the slots (by rank), not in this round's queue
    workers = max(1, len(batch) if slots is not None else min(jobs, len(batch)))
    out, failed = {}, None
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [(key, ex.submit(one, key)) for key in batch]
        for key, f in futs:
            try:
                out[key] = f.result()
            except Exception as e:      # the others of the round are still judged and reported
                failed = failed or e
                continue
            if report is not None:
                if slots is None:
                    report(key)
                else:
                    with slots.lock:
                        report(key)
    if failed is not None:
        raise failed
    return out


def passing_run(column, code):
    """The run of consecutive passing codes in a pass column that holds `code` (lowest, highest); the longest run
    (lowest on a tie) if `code` fails (model/runs.py). Fails on a column with no pass."""
    run = runs.passing_run([bool(x) for x in column], code)
    if run is None:
        raise LaneError("the model passes no vref code at the trained delay")
    return run


def model_error_pct(model_mv, tr_mv):
    if not (tr_mv > 0):
        raise LaneError(f"transistor margin {tr_mv} mV: no error can be formed against it")
    return abs(model_mv - tr_mv) / tr_mv * 100.0


def edge_errors(model_low_mv, model_high_mv, tr_low_mv, tr_high_mv):
    """The model's error on the vertical margin, each edge apart: (low, high, pct). low and high are model less
    transistors at the lowest and at the highest passing vref (mV, signed: positive where the model's edge lies
    higher); pct is the larger magnitude of the two over the transistors' margin (highest less lowest passing
    vref, mV) x 100. Two edges that move together count; a span error would not see them. Fails on a transistor
    margin that is not positive or a value that is not finite."""
    vals = (model_low_mv, model_high_mv, tr_low_mv, tr_high_mv)
    if not all(math.isfinite(x) for x in vals):
        raise LaneError(f"edge errors: a value that is not finite in {vals!r}")
    span = tr_high_mv - tr_low_mv
    if not span > 0:
        raise LaneError(f"transistor margin {span} mV: no error can be formed against it")
    lo, hi = model_low_mv - tr_low_mv, model_high_mv - tr_high_mv
    return lo, hi, max(abs(lo), abs(hi)) / span * 100.0


# ---- the horizontal check: the passing delay codes at the trained vref, transistors against the model ------------

H_BOUND = 8                # most horizontal-check runs a corner (both edges together)
H_CORNERS = ("tt",)        # the corners at which the signoff bench runs the horizontal check (its runs cost as much as
                           # the vertical ones'; signoff/pending)
H_TOL = 100e-12            # a horizontal run's first counted wclk edge: within this of the PRBS run's, moved by the
                           # model's delay difference between the two codes and a whole number of UI


def row_edges(pmap, vref_code, dly_code):
    """The model's passing delay codes at vref_code: the run of the margin map's row (pmap[vref][dly]) that holds
    dly_code (the longest when it fails). Fails on a row with no pass."""
    row = [bool(x) for x in np.asarray(pmap)[vref_code, :]]
    run = runs.passing_run(row, dly_code)
    if run is None:
        raise LaneError(f"the model passes no delay code at vref code {vref_code}")
    return run


def delay_shift(delay_s, code, ref):
    """The strobe path's delay at delay code `code` less that at `ref`, mean of the four samplers' (s), from the
    model's delay table (strobe_delay_s [64][4])."""
    d = np.asarray(delay_s, float)
    if d.ndim != 2 or d.shape[0] != 64 or not np.all(np.isfinite(d)):
        raise LaneError(f"strobe delay table of shape {d.shape}: [64][4] finite values expected")
    return float(d[code].mean() - d[ref].mean())


def binding_side(column, vref_code):
    """Which vertical edge of a delay code's column lies nearer the trained vref: "lower" (its lowest passing code,
    set by the model's worst 0) or "upper" (the highest, its worst 1), by the passing run that holds vref_code (the
    longest when it fails); on a tie, "lower". None when the column passes nothing."""
    run = runs.passing_run([bool(x) for x in column], vref_code)
    if run is None:
        return None
    lo, hi = run
    return "lower" if vref_code - lo <= hi - vref_code else "upper"


def horizontal_pattern(model, vref_code, dly_code, dfe_code, trims, centre):
    """The worst-case pattern that a horizontal run at delay code dly_code holds: of the model's two patterns at
    that delay (worst_patterns), the one whose vertical edge lies nearer the trained vref (binding_side), the one
    that fails first there as the delay moves. A delay code whose column passes nothing on the model takes the
    patterns of the nearest code towards `centre` (the trained delay) that passes something. Returns (name, bits,
    at)."""
    step = 1 if centre >= dly_code else -1
    d = dly_code
    while True:
        col = model.column(d, dfe_code, trims)
        side = binding_side(col, vref_code)
        if side is not None:
            break
        if d == centre:
            raise LaneError(f"the model passes no vref code at delay code {d}")
        d += step
    wp = model.worst_patterns(vref_code, d, dfe_code, trims)
    return side, [int(b) for b in wp[side]], wp.get(side + "_at")
