"""Tests of the lane's capture and compare code (benches/capture.py) on signals with known answers."""
import os

import numpy as np
import pytest

import capture as cap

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
def test_planted_errors_counted_exactly_in_both_alignments(d):
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 600)
    planted = [70, 71, 150, 299]
    t, wclk, bits = make_capture(sent, d, 40, errors=planted)
    edges, words = cap.sample_words(t, wclk, bits, VDD / 2, 2e-9)
    stream = cap.serialise(words)
    got_d, miss = cap.align(stream, sent, 64, 8)
    assert got_d == d and miss == 0
    errs, counted = cap.count_errors(stream, sent, got_d, 64)
    assert errs == len(planted)
    assert counted == stream.size - 64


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
    assert e == pytest.approx((1.8e-3 + 0.06e-3) * UI, rel=1e-6)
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
    got = cap.pad_delay(t, v, 0.18, launch, sent)
    assert got == pytest.approx(delay, abs=10e-12)
    edges = np.array([10e-9, 14e-9, 18e-9])
    # word w's last bit is sent bit 8w + 7 (d = 0): pad crossing at (8w+7)*UI + delay
    lat = cap.latency(edges, 0, UI, launch, delay, 0)
    expect = max(edges[w] - ((8 * w + 7) * UI + delay) for w in range(3))
    assert lat == pytest.approx(expect, abs=1e-15)
    # the worst is picked whichever word holds it
    assert cap.latency(edges[::-1] * 0 + np.array([18e-9, 14e-9, 10e-9]), 0, UI, launch, delay, 0) == \
        pytest.approx(max(18e-9 - 3.5e-9 - delay, 14e-9 - 7.5e-9 - delay, 10e-9 - 11.5e-9 - delay), abs=1e-15)


def test_nearest_and_wrap():
    assert cap.nearest([0.10, 0.20, 0.30], 0.21) == 1
    assert cap.nearest([0.30, 0.20, 0.10], 0.21) == 1
    assert cap.wrap_to(1.3e-9, 0.5e-9, 0.25e-9) == pytest.approx(0.3e-9)
    assert cap.wrap_to(-0.1e-9, 0.5e-9, 0.25e-9) == pytest.approx(0.4e-9)
    with pytest.raises(cap.CaptureError):
        cap.nearest([], 1.0)


def _square(t, delay, period=1e-9, edge=40e-12, invert=False):
    """A 0..VDD square wave of the given period, rising at delay + k period (falling if inverted)."""
    ph = np.mod(t - delay, period)
    up = np.clip(ph / edge, 0, 1) * (ph < period / 2) + np.clip(1 - (ph - period / 2) / edge, 0, 1) * (ph >= period / 2)
    v = VDD * up
    return VDD - v if invert else v


def test_trace_edge_known_chain():
    t = np.linspace(0, 6e-9, 60001)
    # a rising edge at 1.0 ns, then an inverting stage 0.3 ns later and a non-inverting one 0.9 ns after that
    a = _square(t, 1.0e-9)
    b = _square(t, 1.3e-9, invert=True)
    c = _square(t, 2.2e-9)
    hops = [(a, VDD / 2, True), (b, VDD / 2, False), (c, VDD / 2, True)]
    times = cap.trace_edge(t, hops, 0.9e-9)
    assert times == pytest.approx([1.02e-9, 1.32e-9, 2.22e-9], abs=1e-13)
    # from a later start the next edge, one period on
    assert cap.trace_edge(t, hops, 1.1e-9) == pytest.approx([2.02e-9, 2.32e-9, 3.22e-9], abs=1e-13)
    # a hop given the wrong direction lands on the other edge, half a period off
    wrong = cap.trace_edge(t, [(a, VDD / 2, True), (b, VDD / 2, True)], 0.9e-9)
    assert wrong[1] == pytest.approx(1.82e-9, abs=1e-13)


def test_trace_edge_missing_crossing_fails():
    t = np.linspace(0, 3e-9, 3001)
    a = _square(t, 1.0e-9)
    flat = np.zeros_like(t)
    with pytest.raises(cap.CaptureError):
        cap.trace_edge(t, [(a, VDD / 2, True), (flat, VDD / 2, True)], 0.5e-9)
    with pytest.raises(cap.CaptureError):
        cap.trace_edge(t, [(a, VDD / 2, True)], 2.95e-9)


def test_code_for_phase():
    ui = 0.5e-9
    codes, delays = [0, 21, 42, 63], [1.0e-9, 1.21e-9, 1.42e-9, 1.63e-9]   # 10 ps a code
    # target 1.3 ns: code 30 (1.30 ns); modulo one UI 0.8 ns is the same phase
    assert cap.code_for_phase(codes, delays, 1.3e-9, ui)[0] == 30
    assert cap.code_for_phase(codes, delays, 0.8e-9, ui)[0] == 30
    # target 1.05 ns: code 5 (1.05 ns) and code 55 (1.55 ns) are both on phase; the one nearer mid-range wins
    c, d = cap.code_for_phase(codes, delays, 1.05e-9, ui)
    assert c == 55 and d == pytest.approx(1.55e-9)
    # the same on a line whose delays are given in the other order of codes fails (codes must increase)
    with pytest.raises(cap.CaptureError):
        cap.code_for_phase([63, 42, 21, 0], delays[::-1], 1.3e-9, ui)
    with pytest.raises(cap.CaptureError):
        cap.code_for_phase([0], [1e-9], 1e-9, ui)
