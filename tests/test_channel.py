"""The channel model's pulse response in transient against an inverse FFT of its own S21.

fixture/channel.sp is an RLGC ladder plus a lossless T line. Its transient (ngspice tran) and its
frequency response (ngspice .ac) must describe the same linear system: a 500 ps pulse of 10 ps
edges from a 50 ohm source into the channel, loaded by 50 ohm, is simulated in transient, and the
same pulse is pushed through the .ac transfer function V(out)/V(source) (S21/2) by an inverse FFT.
The cursors of the two pulse responses at the transient's peak and 1 UI (500 ps) before and
1, 2, 3 UI after it must agree within 0.5 % of the main cursor (about 1.8 mV of 357 mV); the
peak times within 2 ps. ngspice runs in a temporary folder; a missing ngspice or a garbled output
file fails the test.
"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "fixture" / "channel.sp"

UI = 500e-12
# trapezoid pulse: PULSE(0 1 TD TR TR PW), 50 % width PW + TR = 500 ps
TD, TR, PW = 1e-9, 10e-12, 490e-12
DF, NF = 25e6, 2000          # .ac grid: 25 MHz .. 50 GHz, a 40 ns window
TSTOP, TSTEP = 12e-9, 0.5e-12
TOL_REL_H0 = 0.005
TOL_PEAK_S = 2e-12

DECK = f"""channel pulse response and S21
.include {CHANNEL}
vsrc src 0 dc 0 ac 1 pulse(0 1 {TD} {TR} {TR} {PW} 1)
rsrc src in 50
xch in out channel
rload out 0 50
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TSTEP}
wrdata tran.txt v(out)
ac lin {NF} {DF} {DF * NF}
wrdata ac.txt v(out)
ac lin 1 1 1
wrdata dc.txt v(out)
.endc
.end
"""


def run_ngspice(deck, workdir, exe="ngspice"):
    """Run a deck in batch mode in workdir; fail if ngspice is missing or exits non-zero."""
    path = shutil.which(exe)
    if path is None:
        raise RuntimeError("%s not found on PATH" % exe)
    workdir = Path(workdir)
    (workdir / "deck.sp").write_text(deck)
    res = subprocess.run([path, "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "ngspice.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise RuntimeError("ngspice exited with %d" % res.returncode)
    return res.stdout


def read_table(path, ncols, min_rows):
    """Read an ngspice wrdata file of ncols numbers a row; raise ValueError on anything else."""
    rows = []
    for ln, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != ncols:
            raise ValueError("%s line %d: %d fields, expected %d" % (path, ln, len(fields), ncols))
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise ValueError("%s line %d: not a number" % (path, ln)) from None
        if not all(math.isfinite(v) for v in vals):
            raise ValueError("%s line %d: not finite" % (path, ln))
        rows.append(vals)
    if len(rows) < min_rows:
        raise ValueError("%s: %d rows, expected at least %d" % (path, len(rows), min_rows))
    return np.array(rows)


def pulse_through(h0, freqs, h, td=TD, tr=TR, pw=PW, pad=8):
    """Time response of the trapezoid pulse through H by an inverse FFT.

    h0: H at DC; freqs: the uniform grid df, 2df, .. K df; h: H there. Returns (t, y) over one
    window 1/df with a step 1/(2 pad K df): the spectrum is zero-padded above K df, which
    interpolates the band-limited response between its samples.
    """
    freqs = np.asarray(freqs, float)
    k = len(freqs)
    df = freqs[0]
    if not np.allclose(freqs, df * np.arange(1, k + 1), rtol=1e-9, atol=0):
        raise ValueError("the frequency grid is not df, 2 df, ..")
    f = np.concatenate([[0.0], freqs])
    hh = np.concatenate([[h0], np.asarray(h, complex)])
    w = pw + tr
    tc = td + tr + pw / 2
    spec = w * np.sinc(f * w) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * tc)
    n = 2 * k * pad
    y = np.fft.irfft(hh * spec, n=n) * n * df
    t = np.arange(n) / (n * df)
    return t, y


def peak_time(t, y):
    """Time of the maximum, refined by the vertex of a parabola through the three top samples."""
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        raise ValueError("peak at the edge of the record")
    a, b, c = y[i - 1], y[i], y[i + 1]
    den = a - 2 * b + c
    return t[i] + (0.5 * (a - c) / den if den != 0 else 0.0) * (t[i + 1] - t[i])


def cursors(t, y, tpeak, ks=(-1, 0, 1, 2, 3)):
    return np.array([np.interp(tpeak + kk * UI, t, y) for kk in ks])


def _simulate(tmp_path):
    run_ngspice(DECK, tmp_path)
    tr = read_table(tmp_path / "tran.txt", 2, int(0.9 * TSTOP / TSTEP))
    ac = read_table(tmp_path / "ac.txt", 3, NF)
    dc = read_table(tmp_path / "dc.txt", 3, 1)
    return tr, ac, dc


def test_pulse_response_matches_fft_of_s21(tmp_path):
    tr, ac, dc = _simulate(tmp_path)
    t, v = tr[:, 0], tr[:, 1]
    assert np.all(np.diff(t) > 0)
    tpeak = peak_time(t, v)
    tf, yf = pulse_through(dc[0, 1] + 1j * dc[0, 2], ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    c_tran = cursors(t, v, tpeak)
    c_fft = cursors(tf, yf, tpeak)
    h0 = c_tran[1]
    # the comparison is of a real, lossy pulse: main cursor well below the 0.5 V of a lossless
    # matched line and a first post-cursor of several per cent
    assert 0.25 < h0 < 0.45
    assert c_tran[2] > 0.02
    assert np.max(np.abs(c_tran - c_fft)) < TOL_REL_H0 * h0, (c_tran, c_fft)
    sel = tf < TSTOP
    tpeak_fft = peak_time(tf[sel], yf[sel])
    assert abs(tpeak_fft - tpeak) < TOL_PEAK_S


def test_fft_pulse_known_answer():
    # H = 0.5 exp(-j 2 pi f tau): the pulse comes out at half height, tau later, not earlier
    tau = 300e-12
    f = DF * np.arange(1, NF + 1)
    t, y = pulse_through(0.5, f, 0.5 * np.exp(-2j * np.pi * f * tau))
    centre = TD + TR + PW / 2 + tau
    assert np.interp(centre, t, y) == pytest.approx(0.5, abs=0.005)
    assert abs(np.interp(centre + UI, t, y)) < 0.005
    assert abs(np.interp(centre - UI, t, y)) < 0.005
    # 50 % crossings 250 ps either side of the centre
    assert np.interp(centre - 250e-12, t, y) == pytest.approx(0.25, abs=0.01)
    assert np.interp(centre + 250e-12, t, y) == pytest.approx(0.25, abs=0.01)


def test_fft_rejects_a_non_uniform_grid():
    f = np.logspace(7, 10, 10)
    with pytest.raises(ValueError):
        pulse_through(0.5, f, np.ones(10))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_ngspice(DECK, tmp_path, exe="ngspice-not-installed")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        run_ngspice(DECK, tmp_path)


def test_garbled_output_fails(tmp_path):
    p = tmp_path / "ac.txt"
    cases = [
        "",                                              # empty
        " 1e6 0.5 0.1\n 2e6 0.5\n",                      # a short row
        " 1e6 0.5 0.1\n 2e6 0.5 abc\n",                  # not a number
        " 1e6 0.5 0.1\n 2e6 nan 0.1\n",                  # not finite
        "Error: no such vector\n",                       # ngspice's message instead of data
    ]
    for text in cases:
        p.write_text(text)
        with pytest.raises(ValueError):
            read_table(p, 3, 2)
    p.write_text(" 1e6 0.5 0.1\n")                      # too few rows
    with pytest.raises(ValueError):
        read_table(p, 3, 2)
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "missing.txt", 3, 1)


def test_failed_run_fails(tmp_path):
    bad = DECK.replace("xch in out channel", "xch in out no_such_channel")
    with pytest.raises((RuntimeError, FileNotFoundError, ValueError)):
        run_ngspice(bad, tmp_path)
        read_table(tmp_path / "tran.txt", 2, 10)
