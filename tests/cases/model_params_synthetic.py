"""Writes tests/cases/model_params_synthetic.json (run: .venv/bin/python tests/cases/model_params_synthetic.py).

A plausible synthetic parameter set for the model's tests, with a pulse of known cursors: the pulse is piecewise
linear through knots at (m + 1/2) UI after the bit's leading boundary, m = -1 .. 8, with the values CURSORS below
(0 V at -1 UI and from 4.5 UI on), sampled every 5 ps from -1 UI to 9 UI, so that at the instant 0.5 UI (delay
code 0: 730 ps strobe delay + 20 ps aperture - 1 UI) the cursors are exactly CURSORS. Every other field is a round
number near the schematic's figures (docs/notes/sampler.md): DFE taps with code 0 the DFE off (0) and code 3 = h1,
2 mV trim steps, unequal raw offsets, a race table of t50 against overdrive at benches/sampler_race.sp's overdrives
(0.1, 1, 5, 20, 50 mV), a 10 ps-a-code strobe delay, and a sampler whose tap and
threshold do not move with the common mode or the DFE code (cm_tap_scale 1, cm_offset_v 0, dfe_mid_v 0: the tests
vary them).
"""
import json
import os

UI = 500e-12
DT = 5e-12
CURSORS = {-1: 0.005, 0: 0.200, 1: 0.060, 2: 0.020, 3: 0.008}


def pulse():
    knots = [(-UI, 0.0)] + [((m + 0.5) * UI, CURSORS.get(m, 0.0)) for m in range(-1, 9)] + [(9 * UI, 0.0)]
    n = int(round(10 * UI / DT)) + 1
    out = []
    for i in range(n):
        t = -UI + i * DT
        for (ta, va), (tb, vb) in zip(knots, knots[1:]):
            if ta - 1e-18 <= t <= tb + 1e-18:
                out.append(round(va + (vb - va) * (t - ta) / (tb - ta), 12))
                break
    return out


def params():
    p = {
        "schema": "igmara-model-params/2",
        "corner": "synthetic",
        "ui_s": UI,
        "low_v": 0.020,
        "high_v": 0.020 + sum(CURSORS.values()),
        "pulse_t0_s": -UI,
        "pulse_dt_s": DT,
        "pulse_v": pulse(),
        "vref_v": [round(0.6 * (0.05 + 0.55 * c / 63), 9) for c in range(64)],
        "dfe_tap_v": [0.0, 0.020, 0.040, 0.060, 0.080, 0.100, 0.115, 0.130],
        "trim_shift_v": [round(-0.002 * c, 6) for c in range(16)] + [round(0.002 * s, 6) for s in range(16)],
        "offset_v": [0.003, -0.005, 0.0, 0.011],
        "dfe_mid_v": [0.0] * 8,
        "cm_tap_scale": [1.0] * 64,
        "cm_offset_v": [0.0] * 64,
        "noise_vrms": 0.001,
        "jitter_rms_s": 5e-12,
        "aperture_s": 20e-12,
        "race_overdrive_v": [0.0001, 0.001, 0.005, 0.02, 0.05],
        "race_t50_s": [400e-12, 330e-12, 280e-12, 250e-12, 235e-12],
        "tap_rise_s": 70e-12,
        "strobe_delay_s": [[round(730e-12 + 10e-12 * c, 15)] * 4 for c in range(64)],
    }
    p["sources"] = {k: "synthetic: tests/cases/model_params_synthetic.py" for k in p
                    if k not in ("schema", "corner")}
    p["generated_by"] = "tests/cases/model_params_synthetic.py (synthetic test input, no simulation)"
    return p


if __name__ == "__main__":
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_params_synthetic.json")
    with open(out, "w") as f:
        json.dump(params(), f, indent=1)
        f.write("\n")
    print(out)
