"""The logic bench's measurements: the margin map as read from the register block, column runs, map and centre
comparisons, and a reference PRBS7 error count. Pure Python; every garbled input raises MeasureError. Runs of
passing codes: model/runs.py's longest_run (the one helper of the model, its stage, the lane and this bench)."""

from model.runs import longest_run  # noqa: F401  (run.py and logic_cases.py put the repository's root on the path)

N = 64


class MeasureError(Exception):
    """A read-out or map that cannot be measured."""


def decode_map_entry(word):
    """One MAP register word: (ok, multi, lo, hi). Bits outside the fields, or an inconsistent entry, raise."""
    if not isinstance(word, int) or not 0 <= word < (1 << 32):
        raise MeasureError(f"map entry {word!r} is not a 32-bit word")
    if word & ~0x33F3F:
        raise MeasureError(f"map entry 0x{word:08x} has bits set outside its fields")
    lo, hi = word & 0x3F, (word >> 8) & 0x3F
    ok, multi = bool(word >> 16 & 1), bool(word >> 17 & 1)
    if ok and lo > hi:
        raise MeasureError(f"map entry 0x{word:08x}: lowest code {lo} above highest {hi}")
    if not ok and (lo or hi or multi):
        raise MeasureError(f"map entry 0x{word:08x}: no pass but a run is given")
    return ok, multi, lo, hi


def map_from_regs(words):
    """The 64 MAP words (delay code 0..63) to a pass map P[v][d] (64 x 64 lists of 0/1, vref-major): each column's
    stored run (its longest passing run) set to 1. Also returns the per-column (ok, multi, lo, hi)."""
    if len(words) != N:
        raise MeasureError(f"{len(words)} map entries, {N} expected")
    cols = [decode_map_entry(w) for w in words]
    P = [[0] * N for _ in range(N)]
    for d, (ok, _, lo, hi) in enumerate(cols):
        if ok:
            for v in range(lo, hi + 1):
                P[v][d] = 1
    return P, cols


def _check_map(P):
    if len(P) != N or any(len(row) != N for row in P):
        raise MeasureError("a pass map must be 64 x 64 (vref-major)")
    for row in P:
        for x in row:
            if x not in (0, 1, True, False):
                raise MeasureError(f"pass map value {x!r} is not 0/1")


def runs_count(mask):
    n, prev = 0, 0
    for x in mask:
        if x and not prev:
            n += 1
        prev = x
    return n


def column_entries(P):
    """The register words that the logic should hold for a pass map (its per-column longest run and run count)."""
    _check_map(P)
    out = []
    for d in range(N):
        col = [P[v][d] for v in range(N)]
        r = longest_run(col)
        if r is None:
            out.append(0)
        else:
            out.append(r[0] | r[1] << 8 | 1 << 16 | (1 << 17 if runs_count(col) > 1 else 0))
    return out


def column_heights(P):
    """Each delay column's height: the length of its longest passing vref run (0 without a pass)."""
    _check_map(P)
    out = []
    for d in range(N):
        r = longest_run([P[v][d] for v in range(N)])
        out.append(0 if r is None else r[1] - r[0] + 1)
    return out


def tall_run(P):
    """(first, last) of the longest run of delay columns at least half as tall as the tallest (2 h >= H, the first
    on a tie); None when nothing passes."""
    h = column_heights(P)
    top = max(h)
    if top == 0:
        return None
    return longest_run([x > 0 and 2 * x >= top for x in h])


def centre(P):
    """The logic's centre rule on a pass map (rtl/eye_search.sv): d the middle, rounded down, of the longest run of
    columns at least half as tall as the tallest; v the middle, rounded down, of column d's longest passing run.
    (v, d); None when nothing passes."""
    dr = tall_run(P)
    if dr is None:
        return None
    d = (dr[0] + dr[1]) // 2
    vr = longest_run([P[v][d] for v in range(N)])
    return (vr[0] + vr[1]) // 2, d


def eye_size(P):
    """The eye's (width, height) as the logic's minimum check takes them: the length of the centre's run of columns
    in delay codes, and the centre column's height in vref codes; None when nothing passes."""
    dr = tall_run(P)
    if dr is None:
        return None
    d = (dr[0] + dr[1]) // 2
    return dr[1] - dr[0] + 1, column_heights(P)[d]


def compare_columns(got, ref, tol):
    """Per delay column, the longest passing vref run of two maps: present in both or neither, and each edge within
    tol codes. Returns a list of reasons (empty: they agree)."""
    _check_map(got)
    _check_map(ref)
    out = []
    for d in range(N):
        a = longest_run([got[v][d] for v in range(N)])
        b = longest_run([ref[v][d] for v in range(N)])
        if (a is None) != (b is None):
            out.append(f"column {d}: {'no pass' if a is None else f'run {a}'} against "
                       f"{'no pass' if b is None else f'run {b}'}")
        elif a is not None and (abs(a[0] - b[0]) > tol or abs(a[1] - b[1]) > tol):
            out.append(f"column {d}: run {a} against {b} (tolerance {tol})")
    return out


