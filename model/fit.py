"""Fit of the lane model's parameters (interfaces section 4) from block simulations at one corner.

fit(runner, temp_c, corner) runs these decks through a runner (the lane's, lane/runner.py: it includes
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, fixture/dq_link.sp and spice/igmara_rx.sp ahead of each deck), at most PARALLEL_RUNS of
them at once (threads, each ngspice run single-threaded in its own folder), and reads their figures. Two decks run
as two runs side by side, each run a part that shares no run with the other (a deck parameter): benches/model_trim.sp
(trimside 1 and 2: each side of the sign; trim_figures) and benches/sampler_race.sp's fit form (racesign 1 and 0: the
1 after a 1, the 0 after a 0; merge_race_signs, which takes the larger of the two as the deck's combined run does).
benches/model_taps.sp runs whole (tapsets 0), or with TAPS_SPLIT as two runs (tapsets 1: sets 1 and 2, tapsets 2:
sets 3 and 4 about windows of their own; taps_figures):

    field                         deck (analysis)                       what is read
    low_v, high_v                 benches/model_levels.sp (op)          pad_low_mv, pad_high_mv: the link into the odt
                                                                        cell, driver held low / high
    pulse_t0_s, pulse_dt_s,       benches/model_pulse.sp (tran)         the links into the receiver's input (odt,
    pulse_v                                                             four clocked samplers, routes), a lone 1: dq
                                                                        less dq before the launch at the clocks'
                                                                        phase, to 15 UI (pulse_from_wave);
                                  benches/model_pulse_far.sp (tran)     the DQ link, its odt and route alone, from
                                                                        15 to 240 UI, within 0.1 mV of the near
                                                                        record from 15 to 20 UI (pulse_from_runs);
                                                                        the far tail beyond 240 UI within +-1 mV
                                                                        (check_far_tail)
    vref_v                        benches/model_vref.sp (op)            vref_c{code}_mv, code 0..63
    dfe_tap_v, dfe_mid_v          benches/model_taps.sp (tran)          tp_v28_d{code}_th1_mv less tp_v28_d{code}_th0_mv,
                                                                        and their mid-point less trim_shift_v[16],
                                                                        code 0..7, at the lane's common mode (code 0,
                                                                        the DFE off: a tap within +-TAP0_BOUND_V)
    trim_shift_v                  benches/model_trim.sp (tran)          trim_c{code}_mv at twelve codes, the others
                                                                        composed from the bits' weights (parse_trim)
    offset_v                      (none)                                0: the lane's samplers have no mismatch (the
                                                                        cell's systematic offset is in trim_shift_v)
    cm_tap_scale, cm_offset_v     benches/model_taps.sp (tran)          tp_v{code}_d4_th1_mv, tp_v{code}_d4_th0_mv at
                                                                        nine vref codes, DFE code 4; the other codes
                                                                        interpolated (parse_cm)
    aperture_s                    benches/model_aperture.sp (tran)      aperture_ps
    noise_vrms                    benches/model_aperture.sp (tran)      noise_gain, noise_cint_ff: an estimate,
                                                                        sqrt(4 kT / C) / gain (noise_estimate)
    jitter_rms_s                  (none)                                JITTER_RMS_S, a stated assumption
    race_overdrive_v, race_t50_s, benches/sampler_race.sp (tran)        dt{1,0}_od{0p1,1,5,20,50}_ps (the decision
    tap_rise_s                                                          time at 0.1 .. 50 mV of overdrive from the
                                                                        threshold in force, each sign; the larger of
                                                                        the two), tap_fall{1,0}_ps (the tap gates'
                                                                        90-10 % fall); merge_race_signs, parse_race
    strobe_delay_s                benches/model_strobe.sp (tran)        dly_c0_p{k}_ps; at codes 0, 10, 21, 31, 32,
                                                                        42, 53, 63, for a rising and a falling edge:
                                                                        pin_c{code}_{r,f}, dly_c{code}_{r,f}_ps and the
                                                                        line's taps tap_c{code}_{r,f}_d{8,12,14,15}_ps;
                                                                        all 64 codes composed from the bits' weights
                                                                        and their runs' junctions (strobe_from_taps)

A failed simulation (the Runner raises), a missing or non-finite figure, or a figure outside its plausible range
raises FitError; nothing is defaulted.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model.budget import TAP0_BOUND_V
from model.budget import dfe_code as budget_dfe_code
from model.params import ModelError, SCHEMA, validate
from model.pd_model import LaneModel, far_tail_v, window_sum_v

from model import waveform
from model.inputs import inputs_digest

UI = 500e-12
PARALLEL_RUNS = 3
# the corners that a fit runs at: the signed ones (signoff/igmara.limits.toml) and the kit's skewed sections sf and fs
# (sweeps/strobe_corners.toml, make strobe-corners); the corner's temperature is its own ($SIGNOFF_TEMP)
FIT_CORNERS = ("tt", "ss", "ff", "sf", "fs")
K_BOLTZMANN = 1.380649e-23
JITTER_RMS_S = 5e-12
JITTER_SOURCE = ("assumption, not simulated: 5 ps rms random jitter at the sampling instant (1 % of the UI), for the "
                 "DRAM's DQS and the strobe path's supply noise together")
RACE_OD_MV = (0.1, 1.0, 5.0, 20.0, 50.0)     # the overdrives of benches/sampler_race.sp's table (mV)
RACE_OD_NAMES = ("0p1", "1", "5", "20", "50")  # their part of the figures' names, dt_od{name}_ps
RACE_DECK = "benches/sampler_race.sp"
RACE_FIT_PARAMS = {"racefit": 1}  # the deck's fit form: the table's trim end (s = +15) alone, without the row's other end
RACE_FIT_TRIM = 15                # the trim end of that form's table (its table_trim figure)
RACE_SIGNS = (1, 0)               # the fit form's two runs side by side (deck parameter racesign): the 1 after a 1, the
                                  # 0 after a 0; each its own threshold search, 20 mV run, refinement and table runs
RACE_REGEN_TOL = 0.2              # the two signs' regeneration (their time from 1 to 0.1 mV) agree within this fraction
TAPS_DECK = "benches/model_taps.sp"
# benches/model_taps.sp's two runs side by side (deck parameter tapsets) and the (vref code, DFE code) pairs of each:
# sets 1 and 2 at the lane's common mode, every DFE code; sets 3 and 4 at DFE code 4, the other vref codes
TAPS_PARTS = {1: tuple((28, d) for d in range(8)), 2: tuple((v, 4) for v in (4, 8, 12, 20, 36, 40, 44, 52))}
# the fit runs benches/model_taps.sp as those two runs (True) or whole (False: tapsets 0, one run, one chain of sets:
# the figures of the deck before its split, to the last digit). Split, sets 3 and 4 bisect over their own windows, and
# their second trials, which follow the bisection's path, move by a few 0.47 mV brackets (the model's design notes,
# "The fit's decks in runs side by side")
TAPS_SPLIT = False
TRIM_DECK = "benches/model_trim.sp"
# benches/model_trim.sp's two runs side by side (deck parameter trimside): the negative side's codes, the positive's
TRIM_SIDES = {1: (0, 1, 2, 4, 8, 15), 2: (16, 17, 18, 20, 24, 31)}
PULSE_BIT_T = 12.6e-9      # leading boundary of the lone 1 in benches/model_pulse.sp
PULSE_BACK = 10e-9         # the baseline: dq five clock periods earlier
PULSE_DT = 5e-12
PULSE_SPAN = (-1, 240)     # UI before / after the crossing: the channel's skin-effect tail runs for tens of ns (at
                           # tt its cursors from 16 UI on sum to 18.1 mV, 6.8 mV beyond 60 UI, 0.6 mV beyond 200)
PULSE_CK_PERIOD = 2e-9     # the samplers' clock period in benches/model_pulse.sp: the baseline repeats with it
PULSE_MAX_DELAY = 4e-9     # latest DQS pad crossing after the lone 1's launch that the fit takes (the link's delay)
PULSE_END_SPARE = 100e-12  # the deck's end past the latest window's end (its last time points)
PULSE_SPLIT_UI = 15        # the stitch (pulse_from_runs): benches/model_pulse.sp's record before this many UI after the
                           # crossing, benches/model_pulse_far.sp's from here on. The far deck (the DQ link, its ODT
                           # and route; no samplers, no DQS) was within 78 uV of the whole circuit's 136.7 ns record
                           # from 4 UI on at tt, and within 8 / 6 / 33 uV from 15 to 20 UI at tt / ss / ff (the
                           # extracted sampler, the CI at 65ebc31); before 4 UI the two differ by up to 7.5 mV
PULSE_OVERLAP_UI = 5       # the two records are compared from the split to this many UI after it
PULSE_STITCH_TOL_V = 0.1e-3   # the largest difference of the two over the overlap that the fit takes: three times
                           # the largest measured (33 uV at ff; the near record's residual kickback is about 10 to 30
                           # uV); the far deck at ss or ff against tt's differs by up to 0.17 / 0.20 mV there, so a
                           # far record of another link, ODT or pulse height is refused
FAR_TAIL_MAX_V = 1e-3      # the largest far tail (the cursors beyond the window, pd_model.far_tail_v) the fit takes
PULSE_DC_TOL = 0.03        # the largest DC imbalance (the swing less every cursor and the far tail), of the swing: at
                           # tt a lone 1's cursors add up to 0.4 mV less to 4.6 mV more than the 346 mV swing, with the
                           # instant in the UI (the driver's rise and fall differ: superposition is not exact)


def pulse_t_end(bit_t=PULSE_BIT_T, ui=UI):
    """The end that benches/model_pulse.sp's transient must reach: the pulse's window (PULSE_SPAN) after the latest
    DQS crossing that the fit takes (PULSE_MAX_DELAY after the bit's launch), plus PULSE_END_SPARE. The deck runs to
    it, so that every link delay that the fit accepts has its whole pulse in the record (the deck's 22 ns covered a
    delay of about 0.9 ns; a channel with 1.73 ns needed 22.83 ns); tests/test_model_fit.py checks the deck
    against it."""
    return bit_t + PULSE_MAX_DELAY + PULSE_SPAN[1] * ui + PULSE_END_SPARE


def pulse_near_t_end(bit_t=PULSE_BIT_T, ui=UI):
    """The end that benches/model_pulse.sp's transient (the near record) must reach: the split and the overlap
    (PULSE_SPLIT_UI + PULSE_OVERLAP_UI) after the latest DQS crossing that the fit takes, plus PULSE_END_SPARE.
    benches/model_pulse_far.sp runs to pulse_t_end(). tests/test_model_fit.py checks both decks against them."""
    return bit_t + PULSE_MAX_DELAY + (PULSE_SPLIT_UI + PULSE_OVERLAP_UI) * ui + PULSE_END_SPARE


class FitError(ModelError):
    """A deck that failed or printed no usable figure."""


# ------------------------------------------------------------------------------------------ readers

def need(figs, name, lo=None, hi=None, deck=""):
    """A figure by name, finite and within [lo, hi] when given; FitError otherwise."""
    if name not in figs:
        raise FitError(f"{deck or 'deck'} printed no {name}")
    v = figs[name]
    if not isinstance(v, float) or not math.isfinite(v):
        raise FitError(f"{deck or 'deck'}: {name} = {v!r} is not a finite number")
    if (lo is not None and v < lo) or (hi is not None and v > hi):
        raise FitError(f"{deck or 'deck'}: {name} = {v} outside its plausible range {lo} .. {hi}")
    return v


def read_wrdata(path, names):
    """ngspice wrdata with wr_singlescale and wr_vecnames, read by model/waveform.py's
    read_wrdata. Returns (t, {name: array}); FitError on a missing file, a missing column, a short or garbled row,
    or time that does not increase."""
    try:
        t, w = waveform.read_wrdata(path, names)
    except waveform.CaptureError as e:
        raise FitError(str(e)) from e
    if np.any(np.diff(t) <= 0):
        raise FitError(f"{path}: time does not increase")
    return t, w


crossings = waveform.crossings      # times where v crosses level, linearly interpolated (model/waveform.py)


def pulse_from_wave(t, dq, dqst, dqsc, ck0, vdd, bit_t=PULSE_BIT_T, back=PULSE_BACK, dt=PULSE_DT, ui=UI,
                    max_delay=PULSE_MAX_DELAY, ck_period=PULSE_CK_PERIOD, upto=PULSE_SPAN[1]):
    """The pulse of benches/model_pulse.sp: (pulse_t0_s, pulse_dt_s, pulse_v, t_cross). The DQS pad crossing at the
    lone 1's leading boundary is the rising crossing of dqs_t - dqs_c nearest (within UI/2) the pulse's half-rise at
    the pad, and must come within max_delay of the bit's launch (the link's delay: the pulse's peak is looked for up
    to 2 UI after that); the pulse is sampled every dt from 1 UI before to PULSE_SPAN[1] UI after it, as
    dq(t) - dq(t - back(t)), back(t) = back + ck_period ceil((t - back - bit_t) / ck_period) when t - back is past
    bit_t (back otherwise): the baseline is dq before the lone 1's launch, settled low, at the same phase of the
    samplers' clocks (their periodic kickback on dq is taken out over the whole window, which outlasts back). The
    window follows the measured crossing; a record that ends before it fails, naming the end needed. upto: the
    window's end read here, in UI after the crossing (PULSE_SPAN[1], the whole window; the near record of
    pulse_from_runs: PULSE_SPLIT_UI + PULSE_OVERLAP_UI), the pulse returned on 1 UI before to upto UI after it."""
    def at(x):
        return np.interp(x, t, dq)

    def baseline(x):
        k = np.ceil(np.maximum(x - back - bit_t, 0.0) / ck_period)
        return at(x - back - k * ck_period)
    lo, hi = bit_t - 2 * ui, bit_t + max_delay + 2 * ui
    if t[0] > lo - back or t[-1] < hi:
        raise FitError(f"pulse run: the waveform ({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns) does not cover the pulse "
                       f"and its baseline ({(lo - back) * 1e9:.2f} to {hi * 1e9:.2f} ns)")
    sel = (t >= lo) & (t <= hi)
    p = dq[sel] - baseline(t[sel])
    peak = float(p.max())
    if peak < 0.02:
        raise FitError(f"pulse run: the pulse's peak is {peak * 1e3:.1f} mV at the pad: no pulse")
    half = crossings(t[sel], p, peak / 2, True)
    if half.size == 0:
        raise FitError("pulse run: the pulse never crosses its half height")
    x = crossings(t, dqst - dqsc, 0.0, True)
    x = x[np.abs(x - half[0]) < ui / 2]
    if x.size != 1:
        raise FitError(f"pulse run: {x.size} rising DQS pad crossings within half a UI of the pulse's rise")
    tx = float(x[0])
    if not 0 < tx - bit_t < max_delay:
        raise FitError(f"pulse run: DQS crossing {(tx - bit_t) * 1e12:.0f} ps after the bit's launch (at most "
                       f"{max_delay * 1e12:.0f} ps taken)")
    if not PULSE_SPAN[0] < upto <= PULSE_SPAN[1]:
        raise FitError(f"pulse run: the window read to {upto} UI, outside {PULSE_SPAN[0]} .. {PULSE_SPAN[1]} UI")
    n = int(round((upto - PULSE_SPAN[0]) * ui / dt)) + 1
    grid = tx + PULSE_SPAN[0] * ui + dt * np.arange(n)
    if grid[-1] > t[-1] or grid[0] - back < t[0]:
        raise FitError(f"pulse run: the waveform ends at {t[-1] * 1e9:.2f} ns, before the pulse's memory "
                       f"({grid[-1] * 1e9:.2f} ns: {upto} UI after the DQS crossing at "
                       f"{tx * 1e9:.2f} ns)")
    # the samplers' clocks must run over the baseline and the pulse
    ck = crossings(t, ck0, vdd / 2, True)
    ck = ck[(ck > grid[0] - back) & (ck < grid[-1])]
    if ck.size < int((grid[-1] - grid[0] + back) / 2e-9) - 1 or np.any(np.diff(ck) > 2.2e-9):
        raise FitError("pulse run: sampler 0's clock does not run over the pulse and its baseline")
    pv = at(grid) - baseline(grid)
    if upto == PULSE_SPAN[1]:
        _check_window_end(pv, peak, dt, ui)
    return PULSE_SPAN[0] * ui, dt, [float(v) for v in pv], tx


def _check_window_end(pv, peak, dt=PULSE_DT, ui=UI):
    tail = float(np.abs(np.asarray(pv)[-int(ui / dt):]).max())
    if tail > 0.1 * peak:
        raise FitError(f"pulse run: {tail * 1e3:.1f} mV left at the window's end: the pulse outlasts its window")


def far_pulse_from_wave(t, dq, t_cross, bit_t=PULSE_BIT_T, back=PULSE_BACK, dt=PULSE_DT, ui=UI,
                        ck_period=PULSE_CK_PERIOD):
    """The pulse of benches/model_pulse_far.sp on the whole window's grid (1 UI before to PULSE_SPAN[1] UI after
    t_cross, the DQS pad crossing of benches/model_pulse.sp: the two decks share the time axis), less its own
    baseline taken as pulse_from_wave takes it (dq at t - back(t), before the lone 1's launch; the far deck has no
    clocks, so it is dq settled low). FitError when the record does not cover the window and its baseline."""
    n = int(round((PULSE_SPAN[1] - PULSE_SPAN[0]) * ui / dt)) + 1
    grid = t_cross + PULSE_SPAN[0] * ui + dt * np.arange(n)
    if t.size < 2 or grid[-1] > t[-1] or grid[0] - back < t[0]:
        end = t[-1] * 1e9 if t.size else float("nan")
        raise FitError(f"far pulse run: the waveform ({end:.2f} ns at its end) does not cover the pulse's window "
                       f"and its baseline ({(grid[0] - back) * 1e9:.2f} to {grid[-1] * 1e9:.2f} ns)")
    k = np.ceil(np.maximum(grid - back - bit_t, 0.0) / ck_period)
    return np.interp(grid, t, dq) - np.interp(grid - back - k * ck_period, t, dq)


def stitch_pulse(near_v, far_v, dt=PULSE_DT, ui=UI, split_ui=PULSE_SPLIT_UI, overlap_ui=PULSE_OVERLAP_UI,
                 tol=PULSE_STITCH_TOL_V):
    """The pulse on the whole window (1 UI before to PULSE_SPAN[1] UI after the crossing, dt apart): near_v (from
    1 UI before the crossing, at least to split_ui + overlap_ui after it) before split_ui, far_v (the whole window)
    from split_ui on. Returns (pulse, the largest |near - far| over split_ui .. split_ui + overlap_ui). FitError when
    that exceeds tol (the two records do not describe the same link), or a record is too short."""
    near_v, far_v = np.asarray(near_v, float), np.asarray(far_v, float)
    n = int(round((PULSE_SPAN[1] - PULSE_SPAN[0]) * ui / dt)) + 1
    i0 = int(round((split_ui - PULSE_SPAN[0]) * ui / dt))
    i1 = int(round((split_ui + overlap_ui - PULSE_SPAN[0]) * ui / dt)) + 1
    if overlap_ui < 5:
        raise FitError(f"pulse stitch: an overlap of {overlap_ui} UI (at least 5 UI are compared)")
    if far_v.size != n:
        raise FitError(f"pulse stitch: the far record holds {far_v.size} points of the window's {n}")
    if near_v.size < i1:
        raise FitError(f"pulse stitch: the near record ends {(near_v.size - 1) * dt / ui + PULSE_SPAN[0]:.2f} UI "
                       f"after the crossing, before the overlap's end ({split_ui + overlap_ui} UI)")
    if not (np.all(np.isfinite(near_v[:i1])) and np.all(np.isfinite(far_v))):
        raise FitError("pulse stitch: a record is not finite")
    mismatch = float(np.abs(near_v[i0:i1] - far_v[i0:i1]).max())
    if mismatch > tol:
        raise FitError(f"pulse stitch: the near and far records differ by {mismatch * 1e3:.3f} mV from {split_ui} "
                       f"to {split_ui + overlap_ui} UI after the crossing, beyond {tol * 1e3:.3f} mV: the far deck "
                       "does not continue the near one")
    return np.concatenate([near_v[:i0], far_v[i0:]]), mismatch


def pulse_from_runs(near, far, vdd, **kw):
    """The pulse from benches/model_pulse.sp (near: t, dq, dqs_t, dqs_c, ck0) and benches/model_pulse_far.sp (far:
    t, dq): (pulse_t0_s, pulse_dt_s, pulse_v, t_cross, mismatch). The crossing and the pulse to
    PULSE_SPLIT_UI + PULSE_OVERLAP_UI come from the near record (pulse_from_wave), the rest from the far one
    (far_pulse_from_wave) on the same time axis, stitched at PULSE_SPLIT_UI (stitch_pulse, which fails when the
    two differ over the overlap); the window's end is checked on the result as pulse_from_wave checks it."""
    t0, dt, near_v, tx = pulse_from_wave(*near, vdd, upto=PULSE_SPLIT_UI + PULSE_OVERLAP_UI, **kw)
    far_v = far_pulse_from_wave(*far, tx, **{k: v for k, v in kw.items() if k in ("bit_t", "back", "ck_period")})
    pv, mismatch = stitch_pulse(near_v, far_v, dt)
    _check_window_end(pv, max(near_v), dt)
    return t0, dt, [float(v) for v in pv], tx, mismatch


