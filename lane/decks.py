"""The lane's decks: the stimuli (PRBS7 data and the forwarded strobe at the DRAM pre-drivers), the links, the
receiver (spice/igmara_rx.sp) with its codes as static levels from the logic, and the transient that writes the
waveform file. Times are the lane's: bit k of every stimulus occupies [T0 + k UI, T0 + (k+1) UI)."""

import math

from lane import LaneError, stimulus

UI = 500e-12
WORD_PERIOD = 8 * UI       # demux12 presents one 8-bit word each 4 ns (250 MHz)
HOLD = 2e-9                # the logic takes a word half a word period after the wclk edge that presents it
PRBS_SEED = 0x5A           # fixed seed of the PRBS7 generator
PRBS_PERIOD = 127
T_START = 4e-9             # first data bit launched at the DRAM driver; DQS runs from t = 0 to the end
T_RSTB = 6e-9              # the divider's reset released after the first DQS pulses (the channel shortens them
                           # from a static start, and a runt pulse can leave div4ph's ring in a wrong state)
T_SETTLE = 20e-9           # words of the PRBS run presented before this are its preamble and are not counted
T_DQS = 2 * UI             # strobe period (1 GHz)
MIN_BITS = 254             # bits counted over the PRBS runs together (rows prbs_bits and prbs_bits_tt)
PRBS_RUNS = 3              # PRBS runs side by side, each of one stretch of the same PRBS7 stream (prbs_starts)
RUN_BITS = 88              # the fewest bits that each PRBS run counts
T_EDGE = 60e-12            # 0-100 % edge of the stimulus at the pre-driver input
T0 = 100e-12               # bit k of every stimulus occupies [T0 + k UI, T0 + (k+1) UI)
R_SRC = 50.0               # source impedance of every stimulus
CELLS = ["odt", "vref_ladder", "sampler", "srlatch", "demux12", "dqs_rx", "dly_line", "div4ph", "clkbuf"]

# Run-time settings of the lane's transients, chosen on a check against the full-accuracy settings (every vector
# kept, no bypass): the same codes at tt gave the same captured bits and the same eye, latency and energy within the
# tolerances recorded in docs/notes/lane.md, "Run-time settings".
RUN_SETTINGS = dict(step=2e-12, maxstep=10e-12, options=".options bypass=1 vntol=1e-5 abstol=1e-10")

# the samplers' latch outputs q0..q3 (srlatch, sampler k's decision) are what the margin runs judge
LANE_VECTORS = ["v(dq)", "v(xrx.vref)", "v(xrx.ck0)", "v(xrx.ck90)", "v(xrx.ck180)", "v(xrx.ck270)", "v(wclk)"] + \
               [f"v(w{k})" for k in range(8)] + [f"v(xrx.q{k})" for k in range(4)] + ["i(vvdd)", "i(vvddq)"]
SAVE_VECTORS = [v if not v.startswith("i(") else v[2:-1] + "#branch" for v in LANE_VECTORS]


def bits_of(code, n):
    """Code bits MSB first."""
    return [(code >> k) & 1 for k in range(n - 1, -1, -1)]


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


def stimuli(vdd2, data, t_end=None, idle=0, n_lead=None):
    """PWL sources: DQ data (idle at `idle`, low by default, before T_START and from the operating point on, then
    `data`, then its last level held), DQS_t/DQS_c (a 1 GHz
    clock from t = 0, an edge at every bit boundary of the data: edge-aligned, running on to t_end when given, past
    the data), all at the pre-drivers' inputs through R_SRC. Returns the sources and the whole sent sequence (idle
    bits first: sent bit n launches at T0 + n UI).

    The strobe runs to the run's end because the receiver presents a word only on the strobe's edges: a word whose
    last bit came a latency before the strobe stopped was never presented (seen when margin runs were judged on the
    words and their data stopped 8 bits after their section: behind a channel with 2 ns more delay demux12's word
    boundary fell 4 bits later, and the word holding the section's last bits needed the strobe after its end); a
    margin run's latches, which it is judged on now, also decide only on the strobe's edges."""
    if idle not in (0, 1) or isinstance(idle, bool):
        raise LaneError(f"idle level {idle!r}: 0 or 1")
    dq = [idle] * (n_idle() if n_lead is None else n_lead) + list(data)
    n_clk = len(dq) if t_end is None else max(len(dq), int(math.ceil((t_end - T0) / UI)))
    clk = [1 - (k % 2) for k in range(n_clk)]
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


def lane_deck(r, codes, data, t_end, idle=0, n_lead=None, rstb_time=T_RSTB):
    """The whole-lane deck: links, receiver, codes (rstb released at rstb_time), the transient with the lane's
    run-time settings (RUN_SETTINGS), and the waveform file lane.txt (LANE_VECTORS); the DQ driver at `idle`
    through the operating point and the idle bits (stimuli: n_lead of them, n_idle() by default). Returns (body,
    sent bits)."""
    s = RUN_SETTINGS
    src, dq = stimuli(r.vdd2, data, t_end, idle, n_lead)
    save = f"save {' '.join(SAVE_VECTORS)}\n"
    body = f"""{supplies(r)}
.param vdd2={r.vdd2}
{src}
{links()}
{code_sources(codes, rstb_time=rstb_time)}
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


def prbs_data(t_end, start=0):
    """The data bits of a PRBS run ending at t_end: the PRBS7 stream (PRBS_SEED) from its bit `start` on, as many
    bits as reach from T_START past t_end."""
    if isinstance(start, bool) or not isinstance(start, int) or start < 0:
        raise LaneError(f"PRBS stream start {start!r}: a whole number from 0")
    n = int(math.ceil((t_end - T_START) / UI)) + 2
    return prbs_bits(start + n)[start:]


def run_bits(total=MIN_BITS, runs=PRBS_RUNS):
    """The bits that each of `runs` PRBS runs must count for `total` over them all, and no fewer than RUN_BITS."""
    if runs < 1 or total < 1:
        raise LaneError(f"PRBS runs: {runs} runs for {total} bits")
    return max(RUN_BITS, int(math.ceil(total / runs)))


def words_at_most(t_end):
    """The most words that a PRBS run ending at t_end can count: its words are presented every WORD_PERIOD from the
    first wclk edge at or after T_SETTLE (which demux12's word boundary puts anywhere in [T_SETTLE, T_SETTLE +
    WORD_PERIOD)), and each is taken HOLD after its edge, inside the run."""
    return int(math.floor((t_end - HOLD - T_SETTLE) / WORD_PERIOD + 1e-9)) + 1


def prbs_starts(t_end, runs=PRBS_RUNS):
    """Where in the PRBS7 stream each run's data start: run k at stream bit k * 8 * words_at_most(t_end), so that
    the stream bits that the runs count follow one another and none is counted twice, whatever word boundary each
    run's divider takes. Each run's data start T_SETTLE - T_START (16 ns, 32 bits) before its first counted word can
    be presented, as the one run's did: its settling preamble is the stream's own bits before its counted ones."""
    return [k * 8 * words_at_most(t_end) for k in range(runs)]
