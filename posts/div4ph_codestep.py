"""The figures of bench div4ph_codestep, from the waveforms that benches/div4ph_codestep.sp writes.

Run as the bench's post (signoff runs it in the project's root with SIGNOFF_DIR set to the run's folder), or by hand:
`python posts/div4ph_codestep.py FOLDER`. It prints "name = number" lines and exits 1 after printing what it
could if any window fails (the phases not back in order at the end, a phase slipped, an edge not found). The
sweep's summary (make div4ph-codestep) is `python posts/div4ph_codestep.py --summary FOLDER...`.

Files (ngspice wrdata, one header line): codestep_change.txt (the run with the code changes) and, for the bench's
usual form, codestep_ic_sBBBB for the 16 starts from a state (BBBB = q0 q1 q2 q3). Columns: time, v(vdd),
v(dqs_ck), v(xdly.d4), v(xdly.d8), v(xdly.d12), v(ck_dly), v(xdiv.ck), v(ck0), v(ck90), v(ck180), v(ck270), and
constant columns tc1, tc2, tc3 (the change instants, s; one after the end is no change), code0..code3 (code0 until
tc1, code1 until tc2, ...) and icrun.

Rules, all at 50 % of vdd with crossings interpolated linearly:
- Order walk (as the deck did it before, unchanged): the rising edges of the four pins ck0..ck270 in time order
  inside the window. An edge is in order when it is the next phase after the previous edge (ck0 -> ck90 -> ck180 ->
  ck270 -> ck0) and 400..600 ps after it; any other edge starts the count again. The phases are back in order at the
  first edge of the run of in-order edges that lasts to the end of the window; the window must end with at least 8
  in-order edges and an edge less than 600 ps before its end, or the window fails. For a code change the window is
  3 ns before the change to 14.5 ns after it (or the end of the run); the recovery is the time from the change to
  that first edge (0 if the order never broke), in strobe cycles (1 ns) rounded up. order_breaks counts the edges
  after the change that came out of turn (a phase skipped or repeated).
- Identity (code changes only): four strobe edges at the dqs_rx output (rising, falling, rising, falling), the
  first rising one at least IDENT_BEFORE (6 ns) before the change, and four more, the first rising one at least
  IDENT_AFTER (6 ns) after it. Each is followed through the delay line one hop at a time, the first crossing of the
  right sense after the previous one: dqs_ck, the inverting taps d4, d8, d12, then ck_dly (each hop shorter than
  HOP_MAX, 0.95 ns, or the edge is not found; the longest seen is 0.74 ns, d12 to ck_dly at ss and code 63, where
  the line takes 2.78 ns), so the edge that a strobe edge makes is found although the whole line is longer than a
  strobe period. The pin that a ck_dly edge
  makes is the one pin rising edge between PIN_FROM and PIN_TO (0.3..0.8 ns) after it: div4ph and clkbuf take
  0.41..0.67 ns (benches/div4ph.sp, ff..ss), and the pins rise 0.5 ns apart, so exactly one lies there. Before the
  change the four edges must make four pins in their order, p, p+1, p+2, p+3 (mod 4). The phase number of a set of
  edges is the pin that its first rising edge makes, less 2 for each strobe cycle from the first rising edge before
  the change (mod 4). The slip is the phase number after the change less the one before, times 90 degrees: 0 when
  every phase is back at its place, 180 when ck0 now runs where ck180 ran, 90 or 270 for a quarter-period turn. After
  the change the four edges must make four pins in order too, or the identity is broken (slip -1).
- Runts: the shortest time between successive 50 % crossings (a high or a low pulse) of ck_dly and of xdiv.ck in
  RUNT_FROM..RUNT_TO (-0.5..4 ns) about the change, and the number of those pulses that do not reach 90 % of vdd
  (high) or 10 % (low); steady pulses are 500 ps.
- Start from a state: the window is the whole run; the recovery counts from the first rising 50 % crossing of the
  divider's own clock xdiv.ck (ic_recover_cycles_*) or of its clk pin ck_dly (ic_recover_pin_cycles_*), in cycles
  rounded up; the maxima are over the 14 illegal states (0011 and 1100 are ring states).
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.waveform import CaptureError, crossings, read_wrdata  # noqa: E402

T_STROBE = 1e-9
SPACING_MIN, SPACING_MAX = 0.4e-9, 0.6e-9
WINDOW_BEFORE, WINDOW_AFTER = 3e-9, 14.5e-9
MIN_IN_ORDER = 8
LAST_EDGE_GAP = 0.6e-9
IDENT_BEFORE, IDENT_AFTER = 6e-9, 6e-9
HOP_MAX = 0.95e-9
PIN_FROM, PIN_TO = 0.3e-9, 0.8e-9
RUNT_FROM, RUNT_TO = -0.5e-9, 4e-9
PINS = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)"]
TAPS = ["v(dqs_ck)", "v(xdly.d4)", "v(xdly.d8)", "v(xdly.d12)", "v(ck_dly)"]
TAP_INVERTS = [False, True, True, True, False]  # against the line's input
CONSTS = ["tc1", "tc2", "tc3", "code0", "code1", "code2", "code3", "icrun"]
NAMES = ["v(vdd)", *TAPS, "v(xdiv.ck)", *PINS, *CONSTS]
STATE = re.compile(r"^codestep_ic_s([01])([01])([01])([01])$")  # no extension: ngspice reads "$&b3.txt" as a vector


class Waves:
    """One run's waveforms: t, vh (50 % of vdd), vdd, and the named vectors."""

    def __init__(self, t, v):
        self.t = np.asarray(t, float)
        self.v = {k: np.asarray(x, float) for k, x in v.items()}
        self.vdd = float(self.v["v(vdd)"][0])
        if not self.vdd > 0.5:
            raise CaptureError(f"vdd is {self.vdd} V")
        self.vh = 0.5 * self.vdd

    def edges(self, name, rising=True, level=None):
        return crossings(self.t, self.v[name], self.vh if level is None else level, rising)


