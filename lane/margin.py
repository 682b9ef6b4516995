"""The margin search: short lane runs at vref codes near the model's predicted edges, each holding the model's
worst-case pattern for its edge, to find the lowest and highest passing vref codes on transistors at the trained
delay, and the model's error against them."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lane import LaneError, capture as cap
from lane.decks import T0, T_DQS, T_RSTB, UI, lane_deck
from lane.prbs import read_lane, strobe_ready
from model import runs

DIV_CYCLES = 3             # strobe cycles that the divider must have run after rstb's edge before a margin run's
                           # first judged decision (and the decision before it, whose latch feeds its DFE tap)
MARGIN_BOUND = 14          # most margin tests a corner (both edges together): edges within 4 codes of the model's,
                           # either way, are found within it (tests/test_lane.py)
FIRST_PER_EDGE = 2         # tests of the first round for one edge: the predicted edge and the code one inside it
ROUND_PER_EDGE = 1         # most tests a later round for one edge: the edge's last results decide its next code, so
                           # a second code in the same round is needless whenever the first one brackets the edge (in
                           # the CI at b02e846 ROUND_PER_EDGE 2 ran 749 CPU s of such tests over the three corners)
ROUND_TESTS = 4            # tests a round (the first: the predicted edge and the code one inside it at each side)
MAX_JOBS = 4               # most ngspice runs at once (each single-threaded, in its own folder), shared by the vertical
                           # search and the horizontal check (a round of 4 tests is 16 runs)
MARGIN_RUNS = 4            # runs a test: one a sampler, its decided bit on each of the four samplers in turn, each
                           # started from the operating point (the far tail's bit held from there: an endless run)
MARGIN_IDLE = 0            # a margin run's idle bits before its data: none (its bits before the core are the far
                           # tail's bit, as the operating point is)
READ_AFTER = 1.0e-9        # a decision is read at its sampler's latch output (srlatch q) this long after the sampling
                           # instant: the decision and the latch take at most about 0.5 ns (dfe_race 420 ps at ss), and
                           # the latch holds it until the same sampler decides again, 2 ns after the instant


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


def margin_rstb(delay):
    """A margin run's rstb release: the PRBS run's T_RSTB less as many whole strobe periods as leave it after the
    strobe has run RSTB_DQS_CYCLES (2) cycles at the pads (its first edge reaches them at T0 + delay; a runt first
    pulse can leave div4ph's ring in a wrong state, prbs.check_preamble): 3 ns on the project's channel (delay
    0.55 to 0.62 ns at tt, ss and ff), 5 ns behind 2 ns more. Whole periods keep the release at the PRBS run's phase
    of the strobe. Fails on a delay that is not positive and finite."""
    if not (math.isfinite(delay) and delay > 0):
        raise LaneError(f"margin run: pad delay {delay!r} s is not positive")
    return T_RSTB - T_DQS * math.floor((T_RSTB - strobe_ready(delay)) / T_DQS + 1e-9)


def t_div_ok(delay):
    """The earliest sampling instant that a margin run judges: DIV_CYCLES strobe cycles after the end of its rstb's
    100 ps edge (margin_rstb), by which the divider has reached its legal ring (it does within two): 6.1 ns on the
    project's channel."""
    return margin_rstb(delay) + 100e-12 + DIV_CYCLES * T_DQS


def first_decided(n_before, delay):
    """The sent index of the decided bit in a test's first run: the earliest that lets the bit before it (the
    decision whose latch feeds its DFE tap) be sampled after t_div_ok (a bit is on the pad from its launch plus the
    pad delay, so its instant lies no earlier), and leaves room for the core's n_before bits after the idle bits."""
    by_divider = int(math.ceil((t_div_ok(delay) - T0 - delay) / UI - 1e-9)) + 1
    return max(MARGIN_IDLE + n_before, by_divider)


def margin_data(pattern, decided, at=None):
    """One margin run's data bits (after its idle bits): the far tail's bit (margin_fill) up to the pattern's core
    (margin_core: the model's enumerated bits), placed so that the decided bit is sent bit `decided`. The idle bits
    and the operating point are the far tail's bit too (margin_deck): every bit before the core is that bit, an
    endless run of it. Returns (data, lo, hi): the core is sent bits lo..hi-1. Fails where the core does not fit
    after the idle bits."""
    core, a, fill = margin_core(pattern, at)
    lead = decided - MARGIN_IDLE - a
    if lead < 0:
        raise LaneError(f"margin run: decided bit {decided} leaves no room for the core's {a} bits before it after "
                        f"the {MARGIN_IDLE} idle bits")
    lo = MARGIN_IDLE + lead
    return [fill] * lead + core, lo, lo + len(core)


def margin_t_end(hi, delay):
    """End of a margin run whose last core bit is sent bit hi - 1: that bit's slot at the pad ends at
    T0 + hi UI + delay, its sampling instant no later; its decision is read READ_AFTER after the instant; one UI
    more to spare."""
    return T0 + hi * UI + delay + READ_AFTER + UI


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


def margin_search(run_batch, guesses, centre, bound=MARGIN_BOUND, jobs=ROUND_TESTS, per_edge=ROUND_PER_EDGE,
                  first_per_edge=FIRST_PER_EDGE):
    """Find the lowest and highest passing vref codes. guesses: {'low': code, 'high': code}, the model's predicted
    edges; centre: the trained vref code. Each round asks run_batch([(side, code), ...]) for {(side, code): passed}:
    at most `jobs` tests a round (ROUND_TESTS: the first round is the predicted edge and the code one inside it at each
    side, `first_per_edge` (FIRST_PER_EDGE, 2) an edge), shared between the edges not bracketed yet (edge_found), at
    most `per_edge` (ROUND_PER_EDGE, 1) for one edge in a later round: its next code follows from its last results,
    and a second code of the same round is run for nothing whenever the first brackets the edge; at most `bound`
    runs in all. Returns (edges, tested, runs): edges
    {'low': code or None, 'high': code or None} (None: not found within the bound), tested {side: {code:
    passed}}, and the count of runs."""
    tested = {"low": {}, "high": {}}
    runs = 0
    while True:
        todo = [s for s in ("low", "high") if edge_found(s, tested[s]) is None]
        room = min(jobs, bound - runs)
        if not todo or room <= 0:
            break
        share = {s: min(first_per_edge if not tested[s] else per_edge,
                        room // len(todo) + (1 if k < room % len(todo) else 0))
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


def sampler_phases(instants):
    """Each sampler's sampling phase in the UI, (instant - T0) modulo UI, from its instants in the PRBS run (the
    circular mean: a phase near 0 and one near UI average across the wrap). instants: four arrays, sampler 0
    first. Fails on a sampler with no instant."""
    out = []
    for k, x in enumerate(instants):
        x = np.asarray(x, float)
        if x.size == 0 or not np.all(np.isfinite(x)):
            raise LaneError(f"sampler {k}: no sampling instant to take its phase from")
        ang = 2 * np.pi * ((x - T0) % UI) / UI
        out.append(float((np.angle(np.mean(np.exp(1j * ang))) / (2 * np.pi)) % 1.0 * UI))
    return out


def latch_decisions(t, v, vth, aperture, t_from, t_to):
    """The samplers' decisions as their latches hold them: for every sampling instant (each sampler's clock-pin 50 %
    rising crossing plus the aperture, as capture.sampling_instants takes it) whose clock crossing lies at t_from or
    later and which itself lies at t_to or earlier, the latch output q of that sampler READ_AFTER later, against
    vth. The crossings are bounded by t_to less the aperture: bounded by t_to itself, a crossing within the aperture
    before t_to gave an instant past t_to, and with t_to at the record's end less READ_AFTER a read past the end (the
    horizontal check's runs at delay codes 25 and 26 in the CI at b02e846). Returns [(sampler, instant, bit)] in
    time order. Fails where a read falls outside the record (a t_to later than the record's end less READ_AFTER)."""
    out = []
    clocks = [v[f"v(xrx.ck{p})"] for p in (0, 90, 180, 270)]
    for k, x in enumerate(cap.sampling_instants(t, clocks, vth, aperture, t_from, t_to - aperture, least=0)):
        if x.size and x[-1] + READ_AFTER > t[-1]:
            raise LaneError(f"sampler {k}: its latch read at {(x[-1] + READ_AFTER) * 1e9:.3f} ns lies past the "
                            f"record's end ({t[-1] * 1e9:.3f} ns)")
        q = cap.value_at(t, v[f"v(xrx.q{k})"], x + READ_AFTER)
        out += [(k, float(xi), int(qi > vth)) for xi, qi in zip(x, q)]
    return sorted(out, key=lambda d: d[1])


def bits_decided(decisions, delay, phases, shift=0.0, tol=20e-12):
    """The sent bit that each decision stands for: the bit on the pad at its instant less `shift` (the strobe
    path's delay moved from the PRBS run's: a horizontal run at another delay code samples the bits that the PRBS
    run's instants, moved by the shift, fall in), bit n being on the pad over [T0 + delay + n UI, T0 + delay +
    (n + 1) UI). Each instant less the shift must lie at its sampler's phase in the PRBS run (sampler_phases), within
    tol: the same strobe, reset and delay code give the same sampling phases, so a run whose phases differ can't be
    judged by the PRBS run's timing, and fails. Returns [(sampler, bit index, decided bit)]."""
    out = []
    for k, x, b in decisions:
        off = ((x - shift - T0 - phases[k]) + 0.5 * UI) % UI - 0.5 * UI
        if abs(off) > tol:
            raise LaneError(f"sampler {k}: a margin run's sampling instant at {x * 1e9:.4f} ns lies {off * 1e12:+.1f} "
                            f"ps off its phase in the PRBS run (shift {shift * 1e12:+.1f} ps, tolerance "
                            f"{tol * 1e12:.0f} ps): its strobe timing differs")
        out.append((k, int(math.floor((x - shift - T0 - delay) / UI)), b))
    return out


def margin_deck(r, codes, patterns, side, code, delay, run, knob="vref", pattern=None):
    """Run `run` (0 .. MARGIN_RUNS - 1) of one margin test: the trained codes with `knob` (vref for the vertical
    margin, dly for the horizontal check) at `code`, the worst-case pattern of its side ("lower" for the low edge,
    "upper" for the high one, with the model's *_at when given; or `pattern`, a (name, bits, at) chosen by the
    caller) with its decided bit sent as bit first_decided + run (consecutive bits fall on consecutive samplers:
    the four runs put it on the four), the DQ driver held at the far tail's bit from the operating point up to the
    core, and the run's end from the PRBS run's pad delay (margin_t_end). Returns (body, sent bits, t_end, lo, hi,
    decided): the core is sent bits lo..hi-1, the decided bit sent bit `decided`."""
    if pattern is None:
        name = "lower" if side == "low" else "upper"
        bits, at = patterns[name], patterns.get(name + "_at")
    else:
        _, bits, at = pattern
    if not (isinstance(run, int) and 0 <= run < MARGIN_RUNS):
        raise LaneError(f"margin run {run!r}: 0 .. {MARGIN_RUNS - 1}")
    _, a, fill = margin_core(bits, at)
    decided = first_decided(a, delay) + run
    data, lo, hi = margin_data(bits, decided, at)
    t_end = margin_t_end(hi, delay)
    body, sent = lane_deck(r, dict(codes, **{knob: code}), data, t_end, idle=fill, n_lead=MARGIN_IDLE,
                           rstb_time=margin_rstb(delay))
    return body, sent, t_end, lo, hi, decided


def judge_margin_run(t, v, vth, sent, lo, hi, decided, delay, aperture, phases, shift=0.0, tol=20e-12):
    """One margin run's result from its waveforms: the decisions of the four samplers' latches (latch_decisions)
    from t_div_ok (the divider has run DIV_CYCLES cycles after reset) to READ_AFTER before the record's end, each
    standing for the sent bit that bits_decided gives; the errors over the sent bits up to the core's last (hi - 1)
    that were decided then: the core's (lo..hi-1) and the far tail's bits before it, which the pattern holds too
    (a core may start at its decided bit, as the model's "upper" pattern does where its enumerated bits before the
    critical 1 are all 0s). The decided bit and the bit before it (whose decision sets its DFE tap) must both be
    judged. Returns (errors, bits judged, vref_v: the ladder's median output from t_div_ok on, the sampler that
    decided the decided bit)."""
    sent = np.asarray(sent, int)
    t_ok = t_div_ok(delay)
    got = bits_decided(latch_decisions(t, v, vth, aperture, t_ok, t[-1] - READ_AFTER), delay, phases, shift, tol)
    seen = {}
    if not 0 <= lo <= decided < hi <= sent.size:
        raise LaneError(f"a margin run: decided bit {decided} outside its core {lo}..{hi - 1} or the sent bits")
    for k, n, b in got:
        if 0 <= n < hi:
            if n in seen:
                raise LaneError(f"a margin run: sent bit {n} decided twice (samplers {seen[n][0]} and {k})")
            seen[n] = (k, b)
    for n in (decided - 1, decided):
        if n not in seen:
            raise LaneError(f"a margin run: sent bit {n} (the decided bit {decided} or the one before it) was not "
                            f"decided between {t_ok * 1e9:.1f} ns and the run's end")
    errs = sum(int(b != sent[n]) for n, (_, b) in seen.items())
    vref_v = float(np.median(v["v(xrx.vref)"][t > t_ok]))
    return errs, len(seen), vref_v, seen[decided][0]


def check_latches(t, v, vth, aperture, stream, align, delay, phases, t_from, t_to, min_bits):
    """The PRBS run's check of the margin runs' reading: every latch decision (latch_decisions over [t_from,
    t_to], bits_decided at the PRBS run's own phases) that stands for a captured bit (captured bit j is sent bit
    align + j) must equal it, and at least min_bits must be compared. Returns the count compared; fails on any
    difference (a wrong read time, polarity or bit mapping)."""
    stream = np.asarray(stream, int)
    got = bits_decided(latch_decisions(t, v, vth, aperture, t_from, t_to), delay, phases)
    n, bad = 0, []
    for k, m, b in got:
        j = m - align
        if 0 <= j < stream.size:
            n += 1
            if b != stream[j]:
                bad.append((k, m))
    if bad:
        raise LaneError(f"the samplers' latches disagree with the captured words on {len(bad)} of {n} bits (first: "
                        f"sampler {bad[0][0]}, sent bit {bad[0][1]}): the margin runs' reading can't be used")
    if n < min_bits:
        raise LaneError(f"only {n} latch decisions matched captured bits (at least {min_bits})")
    return n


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


# ---- several runs of one test in one ngspice process --------------------------------------------------------------
# A margin run spends about 14 to 17 CPU s of its 60 to 100 (2026-12-21, tt, this 8-core machine at a load of 6 to
# 10) reading and expanding the kit's models and the cells before its operating point; the four runs of a test differ
# only in their stimuli (the decided bit one sent bit later each run) and their end, so one ngspice process can run
# them one after another: the deck of the first run, then for each next one its three stimulus sources set by
# `alter` to that run's own points, its own transient (its own operating point first) and its own waveform file.

STIMULUS_SOURCES = ("Vdin", "Vdqst", "Vdqsc")     # the sources that differ between the runs of one test (decks.stimuli)


def _pwl_blocks(body):
    """The body with each stimulus source's PWL points taken out: (the body with a placeholder for each, {source:
    [t, v, t, v, ...] as text}), and the transient line. Fails on a body without the three sources or one transient."""
    import re
    pts, rest = {}, body
    for name in STIMULUS_SOURCES:
        m = re.search(rf"(?ms)^{name} \S+ 0 PWL\((.*?)\)$", rest)
        if m is None:
            raise LaneError(f"margin deck: no PWL source {name}")
        pts[name] = m.group(1).replace("\n+", " ").split()
        rest = rest[:m.start(1)] + f"<{name}>" + rest[m.end(1):]
    trans = re.findall(r"(?m)^tran \S+ \S+ 0 \S+$", rest)
    if len(trans) != 1:
        raise LaneError(f"margin deck: {len(trans)} transient lines, one expected")
    return rest.replace(trans[0], "<tran>"), pts, trans[0]


def multi_run_body(bodies, files):
    """One deck that runs several margin runs of one test one after another in one ngspice process: bodies[0] with
    its waveform written to files[0], then for each further run its stimulus sources (STIMULUS_SOURCES) set by
    `alter` to its own PWL points, its own transient and its waveform file. The runs' bodies must differ in nothing
    else (the codes, the circuit and the saved vectors are one test's): fails otherwise."""
    if not bodies or len(bodies) != len(files):
        raise LaneError("multi-run deck: one waveform file a run")
    parts = [_pwl_blocks(b) for b in bodies]
    frame = parts[0][0]
    for k, (f, _, _) in enumerate(parts[1:], 1):
        if f != frame:
            raise LaneError(f"multi-run deck: run {k}'s deck differs from run 0's in more than its stimuli and end")
    wr = [ln for ln in bodies[0].splitlines() if ln.startswith("wrdata lane.txt ")]
    if len(wr) != 1:
        raise LaneError("multi-run deck: no single 'wrdata lane.txt' line")
    vectors = wr[0][len("wrdata lane.txt "):]
    out = bodies[0].replace(wr[0], f"wrdata {files[0]} {vectors}")
    more = []
    for (_, pts, tran), fname in zip(parts[1:], files[1:]):
        for name in STIMULUS_SOURCES:
            more.append(f"alter @{name.lower()}[pwl] = [ {' '.join(pts[name])} ]")
        more += [tran, f"wrdata {fname} {vectors}"]
    if more:
        out = out.replace(f"wrdata {files[0]} {vectors}", f"wrdata {files[0]} {vectors}\n" + "\n".join(more))
    return out


def run_chunks(n_tests, jobs, runs=MARGIN_RUNS):
    """How a round's tests are split into ngspice processes: for each test, lists of its run indices, each list one
    process that runs them one after another. With at least as many tests as `jobs`, one process a test (its set-up
    once, not four times); with fewer, the jobs are shared between the tests as evenly as they go and each test's runs
    are split evenly over its share, so that all the jobs start at once and the round ends after as few runs in a
    row as the jobs allow (one test on four jobs: four processes of one run each)."""
    if n_tests < 1 or jobs < 1:
        raise LaneError(f"run_chunks: {n_tests} tests, {jobs} jobs")
    if n_tests >= jobs:
        return [[list(range(runs))] for _ in range(n_tests)]
    procs = min(jobs, n_tests * runs)
    out = []
    for k in range(n_tests):
        share = max(1, procs // n_tests + (1 if k < procs % n_tests else 0))
        share = min(share, runs)
        base, extra = divmod(runs, share)
        chunks, j = [], 0
        for c in range(share):
            n = base + (1 if c < extra else 0)
            chunks.append(list(range(j, j + n)))
            j += n
        out.append(chunks)
    return out


def run_margin_batch(r, codes, patterns, delay, aperture, phases, batch, jobs, report=None, plan=None, slots=None):
    """Run one margin round: each test (side, code) of the batch as MARGIN_RUNS short lane runs (margin_deck: its
    decided bit on each sampler in turn), grouped into ngspice processes by run_chunks (a test's runs one after
    another in one process, its set-up paid once: multi_run_body), all of the round's processes started together,
    at most `jobs` at once (or `slots`, shared with another search), each run judged by its samplers' latches at the
    PRBS run's pad delay and phases (judge_margin_run); with `slots`, a vertical process (no plan) takes a slot
    before a horizontal one. plan(key), when given, returns the test's (name, knob, pattern, shift, tol) for a test
    other than the vertical margin's (the horizontal check); by default a key (side, code) is vref `code` with its
    side's pattern. A test passes when none of its runs has an error, and its runs must have put the decided bit on
    four different samplers. Returns {(side, code): passed} and records each test's errors, bits, vref, CPU seconds
    (its processes' together) and samplers in r.margin_log (with a plan, r.hmargin_log) under its key; report(key),
    when given, is called for each test judged, in the round's order, before a failed run of the round raises (the
    bench prints each test's errors there)."""
    def spec(key):
        side, code = key
        if plan is None:
            return f"margin_{side}_{code}", "vref", None, 0.0, 20e-12
        return plan(key)

    def chunk(key, run_ids):
        side, code = key
        name, knob, pattern, shift, tol = spec(key)
        decks = [margin_deck(r, codes, patterns, side, code, delay, j, knob, pattern) for j in run_ids]
        files = [f"lane_r{j}.txt" for j in run_ids]
        body = multi_run_body([d[0] for d in decks], files)
        pname = f"{name}_r{run_ids[0]}" if len(run_ids) == 1 else f"{name}_r{run_ids[0]}-{run_ids[-1]}"
        if slots is None:
            d, _ = r.run(pname, body)
        else:
            with slots.take(0 if plan is None else 1):
                d, _ = r.run(pname, body)
        res = []
        for (_, sent, _, lo, hi, decided), fname in zip(decks, files):
            t, v = read_lane(d, fname)
            errs, bits, vref_v, k = judge_margin_run(t, v, r.vdd / 2, sent, lo, hi, decided, delay, aperture,
                                                     phases, shift, tol)
            res.append(dict(errors=errs, bits=bits, vref_v=vref_v, sampler=k))
        return res, r.cpu.get(pname, float("nan"))

    def test(key, chunks):
        _, _, pattern, _, _ = spec(key)
        results = [m for res, _ in chunks for m in res]
        samplers = [m["sampler"] for m in results]
        if sorted(samplers) != list(range(MARGIN_RUNS)):
            raise LaneError(f"margin test {key}: its runs' decided bits fell on samplers {samplers}, not on four "
                            "different ones")
        log = r.margin_log if plan is None else r.hmargin_log
        log[key] = dict(errors=sum(m["errors"] for m in results), bits=sum(m["bits"] for m in results),
                        vref_v=float(np.median([m["vref_v"] for m in results])),
                        cpu_s=sum(c for _, c in chunks), samplers=samplers, processes=len(chunks),
                        pattern=None if pattern is None else pattern[0])
        return log[key]["errors"] == 0

    plan_runs = run_chunks(len(batch), jobs)
    n_procs = sum(len(c) for c in plan_runs)
    # with shared slots every process of the round waits at the slots (by rank), not in this round's queue
    workers = max(1, n_procs if slots is not None else min(jobs, n_procs))
    out, failed = {}, None
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [(key, [ex.submit(chunk, key, ids) for ids in chunks]) for key, chunks in zip(batch, plan_runs)]
        for key, fs in futs:
            try:
                out[key] = test(key, [f.result() for f in fs])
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

H_BOUND = 4                # most horizontal-check tests by default (make hmargin; both edges together): the first round
                           # alone, the model's edge and the code one inside it at each side. No CI run has bracketed
                           # its edges within it, nor within 8 (the CI at 4b9eeb7): the transistors' eye lies several
                           # codes off the model's (signoff/pending `hmargin`), so the signed bench runs no
                           # horizontal check and `make hmargin` runs it with a bound of its own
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


def open_delay(model, dly_code, toward, dfe_code, trims):
    """The delay code whose worst-case patterns stand for dly_code: dly_code itself where the model passes some vref
    code there, or else the nearest code towards `toward` (the trained delay) that does. Fails when none does up to
    `toward`."""
    step = 1 if toward >= dly_code else -1
    d = dly_code
    while not np.asarray(model.column(d, dfe_code, trims)).any():
        if d == toward:
            raise LaneError(f"the model passes no vref code at delay code {d}")
        d += step
    return d


def horizontal_pattern(model, vref_code, dly_code, dfe_code, trims, centre):
    """The worst-case pattern that a horizontal run at delay code dly_code holds: of the model's two patterns at
    that delay (worst_patterns), the one whose vertical edge lies nearer the trained vref (binding_side), the one
    that fails first there as the delay moves. A delay code whose column passes nothing on the model takes the
    patterns of the nearest code towards `centre` (the trained delay) that passes something (open_delay). Returns
    (name, bits, at)."""
    d = open_delay(model, dly_code, centre, dfe_code, trims)
    side = binding_side(model.column(d, dfe_code, trims), vref_code)
    wp = model.worst_patterns(vref_code, d, dfe_code, trims)
    return side, [int(b) for b in wp[side]], wp.get(side + "_at")
