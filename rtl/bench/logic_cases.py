"""cocotb cases of the logic bench (run by rtl/bench/run.py and train.py; not a pytest module).

The bench stands for the DRAM and the analog side around igmara_logic (rtl/bench/tb_igmara.sv): whenever a code
changes, the model (LaneModel.capture on whole PRBS7 periods, cached per code set) decides the samplers' bits from
the codes that the logic drives, and the HDL side plays them out as demux12's words at 250 MHz, garbled while the
analog side settles. Every case records its verdict (and the reason of a failure) in the JSON-lines file named by
IGMARA_RESULTS; a case that fails never stops the others.

Environment: IGMARA_PARAMS (model parameters JSON), IGMARA_DFE (the DFE code, from the budget), IGMARA_RESULTS,
IGMARA_MODE ("bench": every case; "train": the nominal training only, its record written to IGMARA_TRAIN_OUT).
"""

import functools
import json
import os
import random
import sys

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

import dram  # noqa: E402
import measure  # noqa: E402
from model.params import load_params  # noqa: E402
from model.pd_model import LaneModel  # noqa: E402

# register addresses (rtl/reg_block.sv)
A_ID, A_CTRL, A_STATUS, A_VREF, A_DLY, A_DFE, A_TRIM, A_SLIP = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C
A_ERRCNT, A_WORDCNT, A_SETTLE, A_POINT, A_TMO, A_RXWORD, A_MAP = 0x20, 0x24, 0x28, 0x2C, 0x30, 0x34, 0x100
A_EYEMIN, A_FIFO, A_ABORT = 0x38, 0x3C, 0x40
RESET_VALUES = {A_ID: 0x49474D41, A_CTRL: 0x000001F0, A_STATUS: 0, A_VREF: 28, A_DLY: 0, A_DFE: 0,
                A_TRIM: 0x10101010, A_SLIP: 0, A_ERRCNT: 0, A_WORDCNT: 0, A_SETTLE: 0x00403410,
                A_POINT: 0x04000020, A_TMO: 0x0007326C, A_RXWORD: 0, A_EYEMIN: 0x00000101, A_FIFO: 1, A_ABORT: 0}
STEP_NAMES = {0: "idle", 1: "cal", 2: "eye", 3: "align", 4: "check"}
CLK_NS = 8
TRAIN_LIMIT_NS = 8_000_000     # bench watchdog: the eye step's own time-out is 2^19 cycles (4.2 ms)
PRBS_PHASE = 37                # the DRAM's PRBS7 starts 37 bits into its period
# The logic's map is compared exactly with the model's map for the pattern it measures on (capture() on PRBS7, the
# bench's own decisions), and separately with the model's worst-case margin_map, one-sided: PRBS7 holds every 7-bit
# pattern but not every pattern of the pulse's longer memory, nor its far tail's worst (about half of it), so its
# eye may be larger than the worst case by any amount (recorded, worst_case_excess), never smaller.
MAP_TOL = None                 # codes: the most the PRBS7 map may reach beyond the worst case (None: no bound)
CENTRE_TOL = 3                 # codes: trained centre against the model's centre of its margin_map
AFTER_WORDS = 2048             # words counted by the live checker after training (32768 bits)
APB_WAIT = 4                   # clk cycles an access phase may last (wait states) before the bench gives up
NOISE_SEED = 2026              # the model's noise and jitter in the nominal and calibration cases (numpy generator)
NOISE_REACH = 6                # sigma of the drawn jitter and noise by which the noiseless worst-case map is eroded
                               # before a noisy map must cover it (measure.erode): a 6-sigma excursion has a chance of
                               # 2e-9 a bit, far below one over the bits that the raster takes at all its points


def st_fields(s):
    return {"busy": s & 1, "done": s >> 1 & 1, "fail": s >> 2 & 1, "timeout": s >> 3 & 1,
            "tmo_step": s >> 4 & 7, "step": s >> 8 & 7, "step_done": s >> 12 & 15, "step_fail": s >> 16 & 15,
            "cal_fail": s >> 20 & 15, "locked": s >> 24 & 1, "overflow": s >> 25 & 1, "eye_small": s >> 26 & 1,
            "aborted": s >> 27 & 1}


def record(name, reasons, info=None):
    path = os.environ.get("IGMARA_RESULTS")
    rec = {"case": name, "ok": not reasons, "reasons": reasons, "info": info or {}}
    if path:
        with open(path, "a") as f:
            f.write(json.dumps(rec) + "\n")
    cocotb.log.info("case %s: %s%s", name, "pass" if not reasons else "FAIL: ", "; ".join(reasons))