def read(path):
    t, v = read_wrdata(path, NAMES)
    return Waves(t, v)


def pin_edges(w, ta, tb):
    """The rising edges of the four pins in (ta, tb], time order: (times, pin numbers)."""
    times, pins = [], []
    for k, name in enumerate(PINS):
        e = w.edges(name, True)
        e = e[(e > ta) & (e <= tb)]
        times.extend(e)
        pins.extend([k] * len(e))
    order = np.argsort(times, kind="stable")
    return np.asarray(times)[order], np.asarray(pins, int)[order]


def order_walk(times, pins, tev):
    """The walk over the pins' edges: (trun, ngood, order breaks after tev, last edge time)."""
    last, tlast, trun, ngood, nob = -1, None, None, 0, 0
    for te, k in zip(times, pins):
        good = False
        if last >= 0:
            nxt = (last + 1) % 4
            sp = te - tlast
            good = k == nxt and SPACING_MIN <= sp <= SPACING_MAX
            if k != nxt and te > tev:
                nob += 1
        if good:
            ngood += 1
        else:
            trun, ngood = te, 0
        last, tlast = k, te
    return trun, ngood, nob, tlast


def recovery(w, tev, ta, tb):
    """Recovery of the order after tev in the window (ta, tb]: (ns from tev, order breaks, time of the first edge of
    the last in-order run). Raises CaptureError
    when the window does not end in order."""
    times, pins = pin_edges(w, ta, tb)
    trun, ngood, nob, tlast = order_walk(times, pins, tev)
    if trun is None or ngood < MIN_IN_ORDER or tb - tlast > LAST_EDGE_GAP:
        raise CaptureError(f"the phases are not in order at the end of the window (in-order edges {ngood}, last edge "
                           f"{tlast} s, window end {tb} s, reference {tev} s)")
    return max(0.0, 1e9 * (trun - tev)), nob, trun


