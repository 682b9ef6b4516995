"""Tests of the lane's capture and compare code (lane/capture.py) on signals with known answers."""
import os

import numpy as np
import pytest

from lane import capture as cap

CASES = os.path.join(os.path.dirname(__file__), "cases")
UI = 500e-12
VDD = 1.8


def test_read_wrdata_known_file():
    t, v = cap.read_wrdata(os.path.join(CASES, "wrdata_ok.txt"), ["v(a)", "v(b)"])
    assert list(t) == [0.0, 1e-9, 2e-9]
    assert list(v["v(a)"]) == [0.0, 1.0, 0.0]
    assert list(v["v(b)"]) == [1.0, 0.5, 0.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises(cap.CaptureError):
        cap.read_wrdata(os.path.join(CASES, name), ["v(a)"])


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(cap.CaptureError):
        cap.read_wrdata(os.path.join(CASES, "wrdata_ok.txt"), ["v(c)"])


def test_crossings_rising_and_falling_are_not_swapped():
    t = np.linspace(0, 1.9e-9, 1901)
    v = np.sin(2 * np.pi * 1e9 * t)  # rises through 0 at 0 (excluded: starts there) and 1 ns; falls at 0.5, 1.5 ns
    up = cap.crossings(t, v, 0.0, rising=True)
    down = cap.crossings(t, v, 0.0, rising=False)
    assert np.allclose(up, [1e-9], atol=2e-12)
    assert np.allclose(down, [0.5e-9, 1.5e-9], atol=2e-12)


def make_capture(sent, d, n_words, errors=(), t0=10e-9, wper=4e-9):
    """Synthetic demux outputs: word w holds sent[d + 8w + i] on bit i from edge w on; planted errors flip
    captured bits at the given serial indices. Returns t, wclk, bits, edge times."""
    t = np.arange(0, t0 + n_words * wper + 1e-9, 10e-12)  # the edge after the last word samples past the end
    wclk = np.where(((t - t0) % wper) < wper / 2, VDD, 0.0) * (t >= t0)
    stream = np.array([sent[d + j] for j in range(8 * n_words)])
    for j in errors:
        stream[j] ^= 1
    bits = []
    for i in range(8):
        b = np.zeros_like(t)
        for w in range(n_words):
            on = (t >= t0 + w * wper + 50e-12) & (t < t0 + (w + 1) * wper + 50e-12)
            b[on] = VDD * stream[8 * w + i]
        bits.append(b)
    return t, wclk, bits


@pytest.mark.parametrize("d", [13, 17])  # two word alignments, a nibble apart
@pytest.mark.parametrize("planted", [[70, 71, 150, 299], [3, 40, 41, 63], [0, 63, 64, 300]])
def test_planted_errors_counted_exactly_in_both_alignments(d, planted):
    """Errors outside the 64-bit alignment window, inside it, and on its edges are all counted, once."""
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 600)
    t, wclk, bits = make_capture(sent, d, 40, errors=planted)
    edges, words = cap.sample_words(t, wclk, bits, VDD / 2, 2e-9)
    stream = cap.serialise(words)
    got_d, miss = cap.align(stream, sent, 64, 8)
    assert got_d == d and miss == sum(1 for j in planted if j < 64)
    errs, counted = cap.count_errors(stream, sent, got_d, 0)
    assert errs == len(planted)
    assert counted == stream.size == 320
    # counted from bit 64 on, only the errors outside the window
    assert cap.count_errors(stream, sent, got_d, 64) == (sum(1 for j in planted if j >= 64), 256)


def test_clean_capture_has_no_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 500)
    t, wclk, bits = make_capture(sent, 5, 30)
    edges, words = cap.sample_words(t, wclk, bits, VDD / 2, 2e-9)
    stream = cap.serialise(words)
    d, _ = cap.align(stream, sent, 64, 8)
    assert cap.count_errors(stream, sent, d, 0) == (0, 240)


def test_garbage_never_locks():
    rng = np.random.default_rng(11)
    sent = rng.integers(0, 2, 500)
    garbage = rng.integers(0, 2, 200)
    with pytest.raises(cap.CaptureError):
        cap.align(garbage, sent, 64, 8)


def test_no_wclk_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(cap.CaptureError):
        cap.sample_words(t, np.zeros_like(t), [np.zeros_like(t)] * 8, VDD / 2, 2e-9)


def test_energy_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    i_vdd = np.full_like(t, -1e-3)   # 1 mA delivered by the 1.8 V source
    i_vddq = np.full_like(t, -0.1e-3)  # 0.1 mA delivered by the 0.6 V source
    e = cap.energy_per_bit(t, [(1.8, i_vdd), (0.6, i_vddq)], 10e-9, 90e-9, UI)
    # 1.86 mW for 0.5 ns a bit: 0.93 pJ, compared in pJ (a factor of 2 or a lost supply is far outside)
    assert e * 1e12 == pytest.approx(0.93, rel=1e-6, abs=1e-6)
    with pytest.raises(cap.CaptureError):
        cap.energy_per_bit(t, [(1.8, i_vdd)], 90e-9, 10e-9, UI)


def test_pad_delay_and_latency_known_answer():
    sent = np.array([0, 0, 1, 1, 0, 1, 0, 0, 1, 0] * 4)
    launch = np.arange(sent.size) * UI
    delay = 730e-12
    t = np.arange(0, sent.size * UI + 2e-9, 5e-12)
    # the pad follows the sent bits 730 ps late, with 60 ps linear edges
    v = np.zeros_like(t)
    for n, b in enumerate(sent):
        v[t >= launch[n] + delay] = 0.36 * b
    v = np.convolve(v, np.ones(13) / 13, mode="same")  # centred 60 ps edges: mid-level at the step
    # the pattern repeats every 10 bits: its delay is known modulo 10 UI, which the period given says
    got = cap.pad_delay(t, v, 0.18, launch, sent, period=10)
    assert got == pytest.approx(delay, abs=10e-12)