class Bench:
    def __init__(self, dut, model, seed=1, noise_seed=None, closed_seed=None):
        self.dut = dut
        self.model = model
        self.side = dram.AnalogSide(model, noise_seed=noise_seed, closed_seed=closed_seed)
        self.phase = PRBS_PHASE
        self.align_phase = 0
        self.silent = False
        self.rng = random.Random(seed)
        self.trace = []
        self.last = None
        self.task = None

    # ---- APB ----
    async def transfer(self, addr, data=None, idle=True):
        """One APB transfer (a write when data is given), from its setup phase on the next clk edge; the access
        phase lasts until pready (at most APB_WAIT cycles). Returns (prdata or None, pslverr). idle: psel falls
        after it; otherwise the bus is left in the access phase's last cycle, for a transfer straight after."""
        d = self.dut
        await RisingEdge(d.clk)
        d.psel.value, d.penable.value, d.pwrite.value = 1, 0, 0 if data is None else 1
        d.paddr.value = addr
        if data is not None:
            d.pwdata.value = data
        await RisingEdge(d.clk)
        d.penable.value = 1
        for _ in range(APB_WAIT):
            await FallingEdge(d.clk)
            if not d.pready.value.is_resolvable:
                raise measure.MeasureError(f"transfer 0x{addr:03x}: pready {d.pready.value} is unknown")
            if int(d.pready.value):
                break
            await RisingEdge(d.clk)
        else:
            raise measure.MeasureError(f"transfer 0x{addr:03x}: no pready within {APB_WAIT} cycles")
        val = None
        if data is None:
            if not d.prdata.value.is_resolvable:
                raise measure.MeasureError(f"read 0x{addr:03x}: prdata {d.prdata.value} is unknown")
            val = int(d.prdata.value)
        err = int(d.pslverr.value)
        if idle:
            await RisingEdge(d.clk)
            d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        return val, err

    async def write(self, addr, data):
        return (await self.transfer(addr, data))[1]

    async def read(self, addr):
        return await self.transfer(addr)

    async def read_ok(self, addr):
        v, e = await self.read(addr)
        if e:
            raise measure.MeasureError(f"read 0x{addr:03x} answered pslverr")
        return v

    # ---- reset and the analog side ----
    async def reset(self):
        d = self.dut
        d.wclk_en.value = 1
        d.rst_n.value = 0
        await Timer(100, "ns")
        await RisingEdge(d.clk)
        d.rst_n.value = 1
        await Timer(200, "ns")

    def codes(self):
        d = self.dut
        return {"vref": int(d.vref_code.value), "dly": int(d.dly_code.value), "dfe": int(d.dfe_code.value),
                "trims": [int(d.trim0.value), int(d.trim1.value), int(d.trim2.value), int(d.trim3.value)],
                "cal": int(d.cal.value), "pat": int(d.pat_sel.value)}

    def apply(self):
        d = self.dut
        c = self.codes()
        if self.last is not None and c["dly"] != self.last["dly"] and self.rng.random() < 0.5:
            d.adj_seq.value = int(d.adj_seq.value) + 1        # demux12's nibble pairing moves
        pat = 1 if c["pat"] == 1 else 0
        phase = self.align_phase if pat == 1 else self.phase
        d.stream.value = self.side.stream_value(c, pat, phase, self.silent)
        if self.last is None or c != self.last:
            step = int(d.u_logic.u_seq.step.value)
            self.trace.append([int(d.cycle.value), STEP_NAMES.get(step, str(step)), c["vref"], c["dly"]])
        self.last = c

    async def analog(self):
        d = self.dut
        sigs = [d.vref_code, d.dly_code, d.dfe_code, d.trim0, d.trim1, d.trim2, d.trim3, d.cal, d.pat_sel]
        while True:
            await First(*[s.value_change for s in sigs])
            await Timer(1, "ps")
            self.apply()

    def start_analog(self):
        self.last = None
        self.apply()
        self.task = cocotb.start_soon(self.analog())

    def refresh(self):
        """Rewrite the stream (after a change of the bench's own settings: phase, silence)."""
        self.last = None
        self.apply()

    async def run_training(self, ctrl, limit_ns=TRAIN_LIMIT_NS):
        """Start training with CTRL = ctrl (start bit added); wait for done. Returns (status fields, cycles)."""
        d = self.dut
        c0 = int(d.cycle.value)
        err = await self.write(A_CTRL, ctrl | 1)
        if err:
            raise measure.MeasureError("CTRL write to start training answered pslverr")
        await RisingEdge(d.clk)
        await RisingEdge(d.clk)
        if not int(d.u_logic.u_seq.done.value):
            await First(RisingEdge(d.u_logic.u_seq.done), Timer(limit_ns, "ns"))
            if not int(d.u_logic.u_seq.done.value):
                return None, int(d.cycle.value) - c0
        s = await self.read_ok(A_STATUS)
        return st_fields(s), int(d.cycle.value) - c0

    async def read_map(self):
        words = [await self.read_ok(A_MAP + 4 * k) for k in range(64)]
        return measure.map_from_regs(words), words

    async def live_errors(self, words):
        """Let the live checker run for `words` words; (ERRCNT, WORDCNT)."""
        await Timer(words * CLK_NS, "ns")
        return await self.read_ok(A_ERRCNT), await self.read_ok(A_WORDCNT)


def trims_of(model):
    t = model.expected_trims()
    return [16 if x is None else int(x) for x in t], [x is None for x in t]


def expected_cal(model):
    """The model's trims and the mask of the samplers whose calibration it fails."""
    exp_trims, exp_fail = trims_of(model)
    return exp_trims, sum(1 << k for k in range(4) if exp_fail[k])


def setup():
    params = load_params(os.environ["IGMARA_PARAMS"])
    dfe = int(os.environ["IGMARA_DFE"])
    return params, dfe


_models = {}
_maps = {}


def margin_map(model, dfe, trims):
    key = (id(model), dfe, tuple(trims))
    if key not in _maps:
        _maps[key] = model.margin_map(dfe, list(trims))
    return _maps[key]


def lane_model(params, offsets=None, noise_vrms=None):
    key = (None if offsets is None else tuple(offsets), noise_vrms)
    if key not in _models:
        p = dict(params)
        if offsets is not None:
            p["offset_v"] = list(offsets)
        if noise_vrms is not None:
            p["noise_vrms"] = float(noise_vrms)
        _models[key] = LaneModel(p, race=True)
    return _models[key]


# codes written before a training that must fail: distinct from every reset value and from what the training sets
CODES_BEFORE = {"vref": 20, "dly": 5, "trims": [0x11, 0x0C, 0x13, 0x0A], "slip": 3}
CAL_LIMIT_NS = 1_000_000       # bench watchdog of a training that ends in its calibration or its alignment


def trim_word(t):
    """The TRIM register's word for the four trims t."""
    return t[0] | t[1] << 8 | t[2] << 16 | t[3] << 24


def trim_span(params):
    ts = params["trim_shift_v"]
    return max(ts) - min(ts)


def offsets_in_range(params):
    """calibration_offsets' raw offsets: inside the trim range (fractions of its half-span), unequal, both signs."""
    span = trim_span(params)
    return [0.35 * span / 2, -0.2 * span / 2, 0.05 * span / 2, -0.8 * span / 2]


def offsets_out_of_range(params):
    """calibration_cannot_succeed's raw offsets: sampler 1 far below the trim range (never a majority of 0), sampler
    2 far above (already 0 at -15)."""
    span = trim_span(params)
    return [0.0, -span, span, 0.0]


def bench_case(case):
    """A cocotb case of the bench only (IGMARA_MODE "bench"; in train mode it does nothing), called as
    case(dut, params, dfe) with the model parameters and the DFE code of setup()."""
    @functools.wraps(case)
    async def run(dut):
        if os.environ.get("IGMARA_MODE") != "bench":
            return
        params, dfe = setup()
        await case(dut, params, dfe)
    return cocotb.test()(run)


async def started_bench(dut, model, silent=False, align_phase=0, dfe=None, codes_before=False, **seeds):
    """A Bench on `model` (seeds: Bench's noise_seed, closed_seed) out of reset with its analog side running, then in
    this order the DFE write of `dfe` (its pslverr not looked at) and, with codes_before, write_codes_before."""
    b = Bench(dut, model, **seeds)
    b.silent = silent
    b.align_phase = align_phase
    await b.reset()
    b.start_analog()
    if dfe is not None:
        await b.write(A_DFE, dfe)
    if codes_before:
        await write_codes_before(b)
    return b


