# Design notes: failures met, with cause and fix

Each entry is a failure met while building Igmara: what went wrong, its cause and its fix. The blocks' own design
records (topology, figures, what was run) are in docs/notes/: fixture.md (channel, DRAM driver, pads, link),
sampler.md (sampler, srlatch), strobe.md (dqs_rx, dly_line), div4ph_clkbuf.md (div4ph, clkbuf), odt_vref_demux.md
(odt, vref_ladder, demux12), model.md (the peak-distortion model and its fit), logic.md (the SystemVerilog and its
bench) and lane.md (the lane script).

## Lane and its stand-ins

- **Stand-in sampler diverged.** The behavioural sampler's delayed clock (for its 30 ps aperture) was a B-source
  current of the wrong sign into a capacitor: positive feedback, the node grew to 1e290 V and the lane stopped at
  21 ns with "timestep too small" reported at an unrelated source. Fix: an RC delay fed from a buffered copy of the
  clock.
- **Stand-in operating point failed.** The behavioural latches' state nodes had only a capacitor and a gated current
  at DC, so with the gate off the node floated and the first operating point did not converge. Fix: 1 Gohm to ground
  on each state node.
- **Edge at time zero.** The first stimulus bit started at t = 0, leaving no room for half an edge before the first
  boundary; the PWL generator refuses that. Fix: every stimulus starts at T0 = 100 ps, and launch times count from
  there.
- **ngspice vectors lost between analyses.** The Vref search kept the pad levels in `let` vectors and printed them
  after a second operating point, when the first plot's vectors were no longer current. Fix: print each figure
  right after its analysis, and unroll the 64-code ladder sweep into one alter-op-print group a code.

## Receiver top and lane integration

- **Unequal clock-buffer loads.** demux12 hangs on ck0 and ck180 only, so with the first top level the four
  clkbufs drove unequal loads and the phase spacings at the sampler pins were off by 6.0 ps at tt and 13.2 ps at ff
  (benches/div4ph.sp). Fix: dummy MOS gate loads on ck90 and ck270 in spice/igmara_rx.sp, 6 x 1.68 um nfet and pfet
  (0.3 ps at tt on the same bench).
- **Strobe delay read modulo a period.** The lane's first delay search measured codes 0 and 63 and interpolated;
  with the transistor strobe path the delay is 1.5 to 2.4 ns at tt (2.0 to 3.2 ns at ss), longer than a strobe
  period, and a delay read as "the latest DQS crossing before the ph0 edge" wraps: code 63 read shorter than code
  0. First fix: four codes (0, 21, 42, 63; each step under one period at ss), each in its own 18 ns run, unwrapped
  as a monotonic line, then the code on the timing centre modulo one UI (capture.code_for_phase). Those runs of
  the full receiver cost the lane about 10 minutes a corner. Now: the four codes stepped in one transient (4 ns a
  code, as benches/strobe_delay.sp), each delay read whole by following one strobe edge through the chain
  (capture.trace_edge), then the interpolated code and its two neighbours in a second stepped run.
- **Runt strobe pulse after a static start.** From a static start the channel shortens the first strobe pulses
  (about 300 ps at the divider's input at ss), and one of them left div4ph's ring with ph0 rising once and ph90
  never (found on the strobe_delay bench with rstb released at 1 ns; docs/notes/strobe.md). Fix for this cut: the
  lane and the bench release rstb after the first pulses (6 ns and 5 ns). Later fixed in the divider itself: div4ph is now
  self-correcting (next section); the reset is still released after the first pulses.
- **A route counted twice, a route not counted.** The vref route was estimated both inside vref_ladder (20 fF) and
  at the level above (25 fF); the dqs_rx-to-dly_line route had no estimate anywhere. Cause: cell estimates written
  before the level above existed, and routes between cells never listed in one place. Fix: every route between
  cells lives in spice/igmara_rx.sp's list (Cw_vref once, Cw_dqsck 5 fF added; docs/notes/odt_vref_demux.md,
  docs/notes/strobe.md).
- **A cell comment out of step with its circuit.** srlatch's comment claimed equal q/qb loads (the route estimate sat
  on q only) and quoted delays of the first cut. Fix: qb balanced with Cw_qb, the latch's delays printed by
  benches/demux12.sp and quoted from that run (docs/notes/sampler.md, "srlatch balanced").

## Repairs of the first lane's review, the model and the logic

Each entry is written out with its figures in the block's record (docs/notes/); here the failure and its fix.