def check_far_tail(pulse_t0_s, pulse_dt_s, pulse_v, low_v, high_v, ui=UI, limit=FAR_TAIL_MAX_V,
                   dc_tol=PULSE_DC_TOL):
    """The pulse's far tail (the sum of its cursors beyond the window, extrapolated from the window's last 40 UI as
    an exponential: model/pd_model.py far_tail_v, which the model charges as a lump) and the DC balance of the pulse
    (high_v - low_v less every cursor in the window and the far tail: what linear superposition misses of a long run
    of 1s), at instants 0 .. 1 UI in the bit on a 5 ps grid. Returns {"far_min", "far_max", "dc_min", "dc_max"} in V.
    FitError when the far tail exceeds limit (1 mV) in size anywhere (the window is too short for the channel's tail)
    or cannot be extrapolated (a tail that does not decay), or when the DC balance is off by more than dc_tol times
    the swing (a pulse or levels that do not belong together)."""
    inst = np.arange(0.0, ui, 5e-12)
    pv = np.asarray(pulse_v, float)
    if not np.all(np.isfinite(pv)):
        raise FitError("pulse run: the pulse is not finite")
    try:
        far = far_tail_v(pv, pulse_t0_s, pulse_dt_s, ui, inst)
    except ModelError as e:
        raise FitError(f"pulse run: {e}") from e
    swing = high_v - low_v
    dc = swing - window_sum_v(pv, pulse_t0_s, pulse_dt_s, ui, inst) - far
    out = {"far_min": float(far.min()), "far_max": float(far.max()), "dc_min": float(dc.min()),
           "dc_max": float(dc.max())}
    if max(abs(out["far_min"]), abs(out["far_max"])) > limit:
        raise FitError(f"pulse run: the far tail beyond the pulse's {PULSE_SPAN[1]} UI window is "
                       f"{out['far_min'] * 1e3:.3f} .. {out['far_max'] * 1e3:.3f} mV over the UI, beyond "
                       f"+-{limit * 1e3:.1f} mV: the window does not hold the pulse's memory")
    if max(abs(out["dc_min"]), abs(out["dc_max"])) > dc_tol * abs(swing):
        raise FitError(f"pulse run: the DC swing ({swing * 1e3:.2f} mV) less the pulse's cursors and far tail is "
                       f"{out['dc_min'] * 1e3:.2f} .. {out['dc_max'] * 1e3:.2f} mV over the UI, beyond "
                       f"{dc_tol * 100:.0f} % of the swing")
    return out


