#!/usr/bin/env python3
"""Bench `lane`: PRBS7 at 2 Gb/s from the DRAM driver through channel and pads into the Igmara receiver, on
transistors, at one corner; the captured words are compared bit by bit with those sent.

Run by signoff as a command bench (every leaf cell in its `cell` list): it reads $SIGNOFF_HEADER (the corner's
models and parameters) and $SIGNOFF_NETLIST (the cells' netlists), works in $SIGNOFF_DIR, and includes the levels
above the cells (spice/igmara_rx.sp) and the bench models (fixture/) in its own decks.

Steps, each an ngspice run at this corner:
 1. codes, by short searches on transistor benches at this same corner (first cut: the logic's training on the
    model replaces them later):
    - Vref: the DQ pad's high and low levels (the link into the odt cell, DC), then the vref_ladder code nearest
      their mid level (DC sweep of all 64 codes);
    - timing centre: a short PRBS7 run of the link alone into the odt cell; the phase of the widest vertical
      opening at the pad, measured from the pad crossing of DQS;
    - DFE code, from the written budget (docs/dfe-budget.md): the pulse response's first post-cursor h1 at that
      phase, against the sampler's tap per code (benches/sampler_dfe.sp run at this corner); the nearest code;
    - sampler trims: the offset search of benches/sampler_offset.sp at this corner (the lane's samplers have no
      mismatch, so one search serves all four);
    - strobe delay: the strobe path's delay from the DQS pad to a clock pin of samplers 0 and 2 on the receiver
      itself (DQ idle), at codes 0, 21, 42 and 63 stepped in one transient, then at the interpolated code and its
      two neighbours in a second one; the code whose delay lands nearest the timing centre modulo one UI.
    The eye, DFE and trim searches run as three ngspice runs at once (each single-threaded, in its own folder).
 2. the lane: every block of spice/igmara_rx.sp as the transistor cells, a settling preamble, then at least 254
    counted PRBS7 bits; the word alignment is found once from the pattern; every captured bit is compared.
Prints bit_errors, bits_counted, latency_ns, energy_pj_per_bit, and the codes it used.

A failed simulation, a missing or garbled waveform file, or a capture that never locks exits non-zero with a
message on stderr and prints no figure.

Development only: --standin CELL,... replaces cells by the behavioural models of benches/standin/; the signed lane
(no arguments, under signoff) never does.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import capture as cap  # noqa: E402
import stimulus  # noqa: E402

UI = 500e-12
PRBS_SEED = 0x5A          # fixed seed of the PRBS7 generator
T_START = 4e-9            # first data bit launched at the DRAM driver; DQS runs from t = 0
T_RSTB = 6e-9             # the divider's reset released after the first DQS pulses (the channel shortens them
                          # from a static start, and a runt pulse can leave div4ph's ring in a wrong state)
T_SETTLE = 20e-9          # words presented before this are the preamble and are not counted
MIN_BITS = 254
T_EDGE = 60e-12           # 0-100 % edge of the stimulus at the pre-driver input
T0 = 100e-12              # bit k of every stimulus occupies [T0 + k UI, T0 + (k+1) UI)
R_SRC = 50.0              # source impedance of every stimulus
CELLS = ["odt", "vref_ladder", "sampler", "srlatch", "demux12", "dqs_rx", "dly_line", "div4ph", "clkbuf"]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class LaneError(Exception):
    pass


# ---------------------------------------------------------------------------------------------- ngspice runs

class Runner:
    """Writes and runs ngspice decks in their own folders under the lane's run folder."""

    def __init__(self, folder, header, netlist, standins, vdd, vddq, vdd2):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.standins = standins
        self.vdd, self.vddq, self.vdd2 = vdd, vddq, vdd2
        os.makedirs(folder, exist_ok=True)

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if self.standins:
            lines.append(f".include {ROOT}/benches/standin/common.sp")
            lines += [f".include {ROOT}/benches/standin/{c}.sp" for c in self.standins]
        lines.append(f".include {ROOT}/fixture/dq_link.sp")
        lines.append(f".include {ROOT}/spice/igmara_rx.sp")
        return "\n".join(lines)

    def run(self, name, body, minutes=30):
        d = os.path.join(self.folder, name)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(root=ROOT))
        deck = os.path.join(d, "run.sp")
        with open(deck, "w") as f:
            f.write(f"* igmara lane: {name}\n{self.includes()}\n{body}\n.end\n")
        try:
            p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                               timeout=minutes * 60)
        except subprocess.TimeoutExpired as e:
            raise LaneError(f"ngspice run {name} did not finish in {minutes} minutes") from e
        log = p.stdout + p.stderr
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(log)
        bad = [ln for ln in log.splitlines()
               if re.match(r"\s*(error|Error|ERROR)\b", ln) or "fatal" in ln.lower()
               or "simulation(s) aborted" in ln or "doAnalyses" in ln or "Timestep too small" in ln]
        if p.returncode != 0 or bad:
            raise LaneError(f"ngspice run {name} failed (exit {p.returncode}): {'; '.join(bad[:3]) or 'see ' + d}")
        return d, log

    def run_bench_deck(self, name, deck_path, minutes=30):
        """Run one of the project's bench decks at this corner, as signoff runs it: its title dropped, the corner
        header and the cells included ahead of it. Returns its printed figures."""
        with open(os.path.join(ROOT, deck_path)) as f:
            lines = f.read().splitlines()
        body = "\n".join(ln for ln in lines[1:] if ln.strip().lower() != ".end")
        _, log = self.run(name, body, minutes)
        return figures(log)