def cycles(ns):
    """Strobe cycles for a time in ns, rounded up (0 for none)."""
    return int(math.ceil(ns)) if ns > 0 else 0


def _next(e, t):
    later = e[e > t]
    if not len(later):
        return None
    return later[0]


def follow(w, t0, rising):
    """The pin (0..3) that the dqs_ck edge at t0 (rising or falling) makes, and the ck_dly edge time."""
    t = t0
    for name, inv in zip(TAPS[1:], TAP_INVERTS[1:]):
        sense = rising != inv
        tn = _next(w.edges(name, sense), t)
        if tn is None or tn - t > HOP_MAX:
            raise CaptureError(f"the strobe edge at {t0} s: no {name} edge within {HOP_MAX} s of {t} s")
        t = tn
    hits = []
    for k, name in enumerate(PINS):
        e = w.edges(name, True)
        hits += [(te, k) for te in e[(e >= t + PIN_FROM) & (e < t + PIN_TO)]]
    if len(hits) != 1:
        raise CaptureError(f"the strobe edge at {t0} s: {len(hits)} pin edges {PIN_FROM}..{PIN_TO} s after its "
                           f"ck_dly edge at {t} s")
    return hits[0][1], t, hits[0][0]


def edge_set(w, tfrom):
    """The four dqs_ck edges from the first rising one at or after tfrom: (first rising time, pins, pin delays)."""
    r = w.edges(TAPS[0], True)
    f = w.edges(TAPS[0], False)
    r = r[r >= tfrom]
    if len(r) < 2:
        raise CaptureError(f"fewer than two dqs_ck rising edges after {tfrom} s")
    f = f[f > r[0]]
    if len(f) < 2 or not (r[0] < f[0] < r[1] < f[1]):
        raise CaptureError(f"the dqs_ck edges after {tfrom} s do not alternate")
    pins, delays = [], []
    for t0, rising in ((r[0], True), (f[0], False), (r[1], True), (f[1], False)):
        k, tck, tpin = follow(w, t0, rising)
        pins.append(k)
        delays.append(tpin - tck)
    return r[0], pins, delays


def in_order(pins):
    return all((pins[j] - pins[0]) % 4 == j for j in range(4))


def identity(w, tev, before=IDENT_BEFORE, after=IDENT_AFTER):
    """The slip after the change at tev in degrees (0, 90, 180, 270; -1 when the phases after it are not in
    order), and the divider-to-pin delays seen before it (s). Raises CaptureError if the phases before the change
    are not four pins in order, or an edge is missing."""
    ta, pa, da = edge_set(w, tev - before)
    if not in_order(pa):
        raise CaptureError(f"before the change at {tev} s the four strobe edges made pins {pa}, not four in order")
    tb, pb, _ = edge_set(w, tev + after)
    n = (tb - ta) / T_STROBE
    if abs(n - round(n)) > 0.1:
        raise CaptureError(f"the strobe edges at {ta} s and {tb} s are not whole strobe cycles apart")
    if not in_order(pb):
        return -1, da
    return 90 * ((pb[0] - pa[0] - 2 * int(round(n))) % 4), da


def pulses(w, name, ta, tb):
    """The shortest pulse (s) between successive 50 % crossings in [ta, tb] and the number of pulses that do not
    reach 90 % (high) or 10 % (low) of vdd."""
    up = w.edges(name, True)
    dn = w.edges(name, False)
    cr = np.sort(np.concatenate([up, dn]))
    cr = cr[(cr >= ta) & (cr <= tb)]
    if len(cr) < 3:
        raise CaptureError(f"{name}: fewer than three crossings in {ta}..{tb} s")
    widths = np.diff(cr)
    runts = 0
    x = w.v[name]
    for a, b in zip(cr[:-1], cr[1:]):
        seg = x[(w.t > a) & (w.t < b)]
        mid = x[np.searchsorted(w.t, 0.5 * (a + b))]
        if mid > w.vh:
            if not len(seg) or seg.max() < 0.9 * w.vdd:
                runts += 1
        elif not len(seg) or seg.min() > 0.1 * w.vdd:
            runts += 1
    return float(widths.min()), runts