def noise_estimate(gain, cint_ff, temp_c):
    """Input-referred rms noise of a sampler, an estimate: each integrating node carries kT/C of reset noise and
    about as much again from the integration, the two nodes are independent, and the integrating gain refers their
    difference to the input: sqrt(2 x 2 kT / C) / |gain|."""
    if not (math.isfinite(gain) and abs(gain) > 0.1):
        raise FitError(f"noise estimate: integrating gain {gain} is not usable")
    if not (math.isfinite(cint_ff) and 1.0 < cint_ff < 500.0):
        raise FitError(f"noise estimate: integrating-node capacitance {cint_ff} fF is not plausible")
    if not (math.isfinite(temp_c) and -60 < temp_c < 200):
        raise FitError(f"noise estimate: temperature {temp_c} C is not plausible")
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(4 * kt / (cint_ff * 1e-15)) / abs(gain)


def parse_strobe(figs):
    """[64][4] strobe delays (s) from dly_c{code}_p{k}_ps; FitError when any is missing or implausible."""
    out = []
    for c in range(64):
        out.append([need(figs, f"dly_c{c}_p{k}_ps", 100.0, 10000.0, "benches/strobe_delay.sp") * 1e-12
                    for k in range(4)])
    check_strobe(out)
    return out


STROBE_DECK = "benches/model_strobe.sp"
STROBE_CODES = (0, 10, 21, 31, 32, 42, 53, 63)   # its windows' codes: for each half h (0, 32) h, h + 10, h + 21, h + 31
STROBE_TAPS = ("d8", "d12", "d14", "d15")        # the ends of the runs of bits 4, 3, 2 and 1 in dly_line
STROBE_PAIRS = {"r": (0, 2), "f": (1, 3)}       # the pins that a rising (falling) pad crossing's edge can make