async def write_codes_before(b):
    c = CODES_BEFORE
    for a, val in ((A_VREF, c["vref"]), (A_DLY, c["dly"]), (A_SLIP, c["slip"]), (A_TRIM, trim_word(c["trims"]))):
        if await b.write(a, val):
            raise measure.MeasureError(f"write 0x{a:03x} answered pslverr")


def status_is(st, **want):
    """Whether the status fields st hold every field of want (st None, a training that hung: never)."""
    return st is not None and all(st[k] == v for k, v in want.items())


# the status of a training whose eye step (align step) failed, with no time-out
EYE_FAILED = {"done": 1, "fail": 1, "step_fail": 0b0010, "timeout": 0}
ALIGN_FAILED = {"done": 1, "fail": 1, "step_fail": 0b0100, "timeout": 0}


async def failed_training(b, reasons, ctrl, name, want, expected, limit_ns=TRAIN_LIMIT_NS):
    """Run a training (CTRL = ctrl) that must end in a failure: a hang (`name` did not finish) or a status without
    every field of want (`expected`: what it should show, in words) is a reason. Returns (status fields, cycles)."""
    st, cycles = await b.run_training(ctrl, limit_ns=limit_ns)
    if st is None:
        reasons.append(f"{name} did not finish (hang)")
    elif not status_is(st, **want):
        reasons.append(f"status {st}: {expected} expected")
    return st, cycles


async def calibration_after(b, reasons, what, **want):
    """A calibration alone after `what` (the abort, the reset) must end with every field of want."""
    st, _ = await b.run_training(0x110, limit_ns=CAL_LIMIT_NS)
    if not status_is(st, **want):
        reasons.append(f"calibration after {what}: status {st}")


async def eye_step_running(b, reasons, what):
    """Start a whole training (every step) and let it run 30 us, past the calibration, inside the eye step, which
    STATUS must show running (`what`: the event that comes next, for the reason)."""
    await b.write(A_CTRL, 0x1F1)
    await Timer(30_000, "ns")                    # past the calibration, inside the eye step
    st = st_fields(await b.read_ok(A_STATUS))
    if not (st["busy"] and st["step"] == 2):
        reasons.append(f"status {st} before the {what}: the eye step running expected")


async def reset_value_reasons(b, what):
    """Every register and map column at its reset value (`what` begins each reason)."""
    out = []
    for a, want in RESET_VALUES.items():
        v, e = await b.read(a)
        if e or v != want:
            out.append(f"{what} 0x{a:03x}: 0x{v:08x} (pslverr {e}), 0x{want:08x} expected")
    for k in range(64):
        v, e = await b.read(A_MAP + 4 * k)
        if e or v:
            out.append(f"{what} map column {k}: 0x{v:08x} (pslverr {e})")
            break
    return out


async def pins_now(b):
    """The codes at the pins with SLIP, as CODES_BEFORE gives them (vref, dly, trims, slip), and all the pins."""
    c = b.codes()
    slip = await b.read_ok(A_SLIP)
    return {"vref": c["vref"], "dly": c["dly"], "trims": c["trims"], "slip": slip}, c


async def restored_reasons(b, what):
    """After a training that failed or timed out: the pins (vref, dly, trims, slip) as before it, cal and pat_sel 0."""
    got, c = await pins_now(b)
    want = CODES_BEFORE
    out = []
    if got != want:
        out.append(f"{what}: codes {got}, the codes from before the training {want} expected")
    if c["cal"]:
        out.append(f"{what}: the cal pin stays 1")
    if c["pat"]:
        out.append(f"{what}: pat_sel stays {c['pat']}")
    return out


async def resync(b):
    """Resync the PRBS7 checker (CTRL[12], every step enabled as at reset) and give it 1 us."""
    await b.write(A_CTRL, 0x1000 | 0x1F0)
    await Timer(1000, "ns")


# ------------------------------------------------------------------------------------------------ training
async def nominal_training(dut, params, dfe):
    """The nominal training; returns (record for train.py, reasons)."""
    b = await started_bench(dut, lane_model(params), noise_seed=NOISE_SEED)
    reasons = []
    if await b.write(A_DFE, dfe):
        reasons.append("DFE write answered pslverr")
    st, cycles = await b.run_training(0x1F0)
    if st is None:
        return None, [f"training did not finish within {TRAIN_LIMIT_NS / 1e6:.0f} ms (hang)"], b
    codes = b.codes()
    slip = await b.read_ok(A_SLIP)
    (P, cols), words = await b.read_map()
    err_after, words_after = await b.live_errors(AFTER_WORDS)
    out = {"vref_code": codes["vref"], "dly_code": codes["dly"], "dfe_code": codes["dfe"], "trims": codes["trims"],
           "slip": slip, "status": st, "map": P, "map_words": words, "trace": b.trace, "prbs_errors_after": err_after,
           "prbs_bits_after": 16 * words_after, "cycles": cycles, "model_captures": b.side.calls,
           "model_seconds": round(b.side.seconds, 1)}
    if not status_is(st, fail=0, timeout=0, done=1, step_done=15):
        reasons.append(f"training status {st}")
    return out, reasons, b


