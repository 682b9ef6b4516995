# Sampler: design notes

Cell `sampler` (cells/sampler.sch/.sym, written by cells/gen/sampler.py). Benches: benches/sampler_offset.sp,
benches/sampler_dfe.sp, benches/sampler_race.sp (signoff benches of the same names, cell `sampler`). All
figures here are from the schematic (transistors, estimated wire loads), not from an extracted layout.

## Topology (first cut)

- Input switches: nfet pass devices (the signal is 0..0.35 V, where an nfet passes and a pfet would not).
  cal low: din <- dq (MS1, gate calb); cal high: din <- vref (MS2). The pair's other gate takes vref through
  an always-on copy (MS3) so that both gates see the same series resistance and junctions.
- Stage 1: clkb-gated pfet tail (MT), PMOS pair (M1 on din, M2 on vref), integrating nodes dip/din_ reset to
  vss by nfets on clkb. Evaluates while clk is high (clkb low).
- Stage 2: nfets MI1/MI2 driven by dip/din_ under a cross-coupled latch (MN1/MN2, MP1/MP2), X nodes precharged
  high by pfets on clk; output inverters (outp = not xn, outn = not xp): both outputs low in reset.
- DFE: three binary-weighted pfet current limiters from the stage-1 tail (gates dfeb2..0, static), plus an
  always-on base limiter, into one node td; one pfet steering pair from td (MDA to dip, gate dfen; MDB to
  din_, gate dfep). dfep high (previous 1): current into the dq side, the threshold rises.
- Trim: nfet varactors (gate on dip or din_, source/drain on a control net), binary 1/2/4/8 per side. A
  control net low turns its varactor on (capacitance on that integrating node); each control net is driven by
  an inverter from NOR2(trimb_k, sign), so that every control net has the same driver whatever the code.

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

## Figures (final cut)

Command: `signoff sim -j 2 signoff/igmara.toml sampler_dfe sampler_race sampler_offset --corner tt,ss,ff`
(schematic; sampler_offset ran its 20 fixed-seed mismatch samples at each corner, seeds 1..20). All four rows
met at every corner run. Not run: the sf/fs process corners, an extracted layout (none exists yet).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| sampler_race decide_settle_ps | 289.5 | 350.7 | 239.7 | dfe_race, max 450 at ss: met |
| decide_ps (clk 50 % to out 50 %, 20 mV) | 232.3 | 282.7 | 189.7 | - |
| tap rise 10-90 % / fall 90-10 % at B's DFE input, ps | 70.4 / 77.3 | 84.8 / 100.6 | 62.1 / 65.5 | - |
| reset_ps (clk falling 50 % to output falling 50 %) | 257.9 | 334.0 | 207.3 | - |
| clk rise 10-90 % at A's clk pin (bench driver), ps | 53.2 | 64.6 | 44.8 | - |
| mean supply current of sampler A, uA | 77.0 | 75.7 | 82.2 | - |
| sampler_dfe tap0..tap7, mV | 4.4, 23.6, 43.1, 64.3, 83.2, 101.1, 115.4, 130.8 | 0.6, 15.4, 31.1, 49.1, 63.6, 79.1, 91.4, 104.9 | 4.2, 24.9, 45.7, 69.3, 89.1, 109.7, 126.3, 144.4 | - |
| tap_range_mv | 126.4 | 104.3 | 140.2 | dfe_range, min 80: met |
| least_step_mv | 14.4 | 12.3 | 16.6 | dfe_monotonic, min 1: met |
| sampler_offset raw_mv over 20 samples (signed) | -11.3..+11.2, sigma 6.0 | -11.3..+11.0, sigma 5.9 | -11.7..+11.2, sigma 6.1 | - |
| residual_mv, largest of 20 samples | 2.92 (sample 5) | 3.82 (sample 5) | 2.30 (samples 5, 7) | offset_residual, max 12: met |
| no mismatch (plain deck run): raw_mv / trim_code / residual_mv | 0.03 / 17 / 2.04 | -0.21 / 17 / 2.18 | -0.26 / 17 / 1.68 | - |

raw_mv is signed: the dq level above vref at which outp starts to win (positive: dq must exceed vref).
The no-mismatch line comes from plain ngspice runs of the same deck in a scratch folder, behind a header
written like signoff's (the same kit model files, .temp, vdd/vddq, MC_MM_SWITCH=0) and the final netlist, since
the signoff run above ran only the mismatch samples of that bench.

Samples at tt (sample: raw_mv | trim_code | residual_mv): 1: -2.37|18|1.51, 2: -2.67|18|0.66, 3: 1.55|16|1.57,
4: 10.93|5|0.83, 5: -0.91|18|2.92, 6: 5.48|2|1.45, 7: -1.49|18|2.48, 8: 11.22|5|1.74, 9: 3.02|1|1.22,
10: 5.54|2|1.54, 11: 4.31|2|0.16, 12: -1.67|17|0.28, 13: 5.77|2|1.36, 14: 7.71|3|1.25, 15: -0.09|17|1.89,
16: -11.34|23|1.30, 17: 6.36|2|2.80, 18: 3.31|1|1.89, 19: 1.08|16|1.07, 20: -10.46|23|1.89.

Trim transfer at tt, no mismatch (normal-mode threshold against the signed trim value s; s < 0 is trim4 = 0):
s = 0: 0.07, 1: 2.1, 3: 6.1, 4: 8.1, 7: 14.0, 8: 16.0, 11: 21.5, 12: 23.4, 15: 28.6 mV; s = -1: -2.0, -4: -8.1,
-7: -14.1, -8: -16.2, -12: -24.0, -15: -29.5 mV (the other codes were not run one by one). At ss s = 3, 4, 7, 8, 15: 7.0, 9.4, 16.3, 18.8, 33.8 mV; at
ff s = 7, 8: 13.1, 15.0 mV. (Bisection decks in a scratch folder, same header as signoff's.)

Pins (scratch deck at tt, final netlist): clk 1.8 fF, clkb 11.4 fF (charge over a 0..vdd edge / vdd; clkb carries
the 8 um stage-1 tail and the reset nfets), dfep/dfen 0.9..1.8 fF, dq 11.2 fF small-signal at 1 GHz in reset
(21.7 fF with clk held high, the pair conducting). DFE with both dfep and dfen low at code 7: threshold moves
0.1 mV (tt), 0.2 mV (ss) (measured with the 0.5 um limiters, before fix 11).

Energy: ~77 uA from 1.8 V at 500 MHz is 0.28 pJ a decision (each sampler decides one bit in four), 0.28 pJ/bit for
the four samplers (clock pins not included: they are charged by the clock buffers).

## Notes for the lane and the top level
- clkb must be the phase 180 degrees away; stage 1 starts when clkb falls and stage 2 when clk rises, so a late
  clkb delays the decision (clk/clkb skew was not swept). clkb loads its buffer with ~11 fF a sampler, clk with ~2 fF.
- The outputs stay valid to the end of the clk-high half and return low 210..335 ps after clk falls.
- trim_code: 16*trim4 + magnitude; trim4 = 0 lowers the threshold (capacitance on the dq side). The search
  takes the first code, in signed order -15..+15, at which cal-mode decisions turn to outn; the residual is
  then between 0 and one step (~2 mV) above zero, plus the cal/normal-mode difference (< 2 mV seen).
- Uses nfet_01v8_lvt only for the stage-2 nfets (MI1/MI2, MN1/MN2), for speed at ss.