def _junctions(c):
    """The junctions of two loaded runs in code c's bits 0..4: b for each pair of adjacent bits b, b + 1 both set
    (their runs of nodes meet)."""
    return [b for b in range(4) if (c >> b) & (c >> (b + 1)) & 1]


def strobe_from_taps(figs):
    """[64][4] strobe delays (s) from benches/model_strobe.sp (see its comment for the line's loads and the codes).

    Per edge sense s (r: a rising pad crossing, which makes ck0 or ck180; f: a falling one, ck90 or ck270) and per
    half h of the codes (bit 5 clear, h = 0; set, h = 32), the delay of code h + c (c = 0..31) is composed as

        T_s(h + c) = T_s(h) + sum_b w_b bit_b(c) + sum_{j in junctions(c)} J_j

    where junction j joins the loaded runs of bits j + 1 and j. Each measured edge's delay is cut at the taps into
    five segments: A = pad -> d8 (bit 4's run), B = d8 -> d12 (bit 3's), C = d12 -> d14 (bit 2's), E = d14 -> d15
    (bit 1's), F = d15 -> clock pin (bit 0's node, the output stage, div4ph, clkbuf). With dX(c) the change of
    segment X from code h: code h + 21 (bits 4, 2, 0) gives w4 = dA + dB, w2 = dC + dE, w0 = dF (each bit's run and
    the unloaded run after it, where its slower edge still costs time); code h + 10 (bits 3, 1) gives
    w3 = dA + dB + dC, w1 = dE + dF; code h + 31 (all five) gives each junction where its two runs meet, as what the
    segment gains beyond codes h + 21 and h + 10: with rX = dX(31) - dX(21) - dX(10), J_3 = rA + rB (bits 4 and 3;
    rA, upstream of every junction, is near 0), J_2 = rC, J_1 = rE, J_0 = rF. So the composition is exact at the
    eight measured codes.
    Pins: code 0 gives all four (dly_c0_p{k}_ps); a window's edge makes one pin of its pair (pin_c{code}_{s}), and its
    delay is referred to the pair's first pin by code 0's difference between the two (the pins of a pair differ after
    the line only). Delays in ps in the figures, s in the result. FitError when a figure is missing or implausible,
    when a pin is not one of its sense's pair, when an edge's taps are not in order along the line, when code 0's
    rising or falling edge disagrees with its pin's delay, or when the delay does not rise from one measured code to
    the next."""
    deck = STROBE_DECK
    off = [need(figs, f"dly_c0_p{k}_ps", 100.0, 10000.0, deck) for k in range(4)]
    seg = {}
    for c in STROBE_CODES:
        for s, pair in STROBE_PAIRS.items():
            pin = need(figs, f"pin_c{c}_{s}", -0.5, 3.5, deck)
            if pin not in (float(pair[0]), float(pair[1])):
                raise FitError(f"{deck}: pin_c{c}_{s} = {pin}: a {'rising' if s == 'r' else 'falling'} edge makes "
                               f"pin {pair[0]} or {pair[1]}")
            d = need(figs, f"dly_c{c}_{s}_ps", 100.0, 10000.0, deck)
            taps = [need(figs, f"tap_c{c}_{s}_{t}_ps", 0.0, 10000.0, deck) for t in STROBE_TAPS]
            if not (0.0 < taps[0] < taps[1] < taps[2] < taps[3] < d):
                raise FitError(f"{deck}: code {c}, edge {s}: the taps {taps} and the pin {d} ps are not in order "
                               "along the line")
            if c == 0 and abs(d - off[int(pin)]) > 0.01:
                raise FitError(f"{deck}: code 0, edge {s}: {d} ps to pin {int(pin)}, but dly_c0_p{int(pin)}_ps = "
                               f"{off[int(pin)]}")
            total = d - off[int(pin)] + off[pair[0]]       # as the pair's first pin
            seg[c, s] = [taps[0], taps[1] - taps[0], taps[2] - taps[1], taps[3] - taps[2], total - taps[3]]
    t = {s: [0.0] * 64 for s in STROBE_PAIRS}
    for s in STROBE_PAIRS:
        for a, b in zip(STROBE_CODES, STROBE_CODES[1:]):
            if sum(seg[b, s]) <= sum(seg[a, s]):
                raise FitError(f"{deck}: the delay ({s} edge) does not rise from code {a} to code {b}")
        for h in (0, 32):
            base = seg[h, s]
            da = [x - y for x, y in zip(seg[h + 21, s], base)]
            db = [x - y for x, y in zip(seg[h + 10, s], base)]
            r = [x - y - a - b for x, y, a, b in zip(seg[h + 31, s], base, da, db)]
            w = [da[4], db[3] + db[4], da[2] + da[3], db[0] + db[1] + db[2], da[0] + da[1]]   # bits 0..4
            jn = [r[4], r[3], r[2], r[0] + r[1]]                                              # junctions 0..3
            for c in range(32):
                t[s][h + c] = (sum(base) + sum(w[b] for b in range(5) if (c >> b) & 1)
                               + sum(jn[j] for j in _junctions(c)))
    out = [[0.0] * 4 for _ in range(64)]
    for s, pair in STROBE_PAIRS.items():
        for k in pair:
            for c in range(64):
                out[c][k] = (t[s][c] + off[k] - off[pair[0]]) * 1e-12
    check_strobe(out)
    return out