def changes(w):
    """The code changes inside the run: [(instant, code before, code after)]."""
    tend = w.t[-1]
    out = []
    for i in (1, 2, 3):
        tc = float(w.v[f"tc{i}"][0])
        if tc < tend:
            out.append((tc, int(round(w.v[f"code{i - 1}"][0])), int(round(w.v[f"code{i}"][0]))))
    return out


def measure_changes(w, out):
    """Figures of each code change into out (name -> value); returns the list of failure messages."""
    failures = []
    chg = changes(w)
    if not chg:
        return ["the run holds no code change"]
    tend = w.t[-1]
    for j, (tc, a, b) in enumerate(chg):
        key = f"{a}_{b}"
        tnext = chg[j + 1][0] if j + 1 < len(chg) else tend
        tb = min(tc + WINDOW_AFTER, tend)
        out[f"change_{key}_at_ns"] = 1e9 * tc
        try:
            rns, nob, _ = recovery(w, tc, tc - WINDOW_BEFORE, tb)
            out[f"recover_{key}_ns"] = rns
            out[f"recover_{key}_cycles"] = cycles(rns)
            out[f"order_breaks_{key}"] = nob
        except CaptureError as e:
            failures.append(f"change {a} -> {b} at {tc} s: {e}")
        try:
            slip, da = identity(w, tc)
            out[f"slip_{key}_deg"] = slip
            out[f"div_delay_{key}_ps"] = 1e12 * float(np.mean(da))
            if slip != 0:
                failures.append(f"change {a} -> {b} at {tc} s: " + ("the phases after it are not in order"
                                if slip < 0 else f"the phases slipped by {slip} degrees"))
        except CaptureError as e:
            failures.append(f"change {a} -> {b} at {tc} s: identity: {e}")
        try:
            hi = min(tc + RUNT_TO, tnext)
            wd, nr = pulses(w, "v(ck_dly)", tc + RUNT_FROM, hi)
            out[f"ckdly_min_pulse_{key}_ps"] = 1e12 * wd
            out[f"ckdly_runts_{key}"] = nr
            wd, nr = pulses(w, "v(xdiv.ck)", tc + RUNT_FROM, hi)
            out[f"divck_min_pulse_{key}_ps"] = 1e12 * wd
            out[f"divck_runts_{key}"] = nr
        except CaptureError as e:
            failures.append(f"change {a} -> {b} at {tc} s: pulses: {e}")
    return failures


def measure_start(w, state, out):
    """Figures of one start from a state (state = 'BBBB'); returns failure messages."""
    ck = w.edges("v(xdiv.ck)", True)
    pin = w.edges("v(ck_dly)", True)
    if not len(pin):
        return [f"start s{state}: the strobe never reaches the divider"]
    if not len(ck):
        return [f"start s{state}: the divider's clock never rises"]
    try:
        rns, _, trun = recovery(w, ck[0], 0.0, w.t[-1])
    except CaptureError as e:
        return [f"start s{state}: {e}"]
    out[f"ic_recover_cycles_s{state}"] = cycles(rns)
    out[f"ic_recover_pin_cycles_s{state}"] = cycles(1e9 * (trun - pin[0]))
    return []


def legal(state):
    return state in ("0011", "1100")


