"""Parameters of Igmara's lane model: load, validate.

A parameter set is one JSON object (schema "igmara-model-params/2"), SI units throughout (V, s):

    schema            "igmara-model-params/2"
    corner            "tt" | "ss" | "ff" (the signed corners) | "sf" | "fs" (the kit's skewed sections, make
                      strobe-corners) | "synthetic"
    sources           {field: "what made it (bench or deck, analysis)"}, one entry for every numeric field
    ui_s              5e-10
    low_v, high_v     DC levels at the samplers' dq input (driver low / high)
    pulse_t0_s        time of pulse_v[0], from the DQS pad crossing at the pulse bit's leading boundary
    pulse_dt_s        sample spacing of pulse_v
    pulse_v           single-bit pulse response at the samplers' dq input, above low_v (a lone 1 in 0s), covering
                      at least 1 UI before to 8 UI after the bit
    vref_v            [64] vref per code
    dfe_tap_v         [8] input-referred threshold shift, feedback 1 less feedback 0, per DFE code
    trim_shift_v      [32] input-referred threshold shift per 5-bit trim code (16 x trim4 + magnitude)
    offset_v          [4] raw threshold offsets of samplers 0..3 at trim s = 0
    dfe_mid_v         [8] per DFE code, the shift of the mid-point of the thresholds after a 1 and after a 0 (the
                      DFE current's common-mode effect), at the common mode where dfe_tap_v was measured, against
                      the threshold that trim_shift_v holds (measured with the DFE off)
    cm_tap_scale      [64] the DFE tap (and dfe_mid_v) at each vref code (the samplers' input common mode) as a
                      multiple of its value at the common mode where dfe_tap_v was measured (positive)
    cm_offset_v       [64] the rest of the threshold's shift at each vref code in operation: what the DFE's
                      scaled mid-point shift leaves
    noise_vrms        input-referred rms noise of a sampler
    jitter_rms_s      rms random jitter at the sampling instant
    aperture_s        effective sampling instant after the clock pin's 50 % rising crossing (signed)
    race_overdrive_v  [n] ascending input overdrives (n >= 2), from the threshold in force
    race_t50_s        [n] the deciding sampler's clock pin at 50 % (rising) to its tap at the next sampler at 50 %,
                      at each overdrive: the latest of the next sampler's enabled DFE gates (ga_k, gb_k) at 50 % of
                      their swing; it does not grow with the overdrive
    tap_rise_s        10-90 % rise of the tap at the next sampler (the gates' 90-10 % fall)
    strobe_delay_s    [64][4] per delay code, per sampler k, the DQS pad crossing to sampler k's clock pin (whole)

Optional fields (kept, checked when present): generated_by (string), notes (string), figures (object), inputs
({"sha256": 64 hex digits, "files": count}: the digest of the fit's input files, model/inputs.py).

load_params(path) reads and validates a file; validate(obj) checks a dict and returns a normalised copy (lists of
floats). Anything missing, of the wrong length or shape, non-finite, of the wrong sign where a sign is physical
(ui_s, pulse_dt_s, noise, jitter, tap rise, race times, overdrives, cm_tap_scale), not ascending (race_overdrive_v),
rising (race_t50_s against the overdrive: a larger overdrive decides no later), or an unknown schema or corner
raises ModelError. Nothing is ever filled in with a default.
"""

import json
import math

SCHEMA = "igmara-model-params/2"
CORNERS = ("tt", "ss", "ff", "sf", "fs", "synthetic")
N_VREF, N_DFE, N_TRIM, N_SAMPLERS, N_DLY = 64, 8, 32, 4, 64

SCALARS = ("ui_s", "low_v", "high_v", "pulse_t0_s", "pulse_dt_s", "noise_vrms", "jitter_rms_s", "aperture_s",
           "tap_rise_s")
VECTORS = {"vref_v": N_VREF, "dfe_tap_v": N_DFE, "trim_shift_v": N_TRIM, "offset_v": N_SAMPLERS,
           "dfe_mid_v": N_DFE, "cm_tap_scale": N_VREF, "cm_offset_v": N_VREF}
POSITIVE = ("ui_s", "pulse_dt_s", "tap_rise_s")
NON_NEGATIVE = ("noise_vrms", "jitter_rms_s")
NUMERIC = SCALARS + tuple(VECTORS) + ("pulse_v", "race_overdrive_v", "race_t50_s", "strobe_delay_s")
OPTIONAL = ("generated_by", "notes", "figures", "inputs")


class ModelError(Exception):
    """A parameter set or a model query that the model cannot answer."""