def check_strobe(out):
    a = np.array(out)
    if not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise FitError("strobe delays: non-positive or non-finite")
    if np.any(np.abs(a - a.mean(axis=1, keepdims=True)) > UI / 4):
        raise FitError("strobe delays: the four pins differ by more than a quarter UI (a pin's edge counted from "
                       "another crossing?)")


def parse_vref(figs):
    out = [need(figs, f"vref_c{c}_mv", 0.0, 1000.0, "benches/model_vref.sp") * 1e-3 for c in range(64)]
    check_vref(out)
    return out


def check_vref(out):
    if not np.all(np.isfinite(out)):
        raise FitError("vref: non-finite")


CM_CODES = (4, 8, 12, 20, 28, 36, 40, 44, 52)
CM_REF_CODE = 28     # the vref code of the lane's common mode, where model_taps.sp measures every DFE code and
                     # model_trim.sp the trims
CM_DFE_CODE = 4      # the DFE code at which model_taps.sp measures against the common mode


def _pair(figs, v, d):
    """(after a 1, after a 0) of benches/model_taps.sp's pair (vref code v, DFE code d), in V; FitError when missing
    or implausible (outside the deck's +-120 mV window)."""
    t1 = need(figs, f"tp_v{v}_d{d}_th1_mv", -120.0, 120.0, "benches/model_taps.sp") * 1e-3
    t0 = need(figs, f"tp_v{v}_d{d}_th0_mv", -120.0, 120.0, "benches/model_taps.sp") * 1e-3
    return t1, t0


def _thresholds(figs, v, d):
    """_pair, and the tap that it makes checked: DFE code 0 is the DFE off (no unit on), so its tap (the threshold
    after a 1 less the one after a 0) must be zero within TAP0_BOUND_V (model/budget.py, where the bound is
    justified); every other code's tap must be positive. FitError otherwise."""
    t1, t0 = _pair(figs, v, d)
    if d == 0:
        if abs(t1 - t0) > TAP0_BOUND_V:
            raise FitError(f"benches/model_taps.sp: at vref code {v}, DFE code 0 (the DFE off) has a tap of "
                           f"{(t1 - t0) * 1e3:.2f} mV, beyond +-{TAP0_BOUND_V * 1e3:.1f} mV")
    elif not t1 > t0:
        raise FitError(f"benches/model_taps.sp: at vref code {v}, DFE code {d}, the threshold after a 1 "
                       f"({t1 * 1e3:.2f} mV) is not above the one after a 0 ({t0 * 1e3:.2f} mV): no positive tap")
    return t1, t0


def parse_taps(figs):
    """dfe_tap_v [8]: the threshold after a 1 less the one after a 0 at each DFE code, at the lane's common mode
    (code 0, the DFE off: zero within TAP0_BOUND_V; codes 1..7 positive)."""
    return [t1 - t0 for t1, t0 in (_thresholds(figs, CM_REF_CODE, d) for d in range(8))]


def parse_mids(figs, trim_zero_v):
    """dfe_mid_v [8]: the mid-point of the thresholds after a 1 and after a 0 at each DFE code, at the lane's common
    mode, less trim_zero_v (trim_shift_v[16], the threshold with the DFE off)."""
    return [0.5 * (t1 + t0) - trim_zero_v for t1, t0 in (_thresholds(figs, CM_REF_CODE, d) for d in range(8))]


def parse_cm(figs, trim_zero_v):
    """(cm_tap_scale [64], cm_offset_v [64]) from benches/model_taps.sp's thresholds after a 1 and after a 0 at the
    vref codes CM_CODES, DFE code CM_DFE_CODE (trims at code 16):

        tap(c)          = th1(c) - th0(c),             mid(c) = (th1(c) + th0(c)) / 2 - trim_zero_v
        cm_tap_scale[c] = tap(c) / tap(CM_REF_CODE)
        cm_offset_v[c]  = mid(c) - mid(CM_REF_CODE) cm_tap_scale[c]

    trim_zero_v: trim_shift_v[16], the threshold at trim code 16 with the DFE off at the lane's common mode (what the
    model's threshold holds already); mid(CM_REF_CODE) is dfe_mid_v[CM_DFE_CODE], which the model scales with
    cm_tap_scale, so cm_offset_v holds what that scaling leaves. Codes between the measured ones are interpolated
    linearly, codes beyond them take the nearest measured value. FitError when a figure is missing or implausible, or a tap is not positive."""
    tap, mid = [], []
    for c in CM_CODES:
        t1, t0 = _thresholds(figs, c, CM_DFE_CODE)
        tap.append(t1 - t0)
        mid.append(0.5 * (t1 + t0))
    i = CM_CODES.index(CM_REF_CODE)
    g = np.asarray(tap) / tap[i]
    rest = np.asarray(mid) - trim_zero_v - (mid[i] - trim_zero_v) * g
    codes = np.arange(64)
    scale = np.interp(codes, CM_CODES, g)
    off = np.interp(codes, CM_CODES, rest)
    return [float(x) for x in scale], [float(x) for x in off]


