#!/usr/bin/env python3
"""Benches `model` and `lane`: the Igmara model stage at one corner, and the transistor lane on its codes.

    .venv/bin/python benches/lane.py model     bench model: the model stage, its figures
    .venv/bin/python benches/lane.py lane      bench lane: the same, then the transistor lane on the stage's codes

Run by signoff as command benches (every leaf cell in their `cell` list): the script reads $SIGNOFF_HEADER (the
corner's models and parameters), $SIGNOFF_NETLIST (the cells' netlists), $SIGNOFF_VDD and $SIGNOFF_VDDQ (no
default: a missing one fails), works in $SIGNOFF_DIR, and includes the levels above the cells (spice/igmara_rx.sp)
and the bench models (fixture/) in its own decks.

Flow:
 1. The model stage (model/stage.py run_stage, one call): fits the model's parameters at this corner from block
    simulations run through the Runner below, chooses the DFE code by the budget, trains the logic on the model and
    returns the codes (vref, delay, DFE, the four trims), its figures, the model's predicted margin edges at the
    trained delay and the bit patterns that set them. Both benches print its figures.
 2. (lane) The PRBS run: every block of spice/igmara_rx.sp as the transistor cells, PRBS7 at 2 Gb/s from the DRAM
    driver model through channel and pads, the stage's codes, a settling preamble (T_SETTLE), then at least
    MIN_BITS counted bits. The word alignment is found once from the pattern; every captured bit is compared.
    Figures: bit_errors, bits_counted, latency_ns (pad crossing of a word's last bit to the word valid at demux12's
    outputs), energy_pj_per_bit, sample_offset_ps (sampling instant less the eye centre at the sampler input,
    worst of the four samplers), and the eye at the sampler input (lane_eye_*: the height split by the bit before,
    as the 1-tap DFE sees it, and the raw height and width).
 3. (lane) The margin search: short runs at vref codes near the model's predicted edges, to find the lowest and
    highest passing vref codes on transistors at the trained delay (a code passes with no error in its counted
    bits). A margin run starts from the operating point with vref settled at its code; the divider, released at
    T_RSTB, is self-correcting, and words are counted from T_MARGIN_COUNT (10 ns; the first counted word is checked
    to come DIV_CYCLES strobe cycles after the reset). The run holds, from the bit launched then, the last 17 bits of
    the model's worst-case pattern for its edge (the decided bit, its pre-cursor and the 15 bits before it: the
    13 bits that the model enumerates and the nearest of the far tail that it charges by peak distortion), four
    times (17 is 1 modulo 4: the copies put the decided bit on the four samplers), then MARGIN_TAIL (8) bits so
    that the last word is presented. The far tail, the bits 16 UI and more before a decided bit, is then set by the
    copy before (or the preamble), not by the model's worst signs; the margin row allows 20 % (about 7 vref codes at tt), far more than this (on the model's
    tt pulse those bits weigh under 1 mV: the lane script's design notes, Margin search).
    First round MAX_JOBS (4) runs, the codes one inside and one beyond the predicted edge at each side; later rounds only
    for an edge not bracketed, at most ROUND_PER_EDGE (2) runs an edge a round; at most MARGIN_BOUND (12) runs a
    corner. Figures: margin_tr_mv, model_error_pct,
    model_error_ideal_pct (the memoryless model), and each tested code as margin_{low|high}_c{code}_pass (1 or 0)
    with its vref.

A failed simulation, a missing or garbled waveform file, a capture that never locks, or a figure that can't be
measured exits non-zero with a message on stderr; no figure that can't be measured is printed.

Development only (refused when $SIGNOFF_DIR is set): --standin CELL,... (behavioural models of benches/standin/),
--codes (codes instead of the model stage, with --edges, --margin-mv and --aperture-ps for what the stage would
give), --header, --netlist, --dir, --jobs, --settings old and --compare-settings (the check of the run-time
settings, docs/notes/lane.md), --bits N (a longer PRBS run: `make long-lane`) and --prbs-only (no margin search).
"""

import argparse
import json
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
sys.path.insert(0, ROOT)

import capture as cap  # noqa: E402
import stimulus  # noqa: E402

UI = 500e-12
WORD_PERIOD = 8 * UI       # demux12 presents one 8-bit word each 4 ns (250 MHz)
HOLD = 2e-9                # the logic takes a word half a word period after the wclk edge that presents it
PRBS_SEED = 0x5A           # fixed seed of the PRBS7 generator
PRBS_PERIOD = 127
T_START = 4e-9             # first data bit launched at the DRAM driver; DQS runs from t = 0
T_RSTB = 6e-9              # the divider's reset released after the first DQS pulses (the channel shortens them
                           # from a static start, and a runt pulse can leave div4ph's ring in a wrong state)
T_SETTLE = 20e-9           # words of the PRBS run presented before this are its preamble and are not counted
T_DQS = 2 * UI             # strobe period (1 GHz)
T_MARGIN_COUNT = 10e-9     # a margin run counts the words presented from here on (vref is settled at its code from
                           # the operating point; the divider, released at T_RSTB, reaches its legal ring within two
                           # strobe cycles)
DIV_CYCLES = 3             # strobe cycles that the divider must have run after rstb's edge before a margin run's
                           # first counted word is presented (checked on every run)
MIN_BITS = 254
ALIGN_WINDOW = 64          # bits of the capture that fix the word alignment
ALIGN_MISMATCH = 8         # most mismatches in that window for a lock
T_EDGE = 60e-12            # 0-100 % edge of the stimulus at the pre-driver input
T0 = 100e-12               # bit k of every stimulus occupies [T0 + k UI, T0 + (k+1) UI)
R_SRC = 50.0               # source impedance of every stimulus
MARGIN_BOUND = 12          # most margin runs a corner (both edges together)
ROUND_PER_EDGE = 2         # most runs a round for one edge
MAX_JOBS = 4               # most ngspice runs at once (each single-threaded, in its own folder), and the runs a round
MARGIN_BLOCK = 17          # bits of a worst-case pattern kept: its last 17 (1 modulo 4, so the copies start on the
                           # four samplers in turn)