def _num(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ModelError(f"{name}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise ModelError(f"{name}: not finite ({x!r})")
    return x


def _vec(name, x, n=None, min_len=1):
    if not isinstance(x, list):
        raise ModelError(f"{name}: not a list")
    if n is not None and len(x) != n:
        raise ModelError(f"{name}: {len(x)} values, {n} expected")
    if len(x) < min_len:
        raise ModelError(f"{name}: {len(x)} values, at least {min_len} expected")
    return [_num(f"{name}[{i}]", v) for i, v in enumerate(x)]


def validate(obj):
    """Check a parameter dict (interfaces section 4) and return a normalised copy; raise ModelError."""
    if not isinstance(obj, dict):
        raise ModelError("parameters: not a JSON object")
    if obj.get("schema") != SCHEMA:
        raise ModelError(f"schema: {obj.get('schema')!r}, expected {SCHEMA!r}")
    if obj.get("corner") not in CORNERS:
        raise ModelError(f"corner: {obj.get('corner')!r}, expected one of {CORNERS}")
    known = set(NUMERIC) | {"schema", "corner", "sources"} | set(OPTIONAL)
    extra = sorted(set(obj) - known)
    if extra:
        raise ModelError(f"unknown fields: {', '.join(extra)}")
    out = {"schema": SCHEMA, "corner": obj["corner"]}
    src = obj.get("sources")
    if not isinstance(src, dict):
        raise ModelError("sources: missing or not an object")
    missing = [k for k in NUMERIC if k not in obj]
    if missing:
        raise ModelError(f"missing fields: {', '.join(missing)}")
    nosrc = [k for k in NUMERIC if not isinstance(src.get(k), str) or not src.get(k).strip()]
    if nosrc:
        raise ModelError(f"sources: no source given for {', '.join(nosrc)}")
    out["sources"] = {k: str(v) for k, v in src.items()}
    for k in SCALARS:
        out[k] = _num(k, obj[k])
    for k in POSITIVE:
        if out[k] <= 0:
            raise ModelError(f"{k}: must be positive ({out[k]!r})")
    for k in NON_NEGATIVE:
        if out[k] < 0:
            raise ModelError(f"{k}: must not be negative ({out[k]!r})")
    if out["high_v"] <= out["low_v"]:
        raise ModelError("high_v must lie above low_v")
    for k, n in VECTORS.items():
        out[k] = _vec(k, obj[k], n)
    if any(x <= 0 for x in out["cm_tap_scale"]):
        raise ModelError("cm_tap_scale: every value must be positive")
    out["pulse_v"] = _vec("pulse_v", obj["pulse_v"], min_len=2)
    ui, dt, t0 = out["ui_s"], out["pulse_dt_s"], out["pulse_t0_s"]
    t_end = t0 + dt * (len(out["pulse_v"]) - 1)
    if t0 > -ui + 1e-15:
        raise ModelError(f"pulse_v starts at {t0 * 1e12:.1f} ps: it must cover at least 1 UI before the bit")
    if t_end < 9 * ui - 1e-15:
        raise ModelError(f"pulse_v ends at {t_end * 1e12:.1f} ps: it must cover at least 8 UI after the bit")
    od = _vec("race_overdrive_v", obj["race_overdrive_v"], min_len=2)
    t50 = _vec("race_t50_s", obj["race_t50_s"], n=len(od))
    if od[0] <= 0 or any(b <= a for a, b in zip(od, od[1:])):
        raise ModelError("race_overdrive_v: must be positive and strictly ascending")
    if any(t <= 0 for t in t50):
        raise ModelError("race_t50_s: must be positive")
    if any(b > a for a, b in zip(t50, t50[1:])):
        raise ModelError("race_t50_s: must not grow with the overdrive (a larger overdrive decides no later)")
    out["race_overdrive_v"], out["race_t50_s"] = od, t50
    sd = obj["strobe_delay_s"]
    if not isinstance(sd, list) or len(sd) != N_DLY:
        raise ModelError(f"strobe_delay_s: {len(sd) if isinstance(sd, list) else 'no'} rows, {N_DLY} expected")
    out["strobe_delay_s"] = [_vec(f"strobe_delay_s[{c}]", row, N_SAMPLERS) for c, row in enumerate(sd)]
    if "generated_by" in obj:
        if not isinstance(obj["generated_by"], str):
            raise ModelError("generated_by: not a string")
        out["generated_by"] = obj["generated_by"]
    if "notes" in obj:
        out["notes"] = str(obj["notes"])
    if "figures" in obj:
        if not isinstance(obj["figures"], dict):
            raise ModelError("figures: not an object")
        out["figures"] = dict(obj["figures"])
    if "inputs" in obj:
        inp = obj["inputs"]
        if (not isinstance(inp, dict) or set(inp) != {"sha256", "files"} or not isinstance(inp["sha256"], str)
                or len(inp["sha256"]) != 64 or any(c not in "0123456789abcdef" for c in inp["sha256"])
                or isinstance(inp["files"], bool) or not isinstance(inp["files"], int) or inp["files"] <= 0):
            raise ModelError(f"inputs: {inp!r} is not {{'sha256': 64 hex digits, 'files': a positive count}}")
        out["inputs"] = dict(inp)
    return out


def load_params(path):
    """Read and validate a parameter file (JSON); raise ModelError on any fault, a missing file included."""
    try:
        with open(path) as f:
            obj = json.load(f)
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: not JSON: {e}") from e
    return validate(obj)


def dump_params(params, path):
    """Validate and write a parameter set."""
    p = validate(params)
    with open(path, "w") as f:
        json.dump(p, f, indent=1)
        f.write("\n")
    return path


def main(argv=None):
    """python -m model.params SRC DST GENERATED_BY: validate SRC, add generated_by, write DST (make model-params)."""
    import sys
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 3:
        print("usage: python -m model.params SRC DST GENERATED_BY", file=sys.stderr)
        return 2
    try:
        p = load_params(a[0])
        p["generated_by"] = a[2]
        dump_params(p, a[1])
    except ModelError as e:
        print(f"model.params: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