- **div4ph locked up on a delay-code change.** Runt strobe pulses from a code change while the strobe runs left the
  dual-rail Johnson ring in 0000 or 1111, which it never left. Fix: each flip-flop's data input is its predecessor
  corrected by the other rail (a NAND into A0/B0, a NOR into A1/B1), so any state reaches the legal ring within two
  clock edges; the gates read each master node and a clean inverted copy of it (reading q cost 7.8 ps of spacing
  error, reading the master's own complement 48.8 ps). benches/div4ph_codestep.sp shows every one of the 16 start
  states back in order within 3 strobe cycles, and a code change back in order within 5 (ss); but it now also checks
  each phase's identity, and the sweep over the instant of the change (make div4ph-codestep) finds that a fall of the
  code from 63 to 0 at ss leaves the phases slipped by 180 degrees at 9 of 16 instants: the pulses in the line come
  out compressed to about 290 ps, which the divider does not follow at ss. Open (div4ph_clkbuf.md).
- **Duty error reached ph90 and ph270 unseen.** dly_line's nfet-only switched loads loaded rising and falling edges
  differently (46.1 % duty at ss, code 63; 29.6 ps of phase error). Fix: transmission-gate switched MIM units, 32
  inverters with at most two units a node; benches/strobe_delay.sp now measures all four clock pins and prints
  phase_error_ps (10 ps at ss, 14.4 ps at ff, now set by dqs_rx's own duty cycle) (strobe.md).
- **Calibration in a state the product never is in.** With cal high the DFE still steered. Fix: the steering gates
  come from NOR2(dfep, cal) and NOR2(dfen, cal), so with cal high both halves conduct equally; a series
  transmission gate cost 50 to 75 ps of the race and a source switch cut the tap from 28.5 to 7.7 mV; the base
  limiter was widened (0.42 to 0.6 um) because the NOR gates made tap 0 negative at ss (sampler.md).
- **Vref range too narrow, then kickback.** The ladder now spans 5.2 to 60 % of VDDQ in 63 steps of 0.87 %; with
  the four real samplers clocking on it, the first widened ladder (1.8 pF, 29.6 kohm) showed 4 to 6 mV of kickback,
  about a step. Fix: 115 units of res_high_po_5p73 (14.9 kohm) and 7.2 pF of MIM decap: about 1 mV peak to peak
  (odt_vref_demux.md).
- **Model fit too slow for CI.** The fit first ran benches/vref_ladder.sp (a 900 ns clocked transient, about 22 CPU
  minutes) and benches/strobe_delay.sp (391 ns, about 11) at every corner, twice (benches model and lane). Fix:
  benches/model_vref.sp (the ladder at DC, 12 s), benches/model_strobe.sp (then 20 of the 64 codes in one 127 ns
  transient, the other codes composed group by group; now 8 codes in 44.5 ns with four taps of the line timed, docs/notes/strobe.md) and benches/model_trim.sp at twelve of the 32 codes (the
  others composed from the trim bits' weights, within 0.84 mV at tt). Composing the strobe delay from the code bits'
  single weights was tried first and failed: the higher bits' loads slow the edges and the lower bits then add more
  delay, so the sum fell up to 141 ps short at ss; groups of four codes shaped like the first came within 3.0 ps.
- **The direct tap's race costs nothing at 2 Gb/s here.** The model charges it per pattern, and the race-aware and
  memoryless eyes come out equal at every corner: the tap reaches 50 % 216 to 317 ps after the deciding clock edge,
  and the next sampler takes its bit about 580 ps after it; a late tap needs an overdrive under about 1 nV at tt.
  This is a finding, not a failure; the model's tests show it charging the race when the tap is late (model.md).
- **Logic: FIFO too shallow, stale map entries, slow checker in Icarus.** The word FIFO overflowed at four entries
  (now eight), a column with no pass kept the previous column's run (now written 0), and a loop-written PRBS7
  checker cost 190 us of Icarus time a cycle (single expressions: 40 us) (logic.md).
- **Lane tolerances.** reltol 2e-3 gave 7 wrong bits of 72, and every setting that let the step grow past 10 ps
  moved the sampler clocks by 7 to 11 ps; the lane keeps its steps and saves with device bypass, looser absolute
  tolerances and only the written vectors (about a quarter less CPU a bit, not the one CPU-second aimed at) (lane.md).

- **A figure's line cut in two by an ngspice note.** In the first CI run of the model stage, benches/model_vref.sp at
  tt and ss printed "vref_c26_mvNote: vcb2: dc value used for op instead of transient time=0 value.": the lane's
  Runner sent ngspice's stdout and stderr to one file, and the unbuffered note on stderr landed inside a buffered
  stdout line, so the fit found no vref_c26_mv and stopped (as it must; ff, whose output differs in length, passed).
  Fix: stdout and stderr to files of their own (run.log, run.err), both read and both scanned for errors.

## The drawn sampler and the routed logic

- **The extracted sampler too slow for its race row, and its DFE tap a charge (fixed).** layout/sampler.tcl's
  first two floorplans (rows with routing channels) put 14 then 9 fF of wiring on each integrating node, 9 then
  7 fF on each latch node and 16.5 then 8.7 fF on td: the extraction decided 433.5 then 372.2 ps after the clock
  at ss (253.7 ps on the schematic) and its DFE tap was about three times the schematic's, so bench sampler_race
  found no threshold. Two causes: the DFE's tap was charge on td, not a current (the steering devices near
  threshold, td holding its charge between evaluations: about 5 mV of tap a fF of wiring on dip/din_ and td),
  and the sparse layout. Fixes: the DFE as seven pfet units a side straight from the tail into dip/din_, each
  bit's gate an OAI21 of its code bit and the feedback, with a pair of 12 um so that one short unit (L 0.5) is a
  step of about 18 mV (docs/notes/sampler.md, failures 14 to 17: long units' channel charge works against their
  current, and a series code switch brings td's charge back); the layout drawn again as one compact hand-painted
  cell of 861.8 um2 (ABBA pair on MT's diffusion, 3.9 fF on dip, 2.2 fF on xp, MOS decoupling under the rails;
  docs/notes/layout.md, "Attempt 3", with each DRC and LVS failure met). The extraction now meets the row at tt,
  ss and ff (328.7 / 420.4 / 264.0 ps), and signoff/igmara.toml simulates it in the lane and every sampler bench.
- **Ideal capacitors in a drawn cell's schematic.** LVS refuses ideal elements: the sampler's output-route
  estimates (CWP, CWN) moved out of cells/sampler.sch into every deck and spice/igmara_rx.sp (Cw_o*); the CI run
  at cfdd77c gave the same figures as before to the last digit.
- **The logic 4.6 ns short at 125 MHz at the slow corner (first flow run).** Fixed by pipelining in
  prbs7_check, eye_search, train_seq and reg_block (docs/notes/flow.md, failures 1 to 5; docs/notes/logic.md).
- **A reset synchroniser that the top's comment promised and the code lacked.** prbs7_check, train_seq and
  reg_block took rst_n directly; igmara_logic now releases them through two flip-flops on clk. The new placement
  left 0.151 ns of setup missing on the PRBS checker's count sum into eye_search's counter; fixed by a registered
  err_any (docs/notes/flow.md, "Later runs").

## CI

- **strobe_delay timed out on the CI machine.** The CI machine has 2 cores; there the first strobe_delay deck (64
  transients of 11.2 ns, one a code, each from its own operating point) had not finished after its 25 minutes at
  tt, ss or ff, so delay_step, delay_range and delay_monotonic gave no value and CI failed (3253 s in all). On
  this 8-core machine the same deck took 10 to 14 minutes a corner, and the lane about 30 (five full-receiver
  delay runs of 18 ns before its 164 ns run). Fixes: strobe_delay steps the code through 0..63 in one 265 ns
  transient, 4 ns a code (same figures within 0.53 ps a code at tt; docs/notes/strobe.md), about 3 minutes a
  corner, and about 1.5 with the sampler clock loads as their measured pin charge (the steps and range within
  0.1 ps at tt); the lane's delay search steps its codes in two full-receiver transients (25 and 21 ns); and every
  simulation uses ngspice's KLU solver (50 s against 71 s for a 16 ns transient of the full receiver at 7bf84ef, 2026-12-19,
  same answers; docs/notes/strobe.md). The lane now takes about 12 minutes a
  corner. The CI check is run with `taskset -c 0,1` (signoff takes its job count from the cores it may use).
- **CI over its bound on two cores (open).** With the model's fit at every corner in benches `model` and `lane`
  and in the model fault, the 20 offset samples of four samplers on the real ladder, and the lane's margin runs, CI
  no longer fits 90 minutes on two cores: the clean-clone run at 80cbad6 on eight cores had taken 60 minutes when
  its lanes were still in their margin runs. Measured costs: the fit about 1300 to 1400 CPU seconds a corner (the
  DFE taps of benches/sampler_dfe.sp about 10 CPU minutes of it, 72 bisection transients of the four-sampler
  array), one offset sample several CPU minutes, the lane's PRBS run about 2 CPU seconds a bit. Not yet done: a fit
  deck for the DFE taps with windows predicted from the previous code (about a third fewer transients), the trim
  sweep of benches/sampler_offset.sp as one transient, and fewer margin runs where the model's edges hold.
- **CI's CPU time, second pass (2026-12-19 afternoon).** Done: the fit's runs are kept by the hash of what decides
  them (benches/runcache.py) and reused by the other bench at the same corner and by a fault's copy (the ODT fault
  reruns only the two decks that hold the ODT); the DFE taps come from benches/model_taps.sp (four (vref, DFE code)
  pairs a bisection on Thevenin copies of the ladder's output, about 490 CPU s at tt) instead of
  benches/sampler_dfe.sp in the fit; the three sampler benches alter their sources in place of a reset, sampler_dfe
  measures four codes a bisection (401 against 641 CPU s at tt), sampler_race's race transient takes a 5 ps largest
  step (244 against 354 s), and the offset calibration runs up to 8 trim steps a transient (about 330 s a sample,
  about as before: its 11 bisection transients are most of it; about 400 s with the warm-up added since). Measured
  on this machine: the three-corner `signoff sim signoff/igmara.toml lane` at ba62e44 took 41 minutes of wall time
  and 209 CPU minutes (8 margin runs a corner, about 290 CPU s each, were more than half of it). The whole CI is
  well over 90 minutes held to two cores (the sum of its parts is over 300 CPU minutes: the 20 offset samples about
  130, the lanes' margin runs 60 to 120); see the README for the run's time and CPU time. Not done: margin runs with
  one copy of the worst-case pattern on the model's worst sampler in place of four (about half a run's length), and
  fewer offset bisection steps (which would change that bench's method).

- **CI's CPU time, third pass (2026-12-19 evening; the two-core bound still not met).** Measured costs that set
  the floor, from runs on this machine on the evening of 2026-12-19 (commits up to 21b0f91): a sample of sampler_offset 190 to 250 CPU s (was 250 to
  400), the lane's PRBS run 603 CPU s at tt (1.95 CPU s a bit time), a margin run with four copies of the
  worst-case block about 290 CPU s, the fit 781 CPU s at tt (model_taps 389, model_strobe 179, model_trim 92,
  model_pulse 78), strobe_delay 318 CPU s at tt. Done: sampler_offset's raw offsets by a 5 mV bracket (4
  bisection steps over +-40 mV; raw_mv is no row) and its trim-search runs cut once every latch holds a 0 (17 to 19
  % fewer time points, residuals and trims unchanged on three samples: docs/notes/sampler.md); the margin search
  at most two codes an edge a round (6 runs where the model's low edge lies 2 codes off, not 8); the circuit fault
  moved from the sampler's DFE polarity (sampler_dfe at three corners, about 20 CPU minutes) to the delay line's
  code bits (delay_step at ss alone, one strobe_delay run). Tried and not kept: one copy of the worst-case block on
  the model's worst sampler (half a margin run; it measured that sampler's margin, not the lane's:
  docs/notes/lane.md) and device bypass in sampler_offset (moved thresholds by a bracket). Analysis: the rows that
  the specification holds at every corner on the whole transistor lane (PRBS7, at least 254 bits, and the
  transistor margin for model_agreement), the 20 mismatch samples of the four-sampler array, the model's fit at
  three corners and the sampler benches cost about 300 CPU minutes at the present cost of a time point (about 5 to
  6 ms of BSIM4 evaluation a Newton iteration for the array, about 30 ms a time point for the lane, set by the
  strobe path's 10 ps step: docs/notes/lane.md, run-time settings), that is at least 150 minutes held to two
  cores against the 90 of the bound. The clean-clone CI run at cfdd77c (2026-12-20 00:28 to 01:24 UTC, eight cores,
  nothing else running) took 56.4 minutes and 345 CPU minutes, with the flow (about 41 CPU minutes) and the drawn
  sampler's configuration (its race at three corners) added since aabe9db's 458: held to two cores at least 172
  minutes (an estimate from the CPU time; no two-core run was made). Meeting the bound needs about half of what is
  left: for example margin runs judged at the samplers' latches (no demux drain or tail, about a fifth of a run), a
  model whose low edge is right (4 margin runs a corner), fewer bisection steps in the sampler benches, and the
  flow's detailed routing (about 650 s of its 1,024 on three cores) on fewer iterations.

- **The fit's reuse missed the fault's copy.** benches/runcache.py keys a run by the subcircuits that its deck uses;
  xschem writes parameter expressions with spaces in quotes (nrd='0.29 / W'), whose last word was read as an
  unknown subcircuit, which put the whole netlist in every key, so that the ODT fault's copy (one cell changed)
  reused none of the fit's runs (seen in a development copy with the fault's patch at 63306cb). Fix: quoted and
  braced expressions are taken out before a line is read (2aaac74, with a test); the copy now reruns only
  model_pulse.sp and model_levels.sp, the decks that hold the ODT.

- **CI did not end within its time once the lane simulated the extracted sampler (clean-clone CI at f30d4e0,
  2026-12-20).** It was cut off at its 7,200 s while signoff/sampler.toml ran; signoff/igmara.toml had ended
  SIGNOFF FAIL (spec, and the ODT fault, whose row eye_height failed without the fault too). Causes, each measured
  afterwards on this machine: (1) the fit stopped at ss on the extraction (model_trim's code 15 at its window's
  end: fixed in a09eaef, `signoff sim ... model --corner ss` then ran to its end, eye height 165.6 mV); (2) each
  ngspice run of the fit and the lane had a time limit of its own (10 to 30 minutes), which a loaded machine can
  pass (the flow took 40.8 minutes and twice its idle CPU on 3 cores beside 9 to 13 other runs); (3) the CPU: the
  drawn sampler's extraction made the fit about 2,000 to 2,400 CPU s a corner (the race deck 835 to 960 s, the
  taps deck 700 to 830 s), an offset sample 443 s, a race row 950 to 985 s, and the ODT fault reran the fit at
  three corners. Fixes: no run of the lane or the fit has a time limit of its own (the bench's `minutes` is the one
  wall-clock bound); the ODT fault held on bench odt's resistance (10.478 ohm on the slipped netlist); the race
  deck with the ladder's Thevenin network, predicted bisection windows and a fit form of the table's trim end
  alone (fit form 349 CPU s at ss, the row's form 558 s at tt); the taps deck's windows about predicted centres (25
  transients, not 36: about 500 to 600 CPU s); sampler_dfe on the same network (567 against 845 CPU s at tt, the
  same figures to the last digit); sampler_offset's raw offsets on request, its trim run from -15 only when some
  sampler needs it, its residual from +-4.5 mV (200 CPU s a sample at tt, 443 before, every figure the same on
  six samples); the margin search's first round straddling each predicted edge (7 runs, not 10, for the
  extracted tt lane's edges); the two signoff configurations side by side in .ci/run; bench flow's bound 90
  minutes. Afterwards (after the CI run at 391ffd7) the store of kept runs, benches/runcache.py, was removed: in
  that run bench model had taken 8, 6 and 4 of its 8 fit runs from bench lane's at tt, ss and ff, against the rule
  that benches share no runs; every bench now simulates its own fit (about 75 CPU minutes more a CI run).
  Since: the vref ladder's Thevenin network, the clock phases and the latches, once written out alike in
  benches/sampler_race.sp, benches/sampler_dfe.sp and (with an ideal decap) benches/model_taps.sp, are one include,
  fixture/sampler_array.sp; sampler_dfe at tt and sampler_race at ss print every figure as before to the last digit
  (docs/notes/sampler.md, "The samplers' array as one fixture").

- **CI's CPU time, fourth pass (2026-12-20 evening; the two-core bound still not met).** Aims: the fit at most
  about 200 CPU s a corner (it runs six times a CI run: benches `model` and `lane` at three corners), the offset
  samples, the flow. Done: the fit's strobe deck measures 8 codes in a 44.5 ns transient, with four taps of the
  delay line timed, and composes the other 56 from the bits' weights and their runs' junctions (55 against 204
  CPU s at tt, within 1.41 / 1.35 / 2.05 ps of strobe_delay's 64 codes at tt / ss / ff: docs/notes/strobe.md);
  the offset calibration and the residual in one transient a sample, steered while it runs (about 94 CPU s a
  sample at tt without the raw offsets and 152 with them, against 246: docs/notes/sampler.md); the whole fit at tt
  1,032 CPU s in the make model-params run of the merged tree (1,393 to 1,672 before). Tried and not kept:
  thresholds from one transient with a slow ramp on the input (model_trim, a scratch deck at tt): a clocked sampler
  decides once a clock, so a ramp of step d over a window W needs W/d evaluations where a bisection needs log2(W/d)
  short transients; at the decks' resolutions (0.47 mV for model_taps, 0.1 mV for model_trim) that is several
  times the CPU (model_taps about 5,900 CPU s against 641, model_trim about 1,400 against 262; docs/notes/model.md).
  The same holds for sampler_dfe (windows of +-150 mV) and for the offset samples' residual (a threshold tested at
  most every second interval); the offset deck takes ramps only where a bracket lies next to one already found.
  Left: the fit's taps (about 500 to 640 CPU s), race (about 350) and trim (about 260) decks, the lanes' margin
  runs (7 a corner, about 370 CPU s each at tt) and PRBS runs (about 1,100 CPU s at tt), the flow's detailed
  route.

- **strobe_delay passed its bound under CI's load (clean-clone CI at 6ff6c79, 2026-12-20).** spec ended ERROR, 29
  of 31: delay_range (ff) and delay_monotonic (tt) gave no value, "ngspice had not finished after 25 minutes". The
  deck is one 391 ns transient of about 700 CPU s (12 minutes on a machine with six to eight other runs); this CI ran
  it while the three lanes, the three model fits and the flow loaded the eight cores to 10 to 25, so a run got about
  a third of a core. Every other row was met (the lanes 0 errors in 264 bits at each corner, model_agreement 19.54 %
  at ff). Fix: each deck bench's `minutes` about six times its loaded CPU time (strobe_delay and sampler_dfe 75,
  sampler_race 90, logic 30; signoff/igmara.toml); not yet run in a CI.
- **CI's CPU time, fifth pass (2026-12-21; the far tail's costs).** Charging the channel's far tail made the fit and
  the margin runs dearer: the pulse deck runs 136.7 ns for its 240 UI window (about 900 CPU s at tt against 78),
  the race deck runs after the others at the vref code predicted for the training (the fit 2,096 CPU s at tt, make
  model-params at a6dd095), and a margin run holds 80 UI of the model's worst case before each of its four decided
  bits (299 or 309 bit times, 1,054 to 1,346 CPU s at tt against about 290; lane at 4121284). Cut against that: the
  margin search's first round is the predicted edge and the code inside it, 4 runs where each transistor edge lies
  one code inside the model's (6 with the round before; bound 14 runs), and the horizontal check (up to 8 runs of the
  same cost) runs at tt only (signoff/pending `hmargin_ss_ff`). The bench bounds follow: lane 360 minutes, model
  180. Not tried yet: the pulse's far part from a run with the samplers' clocks held (the clocks' kickback is
  periodic and taken out by the baseline; the far tail is the channel's slow response), which would let the
  transient take long steps over the tail; whether the held samplers load dq as the clocked ones do is not known.

- **CI did not end within the landing machine's 7,200 s (the landing CI of b8d0f43, 2026-12-21).** It was cut off
  in signoff/igmara.toml's spec step, after `make test` and the lock check. Cause: the fifth pass's costs (the fit's
  136.7 ns pulse deck at every corner in benches `model` and `lane`, margin runs of 309 bit times, the horizontal
  check's runs of the same cost at tt); the clean-clone CI at 65ebc31 on this 8-core machine had not ended after two
  hours either. Fixes (the sixth pass, below).
- **CI's CPU time, sixth pass (2026-12-21).** Done: each margin test (a vref code, or a delay code of the horizontal
  check) is four short runs from the operating point in place of one run of four 85-bit copies, judged at the
  samplers' latches in place of the words, rstb as early as two strobe cycles at the pads allow and no idle bits:
  18 to 21 bit times a run, 303 to 322 CPU s a test at tt against 1,054 to 1,346 (docs/notes/lane.md, "Margin
  search"); the fit's pulse from two decks, the whole receiver input to 20 UI (26.7 ns) and the DQ link alone with
  the samplers' clocks held to 240 UI, stitched at 15 UI with a bound on their difference over the overlap, and
  model_trim's bisections one to two steps shorter (0.18 to 0.19 mV brackets): the fit 1,361 CPU s at tt against
  2,096 (make model-params at 8937640; docs/notes/model.md). The clean-clone CI at 4b9eeb7 with both (2026-12-21,
  eight cores, development jobs beside it for its first hour): SIGNOFF PASS on both configurations, 114.7 minutes and
  41,390 CPU s; the tt lane, the longest chain, 93 minutes of it (its fit 47 minutes of wall time on the machine
  loaded to about 25, then the PRBS run, the margin tests and 8 horizontal-check tests), then the faults' 473 s.
  After it: the flow's pin access once and no report_metrics (3,998 against 5,388 CPU s held to two cores;
  docs/notes/flow.md), the logic bench in four simulations at once (471.6 against 790.8 s; docs/notes/logic.md),
  and the horizontal check's first round alone (H_BOUND 4: its second round bracketed neither edge and held the tt
  lane about 10 minutes). Not run in a CI together.

