"""The DFE tap budget (docs/dfe-budget.md) applied on the model.

dfe_code(params, dly_code=None) -> int

    h1      = the pulse's first post-cursor at the sampling instant: the mean over the four samplers of
              p(s_k + UI), s_k the model's sampling instant of sampler k at delay code dly_code (model.pd_model);
    dly     = dly_code, or, when it is None, the model's own centre: section 6's centre rule applied to the pass map
              of the memoryless model with no DFE tap at the trims that calibration finds on the model (the model's
              form of the budget's "phase of the widest opening of the link without DFE");
    code    = the DFE code whose tap (dfe_tap_v, feedback 1 less feedback 0) is nearest h1; a tie takes the lower.

Raises ModelError when h1 is not positive (this DFE cancels a positive h1 only), when a tap is not positive (the
wrong sign for a positive h1), when the taps do not rise strictly with the code, when a sampler fails calibration on
the model, or when the no-DFE map has no pass.
"""

import numpy as np

from model.params import ModelError, validate
from model.pd_model import LaneModel


def check_taps(taps):
    taps = np.asarray(taps, float)
    if np.any(taps <= 0):
        raise ModelError("DFE taps of the wrong sign: every tap must be positive to cancel a positive h1 "
                         f"({', '.join(f'{t * 1e3:.1f}' for t in taps)} mV)")
    if np.any(np.diff(taps) <= 0):
        raise ModelError("DFE taps do not rise with the code "
                         f"({', '.join(f'{t * 1e3:.1f}' for t in taps)} mV)")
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
