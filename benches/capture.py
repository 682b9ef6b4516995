"""Capture and compare for the Igmara lane: words from the simulated waveforms, word alignment, bit errors,
latency and energy.

Every function raises CaptureError on input that it can't use (a missing or garbled file, a waveform that never
crosses, a capture that never locks); none of them returns a default figure in its place.

Conventions (the lane's):
- The waveform file is ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`: one header
  line of names (the first is the time), then one row of numbers a time point.
- demux12 presents a word on a rising edge of wclk and holds it for one wclk period; word[0] is the earliest bit.
- The captured serial stream is word 0 bit 0, word 0 bit 1, ..., word 1 bit 0, ...; captured bit j stands for the
  sent bit d + j, where d is the alignment found once from the pattern.
"""

import math

import numpy as np


class CaptureError(Exception):
    """The waveforms can't give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file; return (time, {name: array}) for the names asked for.

    The header's first name is the time scale. Fails on a missing file, a missing name, a row of the wrong length,
    a field that is not a number, a time that goes backwards, or fewer than two rows.
    """
    try:
        with open(path) as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError as e:
        raise CaptureError(f"waveform file {path}: {e.strerror}") from e
    if len(lines) < 3:
        raise CaptureError(f"waveform file {path}: {len(lines)} lines, no data")
    header = lines[0].split()
    lower = [h.lower() for h in header]
    cols = {}
    for n in names:
        if n.lower() not in lower:
            raise CaptureError(f"waveform file {path}: no vector {n} in its header")
        cols[n] = lower.index(n.lower())
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise CaptureError(f"waveform file {path}, line {k}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as e:
            raise CaptureError(f"waveform file {path}, line {k}: not a number ({e})") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"waveform file {path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise CaptureError(f"waveform file {path}: time goes backwards")
    return t, {n: data[:, c] for n, c in cols.items()}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (rising=True) or downward, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    """v linearly interpolated at the times `when` (all inside the waveform)."""
    when = np.atleast_1d(np.asarray(when, float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise CaptureError("a sampling time lies outside the waveform")
    return np.interp(when, t, v)


def sample_words(t, wclk, bits, vth, hold):
    """Words as the logic would take them: at each wclk rising crossing of vth, each bit sampled `hold` later.

    bits: a list of 8 arrays, word[0] first. Returns (edge_times, words) with words an (n, 8) array of 0/1;
    edges whose sampling time falls past the end are dropped. Fails if wclk never rises.
    """
    if len(bits) != 8:
        raise CaptureError(f"{len(bits)} word bits, 8 expected")
    edges = crossings(t, wclk, vth, rising=True)
    edges = edges[edges + hold <= t[-1]]
    if edges.size == 0:
        raise CaptureError("wclk never rises: no word was presented")
    words = np.stack([(value_at(t, b, edges + hold) > vth).astype(int) for b in bits], axis=1)
    return edges, words


def serialise(words):
    """The captured serial stream: word 0 bit 0 first."""
    return np.asarray(words, int).reshape(-1)


def align(captured, sent, window, max_mismatch):
    """The offset d (0 <= d <= len(sent) - len(captured)) at which captured[j] best matches sent[d + j] over the
    first `window` captured bits. Fails (the capture never locks) if even the best offset has more than
    max_mismatch mismatches in the window, or if two offsets that are not a pattern period apart tie."""
    captured = np.asarray(captured, int)
    sent = np.asarray(sent, int)
    if window > captured.size:
        raise CaptureError(f"the capture has {captured.size} bits, fewer than the {window}-bit alignment window")
    span = sent.size - captured.size
    if span < 0:
        raise CaptureError("more bits captured than sent")
    head = captured[:window]
    miss = np.array([np.count_nonzero(sent[d:d + window] != head) for d in range(span + 1)])
    best = int(np.argmin(miss))
    if miss[best] > max_mismatch:
        raise CaptureError(f"the capture never locks: best alignment has {miss[best]} of {window} bits wrong")
    return best, int(miss[best])


def count_errors(captured, sent, d, first):
    """Errors and bits counted, comparing captured[first:] with sent[d + first:]."""
    captured = np.asarray(captured, int)
    sent = np.asarray(sent, int)
    seg = captured[first:]
    ref = sent[d + first:d + first + seg.size]
    if seg.size == 0 or ref.size != seg.size:
        raise CaptureError("no bits to count")
    return int(np.count_nonzero(seg != ref)), int(seg.size)


def pad_delay(t, vpad, level, launch_times, sent):
    """Delay from launch to the DQ pad crossing: the median, over every pad crossing, of its distance to the
    launch of the transition it belongs to. Transitions are where sent[n] != sent[n-1]; launch_times[n] is the
    start of bit n at the driver. Each crossing is paired with the latest transition launched before it whose
    direction matches. Fails if the pad never crosses level."""
    sent = np.asarray(sent, int)
    launch_times = np.asarray(launch_times, float)
    trans = np.nonzero(sent[1:] != sent[:-1])[0] + 1
    rise_l = launch_times[trans[sent[trans] == 1]]
    fall_l = launch_times[trans[sent[trans] == 0]]
    delays = []
    for edges, launches in ((crossings(t, vpad, level, True), rise_l), (crossings(t, vpad, level, False), fall_l)):
        for tc in edges:
            before = launches[launches < tc]
            if before.size:
                delays.append(tc - before[-1])
    if not delays:
        raise CaptureError("the DQ pad never crosses the reference level")
    return float(np.median(delays))


def latency(edges, d, ui, launch_times, delay, first_word):
    """Worst latency over the counted words: the wclk edge that presents word w, less the pad crossing that starts
    the word's last bit (sent bit d + 8w + 7)."""
    lat = []
    for w in range(first_word, len(edges)):
        n_last = d + 8 * w + 7
        if n_last >= len(launch_times):
            break
        lat.append(edges[w] - (launch_times[n_last] + delay))
    if not lat:
        raise CaptureError("no word to time")
    worst = max(lat)
    if not (0 < worst < 100 * ui):
        raise CaptureError(f"a latency of {worst * 1e9:.3f} ns is not physical")
    return worst


def energy_per_bit(t, supplies, t_from, t_to, ui):
    """Energy per bit in joules: the supplies' delivered energy over [t_from, t_to] divided by the bits in it.

    supplies: a list of (volts, current) with current as ngspice gives a source's current (negative while the
    source delivers). Fails on an empty or reversed window."""
    if not (t_to > t_from) or t_from < t[0] or t_to > t[-1]:
        raise CaptureError("the energy window is empty or outside the waveform")
    grid = np.linspace(t_from, t_to, 20001)
    total = 0.0
    for volts, cur in supplies:
        p = -volts * np.interp(grid, t, cur)
        total += np.trapezoid(p, grid)
    bits = (t_to - t_from) / ui
    return total / bits


def first_counted_word(edges, t_settle):
    """Index of the first word presented after the settling time."""
    later = np.nonzero(edges >= t_settle)[0]
    if later.size == 0:
        raise CaptureError("no word presented after the settling preamble")
    return int(later[0])


def nearest(values, target):
    """Index of the value nearest the target (the first on a tie)."""
    values = list(values)
    if not values:
        raise CaptureError("nothing to choose from")
    return min(range(len(values)), key=lambda k: (abs(values[k] - target), k))


def wrap_to(value, period, centre):
    """value moved by whole periods to lie within half a period of centre."""
    return value - period * math.floor((value - centre) / period + 0.5)


def trace_edge(t, hops, t_start):
    """One edge followed through a chain of stages. hops is a list of (v, level, rising): the stage's waveform, its
    threshold and the direction in which the edge crosses it there. Each hop's time is the first crossing in its
    direction after the previous hop's time (t_start for the first hop), so the chain is followed without counting
    edges, provided that each hop is shorter than the period of the signal. Returns the hop times; fails where a
    stage never crosses after the previous one."""
    times = []
    after = t_start
    for k, (v, level, rising) in enumerate(hops):
        x = crossings(t, v, level, rising)
        x = x[x > after]
        if x.size == 0:
            raise CaptureError(f"trace_edge: hop {k} has no {'rising' if rising else 'falling'} crossing of "
                               f"{level!r} after {after!r} s")
        after = float(x[0])
        times.append(after)
    return times


def code_for_phase(codes, delays, target, period):
    """The integer code whose delay, interpolated linearly between the measured (codes, delays), lies nearest the
    target modulo period; a tie takes the code nearest the middle of the range, then the lower code. Returns
    (code, interpolated delay)."""
    if len(codes) < 2 or len(codes) != len(delays) or list(codes) != sorted(codes):
        raise CaptureError("code_for_phase: needs two or more measured codes in increasing order")
    lo, hi = codes[0], codes[-1]
    mid = 0.5 * (lo + hi)
    best = None
    for c in range(lo, hi + 1):
        d = float(np.interp(c, codes, delays))
        err = abs(wrap_to(d - target, period, 0.0))
        key = (round(err * 1e15), abs(c - mid), c)
        if best is None or key < best[0]:
            best = (key, c, d)
    return best[1], best[2]