MARGIN_COPIES = 4          # copies of that block in a margin run, one for each sampler
MARGIN_TAIL = 8            # PRBS bits after a margin run's patterns: the rest of the word that holds the last one
MARGIN_DRAIN = 6.5e-9      # after the last data bit: its word presented (pad delay and latency, 4 ns at tt) and
                           # taken HOLD after its edge, with 0.5 ns to spare
CELLS = ["odt", "vref_ladder", "sampler", "srlatch", "demux12", "dqs_rx", "dly_line", "div4ph", "clkbuf"]
DEV_FLAGS = ("standin", "codes", "edges", "margin_mv", "aperture_ps", "header", "netlist", "dir", "jobs",
             "settings", "compare_settings", "bits", "prbs_only")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# Run-time settings of the lane's transients. OLD is what the lane ran with before (every vector kept); NEW is what
# it runs with, chosen on the settings check (--compare-settings, docs/notes/lane.md): the same codes at tt gave the
# same captured bits and the same eye, latency and energy within the tolerances recorded there.
SETTINGS = {
    "old": dict(step=2e-12, maxstep=10e-12, options="", save=False),
    "new": dict(step=2e-12, maxstep=10e-12, options=".options bypass=1 vntol=1e-5 abstol=1e-10", save=True),
}
LANE_SETTINGS = "new"

LANE_VECTORS = ["v(dq)", "v(xrx.vref)", "v(xrx.ck0)", "v(xrx.ck90)", "v(xrx.ck180)", "v(xrx.ck270)", "v(wclk)"] + \
               [f"v(w{k})" for k in range(8)] + ["i(vvdd)", "i(vvddq)"]
SAVE_VECTORS = [v if not v.startswith("i(") else v[2:-1] + "#branch" for v in LANE_VECTORS]


class LaneError(Exception):
    pass


# ---------------------------------------------------------------------------------------------- ngspice runs

class Runner:
    """Writes and runs ngspice decks in their own folders under the lane's run folder. `cpu` holds the CPU seconds
    (user and system) of each run by name."""

    def __init__(self, folder, header, netlist, standins, vdd, vddq, vdd2):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.standins = standins
        self.vdd, self.vddq, self.vdd2 = vdd, vddq, vdd2
        self.cpu = {}
        os.makedirs(folder, exist_ok=True)

    def includes(self):
        return "\n".join(f".include {p}" for p in self.include_files())

    def include_files(self):
        """The files that includes() names, in its order."""
        files = [self.header, self.netlist]
        files += [os.path.join(ROOT, "benches", "standin", n) for n in
                  (["common.sp"] + [f"{c}.sp" for c in self.standins] if self.standins else [])]
        return files + [os.path.join(ROOT, "fixture", "dq_link.sp"), os.path.join(ROOT, "spice", "igmara_rx.sp")]

    def run(self, name, body):
        """Run one deck in its own folder to its end; returns (folder, its stdout and stderr). Every run is
        simulated: no bench takes another's results, and nothing is kept for reuse. No run is stopped after a time:
        the bench's `minutes` in signoff/igmara.toml is the one wall-clock bound."""
        return self._run(name, body)

    def _run(self, name, body):
        d = os.path.join(self.folder, name)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(root=ROOT))
        deck = os.path.join(d, "run.sp")
        with open(deck, "w") as f:
            f.write(f"* igmara lane: {name}\n{self.includes()}\n{body}\n.end\n")
        logpath = os.path.join(d, "run.log")
        errpath = os.path.join(d, "run.err")
        # stdout and stderr to files of their own: written to one file, ngspice's unbuffered notes on stderr land in
        # the middle of its buffered stdout lines (seen: "vref_c26_mvNote: vcb2: dc value used for op ...")
        with open(logpath, "w") as out, open(errpath, "w") as err:
            p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=out, stderr=err)
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = ru.ru_utime + ru.ru_stime
        with open(logpath) as f:
            log = f.read()
        with open(errpath) as f:
            log += f.read()
        bad = [ln for ln in log.splitlines()
               if re.match(r"\s*(error|Error|ERROR)\b", ln) or "fatal" in ln.lower()
               or "simulation(s) aborted" in ln or "doAnalyses" in ln or "Timestep too small" in ln]
        if p.returncode != 0 or bad:
            raise LaneError(f"ngspice run {name} failed (exit {p.returncode}): {'; '.join(bad[:3]) or 'see ' + d}")
        return d, log

    def run_bench_deck(self, name, deck_path, params=None):
        """Run one of the project's bench decks at this corner, as signoff runs it: its title dropped, the corner
        header and the cells included ahead of it, simulated here (run). params: deck
        parameters to set, {name: value}, each on the deck's own `.param name = value` line (set_deck_params).
        Returns its printed figures."""
        with open(os.path.join(ROOT, deck_path)) as f:
            lines = f.read().splitlines()
        body = "\n".join(ln for ln in lines[1:] if ln.strip().lower() != ".end")
        if params:
            body = set_deck_params(body, params)
        _, log = self.run(name, body)
        return figures(log)


def set_deck_params(body, params):
    """The deck text with each parameter of params ({name: value}) set on its `.param name = value` line; a name
    that has no such line, or more than one, raises LaneError (a parameter set nowhere must not pass silently)."""
    lines = body.split("\n")
    for name, value in params.items():
        pat = re.compile(r"\s*\.param\s+" + re.escape(name) + r"\s*=\s*\S+\s*$", re.IGNORECASE)
        hits = [k for k, ln in enumerate(lines) if pat.match(ln)]
        if len(hits) != 1:
            raise LaneError(f"deck parameter {name}: {len(hits)} lines '.param {name} = ...' in the deck, not one")
        lines[hits[0]] = f".param {name} = {value}"
    return "\n".join(lines)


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
    """Code bits MSB first."""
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


def n_idle():
    return int(round(T_START / UI))


def prbs_bits(n):
    return stimulus.prbs7(PRBS_SEED, n)


