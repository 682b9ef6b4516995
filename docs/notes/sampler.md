# Sampler: design notes

Cells `sampler` (cells/sampler.sch/.sym) and `srlatch` (cells/srlatch.sch/.sym), both drawn by hand in xschem.
Benches: benches/sampler_offset.sp, benches/sampler_dfe.sp, benches/sampler_race.sp (signoff benches of the same
names, cells sampler, vref_ladder, clkbuf, srlatch). All figures here are from the schematic (transistors,
estimated wire loads), not from an extracted layout.

## Topology

- Input switches: nfet pass devices (the signal is 0..0.35 V, where an nfet passes and a pfet would not).
  cal low: din <- dq (MS1, gate calb); cal high: din <- vref (MS2). The pair's other gate takes vref through
  an always-on copy (MS3) so that both gates see the same series resistance and junctions.
- Stage 1: clkb-gated pfet tail (MT), PMOS pair (M1 on din, M2 on vref), integrating nodes dip/din_ reset to
  vss by nfets on clkb. Evaluates while clk is high (clkb low).
- Stage 2: nfets MI1/MI2 driven by dip/din_ under a cross-coupled latch (MN1/MN2, MP1/MP2), X nodes precharged
  high by pfets on clk; output inverters (outp = not xn, outn = not xp): both outputs low in reset.
- DFE (since commit 313683e; the earlier form, limiters into a node td and one steering pair, is failure 14
  below): seven equal pfet units a side from the stage-1 tail straight into the integrating node (MDA[6:0] into
  dip, MDB[6:0] into din_, W 0.42 L 0.5), binary-weighted by their gates (four on ga2, two on ga1, one on ga0;
  gb2..gb0 likewise), each gate an OAI21: ga_k = not(dfe_k and (dfep or cal)), gb_k = not(dfe_k and (dfen or
  cal)). dfep high (previous 1): the code's units push current into dip, the threshold rises. cal high: the
  code's units on both sides, the DFE balanced. Code 0: no unit on (the DFE off, no tap). The tap is the units'
  current against the pair's gm; the tap edge is the OAI's pull-down (the feedback nfet above the code nfet).
- Trim: nfet varactors (gate on dip or din_, source/drain on a control net), binary 1/2/4/8 per side (vector
  instances MCP[14:0], MCN[14:0]). A control net low turns its varactor on (capacitance on that integrating
  node); each control net is driven by an inverter from NOR2(trimb_k, sign), so that every control net has the
  same driver whatever the code.

## Design failures and fixes (in order)

1. Stage 1 with a 1.5 um tail and stage 2 on standard-Vt nfets: decision (clk 50 % to out 50 %, 20 mV) 430 ps
   at ss. The integrating nodes must rise to about 0.85 V before stage 2 moves. Fix: tail 5..8 um (the stage
   is charge-limited, the mean current hardly moves), stage-2 nfets (MI, MN) in nfet_01v8_lvt (-50 ps at ss),
   MI 2 um: 270-280 ps at ss.
2. First trim with pfet varactors (min 0.42 x 0.15 unit): 8.8 mV a step, +-95 mV full scale: too coarse.
   nfet varactors (on only above Vt, the upper part of the integration) give about 1/4 of that.
3. Trim control nets driven by NAND2 gates: +9 mV of offset at code 0 without mismatch. Cause: with the bit
   off, one side's control net was held high by one pfet and the other's by two (depending on the sign), and
   the integrating node's edge bounces a weakly held control net through the varactor's off-state
   capacitance, which changes the capacitance it presents (likely cause; the offset grew with the varactor
   size, 3.4 mV with 0.42 um units, 9 mV with 1.2 um, and vanished without varactors). Fix: each control net driven by an inverter
   (same driver in every state): 0.3 mV at code 0.
4. Trim caps (off-state capacitance) slowed stage 1 (368 ps at ss with 1.2 um units). Unit 0.6 um with a
   wider tail (8 um) and pair (6 um): 272 ps.
5. DFE with 1 um-long limiters: a tap of 4 mV at code 7 (the pair runs at a large overdrive, so its I/gm is
   large); with 0.15 um limiters 96 mV a code. The tap depends steeply on the limiter length; 0.5 um used.
6. DFE with one steering pair a bit: least step 1.0 mV (code 3 -> 4) with steering pairs 0.84/0.84/1.68 um, and
   -3.8 mV with pairs sized to their bits (2/2/4 x 0.42 um): the MSB's larger pair brings more of its own
   source capacitance onto the integrating node, working against its current (likely cause). Without a base
   current the code-0 tap was -6.6 mV (the on steering device loads its side). Fix: one steering pair shared
   by all bits (4 x 0.42 um): code 3 -> 4 2.9 mV; MSB limiter 5 units (not 4): 7.3 mV; an always-on base
   limiter: code-0 tap positive. Final least step 12..17 mV.
7. Slow reset: outputs fell 570 ps after clk fell at ss (0.42 um reset nfets discharging the integrating
   nodes; until then the latch nfets fight the precharge). A clk-gated stage-2 tail did not help (the
   precharge then also has to charge the tail node). Fix: 1 um reset nfets and 0.8 um precharge pfets: about
   330 ps at ss, well inside the 1 ns low half.
8. Tap rise at B's DFE input 110 ps (10-90 %) at ss with an N 0.84 / P 1.68 output inverter; N 1 / P 2.5: 85 ps,
   decide_settle 354 ps at ss.
9. Offset, first 20-sample run (1 um input switches): residual at most 7.8 mV (ss sample 5), a sample whose
   offset in cal mode differed from its offset in normal mode by ~6 mV. Likely cause: the pair's kickback
   through switches of mismatched resistance (MS1 in normal mode, MS2 in cal mode, against MS3); with 2 um
   switches the same seed's raw offset moved by 3.8 mV, so the switches' mismatch does matter. Fix: 2 um switches;
   residual at most 3.8 mV over 60 runs (20 samples at each of tt, ss, ff).
10. Trim step 7 -> 8 was -1.6 mV (code 7: 12.4 mV, code 8: 10.8 mV at tt): the MSB's control net, held by a
   minimum inverter, bounced through its 8 varactors (likely cause, as in 3). Fix: control inverters scaled with the bit weight;
   code 7 14.0 mV, code 8 16.0 mV at tt; 16.3 / 18.8 mV at ss; 13.1 / 15.0 mV at ff.
11. DFE range at ss fell to 93 mV with fixes 9 and 10 (stiffer control nets add off-state load on the
   integrating nodes); limiter length 0.5 -> 0.47 um for margin against the specification's 80 mV limit and layout parasitics.

12. Calibration state: with cal high the DFE still steered (the steering gates took dfep/dfen straight from the
   previous sampler), so every trim absorbed plus or minus half a tap, depending on the neighbour's decision
   during the search. Tried: (a) a transmission gate (cal/calb) in series with each steering gate and an nfet
   pull-down on cal: decide_settle at ss (trims s = -15, the present sampler_race array in scratch runs with
   fixed input levels, 20 mV beyond the transmission-gate version's thresholds in force) 410 ps with N 0.84 / P 1.68, 399 ps with N 0.42 / P 0.84, 421 ps with N 0.42 / P 0.42,
   against 346 ps with no gating: +50..+75 ps (the gate settles through the switch's resistance). (b) a cal
   switch (pfet, W 2) in series between td and the steering pair, with a second, always-balanced pair from td
   taking over in cal: no race cost (345 ps), but the tap at code 2 fell from 28.5 to 7.7 mV at ss and tap0
   went to -4.7 mV at tt (the switch's and the second pair's capacitance on td delays the DFE current; likely
   cause). Fix: NOR2 gates, gda = NOR(dfep, cal), gdb = NOR(dfen, cal), pull-down on the feedback W = 1: the
   tap edge is one nfet pull-down, and the previous sampler's output drives 1.84 um of NOR gate in place of the
   1.68 um steering gates. Cost at ss (same bench, trims -15): decide_settle 326.0 ps against 345.8 ps with no
   gating, that is 20 ps sooner by the row's definition (the NOR output within 5 % of its swing against the
   output inverter's slow last 5 %), while the 50 % crossing of the tap comes 32 ps later (306.1 against
   273.7 ps). With the neighbour in reset both steering devices are now off (not both on); the neighbour's
   decision settles 166 ps (ss) to 280 ps (ff) before this sampler's clock edge (sampler_race), so no decision
   sees that state.
13. With the NOR gates, tap0 at ss was -0.43 mV (tt +2.15 mV): code 0 with a negative tap (the model's budget
   rejects any tap that is not positive). Fix: base limiter MDL9 W 0.42 -> 0.6 (L 0.5): tap0 3.0 mV at ss,
   4.7 mV at tt.

14. The DFE of failures 5..13 (limiters from the tail into a node td, one steering pair from td into dip/din_)
   set its tap by charge on td, not by a current: at ss td sat at about 0.9 V at the clock edge, the steering
   devices (gates at 0 V) ran near threshold at a few uA against about 100 uA in each input device, td held
   its charge from the last evaluation while both steering devices were off, and once dip passed td the on
   steering device conducted backwards. The tap therefore moved by about 5 mV a fF of wiring on dip/din_ and
   on td, which is why the drawn cell's extraction tripled it (docs/notes/layout.md). Fix (commit 313683e):
   the units straight from the tail into dip/din_, each bit's units gated by an OAI21 of its code bit and the
   feedback (Topology above), no node of the DFE's own.
15. The units' length sets the tap less through their current than through their channel charge. With the
   pair at 6 um, units 0.42 um wide (OAI pull-downs 2 / 1 / 0.5 um), sampler_dfe at ss (ngspice by hand on the
   bench's deck, a draft netlist): L 0.4: about 50 mV a unit (a threshold past the +-150 mV window at code 6);
   L 0.6: 24.6 mV; L 0.8: 10.5 mV; L 1.0 (pull-downs doubled): 1.8 mV; while the unit's current (DC, Vsg 1.6 V,
   Vsd 1.1 V, ss) falls only from 11.4 to 8.2 and 6.3 uA between L 0.6, 0.8 and 1.0. Likely cause: while the
   tail rises at the start of an evaluation the on unit's channel charge grows, and the part that its drain
   supplies is drawn from the integrating node against the unit's own current; it grows with W L while the
   current falls with L. A tap set by that charge depends on the integration time, as failure 14's did.
   Fix: short units (0.5 um) and a stronger pair, so that one unit's current is a small part of the pair's gm
   (failure 17).
16. Tried and not kept: a static code switch (pfet, L 0.15, gate dfeb_k) at the tail in series with each
   bit's units (L 0.6), every unit of a side on one NOR(dfep, cal), so that the feedback drives one gate a
   side: sampler_dfe at ss (pair 9 um) 6.4, 12.3, 18.2, 19.3, 25.2, 29.9, 33.4 mV for codes 1..7, and +33 %
   at code 2 with 5 fF more on dip and on din_; with 1.0 um units the tap came out of the wrong sign. The node
   between switch and units carries charge into the integrating node, as td did. decide_settle at ss was
   308 ps against 345 ps for the OAI form at the same sizes, but the tap is not a current.
17. Sizes of the new DFE, sampler_dfe and sampler_race at ss on draft netlists (OAI form, units 0.42 wide;
   the race at DFE code 3 with the tap on ga1/gb1): pair 9 um, tail 12 um, units L 0.6: 15.2 mV a unit,
   range 102.5 mV, +9.6 % at code 2 with 5 fF on dip and din_, decide_settle 345.2 ps (OAI pull-downs 0.5 um
   a unit), 335.8 ps (0.75 um a unit); pair 12 um, tail 16 um, L 0.6: 11.1 mV a unit, range 76 mV (under the
   specification's 80); pair 12, tail 16, L 0.5: 17.6 mV a unit, range 126 mV, +5.0 %, 321.3 ps; L 0.45:
   21.7 mV a unit, +1.3 %; pair 12, tail 12, L 0.5: 325.0 ps at s = -15 (8 ps later). Kept: pair 12 um
   (nf 4), tail 18 um (nf 6, 3 um fingers as the pair's, for a shared strip), units L 0.5, OAI pull-downs
   0.75 um a unit. Code 0 now has no unit on, so its tap is zero within the bisection's resolution (-1.2 mV at
   ss): the budget's check, which required every tap positive, has to take code 0 as the DFE off.

Bench failures met while rewriting the benches (not design failures): a trim source named vc0 clashed with
the clock source vc0 (ngspice stops: device already exists); a measure named vf1 clashed with a source vf1
(its branch current was read); two signoff runs of one bench at two corners share the default out folder
(signoff refuses the second: each parallel run now has its own --out); the first offset deck would have
taken about 15 minutes a sample on the loaded machine (projected from its first transients: 7-8 step
bisections, 3.45 ns trim steps), cut to the present 6/5 steps and 2.65 ns steps; the trim search's state
vectors were made with ngspice's vector(4), which is 0, 1, 2, 3, not zeros, so samplers 1..3 counted as found
at s = 1..3 before the search began (the first 20-sample run, stopped during its first samples).

## Benches (this form)

All three benches instantiate the samplers' array as spice/igmara_rx.sp has it: four samplers on dq and on the
real vref_ladder output (code 33, the ladder code nearest 175 mV at tt, 176 mV; one `.param vcode` line, to be
28 once the widened ladder lands), sampler k on phase k (clk) and k+2 (clkb), outp/outn into srlatch k and
sampler k+1's DFE inputs (3 feeds 0), Cw_dq and Cw_vref as in the receiver; phases from ideal pulses (50 ps
edges) through a two-inverter stand-in for the divider's output stage, 5 fF of wire and the real clkbuf cells,
with the receiver's other clock loads (demux12's clock gates, the dummies); each srlatch's q loaded by a kit
inverter; dq from 24 ohm with 400 fF, one level a 500 ps interval (sampler k's level reached at its source clock
edge, held 450 ps: the clock pin's 50 % crossing, 194 ps later at tt and 236 ps at ss, sits mid-interval).
A sampler's threshold "after a 1" or "after a 0" is found with the previous sampler's interval at vref +- 150 mV.
- sampler_dfe: each sampler with its own DFE code in the bench (bit 2 shared, bits 1 and 0 static per sampler:
  sampler k has code 4 x bit2 + k), so codes 0..3 and then 4..7 are two 9-step bisections (+-150 mV, 0.59 mV)
  of eight thresholds (four samplers, after a 1 and after a 0), one 10.65 ns transient of 20 intervals a step;
  the first evaluation of each sampler is not measured (see "Bench cost" below); trims 0. (Before: the tap on
  sampler 1 alone, each code in turn, 9-step bisections over +-110 mV, one 4.3 ns transient a step.)
- sampler_race: sampler 0 decides, the tap is the gate of sampler 1's steering pfet (gda for a 1, gdb for a 0,
  falling); all four at DFE code 2 (.param dfecode) and the same trim; sampler 0's thresholds in force found
  first (after a 1 and after a 0, 9-step bisections, 5.15 ns transients), then a 1 after a 1 at threshold +
  20 mV and a 0 after a 0 at threshold - 20 mV (its own DFE steering against its input; 5.7 ns, 2 ps print
  step, 5 ps largest step); trims at s = -15 and s = +15, the worse printed.
