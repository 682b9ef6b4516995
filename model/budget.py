"""The DFE tap budget (docs/dfe-budget.md) applied on the model.

dfe_code(params, dly_code=None) -> int

    h1      = the pulse's first post-cursor at the sampling instant: the mean over the four samplers of
              p(s_k + UI), s_k the model's sampling instant of sampler k at delay code dly_code (model.pd_model);
    dly     = dly_code, or, when it is None, the model's own centre: section 6's centre rule applied to the pass map
              of the memoryless model with no DFE tap at the trims that calibration finds on the model (the model's
              form of the budget's "phase of the widest opening of the link without DFE");
    code    = the DFE code whose tap (dfe_tap_v, feedback 1 less feedback 0) is nearest h1; a tie takes the lower.

Raises ModelError when h1 is not positive (this DFE cancels a positive h1 only), when the taps fail check_taps,
when a sampler fails calibration on the model, or when the no-DFE map has no pass.

check_taps(taps): code 0 is the DFE off (no unit on, cells/sampler.sch), so its measured tap is zero within the
measurement's resolution: |tap0| <= TAP0_BOUND_V. Codes 1..7 must be positive (a negative tap is the wrong sign for
a positive h1) and rise strictly with the code.

TAP0_BOUND_V = 2 mV, from the bisections' resolution and the residual seen. A tap is the difference of two bisected
thresholds (after a 1, after a 0), each known to within half its last bracket, so a tap is known to within one
bracket: 0.47 mV in benches/model_taps.sp (the fit's taps, 9 steps over +-120 mV), 0.59 mV in benches/sampler_dfe.sp
at 9 steps over +-150 mV, 0.073 mV in its first bisection at 12 steps. At 0.073 mV the schematic's code-0 tap is
-0.66 / -0.95 / -0.51 mV at tt / ss / ff (benches/sampler_dfe.sp): with no unit on, the threshold after a 1 still
differs from the one after a 0 by that much (what the two patterns leave on vref and in the array), and at 0.59 mV
the same taps read -1.2 / -1.2 / -0.6 mV (cells/sampler.sch's figures). The bound holds the largest residual (0.95 mV) and the fit's bracket (0.47 mV) with 0.6 mV to
spare, and is a ninth of the smallest one-unit tap (17.1 mV, code 1 at ss): a code 0 with a unit left on is refused.
"""

import numpy as np

from model.params import ModelError, validate
from model.pd_model import LaneModel


TAP0_BOUND_V = 2e-3


def check_taps(taps):
    """The taps of codes 0..7 (V): |tap0| <= TAP0_BOUND_V, taps 1..7 positive and strictly rising; ModelError
    otherwise. Returns them as an array."""
    taps = np.asarray(taps, float)
    shown = ", ".join(f"{t * 1e3:.2f}" for t in taps)
    if taps.shape != (8,) or not np.all(np.isfinite(taps)):
        raise ModelError(f"DFE taps: eight finite values expected ({shown} mV)")
    if abs(taps[0]) > TAP0_BOUND_V:
        raise ModelError(f"DFE code 0 is the DFE off, but its tap is {taps[0] * 1e3:.2f} mV (bound "
                         f"{TAP0_BOUND_V * 1e3:.1f} mV): {shown} mV")
    if np.any(taps[1:] <= 0):
        raise ModelError("DFE taps of the wrong sign: the taps of codes 1..7 must be positive to cancel a positive "
                         f"h1 ({shown} mV)")
    if np.any(np.diff(taps[1:]) <= 0):
        raise ModelError(f"DFE taps do not rise strictly with the code from 1 to 7 ({shown} mV)")
    return taps


def sampling_code(params):
    """The model's own delay centre with no DFE (memoryless model, tap 0, trims from calibration on the model)."""
    m = LaneModel(params, race=False)
    trims = m.expected_trims()
    if any(t is None for t in trims):
        raise ModelError(f"budget: a sampler fails offset calibration on the model ({trims})")
    pmap = m.margin_map(0, trims, tap=0.0)
    if not pmap.any():
        raise ModelError("budget: the eye without DFE is closed at every vref and delay code on the model")
    return m.centre(pmap)[1]


def h1_at(params, dly_code):
    m = LaneModel(params, race=False)
    s, _ = m.instants(dly_code)
    return float(np.mean(m.pulse(s + m.ui)))


def dfe_code(params, dly_code=None):
    """The budget's DFE code on the model (see the module's docstring)."""
    p = validate(params)
    taps = np.asarray(p["dfe_tap_v"], float)
    if dly_code is None:
        dly_code = sampling_code(p)
    h1 = h1_at(p, dly_code)
    if not h1 > 0:
        raise ModelError(f"budget: h1 = {h1 * 1e3:.2f} mV at delay code {dly_code}: not positive")
    check_taps(taps)
    err = np.abs(taps - h1)
    return int(np.flatnonzero(err == err.min())[0])