def measure_folder(folder):
    """All figures of one run folder: (ordered dict of figures, failures)."""
    out, failures = {}, []
    path = os.path.join(folder, "codestep_change.txt")
    w = read(path)
    failures += measure_changes(w, out)
    rec = [v for k, v in out.items() if re.fullmatch(r"recover_\d+_\d+_cycles", k)]
    if rec:
        out["recover_cycles_max"] = max(rec)
    slips = [v for k, v in out.items() if re.fullmatch(r"slip_\d+_\d+_deg", k)]
    out["slipped_changes"] = sum(1 for s in slips if s != 0)
    states = sorted(m.group(0) for m in (STATE.match(n) for n in os.listdir(folder)) if m)
    if states:
        if len(states) != 16:
            failures.append(f"{len(states)} start-state files, not 16")
        ic, icp = [], []
        for name in states:
            state = "".join(STATE.match(name).groups())
            failures += measure_start(read(os.path.join(folder, name)), state, out)
            if not legal(state) and f"ic_recover_cycles_s{state}" in out:
                ic.append(out[f"ic_recover_cycles_s{state}"])
                icp.append(out[f"ic_recover_pin_cycles_s{state}"])
        if ic:
            out["ic_recover_cycles_max"] = max(ic)
            out["ic_recover_pin_cycles_max"] = max(icp)
    return out, failures


def fmt(v):
    return str(v) if isinstance(v, (int, np.integer)) else f"{v:.6g}"


# ---- the sweep's summary (make div4ph-codestep) ----

def point_result(figures, failures):
    """One sweep point's result from its figures: dict with key, at_ns, cycles, breaks, slip, min pulse, runts, ok."""
    keys = [k for k in figures if re.fullmatch(r"change_\d+_\d+_at_ns", k)]
    if len(keys) != 1:
        return {"ok": False, "why": "no single code change in the figures", "failures": failures}
    key = keys[0][len("change_"):-len("_at_ns")]
    r = {"key": key, "at_ns": figures[keys[0]], "failures": list(failures)}
    for name, fig in (("cycles", f"recover_{key}_cycles"), ("ns", f"recover_{key}_ns"), ("breaks", f"order_breaks_{key}"),
                      ("slip", f"slip_{key}_deg"), ("ckdly_ps", f"ckdly_min_pulse_{key}_ps"),
                      ("ckdly_runts", f"ckdly_runts_{key}"), ("divck_ps", f"divck_min_pulse_{key}_ps"),
                      ("divck_runts", f"divck_runts_{key}")):
        r[name] = figures.get(fig)
    r["ok"] = not failures and r["cycles"] is not None and r["slip"] == 0
    return r


def worst(results):
    """The worst of several point results: a failed point (a slip, no recovery, a missing figure) before any passed
    one, then the most cycles to recover, then the most order breaks; ties keep the earlier."""
    if not results:
        raise CaptureError("no sweep point to judge")

    def badness(r):
        return (0 if r.get("ok") else 1, r.get("cycles") if r.get("cycles") is not None else 99,
                r.get("breaks") or 0)

    best = results[0]
    for r in results[1:]:
        if badness(r) > badness(best):
            best = r
    return best


def parse_figures(text):
    """name = number lines of a post log, in order; other lines are kept as failures when they say 'fails'."""
    figs, fails = {}, []
    for ln in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*", ln)
        if m:
            x = float(m.group(2))
            figs[m.group(1)] = int(x) if x.is_integer() else x
        elif ln.startswith("div4ph_codestep:"):
            fails.append(ln)
    return figs, fails


