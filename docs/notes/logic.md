# Logic: design notes

SystemVerilog in rtl/ (one module a file): `igmara_logic` (top), `rx_gearbox`, `prbs7_check`, `reg_block`,
`train_seq`, `offset_cal`, `eye_search`. Bench `logic` (rtl/bench/run.py: cocotb on Icarus closed around the
model, and the Icarus reset test); training on the model for the lane (rtl/bench/train.py, the interface's
section 7); pytest in tests/test_logic_rtl.py, tests/test_logic_bench.py and tests/test_logic_train.py; the planted fault
tests/faults/logic_trim_sign.patch. Every figure below is from a simulation of the RTL (Icarus 13) or from Yosys;
the analog side in the bench is the peak-distortion model (model/pd_model.py), never transistors. The OpenROAD
flow (bench `flow`) is in docs/notes/flow.md; its timing at the slow corner brought the RTL changes listed under
design failure 5 below.

## Ports and clocks

`igmara_logic`: `clk` (125 MHz, from the controller), `rst_n` (asynchronous, active low), `word[7:0]` and `wclk`
(250 MHz) from demux12, the APB bus (`psel penable pwrite paddr[11:0] pwdata[31:0] prdata[31:0] pready pslverr`, one
wait state on every transfer: pready, pslverr and the whole read word prdata come from flip-flops loaded at the end
of the access phase's first cycle, so no path runs from psel or any other APB input to them), the codes `vref_code[5:0] dly_code[5:0] dfe_code[2:0] trim0..trim3[4:0] cal odt_en`, and
`pat_sel[1:0]`, the pattern request to the DRAM side (below). Every code output comes straight from a flip-flop of
the register block.

Clock domains: `wclk` clocks only the gearbox's capture, pairing and the write side of its FIFO; everything else is
on `clk`. The crossing is an 8-entry asynchronous FIFO whose pointers cross as Gray codes through two flip-flops
each; an entry is read only after its write pointer has crossed. `rst_n` is asserted asynchronously in both
domains and released through two flip-flops of each domain's clock. The FIFO's memory has no reset (it is read
only after a write), nor have the margin map's entries (an entry reads 0 until its written-since-reset bit, which
has a reset, is set); every other flip-flop has one. No latch (Yosys's statistics list none; a test checks it).

## Word and slip conventions

- Time order is least significant bit first everywhere: `word[0]` is the earliest of the eight bits of a demux12
  word (`word[3:0]` one 2 ns cycle of d[3:0], `word[7:4]` the next, as demux12's comment gives), and bit 0 of the
  16-bit word is its earliest bit. Sampler k's decisions are word bits k and k + 4, i.e. bits k, k+4, k+8, k+12 of
  the 16-bit word.
- The gearbox pairs two consecutive 8-bit words into 16 bits {second, first}; which two pair up is set by the
  reset release, and demux12's own nibble pairing is arbitrary after power-up, so the 16-bit boundary is arbitrary.
  The slip stage presents `out[i] = {cur, prev}[i + slip]` (slip 0..15 bits later than the FIFO's boundary).
- The PRBS7 checker needs no boundary (it locks at any bit offset). The slip matters for the controller's 16-bit
  word (one burst of 16 on this DQ); the alignment step sets it on the alignment word.
- The DRAM side is asked for its pattern by `pat_sel` (also CTRL[11:10]): 0 PRBS7 x^7 + x^6 + 1 (b[t] = b[t-6] xor
  b[t-7]), 1 the alignment word 0x00FF sent again and again (bits 0..7, the first eight in time, are 1), 2 and 3
  reserved (PRBS7). The controller's command layer, outside this slice, turns the request into the DRAM's commands;
  the bench's DRAM follows `pat_sel` directly. 0x00FF has 16 distinct rotations (one run of eight 1s in 16 bits), so
  exactly one slip matches, and its long runs are the easiest pattern on the 6 dB channel.
- Any delay-code change may move demux12's nibble pairing (a runt strobe edge at the divider): it voids the slip.
  The training aligns after the last delay change; the bench moves the pairing by 4 bits on half the delay changes
  (seeded) to hold the logic to it.

## Registers (rtl/reg_block.sv)

Byte addresses, 32-bit registers. pslverr (and no effect) on: an unmapped or unaligned address, a write to a
read-only register (ERRCNT excepted: its write clears), any write while training runs (ABORT excepted), a map read
while training runs (the centre uses the map's read port), a TMO field above 23.

| addr | name | access | fields | reset |
|---|---|---|---|---|
| 0x000 | ID | RO | 0x49474D41 | 0x49474D41 |
| 0x004 | CTRL | RW | [0] start (write 1, reads 0); [7:4] step enables cal, eye, align, check; [8] odt_en; [9] cal; [11:10] pat_sel; [12] PRBS resync (write 1, reads 0) | 0x000001F0 |
| 0x008 | STATUS | RO | [0] busy, [1] done, [2] fail, [3] timeout, [6:4] timed-out step (1 cal, 2 eye, 3 align, 4 check), [10:8] running step, [15:12] step done, [19:16] step fail (cal, eye = no eye, align, check), [23:20] calibration fail of samplers 0..3, [24] PRBS locked, [25] FIFO overflow (sticky), [26] the eye step failed on EYEMIN, [27] the training was aborted | 0 |
| 0x00C | VREF | RW | [5:0] vref_code | 28 (about 0.29 VDDQ, the lane's input common mode) |
| 0x010 | DLY | RW | [5:0] dly_code | 0 |
| 0x014 | DFE | RW | [2:0] dfe_code (from the budget; training never changes it) | 0 |
| 0x018 | TRIM | RW | [4:0] trim0, [12:8] trim1, [20:16] trim2, [28:24] trim3 | 0x10101010 (s = 0) |
| 0x01C | SLIP | RW | [3:0] | 0 |
| 0x020 | ERRCNT | RO, write clears | [23:0] PRBS7 wrong bits since the clear, saturating | 0 |
| 0x024 | WORDCNT | RO | [23:0] 16-bit words compared while locked, saturating | 0 |
| 0x028 | SETTLE | RW | [7:0] settle_v, [15:8] settle_d, [23:16] settle_p (clk cycles) | 0x00403410 (16, 52, 64) |
| 0x02C | POINT | RW | [7:0] words a map point, [31:16] words of the final check | 0x04000020 (32, 1024) |
| 0x030 | TMO | RW | time-outs 2^N cycles: [4:0] cal, [9:5] eye, [14:10] align, [19:15] check | 0x0007326C (12, 19, 12, 14) |
| 0x034 | RXWORD | RO | [15:0] the latest 16-bit word from the gearbox | 0 |
| 0x038 | EYEMIN | RW | [6:0] minimum eye width (delay codes of the centre's run of columns), [14:8] minimum eye height (vref codes of the centre column's run); a smaller eye fails the eye step | 0x00000101 (1, 1: any eye) |
| 0x03C | FIFO | RW | [0] flush the gearbox's FIFO after each delay-code change of the training; [1] flush now (write 1, reads 0) | 0x00000001 |
| 0x040 | ABORT | W | [0] write 1: abort the running training (reads 0; accepted while training runs) | 0 |
| 0x100 + 4d | MAP[d] | RO | delay code d: [5:0] lowest, [13:8] highest vref code of the column's longest passing run; [16] the column has a pass; [17] it has more than one run | 0 |

The margin map is stored as one entry a delay code (64 x 14 flip-flops and a written-since-reset bit each): the full 64 x 64 map (4096 flip-flops)
would be most of the block. The read-out gives back each column's longest passing run (the lowest on a tie), which is
what the centre rule uses, and flags a column with more than one run, so a hole or a second island is never read as
a clean interval. The map is not cleared at a start: a complete eye step rewrites all 64 entries, and one cut short by
its time-out says so in STATUS.

## Training sequence (rtl/train_seq.sv)

CTRL's start runs the enabled steps in this order; each has its own time-out of 2^TMO cycles from its start, which
aborts the step and ends the training with timeout, the step's number and fail. ABORT's write ends it the same way
with STATUS's aborted bit. Every failure, time-out and abort ends the training with VREF, DLY, TRIM and SLIP put
back as they were at its start, and cal and pat_sel 0 (reg_block saves them at the start; train_seq pulses
restore); a step that succeeds leaves its codes, which reg_block also copies on the cycle after the step's write
enable falls (the values written on the edge that leaves the step). A step waits for words only through
the word path, so a missing wclk ends in a time-out, never a hang.

1. cal (offset_cal): cal high, the four trims step together from s = -15 to +15 exactly as the interface's offset
   calibration gives it; M = 16 decisions a sampler a step (4 words), counted after settle_v cycles; a sampler's s
   is the first with 9 or more 0s of 16, and it stays there; a sampler with that majority at -15, or never by +15,
   fails. Any failure stops the training (and restores the trims). The decisions come from the gearbox's unslipped
   word (data_raw), so the slip in place does not matter. About 630 cycles.
2. eye (eye_search): the raster over delay codes 0..63 and, in each, vref codes 0..63 upward. settle_d cycles after
   a new delay code (which also returns vref from 63 to 0, the ladder's largest step), settle_v after a one-code
   vref step; both include the word path's own latency of about 5 cycles. A point resynchronises the PRBS7 checker,
   which must lock within 8 words, then passes when the next 32 words (512 bits: every PRBS7 bit on every sampler,
   508, at least once) are compared with no wrong bit and no lost lock; the first error fails the point at once.
   At each column's end the longest run is written to MAP, and the tallest column's height H is kept. After each
   delay change the FIFO is flushed (FIFO[0]) and the settling wait lasts until the flush is over. Then the centre:
   the map is read back column by column (two cycles each); d* is the middle, rounded down, of the longest run of
   delay codes whose column is at least half as tall as the tallest (2 h >= H, the first on a tie), v* the middle,
   rounded down, of column d*'s stored run. The run of columns with any pass (the rule before) ended on columns of
   2 and 1 passing codes at the eye's edges; the half-height rule leaves them out. The eye's width (that run's length)
   below EYEMIN[6:0] or its height (column d*'s run) below EYEMIN[14:8] fails the step (STATUS[26]). No passing
   column: no eye, the training stops. The model's own centre (model/pd_model.py's centre, the interface's section 6)
   still takes the run of columns with any pass; the bench compares the two within CENTRE_TOL.
3. align: pat_sel = 1; after settle_p cycles (and the flush after the centre's delay change) every slip 0..15 is
   scored over 8 consecutive words (4 cycles each to act): the winner is the one slip at which all 8 words read
   0x00FF; none, or more than one (a pairing that moved during the scan, say), fails the step. About 290 cycles. The alignment comes after the centre: the
   checker needs no boundary, the alignment word needs a clean eye, and no delay change follows it.
4. check: pat_sel = 0; after settle_p cycles the checker is resynchronised and ERRCNT/WORDCNT cleared; it must lock
   within 16 words, then 1024 words (16 384 bits) are compared; any wrong bit or a lost lock fails the check. The
   checker goes on counting afterwards (the live ERRCNT).

Settling: the ladder's one-code step settles to 1 mV in 84 ns at ss and 67 ns at ff, its 63 -> 0 return in 103 to
170 ns and 0 -> 63 in 210 to about 370 ns (datasheet, Block figures and Known limitations; design notes of the ODT,
Vref ladder, SR latch and demux, section Figures); the
divider recovers within a few 1 ns strobe cycles of a delay change. settle_v = 16 cycles is 128 ns. settle_d is 52
cycles (416 ns): the Vref ladder's full-scale step settles to 1 mV in about 370 ns at ss (docs/notes/odt_vref_demux.md,
"Not done / open": a time constant of about 64 ns at ss and 95 C from the exponential tail of the vref_ladder run at
8ecc1f6, ln(312 mV / 1 mV) x 64 ns = 367 ns; an estimate, the full-scale step was not measured to the end at ss),
47 cycles, plus the 5-cycle word path. The earlier 32 cycles (256 ns) covered the tt figures only. Each delay
column now waits 20 cycles more: about 1 300 cycles in the whole raster. Time-outs by default: cal 2^12 = 4096 cycles
(about 630 needed), eye 2^19 = 524 288 (about 230 000 at the worst, every point passing), align 2^12 (about
1 300), check 2^14 (about 1 200). Larger settle or count registers need a larger TMO.

PRBS7 checker (rtl/prbs7_check.sv): acquisition is self-synchronising (each bit predicted from the received bits;
two consecutive words with no error and a nonzero 7-bit tail lock it; the all-0 stream, which obeys the recurrence
too, never locks); locked, a local generator runs and every wrong bit counts once. Four consecutive words with 4 or
more wrong bits drop the lock.

## Size

`yosys -p "read_slang rtl/*.sv --top igmara_logic; synth -top igmara_logic; stat"` (Yosys 0.69, generic gates,
TMPDIR=/tmp): 9099 generic cells, 1811 flip-flops with the EYEMIN, FIFO and ABORT registers, the code restore,
the alignment's scoring, the centre's map scan, the FIFO flush and the registered APB outputs (8130 generic cells
and 6135 sky130_fd_sc_hd cells, 83 192 um2, with all of these but the registered APB outputs; then 6582
sky130_fd_sc_hd cells, 80 880 um2: the APB map read from registered addresses in the wait state replaced the four
candidates' 56 flip-flops, fewer and smaller cells by area, more by count; tests/test_logic_rtl.py's plausibility
bounds are 10 000 generic and 7 500 mapped cells since). Before them: 7739 generic cells, 1727 flip-flops after the timing changes of design failure 5 (5601 and 1612
before them; the counts below are from before). Mapped onto the kit's sky130_fd_sc_hd cells (the same script
with `dfflibmap` and `abc -D 8000` on sky130_fd_sc_hd__tt_025C_1v80.lib, `stat -liberty`): 4843 cells, 69 116 um2
before placement (1024 edfxtp, 555 dfrtp, 33 dfstp). No latch. The margin map (64 x 14 enable flip-flops without
reset, their written-since-reset bits and the read multiplexer) is about half of it; with reset flip-flops and
their enable multiplexers it was 6429 cells. Both counts are printed by tests/test_logic_rtl.py.
`verilator --lint-only -Wall`: no warning, no waiver.

## Bench `logic` and its results

Command: `.venv/bin/python rtl/bench/run.py` (signoff bench `logic`, no corners; default parameters
model/params/tt.json, DFE code by model/budget.py's `dfe_code` on them). It builds rtl/*.sv with
rtl/bench/tb_igmara.sv in Icarus (`-g2012`) through cocotb_tools.runner, runs rtl/bench/logic_cases.py, then
the reset test (rtl/bench/reset_tb.sv, plain Icarus), and prints each case, `failures`, `cases` and
`unknown_outputs`. It exits non-zero only when it cannot run (a tool or file missing, a crash, a case that never
reported). The 20 cocotb tests (38 cases) run in up to 4 simulations at once, each on a fixed share of the tests
(run.py `parts`: longest first, to the share with the least time, by the seconds of one whole run; the shares are
the same every run). `signoff sim signoff/igmara.toml logic` on four cores of the machine with the CI run beside it
(2026-12-21): 471.6 s against 790.8 s for one simulation of all the tests (a60466b, one core). A case's details
depend on the simulated time at which it starts (the word boundary the gearbox powers up with, so the slip that
alignment finds, and the decisions that then draw the noise): against the one simulation every case gave the same
verdict, the alignment cases other slips (slip plus phase 8 in every case against 0), training_twice slip 15
against 7, calibration_noise_above_step trims 3 / 21 / 17 / 29 against 3 / 20 / 17 / 30 (residuals inside its
bound), alignment_not_unique slip_phase_0 0 against 12.

How the bench closes the loop: it stands for the DRAM and the analog side. Whenever a code output changes (vref,
delay, DFE, trims, cal, pat_sel), the model's `LaneModel.capture` decides the samplers' bits on one period of what
the DRAM sends (4 PRBS7 periods, 508 bits, so that every sampler takes every PRBS7 bit; 16 bits of the alignment
word; 4 zeros when DQ is held low; cached per code set), and the HDL side plays them out as demux12's 8-bit words
at 250 MHz (wclk at an arbitrary 1.3 ns phase to clk), bit j of a word = bit 8w + j, so sampler k's decisions are word
bits k and k + 4. The bench's own analog settling: decisions garbled (xor a pseudo-random byte) for 12 wclk cycles
(48 ns) after a vref, trim, cal or DFE change, 20 (80 ns) after a delay change, 16 after a pattern change; and on
half the delay changes (seeded) demux12's nibble pairing moves by 4 bits. The PRBS7 starts 37 bits into its period.

Cases (38; 26 before the cases at the table's end) and what each holds the logic to:

| case | what | pass when |
|---|---|---|
| register_reset | every register and all 64 map entries after reset, DQ held low | the documented reset values |
| register_readback | each RW register written and read; refused accesses | read-back = written (masked); code outputs follow; pslverr on unmapped, unaligned, read-only, TMO field 24 |
| nominal_training | the whole training (cal, eye, centre, align, check) with the budget's DFE code | status done, no fail; trims = the model's expected_trims exactly; every MAP entry = the one computed from the bench's own model decisions at every point (exact); every point that the model's worst-case margin_map passes also passes in the logic's map (PRBS7 holds every 7-bit pattern but not every pattern of the pulse's longer memory, nor the far tail's worst, so its eye may be larger by any amount, never smaller: rtl/bench/measure.py compare_to_worst_case, one-sided), its longest delay run holding the worst case's and, in each column where both pass, its vref run holding the worst case's (how far it reaches beyond is recorded, worst_case_excess); centre = the centre rule on its own map, and within 3 codes of the model's centre of margin_map; 0 PRBS7 errors in the 2048 words after |
| calibration_offsets | calibration alone with raw offsets +0.35, -0.2, +0.05, -0.8 of the trim range's half-span | trims = expected_trims of the model with those offsets; no fail bit |
| calibration_cannot_succeed | sampler 1's offset a whole trim span below, sampler 2's above | fail bits 0b0110, their trims at s = 0 (code 16), the others found; status fail, no time-out, no hang |
| no_eye | DQ held low (the DRAM sends nothing), whole training | status fail with the eye step's failure (no eye), no time-out; no point passes |
| timeout_no_wclk | wclk stopped | calibration times out at 2^12 cycles, tmo_step 1, no hang |
| timeout_eye_step | eye step with TMO 2^10 | time-out of step 2; VREF write, MAP read and CTRL write refused while busy and without effect; a calibration afterwards runs normally |
| prbs_errors_planted | at the model's centre, 16 wrong bits planted in 7 words (1, 1, 1, 2, 8, 1, 2) | ERRCNT = 16 exactly; still locked; 0 after a clear |
| alignment_phase_0..15 | alignment and check alone at the model's centre, the alignment word started 0..15 bits into its period | align and check done, no fail; the gearbox's word reads 0x00FF with the found slip |
| alignment_slip_follows_phase | the 16 slips together | (slip + phase) mod 16 is the same for all 16: every slip 0..15 is found once |
| calibration_after_slip | calibration_offsets' offsets, SLIP 1, 2, 3 written before each calibration | the model's expected_trims each time, no fail bit |
| training_twice | two whole trainings, calibration_offsets' offsets, the alignment word one bit into its period (the first ends at slip 7) | both done without a failure, the model's trims both times, the same codes |
| alignment_failure | align and check with DQ held low | the align step's failure; pins back at the codes from before (VREF 20, DLY 5, TRIM 17/12/19/10, SLIP 3), cal and pat_sel 0 |
| calibration_noise_above_step | calibration with the model's noise at 1.5 trim steps rms (fixed seed), calibration_offsets' offsets | no fail bit; each sampler's remaining offset within 2 sigma of 0 |
| reset_mid_training | rst_n asserted in the eye step | every register and map entry at its reset value, the pins too; a calibration afterwards runs normally |
| apb_back_to_back | 18 transfers with no idle cycle (writes, reads of the register just written, refused ones between) | every read-back and pslverr as expected, the pins follow |
| training_calibration_fails | a whole training with calibration_cannot_succeed's offsets | the calibration's failure alone (samplers 1 and 2), no other step, no time-out; pins restored |
| no_eye_random_data | a whole training, every decision outside calibration a random bit (closed eye, fixed seed) | the eye step's failure, no passing point, pins restored |
| eye_minimum | the eye step alone with EYEMIN 64 x 1, then at the eye's own size, then one code above in width and in height | fails with STATUS[26] and pins restored; passes at its own size; fails one above in either |
| abort | ABORT written in the eye step | aborted and fail at once, no time-out, ABORT accepted while busy, pins restored; a calibration afterwards runs |
| alignment_not_unique | the alignment word moved 4 bits once slip 4 has been scored (slip 8 then matches too) | the sequencer counts two winners and the align step fails; pins restored |
| fifo_flush | 8 flushes by FIFO[1] at the model's centre, then a whole training with FIFO[0] off | each flush seen; the checker relocks with no error and no overflow; the training ends done |

Every failure case (calibration_cannot_succeed, no_eye, timeout_no_wclk, timeout_eye_step and the new ones) writes
VREF 20, DLY 5, TRIM 17/12/19/10 and SLIP 3 before the training and checks that the pins (vref_code, dly_code,
trim0..3, the SLIP register) read them again afterwards, with cal and pat_sel 0. The nominal and calibration cases
draw the model's noise (noise_vrms) and jitter (jitter_rms_s) from numpy's generator with seed 2026 (one draw a
decision, once a code set). The reset test (rtl/bench/reset_tb.sv) holds the word unknown and wclk stopped until
500 clk cycles after the release, and reads every register (0x000 to 0x040) and every map entry over APB twice
(before wclk starts and 100 cycles after): `reads_checked = 162`; with tmo_cal's reset removed from a copy of
reg_block it reports prdata unknown, which the earlier test (outputs only, all straight from reset flip-flops) did
not. rst_n starts unknown and falls at 1 ps, so every asynchronous reset sees its edge without a clock.

Results with the cases above, `signoff sim signoff/igmara.toml logic --corner tt -j 2 --out build/signoff/logic_tt2`
on rtl/ and rtl/bench/ as committed at c38f9f6 (model/params/tt.json as at 2bba058), 2026-12-21 01:57 to 02:04 UTC,
one core: `failures = 1`, `cases = 38`, `unknown_outputs = 0`, 558 s for the whole bench. The one listed miss is
nominal_training: with the model's noise and jitter drawn, 18 points that the noiseless worst-case margin_map passes
(of its 1510) fail in the logic's map (1559 passes; the map equals the bench's own decisions at every point, exact);
the training itself ends done at vref 26, delay 42, trims 18 x 4, slip 8, 159 168 cycles, 0 PRBS7 errors in 52 400
bits after it (docs/design-notes.md, "Attempts at rows not met"; signoff/pending). Every other case passes, among
them calibration_noise_above_step (sigma 2.08 mV against a 1.39 mV step: trims 4, 21, 18, 30 for the noiseless
3, 21, 17, 30, remaining offsets -0.24, 0.75, 1.74, 1.11 mV) and eye_minimum (the eye as the logic measures it: 24
delay codes by 37 vref codes). From the RTL in Icarus on the model: no transistor ran.

Earlier results, `.venv/bin/python benches/logic/run.py` at commit f8293f3 (model/params/tt.json as committed there: the
model stage's development path at tt, see its `generated_by`), DFE code 2 (the budget on those parameters), one core,
2026-12-19: `failures = 0`, `cases = 26`, `unknown_outputs = 0` (13 outputs checked); 108 s for the whole bench
(of which about 38 s in the model's capture, 4116 calls). The figures below are the logic's on the model; no
transistor ran.

| case | result |
|---|---|
| nominal_training | pass: vref 30, delay 45, DFE 2, trims 17, 17, 17, 17 (s = +1; the model's expected_trims the same), 176 704 cycles (1.41 ms); map 2251 passing points, equal entry by entry to the bench's own PRBS7 decisions (2251); the model's worst-case margin_map 2105, every one of them passing in the logic's map, within 3 codes; centre (30, 45) against the model's centre of margin_map (30, 44); 0 errors in 52 400 bits after training (the check's 1024 words and 2048 more) |
| calibration_offsets | pass: trims 5, 19, 16, 28 = expected (624 cycles) |
| calibration_cannot_succeed | pass: fail bits 0b0110, trims 17, 16, 16, 17 = expected (690 cycles) |
| no_eye | pass: the eye step's failure after the full raster (112 066 cycles), no point passing |
| timeout_no_wclk | pass: time-out of step 1 after 4103 cycles |
| timeout_eye_step | pass |
| prbs_errors_planted | pass: 16 planted, 16 counted (1530 words) |
| alignment_phase_0..15 | pass: slips 4, 3, 2, 1, 0, 15, 14, ..., 5 (phase 0..15), each word read 0x00FF |
| alignment_slip_follows_phase | pass: (slip + phase) mod 16 = 4 for all 16 |
| register_reset, register_readback | pass |

Again on model/params/tt.json as regenerated from the model bench's fit at tt in the clean-clone CI run at commit
80cbad6 (the widened ladder, the cheaper fit), DFE code 3 from the budget: `.venv/bin/python benches/logic/run.py`,
2026-12-19 13:15 UTC: `failures = 0`, `cases = 26`, `unknown_outputs = 0`, 119 s. Its nominal training (the same
CI run's model stage at tt, benches/logic/train.py): vref 25, delay 40, trims 16 x 4, slip 8, 159 664 cycles, done,
no fail (docs/plots/training_tt.png and margin_map_tt.png are drawn from that record).

The same bench on the synthetic parameters (tests/cases/model_params_synthetic.json, DFE code 3), at commit 74e35f7:
26 cases, 0 failures, 80 s (nominal: vref 26, delay 46, trims 1, 19, 16, 5 = expected, centre = the model's (26,
46)). At commit 3f585e7 with wclk 10 ps after and 10 ps before the clk edges (IGMARA_WCLK_PHASE = 10 and 3990,
development runs): 26 cases, 0 failures each.

A development check of the bench's own settling model (a copy at commit b3827fa with that one change, not committed): with
settle_v's reset value 4 cycles instead of 16, 4 cases fail on the synthetic parameters (the calibration's trims one
code off: the previous step's decisions are still in the word path and the bench's garbled window), so the bench
does hold the logic to its settling waits.

Training on the model for the lane: `.venv/bin/python benches/logic/train.py --params model/params/tt.json --dfe 2
--out build/train_tt.json --dir build/train_tt` at commit f8293f3: vref 30, delay 45, trims 17 x 4, slip 8, 176 725
cycles, done, no fail, 0 errors in 52 400 bits after; 70 s, most of it in the model's capture (about 9 ms a call,
4116 calls). docs/plots/training_tt.png (docs/plots/plot_training.py) is drawn from that record.

![Training on the model at tt](../plots/training_tt.png)

The fault tests/faults/logic_trim_sign.patch, applied to a copy at commit f8293f3 and the bench run there on
the same parameters: `failures = 5` of 26 (nominal_training, calibration_offsets, calibration_cannot_succeed, no_eye
and timeout_eye_step's calibration after the abort: every sampler fails calibration at s = -15), 51 s.

## For the OpenROAD flow

Two clocks: clk (8 ns) and wclk (4 ns), asynchronous to each other: the only paths between them are rx_gearbox's
Gray pointers into their two-flip-flop synchronisers, its overflow flag into its synchroniser, and its FIFO memory
(written on wclk) into `cur` (read on clk, only after the write pointer has crossed). flow/constraint.sdc keeps a
bound on each (`set_max_delay -ignore_clock_latency`, one wclk period) rather than cutting them. rst_n is
asynchronous; the gearbox releases it in each of its domains through two flip-flops of its own, and
igmara_logic releases the other modules (prbs7_check, train_seq, reg_block) through its own two-flip-flop
synchroniser on clk (rst_clk_n). Before 2026-12-19 evening those modules took rst_n directly, against the top's
comment, which said that every domain had its synchroniser (found when the flow's SDC was written); the SDC still
times rst_n as a clk input. No latch, no vendor primitive.

## Design failures met (cause and fix)

1. The gearbox's first FIFO had 4 entries: the register reset case read STATUS's overflow bit set after every reset.
   Cause: the words in flight through both pointers' two-flip-flop crossings (about 3 clk cycles for the write
   pointer into clk, 1 for the read pointer back) fill 4 entries at the 16-bit rate. Fix: 8 entries; no overflow
   since in any case.
2. eye_search wrote a column without a pass with the previous column's run in its lo/hi fields (only the pass bit
   was cleared): the bench's read-out decoder refused the entry ("no pass but a run is given"). Fix: lo and hi are 0
   when the column has no pass.
3. The first PRBS7 checker, written with loops in always_comb (the local generator and the popcount), cost Icarus
   about 190 us a clk cycle on its own (a micro-bench with the word changing every wclk cycle): the nominal
   training would have taken minutes. Fix: the generator's 16 bits written out as xors of the history (one
   expression) and the popcount as one sum: about 40 us a cycle; the whole bench design (tb_igmara with
   igmara_logic, the eye search running) then simulates 1 ms in about 10 s. Same logic, fewer simulation events.
4. The register reset case first read the live registers (WORDCNT, RXWORD) as nonzero: the checker locks by itself
   on the PRBS7 that the bench sends after reset. Not a design fault; the case now holds DQ low while it reads the
   reset values, so every register is read at rest.
5. The stock OpenROAD flow (docs/notes/flow.md) at the slow corner (ss, 1.60 V, 100 C, 5 % derate) found paths
   of 12 to 14 ns in the 8 ns clk cycle. Causes and fixes (rtl/, each checked by the logic bench: failures 0 of 26,
   unknown_outputs 0, before and after):
   - prbs7_check: the 16-bit wrong-bit count (a chain of full adders), then the 24-bit error counter and the lock
     decisions, in one cycle. Fix: the compare edge registers the four nibbles' counts; err_word is their sum from
     those registers (valid in the err_valid cycle, as before); the lock decisions use diff == 0 and a 4-or-more
     carry test on the nibbles' counts (the same decisions in the same cycle); err_cnt adds err_word one cycle after
     the word (a word compared in a clr cycle is still counted by neither counter).
   - train_seq: the check step's final test reads err_cnt at the last word's err_valid, which no longer holds that
     word: it tests err_cnt or err_word (the same outcome). `wcnt + 1 >= chk_words` (an incrementer ahead of a
     compare) became `chk_none || wcnt >= chk_last`, from chk_words - 1 and chk_words == 0 registered (chk_words
     changes only by an APB write, refused while training runs).
   - eye_search: the centre (d*, a 64-way map read, v*, the codes) in one cycle. Fix: three states, S_CENTRE (d*
     into a register), S_CMAP (the column's run from the map into registers), S_CSET (v* and the codes): the
     nominal training takes 156435 cycles instead of 156433, the codes are the same.
   - reg_block: prdata came through busy's decode, the shared map read port's select and its 64-way mux, and the
     write enables from the ports through the address decode. Fix: two read ports on the map (the APB's and the
     centre's); paddr, pwrite and pwdata's time-out check registered at every edge, so that the access phase decodes
     flip-flops (APB holds them through both phases); the APB's map read split over the two phases (the four
     candidates of paddr[5:2] registered at the setup phase's end, paddr_q[7:6] picks one). What an APB master sees
     at the access phase is unchanged.
6. Bench, not logic: on the model fitted to the sampler with seven DFE units a side (model/params/tt.json of
   a9e3911), the nominal training case failed on one map point ("map columns [60] differ from the model's PRBS7
   decisions"): at vref 26 and delay code 60 the samplers' instants sit on the bit boundary and each takes the bit
   one UI late, so the decisions are PRBS7 shifted by one bit. The logic's check is self-synchronising and passes
   there (as it should: it locks on any phase of the sequence), while the bench's reference compared the decisions
   bit for bit with the bits sent. Fix (benches/logic/dram.py): the map's reference is checker_pass, whether the
   decisions obey b[n] = b[n-6] xor b[n-7] over the period and are not all 0 (tests in tests/test_logic_bench.py:
   a stream one bit late passes, one wrong bit anywhere fails, all 0 and the inverted stream fail); reference_pass
   (bit for bit) stays the precondition of the planted-error case at the model's centre. `signoff sim
   signoff/igmara.toml logic` then: failures 0 of 26 cases, unknown outputs 0.
7. Calibration read the slipped word: offset_cal took sampler k from bits k, k+4, k+8 and k+12 of the gearbox's
   output after the slip, so any slip that is not a multiple of 4 (a normal outcome of alignment, and of power-up)
   gave each sampler another sampler's decisions. With calibration_offsets' raw offsets and SLIP = 1 written before
   calibration the old RTL gave trims 16, 17, 16, 3 (fail bits 0x5) for the model's 3, 21, 17, 30; a second whole
   training after one that aligned at slip 7 failed its calibration the same way. Fix: rx_gearbox gives the
   unslipped word beside the slipped one (data_raw, the FIFO's own boundary, valid with data) and offset_cal reads
   it. Cases calibration_after_slip (slips 1, 2, 3) and training_twice (the alignment word one bit into its period,
   so that the first training ends at slip 7) fail on the old RTL and pass on the new.
8. Codes were lost on a step that ends straight in idle: reg_block copied the sequencer's codes with write enables
   decoded from train_seq's current state, so the values written on the edge that leaves the step never reached
   the register. The old RTL, measured by the bench with VREF 20, DLY 5, TRIM 17/12/19/10 and SLIP 3 written
   before each training: after the calibration's time-out the cal pin stayed 1 and the trims at s = -15 (code
   15); after an alignment failure pat_sel stayed 1 (slip 15); after no eye vref and dly stayed at 63/63; after
   the eye step's time-out at the raster's point (24/0); after a failed calibration the trims were the search's.
   Fix: reg_block also copies on the cycle after each write enable falls; train_seq pulses restore after every
   failure and time-out, and reg_block then puts back VREF, DLY, TRIM and SLIP as saved at the start and drops
   cal and pat_sel. Every failure case of the bench now checks these pins (calibration_cannot_succeed, no_eye,
   timeout_no_wclk, timeout_eye_step, and the new alignment_failure): all five failed on the old RTL and pass on
   the new. A failed calibration no longer leaves its found trims on the pins (STATUS still names the failing
   samplers).
9. The centre's delay run ended on columns of 2 and 1 passing codes: d* was the middle of the longest run of columns
   with any pass, so thin columns at the eye's edges stretched the run and moved d* toward the longer tail. Fix:
   the run of columns at least half as tall as the tallest (rtl/eye_search.sv reads the map back after the raster);
   on model/params/tt.json the trained delay code went from 40 to 42 (vref 26, trims 18 x 4), the model's own centre
   (the run of any pass) stays at 40. The lane and the model stage train with the logic, so their codes follow.
10. The new reset test (rtl/bench/reset_tb.sv) first reported STATUS unknown with wclk stopped: rst_n was declared
   `= 1'b0`, and Icarus saw no falling edge at time 0, so the wclk domain's asynchronous resets never fired without
   a wclk edge (the earlier test ran wclk from 1.3 ns, whose edges sampled rst_n low). Not a design fault: rst_n now
   starts unknown and falls at 1 ps, as at a power-up; the logic then reads no unknown bit anywhere.
11. Alignment kept the first slip with 4 matching words: a slip that matched by chance, or a pairing that moved
   during the scan, was taken without looking at the others. Fix: every slip scored over 8 words, and exactly one
   winner required (alignment_not_unique makes two: the sequencer counts both and fails).
12. With the whole APB read word in flip-flops (one wait state), bench flow at the slow corner (rtl/ at c38f9f6)
   missed setup by 0.046 ns on prdata's flip-flops: paddr_q through the error test's address decode (known,
   aligned, writable, busy, map) into the select that gates all 32 bits. Fix: that address decode (and the TMO
   field check) taken from the ports and registered at every edge, as paddr_q is, so that the access phase's error
   test starts from flip-flops; paddr_q keeps only the word index. Checked by the logic bench (failures and cases
   below the fix's commit message); not yet run through the flow. Yosys on it: 9356 generic cells, 1811
   flip-flops; 6760 sky130_fd_sc_hd cells, 81 615 um2 (the Size figures above are from c38f9f6). Run through the
   flow afterwards (three cores, 2026-12-21): setup slack slow 0.0022 ns, met.
13. That run's worst path was in wclk (4 ns): rx_gearbox's full flag (the read pointer's Gray compare) through
   the pair's write enable, to which the flush had added a term, into the memory's 16 enables: 2 ps of slack
   (0.114 ns before the flush). Fix: the full flag taken into a flip-flop (w_full_q) in the cycle before each pair's
   write; wgray moves only at a write, so the flag is the write's own, and a read pointer that moves meanwhile only
   makes it conservative.
