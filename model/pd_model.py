"""Peak-distortion model of Igmara's read lane, with the direct DFE's one-UI race and the sampler's latency charged.

Notation (SI units; every time is measured from the DQS pad crossing at the leading boundary of the bit concerned,
DQS being edge-aligned with DQ, one crossing a bit):

    p(t)        single-bit pulse response at the samplers' dq input above low_v (params pulse_v, linear
                interpolation, 0 outside its span); h_m(s) = p(s + m UI) is cursor m at instant s.
    D_k(c)      strobe_delay_s[c][k]: DQS pad crossing to the 50 % rising crossing of sampler k's clock pin.
    j(c)        the whole number of UIs between the crossing that launched a clock edge and the bit that edge
                decides, common to the four samplers: the j for which the main cursor p(mean_k D_k + aperture_s -
                j UI) is largest (the bit that dominates the sample; the first such j on a tie).
    s_k(c)      = D_k(c) + aperture_s - j(c) UI, sampler k's sampling instant in its bit;
    c_k(c)      = D_k(c) - j(c) UI, its clock pin's 50 % crossing in its bit.

Sampler k takes bit n, sampler k-1 (mod 4) took bit n-1. The sample and the threshold of bit n are

    v_n   = low_v + sum_m b_{n-m} p(s_k + m UI)
    th_n  = vref_v[vref] + cm_offset_v[vref] + offset_v[k] + trim_shift_v[trim_k]
            + (dfe_mid_v[dfe] + (d_{n-1} - 1/2) dfe_tap_v[dfe]) cm_tap_scale[vref] f_n

and bit n is decided 1 when v_n > th_n. cm_tap_scale and cm_offset_v carry the sampler's dependence on its input
common mode, which is vref: its PMOS pair's gm falls as the common mode rises, so the same DFE current is a larger
input-referred tap at a higher vref (benches/model_taps.sp). dfe_mid_v is the DFE's shift of the mid-point of the
two thresholds (the units of one side on against those of the other; a few mV on this sampler). With the input
shorted to vref for the offset calibration (cal, the DFE balanced inside the sampler) the threshold is offset_v[k] +
trim_shift_v[trim_k], as trim_shift_v was measured. d_{n-1} is the previous sampler's decision and f_n the fraction
of its tap settled at bit n's instant. Sampler k-1 decided bit n-1 on its clock edge at c_{k-1} - UI (on bit n's
time axis); its tap reaches 50 % at c_{k-1} - UI + t50(od_{n-1}), with od_{n-1} = |v_{n-1} - th_{n-1}| the
overdrive of that decision, and rises with tap_rise_s (10-90 %), as a linear ramp:

    f_n   = clip(1/2 + 0.8 (s_k - c_{k-1} + UI - t50(od_{n-1})) / tap_rise_s, 0, 1)
    t50(od) = race_t50_s interpolated linearly in ln(od) within the table (benches/sampler_race.sp: 0.1, 1, 5, 20
            and 50 mV from the threshold in force); above the table's largest overdrive its last value (a larger
            overdrive decides no later, so this is a bound); below its smallest the regenerative log law
            t50(od_0) + tau ln(od_0 / od), tau from the table's first two points (0.1 and 1 mV, both far into the
            latch's regeneration), so that t50 grows without bound as od -> 0: a metastable decision leaves f_n = 0.

t50 is the table's time to the next sampler's DFE gates at 50 % of their swing (the latest of the code's enabled
gates, ga_k for a 1 and gb_k for a 0: cells/sampler.sch), and tap_rise_s their 90-10 % fall: each gate is one
OAI21 of the previous sampler's output, and its units' current follows it. f_n = 0 is the state before the
deciding sampler resolves: both its outputs are low (its output inverters sit on X nodes precharged high, so outp
= outn = 0 through its reset), every gate of the next sampler's DFE is high and no unit is on: no tap and no
mid-point shift, the threshold with the DFE off. The DFE's part of the threshold therefore grows from 0 to
dfe_mid_v +- tap/2 as the decision resolves: the model's f (mid + (d - 1/2) tap) form. The previous decision of
sampler k-1 (four bits earlier) is reset when its clock falls: its gates are back at 50 % 390..690 ps later
(benches/sampler_race.sp, reset_trim_*_ps, ff..ss), about 0.8 ns before sampler k's clock edge, and leave no tap
(the fit's taps are measured in that steady state, benches/model_taps.sp).

The race makes the overdrive of bit n-1 a function of the pattern, so the latency is charged pattern by pattern.
race=False is the memoryless (ideal-DFE) model: f_n = 1 always.

Peak distortion (eye, margin_map, worst_patterns): for each sampler k, every pattern of the enumerated bits
b_{n+1} .. b_{n-M-R} is evaluated, where cursors m = -1 .. M (M = N_ENUM - R - 2) are enumerated and R = RACE_DEPTH
levels of the race are followed back: th_{n} needs f_n from od_{n-1}, th_{n-1} needs f_{n-1} from od_{n-2}, and
bit n-R's own tap is taken as settled (f = 1). Previous decisions are taken as right (d = b). Cursors outside the
enumerated span (the far tail and any earlier pre-cursor) are charged by peak distortion to bit n alone: their
negative sum lowers every 1, their positive sum raises every 0 (they are left out of the earlier bits'
overdrives). The tail beyond the pulse's window counts too, as its sum, the far tail (far_tail: the window's last
40 UI extrapolated as an exponential; the fit takes the window long enough, 240 UI, that it is at most 1 mV, and
checks the DC swing high_v - low_v against the window's cursors and the far tail). It is charged by peak distortion
like the other far cursors, at the delay code's own instant of each sampler (an instant shift of the eye width moves
the enumerated cursors). The margin of a pattern is v_n - th_n (1s must be > 0, 0s < 0).

    eye height (sampler k)  = min over b_n = 1 of (v_n - th_n)  -  max over b_n = 0 of (v_n - th_n)
                            (the worst 1 less the worst 0 after the DFE, at the given vref: vref enters through the
                            overdrives only); the lane's height is the worst of the four samplers.
    eye width (sampler k)   = the span, in UI, of the run of instant shifts x (all four clocks moved by x together,
                            as a delay code moves them; vref, trims and DFE fixed) around x = 0 over which the height
                            stays positive; 0 if the height at x = 0 is not. Edges found on a 5 ps grid over
                            +-1 UI and refined by bisection to 0.01 ps. The lane's width is the window common to
                            the four samplers: the earliest right edge less the latest left edge (in x; 0 when a
                            sampler is closed or the windows do not overlap), not the smallest of the four widths.
    margin_map(dfe, trims)  [64 vref][64 dly]: True when every pattern of every sampler is decided right.

capture() runs the same equations bit by bit on a periodic sequence (every cursor of the pulse's window, the
sequence repeated as often as the window needs, the far tail beyond the window as its sum times the sequence's
density of 1s, the race followed without truncation, the sequence run twice and the second pass returned).
"""

