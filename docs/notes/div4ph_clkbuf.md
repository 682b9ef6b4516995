# div4ph and clkbuf: design notes

Cells: `div4ph` (generator cells/gen/div4ph.py) and `clkbuf` (cells/gen/clkbuf.py), xschem leaf cells written by
their generators (`python3 cells/gen/div4ph.py`, then `make build/xschem/div4ph.spice`; the same for clkbuf).
Bench: benches/div4ph.sp (since then signoff bench `div4ph`, with no row of its own: `signoff sim` runs it, `signoff run` does not). The figures below were made with the kit header that a
signoff run prepends (the same model files, .temp and vdd parameter; compared line by line with the header of a
`signoff sim` run at tt and ff), followed by the xschem netlists of div4ph, clkbuf and demux12, one ngspice run a
corner (about 60 s each). All figures are from the schematics (transistors, estimated wire loads), not from a layout.

## What the cells are

- div4ph: four identical static transmission-gate master-slave flip-flops in a ring A0 -> B0 -> A1 -> B1 -> A0,
  A on ck rising, B on ck falling: a 2-stage Johnson counter built dual-rail, so that ph180/ph270 are not made by an
  inverter from ph0/ph90 and all four phases come through the same circuit with the same loads. A local clock path
  (NAND gate with the enable, then separate 3-stage ck and ckb drivers, cross-coupled) and an enable latch that
  opens the clock gate only while clk is low after rstb rises. Reset state: ph0 = 0, ph90 = 0, ph180 = 1, ph270 = 1.
- clkbuf: two inverters (N 4 / P 8, then N 12 / P 27) with a 22.5 fF wire load on out.

## Figures (benches/div4ph.sp)

At the clkbuf outputs (the sampler pins) unless said otherwise; clk is 1 GHz, 50 % high at the pin at tt.