- **CI's CPU time, seventh pass (2026-12-21 evening).** Aims: a clean-clone CI within 30 minutes on eight cores and
  200 CPU minutes, its memory at most 16 GB, with no check weakened; and a circuit fault on a row of the model. Each
  lever measured on its own (the runs named in each block's notes), then the whole CI at 3c90136 (the README's CI
  table). Done:
  - the fit's decks in runs side by side: model_trim's two signs and the race deck's fit form's two signs, and
    model_taps with an alter in place of a reset a step; every parameter the same to the last digit at ss and tt
    (the race deck's two signs against its one run at tt, ss and ff), the fit's wall time 659 against 1,186 s at tt
    and 720 against 1,051 s at ss, its CPU the same (1,223 against 1,404 and 1,181 against 1,179 CPU s; other runs
    beside each) (docs/notes/model.md, "The fit's decks in runs side by side"). The taps deck split in two as well
    (470 to 568 s of wall time a fit) moved second trials of its sets 3 and 4 by 1 to 3 brackets and tt's trained
    delay from 41 to 42: built, switched off;
  - the lane's PRBS run as three runs side by side of one PRBS7 stream (0 errors in 288 bits at tt, latency and
    energy within 0.05 %): 8:05 against 16:37 of wall time, 1,402 against 954 CPU s (each run's 20 ns preamble);
    the margin search one code an edge after its first round and a test's four runs in one ngspice process (its
    set-up once: 305 against 366 CPU s a test, the same waveform files): 5 tests, 1,281 CPU s at tt against 6 tests
    and about 2,200; the horizontal check's latch read fixed and the check moved out of bench lane to `make
    hmargin`, where it measured its edges (docs/notes/lane.md, "Three PRBS runs, one process a test, one code an
    edge");
  - one pool of ngspice slots for every run of benches `model` and `lane` on the machine (lane/slots.py, as many
    as the cores): six such benches had started up to 23 ngspice runs on eight cores, which cost memory and the CPU
    time that runs lose to each other in the caches (the same fit 927 to 1,030 CPU s on a machine at a moderate
    load, 1,657 to 1,821 under CI's full load);
  - bench flow with OMP_WAIT_POLICY=PASSIVE (global placement 46.9 against 120.7 CPU s on a loaded machine, the
    same ODB) on up to eight threads: held to two it took 61.6 minutes of wall time on two shared cores
    (docs/notes/flow.md, "Threads, OpenMP's wait and the antenna margin");
  - the logic bench's four shares of its cocotb tests the same on every machine (at most the cores at once), and
    no time limit of its own on the reset test;
  - .ci/run prints its wall time, bash's CPU time of what it waited for, the CPU seconds by bench and corner sampled
    from its processes (.ci/cpu_by_bench.py) and the machine's memory peak.
  Tried and not kept: sampler_offset's trim search stopped once the logic's rule decides and a galloping raw-offset
  search (115 against 152 CPU s a sample) moved residuals by up to 2.25 mV at equal trims, through vref's state,
  which the phases' lengths set: built, switched off (signoff/pending `sampler_offset_timeline`); the flow's
  antenna margin at 50 % (one net still left to repair, 66 jumpers and 50 diodes more). The clean-clone CI at 3c90136
  (2026-12-21, this machine with nothing else running): 99.5 minutes and 38,557 CPU s, memory peak 16.87 GB; spec
  PASS with every row's figure as at b02e846 but the lane's bits (288 a corner), latency (3.3152 ns at ss) and energy
  (3.0908 pJ/bit at tt), which the three PRBS runs move; the goals not met (signoff/pending `ci_time`, with the run's
  parts). What it shows: under CI's full load a fit costs 1,439 to 1,622 CPU s (1,068 on three quiet cores), nine fits
  with the ODT fault on eye_height; the three PRBS runs 1,475 to 1,584 CPU s a corner; the flow, last in signoff's
  queue behind the deck benches, ran alone for its last 13.8 minutes; the ODT fault's three model benches ran two and
  then one on its share of signoff's jobs (8 // 3 faults = 2), 22.3 minutes. Left for the next pass: the fit's CPU
  (its taps deck about 500 to 600 CPU s, its race deck's two signs about 350), the order in which the flow starts,
  the PRBS runs' preamble (three runs cost 47 % more CPU than one), and the slots pool's order (a first-come order,
  not a queue: bench model at tt waited about 15 minutes for its first run). A read of the change found two forms built and switched off that the product still carries: model/fit.py's TAPS_SPLIT (False; with taps_figures, TAPS_PARTS and their stand-in tests) and sampler_offset.sp's --at trimfast=1 / rawfast=1; the fit's switch is a candidate to remove with its tests (a fit input: make model-params after it), not done in this pass.
- **The ODT fault on eye_height was not caught (the clean-clone CI at 3c90136, 2026-12-21).** Cause: on the slipped
  circuit (about 10 ohm of termination) the fit at ss stopped on its pulse's DC balance, the swing less the pulse's
  cursors and far tail 1.37 to 4.96 mV of a 105.93 mV swing, beyond its 3 % (model/fit.py PULSE_DC_TOL); so bench
  model gave no eye at ss, the row eye_height had no value there, and signoff counted no catch ("a crash is no
  catch"), although the eye was 39.66 mV at tt and 26.77 mV at ff. The development run before it had been at tt
  alone. Fix: the fault back on odt_resistance (bench odt on a patched copy: 10.4778 ohm), as it stood at b02e846;
  the model row's fault stays open (signoff/pending `fault_model_row`). The fit's 3 % is not loosened for it.
- **The ODT fault held on odt_resistance, which no model row reads (open since f30d4e0).** The specification wants
  one of the two circuit faults to move a row of the model; odt_leg_count had been moved from eye_height to bench
  odt's resistance to save three fits a CI run, and signoff/pending did not say so. Tried: held on eye_height again
  (on a patched copy of 1f5820c bench model at tt gave 39.66 mV against the row's 60), which failed at ss (the item
  above). Now in signoff/pending as `fault_model_row`.

## The long sweeps' scripts (2026-12-21)

- **make long-lane could not start.** sweeps/long_lane.sh named the interpreter twice (`.venv/bin/python python -m
  lane`), so the lane's command was a file named python. Cause: the command was edited when the lane became a
  package, and the sweep had not run since. Fix: `.venv/bin/python -m lane lane` (fe0635c); the sweep then ran
  (docs/sweeps/long_lane_tt.txt).
- **make model-params stopped on a fresh checkout** ("layout of sampler: there is no file
  build/layout/sampler.gds"). Cause: the targets that simulate the drawn sampler depended on the netlists only,
  while signoff/igmara.toml names the sampler's layout. Fix: bench, model, lane, long-lane, offset-corners,
  strobe-corners, margin-map, signoff, model-params and test build the layout first.
- **The horizontal check's latch read past its record's end** (the clean-clone CI at b02e846): docs/notes/lane.md,
  "Design failures met"; the fix is written there and not made yet.

## Documents (2026-12-22)

- **The logic notes' Vref settling figures were the first-cut ladder's.** The logic notes' "Settling:" sentence gave
  the one-code step, the 63 -> 0 return and the 0 -> 63 step of the first-cut ladder (837defe). When the ladder was
  widened (9122f36) its design notes and the datasheet took the new figures, and the logic notes kept the old ones.
  The logic's default waits (settle_v 128 ns, settle_d 416 ns) cover the new figures, but SETTLE is writable, and a
  wait cut to the old figures would read the margin map on a Vref that has not settled. Fix: the sentence gives the
  datasheet's figures.
- **Nothing said that the trained codes depend on the supply.** The strobe path (dqs_rx, dly_line, div4ph, clkbuf) is
  CMOS delay that moves with VDD, and DQ reaches the samplers through no matching delay, so the trained sampling
  instant moves against the data when VDD moves after the training. Bench lane trains and runs at one corner and
  never holds codes across a supply move, and the logic trains only when started. A run of the whole receiver with
  codes trained at tt and then held with VDD and VDDQ 5 % low gave bit errors; that run is not one of the project's
  benches and no record of it is committed. Fix: the datasheet's "Training sequence" says that the codes hold at the
  supply of the training and asks for a retrain after VDD moves. The circuit and the logic are unchanged.

## Attempts at rows not met

- **model_agreement, attempt 1 (CI run at 80cbad6, 2026-12-19).** At tt the margin search's 8 runs all failed (vref
  codes 7 to 10 and 41 to 44; the model passes 8 to 43): the transistor edges lie 3 or more codes inside the model's on
  both sides. At ss the transistor lane's margin search found
  the low vref edge at code 10 (the model's worst case passes from 8) and not the high one within its bound of 8
  runs: codes 38 to 41 all failed on the model's worst-case patterns, where the model passes up to 40. The model is
  optimistic there by at least 2 codes below and 3 above (about 25 mV of its 158.6 mV). Likely causes, not yet
  checked: the decision-dependent kickback on vref (about 1 mV peak to peak on benches/vref_ladder.sp), the pulse's
  tail beyond 17 UI (about 15 mV in sum at tt), and the trim and aperture decks' DFE inputs held low (with the
  NOR-gated steering that turns the DFE current off, which the running lane never does). Next: those three into the
  model, then a wider search bound.
- **model_agreement, attempt 2 (development lanes, 2026-12-19 afternoon; met).** Read bit by bit from the margin
  runs (the transistor dq at each sampler's instant, its decision, the model's sample of the same bit), five causes
  were found and each measured, then fixed in the model or the bench (docs/notes/model.md, failures 9 to 12): the
  sampler's tap grows with its input common mode, vref (tt, code 3: 23.6 mV at vref code 10, 58.9 at 28, 91.1 at
  41); benches/sampler_dfe.sp read each threshold after a 1 at a sampler's first evaluation (taps about 20 %
  low); the DFE current shifts the thresholds' mid-point by about a tenth of the tap, per code; the lane's DQS
  started from one line high and one low, and the channel's tail held the pads' duty off 50 % (the lane's clock
  pins 9 ps off the model's either way); the pulse's tail beyond its 17 UI (15.9 mV at tt). A sixth suspect, the
  driver's departure from superposition, was measured (a pair of 1s less two lone 1s: at most 2.9 mV) and left
  out. Three-corner development lanes (`signoff sim signoff/igmara.toml lane --corner C` at 63306cb, each corner
  in its own worktree, schematic; before the far tail went into the model): model_error_pct 7.21 % at tt
  (transistors 12..40, 146.00 mV; the model 10..40, 156.52 mV), 7.52 % at ss (12..39, 133.68 mV against 143.74 mV)
  and 12.00 % at ff (15..40, 136.95 mV against 153.39 mV), 8 margin runs each, PRBS7 0 errors in 264 bits at each
  corner. The far tail is not in the model as committed: charged by peak distortion (every far bit a 1) it put the
  model's codes on those runs' parameters at 13..40, 12..39 and 16..40, but the logic bench's nominal training then
  found its measured map up to 4 codes wider than the model's at the low edge (the training's PRBS7 holds about
  half the tail; the case's tolerance is 3 codes), so it was taken out again, and the model's low edge stays about
  2 codes (tt, ss) to 3 (ff) below the transistors'. Next: the far tail charged for the patterns that a map is
  measured on (PRBS7's density) beside the worst case. The CI run that the README names gives the figures of the
  model as committed. (Since then the far tail is in the model, the pulse's window 240 UI and the rest extrapolated,
  and the logic bench compares its map with the worst case one-sided: docs/notes/model.md failure 12.)
- **sample_offset_ps, attempt 1 (analysis of the saved lane runs, 2026-12-21; not met, no change landed).** The
  figure is -22.66 / -40.57 / -67.21 ps at tt / ss / ff (signoff sim runs of bench lane saved in the main checkout,
  2026-12-20). Each corner's figure was split into four parts (docs/notes/lane.md, "The sampling instant at each
  corner"): the training's choice of code against the model's own eye (-16.8 / -15.4 / -63.7 ps, sampler 0), the
  eye after the DFE against the crossings' eye that the figure takes (-11.5 / -20.1 / -12.8), the strobe path in
  the lane against its fit (+6.0 / +0.5 / +7.4, measured on each run's deck rerun to 50 ns with the DQS pads
  saved) and the eye's time frame (+1.6 / +0.4 / +2.7); they add up to the figures within 2 ps. The aperture
  cancels (the lane adds the model's). At ff the centre rule's run of delay codes is cut at code 63: the 64 codes
  span 592 ps there (1.18 UI), and the map holds no whole eye. Estimated for other rules (the figure moved by the
  strobe fit's steps): columns at least half the tallest's height, +13.2 / -25.1 / -27.1 ps on the logic's maps
  (codes 42 / 23 / 49) and +13.2 / -8.7 / -19.0 on the model's (42 / 24 / 50); the closed band's middle plus half
  a UI on the model's delays, -7.1 / -25.1 / -6.7 (41 / 23 / 51). The codes within 20 ps are 41..42, 24..25 and
  50..52. Next: a delay range of at least 2 UI at ff, or a centre rule with a time scale from outside the map; and
  one definition of the eye's centre for the training and the figure (the DFE's part alone is -20 ps at ss).
- **sample_offset_ps, attempt 2 (the training's centre from the columns at least half the tallest column's
  height, rtl/eye_search.sv; the lanes of the clean-clone CI at 65ebc31, 2026-12-21; not met at ff).** Trained
  delay codes 42 / 24 / 49 at tt / ss / ff (40 / 22 / 45 before); the figure +13.88 / -7.43 / -28.34 ps (samplers
  +7.12 .. +13.88, -7.43 .. -0.96, -28.34 .. -16.29), against the estimates of attempt 1 for this rule on the
  logic's maps, +13.2 / -25.1 / -27.1. tt and ss are within 20 ps; ff is 8 ps out, as attempt 1 expected: its
  map holds no whole eye within the 64 codes. Next: a delay range of at least 2 UI at ff, or a centre rule with a
  time scale from outside the map (the UI in delay codes, from the strobe path's characterisation).
  model as committed.
- **logic_failures, attempt 1 (`signoff sim signoff/igmara.toml logic --corner tt -j 2`, rtl/ as at c38f9f6,
  2026-12-21; best figure 1 case of 38).** The nominal training now draws the model's noise (noise_vrms 0.18 mV) and
  jitter (jitter_rms_s 5 ps) from a fixed-seed generator, as the logic's bench asks. The training ends done with the
  model's trims (18 x 4), codes 26 / 42, slip 8 and 0 PRBS7 errors in 52 400 bits after it; the logic's map equals
  the bench's own noisy decisions at every point (exact). The one miss is the map against the model's noiseless
  worst-case margin_map: 18 of its 1510 passing points, all at the eye's edges (e.g. vref 11 at delay 53, 12 at
  15, 15 at 16 and 54), fail in the logic's map (1559 passes), where the comparison asks that every worst-case pass
  also pass. A point on the worst case's edge has next to no margin, so the model's own noise fails it on some of
  its 512 bits. Not eased here: the comparison (MAP_TOL and compare_to_worst_case) is being reworked with the
  model's far tail; the case stays in as the bench's listed miss. Next: that comparison with a noise allowance
  taken from the model's stated noise and jitter (or the worst case computed with them), then this case again.
  Met since: the noiseless worst case is eroded by 6 sigma of the drawn jitter and noise (rtl/bench/measure.py
  erode: a point stays a pass only when every delay code within 30 ps and every vref within 1.1 mV passes too;
  a 6-sigma excursion has a chance of 2e-9 a bit against the raster's 2.1 million bits) before the noisy map must
  cover it. `signoff sim signoff/igmara.toml logic --corner tt -j 1` on the merged tree (model/params/tt.json as
  at 2bba058), 2026-12-21: failures 0, cases 38, unknown_outputs 0.
- **setup_slack_slow, attempt 1 (`signoff sim signoff/igmara.toml flow --corner tt -j 2`, rtl/ at c38f9f6, flow/
  at 591ba61, 2026-12-21; best figure -0.0461 ns, met at 0.1144 ns before the registered APB read word).** With
  prdata, pready and pslverr from flip-flops (one wait state), the read word's flip-flops take the address decode
  of the error test and its 32-bit select in the same cycle: paddr_q[4] to prdata[15], 7.6 ns of path, -0.046 ns
  (the one violating endpoint). Every other figure met (hold 0.3309 / 0.1066 ns, fast setup 2.2135 ns, 0 route and
  0 antenna violations, check_setup clean at both corners). Next: the error test's address part registered at the
  setup phase's end (docs/notes/flow.md, "Run after the registered APB read word").
  Met since (attempt 2): with that decode registered (rtl/ at 53b40fe), `signoff sim signoff/igmara.toml flow
  --corner tt -j 3` on three cores, 2026-12-21: setup slack slow 0.0022 ns, hold 0.3497 / 0.1016 ns, fast setup
  2.1542 ns, 0 route and 0 antenna violations. The worst path is then in wclk (4 ns): the read pointer's Gray
  compare (the FIFO's full flag) through the pair's write enable to the memory's 16 enables. For margin, the full
  flag is taken into a flip-flop in the cycle before each pair's write (rx_gearbox w_full_q, conservative when the
  read pointer moves meanwhile); that version is run through the flow by the next CI, not before.