def compare_to_worst_case(got, worst, vtol=None, dtol=None):
    """A PRBS7 map against a worst-case map of the same lane (which passes a point only when every pattern of the
    pulse's memory is decided right, so it can be smaller, never larger): every worst-case pass must pass in `got`;
    the longest run of passing delay codes of `got` must hold the worst case's, and in every column where both have
    a pass, the longest vref run of `got` must hold the worst case's (one-sided: an edge of `got` inside the worst
    case's is refused at any distance). vtol, dtol: when given, the most that `got`'s vref runs (dtol: its delay run)
    may reach beyond the worst case's at each end; None: no bound (the PRBS7 map is compared exactly with the model's
    PRBS7 decisions elsewhere, and a pattern that PRBS7 lacks can widen it by any amount). Returns a list of reasons
    (empty: agree)."""
    out = []
    miss = covers(got, worst)
    if miss:
        out.append(f"{len(miss)} worst-case passes fail in the map, e.g. {miss[:4]}")

    def one(what, a, b, tol):
        if a[0] > b[0] or a[1] < b[1]:
            return f"{what} {a} inside {b}"
        if tol is not None and (b[0] - a[0] > tol or a[1] - b[1] > tol):
            return f"{what} {a} against {b} (tolerance {tol})"
        return None
    a, b = delay_run(got), delay_run(worst)
    if a is None or b is None:
        if a != b and b is not None:
            out.append(f"delay run {a} against {b}")
        return out
    r = one("delay run", a, b, dtol)
    if r:
        out.append(r)
    for d in range(N):
        ra = longest_run([got[v][d] for v in range(N)])
        rb = longest_run([worst[v][d] for v in range(N)])
        if ra is not None and rb is not None:
            r = one(f"column {d}: vref run", ra, rb, vtol)
            if r:
                out.append(r)
    return out


def erode(P, dly_t, t_reach, vref_v=None, v_reach=0.0):
    """A pass map narrowed by the reach of the noise and jitter that a bench draws: a point stays a pass only when
    every point whose delay (dly_t[d], s, the strobe delay of each code) lies within t_reach of its own, at every
    vref whose level (vref_v[v], V) lies within v_reach of its own, passes too. A noiseless worst-case map eroded
    by a few sigma of the drawn jitter and noise is what a map measured with that noise must still cover. dly_t
    and vref_v must hold 64 finite values; a negative reach is refused. Returns a new 64 x 64 map of 0/1."""
    _check_map(P)
    t = [float(x) for x in dly_t]
    v = [float(x) for x in (range(N) if vref_v is None else vref_v)]
    if len(t) != N or len(v) != N or any(x != x or abs(x) == float("inf") for x in t + v):
        raise MeasureError("erode: 64 finite delays and 64 finite vref levels are needed")
    if not (t_reach >= 0 and v_reach >= 0):
        raise MeasureError(f"erode: reach {t_reach!r} s / {v_reach!r} V is not a non-negative number")
    nd = [[e for e in range(N) if abs(t[e] - t[d]) <= t_reach] for d in range(N)]
    nv = [[w for w in range(N) if abs(v[w] - v[u]) <= v_reach] for u in range(N)]
    return [[int(all(P[w][e] for w in nv[u] for e in nd[d])) for d in range(N)] for u in range(N)]


def worst_case_excess(got, worst):
    """How far a PRBS7 map reaches beyond a worst-case map, in codes: {"vref_low", "vref_high"} the largest over the
    columns where both pass (the worst case's low edge less the map's, the map's high edge less the worst case's),
    {"dly_low", "dly_high"} the same for the longest delay runs; None where either map has no pass."""
    a, b = delay_run(got), delay_run(worst)
    if a is None or b is None:
        return None
    lo = hi = None
    for d in range(N):
        ra = longest_run([got[v][d] for v in range(N)])
        rb = longest_run([worst[v][d] for v in range(N)])
        if ra is not None and rb is not None:
            lo = rb[0] - ra[0] if lo is None else max(lo, rb[0] - ra[0])
            hi = ra[1] - rb[1] if hi is None else max(hi, ra[1] - rb[1])
    return {"vref_low": lo, "vref_high": hi, "dly_low": b[0] - a[0], "dly_high": a[1] - b[1]}


def delay_run(P):
    """(first, last) of the longest run of delay codes whose column has a pass."""
    _check_map(P)
    return longest_run([any(P[v][d] for v in range(N)) for d in range(N)])


def covers(big, small):
    """The points of `small` that `big` does not pass: [(v, d), ...]."""
    _check_map(big)
    _check_map(small)
    return [(v, d) for v in range(N) for d in range(N) if small[v][d] and not big[v][d]]


def prbs7_errors(bits):
    """A reference PRBS7 (b[t] = b[t-6] xor b[t-7]) check of a time-ordered bit sequence: the generator is seeded
    from the first 7 bits (which must not be all 0) and every later bit that differs from it counts once.
    Returns (errors, bits compared)."""
    if len(bits) < 8:
        raise MeasureError("prbs7_errors: fewer than 8 bits")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("prbs7_errors: bits must be 0 or 1")
    if not any(bits[:7]):
        raise MeasureError("prbs7_errors: the first seven bits are all 0, not a PRBS7 state")
    g = list(bits[:7])
    err = 0
    for t in range(7, len(bits)):
        g.append(g[t - 6] ^ g[t - 7])
        err += g[t] != bits[t]
    return err, len(bits) - 7