def check_nominal(out, params, dfe, side):
    """The nominal training's results against the model."""
    reasons = []
    model = lane_model(params)
    exp_trims, exp_fail = trims_of(model)
    if any(exp_fail):
        reasons.append(f"the model's own calibration fails on samplers {exp_fail}: nominal case not nominal")
    if out["trims"] != exp_trims:
        reasons.append(f"trims {out['trims']} against the model's expected_trims {exp_trims} (exact)")
    # the exact map that the logic should see: at every point, whether the bench's own decisions are a PRBS7 stream
    # (the logic's check is self-synchronising: it also passes the bits taken one UI late near a bit boundary)
    ref = [[0] * 64 for _ in range(64)]
    for v in range(64):
        for d in range(64):
            ref[v][d] = int(side.checker_pass({"vref": v, "dly": d, "dfe": out["dfe_code"], "trims": out["trims"]},
                                              PRBS_PHASE))
    want = measure.column_entries(ref)
    bad_cols = [d for d in range(64) if want[d] != out["map_words"][d]]
    if bad_cols:
        reasons.append(f"map columns {bad_cols[:8]} differ from the model's PRBS7 decisions (exact)")
    # against the model's worst-case map, separately: it must lie inside the PRBS7 map
    mm = margin_map(model, dfe, exp_trims)
    W = [[int(mm[v][d]) for d in range(64)] for v in range(64)]
    out["worst_case_excess"] = measure.worst_case_excess(out["map"], W)
    if side.rng is not None:
        # the bench drew the model's noise and jitter: a worst-case pass must survive NOISE_REACH sigma of them
        W = measure.erode(W, model.delay.mean(axis=1), NOISE_REACH * model.p["jitter_rms_s"], model.vref,
                          NOISE_REACH * model.p["noise_vrms"])
    cmp = measure.compare_to_worst_case(out["map"], W, MAP_TOL, MAP_TOL)
    if cmp:
        reasons.append(f"map against the model's margin_map: {'; '.join(cmp[:4])}"
                       + (f" (+{len(cmp) - 4} more)" if len(cmp) > 4 else ""))
    c_rule = measure.centre(out["map"])
    if c_rule != (out["vref_code"], out["dly_code"]):
        reasons.append(f"centre {(out['vref_code'], out['dly_code'])} is not the centre rule on its own map {c_rule}")
    if not mm.any():
        reasons.append("the model's margin_map has no pass")
    else:
        mc = model.centre(mm)
        if abs(mc[0] - out["vref_code"]) > CENTRE_TOL or abs(mc[1] - out["dly_code"]) > CENTRE_TOL:
            reasons.append(f"centre {(out['vref_code'], out['dly_code'])} against the model's centre {mc} "
                           f"(tolerance {CENTRE_TOL})")
        out["model_centre"] = [int(mc[0]), int(mc[1])]
    if out["prbs_errors_after"] != 0 or out["prbs_bits_after"] < 16 * (AFTER_WORDS - 64):
        reasons.append(f"after training: {out['prbs_errors_after']} PRBS7 errors in {out['prbs_bits_after']} bits")
    out["expected_trims"] = exp_trims
    out["ref_map_passes"] = sum(map(sum, ref))
    out["margin_map_passes"] = int(mm.sum())
    out["map_passes"] = sum(map(sum, out["map"]))
    return reasons


@bench_case
async def case_registers(dut, params, dfe):
    """Register reset values, read-back, and refused accesses."""
    # DQ held low: the live registers (ERRCNT, WORDCNT, RXWORD, lock) stay at rest
    b = await started_bench(dut, lane_model(params), silent=True)
    record("register_reset", await reset_value_reasons(b, "reset value of"))
    reasons = []
    rw = [(A_VREF, 0x2A, 0x3F), (A_DLY, 0x15, 0x3F), (A_DFE, 0x5, 0x7), (A_TRIM, 0x1F0A1303, 0x1F1F1F1F),
          (A_SLIP, 0x9, 0xF), (A_SETTLE, 0x00112233, 0xFFFFFF), (A_POINT, 0x12340056, 0xFFFF00FF),
          (A_TMO, (3 << 15) | (7 << 10) | (23 << 5) | 1, 0xFFFFF), (A_EYEMIN, 0x00002A15, 0x7F7F),
          (A_FIFO, 0x00000002, 0x1), (A_FIFO, 0x00000001, 0x1), (A_ABORT, 1, 0), (A_CTRL, 0x00000A50, 0x1FF0)]
    for a, val, mask in rw:
        e = await b.write(a, val)
        v = await b.read_ok(a)
        if e or v != (val & mask):
            reasons.append(f"0x{a:03x}: wrote 0x{val:08x}, read 0x{v:08x} (pslverr {e})")
    c = b.codes()
    if (c["vref"], c["dly"], c["dfe"], c["trims"], c["cal"], c["pat"]) != (0x2A, 0x15, 5, [3, 0x13, 0x0A, 0x1F], 1, 2):
        reasons.append(f"code outputs {c} do not follow the registers")
    if int(dut.odt_en.value) != 0:
        reasons.append("odt_en does not follow CTRL[8]")
    for a, what in ((0x3FC, "unmapped"), (0x00D, "unaligned"), (A_ID, "read-only ID"), (A_STATUS, "read-only STATUS")):
        if not await b.write(a, 0x1234):
            reasons.append(f"write to {what} 0x{a:03x} not refused")
    if not await b.write(A_TMO, 24):
        reasons.append("TMO field 24 not refused")
    if (await b.read(0x3FC))[1] == 0:
        reasons.append("read of unmapped 0x3fc not refused")
    if await b.read_ok(A_ID) != RESET_VALUES[A_ID]:
        reasons.append("ID changed by a refused write")
    record("register_readback", reasons)


@cocotb.test()
async def case_nominal(dut):
    """Nominal training (also the train.py run)."""
    params, dfe = setup()
    b_out, reasons = None, []
    try:
        out, reasons, b = await nominal_training(dut, params, dfe)
        if out is not None and os.environ.get("IGMARA_MODE") == "bench":
            reasons += check_nominal(out, params, dfe, b.side)
            out["failures"] = reasons
        b_out = out
    except Exception as e:   # a measurement that cannot be made fails the case
        reasons.append(f"{type(e).__name__}: {e}")
    if os.environ.get("IGMARA_MODE") == "train":
        path = os.environ["IGMARA_TRAIN_OUT"]
        with open(path, "w") as f:
            json.dump({"out": b_out, "reasons": reasons}, f)
        return
    info = {} if b_out is None else {k: b_out[k] for k in ("vref_code", "dly_code", "trims", "slip", "cycles",
                                                            "prbs_errors_after", "prbs_bits_after", "map_passes",
                                                            "ref_map_passes", "margin_map_passes", "worst_case_excess",
                                                            "model_centre", "model_captures", "model_seconds")
                                 if k in b_out}
    record("nominal_training", reasons, info)


async def cal_case(dut, params, name, offsets, exp_fail_mask):
    model = lane_model(params, offsets)
    b = await started_bench(dut, model, noise_seed=NOISE_SEED)
    reasons = []
    exp_trims, mask = expected_cal(model)
    if mask != exp_fail_mask:
        reasons.append(f"the model's calibration fails 0x{mask:x}, the case is built for 0x{exp_fail_mask:x}")
    if exp_fail_mask:
        await write_codes_before(b)      # a calibration that fails puts these back
    st, cycles = await b.run_training(0x110, limit_ns=CAL_LIMIT_NS)     # calibration alone
    if st is None:
        reasons.append("calibration did not finish (hang)")
    else:
        c = b.codes()
        if exp_fail_mask:
            reasons += await restored_reasons(b, "after the failed calibration")
        elif c["trims"] != exp_trims:
            reasons.append(f"trims {c['trims']} against the model's {exp_trims}")
        if st["cal_fail"] != exp_fail_mask:
            reasons.append(f"calibration fail bits 0x{st['cal_fail']:x}, 0x{exp_fail_mask:x} expected")
        if st["fail"] != (1 if exp_fail_mask else 0) or st["timeout"] or st["step_done"] & 1 == 0:
            reasons.append(f"status {st}")
        if c["cal"]:
            reasons.append("cal left high")
    record(name, reasons, {"trims": None if st is None else b.codes()["trims"], "expected": exp_trims,
                           "cycles": cycles})