def stimuli(vdd2, data):
    """PWL sources: DQ data (idle low before T_START, then `data`), DQS_t/DQS_c (a 1 GHz clock from t = 0, an edge
    at every bit boundary of the data: edge-aligned), all at the pre-drivers' inputs through R_SRC. Returns the
    sources and the whole sent sequence (idle bits first: sent bit n launches at T0 + n UI)."""
    dq = [0] * n_idle() + list(data)
    clk = [1 - (k % 2) for k in range(len(dq))]
    src = [pwl_source("Vdin", "din_dq", stimulus.pwl(dq, UI, T_EDGE, 0.0, vdd2, T0)),
           pwl_source("Vdqst", "din_dqst", balanced_start(stimulus.pwl(clk, UI, T_EDGE, 0.0, vdd2, T0), vdd2)),
           pwl_source("Vdqsc", "din_dqsc", balanced_start(stimulus.pwl([1 - c for c in clk], UI, T_EDGE, 0.0, vdd2, T0),
                                                          vdd2))]
    return "\n".join(src), dq


def balanced_start(points, vdd2):
    """A DQS input's PWL points with both lines at vdd2 / 2 until bit 0's leading boundary (T0), its first level
    reached half an edge after it: no differential at the operating point, so that the channel starts at its
    settled mean, as in benches/model_strobe.sp, model_pulse.sp and strobe_delay.sp. Started from one line high and
    one low, the channel's slow skin-loss tail held the pads' duty cycle off 50 % for tens of ns: in the lane at
    tt (delay code 40, signoff sim at ba62e44) ck0 and ck180 crossed 9 ps earlier and ck90 and ck270 9.5 ps later
    than the model's delays, whose decks start balanced."""
    first = points[0][1]
    rest = [(t, v) for t, v in points if t > T0 + T_EDGE / 2]
    return [(0.0, vdd2 / 2), (T0 - T_EDGE / 2, vdd2 / 2), (T0 + T_EDGE / 2, first)] + rest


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


def check_codes(codes):
    """The codes that the receiver takes: vref and dly 0..63, dfe 0..7, four 5-bit trims. Fails on anything else."""
    try:
        ok = (0 <= codes["vref"] <= 63 and 0 <= codes["dly"] <= 63 and 0 <= codes["dfe"] <= 7
              and len(codes["trim"]) == 4 and all(0 <= t <= 31 for t in codes["trim"])
              and all(isinstance(x, int) and not isinstance(x, bool)
                      for x in [codes["vref"], codes["dly"], codes["dfe"]] + list(codes["trim"])))
    except (KeyError, TypeError) as e:
        raise LaneError(f"codes {codes!r}: {e}") from e
    if not ok:
        raise LaneError(f"codes out of range or not integers: {codes!r}")
    return codes


def code_sources(codes, cal=0, rstb_time=T_RSTB):
    """Static code levels from the logic (through 1 kohm, as from a register's output): every code, the four trims
    each its own, and rstb released with an edge at rstb_time."""
    check_codes(codes)
    v = []

    def lvl(name, node, b):
        v.append(f"V{name} {node}_s 0 {'{vdd}' if b else 0}\nR{name} {node}_s {node} 1k")

    for k, b in zip(range(5, -1, -1), bits_of(codes["vref"], 6)):
        lvl(f"vr{k}", f"vr{k}", b)
    for k, b in zip(range(5, -1, -1), bits_of(codes["dly"], 6)):
        lvl(f"dl{k}", f"dl{k}", b)
    for k, b in zip(range(2, -1, -1), bits_of(codes["dfe"], 3)):
        lvl(f"df{k}", f"df{k}", b)
    for s, name in enumerate("abcd"):
        for k, b in zip(range(4, -1, -1), bits_of(codes["trim"][s], 5)):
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


def lane_deck(r, codes, data, t_end, settings):
    """The whole-lane deck: links, receiver, codes, the transient with the given run-time settings, and the
    waveform file lane.txt (LANE_VECTORS). Returns (body, sent bits)."""
    s = SETTINGS[settings]
    src, dq = stimuli(r.vdd2, data)
    save = f"save {' '.join(SAVE_VECTORS)}\n" if s["save"] else ""
    body = f"""{supplies(r)}
.param vdd2={r.vdd2}
{src}
{links()}
{code_sources(codes)}
xrx {RX_PORTS} igmara_rx
{LOGIC_LOAD}
{s["options"]}
.control
{save}tran {s["step"]:.4e} {t_end:.4e} 0 {s["maxstep"]:.4e}
set wr_singlescale
set wr_vecnames
wrdata lane.txt {" ".join(LANE_VECTORS)}
rusage all
.endc
"""
    return body, dq


def lane_t_end(n_counted=MIN_BITS):
    """End of a PRBS run: words presented from T_SETTLE on, enough of them for n_counted bits and one more, and the
    last one's sampling instant (HOLD after its edge) inside the run."""
    return T_SETTLE + WORD_PERIOD * (math.ceil(n_counted / 8) + 1) + HOLD + 1e-9


def prbs_data(t_end):
    n = int(math.ceil((t_end - T_START) / UI)) + 2
    return prbs_bits(n)


# ---------------------------------------------------------------------------------------------- post-processing

def read_lane(d):
    return cap.read_wrdata(os.path.join(d, "lane.txt"), LANE_VECTORS)


def captured_stream(t, v, vth, t_count=T_SETTLE):
    """Words presented from t_count on (the settling preamble not counted), as the logic takes them: (edges, words,
    serial stream)."""
    edges, words = cap.sample_words(t, v["v(wclk)"], [v[f"v(w{k})"] for k in range(8)], vth, HOLD)
    first = cap.first_counted_word(edges, t_count)
    edges, words = edges[first:], words[first:]
    return edges, words, cap.serialise(words)


