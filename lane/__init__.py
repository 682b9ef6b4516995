"""Benches `model` and `lane`: the Igmara model stage at one corner, and the transistor lane on its codes.

    .venv/bin/python -m lane model     bench model: the model stage, its figures
    .venv/bin/python -m lane lane      bench lane: the same, then the transistor lane on the stage's codes

Run by signoff as command benches (every leaf cell in their `cell` list): the script reads $SIGNOFF_HEADER (the
corner's models and parameters), $SIGNOFF_NETLIST (the cells' netlists), $SIGNOFF_VDD and $SIGNOFF_VDDQ (no
default: a missing one fails), works in $SIGNOFF_DIR, and includes the levels above the cells (spice/igmara_rx.sp)
and the bench models (fixture/) in its own decks.

Flow:
 1. The model stage (model/stage.py run_stage, one call, lane/stage.py): fits the model's parameters at this
    corner from block simulations run through the lane's runner (lane/runner.py), chooses the DFE code by the budget, trains the logic on the model and
    returns the codes (vref, delay, DFE, the four trims), its figures, the model's predicted margin edges at the
    trained delay and the bit patterns that set them. Both benches print its figures.
 2. (lane) The PRBS runs (lane/decks.py, lane/prbs.py, lane/capture.py): PRBS_RUNS (3) ngspice runs side by side,
    each the whole lane from the operating point (every block of spice/igmara_rx.sp as the transistor cells, PRBS7
    at 2 Gb/s from the DRAM driver model through channel and pads, the stage's codes), each carrying its own stretch
    of one PRBS7 stream (decks.prbs_starts: the stretches that they count follow one another), each with the
    settling preamble (T_SETTLE) before it counts at least RUN_BITS (88), at least MIN_BITS (254) in all. Each
    run's word alignment is found once from the pattern; every captured bit is compared. Figures over the runs
    together (prbs.measure_prbs_runs): bit_errors and bits_counted (summed), latency_ns (pad crossing of a word's
    last bit to the word valid at demux12's outputs: the worst word of every run), energy_pj_per_bit (the runs'
    energies over their counted words' windows summed, over the bits of those windows summed), sample_offset_ps
    (sampling instant less the eye centre at the sampler input, worst of the four samplers, over every run's
    instants), and the eye at the sampler input (lane_eye_*: the height split by the bit before, as the 1-tap DFE
    sees it, and the raw height and width, over every run's samples together), at one pad delay (the median over
    every run's matched crossings).
 3. (lane) The margin search (lane/margin.py): short runs at vref codes near the model's predicted edges, to find the lowest and
    highest passing vref codes on transistors at the trained delay (a code passes with no error in its judged
    bits). A code's test is MARGIN_RUNS (4) runs, each from the operating point with vref settled at its code and
    the DQ driver held at the far tail's bit (1 before the critical 0 of the low edge, 0 before the critical 1 of
    the high one) through the operating point and every bit before the pattern's enumerated core: the line's DC
    state, an endless run of it, so every decided bit has the model's worst case over its whole memory, far tail
    included. The core ends in the decided bit and its pre-cursor; the four runs put the decided bit on the four
    samplers in turn (sent bits first_decided .. + 3). The divider, released at T_RSTB, is self-correcting; the
    decided bit and the bit before it (its DFE tap's source) must be sampled DIV_CYCLES strobe cycles after the
    reset. A run is judged at the samplers' latches (srlatch q, read READ_AFTER after each sampling instant), each
    decision mapped to its sent bit by the PRBS run's pad delay and checked at the PRBS run's sampling phases; the
    PRBS run first checks that reading against its captured words on every bit (latch_checked_bits).
    First round ROUND_TESTS (4) tests, the predicted edge and the code one inside it at each side; later rounds only for
    an edge not bracketed, one test an edge (ROUND_PER_EDGE); at most MARGIN_BOUND (14) tests a corner. A round's
    tests start together: a test's four runs in one ngspice process, one after another (its set-up once,
    margin.multi_run_body), or, with fewer tests than jobs, split over the jobs (margin.run_chunks). Figures:
    model_error_pct, the larger of the two edges' errors (model less transistors at the lowest and at the highest
    passing vref, mV: model_error_low_mv, model_error_high_mv) over the transistors' margin (margin_tr_mv); the
    same for the memoryless model (model_error_ideal_*); the span's error beside them (model_error_span_pct);
    margin_tests, margin_runs, margin_cpu_s; each tested code as margin_{low|high}_c{code}_pass (1 or 0) with its
    vref.
 4. (development only: --hmargin, make hmargin; the signed bench runs none of it) The horizontal check: the passing
    delay codes at the trained vref, transistors against the model's race-aware map (the project's own figures, no
    row reads them): runs like the margin runs at the trained vref and a delay code each, holding the model's
    worst-case pattern at that delay that binds nearer the trained vref, the same search (at most H_BOUND (4) tests
    or --h-bound), the PRBS runs' sampling phases moved by the model's delay difference. Figures hmargin_*.

A failed simulation, a missing or garbled waveform file, a capture that never locks, or a figure that can't be
measured exits non-zero with a message on stderr; no figure that can't be measured is printed.

Development only (refused when $SIGNOFF_DIR is set): --standin CELL,... (behavioural models of spice/standin/),
--codes (codes instead of the model stage, with --edges, --margin-mv and --aperture-ps for what the stage would
give), --stage-record (a model stage's record in place of the stage), --header, --netlist, --dir, --jobs, --bits N
(N bits counted over the PRBS runs: `make long-lane`), --prbs-runs K (K PRBS runs, default 3), --prbs-only (no
margin search), --hmargin with --h-bound (the horizontal check in place of the margin search) and the margin map's
--map-* flags.
"""


class LaneError(Exception):
    """The lane can't run or can't measure a figure: the bench exits non-zero with this message."""