def figures(log):
    out = {}
    for ln in log.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def bits_of(code, n):
    """Code bits MSB first, as voltages."""
    return [(code >> k) & 1 for k in range(n - 1, -1, -1)]


# ---------------------------------------------------------------------------------------------- stimuli

def pwl_source(name, node, points):
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    # ngspice continuation lines, 8 pairs a line
    toks = body.split()
    lines, cur = [], []
    for k in range(0, len(toks), 2):
        cur.append(f"{toks[k]} {toks[k + 1]}")
        if len(cur) == 8:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return f"{name} {node}_s 0 PWL(\n+ " + "\n+ ".join(lines) + f" )\nR{name[1:]} {node}_s {node} {R_SRC}"


def data_bits(t_end):
    n = int(math.ceil((t_end - T_START) / UI)) + 2
    return stimulus.prbs7(PRBS_SEED, n)


def stimuli(vdd2, t_end, data=None):
    """PWL sources: DQ data (PRBS7, idle low before T_START), DQS_t/DQS_c (a 1 GHz clock from t = 0, an edge at
    every bit boundary of the data: edge-aligned), all at the pre-drivers' inputs through R_SRC."""
    if data is None:
        data = data_bits(t_end)
    n_idle = int(round(T_START / UI))
    dq = [0] * n_idle + list(data)
    n_all = len(dq)
    clk = [1 - (k % 2) for k in range(n_all)]
    src = []
    src.append(pwl_source("Vdin", "din_dq", stimulus.pwl(dq, UI, T_EDGE, 0.0, vdd2, T0)))
    src.append(pwl_source("Vdqst", "din_dqst", stimulus.pwl(clk, UI, T_EDGE, 0.0, vdd2, T0)))
    src.append(pwl_source("Vdqsc", "din_dqsc", stimulus.pwl([1 - c for c in clk], UI, T_EDGE, 0.0, vdd2, T0)))
    return "\n".join(src), dq


def links():
    return "\n".join([
        "xl_dq vddq_dram vdd2 0 din_dq dq dq_link",
        "xl_t vddq_dram vdd2 0 din_dqst dqs_t dq_link",
        "xl_c vddq_dram vdd2 0 din_dqsc dqs_c dq_link",
    ])


def supplies(r):
    return "\n".join([
        f"Vvdd vdd 0 {r.vdd}",
        f"Vvddq vddq 0 {r.vddq}",
        f"Vvddq_dram vddq_dram 0 {r.vddq}",
        f"Vvdd2 vdd2 0 {r.vdd2}",
    ])