# ---- latency: the word valid at the later of its wclk edge and its last bit settling ----------------------------

def _word_bits(t, edges, settle):
    """Eight word bits that all change at each word: word w's bits cross 50 % at edges[w] + settle[w][i]."""
    bits = []
    for i in range(8):
        v = np.zeros_like(t)
        for w, e in enumerate(edges):
            level = VDD if (w + i) % 2 else 0.0
            tc = e + settle[w][i]
            ramp = np.clip((t - tc) / 20e-12 + 0.5, 0, 1)
            prev = VDD - level
            v = np.where(t >= tc - 10e-12, prev + (level - prev) * ramp, v)
        bits.append(v)
    return bits


@pytest.mark.parametrize("order", [1, -1])
def test_latency_unequal_words_worst_taken(order):
    t = np.arange(0, 30e-9, 1e-12)
    edges = np.array([10e-9, 14e-9, 18e-9, 22e-9])
    # word 0 settles 0.3 ns after its edge (bit 5 last), word 1 before its edge (the edge counts), word 2 0.9 ns
    # after (bit 2 last), word 3 0.1 ns after
    settle = [[0.1e-9] * 8 for _ in range(4)]
    settle[0][5] = 0.3e-9
    settle[1] = [-0.4e-9] * 8
    settle[2][2] = 0.9e-9
    if order < 0:   # the slow word first
        settle = settle[2:3] + settle[1:2] + settle[0:1] + settle[3:4]
    bits = _word_bits(t, edges, settle)
    valid = cap.word_valid_times(t, edges, bits, VDD / 2, 2e-9)
    expect_valid = [e + max(0.0, max(s)) for e, s in zip(edges, settle)]
    assert valid == pytest.approx(expect_valid, abs=1e-12)
    sent = np.zeros(64, int)
    launch = np.arange(sent.size) * UI
    delay = 730e-12
    lat, word = cap.latency(valid, 0, UI, launch, delay)
    slow = 2 if order > 0 else 0
    assert word == slow
    assert lat * 1e9 == pytest.approx((edges[slow] + 0.9e-9 - ((8 * slow + 7) * UI + delay)) * 1e9, abs=1e-3)
    # a word that starts later in the stream (alignment d) moves the pad crossing, not the valid instant
    lat4, _ = cap.latency(valid, 4, UI, launch, delay)
    assert lat4 == pytest.approx(lat - 4 * UI, abs=1e-15)


def test_latency_unphysical_or_missing_fails():
    launch = np.arange(64) * UI
    with pytest.raises(cap.CaptureError):
        cap.latency(np.array([1e-9]), 0, UI, launch, 0.0)   # valid before the last bit's pad crossing
    with pytest.raises(cap.CaptureError):
        cap.latency(np.array([]), 0, UI, launch, 0.0)
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(cap.CaptureError):
        cap.word_valid_times(t, np.array([9e-9]), [np.zeros_like(t)] * 8, VDD / 2, 2e-9)   # window past the end
    with pytest.raises(cap.CaptureError):
        cap.word_valid_times(t, np.array([5e-9]), [np.zeros_like(t)] * 7, VDD / 2, 2e-9)


# ---- wclk's edge direction and the preamble cut -----------------------------------------------------------------

def test_words_taken_on_wclk_rising_edges():
    """Words change 50 ps after each rising wclk edge; the falling edges sit mid-word. The words are presented on
    the rising edges, which the latency and the energy window count from: taken there (and read 2 ns later) every
    word is right and the edges are the rising ones; an inverted wclk moves every edge by 2 ns."""
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 2, 400)
    t, wclk, bits = make_capture(sent, 0, 20, t0=10e-9)
    edges, words = cap.sample_words(t, wclk, bits, VDD / 2, 2e-9)
    assert edges[0] == pytest.approx(10e-9, abs=10e-12)
    assert np.allclose(np.diff(edges), 4e-9, atol=20e-12)
    assert np.array_equal(cap.serialise(words), sent[:8 * len(words)])
    # the same bits with wclk inverted: its rising edges are the old falling ones, 2 ns later
    e2, _ = cap.sample_words(t, VDD - wclk, bits, VDD / 2, 1.9e-9)
    assert e2[0] == pytest.approx(12e-9, abs=10e-12)


@pytest.mark.parametrize("t_settle,first", [(20e-9, 3), (21e-9, 3), (22.1e-9, 4)])
def test_preamble_cut(t_settle, first):
    """Words presented before the settling time are cut, the first at or after it is counted: errors planted in the
    preamble's words are not counted, those in the first counted word are."""
    rng = np.random.default_rng(9)
    sent = rng.integers(0, 2, 600)
    # edges at 10, 14, 18, 22, ... ns (plus 0.05 ns of edge): words 0..2 are the preamble for 20 ns
    t, wclk, bits = make_capture(sent, 6, 40, errors=[1, 9, 17, 23, 8 * first, 8 * first + 7])
    edges, words = cap.sample_words(t, wclk, bits, VDD / 2, 2e-9)
    k = cap.first_counted_word(edges, t_settle)
    assert k == first
    stream = cap.serialise(words[k:])
    d, _ = cap.align(stream, sent, 64, 8)
    assert d == 6 + 8 * first
    assert cap.count_errors(stream, sent, d, 0) == (2, 8 * (40 - first))
    with pytest.raises(cap.CaptureError):
        cap.first_counted_word(edges, 1e-6)


# ---- the energy window --------------------------------------------------------------------------------------------