def summary(folders):
    """Text of the sweep's summary over point folders (each holding post.log); status 1 if any point failed or had
    no result."""
    rows, status = [], 0
    lines = ["| corner | change | instant (ns) | cycles to recover | ns | order breaks | slip (deg) | ck_dly shortest "
             "pulse (ps) | ck_dly runts | div ck shortest pulse (ps) | div ck runts | status |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for folder in folders:
        # a point's folder is named by signoff sim: CORNER_codea_A_codeb_B_sweep_1.0_tchg_T
        corner = os.path.basename(os.path.normpath(folder)).split("_")[0]
        log = os.path.join(folder, "post.log")
        try:
            with open(log) as f:
                figs, fails = parse_figures(f.read())
        except OSError:
            figs, fails = {}, [f"no post.log in {folder}"]
        r = point_result(figs, fails)
        r["corner"] = corner
        r["folder"] = folder
        rows.append(r)
        if not r["ok"]:
            status = 1

    def place(r):
        if "key" not in r:
            return (1, r["corner"], 0, 0, 0.0)
        a, b = map(int, r["key"].split("_"))
        return (0, r["corner"], a, b, r["at_ns"])

    rows.sort(key=place)
    for r in rows:
        corner, fails = r["corner"], r["failures"]
        if "key" not in r:
            lines.append(f"| {corner} | ? | ? | | | | | | | | | FAIL: {r.get('why')}; {' '.join(fails)} ({r['folder']}) |")
            continue
        a, b = r["key"].split("_")
        lines.append(f"| {corner} | {a} -> {b} | {r['at_ns']:.4f} | {r['cycles']} | "
                     f"{'' if r['ns'] is None else format(r['ns'], '.3f')} | {r['breaks']} | {r['slip']} | "
                     f"{'' if r['ckdly_ps'] is None else format(r['ckdly_ps'], '.1f')} | {r['ckdly_runts']} | "
                     f"{'' if r['divck_ps'] is None else format(r['divck_ps'], '.1f')} | {r['divck_runts']} | "
                     f"{'pass' if r['ok'] else 'FAIL: ' + '; '.join(fails)} |")
    if not rows:
        return "no sweep point\n", 1
    lines.append("")
    groups = {}
    for r in rows:
        groups.setdefault((r["corner"], r.get("key", "?")), []).append(r)
    lines.append("| corner | change | points | failed | slipped | with order breaks | with ck_dly runts | ck_dly shortest "
                 "pulse (ps) | most cycles to recover, all points | most cycles, points not slipped | worst point (ns) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for (corner, key), rs in groups.items():
        wr = worst(rs)
        pulses_ = [r["ckdly_ps"] for r in rs if r.get("ckdly_ps") is not None]
        cyc = [r["cycles"] for r in rs if r.get("cycles") is not None]
        cyc_ok = [r["cycles"] for r in rs if r.get("cycles") is not None and r.get("slip") == 0]
        lines.append(f"| {corner} | {key.replace('_', ' -> ')} | {len(rs)} | {sum(not r['ok'] for r in rs)} | "
                     f"{sum(1 for r in rs if r.get('slip') not in (0, None))} | "
                     f"{sum(1 for r in rs if (r.get('breaks') or 0) > 0)} | "
                     f"{sum(1 for r in rs if (r.get('ckdly_runts') or 0) > 0)} | "
                     f"{format(min(pulses_), '.1f') if pulses_ else '-'} | {max(cyc) if cyc else '-'} | "
                     f"{max(cyc_ok) if cyc_ok else '-'} | {wr.get('at_ns', float('nan')):.4f} |")
    wr = worst(rows)
    lines.append("")
    lines.append(f"worst point: {wr.get('corner')} {str(wr.get('key', '?')).replace('_', ' -> ')} at "
                 f"{wr.get('at_ns', float('nan')):.4f} ns: cycles {wr.get('cycles')}, order breaks {wr.get('breaks')}, "
                 f"slip {wr.get('slip')} deg, {'pass' if wr.get('ok') else 'FAIL'}")
    lines.append(f"points {len(rows)}, failed {sum(not r['ok'] for r in rows)}")
    return "\n".join(lines) + "\n", status


def main(argv):
    if len(argv) >= 2 and argv[1] == "--summary":
        text, status = summary(argv[2:])
        sys.stdout.write(text)
        return status
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("div4ph_codestep: no folder (argument or SIGNOFF_DIR)")
        return 2
    try:
        out, failures = measure_folder(folder)
    except CaptureError as e:
        print(f"div4ph_codestep: {e}")
        return 1
    for k, v in out.items():
        print(f"{k} = {fmt(v)}")
    for msg in failures:
        print(f"div4ph_codestep: {msg}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
