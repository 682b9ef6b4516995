# ODT, Vref ladder, SR latch and demux: design notes

Cells: `odt`, `vref_ladder` (with its sub-cell `vref_ladder_dec3`), `srlatch`, `demux12` (with its sub-cell
`demux12_ff`), xschem cells in cells/, drawn by hand. Benches: benches/odt.sp (signoff bench `odt`),
benches/vref_ladder.sp and benches/demux12.sp (signoff benches `vref_ladder` and `demux12`, with no rows of their
own: `signoff sim` runs them, `signoff run` does not). Every figure below is from the schematics (transistors, kit
resistors and capacitors, estimated wire loads), not from an extracted layout, and names the run that made it.

Commands (from the worktree's root, after `make netlist`):

```
signoff sim signoff/igmara.toml odt --corner tt
signoff sim signoff/igmara.toml vref_ladder --corner tt     # also ss, ff
signoff sim signoff/igmara.toml demux12 --corner tt         # also ss, ff
```

## Vref per code

vref = VDDQ x (6 + code) / 115 for code 0..63 (115 identical units, taps n6..n69): code 0 = 5.217 %, code 63 =
60.000 % of VDDQ, one step 0.8696 % of VDDQ (5.217 mV at 0.6 V). The ratio holds at every corner (identical units);
the bench measures it within 0.0074 mV at tt. The code nearest 175 mV at tt is code 28 (177.39 mV; code 27 is
172.17 mV), the code that the interfaces fix for the lane's input common mode.

vref at tt in mV (`signoff sim ... vref_ladder --corner tt` at da7d040, op with the four samplers on vref):

| code | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 31.304 | 36.522 | 41.739 | 46.957 | 52.174 | 57.391 | 62.609 | 67.826 |
| 8 | 73.043 | 78.261 | 83.478 | 88.696 | 93.913 | 99.130 | 104.348 | 109.565 |
| 16 | 114.783 | 120.000 | 125.217 | 130.435 | 135.652 | 140.869 | 146.087 | 151.304 |
| 24 | 156.522 | 161.739 | 166.956 | 172.174 | 177.391 | 182.609 | 187.826 | 193.043 |
| 32 | 198.261 | 203.478 | 208.696 | 213.913 | 219.130 | 224.348 | 229.565 | 234.783 |
| 40 | 240.000 | 245.217 | 250.435 | 255.652 | 260.869 | 266.087 | 271.304 | 276.522 |
| 48 | 281.739 | 286.956 | 292.174 | 297.391 | 302.609 | 307.826 | 313.043 | 318.261 |
| 56 | 323.478 | 328.696 | 333.913 | 339.130 | 344.348 | 349.565 | 354.784 | 359.993 |

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| odt `r_ohm` (row 54..66 ohm at tt) | 59.94 | 70.90 * | 50.45 * |
| odt pad capacitance at 1 GHz, fF | 13.47 | 16.3 * | 10.7 * |
| vref code 0 / code 63, mV | 31.304 / 359.993 | 29.739 / 341.999 | 32.870 / 378.000 |
| vref range, % of VDDQ | 5.217..59.999 | 5.217..60.000 | 5.217..60.000 |
| vref largest / smallest step, mV | 5.219 / 5.209 | 4.973 / 4.940 | 5.479 / 5.478 |
| largest deviation from VDDQ x (6 + code) / 115, mV | 0.0074 | 0.018 | 0.0001 |
| ladder current from vddq, uA | 40.34 | 33.16 | 49.33 |
| kickback on vref, samplers clocking, peak to peak, mV | 1.12 (code 28) | 0.95 (code 31) | 1.35 (code 31) |
| mean shift of vref while clocking, mV | -0.11 (code 28) | -0.26 (code 31) | -0.05 (code 31) |
| vref settling to 1 mV: up / down, ns | 235 (28->63) / 139 (63->0) | not settled in 300 ns (0->63, see failure 10) / 170 (32->0) | 210 (0->63) / 103 (32->0) |
| vref settling to 1 mV: 31->32, ns (step, mV) | not valid (see failure 9) | 84 (4.710) | 67 (5.457) |
| srlatch s->q / r->q, ps (Cw_qb added) | 89.8 / 52.8 *** | 117.0 / 70.9 *** | 72.5 / 41.7 *** |
| demux12 wrong bits / bits checked (PRBS7) | 0 / 184 | 0 / 184 | 0 / 184 |
| demux12 stage-A setup / hold, least of 4 lanes, ns | 0.650 / 0.847 | 0.635 / 0.861 | 0.658 / 0.839 |
| d3 change -> presenting wclk edge, ns | 2.490 | 2.580 | 2.458 |
| phase-3 clock edge -> presenting wclk edge, ns | 2.869 | 2.982 | 2.796 |
| demux12 supply current, uA (power, uW) | 98.87 (178.0) | 95.18 (162.8) | 105.76 (199.9) |
| bench clock drivers for ph0/ph180 with demux12 load, uA | 66.13 | 62.85 | 69.70 |
| four srlatch cells, uA | 32.29 *** | 31.55 *** | 33.59 *** |

Runs: odt tt at 16c4113 (same as before the redraw). vref_ladder tt at da7d040 (bench sequence 28, 63, 0, 31, 32:
kick and mean shift at code 28, up = 28->63, down = 63->0); vref_ladder ss at 8ecc1f6 (sequence 31, 32, 0, 63 with
300 ns windows: kick and mean shift at code 31, down = 32->0); vref_ladder ff at 41a9f0d (the same with 500 ns for
the full-scale 0->63). demux12: its cells as at 16c4113 (unchanged since), run at tt, ss and ff; the redrawn demux12
is device for device the first cut, and its tt and ss figures are those of the first cut to the last printed digit
(ff: 105.76 against 105.8 uA, the rest within the first cut's rounding). * odt at ss and ff and ** srlatch: from the first-cut runs (837defe), not run again here (the odt
netlist is unchanged; the srlatch belongs to the sampler block). *** srlatch with Cw_qb (7339e9a), benches/demux12.sp of
d37e667 (its own delays printed), 2026-12-21: docs/notes/sampler.md, "srlatch balanced"; the table's other demux12
figures are those of 16c4113 (the balanced latch moved them by at most 2 ps and 0.01 uA at tt; at ss the same run gave
setup / hold 0.635 / 0.860 ns, at ff 0.658 / 0.839 ns, 0 of 184 bits wrong at each).

The odt row is held at tt only; ss and ff move the total with the kit's resistor corners (body +-14 %,
heads +-12.5 %) as intended, the switch being 4.5 ohm of the 60 (7.5 %). The vref code-to-ratio map is the same at
every corner (identical units), so the step scales with VDDQ. The demux figures use d[k] changing 0.35 ns after its
phase edge (tt). A sweep of the d timing at ss (first cut) gave 0 wrong bits with d at 0.735 ns after its phase edge
and errors (23 of 184) at 0.83 ns: the allowed 0.6 ns has 0.13..0.23 ns to spare. At ff with d only 0.11 ns after the
phase edge there were no errors (hold side). Latency to the specification's pad crossing adds the ~0.25 ns from the
bit's pad crossing to its sampling instant: about 3.2 ns at ss against the 6 ns limit (the lane bench measures the
row itself). 184 bits a corner prove no error rate; they check the demux's alignment and timing.