import math

import numpy as np

from model.params import ModelError, validate
from model.runs import longest_run, passing_run

N_ENUM = 13        # enumerated bits of a pattern (2^13 patterns a sampler)
RACE_DEPTH = 2     # levels of the race followed back from bit n (bit n-R's own tap taken as settled)
PRE = 1            # enumerated pre-cursors
GRID_S = 5e-12     # eye-width grid (edges refined by bisection)
PATTERN_LEN = 33   # bits of a worst-case sequence by default: 13 enumerated + 20 of far tail (1 modulo 4)
N_CODES = 64


FAR_FIT_UI = 20    # UIs of each of the two blocks at the window's end that the far tail is extrapolated from


def window_sum_v(pulse_v, t0, dt, ui, inst):
    """The sum of every cursor p(inst + m UI) inside the pulse's window (t0 .. t0 + dt (len - 1), linear
    interpolation), at each instant of inst (s, in its bit)."""
    pv = np.asarray(pulse_v, float)
    t_end = t0 + dt * (pv.size - 1)
    inst = np.atleast_1d(np.asarray(inst, float))
    mm = np.arange(int(np.floor((t0 - inst.max()) / ui)) - 1, int(np.ceil((t_end - inst.min()) / ui)) + 2)
    t = inst[:, None] + mm[None, :] * ui
    h = np.interp((t - t0) / dt, np.arange(pv.size), pv)
    return np.where((t >= t0) & (t <= t_end), h, 0.0).sum(axis=1)