@bench_case
async def case_calibration(dut, params, dfe):
    """Calibration with raw offsets across the trim range (exact trims), and one that can't succeed."""
    await cal_case(dut, params, "calibration_offsets", offsets_in_range(params), 0)
    await cal_case(dut, params, "calibration_cannot_succeed", offsets_out_of_range(params), 0b0110)


@bench_case
async def case_no_eye(dut, params, dfe):
    """The DRAM sends nothing (DQ held low): no eye anywhere, reported as the eye step's failure."""
    b = await started_bench(dut, lane_model(params), silent=True, dfe=dfe, codes_before=True)
    reasons = []
    st, cycles = await failed_training(b, reasons, 0x1F0, "training", EYE_FAILED, "the eye step's failure")
    if st is not None:
        reasons += await restored_reasons(b, "after no eye")
        (P, cols), _ = await b.read_map()
        if sum(map(sum, P)):
            reasons.append(f"{sum(map(sum, P))} points pass with no data sent")
    record("no_eye", reasons, {"cycles": cycles})


@bench_case
async def case_timeout(dut, params, dfe):
    """No strobe (wclk stopped): no word ever arrives; the calibration step must time out."""
    b = await started_bench(dut, lane_model(params), codes_before=True)
    dut.wclk_en.value = 0
    reasons = []
    want = {"done": 1, "fail": 1, "timeout": 1, "tmo_step": 1}
    st, cycles = await failed_training(b, reasons, 0x1F0, "training", want, "a time-out of step 1",
                                       limit_ns=CAL_LIMIT_NS)
    if status_is(st, **want) and cycles > (1 << 12) + 64:
        reasons.append(f"time-out after {cycles} cycles, the limit is 4096")
    if st is not None:
        reasons += await restored_reasons(b, "after the calibration's time-out")
    dut.wclk_en.value = 1
    record("timeout_no_wclk", reasons, {"cycles": cycles})


@bench_case
async def case_eye_timeout(dut, params, dfe):
    """The eye step cut short by its own time-out (TMO eye 2^10 cycles); accesses refused while training runs; a
    training after the abort runs normally."""
    b = await started_bench(dut, lane_model(params), dfe=dfe)
    reasons = []
    if await b.write(A_TMO, (12 << 15) | (12 << 10) | (10 << 5) | 12):
        reasons.append("TMO write refused")
    await write_codes_before(b)
    await b.write(A_CTRL, 0x1E1)                         # eye, align, check
    await Timer(100, "ns")
    busy = st_fields(await b.read_ok(A_STATUS))["busy"]
    if not busy:
        reasons.append("not busy after start")
    v_before = int(dut.vref_code.value)
    e_w = await b.write(A_VREF, 0x3F)
    e_m = (await b.read(A_MAP))[1]
    e_c = await b.write(A_CTRL, 0x1F1)
    if not (e_w and e_m and e_c):
        reasons.append(f"accesses during training not refused (VREF write {e_w}, MAP read {e_m}, CTRL write {e_c})")
    await First(RisingEdge(dut.u_logic.u_seq.done), Timer(100_000, "ns"))
    st = st_fields(await b.read_ok(A_STATUS))
    if not status_is(st, done=1, fail=1, timeout=1, tmo_step=2):
        reasons.append(f"status {st}: a time-out of step 2 expected")
    if int(dut.vref_code.value) == 0x3F and v_before != 0x3F:
        reasons.append("the refused VREF write took effect")
    reasons += await restored_reasons(b, "after the eye step's time-out")
    await b.write(A_TMO, RESET_VALUES[A_TMO])
    await calibration_after(b, reasons, "the abort", fail=0, timeout=0, step_done=1)
    record("timeout_eye_step", reasons, {"cycles_limit": 1 << 10})


async def manual_codes(b, params, dfe):
    """Codes set by hand at the model's centre (trims from the model): the alignment and error cases."""
    model = b.model
    exp_trims, _ = trims_of(model)
    mm = margin_map(model, dfe, exp_trims)
    if not mm.any():
        raise measure.MeasureError("the model's margin_map has no pass")
    v, d = model.centre(mm)
    for a, val in ((A_VREF, int(v)), (A_DLY, int(d)), (A_DFE, dfe),
                   (A_TRIM, trim_word(exp_trims))):
        if await b.write(a, val):
            raise measure.MeasureError(f"write 0x{a:03x} answered pslverr")
    return int(v), int(d), exp_trims


@bench_case
async def case_prbs_errors(dut, params, dfe):
    """Planted PRBS7 errors at the model's centre are counted exactly."""
    b = await started_bench(dut, lane_model(params))
    reasons = []
    try:
        v, d, trims = await manual_codes(b, params, dfe)
        if not b.side.reference_pass({"vref": v, "dly": d, "dfe": dfe, "trims": trims}, PRBS_PHASE):
            raise measure.MeasureError("the model decides some PRBS7 bit wrong at its own centre")
        await Timer(2000, "ns")
        await resync(b)
        await b.write(A_ERRCNT, 0)                       # clear
        await Timer(1000, "ns")
        st = st_fields(await b.read_ok(A_STATUS))
        if not st["locked"]:
            raise measure.MeasureError("the checker does not lock at the model's centre")
        masks = [0x01, 0x80, 0x10, 0x24, 0xFF, 0x08, 0x42]   # 1 + 1 + 1 + 2 + 8 + 1 + 2 = 16 wrong bits
        planted = 0
        for m in masks:
            dut.flip_mask.value = m
            dut.flip_seq.value = int(dut.flip_seq.value) + 1
            planted += bin(m).count("1")
            await Timer(200 * CLK_NS, "ns")
        e0 = await b.read_ok(A_ERRCNT)
        w0 = await b.read_ok(A_WORDCNT)
        if e0 != planted:
            reasons.append(f"{e0} errors counted, {planted} planted")
        if not st_fields(await b.read_ok(A_STATUS))["locked"]:
            reasons.append("the checker lost its lock on single planted errors")
        await b.write(A_ERRCNT, 0)
        e1 = await b.read_ok(A_ERRCNT)
        if e1 != 0:
            reasons.append(f"ERRCNT {e1} after a clear")
        info = {"planted": planted, "counted": e0, "words": w0}
    except measure.MeasureError as e:
        reasons.append(str(e))
        info = {}
    record("prbs_errors_planted", reasons, info)