def analyse_prbs(t, v, sent, vdd, vddq, aperture):
    """The PRBS run's figures from its waveforms (LANE_VECTORS), the sent bits (sent bit n launched at T0 + n UI)
    and the samplers' aperture. Returns a dict: errors, counted, align, latency (s) and its word, energy (J a bit),
    pad_delay, vref_v, sample_offset (s) and per sampler, eye (per sampler, see capture.eye_at_sampler)."""
    vth = vdd / 2
    sent = np.asarray(sent, int)
    edges, words, stream = captured_stream(t, v, vth)
    d_al, _ = cap.align(stream, sent, ALIGN_WINDOW, ALIGN_MISMATCH, PRBS_PERIOD)
    errors, counted = cap.count_errors(stream, sent, d_al, 0)
    launch = T0 + np.arange(sent.size) * UI
    vref_v = float(np.median(v["v(xrx.vref)"][t > T_SETTLE]))
    delay = cap.pad_delay(t, v["v(dq)"], vref_v, launch, sent)
    valid = cap.word_valid_times(t, edges, [v[f"v(w{k})"] for k in range(8)], vth, HOLD)
    lat, lat_word = cap.latency(valid, d_al, UI, launch, delay, 0)
    t_from, t_to = cap.energy_window(edges)
    energy = cap.energy_per_bit(t, [(vdd, v["i(vvdd)"]), (vddq, v["i(vvddq)"])], t_from, t_to, UI)
    res = dict(errors=errors, counted=counted, align=d_al, latency=lat, latency_word=lat_word, energy=energy,
               pad_delay=delay, vref_v=vref_v, stream=stream, edges=edges)
    if aperture is not None:
        clocks = [v[f"v(xrx.ck{p})"] for p in (0, 90, 180, 270)]
        inst = cap.sampling_instants(t, clocks, vth, aperture, T_SETTLE, t[-1] - UI)
        res["sample_offset"], res["sample_offset_per"] = cap.sample_offset(t, v["v(dq)"], vref_v, inst, UI)
        res["eye"] = cap.eye_at_sampler(t, v["v(dq)"], inst, sent, T0, delay, UI)
    return res


# ---------------------------------------------------------------------------------------------- margin search

def _decided(at):
    """The decided bit's index as the model gives it (an int or a one-element list), or None."""
    if at is None:
        return None
    if isinstance(at, (list, tuple)):
        if len(at) != 1:
            raise LaneError(f"worst-case pattern: decided bit {at!r} is not one index")
        at = at[0]
    if isinstance(at, bool) or int(at) != at:
        raise LaneError(f"worst-case pattern: decided bit {at!r} is not an index")
    return int(at)


def margin_block(pattern, at=None):
    """The part of a worst-case pattern that a margin run holds: its last MARGIN_BLOCK (17) bits, the decided bit
    and the bits around it that the model enumerates (13: its one pre-cursor after it, 11 before it) with the
    nearest bits of the far tail before them. at: the decided bit's index in the pattern (the model's *_at), which
    must lie in those 17 bits. Returns (block, index of the decided bit in the block or None). Fails on a pattern
    shorter than 17 bits or with a bit other than 0 and 1."""
    pattern = [int(b) if b in (0, 1) else b for b in pattern]
    if any(b not in (0, 1) for b in pattern):
        raise LaneError(f"worst-case pattern {pattern!r}: a bit other than 0 and 1")
    if len(pattern) < MARGIN_BLOCK:
        raise LaneError(f"worst-case pattern of {len(pattern)} bits: a margin run needs its last {MARGIN_BLOCK} "
                        "(the decided bit and the pulse memory before it)")
    at = _decided(at)
    off = len(pattern) - MARGIN_BLOCK
    if at is not None and not off <= at < len(pattern):
        raise LaneError(f"worst-case pattern: the decided bit {at} is not in its last {MARGIN_BLOCK} bits")
    return pattern[off:], (None if at is None else at - off)


def margin_section(pattern, at=None):
    """A margin run's worst-case section: margin_block repeated MARGIN_COPIES (4) times. The block's length is 1
    modulo 4, so the four copies put the decided bit (and every other bit) on four different samplers. The decided
    bit's memory within the block (its bits before the decided bit: 15 with the model's one pre-cursor after it) is
    the model's worst; the far tail beyond that is set by the copy before (or, for the first copy, by the preamble), not
    by the model's worst signs. Returns (section, [index of the decided bit in each copy] or None)."""
    block, b = margin_block(pattern, at)
    section = block * MARGIN_COPIES
    return section, (None if b is None else [b + k * MARGIN_BLOCK for k in range(MARGIN_COPIES)])


def margin_data(pattern, n_lead, at=None):
    """A margin run's data bits: n_lead PRBS7 bits of preamble (after the idle ones), the worst-case section
    (margin_section), then MARGIN_TAIL more PRBS7 bits. Returns (data, first, last): the section is data bits
    first..last-1."""
    section, _ = margin_section(pattern, at)
    data = prbs_bits(n_lead)
    first = len(data)
    data += section
    last = len(data)
    data += prbs_bits(n_lead + MARGIN_TAIL)[n_lead:]
    return data, first, last


def margin_lead():
    """PRBS bits of a margin run before its section: up to the bit launched at T_MARGIN_COUNT (every section bit
    then lands in a counted word, since a word is presented after its bits)."""
    return int(math.ceil((T_MARGIN_COUNT - T0) / UI)) - n_idle()


def margin_t_end(n_data):
    """End of a margin run of n_data data bits: MARGIN_DRAIN after the last one's launch slot."""
    return T0 + (n_idle() + n_data) * UI + MARGIN_DRAIN


def check_divider_ran(first_edge, t_rstb=T_RSTB):
    """A margin run's first counted word must be presented after the divider has run DIV_CYCLES strobe cycles
    from the end of rstb's 100 ps edge; fails otherwise."""
    t_ok = t_rstb + 100e-12 + DIV_CYCLES * T_DQS
    if not first_edge >= t_ok:
        raise LaneError(f"a margin run's first counted word ({first_edge * 1e9:.3f} ns) comes before the divider has "
                        f"run {DIV_CYCLES} strobe cycles after reset ({t_ok * 1e9:.3f} ns)")
    return first_edge


def edge_found(side, tested):
    """The edge code if the results show it: for side 'low', a passing code whose next lower code failed (or code
    0 passing); for 'high', a passing code whose next higher code failed (or 63 passing). tested: {code: passed}.
    Of several, the one nearest the passing codes' middle. None if not found yet."""
    step = -1 if side == "low" else 1
    found = [c for c, ok in tested.items() if ok and (tested.get(c + step) is False or not 0 <= c + step <= 63)]
    if not found:
        return None
    passing = [c for c, ok in tested.items() if ok]
    mid = 0.5 * (min(passing) + max(passing))
    return min(found, key=lambda c: (abs(c - mid), c))


def _spread(gap, n):
    """n codes spread evenly over gap (all of them if it holds n or fewer)."""
    if len(gap) <= n:
        return list(gap)
    idx = sorted({round((k + 1) * (len(gap) + 1) / (n + 1)) - 1 for k in range(n)})
    return [gap[i] for i in idx]