- sampler_offset: DFE code 0; raw offsets (trims s = 0) and residual offsets (trims found) as the mean of the
  thresholds after a 1 and after a 0 (raw: bisections of 4 steps over +-40 mV, a final bracket of 5 mV;
  residual: 5 steps over +-18 mV, a final bracket of 1.1 mV; eight thresholds in one 11.15 ns transient a step,
  four warm-up intervals first); between them the trim search of "Interfaces between Igmara's blocks",
  section 3, with cal high and M = 1 decision a sampler a step (the transient has no noise: repeated decisions
  at one code are the same), the steps run while the clocks run, up to 8 in one transient (each sampler's trim
  pins stepped by pwl sources in the middle of its reset), a run cut short once every srlatch holds a 0. Prints
  raw_mv, residual_mv (largest magnitudes), trim0_code..trim3_code, cal_failed and each sampler's signed values
  (see "sampler_offset: the cost of a sample" below).
- All three set the dq levels, trims, cal and code bits by alters of the sources (pwl vectors, dc values)
  between transients, without a reset (which parses the netlist and the kit's models again).

## Figures (this cut)

Schematic figures of the cells at commit 83a8ad9 (the redraw with the NOR-gated DFE and MDL9 W 0.6; the later
commits change comments, decks' descriptions and the offset deck only). Commands, each from the worktree root
(`--out` only to run two at once):
`signoff sim signoff/igmara.toml sampler_dfe --corner tt` (and `--corner ss`, `--corner ff`), decks of 83a8ad9;
`signoff sim signoff/igmara.toml sampler_race --corner tt` (and ss, ff), deck of 83a8ad9 with the comment
wording of 2eb1e0b; `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 20 -j 2`, deck of
579da00. Not run: the sf/fs corners, an extracted layout (none exists yet), sampler_offset at ss and ff.
The sampler_dfe figures in this table are the bench's before "Bench cost" below (each threshold after a 1 at
the sampler's first evaluation); the present bench's, larger, are in that section.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| sampler_race decide_settle_ps (worse trim end) | 272.4 (s = +15) | 334.5 (s = +15) | 219.7 (s = +15) | dfe_race, max 450 at ss: met |
| settle at s = -15 / s = +15, ps | 266.3 / 272.4 | 326.0 / 334.5 | 215.8 / 219.7 | - |
| tap 50 % crossing, a 1 / a 0, s = +15, ps | 257.4 / 247.0 | 314.5 / 303.5 | 207.2 / 199.7 | - |
| steering-gate fall 90-10 %, ps | 22.2 | 29.0 | 18.8 | - |
| reset (clk falling 50 % to gdb rising 50 %), s = -15 / +15, ps | 322.9 / 309.8 | 417.4 / 401.3 | 258.7 / 247.5 | - |
| clk rise 10-90 % at sampler 0's pin (clkbuf), ps | 45.1 | 55.0 | 38.9 | - |
| mean supply current of sampler 0, uA | 83.8 | 82.4 | 89.6 | - |
| thresholds in force at DFE code 2, after a 1 / after a 0, s = -15, mV | 0.9 / -50.8 | -7.9 / -54.0 | 2.3 / -50.1 | - |
| the same, s = +15, mV | 64.2 / 3.0 | 65.9 / 11.4 | 63.1 / 1.6 | - |
| sampler_dfe tap0..tap7, mV | 4.7, 20.6, 38.2, 58.0, 73.9, 91.5, 105.3, 119.9 | 3.0, 15.9, 28.8, 43.8, 55.4, 69.2, 81.6, 94.1 | 3.9, 23.2, 42.5, 64.9, 83.4, 102.7, 118.2, 135.4 | - |
| tap_range_mv | 115.2 | 91.1 | 131.5 | dfe_range, min 80: met |
| least_step_mv | 13.8 | 11.6 | 15.5 | dfe_monotonic, min 1: met |
| sampler_offset raw offsets, four samplers x 20 samples (signed) | -21.9..+22.5, sigma 7.1 | not run | not run | - |
| raw_mv, largest of the 20 samples | 22.50 | - | - | - |
| residual offsets after trim (signed, every sampler) | -3.38..+5.62 | - | - | - |
| residual_mv, largest of the 20 samples | 5.62 (sample 18) | not run | not run | offset_residual, max 12: met (20 samples) |

sampler_offset, samples at tt (sample: raw_mv | residual_mv | trim codes of samplers 0..3; every calibration
passed, cal_failed = 0): 1: 12.38 | 5.06 | 18,2,21,25; 2: 6.75 | 3.38 | 2,18,20,21; 3: 22.50 | 3.94 | 22,2,12,1; 4: 7.88 | 3.94 | 2,18,16,21; 5: 1.12 | 3.38 | 18,16,18,18; 6: 17.44 | 2.81 | 8,19,2,16; 7: 9.56 | 3.94 | 19,18,4,20; 8: 7.88 | 4.50 | 1,4,3,16; 9: 14.06 | 3.38 | 5,2,3,20; 10: 5.06 | 4.50 | 1,1,17,20; 11: 16.88 | 3.94 | 22,24,18,3; 12: 9.00 | 3.94 | 16,18,1,3; 13: 21.94 | 3.38 | 17,26,3,21; 14: 10.12 | 3.94 | 1,21,20,21; 15: 5.62 | 3.38 | 17,16,17,21; 16: 9.56 | 3.38 | 2,4,1,4; 17: 7.88 | 3.94 | 3,19,16,19; 18: 4.50 | 5.62 | 16,17,16,21; 19: 7.88 | 3.94 | 1,4,21,20; 20: 9.00 | 3.94 | 19,17,18,4. The 20-sample run (`--samples 20 -j 2`, seeds 1..20) on 579da00; every
sample met the row.

Observation (not a failed row): after the trim every sampler's threshold after a 0 sits near -3 mV while its
threshold after a 1 spreads over +1.7..+13 mV (sample 1): at DFE code 0 the tap grows with the trim
capacitance (as at code 2, see the notes below), so the midpoint of the two, the residual as this bench
defines it, lies 0..5 mV above the point that the calibration balances (cal high, both steering devices on).
Most residuals are positive for that reason. A calibration that balanced the two histories instead (cal with
the DFE steered both ways) would centre them; not tried.

Run times (one core each, the machine shared by the other blocks' runs, load 10 to 14): sampler_dfe 11..16 min,
sampler_race 6.5..7.7 min a corner; sampler_offset 8.6 min a sample (samples 1 and 2, run two at once; the 20 samples 64 min with -j 2; each is
6 + 5 bisection transients of 9.15 ns and, there, 25 and 21 trim steps of 2.65 ns). The time of a sample on an
idle core was not measured: one scratch transient of the array took 15 ms a time point early in the session and
57 ms at load 14, so an idle core should take roughly a third of the loaded time (an estimate, not a run).

Planted fault (tests/faults/sampler_dfe_polarity.patch, the steering gates swapped in the drawn sampler.sch):
`signoff sim signoff/igmara.toml sampler_dfe --corner tt` on a copy of 83a8ad9 with the patch applied and
`make netlist`: tap0..tap7 -5.6, -22.8, -40.0, -61.0, -80.4, -98.4, -114.3, -129.3 mV, tap_range_mv -123.75,
"row dfe_range, missed"; the clean cell passes (115.2 mV above).

Cost of the calibration repair (failure 12) at ss, sampler_race's input and trims s = -15: decide_settle 345.8 ps
without gating (first cut's steering gates, scratch run), 326.0 ps with the NOR gates; the first cut measured
350.7 ps at ss in its own bench (a single sampler on bench drivers and a 3 kohm ladder stand-in, DFE idle in the
deciding sampler).


## Bench cost (the three sampler benches)

CPU time (user + system) of one ngspice run, read from /proc for each run's ngspice process (the machine's 8
cores shared with the other blocks' runs, load average 3 to 7 while these ran; the same scratch transient took
15 ms a time point idle and 57 ms at load 14 earlier, so these times depend on the load). Old decks: main at
1c55f10 in a scratch copy; new decks: this branch at the commits named. Targets were 1.5 min a sample, 3 min and
2 min a corner.

| bench, corner | old deck, s | new deck, s | new deck's commit |
|---|---|---|---|
| sampler_offset tt, samples 1 / 2 / 3 / 4 | 338 / 341 / 341 / 263 | 310 / 329 / 335 / 352 (load 10) | 944dc41 |
| sampler_dfe tt | 641 | 401 | f309119 |
| sampler_dfe ss | 520 | 368 | f309119 |
| sampler_race tt | 354 | 244 | 9e0bdaf |
| sampler_race ss (the row's corner) | 299 | 227 | 9e0bdaf |
| sampler_offset ss, samples 1 / 2 | not run | 302 / 300 | 944dc41 |

Where the time goes (scratch runs of the old sampler_race deck at tt, 7 ngspice runs on the 8 cores):
- a decision transient of 5.8 ns at a 20 ps print step: 425 time points, 1685 Newton iterations, 10.5 s, of
  which 7.8 s loading the matrix (evaluating the devices: four samplers, the ladder's switches and decoder,
  the clock buffers and latches, about 800 MOSFETs), 1.1 s factoring, 0.35 s solving; the operating point
  0.37 s; a reset (the netlist and the kit's model files parsed again) about 1.3 s.
- ngspice takes the print step as the largest time step: at 20 ps the decision transients take 68 time points a
  ns, against 48 with a 50 ps largest step; but with 50 ps the thresholds of the same bisection moved from
  1.23 / -51.15 mV to 0.53 / -47.99 mV (after a 1 / after a 0, trim s = -15). Kept at 20 ps in every decision
  transient, so their cost is set by the array's simulated time: about 2 s a ns at these loads.
- the race transient at a 2 ps step: 3248 time points, 58 to 66 s; with a 5 ps largest step 1359 points, 32 s,
  the figures within 0.4 ps (settle of a 1 266.71 against 266.33 ps, fall 22.49 against 22.09 ps, clk rise
  45.51 against 45.07 ps); 10 ps: 730 points, settle 267.46 ps, clk rise 46.59 ps; 20 ps: 426 points, clk rise
  51.66 ps. The race transient now takes 5 ps.
- `.option bypass=1`: 20 % less time a transient, but the integrating nodes moved by up to 0.5 mV: not used.
- Replacing `alterparam` + `reset` by alters of the sources (pwl vectors, dc values) gave the same thresholds to
  the last digit (sampler_race's bisection at s = -15: 1.23047 / -51.1523 mV both ways).

What changed (see "Benches (this form)"): every bench alters its sources in place of a reset; sampler_race's
frame starts 0.6 ns earlier (the same intervals and evaluations) and its race transient takes a 5 ps largest
step; sampler_dfe measures four codes at once (two bisections in place of eight); sampler_offset runs its trim
search in transients of up to 8 steps. Not met: no bench reaches its target. The offset bench's 11 bisection
transients alone are 100 ns of the array (6 + 5 of 9.15 ns, eight thresholds each, a final bracket of 1.1 mV),
about 200 s at these loads, and its trim search about 50 ns more (up to 8 steps of 2 ns a run; the old search
took 2.65 ns a step, about as long in all, and its resets were the only saving). sampler_dfe's 18 transients
are 192 ns; sampler_race's 18 decision transients 93 ns. Reaching the targets needs fewer bisection steps
(coarser figures) or fewer bisections, which would change the benches' method; not done.

Finding (sampler_dfe): a sampler's threshold after a 1 at its first evaluation after the operating point is
lower than at any later evaluation; the threshold after a 0 is not. The old deck took every threshold after a 1
at sampler 1's first evaluation. At tt, sampler 1 at code 1: 7.52 mV at its first evaluation (old deck, and the
new deck's first cut, which measured sampler 1 there), 19.04 mV at a later one (this deck); code 5: 44.47 mV
against 69.43 mV. Likely cause: the DFE node td floats while both steering devices are off (the previous
sampler in reset) and starts from its operating-point state. In the receiver every evaluation follows one 2 ns
earlier, so the new deck skips each sampler's first evaluation, and its taps are larger than the old deck's:

| code | tt old: after a 1 / after a 0 / tap, mV | tt new | ss old | ss new |
|---|---|---|---|---|
| 0 | -0.21 / -4.94 / 4.73 | 7.32 / -4.98 / 12.30 | -1.93 / -4.94 / 3.01 | 7.91 / -5.57 / 13.48 |
| 1 | 7.52 / -13.54 / 21.05 | 19.04 / -13.77 / 32.81 | 3.22 / -13.11 / 16.33 | 17.29 / -12.60 / 29.88 |
| 2 | 16.11 / -22.56 / 38.67 | 31.35 / -23.14 / 54.49 | 9.24 / -19.55 / 28.79 | 27.25 / -20.21 / 47.46 |
| 3 | 26.86 / -32.01 / 58.87 | 44.24 / -31.93 / 76.17 | 17.40 / -26.86 / 44.26 | 37.79 / -27.25 / 65.04 |
| 4 | 34.59 / -39.75 / 74.34 | 57.71 / -40.72 / 98.44 | 21.27 / -34.59 / 55.86 | 49.51 / -34.28 / 83.79 |
| 5 | 44.47 / -47.48 / 91.95 | 69.43 / -48.34 / 117.77 | 29.43 / -40.18 / 69.61 | 60.06 / -41.31 / 101.37 |
| 6 | 52.21 / -53.07 / 105.27 | 80.57 / -54.20 / 134.77 | 35.88 / -46.19 / 82.07 | 70.61 / -45.41 / 116.02 |
| 7 | 61.23 / -59.51 / 120.74 | 91.11 / -60.06 / 151.17 | 43.61 / -51.35 / 94.96 | 79.98 / -51.86 / 131.84 |
| tap_range_mv | 116.02 | 138.87 | 91.95 | 118.36 |
| least_step_mv | 13.32 | 16.41 | 11.60 | 14.65 |

(new: code K on sampler K mod 4.) The thresholds after a 0 agree within 1.2 mV, those after a 1 move by 7.5 to
36 mV. Consequences: taps in steady state are 7.6 to 30.4 mV a code larger at tt and 10.5 to 36.9 mV at ss than
the first evaluation's. (The model's fit no longer runs this deck: it takes its taps in steady state from
benches/model_taps.sp, which agrees with this deck within 0.5 mV a code at tt; docs/notes/model.md, failure 9.) The note "The DFE tap grows with the trim capacitance" below compared sampler_race's thresholds (later evaluations) with the old
sampler_dfe's (first evaluation): at s = 0 and code 2 the tap is 54.5 mV at tt in this deck, against 52.4 mV at
s = -15 and 60.8 mV at s = +15 (sampler_race), so most of that growth was this effect. sampler_offset's frame
measures sampler 1's threshold after a 1 at its first evaluation too (DFE code 0, where the effect is 7.6 mV at
tt on the tap, so about 3.8 mV lower raw and residual offsets of sampler 1: an estimate from sampler_dfe, not
measured in that deck); that frame was kept here, so that its figures compare with the old ones, and has a warm-up
since (the section "sampler_offset without first evaluations" below: sampler 1's raw offset moved by 2.8 mV).

sampler_offset, old deck and new at tt (`signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 4
-j 1`, seeds 1..4; raw_mv | residual_mv | trim codes of samplers 0..3; cal_failed = 0 in all):

| sample | old | new |
|---|---|---|
| 1 | 9.00 \| 2.81 \| 21,2,18,4 | 9.00 \| 2.81 \| 21,3,18,4 |
| 2 | 5.62 \| 3.38 \| 2,3,18,1 | 5.62 \| 3.38 \| 2,4,18,1 |
| 3 | 7.31 \| 3.38 \| 2,18,17,20 | 7.31 \| 3.38 \| 2,18,17,20 |
| 4 | 13.50 \| 3.94 \| 16,17,5,16 | 13.50 \| 3.94 \| 1,17,5,16 |

Raw offsets are equal sample for sample, every sampler (the same bisection); raw_mv and residual_mv are equal
in all four samples. Trim codes: 13 of 16 equal, 3 one step lower (sampler 1 in samples 1 and 2, s = -3 against
-2 and -4 against -3; sampler 0 in sample 4, s = -1 against 0): the new search takes each decision at a later
evaluation in a running transient, as the logic does, the old at each sampler's first evaluation after the
operating point, and a sampler within a fraction of a step of its flip point can turn one step earlier there.
Those samplers' residuals move by one trim step (-1.12, -0.56 and -1.69 mV); none is the sample's largest.

sampler_race at tt, old deck and new (`signoff sim signoff/igmara.toml sampler_race --corner tt`): thresholds in
force equal (1.23047 / -51.1523 mV at s = -15, 63.457 / 2.63672 mV at s = +15); decide_settle_ps 272.968 ->
273.03; settle at s = -15 266.33 -> 266.71 ps; decide1/decide0 251.45 / 245.97 -> 251.39 / 245.89 ps (s = -15),
258.01 / 247.24 -> 257.96 / 247.19 ps (s = +15); tap fall 22.09 / 22.26 -> 22.49 / 23.01 ps; reset 322.86 /
309.79 -> 323.02 / 309.92 ps; clk_rise_ps 45.07 -> 45.51; supply_ua 83.74 -> 83.77. The times move by at most
0.74 ps (the fall time, from the 5 ps largest step).
At ss (`--corner ss`, the row dfe_race's corner): thresholds equal (-8.26172 / -54.3164 mV at s = -15,
65.2148 / 10.7227 mV at s = +15); decide_settle_ps 334.901 -> 335.146 (met, max 450); settle at s = -15
326.23 -> 326.19 ps; tap fall 28.89 / 29.02 -> 29.20 / 29.30 ps; reset 417.34 / 401.17 -> 417.43 / 401.26 ps;
clk_rise_ps 54.99 -> 55.10; supply_ua 82.32 -> 82.34.

sampler_offset at ss with the new deck (`signoff sim signoff/igmara.toml sampler_offset --corner ss --samples 2
-j 1`, to see that it runs there; the old deck not run at ss here): sample 2: raw_mv 5.62, residual_mv 4.50,
trims 1, 2, 18, 1, cal_failed 0; sample 1: raw_mv 9.00, residual_mv 3.38, trims 20, 2, 18, 3, cal_failed 0
(CPU 300 and 302 s).

sampler_dfe at ff with the new deck (`signoff sim signoff/igmara.toml sampler_dfe --corner ff`, f309119's deck):
tap0..tap7 9.38, 31.64, 54.49, 79.69, 103.71, 124.80, 143.55, 161.72 mV, tap_range_mv 152.34, least_step_mv
18.16; the highest threshold 98.1 mV (after a 1, code 7), inside the +-150 mV window (the old +-110 mV would
have left 12 mV); CPU 429 s (load 10). Not run with the old deck at ff here (115.2 / 131.5 mV in the table
above are the old deck's tt / ff).

Planted fault with the new deck: a copy of this branch at f309119 with tests/faults/sampler_dfe_polarity.patch
applied and `make build/xschem/sampler.spice`, then `signoff sim signoff/igmara.toml sampler_dfe --corner tt`:
tap0..tap7 -12.89, -32.23, -53.32, -75.59, -97.85, -116.60, -133.59, -150.00 mV, tap_range_mv -137.11,
"row dfe_range, missed on the schematic: -137.109 mV (at least 80) at tt" (and dfe_monotonic missed).
That fault left signoff/igmara.toml on 2026-12-19 (commit 664c1a4): a fault reruns its row at every corner of the
row, three sampler_dfe runs (about 20 CPU minutes of each CI run), and once the sampler is drawn the benches
simulate its extraction, which a patch of its schematic does not reach. The circuit fault that does not move a
model row is now the delay line's code bits 3 and 4 swapped (tests/faults/dly_line_bits_swapped.patch, caught by
delay_step at ss: 174.9 ps in a patched copy, `signoff sim signoff/igmara.toml strobe_delay --corner ss`).

## Notes for the lane and the top level
- clkb must be the phase 180 degrees away; stage 1 starts when clkb falls and stage 2 when clk rises, so a late
  clkb delays the decision (clk/clkb skew was not swept). Pin loads from the first cut (not re-measured): clkb
  ~11 fF a sampler, clk ~2 fF.
- dfep/dfen now drive NOR2 inputs (nfet 1 um + pfet 0.84 um each, not re-measured; the first cut's steering
  gates were 0.9..1.8 fF). dfep = dfen = 0 now turns the DFE current off (both steering devices off); the
  balanced state (the current split equally, no previous decision) is cal = 1. A deck that wants the sampler
  with its DFE idle in normal mode should hold one of dfep/dfen high at DFE code 0, or use cal.
- The outputs stay valid to the end of the clk-high half and return low after clk falls; the steering gates
  of the next sampler rise back 250..420 ps after clk falls (sampler_race reset figures, ff to ss).
- trim_code: 16*trim4 + magnitude; trim4 = 0 lowers the threshold (capacitance on the dq side). The search
  takes the first code, in signed order -15..+15, at which the majority of 16 cal-mode decisions is 0; with the
  sampler's memory of its own decision that is the first code at which it decides 0 after its own 0, often one
  above the first 0 after a 1 (see "sampler_offset: one transient a sample" below).
- The DFE tap grows with the trim capacitance: at DFE code 2 and tt the tap (after a 1 less after a 0) is 38.2 mV
  at s = 0 (sampler_dfe), 51.7 mV at s = -15 and 61.2 mV at s = +15 (sampler_race's thresholds in force).
  A model that takes the tap from sampler_dfe alone (trims at 0) underestimates it for a sampler trimmed far
  from 0. (Those sampler_dfe figures took the threshold after a 1 at the sampler's first evaluation; the present
  bench gives 54.5 mV at code 2, s = 0, tt: see "Bench cost", most of that growth was the first evaluation.)
- Uses nfet_01v8_lvt only for the stage-2 nfets (MI1/MI2, MN1/MN2), for speed at ss.

### sampler_offset without first evaluations (warm-up)

The bisection frames of benches/sampler_offset.sp now start with four warm-up intervals (sampler 0 high, 1 low,
2 high, 3 low: every sampler's first evaluation after the operating point on a forced level), so that sampler 1's
threshold after a 1 is no longer read at its first evaluation (the sampler_dfe finding above). Each bisection
transient is 2 ns longer (11.15 ns). `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 2 -j 2`
at 421d6f2 (the working tree of that commit), sample 1: raw offsets -6.75, +6.75, -1.12, +9.00 mV (samplers 0..3;
the deck before: -6.75, +3.94, -1.12, +9.00: sampler 1's moved by +2.8 mV, the others equal), trims s = 5, -3, 2,
-4 (equal), residuals 2.25, 1.69, 2.81, 1.69 mV (sampler 1's was -0.56); raw_mv 9.00 and residual_mv 2.81 (sample
2: 3.38, as before); about 400 CPU s a sample at a load of 8 to 10 (two at once with -j 2, 7.4 minutes of wall
time). The first step of each trim-search run (cal high, the DFE off) is still a first evaluation in its transient;
that the effect reaches it there was not checked.

### sampler_offset: the cost of a sample

One mismatch sample of benches/sampler_offset.sp took about 250 to 280 CPU s at tt (11 bisection transients of
11.15 ns, then up to four trim-search runs of up to 16.65 ns), and signoff runs 20 of them in every CI run. The
deck now spends less simulated time, with the row's figure (residual_mv) measured as before:

1. Raw offsets to a coarser bracket: raw_mv is a datasheet figure, no specification row. The untrimmed
   bisection takes 4 steps over vref +-40 mV (a final bracket of 5 mV, each raw offset within +-2.5 mV) in place
   of 6 steps over +-36 mV (1.1 mV); the window's reach stays (a threshold is measured up to 35 mV from vref, 34.9
   mV before; a 3-step bisection over +-36 mV would reach only 27 mV, less than the 20-sample run's largest
   threshold, about 28 mV). The residual's bisection is unchanged (5 steps over +-18 mV, 1.1 mV). Two
   transients fewer a sample (22.3 ns).
2. Trim-search runs cut short: a run ends once every srlatch holds a 0 after the run's first four decisions
   (an ngspice `stop when` on the four q's, then 0.75 ns more past the read time of the last decision; should a
   sampler still searching have no 0 among the decisions read, the run is repeated in full). Every sampler still
   searching has then had its first 0, so the run's later steps can't change a result; the search's algorithm,
   its runs (-15..-8, -7..0, 1..8, 9..15) and the decisions it reads are the same. In samples 1..3 the third run
   ended at 9.7, 5.7 and 9.2 ns in place of 16.65 ns. The repeat path was run once on purpose (a stop forced at
   2.6 ns in every run, sample 1): every run was repeated in full and every figure equalled the normal run's.
3. Run-time settings, each checked on the deck before (6 raw steps, full trim runs) against that deck, samples
   1..3 at tt (48 thresholds, 12 trim codes):

| setting | thresholds equal (of 48) | trim codes equal (of 12) | time points, sample 3 | iterations, sample 3 | used |
|---|---|---|---|---|---|
| none (the deck before) | - | - | 13261 | 54196 | - |
| `.options vntol=1e-5 abstol=1e-10` | 48 | 12 | 13261 | 53099 | yes |
| `.options bypass=1` | 42 (4 one bracket, 1.1 mV, off; 2 of the sampler whose trim moved) | 11 (sample 3, sampler 2: s = 0 against 1) | not counted | not counted | no |
| both | 42 (the same 6) | 11 (the same) | not counted | not counted | no |

   The tolerances save 2 % of the iterations and no time point: kept since they cost nothing in the figures
   (the lane uses them too, docs/notes/lane.md). The deck saves only the 9 vectors that it reads (vref, the four
   outp, the four latches' q), which does not touch the solution. bypass moved sample 1's sampler 0 after a 0 (trimmed -3.94 to
   -2.81 mV), sample 2's sampler 2 after a 1 (untrimmed 5.06 to 6.19 mV) and sampler 3 after a 0 (untrimmed -1.69
   to -2.81 mV, trimmed -3.94 to -5.06 mV), and sample 3's sampler 2 trim (s = 1 to 0, its residual 3.38 to 1.69
   mV): not used. The 20 ps largest step was not raised (a 50 ps step moved thresholds by up to 3 mV, above).

Figures (raw offsets of samplers 0..3 | trims s | residuals of samplers 0..3, mV; raw_mv, residual_mv; every
calibration passed), the deck before (c1f2983) and this form:

| sample | before | this form |
|---|---|---|
| 1 | -6.75, +6.75, -1.12, +9.00 \| 5, -3, 2, -4 \| 2.25, 1.69, 2.81, 1.69; 9.00, 2.81 | -7.5, +7.5, 0.0, +10.0 \| 5, -3, 2, -4 \| 2.25, 1.69, 2.81, 1.69; 10.0, 2.81 |
| 2 | +4.50, +9.00, -0.56, +5.62 \| -2, -4, 2, -1 \| 1.12, 1.69, 3.38, 3.38; 9.00, 3.38 | +5.0, +10.0, 0.0, +5.0 \| -2, -4, 2, -1 \| 1.12, 1.69, 3.38, 3.38; 10.0, 3.38 |
| 3 | +7.31, -0.56, +1.69, -6.19 \| -2, 2, 1, 4 \| 3.38, 3.94, 3.38, 2.25; 7.31, 3.94 | +7.5, -2.5, 0.0, -7.5 \| -2, 2, 1, 4 \| 3.38, 3.94, 3.38, 2.25; 7.50, 3.94 |

Residual offsets (every threshold), trims and residual_mv are equal to the last digit; every untrimmed
threshold of this form's 5 mV bracket holds the deck before's 1.1 mV bracket, so each raw offset moves by at most
2.5 mV (here 0.2 to 1.9 mV).

Cost. CPU s (user + system, /usr/bin/time) of one ngspice run, three at once on the 8 shared cores; time points
and Newton iterations from ngspice's `rusage all` (the load does not move those):

| sample | before: CPU s, points, iterations | this form: CPU s, points, iterations | same round |
|---|---|---|---|
| 1 | 246, 13289, 54392 (277 in an earlier round) | 191, 11079, 44312 (242 in that earlier round) | yes |
| 2 | 253, 13420, 54929 | 191, 10837, 43246 (238 in an earlier round) | no |
| 3 | 244, 13261, 54196 | 213, 11014, 44048 | yes |

17 to 19 % fewer time points and 18 to 21 % fewer iterations; CPU 13 to 22 % less in the same rounds. The netlist
set-up took 5 to 6 s of each run here (ngspice's total elapsed less its analysis time), not the larger share
expected: nearly all of a sample is its transients, about 18 ms a time point at these loads. What is left: 9
bisection transients (100 ns) and two full trim runs (33 ns) that every sample needs. Not reached: a much
larger saving; the only setting tried that would have given more (bypass) moves thresholds. Not tried: fewer
breakpoints in the stimuli (the trim pwl sources hold a corner at every step whether or not a bit changes; the
clock pulses' 50 ps edges): they change the time steps, and so, like bypass, possibly the thresholds.

How the runs were made (2026-12-19, c1f2983 plus this change, committed as f964f9b): the composed decks that `signoff sim
signoff/igmara.toml sampler_offset --corner tt` writes (build/signoff/igmara.sim.sampler_offset/spec/
sampler_offset/tt_sample_1..3, seeds 1..3, with cells.spice), their bench part replaced by each variant of
benches/sampler_offset.sp, each run as `ngspice -b run.sp` in its own folder with signoff's .spiceinit; the
figures are schematic figures (transistors). Not run: ss and ff, samples 4..20.
Through signoff itself, this form: `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 3 -j 3`
(2026-12-19, c1f2983 plus this change, committed as f964f9b): trims 21,3,18,4 / 2,4,18,1 / 2,18,17,20, raw_mv 10 / 10 /
7.5, residual_mv 2.8125 / 3.375 / 3.9375 (samples 1 / 2 / 3), "row offset_residual, met on the schematic:
3.9375 mV (at most 12) at tt sample 3", the figures of the table above.

### sampler_offset: a sample at under half the CPU (raw offsets on request, the trim runs in need, the residual from +-4.5 mV)

The row offset_residual runs 20 mismatch samples of benches/sampler_offset.sp at tt in every CI run; on the
drawn sampler's extraction one sample took about 412 CPU s (443 s in the round below), the largest share of a
CI run. Three changes, each keeping every trimmed threshold, trim code, cal_failed and residual_mv of the deck
before on the same mismatch draws; a fourth was tried and not kept:

1. Raw offsets only on request (`.param rawoff`, `signoff sim ... --at rawoff=1`): raw_mv is a datasheet figure
   that no row uses, and its 4 bisection transients (44.6 ns) were a third of a sample. Neither the trim search
   nor the residual used the raw figures; all the raw pass left behind was dq's waveform during the trim runs
   (its last frame), now the bisection frame with each measured interval at vref (dq is away from the
   samplers' inputs while cal is high). With rawoff = 1 the raw pass runs first, as before. One behaviour moves:
   a raw threshold beyond +-35 mV no longer withholds the residual figure in the default run.
2. The residual from +-4.5 mV: 3 steps over +-4.5 mV to the same 1.125 mV bracket; a threshold whose bracket
   stays at a window edge has that edge tested (+-4.5, then +-9 mV), then is bisected between the edges it lies
   between, out to the +-18 mV of before (the same reach, 16.9 mV). Every level tested is one of the 5-step
   bisection's; with every threshold inside +-4.5 mV the 3 transients are its steps 1, 4 and 5 with the same dq
   levels (the same time points: 753, 753, 753 in tt sample 1; 774, 780, 773 in tt sample 2; 789, 777, 775 in
   ff sample 1). A widening transient ends 0.05 ns after the last decision it reads: ff samples 1 and 2
   (thresholds at 3.94 mV) took one each, of 9.15 and 11.15 ns.
3. The trim run -7..0 first. Each run is its own transient from the operating point, so the run -7..0 with
   every sampler searching is exactly the run that follows a run -15..-8 that found no 0. The run -15..-8 is
   simulated only when a sampler's first 0 in the run -7..0 is at -7 or -6: a sampler that would decide 0
   anywhere in -15..-8 decides 0 at -6 too on its second evaluation of the run -7..0 (clear of the run's first
   evaluation, whatever that does), as long as a step up in s never turns a 0 back into a 1 (the trim's least
   step, 7 -> 8, was made +2.0 mV at tt in the schematic, failure 10 above). If the run -15..-8 finds a 0, the
   run -7..0 is simulated again with that sampler holding, the logic's order; `--at trimfull=1` runs every run
   in that order. The run -15..-8 ran in 3 of the 6 samples below (tt 2: a first 0 at -6; ss 2 and ff 2: at
   -7) and found no 0 in any, as in the deck before; in the other 3 it was not simulated (16.65 ns saved).
4. Tried, not kept: the reference as the vref_ladder's Thevenin network at code 28, as in benches/model_taps.sp
   (tap voltage vddq x 34/115, 3.10 kohm of string and 2 kohm of switches, the ladder's 7.2 pF decap and 20 fF
   wire estimate, then Cw_vref; the cell list without vref_ladder). Every offset is referred to v(vref) at the
   operating point, so the ladder's tap error never enters a figure (vref 177.004 and 177.587 mV in tt samples
   1 and 2 with the ladder, 177.391 mV from the network). But its output impedance does: on equal draws the
   network gave every figure of the real ladder at tt and not at ss and ff (table below), where the ladder's
   switches are not the 2 kohm of tt (a few kohm each at ss, the vref_ladder cell's comment). A second effect
   came with it: ngspice draws each device's mismatch (the kit's AGAUSS) in netlist order, and the ladder's
   devices draw ahead of the samplers, so without them seed k gives every later device other values (an
   operating point of the composed tt sample-1 deck: sampler 0's device X6 delvto -1.98 mV with the ladder,
   -3.42 mV without; the clock drivers ahead of the ladder unchanged). To compare on equal draws, this form
   with the real ladder moved after every other instance (A) was run against the network (B). The network cut
   a sample's CPU by about a quarter (226 against 167 s at tt in that round: 13 s of set-up, the rest per time
   point); a network per corner (the switches' resistance at ss and ff) was not tried.

Figures (trim codes of samplers 0..3 | residual offsets of samplers 0..3, mV | residual_mv; cal_failed 0 in
every run). The deck before (e9d8b7e) and this deck on the same draws, `signoff sim signoff/igmara.toml
sampler_offset --corner tt --samples 2 -j 2` and the same with `--corner ss,ff`, extracted sampler; each of
the 48 trimmed thresholds, each trim code and each residual_mv is the same in both:

| sample | the deck before and this deck |
|---|---|
| tt 1 | 18, 18, 21, 2 \| 2.25, 2.25, 0.5625, 0 \| 2.25 |
| tt 2 | 16, 4, 6, 16 \| 2.25, 0, 1.125, 1.125 \| 2.25 |
| ss 1 | 16, 18, 21, 3 \| 0, 2.25, 0.5625, -0.5625 \| 2.25 |
| ss 2 | 16, 4, 7, 1 \| 2.25, -0.5625, 0, 0 \| 2.25 |
| ff 1 | 18, 18, 22, 1 \| 3.375, 3.375, 2.25, 2.25 \| 3.375 |
| ff 2 | 16, 4, 7, 16 \| 3.375, 0, 0, 1.6875 \| 3.375 |

The network against the real ladder on equal draws (A: this deck with the ladder's instance after every other;
B: the network; the same commands, so the draws are not the deck before's); the thresholds that moved are
named (sampler, after a 1 / after a 0, mV, A -> B):

| sample | A (the real ladder) | B (the network) | moved |
|---|---|---|---|
| tt 1 | 18, 23, 18, 5 \| 1.125, 0, 0.5625, 0 \| 1.125 | the same | none |
| tt 2 | 2, 18, 16, 26 \| 0, 2.25, 0, 2.25 \| 2.25 | the same | none |
| ss 1 | 18, 21, 17, 5 \| 1.125, -1.6875, 0, 0 \| 1.6875 | 18, 21, 17, 5 \| 1.125, -2.25, 0, 0 \| 2.25 | 1 after a 0: -0.56 -> -1.69 |
| ss 2 | 2, 17, 16, 23 \| -1.6875, 0, 0, -2.8125 \| 2.8125 | 2, 17, 16, 24 \| -1.6875, 0, 0, -2.25 \| 2.25 | sampler 3's trim s = 7 -> 8; its after a 0: -3.94 -> -2.81 |
| ff 1 | 18, 23, 18, 5 \| 2.25, 1.125, 1.125, 1.6875 \| 2.25 | the same figures | 0 after a 1: 1.69 -> 2.81, after a 0: 2.81 -> 1.69 |
| ff 2 | 2, 17, 17, 26 \| 0, 1.125, 2.25, 0.5625 \| 2.25 | 2, 17, 17, 26 \| 0, 1.125, 2.25, 2.25 \| 2.25 | 3 after a 1: 1.69 -> 2.81, after a 0: -0.56 -> 1.69 |

Cost (CPU s a sample: user + system of the whole signoff job by /usr/bin/time over its samples, two ngspice
runs at once on the 8 shared cores, extracted sampler, 2026-12-20; the machine's load moves these by some 20 %):

| form | tt (samples 1, 2) | ss and ff (samples 1, 2 of each) |
|---|---|---|
| the deck before (e9d8b7e) | 443 | 454 |
| this deck | 200 | 240 |
| A: this deck, the ladder after every other instance (other draws) | 226 | 193 |
| B: the network (other draws, not kept) | 167 | 167 |

Time points (ngspice's rusage, now printed at the end of the deck): this deck 4468 / 4804 at ss, 5626 / 6090
at ff (samples 1 / 2); the deck before, ss sample 1, 9309 in its printed transients plus its cut third trim
run (934 in this deck): 2.3 times as many. A sample's netlist set-up (the kit's subcircuits expanded for each
device) is about 43 s, 13 s of it the ladder's (one scratch operating point of the composed tt sample-1 deck,
run by hand): that share, which no change of the transients touches, is why the CPU falls by 2.2 times (443
to 200 s at tt) while the time points fall by 2.3. What is left of a sample: the set-up, the trim run -7..0
(16.65 ns), the run from 1 cut at the last latch, the run from -15 in the samples that need it, and 3
bisection transients. The aim of about 150 CPU s a sample at tt is not reached with the real ladder.

A datasheet run with the raw offsets, `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 2
-j 2 --at rawoff=1`: every untrimmed and trimmed threshold, trim code, raw_mv (7.5 and 10)
and residual_mv (2.25 and 2.25) the same as the deck before's on samples 1 and 2 (signoff took the deck's
parameter); 301 CPU s a sample, 7811 and 8374 time points.

Not run: samples 3..20, the sf/fs corners, `--at trimfull=1`. Not checked: that the trim stays monotonic on the
extraction under mismatch (the reason the run -15..-8 may be left out; the schematic's least step is +2.0 mV),
and the first-evaluation effect at the start of a trim run.

## The samplers' array as one fixture (fixture/sampler_array.sp)

benches/sampler_dfe.sp, benches/sampler_race.sp and benches/model_taps.sp wrote out the same surroundings of the
four samplers: the clock phases (ideal pulses, the two-inverter stand-in, 5 fF of wire, the real clkbuf, the
receiver's other clock loads), the vref ladder's output as its Thevenin network, and the output routes, srlatches
and their loads (56 of model_taps' 118 netlist lines before its control section, comments not counted, were
sampler_dfe's word for word). They now include one file,
fixture/sampler_array.sp, with three subcircuits: sa_clocks (the phases), sa_vref (the network at a ladder code,
with the ladder's four MIM decap devices, its 20 fF of wire and the 25 fF route) and sa_latches (routes, latches,
loads); each deck keeps its own sampler lines (codes, trims, references and supplies are wired differently in each)
and its data source. The subcircuits' instances stand where the text stood, so the flattened netlist has the same
devices in the same order: ngspice's solution is the same. model_taps' four references move from an ideal 7.2 pF
and 25 fF to the fixture's network (the four MIM devices, 7.27 pF at the nominal kit, and 45 fF).

Checked (extracted sampler, layout and cells of cc64212, 2026-12-20, the machine shared with other runs):
- A 4 ns transient of sampler_dfe's netlist and a 4.5 ns one of sampler_race's (scratch decks on the tt header,
  the decks before and with the include, wrdata of dq, vref, two clocks, outputs, integrating nodes and gates to 12
  digits): the same files byte for byte.
- `signoff sim signoff/igmara.toml sampler_dfe --corner tt -j 1`: all 20 printed figures and the ten threshold
  lines the same as the CI run's at 391ffd7 (the deck before, the same cells and header), to the last digit:
  tap_range_mv 142.603, least_step_mv 18.1641, tap2_wire_mv 42.1689, tap_wire_sens_pct 4.49123; 615 CPU s
  (user + system, /usr/bin/time, at a load of 6 to 8).
- `signoff sim signoff/igmara.toml sampler_race --corner ss -j 1`: all 52 printed name = value lines (the figures
  and ngspice's meas lines) the same as that CI run's at ss: decide_settle_ps 420.383, dt_od0p1_ps 525.989,
  kickback_mv -0.2187, tap_fall_ps 81.141, supply_ua 136.416; 542 CPU s. The logs differ only in the node names of
  ngspice's initial-solution listings (xvref.vth, xlat.xr0.q1, ...).
- `signoff sim signoff/igmara.toml model_taps --corner tt` and `--corner ss` (-j 1), whose references changed (the
  fixture's MIM devices and 45 fF for an ideal 7.2 pF and 25 fF): at tt 47 of 48 figures the same as the deck
  before's (the same command), one second trial two brackets (0.94 mV) higher; at ss, against the deck before's run
  in a fit of bench lane at ss (the same deck, cells and header), 34 the same, three first trials one bracket
  (0.47 mV) apart and 11 second trials 1 to 4 brackets (up to 1.88 mV; their memory of their own previous decision,
  docs/notes/model.md failure 16). The fit's parameters: at tt dfe_tap_v and dfe_mid_v the same, cm_tap_scale
  within 0.011 and cm_offset_v within 0.41 mV; at ss dfe_tap_v within 1.88 mV, dfe_mid_v 0.94 mV, cm_tap_scale
  0.024, cm_offset_v 1.31 mV (benches/model_taps.sp's header). 526 and 490 CPU s.
- tests/test_sampler_array.py: the network's level, output resistance and capacitance at codes 4, 28 and 52
  (ngspice, the kit's MIM capacitor replaced by 1 pF), the clock phases and latch wiring as written, and that each
  of the three decks takes the array from the fixture and writes none of it out again; each part failed on a
  deliberately broken copy (2 kohm of switches as 200 ohm, the ladder's 20 fF left out, the tap one unit high,
  ph90 at 0.4 ns, a latch written out in a deck).
- `signoff sim signoff/igmara.toml model --corner tt -j 2` at 11bd888 (two cores): the fit's runs of sampler_race's
  fit form (which includes the fixture) and of the six decks that do not use it printed every figure as in the fit of
  `make model-params` at ca905bb; model_taps as in its own run above; the model's figures the same as
  model/params/tt.json's (docs/notes/model.md, "The fit with the shared array").
Not run with the include: sampler_dfe at ss and ff, sampler_race's row form at tt and ff, signoff/sampler.toml's
sampler_race (its netlist of clkbuf and srlatch is the same devices).

### sampler_offset: one transient a sample, steered while it runs (about 91 to 96 CPU s at tt)

The row offset_residual runs 20 mismatch samples of benches/sampler_offset.sp at tt in every CI run. The deck before
(cc64212) simulated its trim search as runs of up to 8 steps and its thresholds as bisections, each step or run a
transient from the operating point: 246 CPU s a sample at tt on samples 1..9 (the whole `signoff sim ...
--samples 9 -j 2` job under /usr/bin/time, 2215 s, 2026-12-20). This deck runs one transient a sample: it stops
at every interval's decision, reads it, and sets the next dq level and the sampler's next trim by alters of the
pwl sources, then resumes (the deck's header has the whole method). Phases: the trim search with cal high (a warm-up
evaluation, a 5-step bisection of each sampler's flip, then the logic's own steps from there), then the residual
with cal low (two samplers tested a cycle, each test after a forced level in the previous sampler's interval; a
sampler's threshold after a 1 by bisection over +-4.5 mV, after a 0 by a ramp from that bracket; a later sampler's
first threshold by a ramp from the mean of those found). Why no slow ramp on dq: with cal high both of a sampler's
inputs sit on vref, so a dq ramp cannot give the trim search's decisions; and a threshold with a forced history can
be tested only every second interval, so a ramp over +-4.5 mV in 1.125 mV steps takes 8 tests against the
bisection's 3. Ramps are used where they are the shorter path: the trim codes next to the flip and the brackets next
to a known one.

Bench failures met (cause, fix):
- The deck before's trim rule did not match the logic. Cause: it took a sampler's first 0 after a 1 (M = 1, "the
  transient has no noise, so repeated decisions at one code are the same"), but a sampler's decision depends on
  its own previous decision (model.md failure 16): at many flip codes it decides 0 after its own 1 and 1 after its
  own 0, so the logic's 16 decisions there alternate, 8 of 16 are 0, no majority, and the logic goes on; its runs
  also started from the operating point (first evaluations at s = -7 and 1). Fix: the logic's majority as the
  deck's rule (a code ends the search only with a 0 after the sampler's own 0; any 1 passes it). On tt samples 1..9
  the signed trims moved by +1 in most samplers (+2 in two, -1 in one), and the residuals by up to 1.69 mV.
- A first evaluation after the operating point differs: tt sample 9, sampler 1 decided 1 at s = 0 there and 0 at its
  next evaluation of the same code. Fix: each sampler's first evaluation in the transient is a warm-up.
- A stop that is not on a breakpoint restarts the time step from 0.1 ps (stops 0.5 ps before dq's edges: 3915
  time points against 3076 for the same run, tt sample 1). Fix: every stop on a breakpoint that the stimuli have
  anyway (dq's next edge, or a clock edge in the trim search).
- A pwl vector altered while the transient runs registers no breakpoint of its own (ngspice takes a pwl's next
  corner as a breakpoint only when it reaches a corner; a 10 ps grid stepped over an altered corner at 3 ns in a
  two-element test deck). Fix: every change (dq, trims, cal) on the dq edge grid, whose starts are the stops'
  breakpoints and whose ends are clock edges. A dummy pulse source on that grid was tried and dropped (it added
  breakpoints where dq does not move, 32 time points in 8 ns).
- Trim search by the deck's first rules (tried, not kept): a ramp from s* - 1 taking a code's first decision after
  the sampler's own 1, then requiring two 1s of its own (a longer memory), looped on tt samples 1 and 9 (a sampler
  stepping down and up around its flip until the bound by count; no figure). The rule kept needs no such state.

Observations (no row failed):
- The residual thresholds depend on the other samplers' trims and on the measurement's path by about a bracket:
  tt sample 3, sampler 2 at code 23: 4.5 mV in the deck before (all trims 18, 17, 23, 18), 3.375 mV in this deck with
  those trims fixed (a run without the trim search, at once and after 40 ns: the same), 2.25 mV with the trims of
  the logic's whole sequence (19, 18, 23, 19). vref itself moves little: its mean over 4 ns sits 0.8 to 1.0 mV above the
  operating point in cal high and 0.5 to 0.7 mV below it in cal low here (0.2 to 0.4 mV above it in the deck
  before's 11 ns frames), ripple about +-1 mV (tt sample 3, v(vref) written out by copies of both decks).
- The extracted trim's step s = 7 -> 8 (the magnitude's top bit) looked small under mismatch: tt sample 3 sampler 2's
  brackets were 3.94 / 5.06 mV at s = 7 in the deck before and the same at s = 8 here (not a measured step: other
  trims differed). At ss the codes moved by up to 2 steps from the deck before's (ss samples 1 and 2), the memory
  there being larger (model.md: up to 2.81 mV).

Figures (trim codes of samplers 0..3 | residual offsets of samplers 0..3, mV | residual_mv | analysis CPU s of the
run, time points), tt, extracted sampler, samples 1..9, `signoff sim signoff/igmara.toml sampler_offset --corner tt
--samples 9 -j 2` (2026-12-20); the deck before at cc64212, this deck (its first round, before the last edit of
its printing, which rounds the printed thresholds to their grid; a second round with the committed deck gave every
code, offset and time point the same, 80..94 s of analysis), and this deck with `--at trimfull=1`:

| sample | the deck before (cc64212) | this deck | this deck, trimfull = 1 |
|---|---|---|---|
| 1 | 18,18,21,2 \| 2.25, 2.25, 0.5625, 0 \| 2.25 \| 180 s, 4650 | 17,18,22,1 \| 0.5625, 1.6875, 1.6875, 1.6875 \| 1.6875 \| 96 s, 3092 | 17,18,22,1 \| 1.125, 1.6875, 1.6875, 0.5625 \| 1.6875 \| 145 s, 4903 |
| 2 | 16,4,6,16 \| 2.25, 0, 1.125, 1.125 \| 2.25 \| 203 s, 5138 | 16,4,6,17 \| 1.6875, 0.5625, 0.5625, 1.6875 \| 1.6875 \| 86 s, 2774 | 16,3,6,17 \| 1.6875, 1.6875, 0.5625, 1.6875 \| 1.6875 \| 125 s, 4198 |
| 3 | 18,17,23,18 \| 0.5625, 1.125, 4.5, 0 \| 4.5 \| 371 s, 7799 | 19,18,24,19 \| 2.25, 1.6875, 4.5, 1.6875 \| 4.5 \| 90 s, 2831 | 19,18,23,19 \| 1.6875, 1.6875, 2.25, 1.6875 \| 2.25 \| 146 s, 4805 |
| 4 | 20,2,20,17 \| 0.5625, -1.125, 1.125, -0.5625 \| 1.125 \| 214 s, 4431 | 21,1,21,18 \| 1.6875, 0.5625, 1.6875, 1.125 \| 1.6875 \| 92 s, 2913 | 21,1,21,18 \| 1.6875, 0, 0.5625, 1.125 \| 1.6875 \| 144 s, 4771 |
| 5 | 2,18,16,18 \| 0, 1.125, 0, 0 \| 1.125 \| 228 s, 5180 | 2,18,18,19 \| 0, 1.6875, 1.6875, 1.6875 \| 1.6875 \| 96 s, 2932 | 1,18,18,19 \| 0.5625, 1.6875, 1.6875, 1.6875 \| 1.6875 \| 154 s, 4785 |
| 6 | 27,16,19,16 \| 0, 2.25, 1.125, 3.9375 \| 3.9375 \| 298 s, 7423 | 28,17,20,17 \| 0.5625, 3.375, 1.6875, 3.375 \| 3.375 \| 89 s, 2727 | 28,17,20,17 \| 0.5625, 1.6875, 1.6875, 3.375 \| 3.375 \| 203 s, 5587 |
| 7 | 17,16,16,16 \| 1.125, 0, 0.5625, 2.25 \| 2.25 \| 152 s, 4184 | 18,17,16,17 \| 1.6875, 0.5625, 0, 2.25 \| 2.25 \| 94 s, 2952 | 18,17,16,17 \| 1.6875, 1.6875, 0, 1.6875 \| 1.6875 \| 185 s, 4527 |
| 8 | 18,4,16,20 \| 2.25, 1.125, 0, 1.6875 \| 2.25 \| 190 s, 4501 | 19,3,17,22 \| 3.9375, 1.6875, 1.6875, 3.375 \| 3.9375 \| 93 s, 2845 | 19,3,17,21 \| 1.6875, 1.6875, 0.5625, 1.6875 \| 1.6875 \| 169 s, 4599 |
| 9 | 22,1,19,4 \| -3.9375, -4.5, -5.625, -3.375 \| 5.625 \| 338 s, 8165 | 22,16,20,3 \| -3.9375, -3.9375, -3.9375, -2.25 \| 3.9375 \| 95 s, 3076 | 22,16,20,3 \| -3.9375, -3.9375, -3.9375, -2.25 \| 3.9375 \| 160 s, 5100 |

residual_mv: the largest 5.625 (sample 9, the last CI run's worst too) in the deck before, 4.5 (sample 3) here
(sample 9 3.9375), 3.9375 (sample 9) with trimfull; sample by sample within 1.6875 mV of the deck before's, less
than one trim step. Whole jobs: 2215 CPU s (246 a sample) before, 861 and 819 s (96 and 91 a sample, two rounds)
this deck, 1476 s (164 a sample) trimfull. This deck spends 38..45 ns of transient a sample: the trim search 8 to 11 cycles of 2 ns, the
change of cal 3.5 ns, the residual 10 to 11 cycles (20 to 22 tests); 86..96 s of analysis at 30 to 33 ms a time
point on this shared machine. What the target of about 60 s would need and this deck does not do: fewer than the
24 forced-history tests of 8 thresholds (the tests come two a cycle) or fewer decisions in the trim search than a
bisection's 5 and the logic's last steps.
Also run with this deck: `--at rawoff=1 --samples 2` (raw offsets 2.5, -2.5, -7.5, 2.5 and 2.5, 7.5, 12.5, 2.5 mV;
raw_mv 7.5 and 12.5, the deck before's 7.5 and 10 above; trims as the default run; 146 CPU s a sample) and
`--corner ss,ff --samples 2` (ss 18,18,23,1 and 17,3,5,17; ff 17,18,22,1 and 16,4,6,17; residual_mv 1.6875 in all
four, against the deck before's 2.25, 2.25, 3.375, 3.375 in the table above; 88 CPU s a sample). Not run: samples
10..20, ss and ff beyond samples 1 and 2, sf/fs; the ramp's two assumptions (a monotonic trim, a memory of one own
decision) were not checked apart from the trimfull comparison.

### sampler_offset: the trim search stopped once the rule decides (measured, not kept) and the figures of the current cells

The row offset_residual runs 20 mismatch samples of benches/sampler_offset.sp at tt in every CI run: 2,583 CPU s in
the clean-clone CI at b02e846, about 130 s a sample. Two levers were built and measured against the deck of
1f5820c on the same draws, and a third with them: (1) the raw thresholds after a 1 by a gallop from 0 on the raw
grid (0, +-5, +-10, +-20 mV, then the bisection between the last two levels; `--at rawfast=1`); (2) the trim search
stopped as soon as the logic's rule decides (bounds on the first code whose decision after the sampler's own 0 at
that code is 0, a start code from the raw offset, a gallop, then a bisection; `--at trimfast=1`); (3) the residual's
first thresholds by ramps from 0 .. 1.125 mV in place of the 3-step bisection over +-4.5 mV (tried with (1) and (2)
at b29306d only, then removed). The deck's header has the methods. (1) alone and (1) + (2) + (3) each shortened the
transient, and each moved the residual figure by more than the deck's bracket on equal trims, so the default deck (89a66b3 and later) simulates
what the deck of 1f5820c simulates, decision for decision, and (1) and (2) stay as development options that signoff
does not use.

Runs (all pinned to one core, `taskset -c 6`, on this 8-core machine shared with three other development jobs, load
average 7 to 16; extracted sampler, schematic ladder, clock buffers and latches; CPU s are user + system from
/usr/bin/time for whole jobs, so they carry the load):
- A: 1f5820c (the deck before), `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 20 --out
  /tmp/off_old` in a checkout of 1f5820c, 2026-12-21 from 21:10 UTC (load 5 at its start).
- B: b29306d, (1) + (2) + (3), the same command from 21:43 UTC, stopped after samples 1..4 (the figures below).
- C: c711925, (1) alone (its trim search and residual as at 1f5820c), from 22:12 UTC, stopped after samples 1 and 2.
- D: 89a66b3 (the default, (1) and (2) off), `--samples 2`, from 22:29 UTC: A's samples 1 and 2 to the last digit
  (every trim, threshold and figure, the same phases and 4680 and 4939 time points); 347 CPU s for the two.
- Diagnostic copies of A's and B's composed tt sample-1 decks with the mean of v(vref) over every 2.5 ns printed at
  the end (`meas tran ... avg v(vref)`), run together on the same core, 21:56 to 22:05 UTC: A 152.1 CPU s, B 114.9
  CPU s for the same sample (-24 %), the same phases and figures as in their signoff runs.

Phase lengths (events, one a 0.5 ns interval: raw, trim search, residual), time points and figures:

| tt sample | A (1f5820c) | B (b29306d: 1 + 2 + 3) | C (c711925: 1) |
|---|---|---|---|
| 1 | 51, 40, 42; 4680 points; s 1, 2, 6, -1; raw 2.5, -2.5, -7.5, 2.5; residual 0.5625 x 4 | 38, 21, 38; 3480; s 1, 2, 6, -1; raw the same; residual 1.6875, 2.8125, 2.25, 1.6875 | 38, 41, 42; 4263; s and raw the same; residual 1.6875 x 4 |
| 2 | 51, 40, 46; 4939; s 0, -4, -6, 1; raw 2.5, 7.5, 12.5, 2.5; residual 1.6875, -0.5625, -1.125, 0.5625 | 42, 21, 40; 3766; s 0, -3, -5, 1; raw 2.5, 7.5, 10, 2.5; residual 2.25, 2.8125, 3.375, 2.8125 | 42, 47, 42; 4692; s 0, -3, -6, 1; raw 2.5, 7.5, 10, 2.5; residual 1.6875, 1.6875, 0.5625, 1.6875 |
| 3 | 51, 39, 48; 4878; s 3, 2, 8, 3; raw -2.5, -2.5, -7.5, -2.5; residual 1.6875, 1.125, 4.5, 0.5625 | 38, 21, 40; 3547; s 3, 2, 7, 3; raw the same; residual 2.25, 2.8125, 3.375, 2.8125 | not run |
| 4 | 51, 42, 48; 4953; s 5, -1, 5, 2; raw -5, 2.5, -5, -2.5; residual 0.5625, -0.5625, 1.6875, 0.5625 | 35, 39, 42; 4096; s 5, -1, 5, 2; raw -2.5, 2.5, -2.5, -2.5; residual 1.125, -0.5625, 1.125, 0 | not run |

What each lever gave:
- (1) The raw phase: 51 events at 1f5820c in every sample of A, 35 to 42 with the gallop (-18 to -31 %). The raw
  offsets: the same in samples 1 and 3, one threshold a bracket (5 mV) apart in sample 2 (sampler 2, 12.5 -> 10 mV)
  and two in sample 4 (samplers 0 and 2, -5 -> -2.5 mV): within the bracket's +-2.5 mV of each other's mid-point,
  but not the same brackets, so the decisions near those thresholds were not the same as A's (the tests come at other
  times). Alone (C) it moved every residual of sample 1 by +1.125 mV at the same trims, and in sample 2 one trim by a
  step (sampler 1, -4 -> -3) and the residuals by 0 to +2.25 mV (residual_mv 1.6875 in both).
- (2) The trim search: 39 to 42 events at 1f5820c, 21 to 39 stopped once the rule decides (B). Its codes: the same
  in samples 1 and 4, one step higher in samplers 1 and 2 of sample 2 and sampler 2 of sample 3 (both searches are
  the logic's rule under the deck's assumptions of a monotonic trim and a one-decision memory; they took their
  decisions in another order, and where they differ the sampler's state reached further back than its last
  decision). Residuals moved by -0.56 to +2.25 mV where the trim was the same, by up to +4.5 mV where it was not;
  residual_mv 2.8125, 3.375, 3.375, 1.125 against A's 0.5625, 1.6875, 4.5, 1.6875.
- (3) Not measured apart from (1) and (2); B's residual phase took 38 to 42 events against A's 42 to 48.

Cause of the moved residuals (diagnostic copies, tt sample 1): every offset is referred to vref at the operating
point, and vref's mean sat at +0.1 to +0.5 mV from it in the raw phase of both decks, then at -0.6 to -0.9 mV in A's
trim search against +1.7 to +2.3 mV in B's, and at -1.2 to -1.7 mV in A's residual phase against +0.3 to +1.5 mV in
B's (falling through it). The ladder's output settles in tens of ns (its 7.2 pF of decoupling behind about 5 kohm),
so its level in the residual phase depends on how long each phase before it lasted and on which codes the search
visited; a threshold measured against vref at the operating point moves with it. The residual figure thus carries a
dependence on the deck's own timeline of about 2 mV, which the deck's stated accuracy (a 1.125 mV bracket a
threshold) does not include. That affects the deck of 1f5820c as much as these forms: its figures are those of its
own timeline. A shorter deck that keeps today's figures needs a residual that does not depend on the timeline, for
example thresholds measured once vref has settled in cal low at the trims found (several tens of ns more), or
referred to vref's own mean during each test (a change of what the figure includes: the ladder's output impedance
would then enter only through that mean). Neither was built here.

Failures met (cause, fix):
- A composed deck run by hand drew other mismatch values than signoff's run of the same seed (tt sample 1: raw
  offsets 2.5, -7.5, 7.5, 5 mV against 2.5, -2.5, -7.5, 2.5). Cause: signoff's runs read its .spiceinit
  (SPICE_USERINIT_DIR: `set ngbehavior=hsa`, numdgt, norefvalue), which the hand run did not, and the compatibility
  mode changes how the kit's mismatch expressions are drawn. Fix: hand runs with signoff's .spiceinit; the test
  below writes the same settings and checks that ngspice reports the hsa mode.
- B's residuals moved although its trims were A's (above). Cause: vref's state. Fix: (1) and (2) off by default.

tests/test_sampler_offset.py runs the deck itself (its control section unchanged; only its four sampler instances
get parameters) on the ideal stand-in cells of tests/cases/sampler_offset_standin.sp: samplers with a known
threshold in cal low and in cal high, a trim gain of 2 mV a code, a history term of +-0.3 mV (the previous sampler's
1 or 0) and a memory of +-0.15 mV of their own last decision. Worked answers: every raw and trimmed threshold, the
four trims (one sampler alternates at s = 3, so the logic's majority gives s = 4 where a first 0 after a 1 gives 3),
raw_mv and residual_mv with the worst positive on one sampler and negative on another, two failed calibrations (a 0
at -15, a 1 at +15: cal_failed = 2, trims 16), rawoff = 0, and no figure for a residual beyond the reach or a sampler
that never decides 1; the default and `rawfast = 1, trimfast = 1` must give the same answers. 11 passed (about 15 CPU
s). Each part failed on a deliberately broken copy of the deck: the majority rule as a first 0 after a 1 (1 failed),
the bisection's ends swapped (3), the worst as the least (4), the forced histories swapped (4), the failures not
caught (1). The first stand-in clock came 30 ps after the source edge, before dq had settled from the forced level,
which made every threshold after a 1 read low and after a 0 high; the stand-in clock buffer now has 150 ps of delay,
as the real cells' 190..240 ps.

The current cells' figures at tt (run A, 1f5820c; the default deck of 89a66b3 simulates the same, run D):
Run A, tt samples 1..20 (cal_failed 0 in every sample; s the signed trims of samplers 0..3, their codes in brackets; the whole job 3,290 CPU s, 165 a sample, 21:10 to 23:15 UTC, load average 5 at its start, 7 to 16 while it ran and 4 at its end, its core shared with one to three other runs of this work for most of it):

| sample | s (trim codes) | raw offsets, mV | residual offsets, mV | raw_mv | residual_mv | ns of transient; time points |
|---|---|---|---|---|---|---|
| 1 | 1, 2, 6, -1 (17, 18, 22, 1) | 2.5, -2.5, -7.5, 2.5 | 0.5625, 0.5625, 0.5625, 0.5625 | 7.5 | 0.5625 | 67.85; 4680 |
| 2 | 0, -4, -6, 1 (16, 4, 6, 17) | 2.5, 7.5, 12.5, 2.5 | 1.6875, -0.5625, -1.125, 0.5625 | 12.5 | 1.6875 | 69.85; 4939 |
| 3 | 3, 2, 8, 3 (19, 18, 24, 19) | -2.5, -2.5, -7.5, -2.5 | 1.6875, 1.125, 4.5, 0.5625 | 7.5 | 4.5 | 70.35; 4878 |
| 4 | 5, -1, 5, 2 (21, 1, 21, 18) | -5, 2.5, -5, -2.5 | 0.5625, -0.5625, 1.6875, 0.5625 | 5 | 1.6875 | 71.85; 4953 |
| 5 | -2, 2, 2, 3 (2, 18, 18, 19) | 2.5, -2.5, 2.5, -2.5 | -0.5625, 0.5625, 0.5625, 0.5625 | 2.5 | 0.5625 | 67.35; 4836 |
| 6 | 12, 1, 4, 1 (28, 17, 20, 17) | -17.5, 2.5, -2.5, 2.5 | -1.125, 2.25, 1.6875, 3.375 | 17.5 | 3.375 | 70.85; 4797 |
| 7 | 2, 1, 0, 1 (18, 17, 16, 17) | 0, -2.5, 2.5, 2.5 | 1.125, -0.5625, -1.125, 2.25 | 2.5 | 2.25 | 73.35; 5129 |
| 8 | 3, -3, 1, 5 (19, 3, 17, 21) | 0, 7.5, 2.5, -5 | 1.6875, 1.6875, 0.5625, 1.6875 | 7.5 | 1.6875 | 68.85; 4698 |
| 9 | 7, 0, 4, -3 (23, 16, 20, 3) | -12.5, -2.5, -12.5, 2.5 | -2.8125, -3.9375, -5.0625, -2.8125 | 12.5 | 5.0625 | 74.35; 5288 |
| 10 | 0, 2, 10, -6 (16, 18, 26, 6) | 2.5, -2.5, -12.5, 12.5 | 1.6875, -1.125, -0.5625, 1.125 | 12.5 | 1.6875 | 68.35; 4690 |
| 11 | 6, 7, 7, 2 (22, 23, 23, 18) | -7.5, -7.5, -7.5, -2.5 | 1.125, 0.5625, 1.6875, 1.6875 | 7.5 | 1.6875 | 71.35; 4946 |
| 12 | -5, -7, 1, 6 (5, 7, 17, 22) | 12.5, 12.5, -2.5, -7.5 | 1.6875, -0.5625, -1.125, 0.5625 | 12.5 | 1.6875 | 65.85; 4614 |
| 13 | 3, 9, 0, 3 (19, 25, 16, 19) | -2.5, -12.5, 2.5, -2.5 | 0.5625, 1.125, -1.125, 1.125 | 12.5 | 1.125 | 68.85; 4639 |
| 14 | -2, 4, 0, 8 (2, 20, 16, 24) | 7.5, -7.5, 2.5, -7.5 | 0.5625, -1.6875, 2.25, 1.6875 | 7.5 | 2.25 | 72.35; 4938 |
| 15 | -7, 1, -2, 3 (7, 17, 2, 19) | 12.5, -2.5, 7.5, -2.5 | 1.6875, 1.125, 0.5625, 1.6875 | 12.5 | 1.6875 | 69.85; 4880 |
| 16 | -3, -1, -1, 7 (3, 1, 1, 23) | 7.5, 2.5, 2.5, -7.5 | 0.5625, 0.5625, 0.5625, 0.5625 | 7.5 | 0.5625 | 69.35; 4816 |
| 17 | 5, 6, 5, 3 (21, 22, 21, 19) | -7.5, -5, -7.5, -2.5 | -1.6875, 1.125, 0.5625, 2.25 | 7.5 | 2.25 | 66.85; 4694 |
| 18 | 1, -2, 2, -6 (17, 2, 18, 6) | 2.5, 7.5, 2.5, 7.5 | 0.5625, 1.125, 1.125, -1.6875 | 7.5 | 1.6875 | 66.35; 4529 |
| 19 | -1, 6, 0, 0 (1, 22, 16, 16) | 2.5, -7.5, 2.5, 2.5 | 0.5625, 1.6875, 1.6875, 1.125 | 7.5 | 1.6875 | 71.35; 4896 |
| 20 | -1, -3, -1, 2 (1, 3, 1, 18) | 7.5, 7.5, 2.5, -2.5 | 2.25, 1.6875, 0.5625, -2.25 | 7.5 | 2.25 | 70.85; 5062 |

residual_mv 0.5625..5.0625 mV (worst sample 9, as in the clean-clone CI at b02e846: 5.0625 mV at sample 9, 20 values from 0.5625), raw_mv 2.5..17.5 mV, 65.85..74.35 ns of transient, 4529..5288 time points.

sweeps/offset_corners.sh now writes each sample's own lines (trims, raw and residual offsets, the transient's length,
time points and phases) beside signoff's summary, so that a later run can be compared seed by seed; the record of
fe0635c (docs/sweeps/offset_ss_ff.txt) holds only the ranges, of the cells before the srlatch's Cw_qb and the vref
route counted once.

The default deck at ss and ff (89a66b3, `signoff sim signoff/igmara.toml sampler_offset --corner ss,ff --samples 3 --out /tmp/off_ssff`, the same core, 2026-12-21 from 22:37 UTC, load 9 to 12; the whole job 939 CPU s, 156 a sample, its core shared with one other run of this work):

| sample | s (trim codes) | raw offsets, mV | residual offsets, mV | raw_mv | residual_mv | ns of transient; time points |
|---|---|---|---|---|---|---|
| ss 1 | 2, 2, 7, -1 (18, 18, 23, 1) | 2.5, -2.5, -7.5, 5 | 2.8125, 1.6875, 1.6875, 1.6875 | 7.5 | 2.8125 | 69.35; 4510 |
| ss 2 | 1, -3, -5, 1 (17, 3, 5, 17) | 2.5, 7.5, 12.5, 2.5 | 1.6875, 1.6875, 1.6875, 1.6875 | 12.5 | 1.6875 | 70.85; 4601 |
| ss 3 | 3, 3, 8, 3 (19, 19, 24, 19) | -2.5, -2.5, -7.5, -5 | 1.6875, 1.6875, 3.9375, 1.125 | 7.5 | 3.9375 | 74.35; 4819 |
| ff 1 | 1, 2, 6, -1 (17, 18, 22, 1) | 0, -2.5, -7.5, 2.5 | 0, 1.6875, 0.5625, 0.5625 | 7.5 | 1.6875 | 71.35; 5170 |
| ff 2 | 0, -4, -6, 1 (16, 4, 6, 17) | 2.5, 7.5, 12.5, 2.5 | 1.6875, -0.5625, -1.125, 0.5625 | 12.5 | 1.6875 | 69.85; 5039 |
| ff 3 | 3, 2, 7, 3 (19, 18, 23, 19) | -2.5, -2.5, -7.5, -2.5 | 0.5625, 1.6875, 1.6875, 0.5625 | 7.5 | 1.6875 | 66.85; 4811 |

ss: residual_mv 1.6875..3.9375 (worst sample 3), raw_mv 7.5..12.5; ff: residual_mv 1.6875 in all three, raw_mv 7.5..12.5; no calibration failed. Against the record of fe0635c (the 20 samples at each corner, older cells): its ss worst, 3.9375 mV at ss sample 3, is this run's ss sample 3 too; its ranges were ss residual 1.6875..3.9375 and raw 2.5..17.5, ff residual 0.5625..2.8125 (worst ff sample 6, not run here) and raw 2.5..17.5. No other seed of that record can be matched (it holds ranges only).

Not run: all 20 samples in B or C (stopped to leave the core to A and D), (1) or (2) at ss and ff, the logic's whole
sequence (trimfull = 1) on these samples, sf/fs.

## srlatch balanced (Cw_qb)

srlatch's comment said that q and qb carry equal loads, but Cw_q (6 fF, q's route to demux12) was on q only, and its "about 40 and 70 ps" disagreed with its own 44 / 50 ps (figures of the first cut, 837defe, measured in
another form). Choice: balance the latch. Every transition is a race in which the driven side overpowers the other
side's feedback device while that side flips; with equal loads a set and a reset race alike, so the latch takes,
holds and recovers a 1 as it does a 0; and the layout draws the halves mirrored, which gives qb a stub like q's
anyway. cells/srlatch.sch gets Cw_qb = 6 fF on qb. benches/demux12.sp now prints srlatch 0's own delays (s and r to
q and to qb, 50 % to 50 %, from the input edge that caused each output edge; s and r from a sampler-sized inverter
with 3 fF each, q into demux12's d0 input).

`signoff sim signoff/igmara.toml demux12 --corner tt -j 1` (schematic, 2026-12-21, the machine at a load average of
13 to 17): before, the cells of fe0635c with the bench of d37e667 (12:39 to 12:42 UTC, 147 CPU s); after, the
cells of 7339e9a (12:44 to 12:48 UTC, 167 CPU s; later commits change srlatch's drawing and comment only, the same
netlist):

| figure (tt) | before (qb unloaded) | after (Cw_qb 6 fF) |
|---|---|---|
| s to q / r to q, ps | 87.6 / 53.2 | 89.8 / 52.8 |
| s to qb / r to qb, ps | 26.4 / 60.3 | 47.3 / 81.8 |
| four srlatch cells, uA | 26.88 | 32.29 |
| wrong bits / bits checked | 0 / 184 | 0 / 184 |
| stage-A setup / hold, least of 4 lanes, ns | 0.650 / 0.847 | 0.650 / 0.846 |
| d change after its phase edge, lanes 0..3, ns | 0.350 0.347 0.350 0.379 | 0.349 0.347 0.349 0.381 |
| d3 change -> presenting wclk edge, ns | 2.490 | 2.488 |
| demux12 supply current, uA | 98.87 | 98.86 |

The same bench after, at ss and ff (the cells of 7339e9a, 13:21 to 13:26 and 13:28 to 13:33 UTC, 148 and 158 CPU s):
s to q / r to q / s to qb / r to qb 117.0 / 70.9 / 63.6 / 108.0 ps at ss and 72.5 / 41.7 / 37.0 / 65.5 ps at ff; four
latches 31.55 / 33.59 uA; 0 of 184 bits wrong, stage-A setup / hold 0.635 / 0.860 ns (ss) and 0.658 / 0.839 ns (ff).
ss and ff were not run before the change.

After: qb rises 82 ps after r and falls 47 ps after s, as q rises 90 ps after s and falls 53 ps after r; before,
qb's edges (26 / 60 ps) matched neither of q's. The cost is 1.35 uA a latch (2.4 uW at 1.8 V) and 2 ps on s to q;
demux12's margins do not move. The first cut's 44 / 50 ps (s to q / r to q) are not this circuit's figures in this
measurement: q's rise is the slower edge (one inverter more, and MP5 fights MN2 until qb has fallen).

Failure met (cause, fix): srlatch's comment described loads and delays that the circuit did not have: "equal
loads" with the 6 fF route estimate on q only, and delays from the first cut's measurement (44 / 50 ps, and "about 40 and 70 ps" beside them).
Cause: the route estimate was added on q's side only, and no bench printed the latch's own delays, so the figures
were never read again. Fix: Cw_qb = Cw_q (the halves balanced), benches/demux12.sp prints the four delays, the
comment quotes them.