TRIM_BIT_CODES = (0, 1, 2, 4, 8, 15, 16, 17, 18, 20, 24, 31)


def _part_figures(runs, names_of, deck, what):
    """The figures of a deck run in parts side by side: runs {part: figures}, names_of(part) the names that part
    prints. Each name is taken from its own part's run alone; a part missing, or a part's run that prints a name of
    another part (a deck that did not take its part's parameter), raises FitError. A name that its own run lacks is
    left out (the parsers' need() then names it)."""
    if sorted(runs) != sorted(names_of):
        raise FitError(f"{deck}: runs of {what} {sorted(runs)}, expected {sorted(names_of)}")
    out = {}
    for part, figs in runs.items():
        others = {n for q, names in names_of.items() if q != part for n in names}
        stray = sorted(n for n in figs if n in others)
        if stray:
            raise FitError(f"{deck}: the run of {what} {part} printed {stray[0]} (of another run): the deck did not "
                           f"take its {what} parameter")
        out.update({n: figs[n] for n in names_of[part] if n in figs})
    return out


def taps_figures(runs):
    """benches/model_taps.sp's figures from its two runs ({tapsets: figures}, TAPS_PARTS): tp_v{V}_d{D}_{vref,th1,
    th0}_mv of each pair from its own run (_part_figures)."""
    names = {k: [f"tp_v{v}_d{d}_{q}_mv" for v, d in pairs for q in ("vref", "th1", "th0")]
             for k, pairs in TAPS_PARTS.items()}
    return _part_figures(runs, names, TAPS_DECK, "tapsets")


def trim_figures(runs):
    """benches/model_trim.sp's figures from its two runs ({trimside: figures}, TRIM_SIDES): trim_c{code}_mv of each
    side's codes from its own run (_part_figures)."""
    names = {k: [f"trim_c{c}_mv" for c in codes] for k, codes in TRIM_SIDES.items()}
    return _part_figures(runs, names, TRIM_DECK, "trimside")


def merge_race_signs(runs):
    """benches/sampler_race.sp's fit form from its two runs side by side ({racesign: figures}, RACE_SIGNS: the 1
    after a 1, the 0 after a 0), as the deck's combined run prints it: dt_od{name}_ps the larger of the two signs'
    dt{sign}_od{name}_ps, tap_fall_ps the larger of tap_fall1_ps and tap_fall0_ps, table_trim (both runs' the same).
    FitError when a run is missing or is not of its sign (race_sign), a figure is missing, not finite or implausible,
    the two runs' table_trim differ, or the two signs' regeneration (the time from 1 mV to 0.1 mV) differs by more
    than RACE_REGEN_TOL of either (the latch is the same for both: a 0.1 mV decision that the step control did not
    resolve), as the combined run checks it."""
    if sorted(runs) != sorted(RACE_SIGNS):
        raise FitError(f"{RACE_DECK}: runs of signs {sorted(runs)}, expected {sorted(RACE_SIGNS)}")
    t, fall, trim = {}, {}, {}
    for sg, figs in runs.items():
        got = need(figs, "race_sign", 0.0, 1.0, RACE_DECK)
        if got != sg:
            raise FitError(f"{RACE_DECK}: the run of sign {sg} printed race_sign = {got:g}")
        t[sg] = [need(figs, f"dt{sg}_od{n}_ps", 20.0, 2000.0, RACE_DECK) for n in RACE_OD_NAMES]
        if any(b >= a for a, b in zip(t[sg], t[sg][1:])):
            raise FitError(f"{RACE_DECK}: the decision times of sign {sg} ({t[sg]} ps at {RACE_OD_MV} mV) do not fall "
                           "with the overdrive")
        fall[sg] = need(figs, f"tap_fall{sg}_ps", 5.0, 1000.0, RACE_DECK)
        trim[sg] = need(figs, "table_trim", -15.0, 15.0, RACE_DECK)
    if trim[1] != trim[0]:
        raise FitError(f"{RACE_DECK}: the two signs' tables at trim {trim[1]:g} and {trim[0]:g}")
    g1, g0 = t[1][0] - t[1][1], t[0][0] - t[0][1]
    if abs(g1 - g0) > RACE_REGEN_TOL * g1 or abs(g1 - g0) > RACE_REGEN_TOL * g0:
        raise FitError(f"{RACE_DECK}: the 1's and the 0's time from 1 to 0.1 mV differ by over "
                       f"{RACE_REGEN_TOL * 100:.0f} % ({g1:.2f} / {g0:.2f} ps): the table is not usable")
    out = {f"dt_od{n}_ps": max(t[1][i], t[0][i]) for i, n in enumerate(RACE_OD_NAMES)}
    out["tap_fall_ps"] = max(fall[1], fall[0])
    out["table_trim"] = trim[1]
    return out


def parse_trim(figs):
    """[32] thresholds (V) composed from benches/model_trim.sp's twelve codes (trim_c{code}_mv at 0, 1, 2, 4, 8, 15
    and 16, 17, 18, 20, 24, 31). On each side of the sign (base code b = 0 or 16) each magnitude bit adds its own
    varactors, so

        th(b + m) = th(b) + s_b sum_j bit_j(m) (th(b + 2^j) - th(b)),   s_b = (th(b + 15) - th(b)) / sum_j (th(b + 2^j) - th(b))

    (the bits' own weights, scaled so that magnitude 15 is the measured one). Against all 32 codes measured at tt the
    composed thresholds were within 0.84 mV (0.70 mV on the negative side), under half a trim step. FitError when a
    figure is missing or implausible, or a bit's weight has the wrong sign (the negative side lowers the threshold,
    the positive side raises it: interfaces section 3)."""
    th = {c: need(figs, f"trim_c{c}_mv", -45.0, 45.0, "benches/model_trim.sp") * 1e-3 for c in TRIM_BIT_CODES}
    out = [0.0] * 32
    for b, sign in ((0, -1.0), (16, 1.0)):
        w = [th[b + (1 << j)] - th[b] for j in range(4)]
        if any(sign * x <= 0 for x in w):
            raise FitError(f"benches/model_trim.sp: a trim bit on the {'negative' if b == 0 else 'positive'} side "
                           "moves the threshold the wrong way: " + ", ".join(f"{x * 1e3:.2f} mV" for x in w))
        scale = (th[b + 15] - th[b]) / sum(w)
        for m in range(16):
            out[b + m] = th[b] + scale * sum(w[j] for j in range(4) if (m >> j) & 1)
    return out


