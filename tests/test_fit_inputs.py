"""model/inputs.py: the digest of the fit's inputs, and the committed typical parameters against the tree."""
import os

import pytest

from model.inputs import FIT_INPUTS, InputsError, input_files, inputs_digest
from model.params import ModelError, load_params, validate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _tree(tmp_path, files):
    for rel, text in files.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return str(tmp_path)


def test_digest_known_answer_and_each_change(tmp_path):
    pats = ("a/*.sp", "b.txt")
    root = _tree(tmp_path, {"a/x.sp": "x\n", "a/y.sp": "y\n", "b.txt": "b\n", "a/z.txt": "not an input\n"})
    assert input_files(root, pats) == ["a/x.sp", "a/y.sp", "b.txt"]
    d = inputs_digest(root, pats)
    # sha256 over "path\nsha256(text)\n" for each file in path order (computed by hand with hashlib)
    import hashlib
    h = hashlib.sha256()
    for rel, text in (("a/x.sp", b"x\n"), ("a/y.sp", b"y\n"), ("b.txt", b"b\n")):
        h.update(f"{rel}\n{hashlib.sha256(text).hexdigest()}\n".encode())
    assert d == {"sha256": h.hexdigest(), "files": 3}
    (tmp_path / "a" / "z.txt").write_text("changed\n")          # not an input: the same digest
    assert inputs_digest(root, pats) == d
    (tmp_path / "a" / "y.sp").write_text("y \n")                # one byte more in an input
    assert inputs_digest(root, pats)["sha256"] != d["sha256"]
    (tmp_path / "a" / "y.sp").write_text("y\n")
    (tmp_path / "a" / "w.sp").write_text("w\n")                 # a new input file
    assert inputs_digest(root, pats)["files"] == 4


def test_configuration_counts_its_spice_options_and_cells_only(tmp_path):
    cfg = ('include = "l.toml"\n# cost: 100 s\n[spice]\noptions = "klu"\n[[cell]]\nname = "sampler"\n'
           'parasitics = "c"\n[[bench]]\nname = "odt"\nminutes = 25\n')
    root = _tree(tmp_path, {"igmara.toml": cfg, "c.sp": "* a comment\n"})
    d = inputs_digest(root, ("*.toml",))
    _tree(tmp_path, {"igmara.toml": cfg.replace("# cost: 100 s", "# cost: 90 s").replace("minutes = 25", "minutes = 75")})
    assert inputs_digest(root, ("*.toml",)) == d             # a comment and a bench's bound: the same digest
    for a, b in (('options = "klu"', 'options = ""'), ('parasitics = "c"', 'parasitics = "rc"'),
                 ('name = "sampler"', 'name = "nokit"'), ('include = "l.toml"', 'include = "m.toml"')):
        _tree(tmp_path, {"igmara.toml": cfg.replace(a, b)})
        assert inputs_digest(root, ("*.toml",))["sha256"] != d["sha256"], b
    _tree(tmp_path, {"igmara.toml": "[spice\n"})
    with pytest.raises(InputsError):
        inputs_digest(root, ("*.toml",))                      # a garbled configuration fails
    d2 = inputs_digest(root, ("*.sp",))
    _tree(tmp_path, {"c.sp": "* another comment\n"})
    assert inputs_digest(root, ("*.sp",))["sha256"] != d2["sha256"]      # a deck counts whole


def test_two_files_swapped_change_the_digest(tmp_path):
    root = _tree(tmp_path, {"a.sp": "1\n", "b.sp": "2\n"})
    d = inputs_digest(root, ("*.sp",))
    _tree(tmp_path, {"a.sp": "2\n", "b.sp": "1\n"})
    assert inputs_digest(root, ("*.sp",))["sha256"] != d["sha256"]


def test_a_pattern_with_no_file_fails(tmp_path):
    root = _tree(tmp_path, {"a.sp": "1\n"})
    with pytest.raises(InputsError):
        inputs_digest(root, ("*.sp", "nokit/*.lib"))


def test_params_inputs_field_checked():
    p = load_params(os.path.join(ROOT, "model", "params", "tt.json"))
    for bad in ({"sha256": "abc", "files": 3}, {"sha256": "g" * 64, "files": 3}, {"sha256": "a" * 64, "files": 0},
                {"sha256": "a" * 64}, "a" * 64):
        with pytest.raises(ModelError):
            validate(dict(p, inputs=bad))
    assert validate(dict(p, inputs={"sha256": "a" * 64, "files": 2}))["inputs"]["files"] == 2


def test_committed_typical_parameters_match_the_tree():
    """model/params/tt.json was fitted on the tree as it is: regenerate it (make model-params) whenever an input of
    the fit changes."""
    p = load_params(os.path.join(ROOT, "model", "params", "tt.json"))
    assert "inputs" in p, "model/params/tt.json records no digest of its fit's inputs"
    now = inputs_digest(ROOT, FIT_INPUTS)
    assert p["inputs"] == now, (f"model/params/tt.json was fitted on other inputs ({p['inputs']}) than the tree's "
                                f"({now}): make model-params")


def test_the_fit_s_own_arithmetic_is_an_input():
    # the fit reads the pulse (model/waveform.py), extrapolates its far tail (model/pd_model.py) and chooses the race
    # deck's vref code on the memoryless model with the DFE budget (model/pd_model.py, model/budget.py,
    # model/runs.py), validating on model/params.py: each is an input of the digest
    files = input_files(ROOT, FIT_INPUTS)
    for rel in ("model/fit.py", "model/pd_model.py", "model/budget.py", "model/runs.py", "model/params.py",
                "model/waveform.py", "benches/model_pulse.sp", "benches/sampler_race.sp"):
        assert rel in files, rel