def next_codes(side, guess, centre, tested, n):
    """Up to n codes to test next for one edge, none tested before. Before any result: the codes one inside and one
    beyond the guess (the model's predicted edge, a passing code on the model), so that an edge at the guess or one
    code inside it is bracketed by the first round and found by one more run (the guess itself). The model's edges
    have lain 0 to 3 codes outside the transistors' (its pulse is cut at 17 UI and the far tail beyond is not
    charged; docs/notes/lane.md); the guess and the code beyond it, the first round before, took 4 runs more for
    an edge 3 codes inside. With a bracket (a passing code and, beyond it, a
    failing one): codes spread over the gap between them. With passes only: the codes beyond the furthest pass, one
    by one outward (with the bound of 12 runs there are two rounds after the first, and a failure right next to a
    pass is what it must find). With failures only: codes one by one back from the failure nearest the centre (the
    trained vref code), up to the centre itself."""
    if n <= 0:
        return []
    step = -1 if side == "low" else 1
    passing = sorted(c for c, ok in tested.items() if ok)
    failing = sorted(c for c, ok in tested.items() if not ok)
    if not tested:
        cand = [guess - step, guess + step]
    elif passing:
        outer = passing[0] if side == "low" else passing[-1]
        beyond = [c for c in failing if (c - outer) * step > 0]
        if beyond:
            stop = min(beyond, key=lambda c: abs(c - outer))
            cand = _spread(list(range(outer + step, stop, step)), n)
        else:
            cand = [outer + step * k for k in range(1, 64)]
    else:
        near = max(failing) if side == "low" else min(failing)
        cand = [c for c in (near - step * k for k in range(1, 64)) if (c - centre) * step >= 0]
    out = []
    for c in cand:
        if 0 <= c <= 63 and c not in tested and c not in out:
            out.append(c)
        if len(out) == n:
            break
    return out


def margin_search(run_batch, guesses, centre, bound=MARGIN_BOUND, jobs=MAX_JOBS, per_edge=ROUND_PER_EDGE):
    """Find the lowest and highest passing vref codes. guesses: {'low': code, 'high': code}, the model's predicted
    edges; centre: the trained vref code. Each round asks run_batch([(side, code), ...]) for {(side, code): passed}:
    at most `jobs` runs a round (MAX_JOBS: the first round is the codes one inside and one beyond the predicted
    edge at each side), shared between the edges not bracketed yet (edge_found), at most `per_edge` (ROUND_PER_EDGE, 2) for
    one edge: where an edge lies one or two codes beyond the last results, the common case, a round of four on one
    edge costs two runs more than one of two; at most `bound` runs in all. Returns (edges, tested, runs): edges
    {'low': code or None, 'high': code or None} (None: not found within the bound), tested {side: {code:
    passed}}, and the count of runs."""
    tested = {"low": {}, "high": {}}
    runs = 0
    while True:
        todo = [s for s in ("low", "high") if edge_found(s, tested[s]) is None]
        room = min(jobs, bound - runs)
        if not todo or room <= 0:
            break
        share = {s: min(per_edge, room // len(todo) + (1 if k < room % len(todo) else 0))
                 for k, s in enumerate(todo)}
        batch = [(s, c) for s in todo for c in next_codes(s, guesses[s], centre, tested[s], share[s])]
        if not batch:
            break
        got = run_batch(batch)
        for key in batch:
            if key not in got:
                raise LaneError(f"margin search: no result for {key}")
            tested[key[0]][key[1]] = bool(got[key])
        runs += len(batch)
    return {s: edge_found(s, tested[s]) for s in tested}, tested, runs


def run_alignment(align, first_edge_prbs, first_edge_run, tol=20e-12):
    """A margin run's word alignment from the PRBS run's: words follow the sent bits at one bit a UI, so a run whose
    first counted wclk edge lies k UI after the PRBS run's holds sent bits from align + k on (demux12's word
    boundary is arbitrary after power-up and may differ by half a word between runs). Fails unless the edge lies a
    whole number of UI off, within tol."""
    k = round((first_edge_run - first_edge_prbs) / UI)
    if abs(first_edge_run - first_edge_prbs - k * UI) > tol:
        raise LaneError(f"a margin run's first counted wclk edge ({first_edge_run * 1e9:.3f} ns) is not a whole "
                        f"number of UI from the PRBS run's ({first_edge_prbs * 1e9:.3f} ns): its strobe timing "
                        "differs, and the PRBS run's alignment can't be reused")
    return align + k


def margin_deck(r, codes, patterns, side, code, settings):
    """One margin run's deck: the trained codes with vref at `code`, the worst-case pattern of its side ("lower"
    for the low edge, "upper" for the high one, with the model's *_at when given). Returns (body, sent bits, t_end,
    section's first and last sent bit, lo..hi-1)."""
    name = "lower" if side == "low" else "upper"
    data, first, last = margin_data(patterns[name], margin_lead(), patterns.get(name + "_at"))
    t_end = margin_t_end(len(data))
    body, sent = lane_deck(r, dict(codes, vref=code), data, t_end, settings)
    return body, sent, t_end, n_idle() + first, n_idle() + last


def judge_margin_run(t, v, vth, sent, lo, hi, align, first_edge):
    """A margin run's result from its waveforms: the words from T_MARGIN_COUNT on (the first one presented after
    the divider has run, check_divider_ran), read at the PRBS run's alignment carried over by run_alignment; the
    errors over the section's sent bits lo..hi-1, every one of which must be captured. Returns (errors, bits,
    vref_v: the ladder's median output over the counted part)."""
    edges, _, stream = captured_stream(t, v, vth, T_MARGIN_COUNT)
    check_divider_ran(edges[0])
    d_run = run_alignment(align, first_edge, edges[0])
    errs, bits = cap.count_errors_span(stream, sent, d_run, lo, hi)
    vref_v = float(np.median(v["v(xrx.vref)"][t > T_MARGIN_COUNT]))
    return errs, bits, vref_v


def run_margin_batch(r, codes, patterns, align, first_edge, batch, settings, jobs):
    """Run one margin round: one short lane run a (side, code), at most `jobs` at once. Each run is judged at the
    PRBS run's word alignment carried over by run_alignment (the same strobe, reset and delay code give the same
    sampling phases). Returns {(side, code): passed} and records each run's errors, bits, vref and CPU seconds in
    r.margin_log."""
    def one(key):
        side, code = key
        body, sent, _, lo, hi = margin_deck(r, codes, patterns, side, code, settings)
        name = f"margin_{side}_{code}"
        d, _ = r.run(name, body)
        t, v = read_lane(d)
        errs, bits, vref_v = judge_margin_run(t, v, r.vdd / 2, sent, lo, hi, align, first_edge)
        r.margin_log[key] = dict(errors=errs, bits=bits, vref_v=vref_v, cpu_s=r.cpu.get(name, float("nan")))
        return key, errs == 0

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(batch)))) as ex:
        return dict(ex.map(one, batch))