@bench_case
async def case_alignment(dut, params, dfe):
    """Word alignment at every slip: the alignment word sent at 16 phases; each must be found, at 16 different
    slips that follow the phase (slip + phase constant modulo 16), and the aligned word must read 0x00FF."""
    b = await started_bench(dut, lane_model(params))
    try:
        await manual_codes(b, params, dfe)
    except measure.MeasureError as e:
        for ph in range(16):
            record(f"alignment_phase_{ph}", [str(e)])
        return
    sums = {}
    for ph in range(16):
        b.align_phase = ph
        b.refresh()
        reasons = []
        st, cycles = await b.run_training(0x1C0, limit_ns=CAL_LIMIT_NS)   # align and check
        slip = word = None
        if st is None:
            reasons.append("alignment did not finish (hang)")
        else:
            slip = await b.read_ok(A_SLIP)
            if st["fail"] or st["step_done"] != 0b1100:
                reasons.append(f"status {st}")
            # the aligned word: ask for the alignment word again by hand, read the gearbox's word
            await b.write(A_CTRL, 0x1C0 | 1 << 10)
            await Timer(1000, "ns")
            word = await b.read_ok(A_RXWORD)
            await b.write(A_CTRL, 0x1C0)
            if word != dram.ALIGN_WORD:
                reasons.append(f"aligned word 0x{word:04x}, 0x{dram.ALIGN_WORD:04x} expected")
            sums[ph] = (slip + ph) % 16
        record(f"alignment_phase_{ph}", reasons, {"slip": slip, "word": word, "cycles": cycles})
    reasons = []
    if len(set(sums.values())) != 1:
        reasons.append(f"slip + phase mod 16 not constant: {sums}")
    record("alignment_slip_follows_phase", reasons, {"slip_plus_phase": sorted(set(sums.values()))})


# ------------------------------------------------------------------------------------------------ later cases
# The cases below hold the logic to the word boundary's independence of its calibration (a slip that is not a
# multiple of 4), to its codes after every way a training can end, and to the bench's own harder stimuli.


@bench_case
async def case_calibration_after_slip(dut, params, dfe):
    """Calibration alone with SLIP = 1 written before it (the offsets of calibration_offsets): the trims must be the
    model's expected ones, sampler for sampler; a slip that is not a multiple of 4 is a normal power-up outcome."""
    model = lane_model(params, offsets_in_range(params))
    b = await started_bench(dut, model)
    reasons = []
    exp_trims, exp_mask = expected_cal(model)
    info = {"expected": exp_trims}
    for slip in (1, 2, 3):
        if await b.write(A_SLIP, slip):
            reasons.append(f"SLIP write {slip} refused")
        st, cycles = await b.run_training(0x110, limit_ns=CAL_LIMIT_NS)
        if st is None:
            reasons.append(f"slip {slip}: calibration did not finish (hang)")
            continue
        c = b.codes()
        info[f"trims_slip_{slip}"] = c["trims"]
        if c["trims"] != exp_trims:
            reasons.append(f"slip {slip}: trims {c['trims']} against the model's {exp_trims}")
        if st["cal_fail"] != exp_mask or st["fail"]:
            reasons.append(f"slip {slip}: calibration fail bits 0x{st['cal_fail']:x}, status fail {st['fail']}")
    record("calibration_after_slip", reasons, info)


@bench_case
async def case_training_twice(dut, params, dfe):
    """Two whole trainings one after the other, the alignment word sent one bit into its period so that the first
    training's slip is not a multiple of 4: the second calibration runs with that slip in place. The samplers' raw
    offsets are calibration_offsets' (unequal trims, so that trims read from the wrong sampler's bits show). Both
    trainings must end done without a failure, with the model's trims and the same codes."""
    model = lane_model(params, offsets_in_range(params))
    b = await started_bench(dut, model, align_phase=1, dfe=dfe)
    reasons = []
    exp_trims, _ = expected_cal(model)
    runs = []
    for k in range(2):
        st, cycles = await b.run_training(0x1F0)
        if st is None:
            reasons.append(f"training {k + 1} did not finish (hang)")
            break
        c = b.codes()
        slip = await b.read_ok(A_SLIP)
        runs.append({"trims": c["trims"], "vref": c["vref"], "dly": c["dly"], "slip": slip, "cycles": cycles})
        if not status_is(st, fail=0, timeout=0, done=1, step_done=15):
            reasons.append(f"training {k + 1}: status {st}")
        if c["trims"] != exp_trims:
            reasons.append(f"training {k + 1}: trims {c['trims']} against the model's {exp_trims}")
    if len(runs) == 2:
        if runs[0]["slip"] % 4 == 0:
            reasons.append(f"the first training's slip {runs[0]['slip']} is a multiple of 4: the case tests nothing")
        if (runs[0]["vref"], runs[0]["dly"], runs[0]["slip"]) != (runs[1]["vref"], runs[1]["dly"], runs[1]["slip"]):
            reasons.append(f"the two trainings differ: {runs[0]} and {runs[1]}")
    record("training_twice", reasons, {"runs": runs})


@bench_case
async def case_alignment_failure(dut, params, dfe):
    """Alignment and check with DQ held low (no alignment word ever arrives): the align step fails, and the pins go
    back to the codes from before the training with pat_sel 0."""
    b = await started_bench(dut, lane_model(params), silent=True, codes_before=True)
    reasons = []
    st, cycles = await failed_training(b, reasons, 0x1C0, "alignment", ALIGN_FAILED, "the align step's failure",
                                       limit_ns=CAL_LIMIT_NS)   # align and check
    if st is not None:
        reasons += await restored_reasons(b, "after the alignment failure")
    record("alignment_failure", reasons, {"cycles": cycles})


@bench_case
async def case_calibration_noise(dut, params, dfe):
    """Calibration with the model's noise above one trim step (1.5 steps rms, fixed-seed draws) and
    calibration_offsets' raw offsets: no sampler fails, and every sampler's remaining offset (raw offset plus its
    trim's shift) is within 2 sigma of 0, where a sampler read from another's bits would be tens of mV off."""
    ts = params["trim_shift_v"]
    step = trim_span(params) / 30
    sigma = 1.5 * step
    offsets = offsets_in_range(params)
    model = lane_model(params, offsets, noise_vrms=sigma)
    b = await started_bench(dut, model, noise_seed=NOISE_SEED + 1)
    reasons = []
    st, cycles = await b.run_training(0x110, limit_ns=CAL_LIMIT_NS)
    info = {"sigma_mv": round(1e3 * sigma, 3), "step_mv": round(1e3 * step, 3), "expected": trims_of(model)[0]}
    if st is None:
        reasons.append("calibration did not finish (hang)")
    else:
        c = b.codes()
        resid = [offsets[k] + ts[c["trims"][k]] for k in range(4)]
        info.update(trims=c["trims"], residual_mv=[round(1e3 * r, 3) for r in resid])
        if not status_is(st, fail=0, cal_fail=0, timeout=0, step_done=1):
            reasons.append(f"status {st}")
        bad = [k for k in range(4) if abs(resid[k]) > 2 * sigma]
        if bad:
            reasons.append(f"samplers {bad}: remaining offsets {info['residual_mv']} mV, the bound is "
                           f"{2e3 * sigma:.2f} mV (2 sigma)")
        if c["cal"]:
            reasons.append("cal left high")
    record("calibration_noise_above_step", reasons, info)