def test_energy_window_counts_only_the_counted_words():
    t = np.linspace(0, 100e-9, 100001)
    edges = np.array([20e-9, 24e-9, 28e-9, 32e-9, 36e-9, 40e-9])
    t_from, t_to = cap.energy_window(edges)
    assert (t_from, t_to) == (20e-9, 40e-9)
    base = np.full_like(t, -1e-3)
    # a 10 mA, 1 ns burst before the window, another after it: not counted; one inside: counted
    outside = base - 10e-3 * (((t > 10e-9) & (t < 11e-9)) | ((t > 60e-9) & (t < 61e-9)))
    inside = base - 10e-3 * ((t > 30e-9) & (t < 31e-9))
    e_out = cap.energy_per_bit(t, [(1.8, outside)], t_from, t_to, UI)
    e_in = cap.energy_per_bit(t, [(1.8, inside)], t_from, t_to, UI)
    # 40 bits in 20 ns; 1 mA at 1.8 V is 0.9 pJ a bit; the burst adds 18 pJ over 40 bits, 0.45 pJ a bit
    assert e_out * 1e12 == pytest.approx(0.9, abs=1e-3)
    assert e_in * 1e12 == pytest.approx(1.35, abs=2e-3)
    with pytest.raises(cap.CaptureError):
        cap.energy_window(edges[:1])


# ---- alignment ties --------------------------------------------------------------------------------------------------

def test_align_tie_fails_unless_a_period_apart():
    # a sent stream with a 16-bit repeat: the window matches every 16 bits, an ambiguous alignment
    rep = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0]
    sent = np.array(rep * 20)
    with pytest.raises(cap.CaptureError, match="ambiguous"):
        cap.align(sent[16:16 + 100], sent, 64, 8, period=127)
    # with the stream's true period given, the same tie is one alignment
    assert cap.align(sent[16:16 + 100], sent, 64, 8, period=16) == (0, 0)
    # PRBS7 repeats every 127 bits: offsets 5 and 132 tie and are one alignment
    from lane import stimulus
    prbs = np.array(stimulus.prbs7(0x5A, 600))
    assert cap.align(prbs[5:305], prbs, 64, 8, period=127) == (5, 0)


def test_count_errors_span():
    sent = np.array([0, 1] * 50)
    cap_stream = sent[10:80].copy()
    cap_stream[[5, 30, 69]] ^= 1          # sent bits 15, 40, 79
    assert cap.count_errors_span(cap_stream, sent, 10, 20, 60) == (1, 40)
    assert cap.count_errors_span(cap_stream, sent, 10, 10, 80) == (3, 70)
    with pytest.raises(cap.CaptureError):
        cap.count_errors_span(cap_stream, sent, 10, 5, 60)    # before the capture
    with pytest.raises(cap.CaptureError):
        cap.count_errors_span(cap_stream, sent, 10, 20, 81)   # past it


# ---- sampling offset and the eye at the sampler input ---------------------------------------------------------------

def _nrz(t, bits, t_first, ui, v0, v1, edge=50e-12):
    """NRZ with linear edges centred on the boundaries: bit n over [t_first + n ui, t_first + (n+1) ui)."""
    v = np.full_like(t, v1 if bits[0] else v0)
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tb = t_first + n * ui
            a, b = (v0, v1) if bits[n] else (v1, v0)
            frac = np.clip((t - tb) / edge + 0.5, 0, 1)
            v = np.where(t >= tb - edge / 2, a + (b - a) * frac, v)
    return v


def _instants(t_first, ui, nbits, offsets):
    """Sampler k takes bits 4m + k at the bit's centre plus offsets[k]."""
    return [np.array([t_first + (n + 0.5) * ui + offsets[k] for n in range(k + 8, nbits - 8, 4)])
            for k in range(4)]


@pytest.mark.parametrize("offsets,worst", [
    ([10e-12, -30e-12, 55e-12, 0.0], 55e-12),
    ([0.0, 55e-12, -30e-12, 10e-12], 55e-12),
    ([10e-12, -70e-12, 55e-12, 0.0], -70e-12),
    ([0.0, 55e-12, -70e-12, 10e-12], -70e-12)])
def test_sample_offset_unequal_samplers(offsets, worst):
    from lane import stimulus
    bits = stimulus.prbs7(0x5A, 200)
    t = np.arange(0, 110e-9, 1e-12)
    dq = _nrz(t, bits, 1e-9, UI, 0.05, 0.30)
    inst = _instants(1e-9, UI, 200, offsets)
    got, per = cap.sample_offset(t, dq, 0.175, inst, UI)
    assert np.array(per) * 1e12 == pytest.approx(np.array(offsets) * 1e12, abs=0.5)
    assert got * 1e12 == pytest.approx(worst * 1e12, abs=0.5)


def test_sample_offset_no_crossing_fails():
    t = np.arange(0, 20e-9, 1e-12)
    inst = _instants(1e-9, UI, 30, [0.0] * 4)
    with pytest.raises(cap.CaptureError):
        cap.sample_offset(t, np.full_like(t, 0.3), 0.175, inst, UI)


def _square(t, delay, period=1e-9, edge=40e-12):
    """A 0..VDD square wave of the given period, rising (a 40 ps linear edge) from delay + k period."""
    ph = np.mod(t - delay, period)
    return VDD * (np.clip(ph / edge, 0, 1) * (ph < period / 2)
                  + np.clip(1 - (ph - period / 2) / edge, 0, 1) * (ph >= period / 2))


def test_sampling_instants_add_the_aperture():
    t = np.arange(0, 30e-9, 1e-12)
    clocks = [_square(t, 1e-9 + k * UI, period=2e-9) for k in range(4)]
    inst = cap.sampling_instants(t, clocks, VDD / 2, 25e-12, 10.9e-9, 28e-9)
    for k in range(4):
        # 50 % of a 40 ps edge is 20 ps after its start; plus 25 ps of aperture
        assert inst[k][0] == pytest.approx(11e-9 + k * UI + 45e-12, abs=1e-13)
        assert np.diff(inst[k]) == pytest.approx(np.full(inst[k].size - 1, 2e-9), abs=1e-13)
    with pytest.raises(cap.CaptureError):
        cap.sampling_instants(t, [np.zeros_like(t)] * 4, VDD / 2, 0.0, 10e-9, 28e-9)


