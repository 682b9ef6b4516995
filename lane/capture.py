"""Capture and compare for the Igmara lane: words from the simulated waveforms, word alignment, bit errors,
latency and energy.

Every function raises CaptureError on input that it can't use (a missing or garbled file, a waveform that never
crosses, a capture that never locks); none of them returns a default figure in its place.

Conventions (the lane's):
- The waveform file is read by model/waveform.py (ngspice `wrdata`, one header line of names, then one row a time
  point).
- demux12 presents a word on a rising edge of wclk and holds it for one wclk period; word[0] is the earliest bit.
- The captured serial stream is word 0 bit 0, word 0 bit 1, ..., word 1 bit 0, ...; captured bit j stands for the
  sent bit d + j, where d is the alignment found once from the pattern.
"""

import math

import numpy as np

from model.waveform import CaptureError, crossings, read_wrdata, value_at  # noqa: F401  (the lane's reader)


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


def align(captured, sent, window, max_mismatch, period=127):
    """The offset d (0 <= d <= len(sent) - len(captured)) at which captured[j] best matches sent[d + j] over the
    first `window` captured bits. Fails (the capture never locks) if even the best offset has more than
    max_mismatch mismatches in the window, or if two best offsets tie that are not a whole number of pattern
    periods apart (the window can't tell them apart; offsets a period apart are the same alignment). Returns the
    smallest best offset and its mismatch count."""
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
    ties = np.nonzero(miss == miss[best])[0]
    odd = [int(x) for x in ties if (int(x) - best) % period != 0]
    if odd:
        raise CaptureError(f"the alignment is ambiguous: offsets {best} and {odd[0]} match the {window}-bit window "
                           f"equally ({miss[best]} bits wrong)")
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


PAD_MIN_MATCH = 0.9        # fraction of the transitions in the record that the pad's crossings must match, and of
                           # the crossings that must match a transition (a pad that does not follow the pattern fails)
PAD_MIN_TRANSITIONS = 16   # fewest transitions in the record for the pad's alignment