| figure | tt | ss | ff |
|---|---|---|---|
| clk high time at the div4ph pin, ps (bench driver) | 499.6 | 500.4 | 492.5 |
| spacing ph0->ph90, ps | 499.25 | 501.95 | 491.11 |
| spacing ph90->ph180, ps | 500.70 | 497.97 | 508.85 |
| spacing ph180->ph270, ps | 499.30 | 502.03 | 491.15 |
| spacing ph270->ph0, ps | 500.63 | 497.89 | 508.78 |
| largest spacing error from 500 ps, ps | 0.75 | 2.11 | 8.89 |
| ph0->ph90 less the clk high time (the divider's own error), ps | -0.33 | +1.55 | -1.36 |
| ph90->ph180 less the clk low time, ps | +0.28 | -1.63 | +1.32 |
| phase duty cycles, % | 50.12..50.21 | 49.99..50.10 | 49.78..49.92 |
| clk rising edge -> ph0 at the sampler pin, ps | 517 | 670 | 414 |
| clk rising edge -> ph0 at div4ph's output, ps | 414 | 541 | 331 |
| clkbuf delay rising / falling, ps | 103.5 / 103.1 | 129.1 / 128.5 | 83.0 / 80.0 |
| 20-80 % edge at the sampler pin, rising / falling, ps | 39.3 / 33.2 | 47.9 / 41.4 | 33.2 / 27.0 |
| div4ph supply current, uA | 325 | 315 | 342 |
| four clkbufs, uA | 634 | 608 | 668 |
| demux12 (the load on ph0/ph180), uA | 44.6 | 42.5 | 47.3 |

The ff spacing error (8.9 ps) is the bench clock's: its two kit inverters give a clk only 492.5 ps high at ff
(with 10 ps input edges instead of 40 ps the high time is still 507.5 / 508.5 / 500.7 ps at tt / ss / ff: the
inverters' own rise/fall mismatch). The divider follows the clk's high and low times 1:1, so its own error is the
"less the clk high time" row: at most 1.6 ps at any corner. A delay line that keeps the duty cycle within +-2 ps
is needed for +-4 ps at the sampler pins.
Spacings at div4ph's own outputs agree with those at the clkbuf outputs within 0.15 ps (with the 22 fF dummy).
Input capacitance (switching charge over vdd, tt): div4ph clk 6.6 fF, clkbuf in 15.0 fF; div4ph rstb about 6 fF
(gate-area estimate).
Power at tt: div4ph 0.59 mW, four clkbufs 1.14 mW (about 0.86 pJ per bit at 2 Gb/s for the pair).

Further checks (variants of the bench deck run in a scratch folder, not part of the bench):
- Maximum clock at ss: divides correctly at 1.2 and 1.35 GHz, fails at 1.45 and 1.5 GHz (the ring's half-period loop, one
  flip-flop's clock-to-q plus the next one's setup, no longer fits; the pattern is then lost): 35 % margin.
- Release timing: rstb rising 0.4 ns before a clk rising edge (ss) gives ph0 on that edge; 0.15 ns (ss) or
  0.23 ns (tt) before it gives ph0 on the following rising edge, one clock period later, with a clean first cycle
  and correct spacings afterwards (the enable takes about 0.19 ns at tt to set). The bench releases rstb while
  clk is high (the first rising edge is 0.6 ns later).

## Loads assumed

- Each clkbuf output: two sampler clock pins (clk of sampler k, clkb of sampler k+2), 25 fF each (estimate until the
  sampler exists; bench capacitors), plus Cw_out = 22.5 fF inside clkbuf (150 um of metal at 0.15 fF/um).
- ph0 and ph180 buffers also drive demux12 (the real cell in the bench). Its clock inputs load a buffer like about
  22 fF: with 0 / 15 / 30 fF of dummy on the ph90 buffer the ph0->ph90 spacing at the sampler pins was 493.5 /
  497.8 / 501.8 ps against 499.5 ps at the divider. The bench therefore puts a 22 fF dummy (cdmy) on the ph90 and
  ph270 buffers; the top level must carry the same dummy (or an equal real load), or the spacings are off by ~6 ps.
- Each div4ph output: clkbuf's in (15 fF) plus 5 fF of top-level wire (estimate).
- Without the dummy (cdmy = 0, as spice/igmara_rx.sp stands now: nothing on ck90/ck270 besides the samplers) the
  spacings at the sampler pins are 494.0 / 505.9 / 494.1 / 505.9 ps at tt (error 6.0 ps), 495.6 / 504.3 ps at ss
  (4.4 ps), 486.8 / 513.2 ps at ff (13.2 ps, with the bench clock's 7.5 ps).
- div4ph clk: driven in the bench by a kit inverter N 2 / P 4 with 5 fF of wire.

## Failures and fixes (in order)

1. Reset state wrong for the two flip-flops forced high (ph0 and ph270 came out inverted): the 0.42 um reset PMOS
   lost against the flip-flop keeper's two stacked 0.42 um NMOS. Fix: reset PMOS (and the matching dummies) 1.26 um.
2. Nothing toggled after the release: the enable latch's keeper NMOS (0.42/0.5) held `en` at 0.45 V against the
   two stacked 0.84 um PMOS that set it. Fix: keeper NMOS L = 1.0, set PMOS 1.26 um.
3. ph90 - ph0 was 613 ps (not 500) with ckb made from the clock NAND through one transmission gate: the NAND
   drove the whole ckb line through the gate; clk -> output was 358 ps. Fix: separate buffered 3-stage paths
   for ck and ckb (ckb's with an always-on transmission gate standing for one stage).
4. Still 521 / 479 ps. Finding: with flip-flops that are symmetric under ck <-> ckb, the ck/ckb skew hardly
   matters; the spacing error is half the sum, over ck and ckb, of (delay after a clk falling edge - delay after a
   rising edge), i.e. the clock path's duty-cycle distortion. The NAND's single pull-up PMOS made the slow edge:
   nand_p 1.0 -> +9 ps, 1.2 -> -3 ps, 1.6 -> -20 ps; 1.15 um gives -0.3 ps at tt. It also means that the clk
   duty cycle that the delay line delivers goes 1:1 into ph90 - ph0 (the bench prints the clk high time).
   With the 1.0 um NAND balanced at tt the own error was -3.4 ps at ss and +1.6 ps at ff; a 2.0 um NAND (nand_p
   2.3: -7.4 / -7.2 / -7.2 ps at tt / ss / ff, so much less corner-dependent) rebalanced with nand_p 1.95 gives
   -0.3 / +1.6 / -1.4 ps, and 17 ps less delay; the clk pin goes from 4.2 to 6.6 fF.
5. Phase duty cycle 51.3..51.8 %: the flip-flop's TG2 passes the falling s edge faster than the rising one. Fix:
   TG2 PMOS 1.28 (N 0.64) and an output driver with N/P 1.4/2.0, later 1.8/2.8: 50.0..50.2 % at tt.
6. clkbuf with N 1.8 / P 3.6 + N 8 / P 16 gave 60 ps rising edges at tt; N 2.4 / P 4.8 + N 12 / P 24 gave 46 ps
   but 129 / 131 ps of delay (its first stage at a fan-out of 6). Fix: first stage N 4 / P 8 (15 fF input), final
   N 12 / P 27 (P/N 2.25 equalises rising and falling delay: 103.5 / 103.1 ps), div4ph's driver N 1.8 / P 2.8.

## How the figures were made

Each corner: the kit header of that corner (as a signoff run writes it), then build/xschem/div4ph.spice,
clkbuf.spice and demux12.spice, then benches/div4ph.sp, in `ngspice -b` with num_threads=1 (about 60 s a corner).
The bench fails (quit 1) when rstb is never released (checked: no release, exit code 1). The maximum-clock,
release-timing, no-dummy and input-capacitance runs are scratch variants of the same deck, not committed.

## Open points

- Own spacing error +1.6 ps at ss and -1.4 ps at ff: the NAND pull-up balance moves a little with the corner.
- The ring is not self-correcting (a 4-bit shift ring keeps any pattern): rstb must be pulsed at start-up, and a
  lost pattern (e.g. a clock of 1.45 GHz or more at ss) stays lost until the next reset.
- clk -> phase delay varies by 256 ps between ff and ss (414 .. 670 ps at the sampler pin): the strobe delay
  training absorbs it, but it is part of the strobe path's range budget.
- The ph90/ph270 dummy load (22 fF) is a top-level item; the sampler pin load (25 fF) is an estimate.