def test_eye_at_sampler_known_answer():
    """NRZ of 50..300 mV with 200 ps linear edges, plus an h1 of 100 mV (the bit before adds 100 mV, with the same
    edges). At the bit centres the raw opening is 250 - 100 = 150 mV, and 250 mV split by the bit before. Raw, the
    worst 1 (after 0, 0) and the worst 0 (after 1, 1) part 40 ps after the boundary (f > 0.7 of the edge) and close
    at the next boundary: 0.92 UI. Split by the bit before, the eye opens 42.9 ps before the boundary and closes
    25 ps after the next: 1.136 UI."""
    from lane import stimulus
    bits = stimulus.prbs7(0x5A, 400)
    t = np.arange(0, 210e-9, 1e-12)
    dq = _nrz(t, bits, 1e-9, UI, 0.05, 0.30, edge=200e-12) + _nrz(t, [0] + bits[:-1], 1e-9, UI, 0.0, 0.1,
                                                                   edge=200e-12)
    for offsets in ([0.0, 20e-12, -20e-12, 0.0], [-20e-12, 0.0, 0.0, 20e-12]):
        inst = _instants(1e-9, UI, 400, offsets)
        eyes = cap.eye_at_sampler(t, dq, inst, bits, 1e-9, 0.0, UI)
        for e in eyes:
            assert e["height_raw_v"] * 1e3 == pytest.approx(150, abs=0.5)
            assert e["height_dfe_v"] * 1e3 == pytest.approx(250, abs=0.5)
            assert e["width_raw_ui"] == pytest.approx(0.92, abs=0.01)
            assert e["width_dfe_ui"] == pytest.approx(1.136, abs=0.01)
    # the labels follow the pad delay: read with a delay off by half a UI the eye is closed
    bad = cap.eye_at_sampler(t, dq, _instants(1e-9, UI, 400, [0.0] * 4), bits, 1e-9, 0.5 * UI, UI)
    assert all(e["height_raw_v"] < 0 and e["width_raw_ui"] == 0 for e in bad)


@pytest.mark.parametrize("flip", [False, True])
def test_eye_opening_dfe_is_the_worse_group(flip):
    """Samples split by the bit before: in one group the 1s and 0s part by 100 mV, in the other by 20 mV (either
    way round); all together they overlap by 20 mV. The DFE eye is the worse group's, 20 mV."""
    v = np.array([0.30, 0.25, 0.05, 0.15, 0.33, 0.29, 0.27, 0.23])
    labels = [1, 1, 0, 0, 1, 1, 0, 0]
    prev = [0, 0, 0, 0, 1, 1, 1, 1]
    if flip:
        prev = [1 - p for p in prev]
    t = np.arange(v.size) * 1e-9
    raw, dfe = cap.eye_opening(t, v, t, labels, prev)
    assert raw * 1e3 == pytest.approx(-20.0, abs=1e-6)
    assert dfe * 1e3 == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(cap.CaptureError):
        cap.eye_opening(t, v, t, [1] * 8, prev)


# ---- the pad delay as an alignment, over any number of UI ------------------------------------------------------------

def _pad_wave(sent, t_first, delay, ui=UI, edge=60e-12, skew=0.0, t_end=None, dt=2e-12):
    """The pad following the sent bits `delay` late (rising edges `skew` later than falling ones), NRZ 0..0.36 V with
    linear edges: bit n on the pad over [t_first + delay + n ui, ...)."""
    t = np.arange(0, t_end if t_end is not None else t_first + delay + (len(sent) + 2) * ui, dt)
    v = np.zeros_like(t)
    for n in range(1, len(sent)):
        if sent[n] != sent[n - 1]:
            tb = t_first + delay + n * ui + (skew if sent[n] else 0.0)
            ramp = np.clip((t - tb) / edge + 0.5, 0, 1)
            v = np.where(t >= tb - edge / 2, (ramp if sent[n] else 1 - ramp) * 0.36, v)
    return t, v