## Design choices

- odt: six res_high_po_5p73 units (L 4.59 um, 333 ohm each: 58.8 ohm head + 274 ohm body) in parallel,
  55.5 ohm, behind a 200 um nfet to vss (4.5 ohm). The switch sits at the ground end, where its large
  drain junction is shunted by its own on-resistance, so the pad sees only the resistors' pad-side
  poly capacitance (13.5 fF). 0.17 mA per um of resistor width at the 0.36 V high level. Drawn as one
  vector instance R[6:1] (six kit instances).
- vref_ladder: 115 identical res_high_po_5p73 units (L 1.0, 129.5 ohm, 14.9 kohm), taps 6..69 for codes 0..63
  (5.2..60.0 % of VDDQ): the range reaches past the eye's upper fail edge after DFE (about 285 mV at tt, 311 mV at
  ff) with room, so the margin map shows both edges. A two-level 8x8 nfet tree decoded by two 3-to-8 decoders
  (sub-cell vref_ladder_dec3; about 140 transistors against ~900 for a 6-to-64 decoder; 8 junctions on vref
  instead of 64; every group node always sits on its own tap), and 7.2 pF of MIM (four 30 x 30 um cap_mim_m3_1)
  on vref. 40 uA from VDDQ (24 uW, 0.012 pJ a bit), settling time constant about 41 ns at mid-string.
- srlatch: NOR-type (cross-coupled NOR2 state) with direct set/reset drivers, so each output edge is one
  or two gates after its input. The two halves are mirror images in load as in devices: qb, which has no consumer,
  carries the same 6 fF route estimate as q (Cw_qb = Cw_q; docs/notes/sampler.md, "srlatch balanced").
- demux12: static transmission-gate master-slave flip-flops (sub-cell demux12_ff) clocked directly by the
  complementary ph0/ph180 pair (no local clock inverters). Stage A captures each d[k] on the phase edge nearest the
  middle of its window (d0 on ph180, d1 and d2 on ph0, d3 on ph180), stage C moves d0..d2 to ph180, so
  the nibble is in the ph180 domain; wclk is ph0 divided by 2 (its edges 1 ns from every nibble change),
  L captures the nibble on wclk falling and W the word on wclk rising. 20 flip-flops in all, drawn as the
  vector instances XA[3:0], XC[2:0], XL[3:0], XW[7:0] and XDIV.