def parse_race(figs):
    """(race_overdrive_v, race_t50_s, tap_rise_s) from benches/sampler_race.sp's figures in its fit form (deck
    parameter racefit = 1, RACE_FIT_PARAMS: trim s = +15 alone): dt_od{name}_ps at the overdrives RACE_OD_MV (the
    deciding sampler's clk pin at 50 % to the latest of the next sampler's enabled tap gates at 50 %, the larger of
    the two signs, at trim s = +15: table_trim must be RACE_FIT_TRIM), and tap_fall_ps (the largest 90-10 % fall of
    those gates in the two 20 mV runs at s = +15), which the model takes as its tap's 10-90 % rise. FitError when a
    figure is missing, not finite or implausible, when the table is at another trim end, or when the decision time
    grows with the overdrive (a larger overdrive must decide no later: a table that rises is a stale or swapped
    figure)."""
    trim = need(figs, "table_trim", -15.0, 15.0, RACE_DECK)
    if trim != RACE_FIT_TRIM:
        raise FitError(f"{RACE_DECK}: the table at trim {trim:g}, not at the fit form's {RACE_FIT_TRIM}")
    t50 = [need(figs, f"dt_od{n}_ps", 20.0, 2000.0, RACE_DECK) * 1e-12 for n in RACE_OD_NAMES]
    for (ma, ta), (mb, tb) in zip(zip(RACE_OD_MV, t50), zip(RACE_OD_MV[1:], t50[1:])):
        if tb > ta:
            raise FitError(f"{RACE_DECK}: the decision time at {mb:g} mV ({tb * 1e12:.1f} ps) is later than at "
                           f"{ma:g} mV ({ta * 1e12:.1f} ps): it must not grow with the overdrive")
    rise = need(figs, "tap_fall_ps", 5.0, 1000.0, RACE_DECK) * 1e-12
    return [m * 1e-3 for m in RACE_OD_MV], t50, rise


def parse_aperture(figs, temp_c):
    ap = need(figs, "aperture_ps", -300.0, 300.0, "benches/model_aperture.sp") * 1e-12
    gain = need(figs, "noise_gain", deck="benches/model_aperture.sp")
    cint = need(figs, "noise_cint_ff", deck="benches/model_aperture.sp")
    return ap, noise_estimate(gain, cint, temp_c), gain, cint


def parse_levels(figs):
    hi = need(figs, "pad_high_mv", 50.0, 1000.0, "benches/model_levels.sp") * 1e-3
    lo = need(figs, "pad_low_mv", -100.0, 200.0, "benches/model_levels.sp") * 1e-3
    if hi <= lo:
        raise FitError("model_levels: the high level is not above the low level")
    return lo, hi


# ------------------------------------------------------------------------------------------ the fit

RACE_PLACEHOLDER = {"race_overdrive_v": [m * 1e-3 for m in RACE_OD_MV], "race_t50_s": [1e-12] * len(RACE_OD_MV),
                    "tap_rise_s": 1e-12}   # for the memoryless model alone (race=False never reads them)


def run_cpu_text(runner, name):
    """The CPU seconds of one fit run for its progress line ("871 CPU s"), from the runner's `cpu` (the Runner's
    user + system seconds of that ngspice run); "CPU s not recorded" when the runner keeps none for it (a stand-in
    runner), never a zero."""
    cpu = getattr(runner, "cpu", None)
    c = cpu.get(name) if isinstance(cpu, dict) else None
    if not isinstance(c, (int, float)) or not math.isfinite(c):
        return "CPU s not recorded"
    return f"{c:.0f} CPU s"


def predict_trained_vref(p, src=None):
    """The vref code that the logic's training will find, predicted before the race table is measured: section 6's
    centre rule on the memoryless model's margin map (LaneModel(race=False), which never reads the race table; a
    placeholder table stands in for validation) at the budget's DFE code (model/budget.py, itself on the memoryless
    model) and the trims that calibration finds on the model. Returns (vref code, DFE code). The training's centre
    is the race-aware model's on PRBS7, which the race moves only where taps are late; the stage records both codes
    (race_vref_code, vref_code). FitError when the partial parameters do not make a model, a sampler fails
    calibration or the map has no pass."""
    srcs = dict(p.get("sources", {}) if src is None else src, **{k: "placeholder" for k in RACE_PLACEHOLDER})
    q = dict(p, sources=srcs, **RACE_PLACEHOLDER)
    try:
        q = validate(q)
        dfe = budget_dfe_code(q)
        m = LaneModel(q, race=False)
        tr = m.expected_trims()
        if any(t is None for t in tr):
            raise FitError(f"race table's vref: a sampler fails calibration on the model ({tr})")
        v, _ = m.centre(m.margin_map(dfe, tr))
    except ModelError as e:
        raise FitError(f"race table's vref: {e}") from e
    return int(v), int(dfe)


