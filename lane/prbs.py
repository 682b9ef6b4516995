"""The PRBS run's post-processing: the words that the logic takes, the word alignment, bit errors, latency,
energy, the sampling instants and the eye at the sampler input (lane/capture.py does the measuring)."""

import os

import numpy as np

from lane import capture as cap
from lane.decks import HOLD, PRBS_PERIOD, T0, T_DQS, T_RSTB, T_SETTLE, UI, LANE_VECTORS, n_idle

ALIGN_WINDOW = 64          # bits of the capture that fix the word alignment
ALIGN_MISMATCH = 8         # most mismatches in that window for a lock
RSTB_DQS_CYCLES = 2        # strobe cycles at the pads before rstb's release (check_preamble)


def read_lane(d, name="lane.txt"):
    """The waveform file `name` (LANE_VECTORS) of the run folder d."""
    return cap.read_wrdata(os.path.join(d, name), LANE_VECTORS)


def captured_stream(t, v, vth, t_count=T_SETTLE):
    """Words presented from t_count on (the settling preamble not counted), as the logic takes them: (edges, words,
    serial stream)."""
    edges, words = cap.sample_words(t, v["v(wclk)"], [v[f"v(w{k})"] for k in range(8)], vth, HOLD)
    first = cap.first_counted_word(edges, t_count)
    edges, words = edges[first:], words[first:]
    return edges, words, cap.serialise(words)


def count_prbs(t, v, sent, vdd):
    """The PRBS run's comparison: the words taken from T_SETTLE on, the word alignment and every counted bit
    compared. Returns a dict: errors, counted, align, stream, edges. Its errors are what the bench prints first
    (main), before anything later can fail."""
    vth = vdd / 2
    sent = np.asarray(sent, int)
    edges, words, stream = captured_stream(t, v, vth)
    d_al, _ = cap.align(stream, sent, ALIGN_WINDOW, ALIGN_MISMATCH, PRBS_PERIOD)
    errors, counted = cap.count_errors(stream, sent, d_al, 0)
    return dict(errors=errors, counted=counted, align=d_al, stream=stream, edges=edges)


def strobe_ready(delay):
    """When the strobe has run RSTB_DQS_CYCLES cycles at the pads (the DQS link is the DQ link's twin: its first
    edge reaches the pad at T0 + delay), the earliest rstb release that a run may take."""
    return T0 + delay + RSTB_DQS_CYCLES * T_DQS


def check_preamble(delay, align):
    """The PRBS run's fixed times against the link's measured pad delay: rstb (T_RSTB) must come after the strobe
    has run RSTB_DQS_CYCLES cycles at the pads (the DQS link is the DQ link's twin: its first edge reaches the pad
    at T0 + delay; a runt first pulse can leave div4ph's ring in a wrong state), and the first counted bit must be
    a data bit, not one of the idle bits before T_START (the preamble T_SETTLE long enough for the delay). Fails
    otherwise; these times are the decks' constants, and a channel that they do not suit must not pass."""
    t_ok = strobe_ready(delay)
    if not T_RSTB >= t_ok:
        raise cap.CaptureError(f"rstb is released at {T_RSTB * 1e9:.2f} ns, before the strobe has run "
                               f"{RSTB_DQS_CYCLES} cycles at the pads ({t_ok * 1e9:.2f} ns for a pad delay of "
                               f"{delay * 1e12:.0f} ps)")
    if align < n_idle():
        raise cap.CaptureError(f"the first counted bit is sent bit {align}, one of the {n_idle()} idle bits: the "
                               f"preamble ({T_SETTLE * 1e9:.0f} ns) is too short for a pad delay of "
                               f"{delay * 1e12:.0f} ps")


PAD_RUNS_TOL = 20e-12      # the most that one PRBS run's own pad delay may differ from the runs' common one (the
                           # same link and stimulus levels: a larger difference is a run that can't be read alike)


def measure_prbs(t, v, sent, vdd, vddq, aperture, res):
    """The PRBS run's other figures (measure_prbs_runs with one run): latency (s) and its word, energy (J a bit),
    pad_delay and pad (capture.pad_alignment's dict), vref_v, sample_offset (s) and per sampler, eye (per sampler,
    see capture.eye_at_sampler), instants (the samplers' sampling instants, which the margin runs' judging takes its
    phases from). res: count_prbs's result, updated and returned."""
    out = measure_prbs_runs([(t, v, sent)], vdd, vddq, aperture, [res])
    res.update({k: x for k, x in out.items() if k != "runs"})
    return res