@bench_case
async def case_reset_mid_training(dut, params, dfe):
    """rst_n asserted while the eye step runs: every register and pin back at its reset value, no training left
    running, and a calibration afterwards runs normally."""
    b = await started_bench(dut, lane_model(params), dfe=dfe, codes_before=True)
    reasons = []
    await eye_step_running(b, reasons, "reset")
    b.silent = True                              # DQ low while the registers are read at rest
    b.refresh()
    await b.reset()
    reasons += await reset_value_reasons(b, "after the reset")
    c = b.codes()
    want = {"vref": 28, "dly": 0, "dfe": 0, "trims": [16] * 4, "cal": 0, "pat": 0}
    if c != want:
        reasons.append(f"pins after the reset {c}, {want} expected")
    b.silent = False
    b.refresh()
    await calibration_after(b, reasons, "the reset", fail=0, timeout=0, step_done=1)
    record("reset_mid_training", reasons)


@bench_case
async def case_apb_back_to_back(dut, params, dfe):
    """APB transfers with no idle cycle between them (psel stays high, each setup phase straight after the previous
    access phase): writes and reads alternating, a read straight after the write of the same register, a refused
    transfer between two good ones, and reads of different registers in a row."""
    b = await started_bench(dut, lane_model(params), silent=True)
    reasons = []
    seq = [(A_VREF, 0x11, 0, None), (A_VREF, None, 0, 0x11), (A_DLY, 0x22, 0, None), (A_TRIM, 0x01020304, 0, None),
           (A_DLY, None, 0, 0x22), (A_TRIM, None, 0, 0x01020304), (0x3FC, 0x5, 1, None), (A_VREF, None, 0, 0x11),
           (A_ID, None, 0, 0x49474D41), (A_SETTLE, None, 0, 0x00403410), (A_SLIP, 0x7, 0, None),
           (A_SLIP, None, 0, 0x7), (0x00D, None, 1, None), (A_POINT, None, 0, 0x04000020), (A_VREF, 0x3A, 0, None),
           (A_DLY, 0x05, 0, None), (A_VREF, None, 0, 0x3A), (A_DLY, None, 0, 0x05)]
    got = []
    for i, (a, data, want_err, want_val) in enumerate(seq):
        val, err = await b.transfer(a, data, idle=(i == len(seq) - 1))
        got.append((a, val, err))
        if err != want_err:
            reasons.append(f"transfer {i} (0x{a:03x}): pslverr {err}, {want_err} expected")
        if want_val is not None and val != want_val:
            reasons.append(f"transfer {i}: read 0x{a:03x} gave {val!r}, 0x{want_val:08x} expected")
    c = b.codes()
    if (c["vref"], c["dly"], c["trims"]) != (0x3A, 0x05, [4, 3, 2, 1]):
        reasons.append(f"pins {c} after the transfers")
    record("apb_back_to_back", reasons, {"transfers": len(seq)})


@bench_case
async def case_training_calibration_fails(dut, params, dfe):
    """A whole training (every step enabled) whose calibration can't succeed (calibration_cannot_succeed's
    offsets): it stops after the calibration with that step's failure, no other step runs, no time-out, and the
    pins go back to the codes from before it."""
    b = await started_bench(dut, lane_model(params, offsets_out_of_range(params)), dfe=dfe, codes_before=True,
                            noise_seed=NOISE_SEED)
    reasons = []
    want = {"done": 1, "fail": 1, "timeout": 0, "step_done": 1, "step_fail": 1, "cal_fail": 0b0110}
    st, cycles = await failed_training(b, reasons, 0x1F0, "training", want,
                                       "the calibration's failure (samplers 1 and 2) alone", limit_ns=CAL_LIMIT_NS)
    if st is not None:
        reasons += await restored_reasons(b, "after the failed calibration")
    record("training_calibration_fails", reasons, {"cycles": cycles})


@bench_case
async def case_no_eye_random_data(dut, params, dfe):
    """A closed eye: the DRAM sends PRBS7 but every decision outside calibration is a random bit (fixed seed), so
    the checker sees data, not a quiet line. The whole training must end with the eye step's failure (no eye), no
    time-out, no passing point, and the pins back at the codes from before it."""
    b = await started_bench(dut, lane_model(params), dfe=dfe, codes_before=True, closed_seed=7)
    reasons = []
    st, cycles = await failed_training(b, reasons, 0x1F0, "training", EYE_FAILED, "the eye step's failure")
    if st is not None:
        (P, _), _ = await b.read_map()
        if sum(map(sum, P)):
            reasons.append(f"{sum(map(sum, P))} points pass on random decisions")
        reasons += await restored_reasons(b, "after no eye")
    record("no_eye_random_data", reasons, {"cycles": cycles})