def code_sources(codes, cal=0, rstb_time=T_RSTB, dly_steps=None):
    """Static code levels from the logic (through 1 kohm, as from a register's output), and rstb released with an
    edge at rstb_time. dly_steps, if given, is a list of (time, code) in increasing time, the first at 0: the delay
    code then steps to each code at its time (50 ps edges on the bits), as the training steps it."""
    v = []

    def lvl(name, node, b):
        v.append(f"V{name} {node}_s 0 {'{vdd}' if b else 0}\nR{name} {node}_s {node} 1k")

    for k, b in zip(range(5, -1, -1), bits_of(codes["vref"], 6)):
        lvl(f"vr{k}", f"vr{k}", b)
    if dly_steps is None:
        for k, b in zip(range(5, -1, -1), bits_of(codes["dly"], 6)):
            lvl(f"dl{k}", f"dl{k}", b)
    else:
        if not dly_steps or dly_steps[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(dly_steps, dly_steps[1:])):
            raise LaneError("code_sources: delay steps must start at 0 and increase in time")
        for k in range(6):
            pts = [f"0 {'{vdd}' if (dly_steps[0][1] >> k) & 1 else 0}"]
            for (_, prev), (tc, code) in zip(dly_steps, dly_steps[1:]):
                a, b = (prev >> k) & 1, (code >> k) & 1
                if a != b:
                    pts.append(f"{tc:.4e} {'{vdd}' if a else 0} {tc + 50e-12:.4e} {'{vdd}' if b else 0}")
            v.append(f"Vdl{k} dl{k}_s 0 PWL({' '.join(pts)})\nRdl{k} dl{k}_s dl{k} 1k")
    for k, b in zip(range(2, -1, -1), bits_of(codes["dfe"], 3)):
        lvl(f"df{k}", f"df{k}", b)
    for s, name in enumerate("abcd"):
        t = codes["trim"][s]
        for k, b in zip(range(4, -1, -1), bits_of(t, 5)):
            lvl(f"t{name}{k}", f"t{name}{k}", b)
    lvl("odt", "odt_en", 1)
    lvl("cal", "cal", cal)
    v.append(f"Vrstb rstb_s 0 PWL(0 0 {rstb_time:.4e} 0 {rstb_time + 100e-12:.4e} {{vdd}})\nRrstb rstb_s rstb 1k")
    return "\n".join(v)


RX_PORTS = ("vdd vddq 0 dq dqs_t dqs_c odt_en rstb cal vr5 vr4 vr3 vr2 vr1 vr0 dl5 dl4 dl3 dl2 dl1 dl0 "
            "df2 df1 df0 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 tc4 tc3 tc2 tc1 tc0 td4 td3 td2 td1 td0 "
            "w7 w6 w5 w4 w3 w2 w1 w0 wclk")

# the logic's inputs as the demux's load: a flip-flop's D pin and ~50 um of wire each
LOGIC_LOAD = "\n".join([f"Cl_w{k} w{k} 0 5f" for k in range(8)] + ["Cl_wclk wclk 0 10f"])


# ---------------------------------------------------------------------------------------------- code searches