## The vref route counted once

(The srlatch's balance, Cw_qb, with its before and after figures on benches/demux12.sp: docs/notes/sampler.md,
"srlatch balanced".)

**Vref route.** The route from the ladder along the four samplers was counted twice: 20 fF inside
cells/vref_ladder.sch (Cw_vref, "~200 um at 0.1 fF/um") and 25 fF at the level above (spice/igmara_rx.sp's Cw_vref,
"~150 um at 0.15 fF/um"), 45 fF in every bench that holds the cell with the top's route beside it, and in
fixture/sampler_array.sp's network (Cwl 20 fF and Cw 25 fF). Kept in one place, the level above, where the other
routes between cells are (Cw_dq, Cw_dqs*, Cw_ckdly): the cell's Cw_vref and the fixture's Cwl are gone, and
spice/igmara_rx.sp's Cw_vref (25 fF) is the route's one estimate; benches/vref_ladder.sp, model_vref.sp,
sampler_offset.sp and model_pulse.sp add it beside the cell, as before. Against the 7.2 pF decap this is 0.3 % of the
node's capacitance.

`signoff sim signoff/igmara.toml vref_ladder --corner tt -j 1` (schematic, 2026-12-21, the machine at a load average
of 13 to 17): before, the cells of fe0635c (12:36 UTC; it did not finish within the bench's 30 minutes, 1,186 CPU s,
but printed its DC part first); after, the cells of 7339e9a (12:49 UTC, stopped at 13:10 to run again under the
longer bound). Their DC parts (the code loop, the four samplers on vref, clocks stopped) are the same to the last
printed digit: vref code 0 / 28 / 63 31.3043 / 177.391 / 360.003 mV, steps 5.21206 .. 5.22258 mV (mean 5.21744),
largest deviation from VDDQ x (6 + code) / 115 0.0048 mV, 40.342 uA from VDDQ; a capacitor moves no DC level.
Run again under the 90-minute bound from 13:10 UTC, both at once (the before run with fe0635c's vref_ladder netlist),
each had printed its DC part (the same figures again) and was still in its 1100 ns transient after 41 minutes, when
both were stopped at 13:52 to leave the cores to the model's fit: the kickback and settling figures were not obtained
before or after this change (at 0.3 % of vref's capacitance they are not expected to move beyond their last digits;
not checked).

## Design failures met

1. srlatch, first version (plain cross-coupled NOR pair with output inverters): the reset path r -> x ->
   y (through the two-PMOS stack) -> q took 230 ps at tt and the set path 120 ps, so d0/d2 reached
   demux12 0.49 ns after their phase edge, most of the 0.6 ns window. Cause: the series-PMOS rise sits
   in the path of every q fall. Fix: direct drivers (r pulls q down through one NMOS, s pulls q up
   through one PMOS gated by an inverted s) with weak NOR feedback devices holding the state: 44/50 ps.
   (Those 44 / 50 ps were measured in the first cut's own form; benches/demux12.sp, 50 % of s or r to 50 % of q,
   gives 87.6 / 53.2 ps for the same circuit: docs/notes/sampler.md, "srlatch balanced".)
2. odt: a resistor instance with the multiplier m = 6 on the kit's resistor subcircuit came out at
   348 ohm in ngspice, the value of one unit: the multiplier was not applied to that subcircuit. Fix:
   each parallel unit is its own instance (now the vector instance R[6:1]; the same holds for the ladder's
   four decap units C1[3:0]).
3. demux12 bench, control script: `let got = wv > vh` is an output redirection in ngspice's control
   language (it wrote files named `vh` and left `got` equal to the voltage), so every bit was counted
   wrong (160 of 160). Fix: the word operators gt, lt, ne, ge in every comparison.
4. Bench control scripts: vectors made before `linearize` or before another `op` are not in the new
   current plot (`te1` undefined after linearize; the vref code loop lost its state after each op). Fix:
   linearize right after tran and measure on that plot; keep the vref loop's state in `set` variables.
5. demux12 bench: the bench's clock inverters delay ph0/ph180 by ~0.1 ns, so d timing measured against
   the ideal stimulus frame was off by that much. Fix: the clock pulses start tckd = 0.1 ns early (the
   bench prints the residual, 1..9 ps), and every lane's timing is measured from the real ph0/ph180 edges.
6. vref_ladder with the four real samplers clocking on vref (first bench run of the widened ladder, then 115 units
   of res_high_po_2p85, 257 ohm each, 29.6 kohm, and 1.8 pF): the kickback was 5.9 mV peak to peak over
   20..60 ns at code 28 and the mean sat 1.1 mV low (tt); 40 ns scratch runs showed 4.1 mV peak to peak with the
   PRBS on dq and 3.3 mV with dq static, a spike at every phase edge (0.5 ns apart). Cause: each sampler's
   clocked input stage couples a charge of a few fC into its vref gate at every edge, and 1.8 pF turns that into
   about 1 LSB; the mean pull is an average current into the samplers times the string's Thevenin resistance.
   Fix: four times the decap (7.2 pF, C1[3:0]) and half the string resistance (res_high_po_5p73 units, 14.9 kohm,
   40 uA) so that the time constant stays near 40 ns: 1.1 mV peak to peak and -0.1 mV mean at tt.
7. vref_ladder bench, DC part: with the samplers on vref the operating points at the default reltol (1e-3) left
   vref up to 0.1 mV from its solution at some codes (steps 5.115..5.411 mV where the ladder alone gives
   5.217 mV at every code). Cause: the Newton iteration stops within reltol x 0.2 V of the answer, and the
   samplers' nonlinear load makes it stop short. Fix: `option reltol=1e-5` for the code loop (steps
   5.209..5.219 mV, ratio error 0.0074 mV), the default again for the transient.