# ------------------------------------------------------------------------------------------------ sequencer items
@bench_case
async def case_eye_minimum(dut, params, dfe):
    """EYEMIN above the eye that the model gives (width 64 delay codes): the eye step fails with STATUS's eye-small
    bit and no time-out, the map is complete, and the pins go back to the codes from before the training. Then
    EYEMIN at the eye's own size (from the logic's map) passes the step."""
    model = lane_model(params)
    b = await started_bench(dut, model, dfe=dfe)
    reasons = []
    info = {}
    exp_trims, _ = trims_of(model)
    await b.write(A_TRIM, trim_word(exp_trims))
    await write_codes_before(b)
    await b.write(A_TRIM, trim_word(exp_trims))
    before = dict(CODES_BEFORE, trims=list(exp_trims))
    if await b.write(A_EYEMIN, 64 | 1 << 8):
        reasons.append("EYEMIN write refused")
    st, cycles = await b.run_training(0x120)                        # the eye step alone
    if st is None:
        reasons.append("eye step did not finish (hang)")
    else:
        if not status_is(st, eye_small=1, **EYE_FAILED):
            reasons.append(f"status {st}: the eye step's failure on EYEMIN expected")
        got, c = await pins_now(b)
        if got != before or c["cal"] or c["pat"]:
            reasons.append(f"pins after the small eye {got} (cal {c['cal']}, pat_sel {c['pat']}), {before} expected")
        (P, _), _ = await b.read_map()
        size = measure.eye_size(P)
        info["eye_size"] = size
        if size is None:
            reasons.append("no eye in the map")
        else:
            await b.write(A_EYEMIN, size[0] | size[1] << 8)
            st2, _ = await b.run_training(0x120)
            if st2 is None or st2["fail"] or st2["eye_small"] or st2["step_done"] != 0b0010:
                reasons.append(f"EYEMIN at the eye's own size {size}: status {st2}")
            await b.write(A_DLY, CODES_BEFORE["dly"])
            await b.write(A_EYEMIN, (size[0] + 1) | size[1] << 8)
            st3, _ = await b.run_training(0x120)
            if st3 is None or not st3["eye_small"]:
                reasons.append(f"EYEMIN one delay code above the eye's width: status {st3}")
            await b.write(A_EYEMIN, size[0] | (size[1] + 1) << 8)
            st4, _ = await b.run_training(0x120)
            if st4 is None or not st4["eye_small"]:
                reasons.append(f"EYEMIN one vref code above the eye's height: status {st4}")
    await b.write(A_EYEMIN, RESET_VALUES[A_EYEMIN])
    record("eye_minimum", reasons, info)


@bench_case
async def case_abort(dut, params, dfe):
    """ABORT written while the eye step runs: the training stops at once with aborted and fail, no time-out; the pins
    go back to the codes from before it; ABORT is the one write accepted while training runs; a calibration
    afterwards runs normally."""
    b = await started_bench(dut, lane_model(params), dfe=dfe, codes_before=True)
    reasons = []
    await eye_step_running(b, reasons, "abort")
    if await b.write(A_ABORT, 1):
        reasons.append("ABORT refused while training runs")
    await Timer(100, "ns")
    st = st_fields(await b.read_ok(A_STATUS))
    if not status_is(st, done=1, fail=1, aborted=1, busy=0, timeout=0):
        reasons.append(f"status {st} after the abort")
    reasons += await restored_reasons(b, "after the abort")
    await calibration_after(b, reasons, "the abort", fail=0, aborted=0, step_done=1)
    record("abort", reasons)


@bench_case
async def case_alignment_not_unique(dut, params, dfe):
    """Two winning slips: alignment alone at the model's centre finds slip w with the alignment word at phase 0; the
    word is then sent at phase p0 = w - 4 (mod 16), so that slip 4 wins, and once slip 4 has been scored it moves to
    phase p0 - 4, so that slip 8 matches every word too (slip + phase is constant). The align step must fail (no
    unique winner: the sequencer counts two) and the pins go back to the codes from before it."""
    b = await started_bench(dut, lane_model(params))
    reasons = []
    info = {}
    try:
        v, d, trims = await manual_codes(b, params, dfe)
        b.align_phase = 0
        b.refresh()
        st, _ = await b.run_training(0x140, limit_ns=CAL_LIMIT_NS)   # align alone
        if st is None or st["fail"]:
            raise measure.MeasureError(f"alignment at phase 0: status {st}")
        w = await b.read_ok(A_SLIP)
        info["slip_phase_0"] = w
        p0 = (w - 4) % 16
        b.align_phase = p0
        b.refresh()
        await b.write(A_SLIP, CODES_BEFORE["slip"])
        before = {"vref": v, "dly": d, "trims": list(trims), "slip": CODES_BEFORE["slip"]}
        if await b.write(A_CTRL, 0x140 | 1):
            raise measure.MeasureError("CTRL write to start the alignment answered pslverr")
        seq = dut.u_logic.u_seq
        for _ in range(20_000):
            await RisingEdge(dut.clk)
            if int(seq.slip.value) == 5:
                break
        else:
            raise measure.MeasureError("the alignment never reached slip 5")
        b.align_phase = (p0 - 4) % 16
        b.refresh()
        await First(RisingEdge(seq.done), Timer(CAL_LIMIT_NS, "ns"))
        info["winners"] = int(seq.nwin.value)      # slips with every word matched (the sequencer's count, at 2 max)
        if info["winners"] != 2:
            reasons.append(f"{info['winners']} winning slips counted, 2 expected (the case did not make two)")
        st = st_fields(await b.read_ok(A_STATUS))
        if not status_is(st, **ALIGN_FAILED):
            reasons.append(f"status {st}: the align step's failure (two winners) expected")
        got, c = await pins_now(b)
        if got != before or c["pat"]:
            reasons.append(f"pins {got} (pat_sel {c['pat']}) after the failure, {before} expected")
    except measure.MeasureError as e:
        reasons.append(str(e))
    b.align_phase = 0
    record("alignment_not_unique", reasons, info)


@bench_case
async def case_fifo_flush(dut, params, dfe):
    """FIFO's flush-now bit at the model's centre, the checker locked: the words stop for the flush and come back,
    the FIFO never overflows, and the checker locks again after a resync with no error; a training with the flush
    after each delay change turned off (FIFO 0) still ends done."""
    b = await started_bench(dut, lane_model(params))
    reasons = []
    try:
        await manual_codes(b, params, dfe)
        await Timer(2000, "ns")
        await resync(b)
        flushes = 0
        for _ in range(8):
            await b.write(A_FIFO, 0x3)                        # flush now, keep the flush after each delay change
            await RisingEdge(dut.clk)
            seen = 0
            for _ in range(64):
                await RisingEdge(dut.clk)
                if int(dut.u_logic.u_gearbox.flushing.value):
                    seen += 1
                elif seen:
                    break
            flushes += seen > 0
            await Timer(200, "ns")
        if flushes != 8:
            reasons.append(f"{flushes} of 8 flushes seen")
        await resync(b)
        await b.write(A_ERRCNT, 0)
        await Timer(2000, "ns")
        st = st_fields(await b.read_ok(A_STATUS))
        e = await b.read_ok(A_ERRCNT)
        w = await b.read_ok(A_WORDCNT)
        if not st["locked"] or e or w < 200 or st["overflow"]:
            reasons.append(f"after the flushes: locked {st['locked']}, {e} errors in {w} words, overflow "
                           f"{st['overflow']}")
        await b.write(A_FIFO, 0)
        st2, _ = await b.run_training(0x1F0)
        if not status_is(st2, fail=0, step_done=15):
            reasons.append(f"training without the flush: status {st2}")
        await b.write(A_FIFO, 1)
    except measure.MeasureError as e:
        reasons.append(str(e))
    record("fifo_flush", reasons)