def far_tail_v(pulse_v, t0, dt, ui, inst, block_ui=FAR_FIT_UI):
    """The pulse's far tail at each instant of inst (s, in its bit): the sum of its cursors beyond the window's end,
    extrapolated from the window's last 2 block_ui UIs as an exponential (blocks of a quarter of the window when it
    is shorter than 4 block_ui). With A1, A2 the means of the pulse over the
    two blocks (A2 the last), r = (A2 / A1)^(1 / block_ui) the tail's ratio a UI, and v_c = A2 x / sinh(x), x =
    (block_ui / 2) ln(1 / r), its value at the last block's centre t_c (a block's mean is its centre's value times
    sinh(x) / x on an exponential), the cursors beyond the end at instant s are v_c r^((t_1 - t_c) / UI) / (1 - r), t_1
    the first of them (s + m UI past the end). Exact for an exponential tail. 0.0 where the last block is 0 throughout
    (a pulse that has ended); ModelError when the tail does not decay over the blocks (the means of two signs, or the
    last not smaller in size): the window does not hold the pulse's memory."""
    pv = np.asarray(pulse_v, float)
    inst = np.atleast_1d(np.asarray(inst, float))
    nb = int(round(block_ui * ui / dt))
    if pv.size < 4 * nb + 1:           # a window shorter than 80 UI: blocks of a quarter of it each
        nb = (pv.size - 1) // 4
        block_ui = nb * dt / ui
    a1, a2 = float(pv[-2 * nb - 1:-nb - 1].mean()), float(pv[-nb - 1:-1].mean())
    if a2 == 0.0 and not np.any(pv[-nb - 1:]):
        return np.zeros(inst.size)           # the pulse has ended within the window
    if not (a1 * a2 > 0 and abs(a2) < abs(a1)):
        raise ModelError(f"far tail: the pulse's last {2 * block_ui} UI do not decay (block means "
                         f"{a1 * 1e3:.4f} then {a2 * 1e3:.4f} mV): the window does not hold its memory")
    r = (a2 / a1) ** (1.0 / block_ui)
    x = 0.5 * block_ui * math.log(1.0 / r)
    vc = a2 * x / math.sinh(x)
    t_end = t0 + dt * (pv.size - 1)
    tc = t_end - 0.5 * (nb + 1) * dt         # the last block's centre (its nb points end one sample before t_end)
    m1 = np.floor((t_end - inst) / ui) + 1
    t1 = inst + m1 * ui
    return vc * r ** ((t1 - tc) / ui) / (1.0 - r)


def trim_code(s):
    """Section 3's 5-bit trim code of a signed trim value s in -15..+15."""
    if not -15 <= s <= 15:
        raise ModelError(f"trim value {s} outside -15..+15")
    return 16 + s if s >= 0 else -s