8. xschem sub-cells: a sub-cell's symbol given by its bare name (vref_ladder_dec3.sym) was not found (the kit's
   library path has no cells/ directory) and the netlist said "IS MISSING"; `make` failed on xschem's exit code.
   Fix: the parents name their sub-cells as cells/NAME.sym, which xschem resolves from the project's root, where
   `make netlist` and the render run. Two wires that cross at interior points are not joined (the decoder's yn
   bus was split from MP0 and MNA until the wire was broken at the junction), and in demux12 a straight wire
   from XDIV to INVB1 ran over INVD's output and shorted divq to divd: both were caught by the netlist check
   (unnamed nets, a connectivity mismatch against the first cut) and fixed before the commit.
9. vref_ladder bench, first sequence (28, 0, 63, 0, 31, 32 at 0/40/190/390/590/740 ns, then 28, 63, 0, 31, 32 at
   0/150/450/750/900 ns): with the larger decap (time constant ~41 ns) code 31 reached from 0 had not settled in
   150 ns (188.0 mV against 193.0 mV), so the 31 -> 32 step read 9.97 mV and its settling time was that of the
   0 -> 31 tail. Fix: the sequence 31 (from the operating point), 32, 0, 63 with 150/300/300 ns windows.
10. vref_ladder at ss (bench at 8ecc1f6): the full-scale 0 -> 63 step had not settled in its 300 ns window: the
   final mean was 338.44 mV against the static 342.00 mV, still rising, so the printed 275 ns was measured against a
   moving target. Cause: at ss and 95 C the time constant is about 64 ns, not the 41 ns estimated at tt (from the
   tail: 4.3 mV left 275 ns after a 312 mV step): the two series tap switches (nfet W 1.0 at Vgs about 1.37 V, hot)
   have a few kohm each, as much as the string's 4 kohm. Fix in the bench (41a9f0d): 500 ns for the full-scale step,
   and each window's final mean must lie within 2 mV of its code's static value, or the bench fails. Not fixed in the
   design: wider tap switches (W 4 instead of 1.0) would bring the ss time constant near 40 ns (see Not done).

11. The vref route was counted twice (20 fF in the cell, 25 fF at the level above, 45 fF in every bench with both).
   Cause: the cell's estimate was written before the level above existed, and the top added its own. Fix: the route
   lives at the level above only (spice/igmara_rx.sp's Cw_vref); the cell and the array fixture hold none.

## Not done / open

- vref_ladder at tt was run with the bench at da7d040 only (sequence 28, 63, 0, 31, 32): its DC figures, kick and
  up/down settling are valid, its 31 -> 32 figure is not. At ss the bench at 8ecc1f6 gave all but the full-scale
  up-settling (failure 10). The final bench (41a9f0d, about 25 min a corner) ran at ff only; tt and ss with it are
  still to be run.
- Settling at ss: about 64 ns time constant, so a full-scale step needs about 370 ns to 1 mV (estimate from the
  exponential tail of the ss run, not measured to the end). Wider tap switches MT/MG (W 4) would cut the switches'
  share; not done.
- The kick was read at one code near the common mode (28 at tt, 31 at ss and ff) with dfe code 4 and trim s = 0;
  the DC per-code table is the static value (clocks stopped): while the samplers clock, vref sits lower by the
  mean shift (kick_shift_mv, about 0.1 mV at tt).
- The ph0/ph180 drive in the demux bench is a bench inverter (N 2 / P 4) plus 10 fF of route, standing in
  for clkbuf; its current (66 uA at tt) is printed so the clock buffer's share can be checked against it.
- No mismatch run of the ladder or the ODT was made.
