"""The logic bench's DRAM and analog side: the bits that the DRAM sends, the samplers' decisions from the model, and
their packing into demux12's words.

Conventions (the logic's, see docs/notes/logic.md):
- every bit sequence is in time order; an 8-bit word carries eight consecutive bits, word bit j = bit 8 w + j, so
  word[3:0] is one 2 ns cycle of d[3:0] and word[7:4] the next;
- the model's capture() gives dec[i] taken by sampler i % 4; bit i lands in word bit i % 8, so sampler k's
  decisions are word bits k and k + 4 (the interface's rule);
- the bench's stream buffer holds STREAM_BITS decisions (a whole number of PRBS7 periods, of alignment words and of
  8-bit words) which the HDL bench plays out again and again, eight bits a wclk cycle.

Patterns: pat_sel 0 (and the reserved 2, 3) PRBS7 x^7 + x^6 + 1, 1 the alignment word 0x00FF (bit 0 first), both
started `phase` bits into their period. A silent DRAM (the no-eye case) holds DQ low.
"""

import time

import numpy as np

PRBS_PERIOD = 127
ALIGN_WORD = 0x00FF
STREAM_BITS = 16 * PRBS_PERIOD      # 2032: 16 PRBS7 periods, 127 alignment words, 254 8-bit words