class LaneModel:
    """The lane's peak-distortion model on one parameter set (see the module's docstring for the equations)."""

    def __init__(self, params, race=True):
        p = validate(params)
        self.p = p
        self.race = bool(race)
        self.ui = p["ui_s"]
        self.low = p["low_v"]
        self.pulse_v = np.asarray(p["pulse_v"], float)
        self.t0 = p["pulse_t0_s"]
        self.dt = p["pulse_dt_s"]
        self.t_end = self.t0 + self.dt * (self.pulse_v.size - 1)
        self.vref = np.asarray(p["vref_v"], float)
        self.taps = np.asarray(p["dfe_tap_v"], float)
        self.trim_shift = np.asarray(p["trim_shift_v"], float)
        self.offset = np.asarray(p["offset_v"], float)
        self.cm_scale = np.asarray(p["cm_tap_scale"], float)
        self.cm_off = np.asarray(p["cm_offset_v"], float)
        self.dfe_mid = np.asarray(p["dfe_mid_v"], float)
        self.ap = p["aperture_s"]
        self.tr = p["tap_rise_s"]
        self.od = np.asarray(p["race_overdrive_v"], float)
        self.t50_tab = np.asarray(p["race_t50_s"], float)
        self.tau = (self.t50_tab[0] - self.t50_tab[1]) / np.log(self.od[1] / self.od[0])
        if self.tau < 0:
            raise ModelError("race_t50_s rises with the overdrive at the table's low end: no regenerative law")
        self._od0, self._t500, self._lod = float(self.od[0]), float(self.t50_tab[0]), np.log(self.od)
        self.delay = np.asarray(p["strobe_delay_s"], float)
        self.pre = PRE
        self.post = N_ENUM - RACE_DEPTH - 2 if self.race else N_ENUM - 2
        self.depth = RACE_DEPTH if self.race else 0
        self.nbits = self.pre + self.post + 1 + self.depth
        # pattern matrix: column q is bit n - q + pre ... stored by offset q = index - pre (q = -pre .. post + R)
        # (bit n is the index's top bit: the first half of the patterns holds the 0s, the second the 1s)
        idx = np.arange(2 ** self.nbits)
        B = ((idx[:, None] >> np.arange(self.nbits)[None, :]) & 1).astype(float)
        order = [q for q in range(self.nbits - 1) if q < self.pre] + [self.nbits - 1] + \
                [q for q in range(self.nbits - 1) if q >= self.pre]
        self.B = np.ascontiguousarray(B[:, order])
        self.half = 2 ** (self.nbits - 1)

    # ------------------------------------------------------------------------------------------ pieces

    def pulse(self, t):
        """p(t): the pulse above low_v at times t (s, from the pulse bit's leading boundary); 0 outside its span."""
        t = np.asarray(t, float)
        x = (t - self.t0) / self.dt
        out = np.interp(x, np.arange(self.pulse_v.size), self.pulse_v)
        return np.where((t >= self.t0) & (t <= self.t_end), out, 0.0)

    def far_tail(self, inst):
        """The pulse's cursors beyond its window at instant inst (s, in its bit), in sum: far_tail_v, the window's
        tail extrapolated as an exponential."""
        return float(far_tail_v(self.pulse_v, self.t0, self.dt, self.ui, inst)[0])

    def t50(self, od):
        """Deciding clock's 50 % crossing to the tap's 50 % at the next sampler, at input overdrive od (V)."""
        od = np.asarray(od, float)
        odc = np.maximum(od, 1e-300)      # no floor of its own: the log law holds down to any overdrive above 0
        lo = self.t50_tab[0] + self.tau * np.log(self.od[0] / odc)
        mid = np.interp(np.log(odc), np.log(self.od), self.t50_tab)
        out = np.where(odc < self.od[0], lo, mid)
        return np.where(od <= 0, np.inf, out)

    def _t50_scalar(self, od):
        if od <= 0:
            return math.inf
        if od < self._od0:
            return self._t500 + self.tau * math.log(self._od0 / od)
        return float(np.interp(math.log(od), self._lod, self.t50_tab))

    def _od_settled(self, slack):
        """The overdrive od* at and above which the tap is fully settled (f = 1) at this race slack: the tap's 50 %
        point t50(od*) = slack - 0.625 tap_rise_s (the limit). t50 does not rise with the overdrive (model/fit.py
        refuses a table that does), so od* is found by inverting it: on the table's segment that holds the limit,
        ln(od*) linear in t50 between its points; below the table, the log law inverted, od* = od_0 exp(-(limit -
        t50(od_0)) / tau), however small (no floor: a decision of 1 pV overdrive is late when its t50 is). 0.0 when
        no overdrive is late (tau = 0 and the limit at or past t50(od_0)); inf when every overdrive is (the limit
        before the table's last, smallest t50)."""
        limit = slack - 0.625 * self.tr
        t = self.t50_tab
        if limit < t[-1]:
            return math.inf
        if limit >= t[0]:
            if self.tau <= 0:
                return 0.0
            return self._od0 * math.exp(-(limit - self._t500) / self.tau)
        # t[i] > limit >= t[i + 1] for the first such i (t50 non-increasing)
        i = int(np.flatnonzero((t[:-1] > limit) & (t[1:] <= limit))[0])
        a = (t[i] - limit) / (t[i] - t[i + 1])
        return float(math.exp(self._lod[i] + a * (self._lod[i + 1] - self._lod[i])))

    def settled(self, x):
        """Fraction of the tap settled x seconds after its 50 % point (linear ramp, 10-90 % in tap_rise_s)."""
        return np.clip(0.5 + 0.8 * np.asarray(x, float) / self.tr, 0.0, 1.0)

    def _code(self, name, c, n):
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= int(c) < n:
            raise ModelError(f"{name} {c!r} outside 0..{n - 1}")
        return int(c)

    def _trims(self, trims):
        if not isinstance(trims, (list, tuple, np.ndarray)) or len(trims) != 4:
            raise ModelError(f"trims: four 5-bit codes expected, got {trims!r}")
        return [self._code("trim code", t, 32) for t in trims]

    def instants(self, dly_code):
        """(s_k, c_k) for k = 0..3: sampling instants and clock crossings, each in its own bit (s)."""
        c = self._code("delay code", dly_code, N_CODES)
        d = self.delay[c]
        x = d.mean() + self.ap
        js = np.arange(np.floor((x - self.t_end) / self.ui), np.ceil((x - self.t0) / self.ui) + 1)
        j = js[int(np.argmax(self.pulse(x - js * self.ui)))]
        return d + self.ap - j * self.ui, d - j * self.ui

    def _tap_mid(self, dfe_code, tap=None):
        """(tap, mid-point shift) of a DFE code at the reference common mode; with an explicit tap (tap=0.0: the DFE
        off), the mid-point shift in proportion to it."""
        t, m = float(self.taps[dfe_code]), float(self.dfe_mid[dfe_code])
        if tap is None:
            return t, m
        return float(tap), (m * float(tap) / t if t > 0 else 0.0)

    def base(self, vref_codes, k, trims, mid=0.0):
        """Threshold in operation without the DFE's tap: vref + cm_offset_v + offset_v[k] + trim_shift_v[trim_k] +
        mid cm_tap_scale (array over vref codes; mid: the DFE code's mid-point shift, _tap_mid)."""
        return (self.vref[vref_codes] + self.cm_off[vref_codes] + self.offset[k] + self.trim_shift[trims[k]]
                + mid * self.cm_scale[vref_codes])

    # ------------------------------------------------------------------------------------------ peak distortion

    def _margins(self, k, vref_codes, dly_code, dfe_code, trims, shift=0.0, tap=None, dtype=np.float64):
        """v_n - th_n of sampler k for every enumerated pattern, at each vref code: (margins [V][P], b_n [P],
        tail_lo, tail_hi)."""
        s, c = self.instants(dly_code)
        far = self.far_tail(s[k])      # at the delay code's instant (a shift moves the enumerated cursors)
        s, c = s + shift, c + shift
        tapv, midv = self._tap_mid(dfe_code, tap)
        ui, pre, post, R = self.ui, self.pre, self.post, self.depth
        m = np.arange(-pre, post + 1)
        col = lambda q: q + pre  # noqa: E731  column of bit n - q
        vcodes = np.atleast_1d(vref_codes)
        thr = None
        v_r = None
        for r in range(R, -1, -1):
            kr = (k - r) % 4
            h = self.pulse(s[kr] + m * ui)
            v = (self.low + self.B[:, col(r + m[0]):col(r + m[-1]) + 1] @ h).astype(dtype)
            prev_b = self.B[:, col(r + 1)].astype(dtype)
            base = self.base(vcodes, kr, trims)[:, None].astype(dtype)
            # the DFE's part of the threshold: its mid-point shift and the signed half tap, both carried by the
            # units that the previous decision switches on (scaled by f while the tap is late)
            dfe = ((midv * self.cm_scale[vcodes])[:, None] + (prev_b[None, :] - 0.5)
                   * (tapv * self.cm_scale[vcodes])[:, None]).astype(dtype)
            new_thr = base + dfe
            if self.race and r < R:
                # f < 1 only where t50(od) > slack - 0.625 tap_rise_s, i.e. below an overdrive found once
                slack = s[kr] - (c[(kr - 1) % 4] - ui)
                od = np.abs(v_r[None, :] - thr)
                late = od < self._od_settled(slack)
                if late.any():
                    iv, ip = np.nonzero(late)
                    f = self.settled(slack - self.t50(od[iv, ip].astype(np.float64)))
                    new_thr[iv, ip] = base[iv, 0] + dfe[iv, ip] * f
            thr = new_thr
            v_r = v
        # tail cursors of bit n (outside the enumerated span, within the pulse's memory over +-1 UI of shift)
        mm = np.arange(int(np.floor((self.t0 - s[k]) / ui)) - 1, int(np.ceil((self.t_end - s[k]) / ui)) + 2)
        tail = mm[(mm < -pre) | (mm > post)]
        ht = self.pulse(s[k] + tail * ui)
        # far: the pulse's tail beyond its window (extrapolated), charged to bit n by peak distortion as the other
        # far cursors are (by its sign)
        thr -= v_r[None, :]
        np.negative(thr, out=thr)
        return (thr, self.B[:, col(0)], float(ht[ht < 0].sum() + min(far, 0.0)),
                float(ht[ht > 0].sum() + max(far, 0.0)))

    def _height(self, k, vref_code, dly_code, dfe_code, trims, shift=0.0, tap=None):
        mg, b, tlo, thi = self._margins(k, [vref_code], dly_code, dfe_code, trims, shift, tap)
        mg = mg[0]
        ones, zeros = mg[b == 1] + tlo, mg[b == 0] + thi
        return float(ones.min() - zeros.max()), float(ones.min()), float(zeros.max())

    def _width(self, k, vref_code, dly_code, dfe_code, trims, tap=None):
        h = lambda x: self._height(k, vref_code, dly_code, dfe_code, trims, x, tap)[0]  # noqa: E731
        if h(0.0) <= 0:
            return 0.0, 0.0, 0.0
        edges = []
        for sign in (-1, 1):
            x_in, x_out = 0.0, None
            x = GRID_S
            while x <= self.ui + 1e-15:
                if h(sign * x) <= 0:
                    x_out = x
                    break
                x_in = x
                x += GRID_S
            if x_out is None:
                raise ModelError(f"sampler {k}: the eye stays open over a whole UI of shift: no edge")
            while x_out - x_in > 1e-14:
                xm = 0.5 * (x_in + x_out)
                if h(sign * xm) > 0:
                    x_in = xm
                else:
                    x_out = xm
            edges.append(sign * 0.5 * (x_in + x_out))
        return (edges[1] - edges[0]) / self.ui, edges[0], edges[1]

    def eye(self, vref_code, dly_code, dfe_code, trims, tap=None):
        """Worst-case eye after DFE: {"height_v", "width_ui", "left_s", "right_s", "per_sampler": [4 dicts]} (see the
        docstring): left_s, right_s the common window's edges, as instant shifts of the four clocks together."""
        vref_code = self._code("vref code", vref_code, N_CODES)
        dly_code = self._code("delay code", dly_code, N_CODES)
        dfe_code = self._code("DFE code", dfe_code, len(self.taps))
        trims = self._trims(trims)
        s, c = self.instants(dly_code)
        per = []
        for k in range(4):
            hgt, w1, w0 = self._height(k, vref_code, dly_code, dfe_code, trims, 0.0, tap)
            wid, xl, xr = self._width(k, vref_code, dly_code, dfe_code, trims, tap)
            per.append({"sampler": k, "height_v": hgt, "width_ui": wid, "worst_one_v": w1, "worst_zero_v": w0,
                        "left_s": xl, "right_s": xr, "instant_s": float(s[k])})
        # the lane's window: the four clocks move together, so the shifts that every sampler passes, from the
        # latest left edge to the earliest right edge (0 when they do not overlap or a sampler is closed)
        xl = max(d["left_s"] for d in per)
        xr = min(d["right_s"] for d in per)
        closed = any(d["width_ui"] <= 0 for d in per) or xr <= xl
        return {"height_v": min(d["height_v"] for d in per),
                "width_ui": 0.0 if closed else (xr - xl) / self.ui,
                "left_s": 0.0 if closed else xl, "right_s": 0.0 if closed else xr,
                "per_sampler": per}

    def margin_map(self, dfe_code, trims, tap=None):
        """[64 vref][64 dly] bool: True where every pattern of every sampler is decided right."""
        dfe_code = self._code("DFE code", dfe_code, len(self.taps))
        trims = self._trims(trims)
        out = np.ones((N_CODES, N_CODES), bool)
        for d in range(N_CODES):
            out[:, d] = self.column(d, dfe_code, trims, tap)
        return out

    def column(self, dly_code, dfe_code, trims, tap=None):
        """One delay column of margin_map: [64] bool over the vref codes."""
        dly_code = self._code("delay code", dly_code, N_CODES)
        dfe_code = self._code("DFE code", dfe_code, len(self.taps))
        trims = self._trims(trims)
        out = np.ones(N_CODES, bool)
        h = self.half
        for k in range(4):
            mg, b, tlo, thi = self._margins(k, np.arange(N_CODES), dly_code, dfe_code, trims, 0.0, tap,
                                            dtype=np.float32)
            out &= (mg[:, h:].min(axis=1) + tlo > 0) & (mg[:, :h].max(axis=1) + thi < 0)
        return out

    def expected_trims(self):
        """The trim codes that section 3's calibration finds on the model (None for a sampler that fails)."""
        out = []
        for k in range(4):
            found = None
            for s in range(-15, 16):
                zero = self.offset[k] + self.trim_shift[trim_code(s)] >= 0   # cal: dec = 1 when < 0
                if zero:
                    found = None if s == -15 else trim_code(s)
                    break
            out.append(found)
        return out

    @staticmethod
    def centre(pass_map):
        """Section 6's centre rule on a pass map P[v][d]: (vref_code, dly_code)."""
        P = np.asarray(pass_map)
        if P.ndim != 2 or P.size == 0:
            raise ModelError("centre: the pass map must be a non-empty 2-D array")
        P = P.astype(bool)
        d_run = longest_run(P.any(axis=0))
        if d_run is None:
            raise ModelError("centre: no pass anywhere in the map")
        d = (d_run[0] + d_run[1]) // 2
        v_run = longest_run(P[:, d])
        return (v_run[0] + v_run[1]) // 2, d

    def worst_patterns(self, vref_code, dly_code, dfe_code, trims, length=PATTERN_LEN):
        """Short sequences holding the patterns that set the highest and the lowest passing vref at this delay:
        {"upper": bits, "lower": bits, "upper_at": [i], "lower_at": [i]}. Each is the critical pattern of the worst
        sampler (the enumerated bits, oldest first) preceded by length - 13 bits that make the pulse's far tail
        worst too (0s before the critical 1 of "upper", 1s before the critical 0 of "lower"): with the default
        PATTERN_LEN (33) 20 UI of it, not the whole memory (the pulse's window is 240 UI, and the far tail beyond it
        keeps the tail's sign); a caller that needs the whole memory in the sequence asks for a longer length.
        length is 1 modulo 4 (repeated copies start on the four samplers in turn) and at least 13. *_at: the index
        of the critical bit."""
        if (isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < self.nbits
                or length % 4 != 1):
            raise ModelError(f"worst_patterns: length {length!r} must be 1 modulo 4 and at least {self.nbits}")
        vref_code = self._code("vref code", vref_code, N_CODES)
        dly_code = self._code("delay code", dly_code, N_CODES)
        dfe_code = self._code("DFE code", dfe_code, len(self.taps))
        trims = self._trims(trims)
        codes = np.arange(N_CODES)
        res = [self._margins(k, codes, dly_code, dfe_code, trims) for k in range(4)]
        ok = self.column(dly_code, dfe_code, trims)
        if not ok.any():
            raise ModelError(f"worst_patterns: no vref passes at delay code {dly_code}")
        run = passing_run(ok, vref_code)
        lo_code, hi_code = run
        out = {}
        for name, code, ones in (("upper", hi_code, True), ("lower", lo_code, False)):
            best = None
            for mg, b, tlo, thi in res:
                sel = (b == 1) if ones else (b == 0)
                vals = (mg[code, sel] + tlo) if ones else -(mg[code, sel] + thi)
                i = int(np.argmin(vals))
                if best is None or vals[i] < best[0]:
                    best = (vals[i], np.flatnonzero(sel)[i])
            pat = self.B[best[1]]
            # column q + pre is bit n - q: oldest first is the reversed column order
            seq = [int(x) for x in pat[::-1]]
            pad = int(length) - len(seq)
            out[name] = [0 if ones else 1] * pad + seq
            out[name + "_at"] = [pad + self.nbits - 1 - self.pre]
        return out

    # ------------------------------------------------------------------------------------------ bit by bit

    def capture(self, bits, vref_code, dly_code, dfe_code, trims, cal=False, rng=None, margins=False):
        """Decisions on a periodic bit sequence: (dec, samp), numpy int arrays; samp[i] = i % 4. margins=True: (dec,
        samp, v - th), each bit's sample less its threshold in force (V; not with cal)."""
        b = np.asarray(bits)
        if b.ndim != 1 or b.size == 0 or not np.isin(b, (0, 1)).all():
            raise ModelError("capture: bits must be a non-empty sequence of 0s and 1s")
        b = b.astype(float)
        vref_code = self._code("vref code", vref_code, N_CODES)
        dly_code = self._code("delay code", dly_code, N_CODES)
        dfe_code = self._code("DFE code", dfe_code, len(self.taps))
        trims = self._trims(trims)
        n = b.size
        samp = np.arange(n) % 4
        if cal:
            if margins:
                raise ModelError("capture: no margins in calibration")
            thr = np.array([self.offset[k] + self.trim_shift[trims[k]] for k in range(4)])[samp]
            noise = rng.normal(0.0, self.p["noise_vrms"], n) if rng is not None else np.zeros(n)
            return (noise > thr).astype(int), samp
        s, c = self.instants(dly_code)
        ui = self.ui
        m = np.arange(int(np.floor((self.t0 - s.max()) / ui)) - 1, int(np.ceil((self.t_end - s.min()) / ui)) + 2)
        jit = rng.normal(0.0, self.p["jitter_rms_s"], n) if rng is not None else np.zeros(n)
        inst = s[samp] + jit
        H = self.pulse(inst[:, None] + m[None, :] * ui)                      # [n][M]
        Bm = b[(np.arange(n)[:, None] - m[None, :]) % n]                     # b_{i-m}
        # the pulse's tail beyond its window, on the periodic sequence: its sum times the sequence's density of 1s
        far = np.array([self.far_tail(x) for x in s])[samp]
        v = self.low + (H * Bm).sum(axis=1) + far * float(b.mean())
        if rng is not None:
            v = v + rng.normal(0.0, self.p["noise_vrms"], n)
        tap0, mid0 = self._tap_mid(dfe_code)
        base = np.array([float(self.base(vref_code, k, trims)) for k in range(4)])
        tap = float(tap0 * self.cm_scale[vref_code])
        mid = float(mid0 * self.cm_scale[vref_code])
        # race slack of bit i: its instant less the previous sampler's clock crossing (one UI earlier)
        slack = inst - (c[(samp - 1) % 4] + jit[(np.arange(n) - 1) % n] - ui)
        dec = np.zeros(n, int)
        mg = np.zeros(n)
        d_prev, v_prev, th_prev = 0, None, None
        vl, bl, sl = v.tolist(), base[samp].tolist(), slack.tolist()
        t50 = self._t50_scalar
        k_ramp = 0.8 / self.tr
        for sweep in range(2):
            for i in range(n):
                if self.race and v_prev is not None:
                    f = 0.5 + k_ramp * (sl[i] - t50(abs(v_prev - th_prev)))
                    f = 0.0 if f < 0.0 else (1.0 if f > 1.0 else f)
                else:
                    f = 1.0
                th = bl[i] + (mid + (d_prev - 0.5) * tap) * f
                d = 1 if vl[i] > th else 0
                dec[i] = d
                mg[i] = vl[i] - th
                d_prev, v_prev, th_prev = d, vl[i], th
        return (dec, samp, mg) if margins else (dec, samp)