def passing_run(column, code):
    """The run of consecutive passing codes in a pass column that holds `code` (lowest, highest); the longest run
    (lowest on a tie) if `code` fails. Fails on a column with no pass."""
    col = [bool(x) for x in column]
    runs, k = [], 0
    while k < len(col):
        if col[k]:
            j = k
            while j + 1 < len(col) and col[j + 1]:
                j += 1
            runs.append((k, j))
            k = j + 1
        else:
            k += 1
    if not runs:
        raise LaneError("the model passes no vref code at the trained delay")
    for a, b in runs:
        if a <= code <= b:
            return a, b
    return max(runs, key=lambda ab: (ab[1] - ab[0], -ab[0]))


def model_error_pct(model_mv, tr_mv):
    if not (tr_mv > 0):
        raise LaneError(f"transistor margin {tr_mv} mV: no error can be formed against it")
    return abs(model_mv - tr_mv) / tr_mv * 100.0


# ---------------------------------------------------------------------------------------------- the model stage

def _field(obj, name):
    return obj[name] if isinstance(obj, dict) else getattr(obj, name)


def check_stage(st):
    """The model stage's result as the interface gives it; fails on a missing or malformed part."""
    try:
        check_codes(st["codes"])
        pe = st["predicted_edges"]
        lo, hi, mv = int(pe["low_code"]), int(pe["high_code"]), float(pe["margin_mv"])
        wp = st["worst_patterns"]
        for k in ("upper", "lower"):
            if any(b not in (0, 1) for b in wp[k]):
                raise LaneError(f"model stage: worst_patterns[{k!r}] is not a bit sequence")
            margin_block(wp[k], wp.get(k + "_at"))
        if not (0 <= lo <= hi <= 63) or not math.isfinite(mv) or mv <= 0:
            raise LaneError(f"model stage: predicted edges {pe!r} out of range")
        if not isinstance(st["figures"], dict):
            raise LaneError("model stage: figures is not a dict")
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"model stage: malformed result ({e!r})") from e
    return st


def progress(msg):
    """A progress line on stderr as each stage starts ("lane: ..."), so that a run in the background can be
    followed (make lane shows these lines)."""
    print(f"lane: {msg}", file=sys.stderr, flush=True)


def model_stage(r, rundir):
    """The model stage at this corner (model/stage.py run_stage, one call)."""
    try:
        from model.stage import run_stage
    except ImportError as e:
        raise LaneError(f"the model stage (model/stage.py run_stage) can't be imported: {e}") from e
    return check_stage(run_stage(r, rundir))


def dev_stage(a):
    """Development only: the codes given on the command line in place of the model stage, with the predicted
    edges (--edges) as the margin search's starting points (default: vref code -8 and +8) and, as worst-case
    patterns laid out as the model's (the decided bit second last, one pre-cursor after it), 17 bits of PRBS7: its
    run of seven 1s and the lone 0 after it (the high 0 that sets the lowest passing vref), and its run of six 0s and
    the 1 after it (the low 1 that sets the highest)."""
    x = [int(s) for s in a.codes.split(",")]
    if len(x) == 4:
        codes = dict(vref=x[0], dly=x[1], dfe=x[2], trim=[x[3]] * 4)
    elif len(x) == 7:
        codes = dict(vref=x[0], dly=x[1], dfe=x[2], trim=x[3:7])
    else:
        raise LaneError("--codes: vref,dly,dfe,trim or vref,dly,dfe,trim0,trim1,trim2,trim3")
    check_codes(codes)
    if a.edges:
        lo, hi = (int(s) for s in a.edges.split(","))
    else:
        lo, hi = max(0, codes["vref"] - 8), min(63, codes["vref"] + 8)
    p = prbs_bits(2 * PRBS_PERIOD)
    s = "".join(map(str, p))
    i1, i0 = s.index("1111111", 16), s.index("1000000", 16) + 1
    lo0, hi1 = i1 + 7, i0 + 6          # the decided bits: the 0 after the seven 1s, the 1 after the six 0s
    b = MARGIN_BLOCK - 2
    return dict(codes=codes, figures={}, params=None,
                predicted_edges=dict(low_code=lo, high_code=hi,
                                     margin_mv=a.margin_mv if a.margin_mv is not None else float("nan")),
                worst_patterns=dict(lower=p[lo0 - b:lo0 + 2], upper=p[hi1 - b:hi1 + 2], lower_at=[b], upper_at=[b]))


def ideal_margin_mv(stage):
    """The memoryless (ideal-DFE) model's vertical margin at the trained delay: the run of passing vref codes of
    its margin map's column that holds the trained vref code, highest less lowest vref (mV)."""
    from model.pd_model import LaneModel
    c = stage["codes"]
    m = LaneModel(stage["params"], race=False)
    col = np.asarray(m.margin_map(c["dfe"], c["trim"]))[:, c["dly"]]
    lo, hi = passing_run(col, c["vref"])
    vref = _field(stage["params"], "vref_v")
    return (vref[hi] - vref[lo]) * 1e3


# ---------------------------------------------------------------------------------------------- main