def pad_alignment(t, vpad, level, launch_times, sent, min_match=PAD_MIN_MATCH, period=127):
    """The DQ pad's delay from launch, found as an alignment of its crossings of `level` with the sent transitions.

    launch_times[n] is the start of sent bit n at the driver (evenly spaced, one UI apart); transitions are where
    sent[n] != sent[n-1]. The delay is D = phase + k UI:
    - phase: where the crossings fall in the UI, the circular mean of (crossing - launch_times[0]) modulo the UI;
    - k, the whole UIs: each crossing stands for the transition launched at the slot boundary nearest
      crossing - phase - k UI; k (0 <= k < period, a periodic pattern repeats beyond) is the shift at which the most
      transitions whose crossing falls inside the record are matched by a crossing of their direction. It is the
      pad's own alignment with the pattern: pairing each crossing with the latest transition before it, as before,
      aliased once the delay passed 2 UI (consecutive transitions alternate direction, so the transition two bits
      later matched) and returned 741 ps for 1,731 ps;
    - D itself: the median, over the crossings matched, of each crossing less the launch of its transition.
    Fails (CaptureError) if the pad never crosses `level`, if fewer than PAD_MIN_TRANSITIONS transitions fall in
    the record (a shift that leaves fewer is not a candidate), if at the best shift fewer than min_match of those
    transitions are matched or fewer than min_match of the crossings match one, or if another shift (not a whole
    period away) matches as well.
    Returns a dict: delay, k, phase, matched (transitions matched), expected (transitions in the record),
    crossings, paired (crossings matched), runner_up (the best fraction at another shift), delays (each matched
    crossing less the launch of its transition: the median of several runs' together is their common delay)."""
    sent = np.asarray(sent, int)
    launch_times = np.asarray(launch_times, float)
    if sent.size < 2 or launch_times.size != sent.size:
        raise CaptureError(f"pad delay: {sent.size} sent bits and {launch_times.size} launch times")
    ui = float(launch_times[1] - launch_times[0])
    if not ui > 0 or np.any(np.abs(np.diff(launch_times) - ui) > 1e-3 * ui):
        raise CaptureError("pad delay: the launch times are not evenly spaced")
    rise = crossings(t, vpad, level, True)
    fall = crossings(t, vpad, level, False)
    tc = np.concatenate([rise, fall])
    dirn = np.concatenate([np.ones(rise.size, int), np.zeros(fall.size, int)])
    if tc.size == 0:
        raise CaptureError("the DQ pad never crosses the reference level")
    ang = 2 * np.pi * np.mod(tc - launch_times[0], ui) / ui
    phase = float(np.mod(np.arctan2(np.sin(ang).mean(), np.cos(ang).mean()), 2 * np.pi) / (2 * np.pi) * ui)
    # slot boundary (at the pad) that each crossing stands for, counted from bit 0's launch plus the phase
    slot = np.rint((tc - launch_times[0] - phase) / ui).astype(int)
    is_trans = np.zeros(sent.size, bool)
    is_trans[1:] = sent[1:] != sent[:-1]
    trans = np.nonzero(is_trans)[0]
    lo, hi = t[0] + ui / 2, t[-1] - ui / 2
    kmax = min(period - 1, int(np.floor((t[-1] - launch_times[0] - phase) / ui)))
    score = []
    for k in range(max(kmax, 0) + 1):
        at = launch_times[trans] + phase + k * ui
        expected = trans[(at >= lo) & (at <= hi)]
        if expected.size < PAD_MIN_TRANSITIONS:
            continue            # a shift that leaves too few transitions in the record can't be told (a few
                                # early ones may all match by chance)
        n = slot - k
        ok = (n >= 1) & (n < sent.size)
        ok[ok] = is_trans[n[ok]] & (sent[n[ok]] == dirn[ok])
        matched = np.intersect1d(n[ok], expected).size
        score.append((matched / expected.size, k, matched, expected.size, ok))
    if not score:
        raise CaptureError(f"pad delay: fewer than {PAD_MIN_TRANSITIONS} transitions in the record at any shift")
    best = max(score, key=lambda s: (s[0], -s[1]))
    frac, k, matched, expected, ok = best
    paired = int(np.count_nonzero(ok))
    if frac < min_match or paired < min_match * tc.size:
        raise CaptureError(f"pad delay: too few transitions match: at the best shift ({k} UI + {phase * 1e12:.0f} ps) "
                           f"{matched} of {expected} transitions are matched and {paired} of {tc.size} crossings "
                           f"match one (at least {min_match:.0%} of each)")
    others = [s[0] for s in score if s[1] != k]
    runner_up = max(others) if others else 0.0
    if runner_up >= min_match:
        raise CaptureError(f"pad delay: ambiguous: shifts of {k} UI and another match {frac:.0%} and "
                           f"{runner_up:.0%} of the transitions")
    n = slot[ok] - k
    each = tc[ok] - launch_times[n]
    delay = float(np.median(each))
    return dict(delay=delay, k=k, phase=phase, matched=matched, expected=expected, crossings=int(tc.size),
                paired=paired, runner_up=float(runner_up), delays=each)


def pad_delay(t, vpad, level, launch_times, sent, min_match=PAD_MIN_MATCH, period=127):
    """Delay from launch to the DQ pad crossing (pad_alignment's delay); fails as pad_alignment does."""
    return pad_alignment(t, vpad, level, launch_times, sent, min_match, period)["delay"]


