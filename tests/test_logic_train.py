"""rtl/bench/train.py's contract (interfaces section 7) on a training that must fail: calibration can't succeed
(one sampler's raw offset a whole trim span away), so train() raises and the command exits non-zero with no OUT.json.
The nominal training itself is the logic bench's nominal_training case (rtl/bench/run.py)."""

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRAIN = os.path.join(ROOT, "rtl", "bench", "train.py")
SYNTH = os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json")


def failing_params(tmp_path):
    p = json.load(open(SYNTH))
    span = max(p["trim_shift_v"]) - min(p["trim_shift_v"])
    p["offset_v"] = [0.0, -span, 0.0, 0.0]
    path = tmp_path / "params_cal_fails.json"
    path.write_text(json.dumps(p))
    return str(path)


def test_train_reports_a_failed_calibration(tmp_path):
    params = failing_params(tmp_path)
    out = tmp_path / "out.json"
    p = subprocess.run([sys.executable, TRAIN, "--params", params, "--dfe", "3", "--out", str(out),
                        "--dir", str(tmp_path / "run")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0
    assert not out.exists()
    assert "training failed" in p.stderr and "'cal_fail': 2" in p.stderr, p.stderr[-2000:]


def test_train_refuses_bad_arguments(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("igmara_logic_train_test", TRAIN)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    with pytest.raises(mod.TrainError):
        mod.train(str(tmp_path / "missing.json"), 3, str(tmp_path))
    for bad in (8, -1, 2.0, True, "3"):
        with pytest.raises(mod.TrainError):
            mod.train(SYNTH, bad, str(tmp_path))


@pytest.mark.parametrize("args,env", [(["--params", "model/params/tt.json"], {}), (["--dfe", "2"], {}),
                                      ([], {"IGMARA_WCLK_PHASE": "900"})])
def test_bench_development_switches_refused_under_signoff(tmp_path, args, env):
    """rtl/bench/run.py under signoff ($SIGNOFF_DIR set) refuses --params, --dfe and IGMARA_WCLK_PHASE before it
    builds anything."""
    e = {k: v for k, v in os.environ.items() if k != "IGMARA_WCLK_PHASE"}
    e.update(env, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "rtl", "bench", "run.py")] + args, env=e,
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "refused under signoff" in p.stderr
    assert "failures =" not in p.stdout and not os.listdir(tmp_path)


def test_wclk_phase_refused_in_the_cocotb_build_under_signoff(tmp_path, monkeypatch):
    """The same switch reaches run_cocotb from train.py (the model stage's training): refused there too."""
    sys.path.insert(0, os.path.join(ROOT, "rtl", "bench"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("igmara_run_refuse", os.path.join(ROOT, "rtl", "bench", "run.py"))
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("IGMARA_WCLK_PHASE", "900")
    with pytest.raises(run.BenchError, match="refused under signoff"):
        run.run_cocotb(str(tmp_path), os.path.join(ROOT, "model", "params", "tt.json"), 2, "train")
