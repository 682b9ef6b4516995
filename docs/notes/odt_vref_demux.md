# ODT, Vref ladder, SR latch and demux: design notes

Cells: `odt`, `vref_ladder`, `srlatch`, `demux12` (xschem leaf cells in cells/). Benches: benches/odt.sp
(signoff bench `odt`), benches/vref_ladder.sp and benches/demux12.sp (since then signoff benches
`vref_ladder` and `demux12`, with no rows of their own, which `signoff sim` runs and `signoff run` does not; the figures below were made before that, with the kit header that a signoff run prepends, the same model files,
.temp and vdd/vddq parameters, and the cells' xschem netlists). All figures below are from the
schematics (transistors, estimated wire loads), not from an extracted layout.

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| odt `r_ohm` (row 54..66 ohm at tt) | 59.94 | 70.90 | 50.45 |
| odt pad capacitance at 1 GHz, fF | 13.5 | 16.3 | 10.7 |
| vref code 0 / code 63, mV | 44.0 / 296.0 | 41.8 / 281.2 | 46.2 / 310.8 |
| vref range, % of VDDQ | 7.33..49.33 | 7.33..49.33 | 7.33..49.33 |
| vref largest / smallest step, mV | 4.000 / 3.998 | 3.801 / 3.799 | 4.200 / 4.200 |
| ladder current from vddq, uA | 15.6 | 12.8 | 19.0 |
| vref settling to 1 mV: 0->63 / 63->0 / 31->32, ns | 128 / 50 / 20 | 172 / 70 / 28 | 97 / 37 / 16 |
| srlatch s->q / r->q, ps | 44 / 50 | 59 / 63 | 34 / 42 |
| demux12 wrong bits / bits checked (PRBS7) | 0 / 184 | 0 / 184 | 0 / 184 |
| demux12 stage-A setup / hold, least of 4 lanes, ns | 0.65 / 0.85 | 0.63 / 0.86 | 0.66 / 0.84 |
| d3 change -> presenting wclk edge, ns | 2.49 | 2.58 | 2.46 |
| phase-3 clock edge -> presenting wclk edge, ns | 2.87 | 2.98 | 2.80 |
| demux12 supply current, uA (power, uW) | 98.9 (178) | 95.2 (163) | 105.8 (200) |
| bench clock drivers for ph0/ph180 with demux12 load, uA | 66.1 | 62.9 | - |
| four srlatch cells, uA | 26.9 | 26.4 | 27.9 |

The odt row is held at tt only; ss and ff move the total with the kit's resistor corners (body +-14 %,
heads +-12.5 %) as intended, the switch being 4.5 ohm of the 60 (7.5 %). The vref code-to-ratio map is
the same at every corner (identical units), so the step scales with VDDQ. The demux figures use
d[k] changing 0.35 ns after its phase edge (tt). A sweep of the d timing at ss gave 0 wrong bits with d
at 0.735 ns after its phase edge and errors (23 of 184) at 0.83 ns: the allowed 0.6 ns has 0.13..0.23 ns
to spare. At ff with d only 0.11 ns after the phase edge there were no errors (hold side). Latency to the
specification's pad crossing adds the ~0.25 ns from the bit's pad crossing to its sampling instant: about
3.2 ns at ss against the 6 ns limit (the lane bench measures the row itself).

## Design choices

- odt: six res_high_po_5p73 units (L 4.59 um, 333 ohm each: 58.8 ohm head + 274 ohm body) in parallel,
  55.5 ohm, behind a 200 um nfet to vss (4.5 ohm). The switch sits at the ground end, where its large
  drain junction is shunted by its own on-resistance, so the pad sees only the resistors' pad-side
  poly capacitance (13.5 fF). 0.17 mA per um of resistor width at the 0.36 V high level.
- vref_ladder: 150 identical res_high_po_2p85 units (257 ohm, 38.6 kohm), taps 11..74 for codes 0..63,
  a two-level 8x8 nfet tree decoded by two 3-to-8 decoders (about 140 transistors against ~900 for a
  6-to-64 decoder; 8 junctions on vref instead of 64; every group node always sits on its own tap), and a
  1.8 pF MIM cap on vref.
- srlatch: NOR-type (cross-coupled NOR2 state) with direct set/reset drivers, so each output edge is one
  or two gates after its input.
- demux12: static transmission-gate master-slave flip-flops clocked directly by the complementary
  ph0/ph180 pair (no local clock inverters). Stage A captures each d[k] on the phase edge nearest the
  middle of its window (d0 on ph180, d1 and d2 on ph0, d3 on ph180), stage C moves d0..d2 to ph180, so
  the nibble is in the ph180 domain; wclk is ph0 divided by 2 (its edges 1 ns from every nibble change),
  L captures the nibble on wclk falling and W the word on wclk rising. 20 flip-flops in all.

## Design failures met

1. srlatch, first version (plain cross-coupled NOR pair with output inverters): the reset path r -> x ->
   y (through the two-PMOS stack) -> q took 230 ps at tt and the set path 120 ps, so d0/d2 reached
   demux12 0.49 ns after their phase edge, most of the 0.6 ns window. Cause: the series-PMOS rise sits
   in the path of every q fall. Fix: direct drivers (r pulls q down through one NMOS, s pulls q up
   through one PMOS gated by an inverted s) with weak NOR feedback devices holding the state: 44/50 ps.
2. odt: a resistor instance with the multiplier m = 6 on the kit's resistor subcircuit came out at
   348 ohm in ngspice, the value of one unit: the multiplier was not applied to that subcircuit. Fix:
   each parallel unit is its own instance (R1..R6).
3. demux12 bench, control script: `let got = wv > vh` is an output redirection in ngspice's control
   language (it wrote files named `vh` and left `got` equal to the voltage), so every bit was counted
   wrong (160 of 160). Fix: the word operators gt, lt, ne, ge in every comparison.
4. Bench control scripts: vectors made before `linearize` or before another `op` are not in the new
   current plot (`te1` undefined after linearize; the vref code loop lost its state after each op). Fix:
   linearize right after tran and measure on that plot; keep the vref loop's state in `set` variables.
5. demux12 bench: the bench's clock inverters delay ph0/ph180 by ~0.1 ns, so d timing measured against
   the ideal stimulus frame was off by that much. Fix: the clock pulses start tckd = 0.1 ns early (the
   bench prints the residual, 1..9 ps), and every lane's timing is measured from the real ph0/ph180 edges.

## Not done / open

- The figures of vref_ladder and demux12 above come from scratch runs of the committed decks with the
  signoff header (see above); `signoff sim` at tt gave the same figures (2026-12-18). The decks print `name = number` lines and
  exit non-zero when the wclk period is wrong or no alignment could be checked.
- The samplers' kickback on vref was not simulated (the sampler cell was not there); the bench loads vref
  with 24 fF (four sampler inputs and cal switches, estimate). With 1.8 pF a few fC of kick is 1..2 mV.
- The ph0/ph180 drive in the demux bench is a bench inverter (N 2 / P 4) plus 10 fF of route, standing in
  for clkbuf; its current (66 uA at tt) is printed so the clock buffer's share can be checked against it.
- No mismatch run of the ladder or the ODT was made.