def fit(runner, temp_c, corner, parallel=PARALLEL_RUNS):
    """Every parameter of interfaces section 4 at this corner (see the module's docstring); returns the validated
    parameter dict. temp_c: the corner's temperature (the noise estimate's kT)."""
    if corner not in FIT_CORNERS:
        raise FitError(f"fit: corner {corner!r}, expected one of {FIT_CORNERS}")
    inputs = inputs_digest()      # the tree as the fit starts (model/inputs.py), recorded with the parameters
    taps = ({"taps_b": ("model_fit_taps_b", TAPS_DECK, {"tapsets": 2}),
             "taps_a": ("model_fit_taps_a", TAPS_DECK, {"tapsets": 1})} if TAPS_SPLIT else
            {"taps": ("model_fit_taps", TAPS_DECK, None)})
    jobs = dict(taps, **{  # longest first (the taps' bisections, the pulse's near part, the trim's two sides, the
                           # strobe path's stepped transient); the race deck's two signs after them (below)
        "pulse": ("model_fit_pulse", "benches/model_pulse.sp", None),
        "trim_n": ("model_fit_trim_n", TRIM_DECK, {"trimside": 1}),
        "trim_p": ("model_fit_trim_p", TRIM_DECK, {"trimside": 2}),
        "strobe": ("model_fit_strobe", "benches/model_strobe.sp", None),
        "aperture": ("model_fit_aperture", "benches/model_aperture.sp", None),
        "vref": ("model_fit_vref", "benches/model_vref.sp", None),
        "pulse_far": ("model_fit_pulse_far", "benches/model_pulse_far.sp", None),
        "levels": ("model_fit_levels", "benches/model_levels.sp", None),
    })
    race_jobs = {sg: (f"model_fit_race_s{sg}", RACE_DECK) for sg in RACE_SIGNS}
    n_runs = len(jobs) + len(race_jobs)
    print(f"fit: {n_runs} block runs at {corner} ({', '.join(j[0] for j in jobs.values())}, at most {parallel} at "
          f"once; then {' and '.join(n for n, _ in race_jobs.values())} side by side at the vref code that the "
          "others predict for the training), each simulated here", file=sys.stderr, flush=True)
    done = []

    def one(name, deck, params=None):
        out = runner.run_bench_deck(name, deck) if params is None else runner.run_bench_deck(name, deck,
                                                                                           params=params)
        done.append(name)
        print(f"fit: {name} done ({len(done)} of {n_runs}), {run_cpu_text(runner, name)}", file=sys.stderr,
              flush=True)
        return out

    with ThreadPoolExecutor(max_workers=parallel) as ex:
        fut = {k: ex.submit(one, *j) for k, j in jobs.items()}
        figs = {k: f.result() for k, f in fut.items()}
    if TAPS_SPLIT:
        figs["taps"] = taps_figures({1: figs.pop("taps_a"), 2: figs.pop("taps_b")})
    figs["trim"] = trim_figures({1: figs.pop("trim_n"), 2: figs.pop("trim_p")})
    src = {}
    p = {"schema": SCHEMA, "corner": corner, "ui_s": UI}
    src["ui_s"] = "specification: 2 Gb/s"
    p["low_v"], p["high_v"] = parse_levels(figs["levels"])
    src["low_v"] = src["high_v"] = "benches/model_levels.sp (op): pad_low_mv, pad_high_mv"
    t, w = read_wrdata(os.path.join(runner.folder, jobs["pulse"][0], "pulse.txt"),
                       ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(ck0)"])
    tf, wf = read_wrdata(os.path.join(runner.folder, jobs["pulse_far"][0], "pulse.txt"), ["v(dq)"])
    p["pulse_t0_s"], p["pulse_dt_s"], p["pulse_v"], _, stitch = pulse_from_runs(
        (t, w["v(dq)"], w["v(dqs_t)"], w["v(dqs_c)"], w["v(ck0)"]), (tf, wf["v(dq)"]), runner.vdd)
    tail = check_far_tail(p["pulse_t0_s"], p["pulse_dt_s"], p["pulse_v"], p["low_v"], p["high_v"])
    src["pulse_t0_s"] = src["pulse_dt_s"] = src["pulse_v"] = (
        "benches/model_pulse.sp (tran, the links into the receiver's input: odt, four clocked samplers, route): dq "
        "less dq before the lone 1's launch at the same phase of the samplers' clocks, 1 UI before to "
        f"{PULSE_SPLIT_UI} UI after the DQS pad crossing at the bit's leading boundary; benches/model_pulse_far.sp "
        f"(tran, the DQ link with its odt and route alone) from there to 240 UI, within "
        f"{PULSE_STITCH_TOL_V * 1e3:g} mV of the near record from {PULSE_SPLIT_UI} to "
        f"{PULSE_SPLIT_UI + PULSE_OVERLAP_UI} UI (model/fit.py pulse_from_runs); its far tail beyond the window "
        "(extrapolated) within +-1 mV (model/fit.py check_far_tail)")
    p["vref_v"] = parse_vref(figs["vref"])
    src["vref_v"] = "benches/model_vref.sp (op at each code, the ladder alone): vref_c{code}_mv"
    p["dfe_tap_v"] = parse_taps(figs["taps"])
    src["dfe_tap_v"] = ("benches/model_taps.sp (tran bisections, four samplers, each its own DFE code, at vref code "
                        "28" + ("; its run of sets 1 and 2, tapsets = 1" if TAPS_SPLIT else "") +
                        "): tp_v28_d{code}_th1_mv less tp_v28_d{code}_th0_mv")
    p["trim_shift_v"] = parse_trim(figs["trim"])
    src["trim_shift_v"] = ("benches/model_trim.sp (tran bisections at twelve codes, each side of the sign its own run, "
                           "trimside = 1 and 2): trim_c{code}_mv, the other codes composed from the bits' weights "
                           "(model/fit.py parse_trim)")
    p["dfe_mid_v"] = parse_mids(figs["taps"], p["trim_shift_v"][16])
    src["dfe_mid_v"] = ("benches/model_taps.sp (the same bisections): the mid-point of tp_v28_d{code}_th1_mv and "
                        "tp_v28_d{code}_th0_mv, less trim_shift_v[16] (model/fit.py parse_mids)")
    p["cm_tap_scale"], p["cm_offset_v"] = parse_cm(figs["taps"], p["trim_shift_v"][16])
    src["cm_tap_scale"] = src["cm_offset_v"] = (
        "benches/model_taps.sp (tran bisections, four samplers each on its own vref, DFE code 4, at nine vref "
        "codes" + (": code 28 from its run of sets 1 and 2, tapsets = 1, the others from its run of sets 3 and 4, "
                   "tapsets = 2" if TAPS_SPLIT else "") +
        "): tp_v{code}_d4_th1_mv, tp_v{code}_d4_th0_mv, the other codes interpolated (model/fit.py parse_cm)")
    p["offset_v"] = [0.0] * 4
    src["offset_v"] = "0: the lane's four samplers are the same cell without mismatch (systematic offset in trim_shift_v)"
    p["aperture_s"], p["noise_vrms"], gain, cint = parse_aperture(figs["aperture"], temp_c)
    src["aperture_s"] = "benches/model_aperture.sp (tran bisection of a data step against the clock): aperture_ps"
    src["noise_vrms"] = (f"estimate, sqrt(4 kT / C) / gain at {temp_c} C from benches/model_aperture.sp: integrating "
                         f"gain {gain:.3f}, integrating-node capacitance {cint:.2f} fF (model/fit.py noise_estimate)")
    p["jitter_rms_s"] = JITTER_RMS_S
    src["jitter_rms_s"] = JITTER_SOURCE
    p["strobe_delay_s"] = strobe_from_taps(figs["strobe"])
    src["strobe_delay_s"] = ("benches/model_strobe.sp (tran, 8 of the 64 codes stepped in one transient, a rising and a "
                             "falling edge each, timed at the pins and at four taps of the line): dly_c0_p{k}_ps, "
                             "dly_c{code}_{r,f}_ps, tap_c{code}_{r,f}_d{8,12,14,15}_ps; all 64 codes composed from "
                             "the bits' weights and their junctions (model/fit.py strobe_from_taps)")
    # the race table at the vref that the training will find (its common mode sets the sampler's decision time):
    # predicted from the memoryless model, which needs no race table, so there is no loop
    race_vcode, race_dfe = predict_trained_vref(p, src)
    with ThreadPoolExecutor(max_workers=max(1, min(parallel, len(race_jobs)))) as ex:
        fut = {sg: ex.submit(one, n, d, dict(RACE_FIT_PARAMS, vcode=race_vcode, racesign=sg))
               for sg, (n, d) in race_jobs.items()}
        race_runs = {sg: f.result() for sg, f in fut.items()}
    figs["race"] = merge_race_signs(race_runs)
    p["race_overdrive_v"], p["race_t50_s"], p["tap_rise_s"] = parse_race(figs["race"])
    src["race_overdrive_v"] = src["race_t50_s"] = src["tap_rise_s"] = (
        f"{RACE_DECK} (tran, its fit form racefit = 1: the samplers' array on real phases at the deck's DFE code, the "
        f"table at trim s = +15, each overdrive from the threshold in force, vref at code {race_vcode}: the centre "
        "that the memoryless model predicts for the training, model/fit.py predict_trained_vref; the 1 and the 0 "
        "each its own run, racesign = 1 and 0): dt{1,0}_od{0p1,1,5,20,50}_ps, tap_fall{1,0}_ps, the larger of the "
        "two signs (model/fit.py merge_race_signs, parse_race)")
    p["sources"] = src
    p["inputs"] = inputs
    p["figures"] = {"noise_gain": gain, "noise_cint_ff": cint, "temp_c": temp_c,
                    "race_vref_code": float(race_vcode), "race_predicted_dfe_code": float(race_dfe),
                    "pulse_stitch_mismatch_mv": stitch * 1e3,
                    "far_tail_min_mv": tail["far_min"] * 1e3, "far_tail_max_mv": tail["far_max"] * 1e3,
                    "pulse_dc_error_min_mv": tail["dc_min"] * 1e3, "pulse_dc_error_max_mv": tail["dc_max"] * 1e3}
    # fit_cpu_s: the CPU seconds of this fit's runs (each simulated by this fit)
    cpu = getattr(runner, "cpu", None)
    names = [j[0] for j in jobs.values()] + [n for n, _ in race_jobs.values()]
    if isinstance(cpu, dict) and all(n in cpu for n in names):
        p["figures"]["fit_cpu_s"] = float(sum(cpu[n] for n in names))
    return validate(p)
