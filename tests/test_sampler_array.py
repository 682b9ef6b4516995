"""The samplers' array fixture (fixture/sampler_array.sp) that benches/sampler_dfe.sp, benches/sampler_race.sp and
benches/model_taps.sp include: its vref network's known DC level, output resistance and capacitance (ngspice on the
fixture with the kit's MIM capacitor replaced by a known 1 pF, since the tests load no kit), its clock phases and
latch wiring as written, and that the three decks take this text from the fixture and write none of it out again."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "fixture", "sampler_array.sp")
DECKS = ("benches/sampler_dfe.sp", "benches/sampler_race.sp", "benches/model_taps.sp")


def _subckt(text, name):
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise AssertionError(f"no .subckt {name} in the fixture")
    return m.group(1)


def _vref_run(tmp_path, code, vddq, fixture=FIXTURE):
    """op and ac of sa_vref at ladder code `code`: its output level, and its output admittance at 1 MHz with the MIM
    stand-in (1 pF each). Returns (v_out, r_out, c_out) in V, ohm, F."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    deck = f"""* sa_vref known answer
.param vddq = {vddq}
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1 MF=1
c1 a b 1p
.ends
.include {fixture}
x1 out sa_vref code={code}
iin 0 out dc 0 ac 1
.control
set numdgt=12
op
let v0 = v(out)
print v0
alter iin dc = 1e-6
op
let v1 = v(out)
print v1
ac lin 1 1meg 1meg
let y = 1 / v(out)
let c = imag(y) / (2 * pi * 1e6)
print c
.endc
.end
"""
    (tmp_path / "v.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", "v.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = res.stdout + res.stderr
    vals = {}
    for name in ("v0", "v1", "c"):
        m = re.search(r"^\s*" + name + r"\s*=\s*([-+0-9.eE]+)", log, re.M)
        if res.returncode != 0 or not m:
            raise RuntimeError(f"ngspice on sa_vref: no {name} ({res.returncode}): {log[-1500:]}")
        vals[name] = float(m.group(1))
    return vals["v0"], (vals["v1"] - vals["v0"]) / 1e-6, vals["c"]


@pytest.mark.parametrize("code, vddq", [(28, 0.6), (4, 0.57), (52, 0.63)])
def test_vref_network_known(tmp_path, code, vddq):
    v, r, c = _vref_run(tmp_path, code, vddq)
    # the string's tap vddq (6 + code) / 115 behind 129.5 (6 + code) (109 - code) / 115 ohm and 2 kohm of switches
    assert v * 1e3 == pytest.approx(vddq * (6 + code) / 115 * 1e3, abs=1e-4)
    assert r == pytest.approx(129.5 * (6 + code) * (109 - code) / 115 + 2000, abs=0.5)
    # four decap devices (1 pF each here) and the 25 fF route (the ladder holds no wire load of its own)
    assert c * 1e15 == pytest.approx(4025.0, abs=0.5)


def test_vref_network_missing_fixture_fails(tmp_path):
    with pytest.raises(RuntimeError):
        _vref_run(tmp_path, 28, 0.6, fixture=str(tmp_path / "no_such_fixture.sp"))


def test_clock_phases_and_latches_as_written():
    text = open(FIXTURE).read()
    clk = _subckt(text, "sa_clocks")
    src = {m.group(1): m.group(2).split() for m in re.finditer(r"^(vc\d+)\s+\S+\s+0\s+pulse\((.*)\)", clk, re.M)}
    # ph0 and ph90 rise at 0.4 and 0.9 ns, ph180 and ph270 are their complements; period 2 ns, 50 ps edges
    assert src["vc0"] == ["0", "{vdd}", "0.4n", "50p", "50p", "950p", "2n"]
    assert src["vc90"] == ["0", "{vdd}", "0.9n", "50p", "50p", "950p", "2n"]
    assert src["vc180"] == ["{vdd}", "0", "0.4n", "50p", "50p", "950p", "2n"]
    assert src["vc270"] == ["{vdd}", "0", "0.9n", "50p", "50p", "950p", "2n"]
    drv = dict(re.findall(r"^xd(\d+)\s+s(\d+)i\s+p\1\s+vdd\s+ckdrv", clk, re.M))
    assert drv == {"0": "0", "90": "90", "180": "180", "270": "270"}
    buf = re.findall(r"^xcb\d\s+vdd\s+0\s+p(\d+)\s+ck(\d+)\s+clkbuf", clk, re.M)
    assert sorted(buf) == [("0", "0"), ("180", "180"), ("270", "270"), ("90", "90")]
    assert len(re.findall(r"^Cw_p\d+\s+p\d+\s+0\s+5f", clk, re.M)) == 4
    lat = _subckt(text, "sa_latches")
    assert re.findall(r"^xr(\d)\s+vdd\s+0\s+o(\d)p\s+o(\d)n\s+q(\d)\s+qb(\d)\s+srlatch", lat, re.M) == \
        [(str(k),) * 5 for k in range(4)]
    assert len(re.findall(r"^Cw_o\d[pn]\s+o\d[pn]\s+0\s+5f", lat, re.M)) == 8


@pytest.mark.parametrize("deck", DECKS)
def test_decks_take_the_array_from_the_fixture(deck):
    text = open(os.path.join(ROOT, deck)).read()
    body = "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))
    assert re.search(r"^\.include fixture/sampler_array\.sp$", body, re.M)
    assert re.search(r"^xclk ck0 ck90 ck180 ck270 vdd sa_clocks$", body, re.M)
    assert re.search(r"^xlat o0p o0n o1p o1n o2p o2n o3p o3n vdd sa_latches$", body, re.M)
    assert re.search(r"^x\w+ vref\d? sa_vref code=\{\w+\}$", body, re.M)
    # none of the fixture's text written out again in the deck
    assert not re.search(r"^\.subckt\s+(ckdrv|ckload|qload)\b", body, re.M | re.I)
    assert not re.search(r"\b(clkbuf|srlatch|qload|ckload|ckdrv)\s*$", body, re.M)
    assert not re.search(r"sky130_fd_pr__cap_mim_m3_1", body)