def word_valid_times(t, edges, bits, vth, hold):
    """The instant each word is valid at demux12's outputs: the later of the wclk edge that presents it and the
    last 50 % crossing (vth) of any of its eight bits in the window (edge - hold, edge + hold], the bits' change
    into that word (sample_words takes the word at edge + hold). A bit that does not change has no crossing there.
    Fails on a window that reaches outside the waveform."""
    if len(bits) != 8:
        raise CaptureError(f"{len(bits)} word bits, 8 expected")
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise CaptureError("no word to time")
    if edges[0] - hold < t[0] or edges[-1] + hold > t[-1]:
        raise CaptureError("a word's settling window lies outside the waveform")
    cross = np.sort(np.concatenate([np.concatenate([crossings(t, b, vth, True), crossings(t, b, vth, False)])
                                    for b in bits]))
    out = []
    for e in edges:
        inside = cross[(cross > e - hold) & (cross <= e + hold)]
        out.append(max(float(e), float(inside[-1])) if inside.size else float(e))
    return np.array(out)


def latency(valid, d, ui, launch_times, delay, first_word=0):
    """Worst latency over the words: the instant word w is valid (word_valid_times), less the pad crossing that
    starts the word's last bit (sent bit d + 8w + 7: its launch plus the pad delay). Returns (worst, index of the
    word that sets it)."""
    lat = []
    for w in range(first_word, len(valid)):
        n_last = d + 8 * w + 7
        if n_last >= len(launch_times):
            break
        lat.append(valid[w] - (launch_times[n_last] + delay))
    if not lat:
        raise CaptureError("no word to time")
    k = int(np.argmax(lat))
    worst = lat[k]
    if not (0 < worst < 100 * ui):
        raise CaptureError(f"a latency of {worst * 1e9:.3f} ns is not physical")
    return worst, first_word + k


def window_energy(t, supplies, t_from, t_to, ui):
    """The supplies' delivered energy over [t_from, t_to] in joules and the bits in that window, (J, bits).

    supplies: a list of (volts, current) with current as ngspice gives a source's current (negative while the
    source delivers). Fails on an empty or reversed window."""
    if not (t_to > t_from) or t_from < t[0] or t_to > t[-1]:
        raise CaptureError("the energy window is empty or outside the waveform")
    grid = np.linspace(t_from, t_to, 20001)
    total = 0.0
    for volts, cur in supplies:
        p = -volts * np.interp(grid, t, cur)
        total += np.trapezoid(p, grid)
    return total, (t_to - t_from) / ui


def energy_per_bit(t, supplies, t_from, t_to, ui):
    """Energy per bit in joules: the supplies' delivered energy over [t_from, t_to] divided by the bits in it
    (window_energy). Fails on an empty or reversed window."""
    total, bits = window_energy(t, supplies, t_from, t_to, ui)
    return total / bits


def energy_of_runs(parts):
    """Energy per bit of several runs' windows together: their energies summed over their bits summed (the energy
    of the counted bits, not the mean of the runs' per-bit figures). parts: [(J, bits)] from window_energy. Fails
    on no part or a part with no bits."""
    parts = list(parts)
    if not parts or any(not (b > 0) or not math.isfinite(e) for e, b in parts):
        raise CaptureError(f"energy of runs: no usable window in {parts!r}")
    return sum(e for e, _ in parts) / sum(b for _, b in parts)


