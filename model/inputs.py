"""The fit's inputs and their digest: a parameter set records the digest of the files that made it, so that a
committed set (model/params/tt.json) can be checked against the tree (tests/test_fit_inputs.py).

The inputs are every file whose text reaches the fit's simulations or its arithmetic: the fit's decks, the bench
fixtures and the level above the cells that the decks include, the cells' schematics and symbols (their netlists),
the drawn sampler's script (its extraction), the runner that writes and runs each deck, the fit itself and the
model's modules that its arithmetic uses (the pulse's reading and its far tail, the parameters' validation, and the
memoryless model with the DFE budget that choose the race deck's vref code: model/fit.py predict_trained_vref), and the
sign-off configuration's parts that reach a simulation: the corners (the locked limits file, whole) and, of
signoff/igmara.toml, its [spice] options, its [[cell]] entries (which cells, extracted or not) and its include. The
digest is SHA-256 over each file's path (relative to the repository's root, sorted) and the SHA-256 of its text; of
signoff/igmara.toml, of those parts as canonical JSON (its comments record runs and costs, its benches' time
bounds and fault entries change no fit).
"""

import glob
import hashlib
import json
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_INPUTS = ("benches/model_*.sp", "benches/sampler_race.sp", "fixture/*.sp", "spice/igmara_rx.sp",
              "cells/*.sch", "cells/*.sym", "layout/sampler.tcl", "lane/runner.py", "model/fit.py",
              "model/pd_model.py", "model/budget.py", "model/runs.py", "model/params.py", "model/waveform.py",
              "signoff/igmara.toml", "signoff/igmara.limits.toml")


CONFIG_PARTS = {"igmara.toml": ("include", "spice", "cell")}   # the configuration's keys that reach a simulation


def config_parts(data, rel):
    """The parts of a sign-off configuration that reach a simulation, as canonical JSON bytes."""
    try:
        cfg = tomllib.loads(data.decode())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise InputsError(f"fit input {rel}: not TOML ({e})") from e
    keys = CONFIG_PARTS[os.path.basename(rel)]
    return json.dumps({k: cfg.get(k) for k in keys}, sort_keys=True).encode()


class InputsError(Exception):
    """An input pattern that matches no file, or a file that can't be read."""


def input_files(root=ROOT, patterns=FIT_INPUTS):
    """The inputs' paths relative to root, sorted; every pattern must match at least one file."""
    out = set()
    for pat in patterns:
        hits = [p for p in glob.glob(os.path.join(root, pat)) if os.path.isfile(p)]
        if not hits:
            raise InputsError(f"fit input {pat}: no file in {root}")
        out.update(os.path.relpath(p, root) for p in hits)
    return sorted(out)


def inputs_digest(root=ROOT, patterns=FIT_INPUTS):
    """{"sha256": digest, "files": count} of the inputs under root."""
    files = input_files(root, patterns)
    h = hashlib.sha256()
    for rel in files:
        try:
            with open(os.path.join(root, rel), "rb") as f:
                data = f.read()
        except OSError as e:
            raise InputsError(f"fit input {rel}: {e}") from e
        if os.path.basename(rel) in CONFIG_PARTS:
            data = config_parts(data, rel)
        h.update(f"{rel}\n{hashlib.sha256(data).hexdigest()}\n".encode())
    return {"sha256": h.hexdigest(), "files": len(files)}
