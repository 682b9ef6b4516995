# Igmara read DQ slice: datasheet

Igmara is the read DQ slice of an LPDDR4X-style memory controller PHY on SKY130: one DQ bit at 2 Gb/s single-ended
NRZ, captured from a DRAM's 40 ohm N-over-N LVSTL driver through a 6 dB channel, with the forwarded 1 GHz strobe,
trained by its own SystemVerilog logic. Every analog block is schematic transistors (kit devices, junction areas
from the kit symbols, estimated wire loads) in every lane and block figure; the sampler is drawn (layout/sampler.tcl)
and judged alone on its extraction (signoff/sampler.toml: "The drawn sampler"), and the logic is routed by the kit's
OpenROAD flow ("The logic, routed"). Every figure below names the run that made it and says whether it comes from
the schematic (transistors), the model (the peak-distortion model, its parameters fitted from schematic block
simulations at the corner), the logic (RTL in Icarus, or Yosys), the routed logic (OpenROAD, OpenSTA) or the
extracted sampler.

## Operating conditions

| parameter | value |
|---|---|
| VDD (core, receiver, strobe path) | 1.8 V +- 5 % |
| VDDQ (I/O; the Vref ladder's top) | 0.6 V +- 5 % |
| temperature | 0 to 95 C |
| sign-off corners | tt (1.8 V, 0.6 V, 25 C); ss (1.71 V, 0.57 V, 95 C, resistors and capacitors high); ff (1.89 V, 0.63 V, 0 C, low) |
| data rate, strobe | 2 Gb/s NRZ on DQ; DQS_t/DQS_c 1 GHz, edge-aligned with DQ at the DRAM |
| termination | 60 ohm to ground (ODT), LVSTL |
| channel (bench model) | RLGC ladder with skin and dielectric loss, 6.0 dB at 1 GHz; 200 fF pads at each end |
| logic clock | 125 MHz (clk), 16-bit word; demux12's 250 MHz wclk where the words enter |

No compliance with a standard is claimed; the channel and the DRAM driver are the project's own bench models
(fixture/).

## Pins of the receiver (spice/igmara_rx.sp)

| pin | dir | what |
|---|---|---|
| vdd, vddq, vss | supply | 1.8 V core, 0.6 V I/O (Vref ladder only), ground |
| dq | in | DQ pad (ODT, four samplers) |
| dqs_t, dqs_c | in | strobe pads (ODT each, dqs_rx) |
| odt_en | in | ODT enable (all three ODT legs) |
| rstb | in | div4ph reset, active low (the divider corrects any state by itself within two strobe cycles; the lane still releases it after the first strobe pulses) |
| cal | in | offset calibration: every sampler's input switched to vref and its DFE off (the steering pair balanced) |
| vr5..vr0 | in | Vref code: vref = VDDQ x (6 + code) / 115 (5.22 % .. 60.0 % of VDDQ; 31.3 .. 360.0 mV at 0.6 V, 5.22 mV a step) |
| dl5..dl0 | in | strobe delay code, binary, code 0 shortest |
| df2..df0 | in | DFE tap code (one for all four samplers), binary; a register value from the budget |
| ta4..ta0 .. td4..td0 | in | offset trim of samplers 0..3: bit 4 the sign, bits 3..0 the magnitude (s = -15..+15; raising s raises the threshold) |
| w7..w0, wclk | out | 8-bit word and its 250 MHz clock; w0 is the earliest bit; bits k and k+4 are sampler k's |

## The logic (rtl/, igmara_logic)

Ports: clk (125 MHz), rst_n (asynchronous, active low), word[7:0] and wclk from demux12, an APB register bus (psel,
penable, pwrite, paddr[11:0], pwdata[31:0], prdata[31:0], pready, pslverr; one wait state on every transfer, and
prdata, pready and pslverr straight from flip-flops), the codes vref_code[5:0], dly_code[5:0],
dfe_code[2:0], trim0..trim3[4:0], cal, odt_en, and pat_sel[1:0], the pattern request to the DRAM side (0 PRBS7, 1
the alignment word 0x00FF; the controller's command layer, outside the slice, turns it into the DRAM's commands).
Modules: rx_gearbox (two 8-bit words at 250 MHz to 16 bits at 125 MHz through an 8-entry asynchronous FIFO with
Gray pointers, a bit slip 0..15, the unslipped word for calibration, and a FIFO flush through both clock domains'
synchronisers), prbs7_check (self-synchronising, 16 bits a cycle, lock and error counter),
reg_block, train_seq, offset_cal, eye_search. The register map is below; the word and slip conventions and the
time-outs are in docs/notes/logic.md. Size (Yosys 0.69 on rtl/ as committed with the EYEMIN, FIFO and ABORT
registers, tests/test_logic_rtl.py): 9099 generic cells, 1811 flip-flops; 6582 sky130_fd_sc_hd cells, 80 880 um2
before placement; no latch; Verilator -Wall lint clean.

### Registers (rtl/reg_block.sv, the APB bus)

Byte addresses, 32-bit registers. pslverr (and no effect) on: an unmapped or unaligned address, a write to a
read-only register (ERRCNT excepted: its write clears), any write while training runs (ABORT excepted), a map read
while training runs (the centre uses the map's read port), a TMO field above 23. Every transfer has one wait state
(pready low in the access phase's first cycle); a write takes effect at the end of that cycle.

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

### Training sequence

Training sequence (train_seq, a time-out of 2^N clk cycles on every step, each reported in STATUS): offset
calibration (cal high, the four trims swept together from s = -15 up, each sampler frozen at its first majority of
0 in 16 decisions, read from the gearbox's unslipped word; a sampler that never flips is reported), the eye search
(every delay code, vref codes swept with a settling wait after each change, 32 words a point, pass = no PRBS7 error;
the map keeps each delay column's longest passing vref run; the FIFO flushed after each delay change), the centre
(the middle of the longest run of delay codes whose column is at least half as tall as the tallest, then the middle
of that column's passing run; an eye below EYEMIN fails), the word alignment (all 16 slips scored over 8 words of
the alignment word; the one slip whose every word matched wins, none or two fail), and a final PRBS7 check. A
failure, a time-out or ABORT ends the training with VREF, DLY, TRIM and SLIP as they were at its start, and cal and
pat_sel 0. The DFE code is written from the budget before the training and never changed by it.

The trained codes hold at the supply at which the training ran. The strobe path's delay moves with VDD and DQ's
does not: codes trained at tt and held while VDD and VDDQ fall 5 % fail (bit errors; a PRBS7 run of the whole
receiver on transistors, the sampler extracted and the other cells schematic, which is not one of the project's
benches). Retrain after VDD moves.

## Block figures

Runs: `signoff sim signoff/igmara.toml BENCH --corner C` on 2026-12-19 and 2026-12-20, on the commits named, and the
CI run that the README names (each block's record in docs/notes/ holds its full table, the commands and what was and
was not run). The sampler's figures are given twice, on its schematic and on its extraction; the other cells are
schematics.

| block | figure | tt | ss | ff | bench (commit of the cells) |
|---|---|---|---|---|---|
| odt | resistance at the DQ high level, ohm | 59.94 | 70.90 | 50.45 | odt (16c4113; tt again at 41a9f0d) |
| vref_ladder | vref at code 0 / 63, mV | 31.30 / 359.99 | 29.74 / 342.00 | 32.87 / 378.00 | vref_ladder (da7d040, 8ecc1f6, 41a9f0d) |
| vref_ladder | largest / smallest step, mV; current from VDDQ, uA | 5.219 / 5.209; 40.3 | 4.973 / 4.940; 33.2 | 5.479 / 5.478; 49.3 | vref_ladder |
| vref_ladder | kickback of the four clocked samplers, peak to peak / mean shift, mV | 1.12 / -0.11 | 0.95 / -0.26 | 1.35 / -0.05 | vref_ladder |
| vref_ladder | settling to 1 mV, full scale up / 63 to 0, ns | 235 / 139 | about 370 (estimate, not measured) / 170 | 210 / 103 | vref_ladder |
| sampler | 20 mV decided and its tap settled at the next sampler, worse trim end, ps: schematic | 269.2 | 338.6 | 217.3 | sampler_race --schematic (cells of 313683e, the deck before its cheaper form) |
| sampler | the same, extracted | 328.7 | 420.4 | 264.0 | sampler_race (CI run at 391ffd7; tt and ff through signoff/sampler.toml) |
| sampler | decision time at 0.1 / 1 / 5 / 20 / 50 mV of overdrive, ps: schematic | 341.3 / 295.7 / 264.3 / 240.6 / 229.2 | 442.8 / 376.7 / 331.6 / 297.9 / 282.6 | 257.9 / 231.6 / 211.2 / 194.7 / 186.3 | sampler_race --schematic (313683e) |
| sampler | the same, extracted | 404.8 / 349.2 / 312.0 / 283.8 / 269.4 | 526.0 / 449.4 / 395.8 / 355.9 / 336.0 | 306.7 / 272.9 / 248.4 / 228.7 / 218.4 | sampler_race (CI run at 391ffd7) |
| sampler | kickback on vref at the next sampler's decision, mV: schematic / extracted | -0.62 / -0.50 | -0.34 / -0.22 | -0.80 / -0.65 | sampler_race (313683e schematic; CI run extracted, the ladder as its Thevenin network) |
| sampler | DFE tap at codes 0 .. 7, mV: schematic | -0.7 .. 137.7 | -1.0 .. 124.8 | -0.5 .. 150.6 | sampler_dfe --schematic (313683e) |
| sampler | the same, extracted | -0.8 .. 141.8 | -2.6 .. 127.1 | 0.1 .. 156.4 | sampler_dfe (CI run at 391ffd7) |
| sampler | DFE tap range / least step, mV; tap_wire_sens_pct (code 2, 5 fF more on dip and din_): schematic | 138.4 / 19.3; +2.8 | 125.8 / 16.4; +4.4 | 151.1 / 21.1; +5.9 | sampler_dfe --schematic (313683e) |
| sampler | the same, extracted | 142.6 / 18.2; +4.5 | 129.8 / 16.4; +6.0 | 156.4 / 21.7; +4.6 | sampler_dfe (CI run at 391ffd7) |
| sampler | residual offset, worst of 4 samplers x 20 mismatch samples, mV; calibration failures: extracted | 5.625; 0 | 3.9375; 0 | 2.8125; 0 | tt: sampler_offset (CI run at 391ffd7; raw offsets not measured in that run); ss, ff: make offset-corners at fe0635c (2026-12-21, docs/sweeps/offset_ss_ff.txt; the cells before the srlatch's Cw_qb and the vref route counted once) |
| sampler | supply current, one sampler, mean over a clock period, uA: schematic / extracted | 111.3 / 137.1 | 112.1 / 136.4 | 117.3 / 144.2 | sampler_race (313683e schematic; CI run extracted) |
| sampler | trim step, mV: extracted | - | about 1.5 (-23.4 at code 15 .. +21.0 at code 31, -2.3 at s = 0) | - | model_trim at ss (a09eaef) |
| srlatch | s to q / r to q (s to qb / r to qb), ps, q and qb loaded alike | 89.8 / 52.8 (47.3 / 81.8) | 117.0 / 70.9 (63.6 / 108.0) | 72.5 / 41.7 (37.0 / 65.5) | demux12 (cells of 7339e9a, 2026-12-21: docs/notes/sampler.md) |
| demux12 | PRBS7 bits wrong / checked; stage-A setup / hold, ns | 0 / 184; 0.650 / 0.847 | 0 / 184; 0.635 / 0.861 | 0 / 184; 0.658 / 0.839 | demux12 (41a9f0d) |
| dqs_rx + dly_line | duty cycle at the line's output, code 0 | 50.52 % | 49.16 % | 51.17 % | strobe_delay (0231471) |
| strobe path | delay pad to sampler clock pin, code 0 / 63, ps | 2165 / 2984 (2171 / 2990 with the dqs_ck route, 7339e9a) | 2806 / 3889 | 1708 / 2301 | strobe_delay (0231471; tt again at 7339e9a, docs/notes/strobe.md) |
| strobe path | largest / smallest step, ps; range, ps | 16.5 / 9.22; 819.3 | 22.6 / 11.44; 1082.4 | 11.9 / 5.99; 590.2 | strobe_delay (0231471) |
| strobe path | worst departure of the four pins' spacings from one UI (phase_error_ps), ps | 7.6 | 9.97 (12.07 with this divider) | 14.4 | strobe_delay |
| div4ph + clkbuf | largest phase-spacing error at the sampler pins, ps | 0.40 | 1.99 | 0.58 | div4ph (c62d511) |
| div4ph | strobe cycles until the four phases are in order after a code change / from any start state | 3 / 2 (earlier deck, e0f0b52) | 5 / 3 | 3 / 2 | div4ph_codestep (6caa669; ss, ff: the usual form and make div4ph-codestep, docs/notes/div4ph_clkbuf.md) |
| div4ph | code changes that leave the phases slipped (180 degrees) | not run | 63 -> 0 at 9 of 16 instants (design failure, open); none after 0 -> 63, 31 -> 32, 32 -> 31, 7 -> 8, 40 -> 41 | none (63 -> 0 and 0 -> 63 at 16 instants, 31 -> 32 and 32 -> 31 at 8) | make div4ph-codestep (cd558d7, 6bf3e85) |
| clkbuf | edge at the sampler pin 20-80 %, rise / fall, ps | 39.9 / 33.9 | 47.8 / 42.9 | 34.0 / 28.9 | div4ph (c62d511) |

Beyond the three signed corners, `make strobe-corners` at 039e249 (2026-12-21; schematic strobe cells, the model's fit
on the extracted sampler; docs/sweeps/strobe_corners.txt) ran strobe_delay and the model at tt and 95 C, at sf and at
fs (25 C): phase_error_ps is 14.9 ps at tt and 95 C (dqs_rx at 51.7 to 51.9 %), 12.2 ps at sf and 2.4 ps at fs,
steps and range within their limits at all three; the model's eye at tt and 95 C is 168.4 mV and 0.870 UI, and at sf
and fs the model's fit failed (the pulse against the DC levels beyond its 3 %), so the eye there was not measured.
docs/notes/strobe.md, "Beyond the signed corners", has the tables. These are not signed corners and give no row.

The CI run that the README's table names gives the locked rows of these benches again on the commit that it names
(sampler_offset with its 20 samples at tt, sampler_dfe, sampler_race at ss, strobe_delay); its figures are in the
README's table and in "Sign-off rows".

## Sign-off rows

The README's table of results holds every row of the specification with its figure, from the CI run that it
names (`signoff run signoff/igmara.toml`: the extracted sampler among schematic cells, the model, the logic and the
routed logic; `signoff run
signoff/sampler.toml`: the drawn sampler alone).

## The model (model/)

A peak-distortion model of the lane (docs/notes/model.md gives its equations): the sample of each bit at each
sampler's instant from the single-bit pulse at the samplers' input, against vref, the sampler's offset and trim, and
the direct DFE tap of the previous sampler, whose fraction settled at the instant follows from the previous bit's
overdrive through the sampler's decision time (the one-UI race and the sampler's latency, charged pattern by pattern
over every pattern of 13 bits, the pulse's tail to 240 UI by peak distortion, and the far tail beyond it as its sum,
extrapolated, which the fit bounds to 1 mV). The sampler's tap and the mid-point of
its two thresholds scale with its input common mode (vref), and the mid-point moves with the DFE code. The
memoryless (ideal-DFE) model, the same with the tap always settled, is printed beside it. Its parameters come from
block simulations at the corner, made by the model bench and the lane through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(benches/model_*.sp): the link's pulse into the receiver's input, the DC levels, vref per code, the DFE tap and
mid-point per code and against the common mode (model_taps.sp, in steady state), the trim shift per code (twelve
codes, the others composed), the decision time against overdrive and the tap's rise (at the vref code that the
memoryless model predicts for the training, measured after the other decks), the aperture, a noise
estimate, and the strobe delay of each pin at 8 codes, with four taps of the line timed (the others composed from the bits' weights and their junctions). Every fit run is simulated by the bench that reports it (the store of kept runs that let benches `model` and `lane`
share identical runs, benches/runcache.py, was removed after the CI run below).

Model figures of the clean-clone CI run at commit 391ffd7 (before the far tail and the common-window eye width, see
"Known limitations"; 2026-12-20, bench `model` at tt, ss and ff; the
parameters fitted at each corner from block simulations of the extracted sampler, the other cells schematics; the
codes those that the logic trained on the model; bench `model` took 8, 6 and 4 of its 8 fit runs from bench `lane`'s
identical runs at the same corner, through the store of kept runs since removed):

| figure | tt | ss | ff |
|---|---|---|---|
| trained vref / delay / DFE code / trims 0..3 | 26 / 40 / 2 / 18, 18, 18, 18 | 24 / 22 / 3 / 18, 18, 18, 18 | 27 / 45 / 2 / 18, 18, 18, 18 |
| eye height after DFE, race-aware, worst sampler, mV (row eye_height, at least 60) | 179.7 | 165.4 | 173.7 |
| eye width, race-aware, UI (row eye_width, at least 0.4) | 0.928 | 0.929 | 0.924 |
| memoryless model's eye height, mV / width, UI | 179.7 / 0.928 | 165.4 / 0.929 | 173.7 / 0.924 |
| predicted vertical margin at the trained delay, vref codes (mV) | 10..43 (172.2) | 10..39 (143.7) | 12..43 (169.8) |
| voltage margin at 1e-12, estimate, mV (stretch) | 177.2 | 162.2 | 171.2 |
| timing margin at 1e-12, estimate, UI (stretch) | 0.787 | 0.788 | 0.783 |
| noise assumed, uV rms (kT/C estimate) / jitter assumed, ps rms | 181 / 5 | 227 / 5 | 177 / 5 |
| h1 at the budget's instant, mV | 50.6 | 49.2 | 55.7 |

The 1e-12 margins are estimates: the noise is a kT/C estimate of the integrating nodes over the stage's gain (no
noise was simulated; ngspice's devices are silent in transient), the jitter an assumed 5 ps rms (DRAM strobe and
the strobe path's supply noise together, not simulated).

## The lane

The clean-clone CI run at commit 3c90136 (2026-12-21, bench `lane`, every block transistors, the sampler its
extraction): at each corner the model stage fitted the model (the channel's far tail charged) and the logic trained
on it; then PRBS7 (seed 0x5A) at 2 Gb/s from the DRAM driver model through the channel and pads with the trained
codes (every code, the four trims and the DFE code included; the DQS inputs start balanced, as a strobe that has
been running), the captured words compared bit by bit with those sent, and the margin tests at vref codes near the
model's predicted edges: each test four short runs from the operating point, the DQ driver held at the far tail's
bit up to the model's worst-case pattern, its decided bit on each of the four samplers in turn, judged at the
samplers' latches (docs/notes/lane.md, "Margin search").

| figure | tt | ss | ff |
|---|---|---|---|
| trained vref / delay / DFE code / trims 0..3 | 28 / 41 / 2 / 18, 18, 18, 18 | 25 / 23 / 3 / 18, 18, 18, 18 | 29 / 49 / 2 / 18, 18, 18, 18 |
| bits counted / bit errors (PRBS7 at 2 Gb/s, transistors; three runs side by side of one stream) | 288 / 0 | 288 / 0 | 288 / 0 |
| latency, pad crossing of a word's last bit to the valid word, ns | 3.180 | 3.315 | 3.070 |
| energy, receiver, Vref and strobe path, pJ/bit | 3.091 | 2.754 | 3.716 |
| vertical margin at the trained delay on transistors, vref codes (mV) | 13..42 (99.74 to 250.70: 150.96) | 13..38 (94.82 to 218.42: 123.61) | 14..43 (110.16 to 268.67: 158.50) |
| the model's, vref codes (mV) | 13..43 (99.13 to 255.65) | 11..39 (84.26 to 223.04) | 14..44 (109.56 to 273.91) |
| model less transistors at the low / high edge, mV; model error, % (row model_agreement, at most 20) | -0.61 / +4.95; 3.28 | -10.56 / +4.62; 8.54 | -0.60 / +5.24; 3.31 |
| memoryless model's error, % | 3.28 | 8.54 | 3.31 |
| margin tests (bound 14; 4 runs each, in one process), CPU s in all | 5, 1,563 | 5, 1,385 | 5, 1,650 |
| the PRBS runs' bits that the samplers' latches and the words both hold, all equal | 282 | 285 | 279 |
| sample_offset_ps: effective sampling instant less the eye centre at the sampler input, worst of four | +4.48 | -17.24 | -21.88 |
| eye at the sampler input split by the previous bit, worst sampler, mV | 208.56 | 179.74 | 218.03 |
| PRBS runs' CPU seconds a bit time | 3.46 | 3.50 | 3.72 |

The horizontal check (passing delay codes at the trained vref) is no longer part of bench lane: within CI's bound it
never bracketed its edges. `make hmargin` at tt (a69b152, 2026-12-21, 12-test bound, the latch read fixed; extracted
sampler, schematic other cells): transistors pass delay codes 28..58 at vref code 28 against the model's 25..55, both
edges 3 codes later (-35.6 / -42.6 ps), 10 tests (docs/sweeps/hmargin_tt.txt). Not run at ss and ff
(signoff/pending `hmargin`). The transistor margin map at tt (make margin-map at 976445d, five of its ten columns,
delay codes 34 to 50): docs/notes/lane.md, "Transistor margin map".

A few hundred bits with no error prove no low error rate: they show the lane closes at each corner on the trained
codes.

## Power (typical corner)

| part | current | note |
|---|---|---|
| four samplers | 4 x 137 uA from VDD (extracted; 4 x 111 uA on the schematic) | benches/sampler_race.sp, sampler 0 (CI run at 391ffd7; schematic 313683e) |
| dqs_rx | 0.84 mA | strobe notes, clocked (b2330a6, first cut; the cell is the same device for device plus wire loads) |
| dly_line | 0.59 mA (code 0) .. 1.13 mA (code 63) | strobe_delay (0231471) |
| div4ph | 0.41 mA | div4ph (c62d511) |
| four clkbufs | about 0.5 mA | strobe_delay |
| demux12 and four srlatch | 0.10 mA and 0.03 mA | demux12 bench (837defe, first cut) |
| vref_ladder | 40.3 uA from VDDQ | vref_ladder (da7d040) |

The lane's energy per bit (the README's table) is the charge drawn from VDD and VDDQ by the whole receiver during the
counted bits, over the bits counted. It does not include the ODT's dissipation (0.346^2 / 60 x 1/2 x 500 ps = 0.50 pJ/bit at tt: the DQ high
level across 60 ohm half the time), which the DRAM's driver supplies from its own VDDQ.

## Known limitations

- Before the far tail (the CI run at 391ffd7, the model's pulse cut at 17 UI) the pulse's tail beyond 17 UI (15.9 mV
  in sum at tt, 14.0 at ss, 22.4 at ff) was not in the model: a long run of 1s raises a following 0 by up to that,
  and on the extracted sampler the model's lowest passing vref code lay 3 codes below the transistors' at tt, ss
  and ff and its highest 1, 0 and 2 codes above (docs/notes/model.md failure 12). The pulse now runs to 240 UI and
  the rest is charged as its sum; the model's figures of this datasheet are from before that change.
- The direct tap's race cost nothing in the CI run at 2 Gb/s: the model charges it, and the race-aware and
  memoryless eyes are equal at every corner. On the extracted sampler the 20 mV decision's tap is settled 420 ps
  after the clock at ss, about 80 ps before the next sampler's instant; a 0.1 mV decision's gates cross half
  their swing at 526 ps there (sampler_race's table), so only decisions that close to the threshold are late.
- The model does not carry the samplers' kickback on vref that depends on the previous decisions (about 1 mV peak to
  peak on benches/vref_ladder.sp), or mismatch between the lane's four samplers (they are the same
  cell without mismatch). Its trim and aperture decks hold the DFE inputs low (dfep = dfen = 0), which with the
  OAI21-gated DFE units turns every unit off; in operation one side's units conduct (model_taps.sp's mid-points carry
  the DFE's own shift). The trims' input-referred steps are taken at the lane's common mode only.
- A sampler's threshold moves with its own previous decision (found in benches/model_taps.sp on the extracted
  sampler: a trial that follows the same sampler's own 1 sits up to 0.94 mV higher at tt and 2.81 mV at ss than one
  that follows its own 0, docs/notes/model.md failure 16). The model has no term for it (in the lane it is the bit
  four UI earlier), and 16 of model_taps' 32 thresholds carry it through the bisection's path (up to about 1.4 mV
  at tt and 3.3 mV at ss). The mechanism was not isolated.
- phase_error_ps is 14.4 ps at ff, set by dqs_rx's own duty cycle (49.6 % at ss to 51.2 % at ff); beyond the signed
  corners it is 14.9 ps at tt and 95 C, dqs_rx at 51.9 % (make strobe-corners, docs/notes/strobe.md).
- The vref ladder's full-scale settling at ss is an estimate (about 370 ns); the logic waits 32 clk cycles (256 ns)
  after a delay change, which also returns vref from 63 to 0 (170 ns at ss), and 16 (128 ns) after a one-code step
  (84 ns at ss).
- The centre rule (the middle of the delay run with a pass, then the middle of that column's vref run) sits away
  from the instant of the tallest eye when the eye is not symmetric in time (about 100 ps at tt on the model's
  parameters of the model's development runs).
- CI on two cores: see the README (its measured time and CPU time).

## The drawn sampler (signoff/sampler.toml)

layout/sampler.tcl (Magic; every finger, contact and wire painted by the script, hand placement and hand-written
wiring; `make layout`) draws the sampler of cells/sampler.sch: the DFE as seven pfet units a side from the tail into
the integrating nodes, the input pair ABBA between dummies on one diffusion with the multi-finger tail, the latch
between dummy poly lines, the trim varactor units interleaved, the supplies on the cell's edges with the MOS
decoupling (760 fF at tt) under them. Attempt 3 of the layout (docs/notes/layout.md, "Attempt 3"): 33.6 x 25.65 um,
861.8 um2 (the goal at most 1,500; attempt 2 was 6,130.8), DRC clean (Magic's full rules and the kit's KLayout deck as signoff's drc check runs them: antennas and density are not checked on the cell)
and LVS clean (`signoff run signoff/sampler.toml --only drc,lvs,pex`, layout of commit ded5e0b). signoff/igmara.toml's
[[cell]] for the sampler has the layout key (parasitics = "c"): the lane, the model's fit and every sampler bench
simulate this extraction; signoff/sampler.toml judges the drawn cell alone (DRC, LVS, extraction, the layout fault,
the row dfe_race_extracted at tt, ss and ff).

Extracted wiring capacitance per net (`make wiring-caps`: signoff extract, then layout/wiring_caps.py on the
extracted netlist; layout/sampler.tcl at ded5e0b, 2026-12-20), each capacitor of the extraction counted once on each
net it touches:

| net | wiring, fF | goal, fF |
|---|---|---|
| dip / din_ (the first stage's integrating nodes) | 3.91 / 3.77 | at most 4 |
| xp / xn (the latch's nodes; 0.24 fF from xp to xn) | 2.18 / 2.16 | at most 3, xp shielded from xn |
| yp / yn | 0.76 / 0.74 | |
| tail | 9.56 | |
| outp / outn | 1.19 / 1.19 | |
| ga2 ga1 ga0 / gb2 gb1 gb0 (the DFE units' gates) | 4.75 2.93 3.22 / 4.57 2.78 3.13 | |
| clk / clkb | 1.88 / 6.52 | |
| din / dinr / vref / dq | 4.07 / 3.03 / 4.49 / 0.97 | |
| every capacitor of the extraction once | 260.9 | |

Single sampler with ideal clocks, 20 mV (layout/sampler_single.sp, `signoff sim signoff/sampler.toml
sampler_single`, layout of 4c96ecb; ps from clk's 50 % rise to the decided output at 50 %): ss 238.1 extracted
against 213.1 on the schematic, tt 190.8 against 172.3.

## The logic, routed (bench flow)

flow/run.sh runs the kit's stock OpenROAD flow scripts on igmara_logic for sky130hd (CORNERS slow and fast,
set_timing_derate 0.95 / 1.05, hold margin 0.10 ns); flow/flow_bench.py times the routed block with each corner's
Liberty alone (ss 100 C 1.60 V with max RC, ff -40 C 1.95 V with min RC: the kit's Liberty nearest outside the
specification's corners). At 10164a7 (docs/notes/flow.md): 6100 logic cells (1727 flip-flops), 96,909 um2 of
cells in a 455.975 um square block; the CI run's figures are in the README's table.

## Plots

- docs/plots/channel_loss.png: the channel's loss (docs/plots/plot_channel.py).
- docs/plots/sampler_layout.png: the drawn sampler from its GDS (layout/plot_sampler.py, `make plot-layout`).
- docs/plots/logic_layout.png: the routed logic from the flow's GDS, on axes in um with a 100 um scale bar, the
  legend of the drawn layers (the platform's colours) and the 133 pins in their 24 buses and single pins, each
  named at the edge it lies on (`make plot-logic-layout`: docs/plots/plot_layout.py renders the GDS with KLayout,
  docs/plots/plot_layout_annotate.py draws the rest). The committed PNG is from a flow/run.sh run of the rtl/ and
  flow/ of b8d0f43 (2026-12-21 09:04 UTC, a development clone on two cores; the routed logic).
- docs/plots/margin_map_tt.png: the transistor margin map at tt (`make margin-map`, sweeps/margin_map.sh; its
  table and run in docs/notes/lane.md, "Transistor margin map"): the model's worst-case map (race-aware, at the
  trained DFE code and trims, from the model stage's record of that run) with the trained centre and the model's
  predicted edges marked, and at each delay column of the coarse grid that was run the transistors' passing vref
  codes between their two edges, every tested code (pass, fail) and the closed columns (docs/plots/plot_margin_map.py
  --map; the lane on the extracted sampler, the other cells schematics).
- docs/plots/training_tt.png: the logic's training trace on the model at tt, vref and delay codes against the clk
  cycle (docs/plots/plot_training.py, the same run's training record; logic on the model).
- docs/plots/bathtub_tt.png: the model's bathtub at the trained codes, an estimate with the stated noise and jitter
  (docs/plots/plot_bathtub.py, the same run; model).
- docs/plots/eye_tt.png: the eye at the sampler input from the transistor lane at tt with the trained codes (vref
  28, delay 42, DFE 2, trims 18), folded on each sampler's clock pin edge, with the effective sampling instant
  (docs/plots/plot_eye.py, the PRBS run of the CI run at 4b9eeb7; the extracted sampler among schematic cells). The
  samplers take the bit up to 13.9 ps after the eye's horizontal centre (sample_offset_ps).
