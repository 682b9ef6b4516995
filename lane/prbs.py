"""The PRBS run's post-processing: the words that the logic takes, the word alignment, bit errors, latency,
energy, the sampling instants and the eye at the sampler input (lane/capture.py does the measuring)."""

import os

import numpy as np

from lane import capture as cap
from lane.decks import HOLD, PRBS_PERIOD, T0, T_DQS, T_RSTB, T_SETTLE, UI, LANE_VECTORS, n_idle

ALIGN_WINDOW = 64          # bits of the capture that fix the word alignment
ALIGN_MISMATCH = 8         # most mismatches in that window for a lock
RSTB_DQS_CYCLES = 2        # strobe cycles at the pads before rstb's release (check_preamble)


def read_lane(d):
    return cap.read_wrdata(os.path.join(d, "lane.txt"), LANE_VECTORS)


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


def measure_prbs(t, v, sent, vdd, vddq, aperture, res):
    """The PRBS run's other figures, from its waveforms (LANE_VECTORS), the sent bits (sent bit n launched at
    T0 + n UI), the samplers' aperture and count_prbs's result `res` (updated and returned): latency (s) and its
    word, energy (J a bit), pad_delay and pad (capture.pad_alignment's dict), vref_v, sample_offset (s) and per
    sampler, eye (per sampler, see capture.eye_at_sampler), instants (the samplers' sampling instants, which the
    margin runs' judging takes its phases from). The sampling instants are kept EYE_SCAN_UI inside the record
    (sampling_instants' reach), so that the eye scan and sample_offset's crossings stay in it whatever the delay."""
    vth = vdd / 2
    sent = np.asarray(sent, int)
    d_al, edges = res["align"], res["edges"]
    launch = T0 + np.arange(sent.size) * UI
    vref_v = float(np.median(v["v(xrx.vref)"][t > T_SETTLE]))
    pad = cap.pad_alignment(t, v["v(dq)"], vref_v, launch, sent)
    delay = pad["delay"]
    res.update(pad_delay=delay, pad=pad, vref_v=vref_v)
    check_preamble(delay, d_al)
    valid = cap.word_valid_times(t, edges, [v[f"v(w{k})"] for k in range(8)], vth, HOLD)
    lat, lat_word = cap.latency(valid, d_al, UI, launch, delay, 0)
    t_from, t_to = cap.energy_window(edges)
    energy = cap.energy_per_bit(t, [(vdd, v["i(vvdd)"]), (vddq, v["i(vvddq)"])], t_from, t_to, UI)
    res.update(latency=lat, latency_word=lat_word, energy=energy)
    if aperture is not None:
        clocks = [v[f"v(xrx.ck{p})"] for p in (0, 90, 180, 270)]
        inst = cap.sampling_instants(t, clocks, vth, aperture, T_SETTLE, t[-1] - UI, reach=cap.EYE_SCAN_UI * UI)
        res["instants"] = inst
        res["sample_offset"], res["sample_offset_per"] = cap.sample_offset(t, v["v(dq)"], vref_v, inst, UI)
        res["eye"] = cap.eye_at_sampler(t, v["v(dq)"], inst, sent, T0, delay, UI)
    return res


def analyse_prbs(t, v, sent, vdd, vddq, aperture, on_counted=None):
    """The PRBS run's figures: count_prbs, then on_counted(result) if given (the bench prints the errors there),
    then measure_prbs. Returns the dict of both."""
    res = count_prbs(t, v, sent, vdd)
    if on_counted is not None:
        on_counted(res)
    return measure_prbs(t, v, sent, vdd, vddq, aperture, res)