def ladder_step(code, vdd):
    """ngspice control lines: set the ladder code, solve the operating point, print the tap voltage."""
    alters = "\n".join(f"alter vc{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(6))
    return f"{alters}\nop\nlet vr = v(vref)\necho \"vref_at = {code} $&vr\""


def search_vref(r):
    """DQ pad levels with the driver held high and low (DC), then the ladder code nearest their mid level."""
    body = f"""{supplies(r)}
Vdin din_s 0 {{vdd2}}
Rdin din_s din 50
xl vddq_dram vdd2 0 din pad dq_link
xodt pad en 0 odt
Ven en 0 {{vdd}}
.param vdd2={r.vdd2}
xv vdd vddq 0 c5 c4 c3 c2 c1 c0 vref vref_ladder
""" + "\n".join(f"Vc{k} c{k} 0 0" for k in range(6)) + """
.control
op
let vhigh = v(pad)
echo "pad_high = $&vhigh"
alter vdin dc = 0
op
let vlow = v(pad)
echo "pad_low = $&vlow"
""" + "\n".join(ladder_step(code, r.vdd) for code in range(64)) + """
.endc
"""
    _, log = r.run("vref", body, minutes=10)
    f = figures(log)
    if "pad_high" not in f or "pad_low" not in f:
        raise LaneError("vref search: no pad levels")
    table = {}
    for ln in log.splitlines():
        m = re.match(r"\s*vref_at = ([0-9.eE+-]+) ([0-9.eE+-]+)\s*$", ln)
        if m:
            table[int(round(float(m.group(1))))] = float(m.group(2))
    if sorted(table) != list(range(64)):
        raise LaneError(f"vref search: {len(table)} of 64 ladder codes measured")
    mid = 0.5 * (f["pad_high"] + f["pad_low"])
    code = cap.nearest([table[c] for c in range(64)], mid)
    return code, table[code], f["pad_high"], f["pad_low"]


def link_eye(r, vref_v, t_end=80e-9):
    """Short PRBS7 run of the DQ and DQS links alone into odt cells: the phase (after the DQS pad crossing, modulo
    one UI) of the widest vertical opening at the DQ pad, and the pulse cursors there from a single-bit pulse."""
    src, dq = stimuli(r.vdd2, t_end)
    n_idle = int(round(T_START / UI))
    # an isolated one-bit pulse on a separate link, late enough to settle
    n_pulse = 20
    pulse_bits = [0] * (n_idle + n_pulse) + [1] + [0] * 40
    pulse = pwl_source("Vpul", "din_pul", stimulus.pwl(pulse_bits, UI, T_EDGE, 0.0, r.vdd2, T0))
    body = f"""{supplies(r)}
.param vdd2={r.vdd2}
{src}
{pulse}
{links()}
xl_p vddq_dram vdd2 0 din_pul pul dq_link
xo1 dq en 0 odt
xo2 dqs_t en 0 odt
xo3 dqs_c en 0 odt
xo4 pul en 0 odt
Ven en 0 {{vdd}}
.control
tran 2p {t_end:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata link.txt v(dq) v(dqs_t) v(dqs_c) v(pul)
.endc
"""
    d, _ = r.run("link_eye", body, minutes=20)
    t, v = cap.read_wrdata(os.path.join(d, "link.txt"), ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(pul)"])
    diff = v["v(dqs_t)"] - v["v(dqs_c)"]
    cross = np.sort(np.concatenate([cap.crossings(t, diff, 0.0, True), cap.crossings(t, diff, 0.0, False)]))
    cross = cross[cross > 10e-9]
    if cross.size < 10:
        raise LaneError("link eye: DQS never crosses at the pad")
    # DQS pad crossing phase (mod UI) and the DQ eye over phases after it
    dqs_phase = float(np.median(np.mod(cross, UI)))
    best = None
    phases = np.arange(0, UI, 10e-12)
    tt = 20e-9
    for ph in phases:
        ts = np.arange(tt, t_end - UI, UI) + ((dqs_phase + ph) % UI)
        vs = cap.value_at(t, v["v(dq)"], ts)
        # the open eye regardless of which bit: the gap between the sampled clusters around vref
        hi = vs[vs > vref_v]
        lo = vs[vs <= vref_v]
        if hi.size == 0 or lo.size == 0:
            continue
        opening = hi.min() - lo.max()
        if best is None or opening > best[1]:
            best = (ph, opening)
    if best is None:
        raise LaneError("link eye: the DQ pad never opens around vref")
    # cursors of the pulse at the chosen phase
    vp = v["v(pul)"]
    t_pulse_launch = T0 + (n_idle + n_pulse) * UI
    base = float(np.median(cap.value_at(t, vp, np.linspace(t_pulse_launch - 5e-9, t_pulse_launch - 1e-9, 20))))
    peak_t = t[np.argmax(vp)]
    # the cursor instants: the pulse's sampling instant is the DQS-relative phase nearest its peak
    ph_abs = (dqs_phase + best[0]) % UI
    t0 = ph_abs + UI * round((peak_t - ph_abs) / UI)
    curs = {k: float(cap.value_at(t, vp, [t0 + k * UI])[0] - base) for k in (-1, 0, 1, 2)}
    return best[0], best[1], curs


DELAY_CODES = (0, 21, 42, 63)   # codes at which the strobe delay is measured first
DLY_WINDOW = 4e-9               # each code of a delay run holds for 4 ns: the edge measured (about 0.6 ns after the
                                # change) leaves the delay line within 2.5 ns at every corner (ss, code 63)
DLY_FIRST = T_RSTB + 7e-9       # the second code of a delay run starts 7 ns after the divider's release


DLY_VECTORS = ["v(dqs_t)", "v(dqs_c)", "v(xrx.dqs_ck)", "v(xrx.xdly.d4)", "v(xrx.xdly.d8)", "v(xrx.xdly.d12)",
               "v(xrx.ck_dly)", "v(xrx.ck0)", "v(xrx.ck180)"]


def delay_steps(dly_codes):
    """(time, code) of a delay run: the first code from the start, each next one DLY_WINDOW after the one before,
    from DLY_FIRST on."""
    return [(0.0, dly_codes[0])] + [(DLY_FIRST + k * DLY_WINDOW, c) for k, c in enumerate(dly_codes[1:])]


def delay_run(r, codes, dly_codes, name):
    """Strobe path delay from the DQS pad crossing to a clock pin of samplers 0 and 2 (ck0 or ck180), on the
    receiver itself (DQ idle), at each of dly_codes, stepped in one transient as benches/strobe_delay.sp steps them
    (delay_steps); read_delays reads it. Returns {code: delay in s}."""
    steps = delay_steps(dly_codes)
    t_end = steps[-1][0] + DLY_WINDOW if len(steps) > 1 else DLY_FIRST
    src, _ = stimuli(r.vdd2, t_end, data=[0] * (int(math.ceil(t_end / UI)) + 2))
    body = f"""{supplies(r)}
.param vdd2={r.vdd2}
{src}
{links()}
{code_sources(codes, dly_steps=steps)}
xrx {RX_PORTS} igmara_rx
{LOGIC_LOAD}
.control
tran 2p {t_end:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata dly.txt {" ".join(DLY_VECTORS)}
.endc
"""
    d, _ = r.run(name, body, minutes=15)
    t, v = cap.read_wrdata(os.path.join(d, "dly.txt"), DLY_VECTORS)
    return read_delays(t, v, steps, r.vdd / 2)


def read_delays(t, v, steps, vth):
    """The delay at each code of a delay run, from its waveforms (v: DLY_VECTORS). In each window one DQS rising pad
    crossing (the first 0.3 ns or more after the change, about 0.6 ns after it; for the first code the first 3 ns
    after the divider's release) is followed through dqs_rx, the delay line's taps d4, d8 and d12 and its output
    (capture.trace_edge) to the first ck0 or ck180 rising edge after it. Fails unless the strobe edge before the
    measured one reached the line 0.2 ns or more after the change, the measured edge left the line 0.1 ns or more
    before the next change, the clock edge came within 0.8 ns of it, and the same pin rose in every window.
    Returns {code: delay in s}."""
    ups = cap.crossings(t, v["v(dqs_t)"] - v["v(dqs_c)"], 0.0, True)
    falls_in = cap.crossings(t, v["v(xrx.dqs_ck)"], vth, False)
    pins = {p: cap.crossings(t, v[f"v(xrx.{p})"], vth, True) for p in ("ck0", "ck180")}
    hops = [(v["v(xrx.dqs_ck)"], vth, True), (v["v(xrx.xdly.d4)"], vth, False), (v["v(xrx.xdly.d8)"], vth, False),
            (v["v(xrx.xdly.d12)"], vth, False), (v["v(xrx.ck_dly)"], vth, True)]
    out, pin = {}, None
    for k, (tc, code) in enumerate(steps):
        t_from = T_RSTB + 3e-9 if k == 0 else tc + 0.3e-9
        after = ups[ups > t_from]
        if after.size == 0:
            raise LaneError(f"delay run: no DQS rising pad crossing after {t_from * 1e9:.2f} ns")
        tp = float(after[0])
        if k > 0:
            fin = falls_in[falls_in > tp - 0.8e-9]
            if fin.size == 0 or fin[0] - tc < 0.2e-9:
                raise LaneError(f"delay run: code {code}: the strobe edge before the one measured reached the line "
                                "before the code settled")
        tck = cap.trace_edge(t, hops, tp)[-1]
        if k + 1 < len(steps) and steps[k + 1][0] - tck < 0.1e-9:
            raise LaneError(f"delay run: code {code}: the measured edge left the line after the next code change")
        edges = {p: float(x[x > tck][0]) for p, x in pins.items() if np.any(x > tck)}
        if not edges:
            raise LaneError(f"delay run: code {code}: no clock-pin edge after the strobe edge")
        this = min(edges, key=edges.get)
        if edges[this] - tck > 0.8e-9:
            raise LaneError(f"delay run: code {code}: no clock-pin edge within 0.8 ns of the strobe edge")
        if pin is None:
            pin = this
        elif this != pin:
            raise LaneError(f"delay run: code {code}: the edge rose on {this}, on {pin} before: a strobe edge was "
                            "lost or added")
        out[code] = edges[this] - tp
    return out


def search_delay(r, codes, centre):
    """The delay code for the timing centre. One delay run at DELAY_CODES; the delays must rise with the code. The
    code whose interpolated delay lands, modulo one UI (any sampler may take any bit), on the timing centre and its
    two neighbours are then measured in a second run, and the measured code nearest the centre is taken (the
    neighbours cover an interpolation that is off by up to a code). Returns the code and every delay measured."""
    meas = delay_run(r, codes, list(DELAY_CODES), "delay_a")
    first = [meas[c] for c in DELAY_CODES]
    if any(b <= a for a, b in zip(first, first[1:])):
        raise LaneError("delay search: the strobe delay does not rise with the code: "
                        + ", ".join(f"{c}: {meas[c] * 1e12:.0f} ps" for c in DELAY_CODES))
    code, _ = cap.code_for_phase(list(DELAY_CODES), first, centre, UI)
    second = [c for c in (code - 1, code, code + 1) if 0 <= c <= 63]
    for c, dl in delay_run(r, codes, second, "delay_b").items():
        meas[c] = dl
    errs = {c: abs(cap.wrap_to(meas[c] - centre, UI, 0.0)) for c in meas}
    best = min(errs, key=lambda c: (errs[c], c))
    return best, meas


def search_trim(r):
    """The sampler's offset search (benches/sampler_offset.sp) at this corner: the trim code that it chose."""
    f = r.run_bench_deck("trim", "benches/sampler_offset.sp", minutes=20)
    if "trim_code" not in f:
        raise LaneError("trim search: benches/sampler_offset.sp printed no trim_code")
    return int(round(f["trim_code"])), f


def dfe_taps(r):
    """The sampler's input-referred DFE tap at each of the 8 codes (benches/sampler_dfe.sp at this corner), mV.
    The budget (docs/dfe-budget.md) takes the code whose tap is nearest h1."""
    f = r.run_bench_deck("dfe", "benches/sampler_dfe.sp", minutes=20)
    taps = []
    for c in range(8):
        k = f"tap{c}_mv"
        if k not in f:
            raise LaneError(f"DFE search: benches/sampler_dfe.sp printed no {k}")
        taps.append(f[k])
    return taps


# ---------------------------------------------------------------------------------------------- the lane

def run_lane(r, codes, n_counted=MIN_BITS):
    t_end = T_SETTLE + 4e-9 * (math.ceil(n_counted / 8) + 2) + 8e-9
    src, dq = stimuli(r.vdd2, t_end)
    body = f"""{supplies(r)}
.param vdd2={r.vdd2}
{src}
{links()}
{code_sources(codes)}
xrx {RX_PORTS} igmara_rx
{LOGIC_LOAD}
.control
tran 2p {t_end:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata lane.txt v(dq) v(xrx.vref) v(xrx.ck0) v(wclk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) i(vvdd) i(vvddq)
.endc
"""
    d, _ = r.run("lane", body, minutes=60)
    names = ["v(dq)", "v(xrx.vref)", "v(xrx.ck0)", "v(wclk)"] + [f"v(w{k})" for k in range(8)] + ["i(vvdd)", "i(vvddq)"]
    t, v = cap.read_wrdata(os.path.join(d, "lane.txt"), names)
    vth = r.vdd / 2
    edges, words = cap.sample_words(t, v["v(wclk)"], [v[f"v(w{k})"] for k in range(8)], vth, 2e-9)
    first = cap.first_counted_word(edges, T_SETTLE)
    edges, words = edges[first:], words[first:]
    stream = cap.serialise(words)
    sent = np.array(dq)
    d_al, _ = cap.align(stream, sent, 64, 8)
    errors, counted = cap.count_errors(stream, sent, d_al, 0)
    launch = T0 + np.arange(sent.size) * UI
    vref_v = float(np.median(v["v(xrx.vref)"][t > T_SETTLE]))
    delay = cap.pad_delay(t, v["v(dq)"], vref_v, launch, sent)
    lat = cap.latency(edges, d_al, UI, launch, delay, 0)
    t_from = edges[0]
    t_to = t_from + 4e-9 * (len(edges) - 1)
    energy = cap.energy_per_bit(t, [(r.vdd, v["i(vvdd)"]), (r.vddq, v["i(vvddq)"])], t_from, t_to, UI)
    return dict(errors=errors, counted=counted, latency=lat, energy=energy, align=d_al, pad_delay=delay, folder=d)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--standin", default="", help="development only: cells replaced by behavioural stand-ins")
    ap.add_argument("--header", help="development only: the corner header (default $SIGNOFF_HEADER)")
    ap.add_argument("--netlist", help="development only: the cells' netlist (default $SIGNOFF_NETLIST)")
    ap.add_argument("--dir", help="development only: run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--codes", help="development only: vref,dly,dfe,trim instead of the searches")
    a = ap.parse_args(argv)
    header = a.header or os.environ.get("SIGNOFF_HEADER")
    netlist = a.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    standins = [c for c in a.standin.split(",") if c]
    for c in standins:
        if c not in CELLS:
            raise LaneError(f"no stand-in for {c}")
    if standins and "SIGNOFF_DIR" in os.environ and not a.dir:
        raise LaneError("the signed lane runs on transistors only: no stand-in")
    if not (header and netlist and folder):
        raise LaneError("no $SIGNOFF_HEADER, $SIGNOFF_NETLIST or $SIGNOFF_DIR: run under signoff")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise LaneError(f"missing {p}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vddq = float(os.environ.get("SIGNOFF_VDDQ", "0.6"))
    vdd2 = vdd  # the DRAM pre-driver supply of the bench model: see fixture/dram_drv.sp
    r = Runner(os.path.join(folder, "lane_runs"), header, strip_cells(netlist, standins, folder), standins,
               vdd, vddq, vdd2)

    if a.codes:
        vr, dl, dfe, tr = (int(x) for x in a.codes.split(","))
        codes = dict(vref=vr, dly=dl, dfe=dfe, trim=[tr] * 4)
        print(f"note: codes given on the command line (development run): {codes}", file=sys.stderr)
    else:
        vr, vr_v, vh, vl = search_vref(r)
        print(f"search: pad high {vh * 1e3:.1f} mV, low {vl * 1e3:.1f} mV; vref code {vr} = {vr_v * 1e3:.1f} mV")
        if "sampler" in standins:
            phase, opening, curs = link_eye(r, vr_v)
            dfe, taps = min(7, max(0, round(curs[1] * 1e3 / 12))), [12 * c for c in range(8)]
            tr = 0
        else:
            # three independent ngspice runs at once, each in its own folder
            with ThreadPoolExecutor(max_workers=3) as ex:
                f_eye, f_taps, f_trim = ex.submit(link_eye, r, vr_v), ex.submit(dfe_taps, r), ex.submit(search_trim, r)
                phase, opening, curs = f_eye.result()
                taps = f_taps.result()
                tr, _ = f_trim.result()
            dfe = cap.nearest(taps, curs[1] * 1e3)
        print(f"search: widest opening {opening * 1e3:.1f} mV at {phase * 1e12:.0f} ps after the DQS pad crossing; "
              f"cursors (mV) h-1 {curs[-1] * 1e3:.1f} h0 {curs[0] * 1e3:.1f} h1 {curs[1] * 1e3:.1f} "
              f"h2 {curs[2] * 1e3:.1f}")
        print(f"search: DFE code {dfe} (tap {taps[dfe]:.1f} mV for h1 {curs[1] * 1e3:.1f} mV); trim code {tr}")
        codes = dict(vref=vr, dly=0, dfe=dfe, trim=[tr] * 4)
        dl, meas = search_delay(r, codes, phase)
        codes["dly"] = dl
        print("search: strobe delay " + ", ".join(f"code {c}: {meas[c] * 1e12:.0f} ps" for c in sorted(meas))
              + f"; chosen {dl}")
    for k, v in codes.items():
        print(f"code: {k} = {v}")
    res = run_lane(r, codes)
    print(f"note: alignment {res['align']} bits, pad delay {res['pad_delay'] * 1e12:.0f} ps, runs in {r.folder}")
    print(f"vref_code = {codes['vref']}")
    print(f"dly_code = {codes['dly']}")
    print(f"dfe_code = {codes['dfe']}")
    print(f"bit_errors = {res['errors']}")
    print(f"bits_counted = {res['counted']}")
    print(f"latency_ns = {res['latency'] * 1e9:.4f}")
    print(f"energy_pj_per_bit = {res['energy'] * 1e12:.4f}")
    return 0


def strip_cells(netlist, standins, folder):
    """The cells' netlist less the subcircuits that stand-ins replace (development runs only)."""
    if not standins:
        return netlist
    with open(netlist) as f:
        text = f.read()
    for c in standins:
        text = re.sub(rf"(?ims)^\.subckt\s+{c}\b.*?^\.ends\b[^\n]*\n", "", text)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "cells_standin.spice")
    with open(out, "w") as f:
        f.write(text)
    return out


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, cap.CaptureError) as e:
        print(f"lane: {e}", file=sys.stderr)
        sys.exit(1)