def parse(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["model", "lane"])
    ap.add_argument("--standin", help="development only: cells replaced by behavioural stand-ins")
    ap.add_argument("--header", help="development only: the corner header (default $SIGNOFF_HEADER)")
    ap.add_argument("--netlist", help="development only: the cells' netlist (default $SIGNOFF_NETLIST)")
    ap.add_argument("--dir", help="development only: run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--codes", help="development only: vref,dly,dfe,trim[,trim,trim,trim] instead of the stage")
    ap.add_argument("--edges", help="development only: low,high vref codes where the margin search starts")
    ap.add_argument("--margin-mv", type=float, help="development only: a model margin to compare with")
    ap.add_argument("--aperture-ps", type=float, help="development only: the samplers' aperture")
    ap.add_argument("--jobs", type=int, help="development only: most ngspice runs at once")
    ap.add_argument("--settings", choices=sorted(SETTINGS), help="development only: run-time settings")
    ap.add_argument("--compare-settings", action="store_true",
                    help="development only: the PRBS run with the old and the new settings, compared")
    ap.add_argument("--bits", type=int, help=f"development only: counted bits of the PRBS run (default {MIN_BITS})")
    ap.add_argument("--prbs-only", action="store_true", help="development only: the PRBS run alone, no margin search")
    a = ap.parse_args(argv)
    if a.bits is not None and a.bits < MIN_BITS:
        ap.error(f"--bits: at least {MIN_BITS}")
    return a


def supply(name):
    v = os.environ.get(name)
    if v is None or v.strip() == "":
        raise LaneError(f"no ${name}: the corner's supply must be given (run under signoff)")
    try:
        x = float(v)
    except ValueError as e:
        raise LaneError(f"${name} = {v!r} is not a number") from e
    if not (x > 0 and math.isfinite(x)):
        raise LaneError(f"${name} = {v!r} is not a supply voltage")
    return x


def default_jobs():
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(MAX_JOBS, n))


def main(argv=None):
    a = parse(argv)
    used = [f for f in DEV_FLAGS if getattr(a, f) not in (None, False)]
    if os.environ.get("SIGNOFF_DIR") and used:
        raise LaneError("the signed lane takes its codes from the model stage and runs on transistors only: "
                        f"no development flag under signoff (given: {', '.join('--' + f.replace('_', '-') for f in used)})")
    header = a.header or os.environ.get("SIGNOFF_HEADER")
    netlist = a.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = a.dir or os.environ.get("SIGNOFF_DIR")
    standins = [c for c in (a.standin or "").split(",") if c]
    for c in standins:
        if c not in CELLS:
            raise LaneError(f"no stand-in for {c}")
    if not (header and netlist and folder):
        raise LaneError("no $SIGNOFF_HEADER, $SIGNOFF_NETLIST or $SIGNOFF_DIR: run under signoff")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise LaneError(f"missing {p}")
    vdd = supply("SIGNOFF_VDD")
    vddq = supply("SIGNOFF_VDDQ")
    vdd2 = vdd  # the DRAM pre-driver supply of the bench model: see fixture/dram_drv.sp
    jobs = a.jobs or default_jobs()
    settings = a.settings or LANE_SETTINGS
    r = Runner(os.path.join(folder, "lane_runs"), header, strip_cells(netlist, standins, folder), standins,
               vdd, vddq, vdd2)
    r.margin_log = {}

    # 1. the model stage (or, in a development run, the codes given)
    if a.codes:
        stage = dev_stage(a)
        print(f"note: development run: codes from the command line, not from the model stage: {stage['codes']}",
              file=sys.stderr)
    else:
        progress("model stage: the fit (block runs), the DFE code, the logic's training on the model")
        stage = model_stage(r, os.path.join(folder, "model_stage"))
    for k, x in stage["figures"].items():
        print(f"{k} = {x:.6g}")
    codes = stage["codes"]
    for k, x in codes.items():
        print(f"code: {k} = {x}")
    print(f"vref_code = {codes['vref']}")
    print(f"dly_code = {codes['dly']}")
    print(f"dfe_code = {codes['dfe']}")
    for k, x in enumerate(codes["trim"]):
        print(f"trim{k}_code = {x}")
    if a.bench == "model":
        return 0

    aperture = None
    if stage.get("params") is not None:
        aperture = float(_field(stage["params"], "aperture_s"))
    elif a.aperture_ps is not None:
        aperture = a.aperture_ps * 1e-12
    if aperture is not None:
        print(f"aperture_ps = {aperture * 1e12:.2f}")
    if a.compare_settings:
        return compare_settings(r, codes, aperture if aperture is not None else 0.0)

    # 2. the PRBS run
    t_end = lane_t_end(a.bits or MIN_BITS)
    body, sent = lane_deck(r, codes, prbs_data(t_end), t_end, settings)
    progress(f"PRBS run: one ngspice run of {t_end / UI:.0f} bit times of the whole lane")
    d, _ = r.run("lane", body)
    t, v = read_lane(d)
    res = analyse_prbs(t, v, sent, vdd, vddq, aperture)
    sim_bits = t_end / UI
    print(f"note: alignment {res['align']} bits, pad delay {res['pad_delay'] * 1e12:.0f} ps, vref "
          f"{res['vref_v'] * 1e3:.1f} mV, PRBS run {r.cpu['lane']:.0f} CPU s for {sim_bits:.0f} bits "
          f"({r.cpu['lane'] / sim_bits:.2f} CPU s a bit), runs in {r.folder}")
    print(f"bit_errors = {res['errors']}")
    print(f"bits_counted = {res['counted']}")
    print(f"latency_ns = {res['latency'] * 1e9:.4f}")
    print(f"energy_pj_per_bit = {res['energy'] * 1e12:.4f}")
    print(f"lane_cpu_s_per_bit = {r.cpu['lane'] / sim_bits:.3f}")
    missing = []
    if "sample_offset" in res:
        print(f"sample_offset_ps = {res['sample_offset'] * 1e12:.2f}")
        for k, x in enumerate(res["sample_offset_per"]):
            print(f"sample_offset_s{k}_ps = {x * 1e12:.2f}")
        for k, e in enumerate(res["eye"]):
            print(f"lane_eye_s{k}_height_mv = {e['height_dfe_v'] * 1e3:.2f}")
            print(f"lane_eye_s{k}_raw_height_mv = {e['height_raw_v'] * 1e3:.2f}")
            print(f"lane_eye_s{k}_raw_width_ui = {e['width_raw_ui']:.4f}")
    else:
        missing.append("sample_offset_ps (no aperture)")
    if a.prbs_only:
        print("note: development run: the PRBS run alone (--prbs-only), no margin search", file=sys.stderr)
        if missing:
            raise LaneError("not measured: " + "; ".join(missing))
        return 0

    # 3. the margin search near the model's predicted edges, at the PRBS run's alignment
    pe = stage["predicted_edges"]

    def batch(b):
        progress(f"margin search: a round of {len(b)} runs ({', '.join(f'{s} {c}' for s, c in b)}), at most "
                 f"{MARGIN_BOUND} runs in all, {min(jobs, len(b))} at once")
        return run_margin_batch(r, codes, stage["worst_patterns"], res["align"], res["edges"][0], b, settings, jobs)

    edges, tested, runs = margin_search(batch, {"low": pe["low_code"], "high": pe["high_code"]}, codes["vref"],
                                        MARGIN_BOUND, MAX_JOBS)
    for side in ("low", "high"):
        for c in sorted(tested[side]):
            m = r.margin_log[(side, c)]
            print(f"margin_{side}_c{c}_pass = {int(tested[side][c])}")
            print(f"margin_{side}_c{c}_vref_mv = {m['vref_v'] * 1e3:.2f}")
            print(f"margin_{side}_c{c}_errors = {m['errors']}")
    print(f"note: margin search {runs} runs (bound {MARGIN_BOUND}), rounds of up to {MAX_JOBS}, {jobs} at once; "
          "bits and CPU s a run "
          + ", ".join(f"{s} {c}: {m['bits']}, {m['cpu_s']:.0f}" for (s, c), m in sorted(r.margin_log.items())))
    print(f"margin_runs = {runs}")
    print(f"margin_cpu_s = {sum(m['cpu_s'] for m in r.margin_log.values()):.0f}")
    if edges["low"] is None or edges["high"] is None:
        # the transistor margin was not bracketed within the bound: model_error_pct is not printed (never a made-up
        # value), so the row model_agreement shows it as not measured; the lane's other figures stand
        print(f"lane: model_error_pct not measured: margin edges not found within {MARGIN_BOUND} runs: {edges}",
              file=sys.stderr)
    else:
        tr_mv = (r.margin_log[("high", edges["high"])]["vref_v"] - r.margin_log[("low", edges["low"])]["vref_v"]) * 1e3
        print(f"margin_low_code = {edges['low']}")
        print(f"margin_high_code = {edges['high']}")
        print(f"margin_tr_mv = {tr_mv:.2f}")
        mv = pe["margin_mv"]
        if math.isfinite(mv):
            print(f"margin_model_mv = {mv:.2f}")
            print(f"model_error_pct = {model_error_pct(mv, tr_mv):.2f}")
        else:
            missing.append("model_error_pct (development run: no model margin)")
        if stage.get("params") is not None:
            ideal = ideal_margin_mv(stage)
            print(f"margin_model_ideal_mv = {ideal:.2f}")
            print(f"model_error_ideal_pct = {model_error_pct(ideal, tr_mv):.2f}")
        else:
            missing.append("model_error_ideal_pct (development run: no model)")
    if missing:
        raise LaneError("not measured: " + "; ".join(missing))
    return 0