def energy_window(edges):
    """The energy window of the counted words: from the wclk edge that presents the first to the one that
    presents the last (a whole number of 4 ns word periods). Fails with fewer than two words."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise CaptureError("fewer than two counted words: no energy window")
    return float(edges[0]), float(edges[-1])


def first_counted_word(edges, t_settle):
    """Index of the first word presented after the settling time."""
    later = np.nonzero(edges >= t_settle)[0]
    if later.size == 0:
        raise CaptureError("no word presented after the settling preamble")
    return int(later[0])


def count_errors_span(captured, sent, d, lo, hi):
    """Errors over the sent bits lo..hi-1 (captured bit j stands for sent bit d + j). Fails unless the capture
    covers every one of them. Returns (errors, bits counted)."""
    captured = np.asarray(captured, int)
    sent = np.asarray(sent, int)
    if not (0 <= lo < hi <= sent.size):
        raise CaptureError(f"bits {lo}..{hi - 1} are not all sent")
    j0, j1 = lo - d, hi - d
    if j0 < 0 or j1 > captured.size:
        raise CaptureError(f"the capture (sent bits {d}..{d + captured.size - 1}) does not cover bits {lo}..{hi - 1}")
    return int(np.count_nonzero(captured[j0:j1] != sent[lo:hi])), hi - lo


def sampling_instants(t, clocks, vth, aperture, t_from, t_to, reach=0.0, least=2):
    """Each sampler's effective sampling instants: its clock pin's 50 % rising crossings (vth) in [t_from, t_to],
    plus the aperture (signed), keeping only the instants that lie `reach` or more inside the record at both ends
    (reach: how far the measurements move or look from an instant, EYE_SCAN_UI of a UI for the eye scan and for
    sample_offset's crossings, so that they stay inside the record by construction). clocks: the four clock-pin
    waveforms, sampler 0 first. Fails if a sampler keeps fewer than `least` (two; a margin run's short window may
    hold none of a sampler's)."""
    out = []
    for k, ck in enumerate(clocks):
        x = crossings(t, ck, vth, True)
        x = x[(x >= t_from) & (x <= t_to)] + aperture
        x = x[(x - reach >= t[0]) & (x + reach <= t[-1])]
        if x.size < least:
            raise CaptureError(f"sampler {k}: fewer than {least} clock edges in the window")
        out.append(x)
    return out


def sample_offset(t, dq, level, instants, ui):
    """Each sampler's sampling instant less the centre of the eye at its input, and the worst of them.

    For every instant ts of a sampler, the data crossings of `level` around it are the last one in (ts - ui, ts]
    and the first one in (ts, ts + ui); L is the mean of ts less the first, T the mean of the second less ts. The
    centre lies midway between the crossings, so the instant sits (L - T) / 2 after it (positive: late). Returns
    (worst, per sampler), the worst being the one of largest magnitude, with its sign. Fails where a sampler has
    no crossing on one side."""
    return sample_offset_runs([(t, dq, instants)], level, ui)


def sample_offset_runs(runs, level, ui):
    """sample_offset over several runs together: runs [(t, dq, instants)], each sampler's means L and T taken over
    its instants of every run (each run's instants against its own crossings). Returns (worst, per sampler)."""
    if not runs:
        raise CaptureError("sample offset: no run")
    n_s = len(runs[0][2])
    lead, trail = [[] for _ in range(n_s)], [[] for _ in range(n_s)]
    for t, dq, instants in runs:
        if len(instants) != n_s:
            raise CaptureError(f"sample offset: runs with {n_s} and {len(instants)} samplers")
        cross = np.sort(np.concatenate([crossings(t, dq, level, True), crossings(t, dq, level, False)]))
        for k, ts in enumerate(instants):
            for x in ts:
                b = cross[(cross > x - ui) & (cross <= x)]
                a = cross[(cross > x) & (cross < x + ui)]
                if b.size:
                    lead[k].append(x - b[-1])
                if a.size:
                    trail[k].append(a[0] - x)
    per = []
    for k in range(n_s):
        if not lead[k] or not trail[k]:
            raise CaptureError(f"sampler {k}: no data crossing on one side of its sampling instants")
        per.append(0.5 * (float(np.mean(lead[k])) - float(np.mean(trail[k]))))
    worst = max(per, key=abs)
    return worst, per


def bit_at(instants, t_first, delay, ui):
    """Index of the sent bit that occupies the pad at each instant: bit n is on the pad over
    [t_first + delay + n ui, t_first + delay + (n + 1) ui), t_first being the launch of bit 0."""
    return np.floor((np.asarray(instants, float) - t_first - delay) / ui).astype(int)


def eye_opening(t, dq, instants, labels, prev):
    """Vertical opening of the samples of dq at the instants: the lowest sample of a 1 less the highest of a 0,
    over all of them (raw) and apart for each value of the bit before (the eye that a 1-tap DFE sees, the worse
    of the two). labels: the bit at each instant, prev: the bit before it. Returns (raw, dfe)."""
    return _opening(value_at(t, dq, instants), labels, prev)


def _opening(v, labels, prev):
    """eye_opening on the samples v themselves."""
    v = np.asarray(v, float)
    labels = np.asarray(labels, int)
    prev = np.asarray(prev, int)

    def gap(sel):
        ones, zeros = v[sel & (labels == 1)], v[sel & (labels == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise CaptureError("eye: no 1 or no 0 among the samples")
        return float(ones.min() - zeros.max())

    allsel = np.ones(v.size, bool)
    return gap(allsel), min(gap(prev == 0), gap(prev == 1))


EYE_SCAN_UI = 1.0          # the eye-width scan shifts every instant by up to this many UI either way


def eye_at_sampler(t, dq, instants, sent, t_first, delay, ui, step=2e-12, scan_ui=EYE_SCAN_UI):
    """The eye at the sampler input from the dq waveform: for each sampler, the vertical opening at its instants
    (eye_opening, the sent bits as labels) and the width, the span of shifts of all its instants (in steps of
    `step`, up to scan_ui of a UI either way) around no shift over which the opening stays positive, as a fraction
    of a UI (the eye split by the bit before can be wider than a UI). Fails if a shifted instant would lie outside
    the record (sampling_instants with reach = scan_ui UI keeps them inside). Returns a list of dicts
    (height_raw_v, height_dfe_v, width_raw_ui, width_dfe_ui), sampler 0 first."""
    return eye_at_sampler_runs([(t, dq, instants, sent)], t_first, delay, ui, step, scan_ui)


def eye_at_sampler_runs(runs, t_first, delay, ui, step=2e-12, scan_ui=EYE_SCAN_UI):
    """eye_at_sampler over several runs together: runs [(t, dq, instants, sent)], each run's instants labelled by its
    own sent bits (bit n launched at t_first + n ui, on the pad `delay` later), every sampler's samples of all the
    runs pooled: the opening at each shift is the lowest 1 less the highest 0 over all of them."""
    if not runs:
        raise CaptureError("eye: no run")
    span = scan_ui * ui
    shifts = np.arange(-int(round(span / step)), int(round(span / step)) + 1) * step
    n_s = len(runs[0][2])
    out = []
    for k in range(n_s):
        per = []
        for t, dq, instants, sent in runs:
            sent = np.asarray(sent, int)
            ts = np.asarray(instants[k], float)
            if ts.size == 0 or ts.min() - span < t[0] or ts.max() + span > t[-1]:
                raise CaptureError(f"eye: sampler {k}'s instants, shifted by up to {scan_ui:g} UI, leave the record "
                                   f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
            n = bit_at(ts, t_first, delay, ui)
            ok = (n >= 1) & (n < sent.size)
            ts, n = ts[ok], n[ok]
            per.append((t, dq, ts, sent[n], sent[n - 1]))
        lab = np.concatenate([p[3] for p in per])
        prev = np.concatenate([p[4] for p in per])

        def opening(s):
            return _opening(np.concatenate([value_at(t, dq, ts + s) for t, dq, ts, _, _ in per]), lab, prev)
        h_raw, h_dfe = opening(0.0)
        op = np.array([opening(s) for s in shifts])
        widths = []
        for col in (0, 1):
            zero = len(shifts) // 2
            if op[zero, col] <= 0:
                widths.append(0.0)
                continue
            a = zero
            while a > 0 and op[a - 1, col] > 0:
                a -= 1
            b = zero
            while b < len(shifts) - 1 and op[b + 1, col] > 0:
                b += 1
            widths.append((shifts[b] - shifts[a]) / ui)
        out.append(dict(height_raw_v=h_raw, height_dfe_v=h_dfe, width_raw_ui=widths[0], width_dfe_ui=widths[1]))
    return out