def measure_prbs_runs(waves, vdd, vddq, aperture, counts):
    """The figures of several PRBS runs together, from each run's waveforms (LANE_VECTORS) and sent bits (sent bit n
    launched at T0 + n UI), waves [(t, v, sent)], the samplers' aperture and each run's count_prbs result `counts`
    (each updated with its own pad alignment, latency, energy window and instants):
    - pad_delay: the median over the matched crossings of every run (capture.pad_alignment's delays); each run's
      own alignment must have the same whole UIs and a delay within PAD_RUNS_TOL of it, or the runs fail;
    - vref_v: the median of the ladder's output from T_SETTLE on, over every run's points;
    - latency (s): the worst word of every run (capture.latency at the common pad delay), latency_run and
      latency_word naming it; energy (J a bit): every run's energy from its first to its last counted word's wclk
      edge, summed over the bits of those windows summed (capture.energy_of_runs);
    - with an aperture: sample_offset (s) and per sampler over every run's instants (capture.sample_offset_runs),
      eye over every run's samples (capture.eye_at_sampler_runs), and each run's instants (sampling_instants,
      EYE_SCAN_UI inside its record: the eye scan and sample_offset's crossings stay in it whatever the delay).
    Returns a dict of these and runs (the updated counts)."""
    if not waves or len(waves) != len(counts):
        raise cap.CaptureError(f"{len(waves)} PRBS runs and {len(counts)} counts")
    vth = vdd / 2
    vref_v = float(np.median(np.concatenate([v["v(xrx.vref)"][t > T_SETTLE] for t, v, _ in waves])))
    pads = []
    for (t, v, sent), c in zip(waves, counts):
        sent = np.asarray(sent, int)
        launch = T0 + np.arange(sent.size) * UI
        pads.append(cap.pad_alignment(t, v["v(dq)"], vref_v, launch, sent))
        c["pad"] = pads[-1]
    delay = float(np.median(np.concatenate([p["delays"] for p in pads])))
    for j, p in enumerate(pads):
        if p["k"] != pads[0]["k"] or abs(p["delay"] - delay) > PAD_RUNS_TOL:
            raise cap.CaptureError(f"PRBS run {j}: its pad delay ({p['delay'] * 1e12:.1f} ps, {p['k']} UI) is not "
                                   f"the runs' common one ({delay * 1e12:.1f} ps, {pads[0]['k']} UI) within "
                                   f"{PAD_RUNS_TOL * 1e12:.0f} ps")
    pad = dict(pads[0], delay=delay, matched=sum(p["matched"] for p in pads),
               expected=sum(p["expected"] for p in pads), crossings=sum(p["crossings"] for p in pads),
               paired=sum(p["paired"] for p in pads), runner_up=max(p["runner_up"] for p in pads),
               delays=np.concatenate([p["delays"] for p in pads]))
    out = dict(pad_delay=delay, pad=pad, vref_v=vref_v)
    worst, parts = None, []
    for j, ((t, v, sent), c) in enumerate(zip(waves, counts)):
        sent = np.asarray(sent, int)
        launch = T0 + np.arange(sent.size) * UI
        check_preamble(delay, c["align"])
        valid = cap.word_valid_times(t, c["edges"], [v[f"v(w{k})"] for k in range(8)], vth, HOLD)
        lat, lat_word = cap.latency(valid, c["align"], UI, launch, delay, 0)
        c.update(latency=lat, latency_word=lat_word)
        if worst is None or lat > worst[0]:
            worst = (lat, j, lat_word)
        t_from, t_to = cap.energy_window(c["edges"])
        parts.append(cap.window_energy(t, [(vdd, v["i(vvdd)"]), (vddq, v["i(vvddq)"])], t_from, t_to, UI))
        c["energy"] = parts[-1][0] / parts[-1][1]
    out.update(latency=worst[0], latency_run=worst[1], latency_word=worst[2], energy=cap.energy_of_runs(parts))
    if aperture is not None:
        for (t, v, _), c in zip(waves, counts):
            clocks = [v[f"v(xrx.ck{p})"] for p in (0, 90, 180, 270)]
            c["instants"] = cap.sampling_instants(t, clocks, vth, aperture, T_SETTLE, t[-1] - UI,
                                                  reach=cap.EYE_SCAN_UI * UI)
        out["sample_offset"], out["sample_offset_per"] = cap.sample_offset_runs(
            [(t, v["v(dq)"], c["instants"]) for (t, v, _), c in zip(waves, counts)], vref_v, UI)
        out["eye"] = cap.eye_at_sampler_runs([(t, v["v(dq)"], c["instants"], sent)
                                              for (t, v, sent), c in zip(waves, counts)], T0, delay, UI)
        out["instants"] = [np.concatenate([c["instants"][k] for c in counts]) for k in range(4)]
    out["runs"] = counts
    return out


def analyse_prbs(t, v, sent, vdd, vddq, aperture, on_counted=None):
    """The PRBS run's figures: count_prbs, then on_counted(result) if given (the bench prints the errors there),
    then measure_prbs. Returns the dict of both."""
    res = count_prbs(t, v, sent, vdd)
    if on_counted is not None:
        on_counted(res)
    return measure_prbs(t, v, sent, vdd, vddq, aperture, res)


def analyse_prbs_runs(waves, vdd, vddq, aperture, on_counted=None):
    """Several PRBS runs' figures together: count_prbs on each run, then on_counted(total) if given, total holding
    errors and counted summed over the runs (the bench prints them there, before anything later can fail), then
    measure_prbs_runs. waves: [(t, v, sent)]. Returns measure_prbs_runs's dict with errors and counted (summed)."""
    counts = [count_prbs(t, v, sent, vdd) for t, v, sent in waves]
    total = dict(errors=sum(c["errors"] for c in counts), counted=sum(c["counted"] for c in counts))
    if on_counted is not None:
        on_counted(total)
    out = measure_prbs_runs(waves, vdd, vddq, aperture, counts)
    out.update(total)
    return out