def compare_settings(r, codes, aperture):
    """Development check of the run-time settings: the PRBS run with the old and the new settings side by side,
    the same codes; prints each one's figures, whether the captured bits agree, and the CPU time a bit."""
    t_end = lane_t_end()
    data = prbs_data(t_end)
    out = {}

    def one(name):
        body, sent = lane_deck(r, codes, data, t_end, name)
        d, _ = r.run(f"lane_{name}", body)
        t, v = read_lane(d)
        return name, analyse_prbs(t, v, sent, r.vdd, r.vddq, aperture)

    with ThreadPoolExecutor(max_workers=2) as ex:
        out = dict(ex.map(one, ["old", "new"]))
    bits = t_end / UI
    for name, res in out.items():
        print(f"settings {name}: {json.dumps(SETTINGS[name])}")
        print(f"{name}_cpu_s_per_bit = {r.cpu['lane_' + name] / bits:.3f}")
        print(f"{name}_bit_errors = {res['errors']}")
        print(f"{name}_bits_counted = {res['counted']}")
        print(f"{name}_align = {res['align']}")
        print(f"{name}_latency_ns = {res['latency'] * 1e9:.4f}")
        print(f"{name}_energy_pj_per_bit = {res['energy'] * 1e12:.4f}")
        print(f"{name}_pad_delay_ps = {res['pad_delay'] * 1e12:.2f}")
        print(f"{name}_sample_offset_ps = {res['sample_offset'] * 1e12:.2f}")
        for k, e in enumerate(res["eye"]):
            print(f"{name}_eye_s{k}_height_raw_mv = {e['height_raw_v'] * 1e3:.2f}")
            print(f"{name}_eye_s{k}_height_dfe_mv = {e['height_dfe_v'] * 1e3:.2f}")
            print(f"{name}_eye_s{k}_width_raw_ui = {e['width_raw_ui']:.4f}")
            print(f"{name}_eye_s{k}_width_dfe_ui = {e['width_dfe_ui']:.4f}")
    a, b = out["old"], out["new"]
    da = {a["align"] + j: int(x) for j, x in enumerate(a["stream"])}
    db = {b["align"] + j: int(x) for j, x in enumerate(b["stream"])}
    common = sorted(set(da) & set(db))
    print(f"compared_bits = {len(common)}")
    print(f"differing_decisions = {sum(da[n] != db[n] for n in common)}")
    print(f"eye_height_max_diff_mv = {max(abs(x['height_dfe_v'] - y['height_dfe_v']) for x, y in zip(a['eye'], b['eye'])) * 1e3:.3f}")
    print(f"eye_width_max_diff_ui = {max(abs(x['width_dfe_ui'] - y['width_dfe_ui']) for x, y in zip(a['eye'], b['eye'])):.4f}")
    print(f"sample_offset_max_diff_ps = {max(abs(x - y) for x, y in zip(a['sample_offset_per'], b['sample_offset_per'])) * 1e12:.3f}")
    print(f"latency_diff_ps = {(b['latency'] - a['latency']) * 1e12:.3f}")
    print(f"energy_diff_pct = {(b['energy'] - a['energy']) / a['energy'] * 100:.3f}")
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
