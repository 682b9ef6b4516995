# The lane's Python (lane/): design notes

The package lane/ was benches/lane.py, benches/capture.py and benches/stimulus.py until the tree was reordered
(benches/ now holds decks only); commands quoted below from runs before then name the old paths. The settings check
(`--compare-settings`, `--settings old`) is gone with that move: its result stands below, the run that made it at
its commit.

Working notes of the script that runs the benches `model` and `lane`: its flow, the run-time settings of its
transients and the check that chose them, the margin search, its tests, and the failures met. Every figure here is
from the schematic (xschem netlists of the cells with kit devices and estimated wire loads, ngspice 45 with KLU),
and names the run that made it.

## Flow

`.venv/bin/python -m lane model|lane` (signoff's command benches `model` and `lane`, every leaf cell in
their `cell` list). The script reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR`, `$SIGNOFF_VDD` and
`$SIGNOFF_VDDQ`; a missing or garbled supply fails (there is no default), and so does a missing header or netlist.

1. **Model stage**, one call: `model/stage.py`'s `run_stage(runner, rundir, train)` fits the model's parameters at this
   corner from block simulations that it runs through the lane's runner (lane/runner.py), chooses the DFE code by the budget,
   trains the logic on the model with the `train` it is given (rtl/bench/train.py's) and returns the codes (vref, delay, DFE and the four trims, each its own), its
   figures, the model's predicted margin edges at the trained delay and the worst-case patterns. `check_stage`
   refuses a malformed result. Both benches print the stage's figures and the codes (`vref_code`, `dly_code`,
   `dfe_code`, `trim0_code` .. `trim3_code`); `model` stops there.
2. **PRBS runs** (`lane`): three runs side by side (`PRBS_RUNS`), each the whole receiver (spice/igmara_rx.sp on
   the transistor cells) behind the three fixture links from the operating point, PRBS7 (seed 0x5A) at 2 Gb/s,
   DQS edge-aligned from t = 0 to the run's end, data from 4 ns, rstb released at 6 ns, every code as a static
   level through 1 kohm. Each run carries its own stretch of the one PRBS7 stream: run k's data are the stream from
   its bit 104 k on (`prbs_starts`: 104 is the most bits a run can count, 13 words), so the stretches that the runs
   count follow one another and none is counted twice. Words presented from 20 ns on (`T_SETTLE`) are counted: 71
   ns a run (142 bit times), at least 12 words (96 bits, at least `RUN_BITS` 88) a run, at least 288 in all (the
   rows' 254). Until 2026-12-21 this was one run of 155 ns (310 bit times, 264 bits): "Three PRBS runs" below has
   the two side by side. Each run's word alignment is found once over its first 64 counted bits (at most 8 wrong;
   a tie between offsets that are not whole PRBS7 periods apart fails), then every counted bit is compared with the
   bit sent. The figures are the runs' together (prbs.measure_prbs_runs), at one pad delay, the median over every
   run's matched crossings (each run's own must have the same whole UIs and lie within 20 ps of it, or the bench
   fails):
   - `bit_errors`, `bits_counted` (summed over the runs);
   - `latency_ns`: for each counted word, the instant it is valid at demux12's outputs, the later of the wclk edge
     that presents it and the last 50 % crossing of its eight bits in the two nanoseconds around that edge, less
     the DQ pad crossing that starts the word's last bit (its launch plus the pad delay); the worst word. The pad
     delay (capture.pad_alignment) is the pad's own alignment with the pattern: the phase of the crossings of vref
     in the UI, the whole UIs as the shift at which the most sent transitions have a crossing of their direction
     (at least 90 % of the transitions in the record, and 90 % of the crossings matching one, or the run fails; a
     second shift as good fails as ambiguous), then the median of each matched crossing less its transition's
     launch; the worst word of every run;
   - `energy_pj_per_bit`: the charge drawn from VDD and VDDQ by the receiver (its two supply sources feed nothing
     else) from the wclk edge of the first counted word to that of the last, over the bits in that time: the
     runs' energies in their windows summed, over the bits of those windows summed (the energy of the counted
     bits, not the mean of the runs' per-bit figures);
   - `sample_offset_ps`: for each sampler, its effective sampling instant (its clock pin's 50 % rising crossing
     plus the model's `aperture_s`) less the centre of the eye at the sampler input, the middle between the mean
     data crossing of vref before the instant (within one UI) and the mean one after it; the worst of the four
     (largest magnitude, with its sign; positive is late), each sampler's means over the instants of every run.
     The run writes ck0, ck90, ck180 and ck270 for it. The
     instants kept are those whose clock edge lies from T_SETTLE to a UI before the record's end and that lie a UI
     (`EYE_SCAN_UI`) or more inside the record, so that the eye-width scan below and the crossings looked for
     around each instant stay in the record whatever the link's delay;
   - `lane_eye_sK_height_mv`: the eye at the sampler input from the dq waveform at each sampler's effective
     instants, each sample labelled with the sent bit on the pad then, split by the bit before (the eye that the
     1-tap DFE sees; the worse of the two groups); `lane_eye_sK_raw_height_mv` and `lane_eye_sK_raw_width_ui` the
     same without the split, the width over shifts of all the sampler's instants together, every run's samples
     pooled (the lowest 1 of any run against the highest 0 of any run; the split eye's width
     can pass one UI, since its labels switch at the data boundary and not at the sampler's decision, so it is not
     printed).
3. **Margin search** (`lane`): the vertical sampling margin at the trained delay on transistors, the lowest and
   highest passing vref codes, near the model's predicted edges (below).
   - `margin_tr_mv`: the vref (measured in each run, the median of the ladder's output after settling) of the
     highest passing code less that of the lowest;
   - `model_error_pct`, each edge apart: the larger of |model - transistors| at the lowest and at the highest
     passing vref (mV; the model's edges are run_stage's `predicted_edges` codes on the fitted ladder `vref_v`, the
     transistors' the measured vref of the runs at their edge codes), over `margin_tr_mv`, x 100. Printed with it:
     `margin_tr_low_mv`, `margin_tr_high_mv`, `margin_model_low_code` / `_high_code`, `margin_model_low_mv` /
     `_high_mv`, `model_error_low_mv` and `model_error_high_mv` (signed, model less transistors: positive where the
     model's edge lies higher), and `model_error_span_pct`, the old span measure |model margin - transistors'| /
     transistors' x 100 (two edges that move together cancel in it: not the row's figure);
   - `model_error_ideal_pct` the same, each edge apart, for the memoryless (ideal-DFE) model, whose edges are the run
     of passing codes that holds the trained vref in its margin map's column at the trained delay
     (`margin_model_ideal_low_code` / `_high_code`, `margin_model_ideal_mv`, `model_error_ideal_low_mv` / `_high_mv`);
   - every tested code as `margin_{low|high}_c{code}_pass` (1 or 0), `_vref_mv` and `_errors`, for the plots;
     `margin_runs` and `margin_cpu_s` (the runs made and their CPU seconds together).
4. **Horizontal check** (development only since 2026-12-21: `--hmargin`, `make hmargin`; before, bench `lane` at
   tt ran it side by side with the margin search; the project's own figure: no locked row reads it, and no CI run
   bracketed its edges within its bound: "Three PRBS runs" below): the passing delay codes at the trained vref on transistors against
   the model's. The model's are the run of passing delay codes of its race-aware margin map's row at the trained
   vref that holds the trained delay (`hmargin_model_low_dly_code`, `_high_dly_code`; `hmargin_model_ps`, their span
   on the model's delay table `strobe_delay_s`, mean of the four samplers). The transistors' are found by the margin
   search's own rounds over delay codes (first round the model's edge and the code one inside it at each side, at
   most `H_BOUND` = 4 tests: that round alone, since 28d7ca0's layout of four runs a test; 8 before, which in the CI
   at 4b9eeb7 bracketed neither edge either), each test four margin runs at the trained vref and that delay code
   (`hmargin_{low|high}_d{code}_pass`, `_errors`), holding the model's worst-case pattern at that delay
   (`worst_patterns`) for the vertical edge that lies nearer the trained vref in that delay's column (the one that
   closes first as the delay moves; a column that passes nothing takes the nearest delay code towards the trained one
   that passes something). A run at another delay code has its strobe path, and with it its words, moved by the
   delay difference: its alignment is carried over from the PRBS run's with the model's delay difference between the
   two codes taken off, within 100 ps (`H_TOL`) of a whole number of UI. Figures `hmargin_tr_low_dly_code`,
   `_high_dly_code`, `hmargin_tr_ps` (on the model's delay table: the transistor runs measure no delay),
   `hmargin_error_low_codes` / `_high_codes` (model less transistors), `hmargin_error_low_ps` / `_high_ps` and
   `hmargin_error_pct` (the larger edge error over the transistors' span, on the delay table), `hmargin_runs`,
   `hmargin_cpu_s`. The pattern that a horizontal run holds is the model's guess of which one binds; the other one
   is not run, so a transistor edge where the other pattern fails first reads wide. A horizontal check that can't
   be measured (an edge not found within its bound, or a run of it that fails) prints what it measured and exits
   non-zero (`make hmargin` records its output whatever the result); `--h-bound` sets its bound (H_BOUND 4 by
   default, 12 in `make hmargin`).

The number of ngspice processes at once is the cores that the script may use, at most `MAX_JOBS` (4), and at most
`$LANE_JOBS` when that is set (a machine shared with other work; under signoff the command bench is not bound to
signoff's `-j`). The rounds and their codes do not depend on it; how a round's tests are split into processes
does (margin.run_chunks: with at least as many tests as jobs, one process a test; with fewer, each test's runs split
over its share of the jobs). `Slots` (the vertical runs first, by rank) stays for two searches side by side; no
path of the bench runs two now.

A figure that can't be measured is not printed. With no aperture or no model margin the script names it on stderr
and exits non-zero after printing all that it did measure; with an edge not found within the bound it prints
every other figure, leaves `model_error_pct` (and `margin_tr_mv`) unprinted, names them on stderr and exits 0, so
that the row model_agreement fails as not measured while the lane's other rows stand. `bit_errors` and
`bits_counted` are printed as soon as the bits are compared (prbs.analyse_prbs's on_counted), before the pad
delay and anything after it is measured, and each margin run's `_pass`, `_vref_mv` and `_errors` as soon as it is
judged (run_margin_batch's report, in the round's order; a run of the round that failed is raised after the others
are reported): a failure later in the bench no longer hides the comparison that was made.

The PRBS run's fixed times are checked against the measured pad delay (prbs.check_preamble): rstb (6 ns) must come
at least two strobe cycles after the strobe reaches the pads (T0 + pad delay + 2 ns), and the first counted bit
must be a data bit, not one of the 8 idle bits (the 20 ns preamble long enough for the delay); otherwise the run
fails. On the project's channel at tt: 2.68 ns against 6 ns, first counted bit 29.

Development only, refused whenever `$SIGNOFF_DIR` is set: `--codes vref,dly,dfe,trim[,trim,trim,trim]` in place of
the model stage, with `--edges low,high` (where the margin search starts; default vref -8 and +8), `--margin-mv`
(a model margin to compare with) and `--aperture-ps`; `--standin`, `--header`, `--netlist`, `--dir`, `--jobs`,
`--bits` and `--prbs-only`. With `--codes` the worst-case patterns
are laid out as the model's (33 bits: 20 of the far tail's bit, then 13 with the decided bit second last), their 13
bits two pieces of PRBS7: its run of seven 1s and the 0 after it after 1s ("lower"), its run of six 0s and the 1
after it after 0s ("upper"). A development run has no model: no per-edge error and no horizontal check (the script
names them and exits non-zero).

## Margin search

A code passes when its test, four short runs at that vref code with every other code as trained, decides every
judged bit of its worst-case core right. A test is made as short as the receiver allows (lane/margin.py, since
28d7ca0):

- **Four runs from the operating point.** Each run starts from the operating point with every code a static level,
  so vref is settled at its code from t = 0, and with the DQ driver held at the far tail's bit (1 before the
  critical 0 of the low edge, 0 before the critical 1 of the high one) through the operating point and every bit
  before the pattern's enumerated core: the line's DC state, an endless run of that bit. So every decided bit has
  the model's worst case over its whole memory, far tail included, at no cost in bits. The core (the model's
  enumerated bits from the first that differs from the far tail's bit: 13 for "lower" at tt, ending in the decided
  bit and its pre-cursor) is placed so that the decided bit is sent bit `first_decided` + k in run k = 0..3:
  consecutive bits fall on consecutive samplers, so the four runs put it on the four samplers, and the test fails
  unless they did. There are no idle bits (`MARGIN_IDLE` 0).
- **Reset and the divider.** DQS runs from t = 0 to the run's end; rstb is released at the PRBS run's 6 ns
  (`T_RSTB`) less as many whole strobe periods as leave it after two strobe cycles at the pads (`margin_rstb`: 3 ns
  on the project's channel, 5 ns behind 2 ns more delay; whole periods keep the release at the PRBS run's phase of
  the strobe). div4ph, self-correcting, reaches its legal ring within two strobe cycles (the div4ph notes); the
  decided bit and the bit before it (whose latch sets its DFE tap) must be sampled three strobe cycles
  (`DIV_CYCLES`) after rstb's edge ends (`t_div_ok`: 6.1 ns here), or the run fails. The first decided bit is the
  earliest that allows it: sent bit 12 on the project's channel.
- **Judged at the latches.** A run is judged at the four samplers' latch outputs (srlatch q0..q3, saved with the
  lane's vectors), each read `READ_AFTER` (1 ns) after its sampler's sampling instant (clock-pin crossing plus the
  aperture, as the eye measurements take it): the decision and the latch take about 0.5 ns at most (dfe_race
  420 ps at ss), and the latch holds it until the same sampler decides again 2 ns after the instant. Each decision
  stands for the bit on the pad at its instant, by the PRBS run's measured pad delay; every instant must lie at its
  sampler's sampling phase in the PRBS run within 20 ps (100 ps for the horizontal check, after the model's delay
  shift), or the run fails: the same strobe and delay code give the same phases, and a run whose phases differ
  can't be judged by the PRBS run's timing. The errors are counted over every sent bit up to the core's last that
  was decided from t_div_ok on: the core's and the far tail's bits before it, which the pattern holds too. The run ends a read
  and a UI after its last core bit's slot at the pad (`margin_t_end`): 18 to 21 bit times on the project's
  channel, against 309 for the one run of four 85-bit copies that it replaced and 109 for the 17-bit copies before
  that. The PRBS run checks this reading first: every latch decision that stands for a captured bit must equal it
  (`check_latches`, printed as `latch_checked_bits`), or the bench fails before any margin run.
- **A test's runs in one ngspice process** (since 2026-12-21 evening). The four runs of a test differ only in their
  three stimulus sources (the decided bit one sent bit later each run) and their end; a run spends about 14 to 17
  CPU s (of 60 to 100 on this loaded machine) reading and expanding the kit's models and the cells before its
  operating point (a run to 2 ps: 16.4 CPU s, 13.8 s of it "Subckt and Param expansion", its operating point about
  1.5 s; 2026-12-21 21:15 UTC, tt, load average about 6). So one process runs them one after another
  (margin.multi_run_body): the first run's deck, then for each further run `alter @vdin[pwl]`, `@vdqst[pwl]` and
  `@vdqsc[pwl]` to that run's own points, its own `tran` (its own operating point first) and its own waveform file
  lane_r{k}.txt. Each run's file is byte for byte the file of the same run in a process of its own: the four runs
  of the test low 13 at the trained tt codes 28/41/2/18 (model/params/tt.json's patterns, pad delay 583.66 ps), run
  both ways at once on two cores of this machine (2026-12-21 21:16 to 21:23 UTC, load average 10 to 16): the same
  four files (cmp), 305 CPU s in one process against 93 + 81 + 91 + 101 = 366 CPU s in four (-17 %), 337 s of wall
  time against 393 s for the four in a row. A round's processes all start together (margin.run_chunks): with at
  least as many tests as jobs one process a test, with fewer each test's runs split over its share of the jobs (one
  test on four jobs: four processes of one run; two tests: two processes of two runs each).
- **What the words no longer need.** Judged at the words, a run needed 20 bit times of preamble before its first
  counted word, 8 tail bits to complete the last word and 13 bit times of drain for the pad delay, the latency and
  the logic's hold; the latches decide 3.2 ns sooner than the word that holds the bit is valid.

Development check of the layout (2026-12-21, the working tree before 28d7ca0, a throwaway driver script calling
`margin_deck`, `run_margin_batch` and `check_latches`; tt header and extracted cells' netlist of the CI run at
65ebc31, trained codes 28/42/2/18, worst-case patterns of model/params/tt.json at a6dd095, three runs at once on
this 8-core machine at a load of about 9): a 64-bit PRBS run (397 CPU s) whose latches agreed with its words on 72
of 72 bits; then the codes that the CI run at 65ebc31 had judged with its 309-bit runs:

| test | 309-bit run (CI at 65ebc31) | 4 runs, rstb 6 ns, 8 idle bits | 4 runs, rstb 3 ns, no idle bits |
|---|---|---|---|
| low 12 | fail (8 errors) | fail (2 errors of 22), 384 CPU s | fail (4 of 18), 322 CPU s |
| low 13 | pass | pass (0 of 22), 391 CPU s | pass (0 of 18), 315 CPU s |
| high 44 | fail (4 errors) | fail (4 of 12), 407 CPU s | fail (4 of 12), 313 CPU s |
| high 43 | pass | pass (0 of 12), 442 CPU s | pass (0 of 12), 303 CPU s |

The passing vref of a test is the ladder's median output from t_div_ok to the run's end (0.7 to 0.8 mV above the
309-bit runs' median over 150 ns at these codes: 99.74 against 98.94 mV at code 13, 255.91 against 255.22 at 43).
The first 4-run layout took 1,054 to 1,346 CPU s a test at tt in the CI's load.

In the clean-clone CI at 4b9eeb7 (2026-12-21, from 09:44 UTC, eight cores; the lanes simulate the extracted
sampler) the first round of 4 tests found both edges at every corner:

| corner | transistors pass (mV) | model's edges | model less transistors, low / high (mV) | model_error_pct | margin CPU s (4 tests) | latch_checked_bits |
|---|---|---|---|---|---|---|
| tt | 13..43 (99.74 to 255.91, 156.17) | 12..44 | -5.83 / +4.95 | 3.73 | 1,441 | 264 |
| ss | 12..39 (133.49 in all) | 11..40 | -5.61 / +4.64 | 4.20 | 1,317 | 263 |
| ff | 15..43 (153.03 in all) | 14..44 | -6.08 / +5.24 | 3.97 | 1,423 | 261 |

Each model edge lies one code outside the transistors' (the memoryless model's errors are the same). The horizontal
check at tt (8 tests, 2,774 CPU s) bracketed neither edge: delay codes 25 to 28 fail where the model passes from
25, and 55 to 58 pass where the model's run ends at 56 (signoff/pending `hmargin`).

Bound: at most 14 tests a corner (`MARGIN_BOUND`, both edges together; "runs" below, before 28d7ca0, were one
run a test; 12 before the far tail went into the model, 8 before the CI run at 80cbad6 and the
development runs of 2026-12-19 afternoon, where the model's low edge lay 2 to 3 or more codes off at every corner and
the search ran out), in rounds of at most 4 (`MAX_JOBS`), each run
single-threaded in its own folder, as many at once as the cores that the script may use (at most 4). The rounds
are the same whatever the core count. Rounds:
1. at each edge the predicted edge and the code just inside it (low: 24 and 25 for a prediction of 24): 4 runs,
   which find both edges when each lies one code inside the model's, as on the 80-UI margin runs at tt against the
   far-tail model (transistors 15..42 in the tt run of the lane at 4121284, the model 14..43 on the fit of f4696b6: two
   runs of 2026-12-21, not one lane run; earlier first rounds, the codes one inside and one beyond, took 6 runs there,
   and before them the predicted edge and the code beyond). With this first round, 12 runs missed 7 of the 81
   synthetic pairs within 4 codes (an edge 4 codes beyond while the other was off too); 14 find them all;
2. on, only for an edge not bracketed (a passing code with a failing neighbour outward, or code 0 or 63 passing):
   with a passing code and a failing one beyond it, the codes between, spread; with passes only, outward one code
   at a time; with failures only, inward one code at a time up to the trained vref. The runs of a round are shared
   between the edges not bracketed, one for one edge (`ROUND_PER_EDGE` 1 since 2026-12-21 evening; 2 before, and 4
   before 2026-12-19 evening). The first round keeps its two an edge (`FIRST_PER_EDGE`).
Why 1 an edge after the first round: a round's second code for an edge was needless whenever the first one bracketed
it, and that was the common case: in the CI at b02e846 the low edge at tt lay at the model's (13, passing with 14 in
the first round) and round 2 ran 12 and 11 where 12 alone, failing, decided it; over the three corners 749 CPU s of
such tests. Since a test's four runs fill four jobs when it is a round's only test (margin.run_chunks), a round of
one test ends as soon as a round of two did. Why 2 an edge (before): in the CI run at aabe9db the model's low edge lay 2 codes outside the transistors' at tt and ss and 3
at ff, and the high edge was bracketed in the first round; the second round then ran 4 codes inward where the edge
was the second of them (tt, ss) or the third (ff, found by the fourth): 8 runs a corner. Two an edge a round finds
the same edges in 6 runs at tt and ss and in 8 at ff (a third round), each run about 290 CPU s at tt. The synthetic
lanes of tests/test_lane.py (edges within 4 codes of the prediction either way, and one edge 5 off) are still all
found within the bound of 12. On synthetic lanes
(tests/test_lane.py) every pair of edges within 4 codes of the prediction, either way, is found, and so is one edge
5 codes off while the other is where predicted; edges further off end the search at its bound with the figure not
measured (its row fails). (With 8 runs, an edge 3 codes off while the other was off too was not found: 20 of the
49 pairs within 3 codes, then listed misses, now found.) Outward one code at a time replaced the outward 1, 2, 4, ... steps of the
10-run search: with one round left, only a failing code next to a passing one brackets an edge, and on the synthetic
lanes the consecutive steps find 33 edge pairs of a grid up to 10 codes off either way within 8 runs against 29 with the doubling
steps (one edge alone up to 4 codes off either way, against 2 codes outward and 4 inward).

### One copy on the model's worst sampler: tried, not kept (2026-12-19 evening)

A margin run with one copy of the 17-bit block in place of four, its decided bit placed on the sampler that the
model names as the worst for that pattern (the PRBS run's map of which sampler decides which sent bit, checked on
every margin run), halves a run: 60 bit times, 135 to 143 CPU s at tt against about 290. On the tt lane
(`signoff sim signoff/igmara.toml lane --corner tt`, the working tree after c1f2983, fit reused from the model
bench's run, PRBS7 0 errors in 264 bits, 6 margin runs, 832 CPU s of margin runs) it found the transistors'
passing codes 11..40 (151.21 mV), where the four copies of the CI run at aabe9db had found 12..40 (146.00 mV) on the
same codes: code 11 fails on transistors with the worst-case pattern on another sampler than the model's worst. The
model's samplers differ by about 2 mV in eye height at tt (184.86 to 186.96 mV), so the sampler that it names is
close to a toss-up, and the transistors' samplers differ by more; one copy measures the named sampler's margin, not
the lane's. The four copies stay, so that every sampler decides the worst-case bit; the change was reverted (its
model_error_pct, 3.51 % at tt, is not a figure of the committed bench).

### Cost of a margin run (schematic, tt)

One margin run at each edge, side by side (two ngspice runs at once on this shared 8-core machine, 2026-12-19
11:16 to 11:21 UTC, the margin deck of commit dd9d52b (run from the working tree just before that commit, with the
same deck code), the tt header and the cells' netlist of the development run below,
development codes vref 31 and 34, delay 26, DFE 2, trims 17, the development worst-case patterns of `dev_stage`),
each run built by the script's own `margin_deck` and read by `captured_stream` and `check_divider_ran` (a
throwaway driver script, not committed, found each run's alignment by comparison with the sent bits, as there was
no PRBS run to carry it from):

| run | simulated | CPU s | CPU s a bit time | first counted wclk edge | section bits | errors |
|---|---|---|---|---|---|---|
| low edge, code 31 (167.7 mV), "lower" | 54.6 ns (109.2 bit times) | 285.6 | 2.62 | 11.90 ns | 68 | 0 |
| high edge, code 34 (179.7 mV), "upper" | 54.6 ns (109.2 bit times) | 290.8 | 2.66 | 13.90 ns | 68 | 1 |

The old margin run was 83.1 ns (166 bit times: the 20 ns preamble, 132 pattern bits and 16 tail bits) and took
471 to 623 s of ngspice analysis time on the same machine in the development run below. The new one is 109 bit
times, about 288 CPU s at this load (about 220 to 250 s at the 2.0 to 2.3 CPU s a bit of a less loaded machine).
A corner's margin search costs 4 runs when both edges are bracketed in the first round, about 19 CPU minutes at
this load (15 to 17 unloaded), and at most 8 runs, about 38 CPU minutes (29 to 33 unloaded); on two cores that is
2 and at most 4 margin runs in a row, 10 and at most 20 minutes of wall time at this load. The aim of about
15 CPU minutes a corner is met only by the first round at an unloaded machine's cost a bit; what is left in a run
is 8 idle bit times before the data, 12 bits of preamble, the 68-bit section, 8 tail bits and 13 bit times of
drain.

The alignment carried over: the PRBS run of the development run below (same codes but vref 32, alignment 29, first
counted wclk edge 21.910 ns), put through `run_alignment` with these runs' first counted edges (11.90 and
13.90 ns: the word boundary differs between the two runs), gives 9 and 13, the alignments that the comparison
found; so the 10 ns count start keeps the carry-over (checked on these two runs, not in a whole `lane` run: none was
made with the shortened margin runs).

In these two runs the development "upper" pattern (six 0s and the 1 after them) gave 1 wrong bit of 68 at code 34,
which passed the old development patterns (PRBS7 around the same runs) in the development run below: the 17-bit
section is not the same stimulus, and the 68 bits of one run prove no error rate.

## Run-time settings and their check

Every transient of the lane (the PRBS run and the margin runs) uses `RUN_SETTINGS` of lane/decks.py (the check below named them "new"):

    tran 2p TSTOP 0 10p, .options bypass=1 vntol=1e-5 abstol=1e-10, KLU (signoff's [spice] options),
    save only the 17 vectors that the script writes (dq, vref, ck0/90/180/270, wclk, w0..w7, both supply currents)

The old settings were the same steps (2 ps, at most 10 ps) with the default tolerances (reltol 1e-3, vntol 1 uV,
abstol 1 pA, chgtol 1e-14) and every node and branch of the circuit kept in memory (no `save`).

How they were chosen: the same codes (vref 32, delay 26, DFE 2, trims 17, the last CI's tt codes) at tt, PRBS7
seed 0x5A, with each candidate for 60 ns (120 bit times, 72 counted bits) against the old settings for 155 ns,
both read by the lane's own code (`lane_deck`, `analyse_prbs`; the old run's waveform cut at 60 ns for the
comparison); CPU seconds are ngspice's user and system time (os.wait4), on this 8-core machine shared with other
jobs (7 to 10 ngspice runs at once: the per-bit costs below are inflated by that load, and only comparable with
each other). "Eye" is the DFE-split eye height at the four samplers' clock-pin instants (capture.eye_at_sampler),
"offset" the per-sampler sample_offset (clock pin less eye centre), each the largest difference from the old run.

| run | step / max step | options | saved | CPU s a bit | points (rejected) | bits differing | eye, mV | offset, ps | latency, ps |
|---|---|---|---|---|---|---|---|---|---|
| old (155 ns) | 2p / 10p | - | all | 2.79 | 19315 (1237) in 155 ns | - | - | - | 3383.6 (cut) |
| A | 5p / 20p | - | 17 | 2.45 | 6479 (1345) | 0 of 72 | 8.2 | 7.4 | +7.8 |
| B | 10p / 50p | reltol 2e-3 vntol 1e-5 abstol 1e-10 chgtol 1e-13 | 17 | 1.50 | 3508 (519) | **7 of 72** | 80 | 36 | +36 |
| C | 5p / 25p | vntol 1e-5 abstol 1e-10 trtol 10 | 17 | 2.23 | 5998 (1368) | 0 | 16.1 | 10.5 | +10.0 |
| D | 5p / 25p | stimuli as behavioural pwl(time) (no breakpoints) | 17 | 2.14 | 6050 (1775) | 0 | 19.8 | 10.6 | +11.5 |
| E1 | 2p / 10p | bypass=1 | 17 | 2.27 | 7470 (435) | 0 | 0.01 | 0.03 | 0.0 |
| E2 | 5p / 20p | bypass=1 | 17 | 2.04 | 6466 (1329) | 0 | 9.4 | 7.7 | +7.7 |
| F | 5p / 20p | bypass=1 method=gear maxord=2 | 17 | 2.61 | 8952 (1928) | 0 | 14.4 | 11.3 | +11.5 |
| **H (new)** | 2p / 10p | bypass=1 vntol=1e-5 abstol=1e-10 | 17 | 2.12 | 7466 (433) | 0 | 0.05 | 0.09 | +0.2 |

What the check shows:
- The figures follow the strobe path's delay, and that delay follows the time step: every setting that lets the
  step grow past 10 ps (A, C, D, E2, F) moves the samplers' clock edges by 7 to 11 ps against the data, which moves
  the eye height at the sampling instants by 8 to 20 mV and the latency by 8 to 12 ps. Loosening reltol (B) gives
  bit errors. So the steps stay as they were, and the saving comes from what each time point costs: device bypass,
  the looser absolute voltage and current tolerances, and keeping only the written vectors (E1, H).
- H against the old settings: the same decisions, the eye within 0.05 mV, the sampling offsets within 0.09 ps, the
  latency within 0.2 ps, the energy within 0.12 % (the old run's window differs by its word boundary); about 24 %
  less CPU a bit in this comparison, 26 % in the side-by-side check below.
- The aim of about 1 CPU second a bit is not reached: on this machine the cost is about 30 ms of CPU a time point
  (three transistor DRAM drivers and the ~1100 kit transistors of the receiver evaluated at every Newton
  iteration), and the strobe path needs about 125 time points a nanosecond to keep its delay.
- The committed check, both settings side by side at the same load on the whole PRBS run (2026-12-19, 10:55 to
  11:12 UTC, lane.py of commit 50a55ea, no aperture):
  `SIGNOFF_VDD=1.8 SIGNOFF_VDDQ=0.6 benches/lane.py lane --codes 32,26,2,17 --compare-settings --header ...
  --netlist ... --dir ...` (development only):

  | | old | new |
  |---|---|---|
  | CPU s a bit (310 bit times) | 3.158 | 2.344 (-26 %) |
  | bit errors / bits counted | 0 / 264 | 0 / 264 |
  | decisions differing, of the 260 sent bits both captured | | 0 |
  | latency, ns | 3.3870 | 3.3870 (-0.016 ps) |
  | energy, pJ a bit | 2.3342 | 2.3333 (-0.04 %) |
  | sample offset at the clock pins, worst, ps | 139.80 | 139.77 |
  | eye split by the bit before, samplers 0..3, mV | 234.10 213.49 223.69 204.71 | 233.98 213.43 223.65 204.66 |
  | raw eye width, samplers 0..3, UI | 0.896 0.900 0.892 0.888 | the same |

  The word alignment differs (33 and 29: the word boundary, see the failures below); the eye, offsets, latency
  and energy are the same to within 0.12 mV, 0.12 ps, 0.02 ps and 0.04 %.

## Tests

tests/test_capture.py and tests/test_lane.py, on synthetic waveforms with known answers:
- alignment and counting: errors planted outside, inside and on the edges of the 64-bit alignment window, in two
  word alignments a nibble apart; an ambiguous alignment (a stream with a 16-bit repeat) fails unless the stream's
  period is given; PRBS7 offsets a period apart are one alignment; garbage never locks;
- the preamble cut: errors in the words before the settling time are not counted, those in the first counted word
  are, at three settling times;
- wclk's edge direction: words presented on rising edges are read there, and an inverted wclk moves every edge by
  2 ns;
- latency with unequal words (a word that settles after its edge, one before it, the slow one first or third), and
  the alignment moving the pad crossing;
- the energy window (bursts before and after it not counted, one inside counted) and the energy known answer in pJ
  (0.93 pJ a bit, to 1e-6 pJ);
- sample_offset_ps with four unequal samplers, the worst positive or negative, in both orders; the aperture added;
- the eye at the sampler input on NRZ with 200 ps edges and an h1 of 100 mV (heights 150 and 250 mV, widths 0.92
  and 1.136 UI), and the DFE eye as the worse group;
- the margin search's bookkeeping: edges found, no code run twice, the first round at the predictions, predicted
  edges that fail on transistors (the passing run is found), the bound reached, one run at a time, a missing
  result, the first round of 4 runs, the 8-run bound; the margin runs' patterns: the last 17 bits of a pattern
  kept four times with the decided bit on four samplers, a pattern too short or with its decided bit elsewhere
  refused, the preamble of 12 bits to 10 ns, the tail and the run's end; the divider check (three strobe cycles
  after rstb); a margin run judged on a synthetic capture (its section counted at the carried alignment, errors
  just outside it not counted, a run too short to present the last word failing, the low edge's pattern); a round of
  two margin runs on a fake runner (each deck at its code, one with an error failing, bits, vref and CPU logged);
- the plumbing: every development flag refused under signoff in both benches, a missing or garbled SIGNOFF_VDD or
  SIGNOFF_VDDQ, the signed lane without the model stage, the model bench as one call to run_stage (its figures and
  codes printed, a malformed result refused), a failed and a timed-out ngspice run, the codes' bits in
  the deck (each trim its own), bad codes, the deck's settings and saved vectors.
Each of these tests was tried once on a copy of the code with a deliberate break (47 breaks, one at a time: the
tie check removed, falling wclk edges, the preamble cut a word late or early, the energy window widened, half the
bits, one supply lost, the valid instant at the edge or at the first bit's crossing, the worst word missed, the
offset's sign swapped, the worst by value instead of magnitude, the aperture subtracted, the better DFE group,
the pad delay ignored, the width halved, the span off by one, a development flag let through, a supply default,
one trim for all, the pattern padding to 0 modulo 4, the edge direction swapped, the bound ignored, the gap not
filled, the first round on the wrong side, a missing result taken as a pass, the error over the model's margin, the
run holding the trained code ignored, the stage check loosened, the time-out not reported, too short a PRBS run,
nothing saved, the alignment carried over with the wrong sign or with no check, the stage's figures not printed
or its result not checked): each made its test fail. The broken copies were not kept. The shortened margin runs'
tests were tried the same way (26 breaks: the first 17 bits kept, a block of 16, three copies, a tail of 4, the
preamble a bit short, counting from 12.5 ns, a 5 ns drain, the divider check at one cycle, with its sign turned,
or not called, counting from 20 ns, the upper pattern at both edges, the decided bit ignored or taken from a longer
list or from outside the last 17 bits, a short pattern let through, the stage check without the pattern check,
the doubling outward steps, a bound of 10, the development patterns' decided bit off by one or misplaced, the
errors dropped, the alignment not carried; in a round on a fake runner, the vref code not set, a run with errors
passed, its CPU seconds not logged): each made a test fail.

### Tests of the far-tail margin runs, the per-edge error and the horizontal check (2026-12-21)

tests/test_lane.py:
- the margin run's bits (`test_margin_data_holds_the_far_tail_on_every_sampler`, "lower" and "upper", with 20, 1
  and 47 bits of far tail before a 13-bit core): the preamble all the far tail's bit, the section the core and
  three copies of 72 fill bits and the core (268 bits), the decided bits at 11, 96, 181 and 266 (on four samplers
  wherever the section starts), the 80 UI before each the core's 11 bits and then the fill, the tail 8 PRBS7 bits,
  the sent idle bits and the DQ source's operating point at the fill;
- `margin_block_len` (85 for one pre-cursor, 81 for none, 85 for two), the block of a pattern with 20 or 3 fill
  bits, the default decided bit; refused: a bit 2, a pattern too short, one not starting with its fill, a decided
  bit outside it, not one index, or with six bits after it;
- `edge_errors`: known answers with the low edge worse and with the high edge worse, signed; both edges 30 mV
  higher (span error 0, per-edge 20 %); a zero or negative transistor margin and values that are not finite refused;
- `run_alignment` with a strobe shift (carried with the shift; without it, or with its sign turned, refused);
- `row_edges` (the run holding the trained delay, another run, a row with no pass), `delay_shift` (known answer
  both ways, a short or garbled table refused), `binding_side` (each side, a tie, vref outside the run, no pass);
- `horizontal_pattern` on a fake model (the binding pattern at an early and a late delay; a delay with no pass
  takes the nearest code towards the trained one; none anywhere fails);
- a horizontal round on a fake runner (each deck at its delay code with vref as trained, judged at the alignment
  moved by its shift, one run with an error failing, logged in hmargin_log; without the shifts the same waveforms
  are refused); two searches side by side never run more at once than the slots (1 and 3); `$LANE_JOBS` (caps at
  3, never above 4, below the affinity; 0, -2, 2.5 and x refused).
Each was tried once on a scratch copy of the tree with one deliberate break (21 breaks, one at a time: a memory of
40 UI, the block not rounded to 1 modulo 4, PRBS preamble bits, the idle bits low, four whole blocks, the smaller
edge error, the span's error, the error's sign turned, the shift's sign turned, the shift not taken off in the
check, the binding side swapped, the fallback stepping away from the trained delay, the knob ignored (vref set), the
horizontal runs logged with the vertical ones, the slots ignored, `$LANE_JOBS` ignored, a pattern not starting with
its fill let through, the map's column for its row, the delay shift reversed, the decided bit off by one in the
core, the development "upper" pattern after 1s): each made a test fail. The broken copies were not kept.

### Tests of the three PRBS runs, the multi-run processes and the rounds (2026-12-21 evening)

tests/test_lane.py:
- `test_prbs_runs_follow_one_another_in_the_stream`: 88 bits a run at least (`run_bits`: 100 for 300 over three,
  127 for 254 over two), 71 ns a run, at most 13 words, run k's data the stream from bit 104 k, each run counting
  12 or 13 words whatever its first counted edge; a start that is not a whole number from 0 and no runs refused;
- `test_bit_errors_printed_before_a_later_figure_fails` on three fake runs (2 errors planted in the first, 1 in the
  third): `bit_errors = 3`, `bits_counted = 240`, printed before the pad that never crosses fails the bench;
- `test_multi_run_body_runs_each_run_with_its_own_stimuli_and_end` (the combined deck's waveform files, each
  further run's three alter lines equal to its own deck's points, its own transient and end, in order; decks that
  differ in more than that, a missing wrdata line and a file list of the wrong length refused) and
  `test_multi_run_body_in_ngspice_equals_separate_runs` (ngspice itself: three runs of a small deck with the lane's
  stimulus sources, other data and ends, in one process write the same files as three processes);
- `test_run_chunks_share_the_jobs` (known answers for 1 to 6 tests on 1 to 8 jobs, every run once a test, never more
  processes than the jobs or the tests), and run_margin_batch on a fake runner: two tests on two jobs one process
  each (its four wrdata files in order, its CPU seconds the test's), one test on four jobs four processes, two
  tests on four two processes each;
- `test_margin_search_one_code_an_edge_after_the_first_round` (the b02e846 tt case, 5 tests where two an edge took
  6; edges 3 and 6 codes inside walked one code a round; both edges open after the first round, one each; the
  first round's two an edge its own parameter), and the grid of edges within 4 codes (all found within 14), the
  narrow margin now 13 tests;
- `test_latch_decisions_keep_their_instants_up_to_t_to` (above, "Design failures met"); the development flags
  `--prbs-runs`, `--hmargin` and `--h-bound` refused under signoff.
tests/test_capture.py `test_prbs_runs_figures_together`: two synthetic receivers behind the long channel read
together: errors and bits summed (1 and 2 planted), the worst latency (the second run's words 300 ps later: that
run's, in either order), the energy of the counted bits (the second run at twice the current over a shorter
record: the sum over the sum, 0.93 and 1.86 pJ weighted by their windows' bits, not their mean 1.395), the pad
delay the median over both runs' crossings, the eye over both runs' samples (the second run's pad 20 mV lower:
the pooled height 20 mV under either run's own, within 2 mV), one run alone as analyse_prbs reads it, and a run
whose pad lies a UI later refused.
Each was tried once on a scratch copy of the tree with one deliberate break (20 breaks, one at a time: the latch
read bounded by the crossings again; every further run altered to the first run's points, or given the first run's
transient; the strobe sources not altered; the decks' other text not compared; one process a test whatever the
jobs, or in run_margin_batch; a test's CPU seconds its first process's; two codes an edge in later rounds; one in
the first round; the runs' stretches 96 bits apart (overlapping); no floor of 88 bits a run; the errors of the first
run alone; the energy as the mean of the runs' per-bit figures; the first run's latency or the last run's; the
first run's pad delay; the runs' whole UIs not compared; the eye as the least of the runs' own openings; an energy
window of no bits let through): each made its test fail. The broken copies were not kept.

### Tests of the repair for other channels (2026-12-20)

- tests/test_capture.py: pad_alignment's known answer at delays of 0.3 to 23.8 UI (150 ps to 11.9 ns, half a UI
  among them) to 0.5 ps, its whole UIs, every transition and crossing matched; unequal rise and fall delays either
  way round; a pad carrying another pattern, one that stops following it halfway, one inverted, one with glitches,
  a flat one, launch times that disagree or are uneven, too short a record, and a clock pattern (every second
  shift as good: ambiguous) all fail; the instants kept a UI inside a record that ends just after a clock edge (the
  old window kept it, and eye_at_sampler then fails with its own message); and the lane's post-processing
  (analyse_prbs) on a channel with 2 ns more flat delay:
  one ngspice run (about 14 s) of the lane's DQ stimulus into two links, each the DRAM driver of fixture/dram_drv.sp,
  its pad_cap, a channel, the receiver's pad_cap and 60 ohm for the ODT cell, at tt: pada behind the project's
  channel, padb behind tests/cases/channel_long.sp (the project's trace and a 2 ns lossless 44 ohm line; pad delay
  2.58 ns, 5 UI); the receiver synthesised from the known delay (four sampler clocks with unequal offsets of +40,
  -60, +80 and -20 ps and an 88 ps aperture, wclk and the words 3 ns after the pad, two bits wrong). Checked: the
  pad delay 2 ns more than the project channel's (1997.5 ps over the same transitions; the pad's small reflection
  comes back 8 UI later there, so the pads differ by up to 10.5 mV), the 2 errors in 96 bits at the words'
  alignment, the latency to 0.1 ps, the energy, the offsets within 2 ps of the project channel's at the same
  instants (and within 8 ps of the synthesised ones), the eye heights within 12 mV and widths within 0.03 UI of
  it; a receiver whose first counted word holds idle bits fails after its errors are handed on.
- tests/test_lane.py: a margin run's strobe toggling to its end past its data, the PRBS run's the same with or
  without t_end; margin_drain at the three corners' delays and latencies (6.5 ns), at 1.15 and 2 ns more delay
  (7.5, 8.5 ns) and at 6.5 ns exactly (not rounded up), refusing a delay or latency not measured; a margin run at
  2.58 ns of delay presents its last word within its end (the old 6.5 ns did not); the margin deck's end follows
  the drain; the preamble check (rstb and the idle bits) on both sides of its bounds; the bench printing bit_errors
  and bits_counted before a pad that never crosses fails it (a development run on a fake PRBS run); a margin round
  whose first run fails still judges and reports the second, then raises.
- tests/test_model_fit.py: the pulse deck runs to pulse_t_end() and no more than a UI past it, its lone 1 at
  PULSE_BIT_T; pulse_from_wave on links of 1.73 and 3.9 ns with the deck's end; the old 22 ns end failing with the
  end needed (22.83 ns) named; a crossing past 4 ns refused; the peak looked for past a wider window when given.

Each was tried once on a scratch copy of the tree with one deliberate break (37 breaks): the old pad_delay; the
instants' reach ignored, not passed or half a UI; the match checks removed (transitions, crossings), the tie check
removed; the worst, first or last shift taken; the direction not matched or swapped; no phase; the period not
honoured; the eye's range check removed; the errors handed on after the measurement, or printed after the rest; the
preamble check not called, reversed or off by one; the drain the old constant, rounded down, without HOLD or the
delay, or not checked; the margin deck ignoring the drain; a round reporting only without a failure, swallowing a
failed run, or not reporting; the pulse deck back at 22 ns or a UI too long; pulse_t_end without the delay window;
the delay window not checked; the peak window fixed at 10 UI; the pulse window placed from the launch; the strobe
stopping with the data or a cycle short. Each made
its test fail (two, the direction not matched and the fixed peak window, only after the inverted pad and the
wider window were added). The broken copies were not kept.

### A whole development lane behind the longer channel (stand-ins, 2026-12-20)

`python -m lane lane --standin odt,vref_ladder,sampler,srlatch,demux12,dqs_rx,dly_line,div4ph,clkbuf --codes
32,26,2,17 --aperture-ps 88 --jobs 2` with the tt header and cells of the model-params run below, on a scratch copy
of the tree whose fixture/dq_link.sp used tests/cases/channel_long.sp (not committed), and the same on the
project's channel: every block a behavioural stand-in (spice/standin/), the DRAM drivers and channels as
transistors and ladders; about 50 to 80 CPU s for the PRBS run and 20 CPU s a margin run.
- Before the strobe fix: the PRBS run passed (0 errors in 264 bits; pad delay 2580 ps, 5 UI and 79 ps, 154 of
  154 transitions matched; latency 2.7916 ns, the same as on the project's channel), and the first margin round
  failed (the strobe failure below). The post-processing of 23830bc on the same waveform failed as the user's run
  did ("a sampling time lies outside the waveform") and, without the eye, read a pad delay of 591.5 ps and a latency
  of 4.7801 ns (4 UI off).
- After it: the whole bench ran, 12 margin runs (the bound: the stand-ins pass every code from 19 to 45, so no edge
  is found and model_error_pct is not measured, as on the project's channel), every margin figure the same as on
  the project's channel; drain 8.0 ns against 6.0 ns there (the stand-ins' latency); the eyes 3.5 to 6.7 mV lower and
  the offsets up to 3.3 ps different (the pad's reflection, above). On the project's channel the stand-in lane's
  figures were the same before and after the strobe fix, margin vrefs included.

### The post-processing before and after, on the saved lane runs (2026-12-20)

The lane's waveforms of the signoff sim runs of bench lane at tt (build/signoff/lane_tt_nostore in the main
checkout, extracted sampler, the trained codes vref 26, delay 40, DFE 2, trims 18; aperture 88.12 ps), ss and ff
(build/signoff/lane_ss, lane_ff), read by analyse_prbs of commit 23830bc and of this change, each with the sent bits
rebuilt by lane_deck (checked against the run's deck) and the corner's aperture from its model_params: the same
figures to every printed digit at all three corners, and the pad delay to 0.001 ps. At tt: bit_errors 0,
bits_counted 264, alignment 29, pad delay 583.658 ps (1 UI and 84 ps; 158 of 158 transitions matched, the best
other shift 30 %), latency_ns 3.1587, energy_pj_per_bit 3.0730, sample_offset_ps -22.66 (samplers -20.42, -16.77,
-22.66, -15.68), lane_eye heights 208.12, 202.23, 203.74, 207.61 mV (raw 151.89, 154.57, 156.90, 156.21 mV, raw
widths 0.8920, 0.8960, 0.8920, 0.8880 UI). The fit at tt was rerun whole (make
model-params at 0deb8ee, the pulse deck to 25.2 ns): every parameter of model/params/tt.json as before (eye height
179.71 mV, codes vref 26, delay 40, DFE 2, trims 18). Not rerun: the transistor lane (one of its margin runs at tt,
Design failures met: the strobe), ss and ff, and the user's channel (its model is not in the tree).

## The far-tail margin runs at tt (extracted sampler, 2026-12-21)

Run: `LANE_JOBS=3 signoff sim signoff/igmara.toml lane --corner tt -j 3 --out build/signoff/lane_tt`, the lane of
commit 4121284 (the model as at 2bba058: pulse cut at 17 UI, far tail not charged), 2026-12-21 01:38 to about 03:36 UTC
on this shared 8-core machine (other workers' ngspice runs beside it). The fit and training as the CI's (codes vref
26, delay 40, DFE 2, trims 18; the model's passing vref 10..43 at delay 40, race-aware and memoryless alike), PRBS7
0 errors in 264 bits, latency 3.1587 ns, energy 3.0730 pJ/bit, PRBS run 1202 CPU s (3.88 CPU s a bit time).

| vertical run (vref code, mV) | errors of 268 ("lower") / 258 ("upper") bits | CPU s |
|---|---|---|
| low 9 (78.09) | 8 | 1346 |
| low 11 (88.50) | 8 | 1339 |
| low 12 (93.71) | 8 | 1151 |
| low 13 (98.91) | 8 | 1170 |
| high 42 (250.11) | 0 | 1284 |
| high 43 (255.32) | 4 | 1102 |
| high 44 (260.54) | 4 | 1071 |
| low 14, low 15 (the last round) | low 14 fails, 15 (109.33 mV) passes | 9 runs 10,139 CPU s in all |

The high edge: code 42 (250.11 mV) passes, 43 and 44 fail, so the transistors' highest passing code is 42 against the
model's 43 (255.65 mV on the fitted ladder: the model 5.54 mV high). The low edge: codes 9 and 11 to 13 fail (8
wrong bits each), and the last round failed 14 and passed 15 (109.33 mV): the transistors' lowest passing code is 15
against the model's 10 (83.48 mV), the model 25.85 mV low there. Transistors 15..42, 140.78 mV against the model's
172.17 mV: model_error_pct 18.36 % each edge apart (the low edge's 25.85 mV over 140.78 mV; row model_agreement met,
at most 20), the memoryless model's the same; the span error (model_error_span_pct) 22.30 %. With the 17-bit copies the extracted tt lane passed 13..42 (the CI run at 6ff6c79): holding the far tail at its
worst moves the transistors' low edge up by one code or more, and the model that does not charge it is now 4 or
more codes optimistic there. The model with the far tail charged
(the 240 UI window) predicts 14..43 at these codes on its own development run (docs/notes/model.md): its low edge
where these runs put the transistors' lowest candidate, its high edge still one code above.

Horizontal check of this run (not measured): at vref code 26 the model passes delay codes 24..56 (on its delay
table 438 ps); the transistors passed delay codes 55 and 57 (the model's "upper" pattern, 0 errors each, 1097 and
1127 CPU s; the alignment carried with the model's delay difference, 214 and 243 ps): the late edge lies at 57 or
beyond, at least one code (about 14 ps) later than the model's 56. The low side's runs (delay codes 25 and 23) were
stopped by hand after about a minute so that the vertical round could go on (the failure below), so the check
ended not measured; it is the project's own figure, no locked row reads it.

What a run costs now: 309 bit times ("lower") or 299 ("upper") against 109 for the 17-bit copies, 1070 to 1346 CPU s
a run on this loaded machine (3.5 to 4.4 CPU s a bit time; the PRBS run beside them 3.88), against about 290 then.
The search's runs a corner do not fall to four with this search: its first round is the codes one inside and one
beyond each predicted edge, so even edges exactly where predicted take 6 runs in 2 rounds (margin_search on the
synthetic lane of tests/test_lane.py, both edges the same number of codes inside the predicted ones: 0 or 1 inside 6
runs, 2 or 3 inside 8, 4 or 5 inside 12; a first round of the predicted edge and the code beyond, as before
2026-12-20, takes 4 runs in one round with both edges where predicted, 8 with both 1 or 2 inside, 12 with 3 or 4
inside, and misses them 5 inside). Changed afterwards (6a23039): the first round is the predicted edge and the code
one inside it, 4 runs in one round with each edge one code inside (as 15..42 against the far-tail model's 14..43
here), and the bound 14 runs. With the model's far tail charged and
its edges where the transistors' lie, a corner is 6 runs of about 1,100 to 1,300 CPU s (about 2 CPU hours, against
6 to 10 runs of 290 CPU s, 0.5 to 0.8 CPU hours, before), plus the horizontal check's 4 to 8.

## Transistor margin map

`make margin-map` (sweeps/margin_map.sh, lane/margin_map.py) maps the transistors' vertical eye at tt on a coarse
grid of delay codes: at each code of the grid, the lane's own vertical margin search (margin_search, its tests made
by run_margin_batch, four runs from the operating point judged at the samplers' latches) finds the lowest and the
highest passing vref code with the strobe delay at that code. A column's runs carry the column's delay code; each
decision is judged by the PRBS run's pad delay and sampling phases moved by the model's delay difference between the
column's code and the trained one (delay_shift on the fitted strobe_delay_s, within H_TOL 100 ps, as the horizontal
check's runs are judged), and each edge holds the model's worst-case pattern at that delay ("lower" for the low
edge, "upper" for the high one, LaneModel.worst_patterns at the trained vref; a column that passes nothing on the
model takes those of the nearest code towards the trained delay that passes). The grid is every fourth code from
the trained delay code across the model's passing delay codes at the trained vref (its map's row), and one code
beyond each end, run from the trained code outwards (`map_grid`). A column's search starts at the model's edges at
its delay code moved by the transistors' error (transistor less model code) at the nearest column already measured
on the same side of the trained delay (`informed_guesses`); its rounds are one test an edge (`MAP_ROUND_TESTS` 2:
a test is four runs, as many as run at once, so no round waits on a test that the edge's last result makes
needless), at most `MAP_BOUND` 8 tests a column, and a column whose tests all fail is a closed column.
`MAP_TESTS`, when set, is the most tests of the whole map (a count: a column starts only while its bound fits).
The entry point is a development one (`python -m lane lane --stage-record ... --map-codes ...`, with `--map-bound`,
`--map-tests`, `--map-out`), refused under signoff like the other development flags; the signed lane bench runs
none of it (its vertical search at the trained delay is as before; since 2026-12-21 evening it runs no horizontal check).

Run: `KEEP_STAGE=1 MAP_TESTS=40 make margin-map` at commit 976445d, 2026-12-21, from 13:00:57 UTC, in a development
clone on this 8-core machine shared with other jobs (load average 14 to 21 throughout), 4 ngspice runs at once. The
model stage is that of `bash lane/follow.sh model tt` in the same clone just before (12:36 to 13:00 UTC, the tree of
fe0635c, whose model stage code the commit does not change: its own fit, 1,598 CPU s); the codes and the
model's map come from that stage's record (model_stage.json, the race-aware map at the trained DFE code and trims;
not model/params/tt.json), the model's millivolts from its fitted ladder (vref_v). Transistors: the lane with the
extracted sampler (Magic, capacitance only) among schematic other cells (estimated wire loads). Trained codes vref
28, delay 42, DFE 2, trims 18 x 4; the model passes delay codes 25..56 at vref code 28, so the grid is 42, 38, 46,
34, 50, 30, 54, 57, 26, 24 in that order. The PRBS run: 0 errors in 264 bits (a short run: no low error rate
proved), 264 latch decisions equal to the words, pad delay 584 ps, 1,146 CPU s (3.70 CPU s a bit time). Output:
docs/sweeps/margin_map_tt.txt, the record docs/sweeps/margin_map_tt.json, the plot docs/plots/margin_map_tt.png.

| delay code (strobe shift) | transistors low .. high (codes) | transistors low / high (mV) | model low .. high (codes) | model low / high (mV) | model less transistors, low / high (mV) | tests (CPU s) | codes tested (+ pass, - fail) |
|---|---|---|---|---|---|---|---|
| 34 (-114.1 ps) | 19 .. 36 | 131.02 / 219.39 | 18 .. 39 | 125.22 / 234.78 | -5.80 / +15.39 | 4 (1,462) | low: 18- 19+; high: 36+ 37- |
| 38 (-56.4 ps) | 16 .. 40 | 115.39 / 240.25 | 15 .. 43 | 109.56 / 255.65 | -5.82 / +15.40 | 5 (1,786) | low: 15- 16+; high: 40+ 41- 42- |
| 42 (+0.0 ps) | 13 .. 43 | 99.74 / 255.91 | 12 .. 44 | 93.91 / 260.87 | -5.83 / +4.95 | 4 (1,436) | low: 12- 13+; high: 43+ 44- |
| 46 (+58.5 ps) | 11 .. 43 | 89.30 / 255.90 | 10 .. 44 | 83.48 / 260.87 | -5.83 / +4.96 | 4 (1,510) | low: 10- 11+; high: 43+ 44- |
| 50 (+114.0 ps) | 9 .. 43 | 78.87 / 255.89 | 10 .. 43 | 83.48 / 255.65 | +4.61 / -0.24 | 7 (2,512) | low: 8- 9+ 10+ 11+; high: 42+ 43+ 44- |
| 30, 54, 57, 26, 24 | not run | | 21 .. 35 at 30, 19 .. 35 at 54; 57 and 24 pass nothing, 26 .. 29 at 26 | | | | |

Each test judged 18 bits (the core's and the far tail's bits before it, 4 runs); a test is 342 to 397 CPU s (86 to
99 CPU s a run at this load), and with each run at about 40 % of a core beside the other jobs about 3.5 minutes of
wall time, twice the 75 to 80 s a run of a quiet machine. 24 tests in 5 columns, 8,706 CPU s of margin runs
(9,860 CPU s in all with the PRBS run, 5,416 s of wall time). At that rate the whole grid (about 60 tests) could not
end by 14:40 UTC: the columns ran from the trained code outwards, and the lane was stopped by hand at 14:31 UTC at
the column boundary after delay code 50 (the 4 runs of delay code 30's first round killed). **Not run: delay codes
30, 54, 57, 26 and 24**, the grid's outer columns and the two beyond the model's eye; MAP_TESTS=40 did not bind.

What it shows against the model (five columns, 34 to 50, of the ten):

- At the trained delay (42) the map gives what the signed lane's vertical search gave in the clean-clone CI at
  4b9eeb7: 13..43 (99.74 to 255.91 mV) against the model's 12..44, each model edge one code outside.
- The low edge lies one code inside the model's at 34, 38, 42 and 46 (the model 5.8 mV low at each), and one code
  outside it at 50 (code 9 passes where the model's lowest is 10; the model 4.61 mV high there).
- The high edge lies one code inside the model's at 42 and 46 (the model 5 mV high), at the model's at 50, and
  three codes inside it at 38 and 34 (40 against 43, 36 against 39: the model 15.4 mV high). On the early side of
  the trained delay the transistors' eye closes from the top faster than the model's: 124.86 mV at 38 and 88.38 mV at
  34 against the model's 146.09 and 109.57 mV, while on the late side each edge stays within one code of the
  model's (166.60 mV at 46 and 177.02 mV at 50, against 177.39 and 172.17 mV).
- This is the same lean as the horizontal check's at tt in that CI run (at vref code 28 delay codes 25 to 28 fail
  on transistors where the model passes from 25, and 55 to 58 pass where the model's run ends at 56): the
  transistors' eye sits later in delay than the model's. The columns that would show where it closes (26 and 30 on
  the early side, 54 and 57 on the late side, 24 beyond) were not run, so the map does not yet say how many codes
  late, nor whether the early-side closure is the high edge alone; what is read here past 34 and 50 is not a
  measurement. Each edge is a 4-run test of 18 judged bits: it proves no low error rate.
- A next run that must reach the ends can take them first (MAP_CODES=26,30,54,57,24 ...), at about 8 tests a column
  (an edge several codes off the model's walks one code a test).

## Design failures met

- **A test that passed or failed by the order its threads ended** (tests/test_lane.py
  test_slots_bound_the_runs_of_two_searches_at_once, 2026-12-21, once in five runs of make test on a loaded machine).
  Its fake judge named each run's sampler from a counter shared by the threads, so two runs of one test could take
  the same sampler when they ended in another order, and run_margin_batch's four-sampler check then raised. It had
  passed in the CI at 4b9eeb7. Fix (95a16a2): the fake judge names the sampler by the run's decided bit, as the
  real latches do; five runs in a row passed.

- **A horizontal test judged on its core alone could not see its decided bit's DFE source** (signoff sim of the
  lane at tt at 28d7ca0, 2026-12-21). At delay codes 25 and 26 (early sampling) the model's binding pattern is
  "upper" with its enumerated bits before the critical 1 all 0s, so its core starts at the decided bit itself; the
  judge took only the core's bits and required the bit before the decided one among them, and every run failed
  with "sent bit 11 ... was not decided", a run that can't be judged, though the latches had decided it. Fix
  (lane/margin.py judge_margin_run): every sent bit up to the core's last that is decided after t_div_ok is judged,
  the far tail's bits before the core included (they are the pattern's too); a test of a core that starts at its
  decided bit. On the saved runs the four runs of each of the two tests then had one error each (the lone 1 after
  the 0s, sampled about 225 ps early, read as 0 on every sampler): both codes fail on transistors where the model
  passes them.

- **The horizontal check held the cores that the vertical round needed.** In the first tt run of the two searches
  side by side (`LANE_JOBS=3`, 2026-12-21 from 02:12 UTC, tree at ce57a5e) the vertical round's executor had 3
  workers for its 4 runs, so its fourth run (high 44) waited in the round's own queue while the horizontal check's
  three runs waited at the shared slots and took each slot that freed first: the vertical round, and every round
  after it, would have ended about 20 minutes later (one run is about 1,200 CPU s on that loaded machine). Fix: every
  run of a round waits at the slots, and a vertical run takes a slot before a horizontal one (`Slots.take`, by rank).
  In that run the horizontal check's low side (delay codes 25 and 23) was stopped by hand to let the vertical round
  go on, so its horizontal figures are not measured (below).
- **Tolerance loosened, bits lost.** reltol 2e-3 with a 50 ps step limit (candidate B above) gave 7 wrong bits of
  72 at tt on codes that pass with the default: reltol also sets the Newton convergence of each node to about
  3.6 mV on the 1.8 V rail, the size of the samplers' small inputs. Fix: reltol stays at its default.
- **Strobe delay moves with the time step.** Every candidate that let the step grow past 10 ps moved the sampler
  clock edges by 7 to 11 ps against the data (the delay line's edges integrated with fewer points), the eye height
  at the sampling instants by 8 to 20 mV and the latency by 8 to 12 ps, with no bit changed. Fix: the 10 ps
  step limit stays; the saving comes from device bypass, looser absolute tolerances and saving only the written
  vectors. The cost a bit falls by 26 % (3.16 to 2.34 CPU s a bit side by side on a machine shared with other
  jobs), far from the aim of about one CPU second a bit.
- **No gain from the stimulus without breakpoints.** The small steps cluster at the PWL stimulus corners (each an
  ngspice breakpoint, after which the step restarts small). Writing the same corners as a behavioural
  `V = pwl(time, ...)` (no breakpoint) did not make the run cheaper (more rejected steps) and, with a 25 ps step
  limit, moved the timing like the others; the independent PWL sources stay.
- **Word boundary differs between runs.** The first settings runs counted 72 and 80 bits at alignments 33 and 29:
  demux12's wclk divider settles into either of its two states from the operating point (its word boundary is
  arbitrary after power-up, as the specification allows), and the wclk edge then sits 2 ns earlier or later. A
  margin run therefore can't reuse the PRBS run's alignment by word index. Fix: the alignment is carried over by
  the time of the first counted wclk edge, one sent bit a UI (run_alignment), and a run whose edge is not a whole
  number of UI off fails. Settings are compared per sent bit, not per captured word.
- **Eye width clipped at one UI.** The first eye_at_sampler scanned shifts of half a UI either way, so a centred
  eye's width could never exceed one UI and an off-centre one read short; the known-answer test (NRZ with 200 ps
  edges and a 100 mV h1, 0.92 UI raw) caught it. Fix: shifts of up to one UI either way.
- **Margin search left gaps.** The first search, with failures only on a side, spread its next codes between the
  failure and the trained vref, and then had too few runs left to close a two-code gap: edges 3 codes inside the
  prediction were not found within 10 runs (synthetic lanes). Fix: inward one code at a time from the failure;
  every edge pair within 3 codes of the prediction was then found within 10 runs (with the
  present bound of 8, within 2 codes: see the margin search).
- **An energy test that passed anything.** The energy known answer compared joules with pytest.approx(rel=1e-6),
  which also accepts anything within 1e-12 absolute, so any result from -0.07 to 1.93 pJ passed. Fix: compared in
  pJ with an absolute bound.
- **Alignment ties not checked.** align promised to fail on two best offsets that are not a pattern period apart,
  but took the first. Fix: implemented (period 127 for PRBS7), with a test on a stream with a 16-bit repeat.
- **Pad delay aliased past 2 UI.** pad_delay paired each pad crossing with the latest transition of its direction
  launched before it. Consecutive transitions alternate direction, so once the delay passed 2 UI the transition two
  bits later matched: on a user's channel (1.2 ns more flat delay, less loss) it returned 741 ps for 1,731 ps,
  latency read 2 UI high and the eye at the sampler labelled every bit two bits off, and nothing raised. Fix:
  pad_alignment, the pad's own alignment with the pattern (the phase in the UI from the crossings, the whole UIs as
  the shift that matches the most transitions), failing below 90 % matched or on a tie.
- **Sampling instants past the record.** The instants ran to a UI before the record's end plus the aperture, and
  the eye-width scan moved them a UI more: on that channel the last fell 64 ps past the end and the bench exited
  (value_at) after 50 minutes, its PRBS bits compared clean but not printed. It passed on the project's channel by
  where its last clock edge happened to fall. Fix: sampling_instants keeps only instants a UI (EYE_SCAN_UI) inside
  the record; eye_at_sampler refuses any other with its own message; the errors are printed before anything later.
- **Pulse deck shorter than the delay the fit takes.** benches/model_pulse.sp ended at 22 ns; the pulse's window
  (17 UI after the DQS pad crossing) then fits a delay up to about 0.9 ns, while model/fit.py takes a crossing up to
  4 ns after the launch. The 1.73 ns channel needed 22.83 ns and the fit stopped. Fix: the deck runs to
  fit.pulse_t_end() (25.2 ns: the window after a 4 ns delay, `PULSE_MAX_DELAY`, plus 0.1 ns), the peak is looked
  for up to 2 UI past that window, and a test holds the deck to pulse_t_end. (The end is not taken from a delay
  measured first: that needs a second transient in the deck, about 23 % more than this 14.5 %, or ngspice's
  stop/resume, whose notices the lane's Runner reads as a failed run.) The longer deck, run once through the lane's
  Runner (2026-12-20, the working tree of this change on 23830bc, the tt header and cells of the saved lane run at
  tt, 154 CPU s against the old run's 22 ns), gave the old run's 2863 time points to 22 ns exactly and 413 more:
  the same pulse, DQS crossing and window to the last digit.
- **Margin drain fixed for one channel.** MARGIN_DRAIN (6.5 ns) assumed the project's pad delay and latency; with
  2 ns more delay the last word would be taken after the run's end (count_errors_span fails). Fix: margin_drain from
  the PRBS run's measured delay and latency (above).
- **Strobe stopped with a margin run's data.** decks.stimuli ran DQS only as long as the data, so a margin run's
  strobe stopped 8 bits (MARGIN_TAIL) after its section, and its drain passed with no strobe: the receiver presents
  a word only on strobe edges, and the word holding the section's last bit must come a latency (about 3 ns) after
  that bit. On the project's channel demux12's word boundary left that word 6 bits before the data's end and it was
  presented in time. Behind a channel with 2 ns more delay (a development lane on the stand-ins, below) the
  boundary fell 4 bits later (rstb at a fixed 6 ns, the strobe arriving 2 cycles later), the last wclk edge came at
  47.96 ns with no strobe after it, and the first margin round failed ("the capture (sent bits 6..85) does not
  cover bits 20..87"). The same could happen on the project's channel whenever the divider settles in its other
  state. Fix: the strobe runs to the run's end (stimuli's t_end); the PRBS run, whose data reach past its end, is
  unchanged (its deck the same text as the saved run's). On transistors at tt (one margin run, low side, vref code
  13, the trained codes and worst-case pattern of the saved lane run, its tt header and cells, 282 CPU s,
  2026-12-20): 0 errors in 68 bits as before, every time point and value identical to the saved run up to 48.07 ns
  (the first strobe edge that the old run did not have), and the vref median (10 ns to the end) 99.4299 mV against
  99.4389 mV: the printed margin_low_c13_vref_mv moves from 99.44 to 99.43 (the samplers' kickback on the ladder goes
  on through the drain). margin_tr_mv and model_error_pct can move by as much; no bit decision does.
- **Trained delay early at ff.** sample_offset_ps -67.2 at ff (-22.7 tt, -40.6 ss) on the saved lane runs. Cause:
  the training's centre rule takes the middle of the longest run of delay codes with a pass, and at ff the 64 codes
  span only 1.18 UI, so the run right of the closed band (28..63) is cut by the code range's end and its middle lies
  0.13 UI before the eye's; besides, the training centres the eye after the DFE, whose centre sits 11.5 to 20.1 ps
  before the crossings' centre that the figure takes. Fix: not made (the rule is the logic's; a map-only rule can't
  place the ff eye). The parts and the estimates for other rules: "The sampling instant at each corner" below.

- **The horizontal check's low-side runs read a latch past the record's end.** In the clean-clone CI at b02e846
  (2026-12-21, tt) the horizontal check's tests at delay codes 25 and 26 stopped with "sampler 0: its latch read at
  9.223 ns lies past the record's end (9.184 ns)", so the check was not measured (its high side, 54 and 55, passed);
  the rows stand, as the lane names the check's failure and goes on. Cause: latch_decisions takes its instants from
  capture.sampling_instants (eeeab57), which bounds the clock pins' crossings by [t_from, t_to] and then adds the
  aperture, so with t_to at the record's end less READ_AFTER an edge within the aperture (88 ps) of t_to gives an
  instant whose read lies past the end; at the trained delay no edge fell there, at codes 25 and 26 one did. Fix
  (2026-12-21 evening, lane/margin.py latch_decisions): the crossings are bounded by t_to less the aperture, so that
  t_to bounds the instants themselves, as the docstring says (the lower bound stays on the crossings, so a vertical
  run judges the same bits as before); tests/test_lane.py test_latch_decisions_keep_their_instants_up_to_t_to (a
  record that ends READ_AFTER and 10, 40 or 80 ps after a clock crossing: that decision left out, every read inside
  the record; the old bound fails it). Its result on transistors: "Three PRBS runs" below.

## Development run at tt (schematic)

Run (2026-12-19, 09:54 to 10:54 UTC, lane.py as of commit a8da44d, the cells of the branch's base b346f67, on this
shared 8-core machine with two ngspice runs at once):

    SIGNOFF_VDD=1.8 SIGNOFF_VDDQ=0.6 .venv/bin/python benches/lane.py lane --codes 32,26,2,17 --edges 31,34 \
        --aperture-ps 83 --jobs 2 --header HEADER --netlist CELLS --dir RUNDIR

with the tt header and the cells' netlist that `signoff sim` gives a command bench of this configuration, and the
last CI's tt codes (vref 32 on the present ladder, 171.6 mV; delay 26; DFE 2; every trim 17). Not the model stage:
the aperture of 83 ps is the model's development measurement at tt (not landed), and the margin search started at
vref codes 31 and 34, a guess from the eye of the old-settings run.

| figure | value |
|---|---|
| bit_errors / bits_counted | 0 / 264 (PRBS run of 310 bit times; a few hundred bits prove no low error rate) |
| latency_ns | 3.3870 (the word valid at demux12's outputs, worst word) |
| energy_pj_per_bit | 2.3333 |
| PRBS run cost | 793 CPU s for 310 bit times: 2.56 CPU s a bit (the old settings' run of the same deck, 09:14 to 09:32 on the same machine: 2.79) |
| sample_offset_ps | +220.5 worst (samplers 0..3: +201.1, +220.5, +199.3, +208.3): the clock pin edges sit about 120 to 140 ps after the eye centre, and the aperture adds 83 |
| eye at the sampler input, split by the bit before (at the effective instants) | 85.2, 32.4, 75.6, 20.0 mV (samplers 0..3) |
| margin search | 10 runs (the bound), 100 counted bits each: high side code 34 (179.7 mV) passes, 35 (183.7 mV) fails with 1 wrong bit; low side codes 31 down to 24 (139.7 mV) all pass: the lowest passing code was not reached |
| model_error_pct | not measured (no model margin in a development run, and the low edge not found within the bound): the script exited non-zero |

The old and the new settings on the whole PRBS run (this run's waveform against the old settings' run, both read
by `analyse_prbs` with no aperture): 260 common sent bits decided alike, eye heights within 0.11 mV, sampling
offsets within 0.11 ps, latency within 0.02 ps, energy within 0.04 %, 18084 and 18078 time points written.

What the run shows about the design at these codes: the delay code of the old searches (the widest opening at the
pad) puts the samplers' effective instant about 200 ps after the eye centre at the sampler input, 40 ps before the
next data crossing (docs/plots/eye_tt.png); the low side of the vertical margin is wider than the guess, the high
side closes at 180 mV. Centring by the logic trained on the model replaces these codes.

Not done here: the run with the model stage (model/stage.py is not on this branch), ss and ff.

Margin search of this run (the 10-run search of lane.py as of commit a8da44d, before the margin runs were
shortened): with two runs at once and passes only on one side, the search steps out one and
two codes a round, so an edge 8 or more codes beyond its prediction is not reached within 10 runs. Outward steps
growing with the distance already covered were tried on the synthetic lanes (every pair of edges up to 10 codes
off either way, 2 and 4 runs at once): they found no more edge pairs within the bound (323 and 381 of 441 missed,
against 329 and 360) and lost some within 3 codes, so they were not kept: the bound limits how far the search
reaches, and it is meant for a model within its 20 %.

## The lane on the extracted sampler: what it costs

Since commit 3b64e0f the sampler's [[cell]] in signoff/igmara.toml has its layout key, so bench lane (and the
model's fit inside it) simulates the drawn sampler's extraction (capacitance only). Two runs of the whole bench at
tt on one version of the cells (the sampler of 313683e, its layout of 4c96ecb; 2026-12-20, the machine shared with
two sampler_race runs), `signoff sim signoff/igmara.toml lane --corner tt` and the same with `--schematic`; CPU
seconds as the lane prints them (each ngspice run's user + system time):

| run | schematic | extracted | ratio |
|---|---|---|---|
| PRBS run, 310 bit times | 892 CPU s, 2.88 CPU s a bit time | 963 CPU s, 3.11 CPU s a bit time | 1.08 |
| one margin run, 68 bit times | 302 .. 314 CPU s, 4.5 CPU s a bit time | 336 .. 362 CPU s, 5.2 CPU s a bit time | 1.15 |
| margin runs of the search | 6 runs, 1848 CPU s | 10 runs, 3574 CPU s | 1.93 |
| the fit | reused from an earlier run (fit_cpu_s 0) | 2100 CPU s | - |

The extraction adds about 8 % to a bit time of the PRBS run and 15 % to one of a margin run (the margin runs carry
the four samplers' worst-case copies, so more of their time is the samplers'). The search took ten runs on the
extraction against six on the schematic: the extracted lane's lowest passing vref code is 13 against its model's
10 (the schematic's 12 against 10), and its highest 42 against its model's 43 (the schematic's 41 against 41), so
the search took more rounds. Figures of the two runs: 0 bit errors in
264 bits each; latency 3.1566 / 3.1587 ns; energy 2.971 / 3.073 pJ/bit; model_error_pct 7.05 / 14.06 % (schematic /
extracted); the trained codes vref 25 / 26, delay 40 / 40, DFE 3 / 2 (the budget on each fit's taps).

## The margin search's first round: one code inside and one beyond the predicted edge

The model's edges have lain at or outside the transistors' at every corner: the schematic's lowest passing codes
12 / 12 / 15 against the model's 10 / 10 / 12 at tt / ss / ff and the highest equal (CI at cfdd77c); the extracted
tt lane 13 against 10 and 42 against 43 (the run above). The model's pulse is cut at 17 UI and the far tail beyond
is not charged, so its eye is optimistic by a few codes. The first round was the predicted edge and the code beyond
it: an edge 1 or 2 codes inside then took two more runs, one 3 codes inside four more, and the extracted tt lane's
search took 10 runs in three rounds. The first round is now the codes one inside and one beyond the prediction: an
edge at the guess or one code inside it is bracketed by that round and found by one more run (the guess itself),
and one further inside is walked to from the inside code.

Runs of margin_search on the synthetic lane of tests/test_lane.py (each code passes when it lies in the transistor
edges; predicted edges 24 and 40; offsets inward positive):

| low edge offset, high edge offset | runs, first round beyond | runs, first round straddling |
|---|---|---|
| 0, 0 | 4 | 6 |
| 2, 0 (the schematic's tt and ss) | 6 | 7 |
| 3, 0 (the schematic's ff) | 8 | 7 |
| 3, 1 (the extracted tt lane) | 10 | 7 |
| edge pairs within -5..+5 codes of both predictions not found within 12 runs | 20 of 121 | 9 of 121 |

Not yet run on a transistor lane with this search (the next signoff run of bench lane is the first).

## The sampling instant at each corner (sample_offset_ps, 2026-12-21)

The specification has no locked row for sample_offset_ps; the project holds it to within 20 ps at every corner
(signoff/pending row `sample_offset_ps` while it is not). Figures of the signoff sim runs of bench lane that are
saved in the main checkout (build/signoff/lane_tt_nostore, lane_ss, lane_ff, started on 2026-12-20 at 16:01, 13:32
and 13:47 UTC; the extracted sampler among schematic cells; each its own fit and training): no run of
the lane was made for this section, and no change that moves the trained delay has landed, so these stay the
figures at each corner (the bench prints the worst as sample_offset_ps and each sampler's as sample_offset_s0_ps to
sample_offset_s3_ps):

| corner | trained delay code | sample_offset_ps, samplers 0..3 (transistors) | worst |
|---|---|---|---|
| tt | 40 | -20.42, -16.77, -22.66, -15.68 | -22.66 |
| ss | 22 | -36.44, -40.57, -35.41, -39.54 | -40.57 |
| ff | 45 | -65.89, -56.06, -67.21, -56.98 | -67.21 |

With the training's centre from the columns at least half the tallest (rtl/eye_search.sv), in the lanes of the
clean-clone CI at 65ebc31 (2026-12-21, model with the far tail):

| corner | trained delay code | sample_offset_ps, samplers 0..3 (transistors) | worst |
|---|---|---|---|
| tt | 42 | +7.12, +10.33, +6.06, +13.88 | +13.88 |
| ss | 24 | -3.38, -7.43, -0.96, -7.10 | -7.43 |
| ff | 49 | -24.75, -16.44, -28.34, -16.29 | -28.34 |

### Where the offset comes from

Each figure splits into four parts, worked out apart: A and B on the model, C and D on the lane's own deck
(transistors). Sampler 0 (the others alike):

| corner | A: model's instant less its eye centre (after DFE) | B: model's eye centre after DFE less without it | C: lane's clock pin less the model's D_k | D: model's dq crossing less the lane's | A + B + C + D | lane |
|---|---|---|---|---|---|---|
| tt | -16.8 | -11.5 | +6.0 | +1.6 | -20.7 | -20.42 |
| ss | -15.4 | -20.1 | +0.5 | +0.4 | -34.6 | -36.44 |
| ff | -63.7 | -12.8 | +7.4 | +2.7 | -66.4 | -65.89 |

- A, the training: the model's s_k at the trained code (model/pd_model.py instants) less the middle of the model's
  eye-width edges at the trained codes (LaneModel.eye, left_s and right_s, race on), on each run's own
  model_params. At ff the centre rule (the middle of the longest run of delay codes with a pass) takes a run that
  the code range cuts: the 64 codes span 592 ps at ff (1708 to 2300 ps, 1.18 UI; 820 ps at tt, 1083 ps at ss), the
  logic's map passes at codes 0..22 and 28..63 and is closed at 23..27, and the eye right of the closed band runs
  past code 63 (its middle lies at about code 51 on the model), so the run's middle, 45, is 0.13 UI early. At tt
  the run is whole (23..57, closed at 21..22 and 58..59) and its middle lies about one code before the model's eye
  centre.
- B, the reference: the training centres the eye after the DFE, in which both edges come earlier (after a 0 the
  threshold is lower, so a rising edge crosses it sooner; after a 1 higher, so a falling edge does), while the
  figure takes the eye's centre from the data's crossings of vref, without the DFE. The model's centres with the
  DFE off (LaneModel.eye with tap=0.0): 268.2 / 270.5 / 266.5 ps from the DQS pad crossing at tt / ss / ff,
  against 256.7 / 250.4 / 253.7 with the trained DFE code (tap 42.7 / 55.8 / 45.5 mV). This part stays whatever the
  rule: a training that centres the DFE eye exactly gives about -20 ps at ss.
- C, the strobe in place: each saved run's deck rerun to 50 ns with v(dqs_t) and v(dqs_c) saved as well (dev runs
  of ngspice on the run's own run.sp, header and cells, 387 / 433 / 428 s wall at ss / ff / tt): the lane's DQS
  pad crossing to each clock pin's rising crossing, 15 edges a pin (spread 0.07 to 0.23 ps), less the model's
  strobe_delay_s at the trained code: +6.0, +6.6, +6.0, +6.6 ps at tt, +0.5, +0.8, +0.5, +0.9 at ss, +7.4, +8.1,
  +7.1, +8.8 at ff (samplers 0..3). The fit composes these codes within 1 ps of benches/strobe_delay.sp (signoff
  sim runs of bench strobe_delay of 2026-12-20 19:05 UTC, after the shared fixture of 9c49a4c: 2651.6, 3132.2,
  2117.3 ps at tt code 40, ss code 22, ff code 45, against 2651.7, 3131.9, 2117.2), so the strobe path in the lane
  is 6 to 9 ps slower than in its bench fixture at tt and ff and not at ss; the cause is not found.
  Each phase's spacing error is in the model: samplers 1 and 3 sit 4.5 / -3.6 / 9.4 ps after 0 and 2 on the model,
  5.2 / -3.4 / 10.1 on the lane, half of which the worst of four takes.
- D, the eye's time frame: the lane's dq crossings of vref lie 16.6 / 20.1 / 13.8 ps after its DQS pad crossings
  (the same runs), the model's 18.2 / 20.5 / 16.5 (its centre without the DFE less half a UI).
- The aperture is not a part: the lane adds the model's aperture_s to its clock crossings, so the aperture moves
  the model's instants and the figure's alike (it places the true instant, which this figure does not test).

### Rules for the delay code against the figure (estimates)

The figure at another delay code c, estimated as the figure at the trained code plus the model's s_k(c) less
s_k(trained) (the strobe fit's steps; the eye at the sampler input does not depend on the code), worst of four:

| rule, map | tt | ss | ff |
|---|---|---|---|
| longest run with a pass, its middle rounded down (the present rule), logic's map | 40: -22.7 (run) | 22: -40.6 (run) | 45: -67.2 (run) |
| columns at least half the tallest's height, longest run, middle rounded down, logic's map | 42: +13.2 | 23: -25.1 | 49: -27.1 |
| the same on the model's worst-case map | 42: +13.2 | 24: -8.7 | 50: -19.0 |
| the closed band's middle plus half a UI (the model's delays as the scale) | 41: -7.1 | 23: -25.1 | 51: -6.7 |
| codes within 20 ps | 41, 42 | 24, 25 | 50, 51, 52 |

One code is 8 to 17 ps, so the window is two or three codes wide at each corner. A rule on the map alone can't
place the ff eye: the map holds no whole eye there (the run right of the closed band is cut at code 63 and the one
left of it at code 0), and no code of the map gives the width of a UI in codes at that corner. Two ways out, neither
made: a delay range of at least 2 UI at ff (a whole eye with both edges in the map wherever the closed band falls),
or a rule anchored on the closed band with a time scale from outside the map. Part B needs the figure and the
training to agree on which eye's centre is meant (B alone is -20 ps at ss).

On the present tree (the code of 2bba058), the fit's strobe and aperture decks at ff (the first runs of
`signoff sim signoff/igmara.toml lane --corner ff -j 1 --out build/signoff/lane_ff`, 2026-12-21 02:05 UTC, stopped
after them: the fit ran two of its decks at once under -j 1, PARALLEL_RUNS = 3 in model/fit.py) give strobe delays
within 3.0 ps of the saved ff run's fit at every code (within 1.5 ps at codes 45 to 51) and the same aperture,
72.861 ps, so part C and the code steps of the estimates hold for it. The model stage at ff on the present tree,
run outside signoff with the fit's decks one at a time (model/stage.py run_stage with model/fit.py fit(...,
parallel=1), that run's ff header and cells, 2026-12-21 02:05 to 02:49 UTC, fit 1,762.7 CPU s; model), gives the
same codes (vref 27, delay 45, DFE 2, trims 18), the same map (passing at delay codes 0..22 and 28..63, closed at
23..27), eye height 173.62 mV and width 0.924 UI, and part A at code 45 -63.4, -54.6, -63.7, -53.8 ps (samplers
0..3; B -12.8): with the saved run's C and D the figure at ff would be -66.6 ps (-67.21 on the saved run). On
this model the half-height rule's code 49 gives an estimated -26.2 ps, codes 50 / 51 / 52 -17.5 / +6.2 / +16.1.

Parts A to D were worked out in Python on the saved waveforms and each run's model_params (the lane's capture
functions and the model), outside the tree: no bench prints them.

## Three PRBS runs, one process a test, one code an edge (2026-12-21 evening)

Bench lane at tt was CI's longest chain (62.9 minutes in the clean-clone CI at b02e846): after its fit, the one
PRBS run of 310 bit times (16.2 minutes), the margin tests (16.5 minutes) and the horizontal check (3.2 minutes,
nothing measured). Changed in lane/ at 8df649e:
- **PRBS**: three runs side by side in place of one ("Flow" above), each 142 bit times (71 ns), each of its own
  stretch of the one PRBS7 stream (stream bits 0, 104 and 208 on), each counting at least 88 bits after its own
  settling preamble (data from 4 ns, counted from 20 ns: the first counted bit has 21 bits of the stream before
  it and the idle level before them, as the one run's first counted bit had). Every counted bit is compared with
  the bit sent; the figures are the runs' together: bit_errors and bits_counted summed, latency the worst word of
  every run, energy the runs' energies over their counted windows summed over those windows' bits summed, the
  latch check run on each run (latch_checked_bits summed), sample_offset and the eye over every run's instants.
- **Margin search**: after the first round one code an edge (ROUND_PER_EDGE 1; the first round keeps its two); a
  test's four runs in one ngspice process (its set-up once); a round's tests started together over the jobs
  (run_chunks). The rules, the bound (14 tests) and model_agreement's definition are as before.
- **Horizontal check**: the latch read fixed ("Design failures met"); taken out of the signed bench and left to
  `make hmargin` (below).

What the link's memory is, against the settling: the fit's pulse at tt (model/params/tt.json, the 240-UI window of
PULSE_SPAN) has every cursor after the main one positive (the channel's skin-effect tail); the cursors beyond 21 UI
sum to 14.7 mV, beyond 32 to 11.2, 60 to 6.4, 120 to 2.1, 200 to 0.3 mV. The runs start from the operating point
with the driver low, so the far tail beyond a bit's stream history holds the idle level: for the first counted bits
of each run as for the one run's first counted bits (21 bits of history, up to 14.7 mV from the tail left at the
idle level), while the one run's last counted words had up to 285 bits of history and the three runs' have up to
about 125 (up to 2.1 mV left). Holding the whole 240-UI memory would take about 200 more bit times a run. The
settling of each run is the one run's; the eye and offset figures, worst cases over the samples, move with the
samples taken (below).

Runs (development path, `python -m lane lane --stage-record` on a stage record made from model/params/tt.json at
the trained tt codes 28/41/2/18, the model's edges 13..43 at delay 41: model.stage.stage_figures, no fit run; the
tt header and cells' netlist of a `signoff sim signoff/igmara.toml lane --corner tt` of this tree stopped after its
folder held them; the extracted sampler, schematic other cells; this 8-core machine shared with three other
workers' runs, load average 7 to 16 from 21:12 to 21:50 UTC):
- old: today's form, the tree of 1f5820c, `--prbs-only`, one core (`taskset -c 3`), 21:12:25 to 21:29:03 UTC;
- new: 8df649e, the whole lane bench (PRBS runs and margin search), `--jobs 3` on three cores (`taskset -c 3,4,5`),
  21:29:29 to 21:47:38 UTC (18:09 of wall time, 2,687 CPU s by /usr/bin/time).

| figure (transistors, tt) | old: one run of 310 bit times | new: three runs of 142 bit times |
|---|---|---|
| bit_errors / bits_counted | 0 / 264 | 0 / 288 (96 + 96 + 96) |
| latency_ns | 3.1807 | 3.1803 |
| energy_pj_per_bit | 3.0923 | 3.0908 (-0.05 %) |
| pad delay | 584 ps, 1 UI and 84 ps, 158 of 158 transitions | 584 ps, 1 UI and 85 ps, 204 of 204 |
| sample_offset_ps (samplers 0..3) | +6.00 (+1.60, +2.42, +0.61, +6.00) | +4.48 (+0.28, +2.34, +0.42, +4.48) |
| lane_eye heights split by the bit before, mV | 213.61, 207.21, 209.32, 212.55 | 208.56, 209.17, 210.09, 213.43 |
| raw heights, mV / raw widths, UI | 161.05, 162.85, 166.05, 164.39 / 0.896, 0.896, 0.896, 0.888 | 161.35, 162.85, 165.27, 162.33 / 0.896, 0.892, 0.892, 0.884 |
| latch_checked_bits | (not run: --prbs-only; 264 in the CI at b02e846) | 282 |
| ngspice CPU s (user + system) | 954 (18,120 time points) | 1,402: 458, 480, 464 (3 x 8,350 time points) |
| wall time of the PRBS part | 16:37 | 8:05 |

The row figures (errors, bits, latency, energy) agree within 0.4 ps and 0.05 %. The eye heights and the sampling
offsets are worst cases over the samples that each form takes (other stream bits, other histories, three times as
many short-history words): they move by up to 5.1 mV (sampler 0's DFE eye) and 1.5 ps, none of them a row; the
figure of record for them stays the bench's, with its samples. The three runs cost 47 % more CPU (426 bit times
against 310, at the same cost a time point: 56 against 53 ms) for half the wall time.

Margin search of the new run (the same codes, the PRBS runs' pad delay and phases): round 1 low 13, 14, high 43, 42
(4 processes of 4 runs, 3 at once: 21:37:35 to 21:45:40), round 2 low 12 alone (one code an edge; 3 processes of
2, 1 and 1 runs: to 21:47:36): transistors 13..42 (99.74 to 250.70 mV, 150.96 mV) against the model's 13..43,
edge errors -0.61 / +4.95 mV, model_error_pct 3.28 %, the memoryless model's the same: the clean-clone CI at
b02e846 gave exactly these at tt (with 6 tests, the sixth, low 11, run for nothing). 5 tests, 1,281 CPU s (233 to
266 CPU s a test), 10:01 of wall time on 3 jobs. Not run here: the old search whole; its tests are the same runs
(the one-process files are byte for byte the four-process ones, "Margin search" above), 6 tests at the 366 CPU s a
test that the four processes of low 13 took at this load, about 2,200 CPU s, and on 3 jobs 6 plus 3 waves of runs.
With 4 jobs (CI's) round 1 is 4 processes at once (4 runs in a row) and round 2 4 processes of one run.

The whole bench under signoff on this lane code: `taskset -c 3,4,5 signoff sim signoff/igmara.toml lane --corner tt
--out build/signoff/lane_tt_new` at a5fd91d (lane/ as at 8df649e), 2026-12-21 21:57:46 to 22:31:18 UTC, three cores
(3 ngspice processes at once), load average 8 to 9: exit 0, 33:32 of wall time, 4,050 CPU s (/usr/bin/time). Its own
fit (1,147 CPU s) and training gave the codes 28/41/2/18 and the model's edges 13..43; then

| part | wall time | CPU s | figures |
|---|---|---|---|
| fit and training | 21:57:46 to 22:12:01, 14:15 | fit 1,147 | the stage's own |
| PRBS runs, 3 x 142 bit times | 22:12:01 to 22:19:40, 7:39 | 1,351 (442, 456, 454) | 0 errors of 288 bits, latency 3.1803 ns, energy 3.0908 pJ/bit, sample_offset +4.48 ps, latch_checked_bits 282 |
| margin search, 5 tests | 22:19:41 to 22:31:16, 11:35 | 1,433 (272 to 322 a test) | 13..42 against 13..43, -0.61 / +4.95 mV, model_error_pct 3.28 % |

against, in the clean-clone CI at b02e846 (eight cores, the whole CI beside it, load up to about 25): the PRBS run
16.2 minutes, the margin tests 16.5 minutes (6 tests), the horizontal check 3.2 minutes, the same row figures at
tt except bits_counted (264) and energy 3.0923 pJ/bit. With CI's 4 jobs the margin search's first round is 4
processes at once (here 3, so two waves of processes: 22:19:41 to 22:28:48).

Not run here: ss and ff, a whole CI.

### The horizontal check with the latch read fixed, and why it left the signed bench

Its first round (H_BOUND 4, the bound that CI ran) at tt on the same codes, judged by the three PRBS runs of the new
run above (their waveforms read again, not simulated again: a throwaway driver calling lane.main.horizontal_check;
8df649e, 2026-12-21 21:49:30 to 21:57:47 UTC, `taskset -c 3,4,5`, 3 processes at once, load average about 8): the
model's row at vref code 28 passes delay codes 25..55 (411.6 ps on its delay table); transistors: delay codes 25 and
26 fail (4 errors each, of 18 bits judged: the lone 1 of the model's "upper" pattern), 55 and 54 pass (0 errors); 4
tests, 1,045 CPU s, 8:17 of wall time. The low side's runs, which stopped on the latch read past the record's end
in the CI at b02e846, are judged now. Neither edge is bracketed within the 4 tests (the low side fails at both, the
high side passes at both), as in every CI run (at 4b9eeb7 with 8 tests: 25 to 28 fail, 55 to 58 pass): the
transistors' horizontal eye lies at least 2 codes later than the model's at its early edge and reaches at least past
55. Since the check's rule steps one code a round from the model's edges, its bound in a CI-sized run can't reach
them, so the signed bench lane runs no horizontal check now (at tt it held the chain 3.2 minutes and 1,045 to 1,300
CPU s for nothing measured), and `make hmargin` runs it at tt with a bound of 12 tests (HMARGIN=1 of
sweeps/margin_map.sh: the model stage, the PRBS runs, then `python -m lane lane --stage-record ... --hmargin
--h-bound 12`; output docs/sweeps/hmargin_tt.txt, committed whatever the result).

`make hmargin`'s commands at a69b152 (`HMARGIN=1 KEEP_STAGE=1 STAGE_DIR=build/signoff/lane_tt_new/spec/lane/tt JOBS=3
taskset -c 3,4,5 bash sweeps/margin_map.sh`: the model stage of the signoff sim of bench lane above, its own fit, in
place of a stage run of its own; 2026-12-21 22:33:10 to 23:00:46 UTC, load average about 8; docs/sweeps/hmargin_tt.txt):
the first measured horizontal check. At vref code 28 the transistors pass delay codes 28..58 (418.6 ps on the
model's delay table) against the model's 25..55 (411.6 ps): 25, 26 and 27 fail (4 errors each), 28 passes; 54 to 58
pass, 59 fails (4 errors). Both edges lie 3 codes later on transistors (model less transistors -35.6 ps at the low
edge, -42.6 ps at the high one), hmargin_error_pct 10.17 %; the eye is as wide, placed about 40 ps later than the
model places it (the lean that the margin map's columns and the checks of 4b9eeb7 showed). 10 tests of the bound's
12, 2,541 CPU s of horizontal runs (227 to 276 a test), the whole command 3,899 CPU s and 27:37 of wall time (its PRBS
runs included). One code a round from the model's edges, 3 codes off at each side took 4 rounds a side after the
first: no CI-sized bound of 4 tests reaches them. Each test judged 18 or 22 bits: no low error rate is proved.

### The three corners against the form before (the clean-clone CI at 3c90136 against b02e846)

Bench lane at tt, ss and ff in the clean-clone CI at 3c90136 (2026-12-21, 23:26 to 01:06 UTC, this 8-core machine
with nothing else running; the extracted sampler, the other cells schematics; each bench its own fit), this form
(three PRBS runs side by side, the margin search one code an edge after its first round, a test's runs in one
process, no horizontal check), against the clean-clone CI at b02e846 (one PRBS run, the search before; one
single-core job beside it for its first hour):

| figure | tt 3c90136 / b02e846 | ss 3c90136 / b02e846 | ff 3c90136 / b02e846 |
|---|---|---|---|
| trained vref / delay / DFE code | 28 / 41 / 2, the same | 25 / 23 / 3, the same | 29 / 49 / 2, the same |
| bits counted / errors | 288 / 0; 264 / 0 | 288 / 0; 264 / 0 | 288 / 0; 264 / 0 |
| latency, ns | 3.1803; 3.181 | 3.3152; 3.3195 | 3.0701; 3.070 |
| energy, pJ/bit | 3.0908; 3.0923 | 2.7538; 2.755 | 3.7159; 3.718 |
| transistor margin, vref codes | 13..42, the same | 13..38, the same | 14..43, the same |
| model_error_pct (edge errors, mV) | 3.28 (-0.61 / +4.95), the same | 8.54 (-10.56 / +4.62), the same | 3.31 (-0.60 / +5.24), the same |
| margin tests | 5; 6 | 5; 6 | 5; 6 |
| latch-checked bits | 282; 262 | 285; 263 | 279; 261 |
| sample_offset_ps | +4.48; +6.00 | -17.24; -16.53 | -21.88; -21.71 |
| PRBS CPU s (CPU s a bit time) | 1,475 for 426 bit times (3.46); 1,126 for 310 (3.63) | 1,491 (3.50); 1,045 (3.37) | 1,584 (3.72); 1,172 (3.78) |
| margin CPU s | 1,563; 2,190 | 1,385; 2,035 | 1,650; 2,230 |

The PRBS runs' figures move where they take other bits: 288 bits in three stretches of the stream against 264 in one,
so the worst latency word, the energy's window and the instants that sample_offset_ps and the eye take differ; the
margin search's edges and errors are the same at every corner, from one test fewer. b02e846's PRBS CPU s are its
310 bit times at its CPU s a bit time (the datasheet of that run).