@pytest.mark.parametrize("delay", [150e-12, 583.66e-12, 1.2e-9, 1.25e-9, 1731e-12, 2.583e-9, 3.46e-9, 11.9e-9])
def test_pad_delay_known_answer_over_many_ui(delay):
    """The delay from launch to the pad crossing, at fractions of a UI (half a UI among them, where the crossings sit
    midway between two slot boundaries) and at whole UIs from 0 to 23: the old pairing with the latest transition
    before each crossing returned 741 ps for 1,731 ps (2 UI short)."""
    from lane import stimulus
    sent = [0] * 8 + stimulus.prbs7(0x5A, 160)
    launch = 0.1e-9 + np.arange(len(sent)) * UI
    t, v = _pad_wave(sent, 0.1e-9, delay)
    got = cap.pad_alignment(t, v, 0.18, launch, sent)
    assert got["delay"] * 1e12 == pytest.approx(delay * 1e12, abs=0.5)
    assert got["k"] == int(delay // UI)
    assert got["matched"] == got["expected"] >= 60 and got["paired"] == got["crossings"]
    assert cap.pad_delay(t, v, 0.18, launch, sent) == got["delay"]


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_pad_delay_unequal_edges_median_of_both(skew):
    """Rising crossings `skew` after the falling ones, either way round: the delay is the median of all crossings,
    between the two (the falling ones at 1.731 ns, the rising ones at 1.731 ns + skew)."""
    from lane import stimulus
    sent = [0] * 8 + stimulus.prbs7(0x5A, 161)
    launch = 0.1e-9 + np.arange(len(sent)) * UI
    t, v = _pad_wave(sent, 0.1e-9, 1731e-12, skew=skew)
    got = cap.pad_alignment(t, v, 0.18, launch, sent)
    lo, hi = sorted((1731e-12, 1731e-12 + skew))
    assert lo - 0.5e-12 <= got["delay"] <= hi + 0.5e-12 and got["k"] == 3


def test_pad_delay_fails_when_too_few_transitions_match():
    from lane import stimulus
    sent = [0] * 8 + stimulus.prbs7(0x5A, 160)
    launch = 0.1e-9 + np.arange(len(sent)) * UI
    # the pad carries another pattern (not PRBS7: another seed of it is the same sequence shifted): no shift matches
    other = [0] * 8 + list(np.random.default_rng(17).integers(0, 2, 160))
    t, v = _pad_wave(other, 0.1e-9, 1.2e-9)
    with pytest.raises(cap.CaptureError, match="too few transitions match"):
        cap.pad_delay(t, v, 0.18, launch, sent)
    # the pad follows the pattern for the first half and then stops: under 90 % of the transitions matched
    half = sent[:90] + [sent[89]] * (len(sent) - 90)
    t, v = _pad_wave(half, 0.1e-9, 1.2e-9)
    with pytest.raises(cap.CaptureError, match="too few transitions match"):
        cap.pad_delay(t, v, 0.18, launch, sent)
    # the pad inverted (its polarity swapped): every crossing on a transition of the other direction
    t, v = _pad_wave(sent, 0.1e-9, 1.2e-9)
    with pytest.raises(cap.CaptureError, match="too few transitions match"):
        cap.pad_delay(t, 0.36 - v, 0.18, launch, sent)
    # extra crossings that match no transition (a glitch every 4 ns), over 10 % of them
    t, v = _pad_wave(sent, 0.1e-9, 1.2e-9)
    v = v + 0.36 * ((np.mod(t, 4e-9) > 1e-9) & (np.mod(t, 4e-9) < 1.1e-9)) * (v < 0.18)
    with pytest.raises(cap.CaptureError, match="too few transitions match"):
        cap.pad_delay(t, v, 0.18, launch, sent)


def test_pad_delay_refuses_garbled_or_ambiguous_input():
    from lane import stimulus
    sent = [0] * 8 + stimulus.prbs7(0x5A, 160)
    launch = 0.1e-9 + np.arange(len(sent)) * UI
    t, v = _pad_wave(sent, 0.1e-9, 1.2e-9)
    with pytest.raises(cap.CaptureError):
        cap.pad_delay(t, np.zeros_like(t), 0.18, launch, sent)             # the pad never crosses
    with pytest.raises(cap.CaptureError):
        cap.pad_delay(t, v, 0.18, launch[:-1], sent)                       # launch times and bits disagree
    bent = launch.copy()
    bent[50:] += 100e-12
    with pytest.raises(cap.CaptureError):
        cap.pad_delay(t, v, 0.18, bent, sent)                               # launch times not evenly spaced
    with pytest.raises(cap.CaptureError):
        cap.pad_delay(t[t < 5e-9], v[t < 5e-9], 0.18, launch, sent)         # too few transitions in the record
    clock = [0] * 8 + [1, 0] * 80                                           # every second shift matches as well
    t, v = _pad_wave(clock, 0.1e-9, 1.2e-9)
    with pytest.raises(cap.CaptureError, match="ambiguous"):
        cap.pad_delay(t, v, 0.18, launch, clock)


# ---- the sampling instants kept inside the record for the eye scan ----------------------------------------------

def test_sampling_instants_keep_the_eye_scan_inside_the_record():
    """Clock edges up to the record's end: with reach = 1 UI every kept instant, moved a UI either way, lies in the
    record, and the one edge whose instant (edge + aperture) lies less than a UI before the end is dropped; the eye
    scan then runs. Without the reach that instant is kept, and eye_at_sampler fails with its own message."""
    from lane import stimulus
    bits = stimulus.prbs7(0x5A, 80)
    # the record ends half an aperture (44 ps) after the clock edge of bit 76's instant plus a UI: that edge lies
    # inside the old window (edges up to a UI before the end), and its instant a UI on lies past the end
    t = np.arange(0, 1e-9 + 77.5 * UI - 44e-12, 1e-12)
    dq = _nrz(t, bits, 1e-9, UI, 0.05, 0.30)
    # sampler k's clock rises (50 %) at 1 ns + (n + 0.5) UI - aperture for its bits n = 4m + k
    ap = 88e-12
    clocks = [_square(t, 1e-9 + (k + 0.5) * UI - ap - 20e-12, period=2e-9) for k in range(4)]
    inst = cap.sampling_instants(t, clocks, VDD / 2, ap, 5e-9, t[-1] - UI, reach=UI)
    assert all(x.min() - UI >= t[0] and x.max() + UI <= t[-1] for x in inst)
    assert max(x.max() for x in inst) == pytest.approx(1e-9 + 75.5 * UI, abs=1e-12)
    eyes = cap.eye_at_sampler(t, dq, inst, bits, 1e-9, 0.0, UI)
    assert all(e["height_raw_v"] * 1e3 == pytest.approx(250, abs=0.5) for e in eyes)
    loose = cap.sampling_instants(t, clocks, VDD / 2, ap, 5e-9, t[-1] - UI)
    assert max(x.max() for x in loose) == pytest.approx(1e-9 + 76.5 * UI, abs=1e-12)
    with pytest.raises(cap.CaptureError, match="leave the record"):
        cap.eye_at_sampler(t, dq, loose, bits, 1e-9, 0.0, UI)


# ---- the lane's post-processing on a channel with 2 ns more delay (ngspice: DRAM driver, channels, pads) ---------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LONG_DATA_BITS = 130        # data bits after the 8 idle ones: 69.1 ns, words counted from 20 ns (T_SETTLE)
LONG_EXTRA = 2e-9           # tests/cases/channel_long.sp: the project's trace and a 2 ns lossless line
LONG_APERTURE = 88e-12      # the model's aperture at tt (model_params_tt.json of the lane run at tt: 88.12 ps)
LONG_LATENCY = 3.0e-9       # the synthesised receiver's latency: pad crossing of a word's last bit to the word valid
LONG_OFFSETS = (40e-12, -60e-12, 80e-12, -20e-12)   # each sampler's instant less the pad's bit centre


def _two_links_deck(sent, t_stop):
    """One DRAM driver input (the lane's DQ stimulus: sent bit n launched at T0 + n UI, 60 ps edges through 50 ohm)
    into two links, each the DRAM driver (fixture/dram_drv.sp), its ball's pad_cap, a channel, the receiver's
    pad_cap and 60 ohm to ground standing in for the ODT cell: pada behind the project's channel, padb behind
    tests/cases/channel_long.sp. The kit's tt models; 2 ps step, at most 10 ps."""
    from lane import stimulus
    from lane.decks import R_SRC, T0, T_EDGE, pwl_source
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    src = pwl_source("Vdin", "din", stimulus.pwl(sent, UI, T_EDGE, 0.0, 1.8, T0))
    assert f"{R_SRC}" in src
    links = "\n".join(f"""xdrv{s} vddq vdd2 0 din ball{s} dram_drv
xpcd{s} ball{s} 0 pad_cap
xch{s} ball{s} pad{s} {ch}
xpcr{s} pad{s} 0 pad_cap
rodt{s} pad{s} 0 60""" for s, ch in (("a", "channel"), ("b", "channel_long")))
    return f"""* two links, the project's channel and one with 2 ns more flat delay
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/fixture/dram_drv.sp
.include {ROOT}/fixture/pad_cap.sp
.include {ROOT}/fixture/channel.sp
.include {CASES}/channel_long.sp
.temp 25
.options klu
vvddq vddq 0 0.6
vvdd2 vdd2 0 1.8
{src}
{links}
.control
set num_threads=1
tran 2p {t_stop:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata pads.txt v(pada) v(padb)
.endc
.end
"""


@pytest.fixture(scope="module")
def two_links(tmp_path_factory):
    """The two links' pads carrying PRBS7 (the lane's seed), one ngspice run. A missing ngspice or kit, a failed
    run or a garbled file fails every test that uses it."""
    import shutil
    import subprocess
    from lane.decks import T0, n_idle, prbs_bits
    sent = [0] * n_idle() + prbs_bits(LONG_DATA_BITS)
    t_stop = T0 + len(sent) * UI
    d = tmp_path_factory.mktemp("two_links")
    (d / "deck.sp").write_text(_two_links_deck(sent, t_stop))
    exe = shutil.which("ngspice")
    assert exe is not None, "ngspice not found on PATH"
    res = subprocess.run([exe, "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    (d / "ngspice.log").write_text(res.stdout + res.stderr)
    assert res.returncode == 0, f"ngspice failed: see {d / 'ngspice.log'}"
    t, v = cap.read_wrdata(str(d / "pads.txt"), ["v(pada)", "v(padb)"])
    assert t[-1] == pytest.approx(t_stop, abs=1e-12)
    return t, v["v(pada)"], v["v(padb)"], np.array(sent)


def _ramp_steps(t, times, levels, edge=20e-12):
    """A signal that steps to levels[i] at times[i] (linear edges of `edge`, centred there); 0 before the first."""
    v = np.zeros_like(t)
    prev = 0.0
    for tc, lv in zip(times, levels):
        f = np.clip((t - tc) / edge + 0.5, 0, 1)
        v = np.where(t >= tc - edge / 2, prev + (lv - prev) * f, v)
        prev = lv
    return v


def _synthetic_lane(t_pad, pad, sent, delay, flips=(), latency=LONG_LATENCY):
    """The lane's waveforms (LANE_VECTORS) around a simulated pad: the receiver synthesised from the known pad
    delay. On a 1 ps grid: v(dq) the pad, vref 0.171 V; sampler k's clock rising (50 %) at
    T0 + delay + (n + 0.5) UI + LONG_OFFSETS[k] - LONG_APERTURE for its bits n = 4m + k; wclk rising every 4 ns, each
    edge `latency` - 50 ps after the pad crossing that starts its word's last bit, the word's bits (sent bits
    8w .. 8w + 7, those in `flips` inverted) changing 50 ps after the edge (so valid `latency` after that
    crossing); 1 mA from VDD and 0.1 mA from VDDQ (0.93 pJ a bit). The record ends half an aperture past a UI after
    one of sampler 0's clock edges (that edge's instant, moved a UI by the eye scan, lies past the end)."""
    from lane.decks import T0
    c0 = T0 + delay + 0.5 * UI + LONG_OFFSETS[0] - LONG_APERTURE + 8 * UI * np.arange(400) / 2
    c0 = c0[c0 + UI + LONG_APERTURE < t_pad[-1]]
    t_last = c0[-1] + UI + LONG_APERTURE / 2
    t = np.arange(0, t_last, 1e-12)
    v = {"v(dq)": np.interp(t, t_pad, pad), "v(xrx.vref)": np.full(t.size, 0.171)}
    for k, p in enumerate((0, 90, 180, 270)):
        v[f"v(xrx.ck{p})"] = _square(t, T0 + delay + (k + 0.5) * UI + LONG_OFFSETS[k] - LONG_APERTURE - 20e-12,
                                     period=2e-9)
    n_words = (len(sent) - 8) // 8
    edges = np.array([T0 + (8 * w + 7) * UI + delay + latency - 50e-12 for w in range(n_words)])
    edges = edges[edges < t[-1]]
    wclk = np.zeros_like(t)
    for e in edges:
        wclk = np.maximum(wclk, VDD * np.clip((t - e) / 40e-12 + 0.5, 0, 1) * (t < e + 2e-9)
                          * np.clip((e + 2e-9 - t) / 40e-12 + 0.5, 0, 1))
    v["v(wclk)"] = wclk
    for i in range(8):
        lv = [VDD * (sent[8 * w + i] ^ (1 if 8 * w + i in flips else 0)) for w in range(edges.size)]
        v[f"v(w{i})"] = _ramp_steps(t, edges + 50e-12, lv)
    v["i(vvdd)"] = np.full(t.size, -1e-3)
    v["i(vvddq)"] = np.full(t.size, -0.1e-3)
    return t, v


def test_lane_post_processing_on_a_channel_with_2ns_more_delay(two_links):
    """The lane's post-processing (lane/prbs.py analyse_prbs) on a simulated pad behind a channel with 2 ns more flat
    delay than the project's (pad delay about 5.2 UI), the receiver synthesised from that delay: the pad delay is the
    project channel's plus 2.000 ns, the errors planted are counted at the alignment of the synthesised words, the
    latency is the synthesised one, and the offsets and the eye at the sampler input are those of the project's
    channel at the same instants less 2 ns. With the old pad_delay (2 UI short here) the latency reads 2 UI high and
    the eye's labels fall two bits off (closed); with the old instants' window the eye scan ran past the record."""
    from lane.decks import T0, T_SETTLE
    from lane.prbs import analyse_prbs
    t, pada, padb, sent = two_links
    launch = T0 + np.arange(sent.size) * UI
    d_a = cap.pad_delay(t, pada, 0.171, launch, sent)
    assert 560e-12 < d_a < 600e-12            # the project's channel: 584 ps in the lane at tt (the odt cell)
    # over the same transitions (pada's record less its last 2 ns), 2 ns apart; 2.5 ps less here: the pad's small
    # reflection comes back within the bit behind the project's channel and 8 UI later behind the long one
    early = t <= t[-1] - LONG_EXTRA
    d_b = cap.pad_delay(t, padb, 0.171, launch, sent)
    extra = d_b - cap.pad_delay(t[early], pada[early], 0.171, launch, sent)
    assert extra * 1e12 == pytest.approx(LONG_EXTRA * 1e12, abs=5.0)
    delay = d_a + LONG_EXTRA                  # the known delay the receiver is synthesised from
    flips = (94, 105)                         # in counted words (from 20 ns), after the 64-bit alignment window
    tl, v = _synthetic_lane(t, padb, sent, delay, flips)
    seen = []
    res = analyse_prbs(tl, v, sent, VDD, 0.6, LONG_APERTURE, on_counted=lambda c: seen.append(dict(c)))
    # words presented every 4 ns from 9.13 ns (edge = launch of the last bit + 2.58 + 2.95 ns), counted from the one
    # at 21.13 ns (sent bits 24 on) to the one at 65.13 ns, taken 2 ns later before the record ends at 67.43 ns: 12
    assert seen and seen[0]["errors"] == 2 and seen[0]["counted"] == res["counted"] == 96
    assert res["errors"] == 2 and res["align"] == 24
    assert res["pad_delay"] == pytest.approx(d_b, abs=1e-15) and res["pad"]["k"] == 5
    # the synthesised words are valid LONG_LATENCY after the pad crossing at the known delay; the latency counts from
    # the delay measured on the record (within a few ps of it: a median over the crossings in the record)
    assert abs(res["pad_delay"] - delay) < 10e-12
    assert res["latency"] * 1e12 == pytest.approx((LONG_LATENCY + delay - res["pad_delay"]) * 1e12, abs=0.1)
    assert res["energy"] * 1e12 == pytest.approx(0.93, abs=1e-3)
    # the project's channel as the reference: the same instants (those that the bench keeps) on pada, moved by the
    # measured difference of the two delays (`extra`), read by the same functions at pada's own delay
    clocks = [v[f"v(xrx.ck{p})"] for p in (0, 90, 180, 270)]
    inst = cap.sampling_instants(tl, clocks, VDD / 2, LONG_APERTURE, T_SETTLE, tl[-1] - UI, reach=UI)
    inst_a = [x - extra for x in inst]
    _, per_a = cap.sample_offset(t, pada, 0.171, inst_a, UI)
    eye_a = cap.eye_at_sampler(t, pada, inst_a, sent, T0, d_a, UI)
    # the two pads differ by up to 10.5 mV (4.3 mV rms) once moved by `extra`: the pad's reflection comes back within
    # the bit behind the project's channel and 8 UI later behind the long one; the crossings by under 1.5 ps
    assert np.array(res["sample_offset_per"]) * 1e12 == pytest.approx(np.array(per_a) * 1e12, abs=2.0)
    assert np.array(res["sample_offset_per"]) * 1e12 == pytest.approx(np.array(LONG_OFFSETS) * 1e12, abs=8.0)
    assert res["sample_offset"] * 1e12 == pytest.approx(80, abs=8.0)
    for e, r in zip(res["eye"], eye_a):     # 157 to 191 mV raw, 0.90 to 0.95 UI on pada
        assert e["height_raw_v"] > 0.1 and e["height_dfe_v"] > e["height_raw_v"]
        assert e["height_raw_v"] * 1e3 == pytest.approx(r["height_raw_v"] * 1e3, abs=12.0)
        assert e["height_dfe_v"] * 1e3 == pytest.approx(r["height_dfe_v"] * 1e3, abs=12.0)
        assert e["width_raw_ui"] == pytest.approx(r["width_raw_ui"], abs=0.03)
        assert 0.8 < e["width_raw_ui"] < 1.0


def test_idle_bits_counted_fail_after_the_errors_are_out(two_links):
    """A receiver whose words come 14 ns after the pad (synthesised): the first word counted from 20 ns holds sent
    bits 0..7, idle bits, and the run fails (its preamble too short for the delay), after the comparison's errors
    have been handed on (on_counted)."""
    from lane.decks import T0
    from lane.prbs import analyse_prbs
    t, pada, padb, sent = two_links
    launch = T0 + np.arange(sent.size) * UI
    delay = cap.pad_delay(t, pada, 0.171, launch, sent) + LONG_EXTRA
    tl, v = _synthetic_lane(t, padb, sent, delay, (94,), latency=14e-9)
    seen = []
    with pytest.raises(cap.CaptureError, match="idle bits"):
        analyse_prbs(tl, v, sent, VDD, 0.6, LONG_APERTURE, on_counted=seen.append)
    assert len(seen) == 1 and seen[0]["align"] == 0 and seen[0]["errors"] == 1


def test_prbs_runs_figures_together(two_links):
    """Two PRBS runs read together (lane/prbs.py analyse_prbs_runs), each a receiver synthesised behind the long
    channel: the errors and the bits counted summed (1 and 2 planted), the worst latency of the two (the second run's
    words 300 ps later: that run's, in either order), the energy of the counted bits (the second run draws twice the
    current over a shorter record: the sum of the runs' energies over the sum of their bits, not the mean of their
    per-bit figures), the pad delay the median over both runs' crossings, the eye over both runs' samples together
    (the second run's pad 20 mV lower: the pooled opening is the first run's ones against the second run's zeros,
    20 mV less than either run's alone), and a run whose pad lies a UI later fails."""
    from lane.decks import T0, T_SETTLE
    from lane.prbs import analyse_prbs, analyse_prbs_runs
    t, pada, padb, sent = two_links
    launch = T0 + np.arange(sent.size) * UI
    delay = cap.pad_delay(t, pada, 0.171, launch, sent) + LONG_EXTRA
    t1, v1 = _synthetic_lane(t, padb, sent, delay, (94,))
    t2, v2 = _synthetic_lane(t, padb, sent, delay, (90, 94), latency=LONG_LATENCY + 300e-12)
    keep = t2 <= t2[-1] - 8e-9
    t2, v2 = t2[keep], {k: x[keep] for k, x in v2.items()}
    v2["i(vvdd)"], v2["i(vvddq)"] = 2 * v2["i(vvdd)"], 2 * v2["i(vvddq)"]
    v2["v(dq)"] = v2["v(dq)"] - 0.020
    one = analyse_prbs(t1, dict(v1), sent, VDD, 0.6, LONG_APERTURE)
    two = analyse_prbs(t2, dict(v2), sent, VDD, 0.6, LONG_APERTURE)
    seen = []
    res = analyse_prbs_runs([(t1, v1, sent), (t2, v2, sent)], VDD, 0.6, LONG_APERTURE, on_counted=seen.append)
    assert seen == [dict(errors=3, counted=one["counted"] + two["counted"])] and res["errors"] == 3
    assert two["counted"] < one["counted"]
    assert res["latency"] * 1e12 == pytest.approx((LONG_LATENCY + 300e-12 + delay - res["pad_delay"]) * 1e12, abs=0.2)
    assert res["latency_run"] == 1
    rev = analyse_prbs_runs([(t2, v2, sent), (t1, v1, sent)], VDD, 0.6, LONG_APERTURE)
    assert rev["latency"] == res["latency"] and rev["latency_run"] == 0
    b1 = (res["runs"][0]["edges"][-1] - res["runs"][0]["edges"][0]) / UI
    b2 = (res["runs"][1]["edges"][-1] - res["runs"][1]["edges"][0]) / UI
    assert b2 < b1
    assert res["energy"] * 1e12 == pytest.approx((0.93 * b1 + 1.86 * b2) / (b1 + b2), abs=1e-3)
    assert one["energy"] * 1e12 == pytest.approx(0.93, abs=1e-3) and two["energy"] * 1e12 == pytest.approx(1.86, abs=2e-3)
    each = np.concatenate([one["pad"]["delays"], two["pad"]["delays"]])
    assert res["pad_delay"] == pytest.approx(float(np.median(each)), abs=1e-15)
    assert res["pad"]["matched"] == one["pad"]["matched"] + two["pad"]["matched"]
    for e, e1, e2 in zip(res["eye"], one["eye"], two["eye"]):
        assert e["height_raw_v"] * 1e3 == pytest.approx(min(e1["height_raw_v"], e2["height_raw_v"]) * 1e3 - 20, abs=2)
    assert len(res["instants"][0]) == len(res["runs"][0]["instants"][0]) + len(res["runs"][1]["instants"][0])
    # one run alone reads as analyse_prbs reads it
    alone = analyse_prbs_runs([(t1, v1, sent)], VDD, 0.6, LONG_APERTURE)
    for k in ("errors", "counted", "pad_delay", "latency", "energy", "sample_offset", "vref_v"):
        assert alone[k] == one[k]
    v3 = dict(v1)
    v3["v(dq)"] = np.interp(t1 - UI, t1, v1["v(dq)"])
    with pytest.raises(cap.CaptureError, match="pad delay"):
        analyse_prbs_runs([(t1, v1, sent), (t1, v3, sent)], VDD, 0.6, LONG_APERTURE)
    with pytest.raises(cap.CaptureError):
        cap.energy_of_runs([])
    with pytest.raises(cap.CaptureError):
        cap.energy_of_runs([(1e-12, 0.0)])