class BenchError(Exception):
    """The bench cannot make its stimulus (a garbled input)."""


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 b[t] = b[t-6] xor b[t-7]; seed: the first seven bits, bit 0 first (not all 0)."""
    if not 0 < seed < 128:
        raise BenchError(f"prbs7: seed {seed!r} must be a nonzero 7-bit value")
    if n < 0:
        raise BenchError("prbs7: negative length")
    b = [(seed >> i) & 1 for i in range(7)]
    while len(b) < n:
        b.append(b[-6] ^ b[-7])
    return b[:n]


def align_bits(word=ALIGN_WORD):
    """The alignment word (16 bits), bit 0 (first in time) first."""
    if not 0 <= word < (1 << 16):
        raise BenchError(f"align_bits: {word!r} is not a 16-bit word")
    return [(word >> i) & 1 for i in range(16)]


def rotate(bits, k):
    """bits started k bits later: out[i] = bits[(i + k) % n]."""
    n = len(bits)
    if n == 0:
        raise BenchError("rotate: empty sequence")
    k %= n
    return list(bits[k:]) + list(bits[:k])


def pack_words(bits):
    """Time-ordered bits to 8-bit words, word bit j = bits[8 w + j]; the length must be a multiple of 8."""
    if len(bits) % 8:
        raise BenchError(f"pack_words: {len(bits)} bits is not a whole number of 8-bit words")
    out = []
    for w in range(len(bits) // 8):
        v = 0
        for j in range(8):
            b = bits[8 * w + j]
            if b not in (0, 1):
                raise BenchError(f"pack_words: bit {8 * w + j} is {b!r}, not 0 or 1")
            v |= b << j
        out.append(v)
    return out


def unpack_words(words):
    """8-bit words back to time-ordered bits."""
    out = []
    for w in words:
        if not 0 <= int(w) < 256:
            raise BenchError(f"unpack_words: {w!r} is not an 8-bit word")
        out.extend((int(w) >> j) & 1 for j in range(8))
    return out


def stream_int(bits):
    """The HDL stream buffer's value: STREAM_BITS decisions, bit i at bit i of the integer, plus the first 8 again at
    the top (so that an 8-bit read at any bit offset needs no wrap)."""
    a = np.asarray(bits)
    if a.ndim != 1 or a.size != STREAM_BITS:
        raise BenchError(f"stream_int: {a.size} bits, {STREAM_BITS} expected")
    if not np.isin(a, (0, 1)).all():
        bad = int(np.flatnonzero(~np.isin(a, (0, 1)))[0])
        raise BenchError(f"stream_int: bit {bad} is {bits[bad]!r}")
    full = np.concatenate([a, a[:8]]).astype(np.uint8)
    return int.from_bytes(np.packbits(full, bitorder="little").tobytes(), "little")


def tile(bits, n):
    """bits repeated to length n (n a multiple of the length)."""
    if not bits or n % len(bits):
        raise BenchError(f"tile: {n} is not a multiple of {len(bits)}")
    return list(bits) * (n // len(bits))


class AnalogSide:
    """The samplers' decisions from the model for the codes that the logic drives, cached per code set.

    model: a LaneModel; offsets (optional): raw offsets that replace the model's offset_v are given to the model
    by the caller, not here. decisions(...) returns STREAM_BITS decisions in time order (sampler i % 4 takes bit i).
    noise_seed: the model's noise and jitter (its noise_vrms and jitter_rms_s) drawn from a numpy generator with this
    seed, one draw a decision (calibration then takes STREAM_BITS decisions, not one period of 4); None: noiseless.
    The draws of a code set are made once, at its first use (cached), so a run repeats exactly. closed_seed: a closed
    eye: outside calibration every decision is a random bit (numpy generator with this seed), whatever is sent."""

    def __init__(self, model, prbs_seed=0x7F, noise_seed=None, closed_seed=None):
        self.model = model
        self.prbs_base = prbs7(4 * PRBS_PERIOD, prbs_seed)     # 508 bits: every sampler takes every PRBS7 bit
        self.rng = None if noise_seed is None else np.random.default_rng(noise_seed)
        self.closed = None if closed_seed is None else np.random.default_rng(closed_seed)
        self.cache = {}
        self.streams = {}
        self.calls = 0
        self.seconds = 0.0

    def sent(self, pat_sel, phase, silent=False):
        """One period of what the DRAM sends (a multiple of 4 bits, so that the samplers' turns repeat with it)."""
        if silent:
            return [0, 0, 0, 0]
        if pat_sel == 1:
            return rotate(align_bits(), phase)
        return rotate(self.prbs_base, phase % PRBS_PERIOD)

    def decisions(self, codes, pat_sel, phase, silent=False):
        """codes: dict vref, dly, dfe, trims (4), cal."""
        trims = tuple(int(t) for t in codes["trims"])
        if codes["cal"]:
            key = ("cal", trims)
        else:
            key = (pat_sel == 1, phase, silent, codes["vref"], codes["dly"], codes["dfe"], trims)
        hit = self.cache.get(key)
        if hit is not None:
            return hit
        if codes["cal"]:
            bits = [0] * (STREAM_BITS if self.rng is not None else 4)
        else:
            bits = self.sent(pat_sel, phase, silent)
        t0 = time.time()
        kw = {} if self.rng is None else {"rng": self.rng}
        dec, samp = self.model.capture(bits, codes["vref"], codes["dly"], codes["dfe"], list(trims),
                                       cal=bool(codes["cal"]), **kw)
        self.calls += 1
        self.seconds += time.time() - t0
        dec, samp = np.asarray(dec), np.asarray(samp)
        if dec.shape != (len(bits),) or samp.shape != dec.shape or not np.array_equal(samp, np.arange(len(bits)) % 4) \
                or not np.isin(dec, (0, 1)).all():
            raise BenchError("capture: decisions or sampler order not as the interface gives them")
        if self.closed is not None and not codes["cal"]:
            out = self.closed.integers(0, 2, STREAM_BITS).astype(np.uint8)
        else:
            out = np.tile(dec.astype(np.uint8), STREAM_BITS // len(bits))
        self.cache[key] = out
        return out

    def stream_value(self, codes, pat_sel, phase, silent=False):
        """The HDL stream buffer's value for these codes (cached)."""
        dec = self.decisions(codes, pat_sel, phase, silent)
        key = id(dec)
        v = self.streams.get(key)
        if v is None:
            v = self.streams[key] = stream_int(dec)
        return v

    def reference_pass(self, codes, phase=0):
        """True when the model decides every PRBS7 bit right at these codes, bit for bit against the bits sent."""
        dec = self.decisions(dict(codes, cal=0), 0, phase)
        sent = np.tile(np.asarray(self.sent(0, phase), np.uint8), STREAM_BITS // (4 * PRBS_PERIOD))
        return bool(np.array_equal(dec, sent))

    def checker_pass(self, codes, phase=0):
        """True when the decisions at these codes are a PRBS7 stream at some phase: what the logic's self-synchronising
        PRBS7 check passes (rtl/prbs7_check.sv). A stream of decisions that obeys b[n] = b[n-6] xor b[n-7] at every
        bit of its period and is not all 0 is PRBS7 shifted by some bits; the check locks on it and counts no error.
        At a delay code whose instant lies near a bit boundary the samplers can take each bit one UI late, and the
        check passes, while reference_pass (bit for bit against the bits sent) does not."""
        dec = self.decisions(dict(codes, cal=0), 0, phase)
        return is_prbs7_stream(dec)


def is_prbs7_stream(bits):
    """True when the periodic stream bits (its length a multiple of the PRBS7 period) obeys b[n] = b[n-6] xor b[n-7]
    at every n (cyclically) and is not all 0."""
    b = np.asarray(bits, np.uint8)
    if b.ndim != 1 or len(b) == 0 or len(b) % PRBS_PERIOD or not np.isin(b, (0, 1)).all():
        raise BenchError("is_prbs7_stream: a stream of 0/1 bits, a whole number of PRBS7 periods long")
    if not b.any():
        return False
    return bool(np.array_equal(b, np.roll(b, 6) ^ np.roll(b, 7)))
