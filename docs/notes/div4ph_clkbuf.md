# div4ph and clkbuf: design notes

Cells: `div4ph` and `clkbuf`, drawn by hand in xschem (cells/div4ph.sch with its sub-cells div4ph_ff, div4ph_obuf,
div4ph_nand and div4ph_nor; cells/clkbuf.sch). Until commit b346f67 both were written by generators (cells/gen, since
removed); the hand-drawn netlists were compared device by device with the generated ones (see "Redrawing" below).
Benches: benches/div4ph.sp (signoff bench `div4ph`) and benches/div4ph_codestep.sp (signoff bench
`div4ph_codestep`), both with no row of their own: `signoff sim` runs them, `signoff run` does not. All figures are
from the schematics (transistors, estimated wire loads), not from a layout.

## What the cells are

- div4ph: four identical static transmission-gate master-slave flip-flops (div4ph_ff) in two rails, A0 -> B0 (q0, q1)
  and A1 -> B1 (q2, q3), A on ck rising, B on ck falling: a 2-stage Johnson counter built dual-rail, so that
  ph180/ph270 are not made by an inverter from ph0/ph90 and all four phases come through the same circuit with the
  same loads. A local clock path (NAND gate with the enable, then separate 3-stage ck and ckb drivers,
  cross-coupled) and an enable latch that opens the clock gate only while clk is low after rstb rises. Reset state:
  ph0 = 0, ph90 = 0, ph180 = 1, ph270 = 1.
- Self-correction (c62d511 on): each flip-flop's data is its ring predecessor corrected by the other rail,
  A0.d = NAND(mc_B1, m_B0), A1.d = NOR(mc_B0, m_B1), B0.d = NAND(mc_A0, m_A1), B1.d = NOR(mc_A1, m_A0), where m is a
  flip-flop's master node and mc = INV(m) (a small inverter inside div4ph_ff). While the two rails disagree (the
  legal ring) each d equals its predecessor exactly; when they agree (0000, 1111 or any pattern with q1 = q3 or
  q0 = q2) the NAND gives 1 and the NOR 0, so the next pair takes opposite values. On the logic (a throwaway script,
  all 16 states of the four holding nodes and 20000 random sequences of partial updates, each flip-flop of a pair
  updating or not, as a runt clock pulse can leave it) every state is in the legal ring after at most two clock
  edges (one period). The reasons for the form and for reading m and mc (not q, not mb) are in the cell's comment
  and under "Failures" below.
- clkbuf: two inverters (N 4 / P 8, then N 12 / P 27) with a 22.5 fF wire load on out (unchanged).

## Wire loads inside div4ph (new)

Estimates at 0.15 fF/um, the cell taken as one row of four flip-flops with the gates of a rail pair between the
pair's flip-flops.

| capacitor | net | route | value |
|---|---|---|---|
| Cw_ck, Cw_ckb | ck, ckb | clock spines from the drivers along the four flip-flops, ~40 um | 6 fF each |
| Cw_y | y | clock NAND to the ck and ckb driver chains, ~10 um | 1.5 fF |
| Cw_q0..Cw_q3 | q0..q3 | flip-flop output to its output buffer, ~10 um | 1.5 fF each |
| Cw_mA0.., Cw_mcA0.. (8) | masters' m and mc | to the correction gate beside the flip-flop, ~5 um | 0.75 fF each |
| Cw_da0, Cw_da1, Cw_db0, Cw_db1 | correction-gate outputs | across the row to the flip-flop fed, ~15 um | 2.25 fF each |
| Cw_rst, Cw_rstb | rst, rstb | reset lines to the reset devices and the enable latch, ~40 um (static in use) | 6 fF each |

The ck/ckb loads moved the clock path's duty-cycle balance: with the correction, these wire loads and the old NAND
pull-up, the divider's own error (ph90 - ph0 less the clk high time) was +1.8 ps at tt and +3.6 ps at ss (previous
divider, same bench: +0.1 / +1.8 ps), and adding only the ck, ckb and y loads to a correction prototype raised its
spacing error from 1.3 to 3.4 ps at tt (failure 10 below). The clock NAND's pull-up (MG1p/MG2p) went from 1.95 to
2.05 um to bring it back.

## Figures (benches/div4ph.sp), the self-correcting divider (c62d511)

`signoff sim signoff/igmara.toml div4ph --corner C` at commit c62d511 (schematic), against the same bench on the
previous divider (commit b346f67, run the same day with the same bench; the first version's table further down was
made with an earlier form of the bench clock). At the clkbuf outputs (the sampler pins) unless said otherwise.

| figure | tt | ss | ff | previous tt / ss / ff |
|---|---|---|---|---|
| clk high time at the div4ph pin, ps | 500.42 | 500.43 | 499.79 | same bench clock |
| spacings ph0->90->180->270->0, ps | 499.60 / 500.11 / 499.78 / 500.38 | 501.11 / 498.01 / 500.30 / 500.42 | 499.42 / 500.41 / 499.69 / 500.38 | |
| largest spacing error from 500 ps, ps | 0.40 | 1.99 | 0.58 | 0.77 / 2.35 / 0.35 |
| ph0->ph90 less clk high time, ps | -0.82 | +0.79 | -0.29 | +0.12 / +1.76 / +0.46 |
| ph90->ph180 less clk low time, ps | +0.53 | -1.67 | +0.12 | -0.18 / -1.84 / -0.50 |
| phase duty cycles, % | 50.13..50.21 | 49.84..49.97 | 50.03..50.16 | 50.29..50.38 / 50.18..50.27 / 50.05..50.19 |
| clk rising edge -> ph0 at the sampler pin, ps | 514.85 | 668.66 | 411.42 | 516.47 / 670.47 / 412.81 |
| clk rising edge -> ph0 at div4ph's output, ps | 412.06 | 539.58 | 327.72 | 413.66 / 541.32 / 329.09 |
| clkbuf delay rising / falling, ps | 102.79 / 105.80 | 129.08 / 131.90 | 83.70 / 85.96 | 102.81 / 105.95, 129.15 / 132.18, 83.72 / 86.05 |
| 20-80 % edge at the sampler pin, rising / falling, ps | 39.88 / 33.90 | 47.75 / 42.94 | 33.98 / 28.90 | 39.87 / 33.89, 47.79 / 42.92, 33.96 / 28.89 |
| div4ph supply current, uA | 408.5 | 393.3 | 431.4 | 325.7 / 314.9 / 342.6 |
| run time (load average 11..13 on the 8 cores) | 2 min | 5 min 50 s | 3 min 53 s | |

The phases' spacings, edges and delays stay where they were (the clk-to-phase delay is 1.4..1.8 ps shorter: the q
nodes no longer drive the next flip-flop's input). The divider draws 25 % more (0.73 mW at tt against 0.59 mW): the
ck/ckb wire loads (about 22 uA at 1 GHz) and the correction gates, mc inverters and their routes. A scratch variant of
the bench at 1.2 GHz (clock period 833.3 ps, pulse width 369 ps; the signoff run folder of the ss run above with only
the clock changed, ngspice -b, 3 min 26 s) divided correctly: spacings 419.43 / 413.70 / 416.41 / 416.89 ps of
416.7, phase period 1666.43 ps. At 1.35 GHz (740.7 ps, width 322 ps, the same folder, the release check of the
bench made a message only, because the release then falls less than 0.3 ns before a clk edge) it still divides
(phase period 1481.58 ps) but the spacings are 375.82 / 372.35 / 374.53 / 358.88 ps of 370.4 (11.5 ps off): the
master-to-master loop (gate, TG1, master) no longer settles in the shorter half period. Frequency margin at ss: 20 %
with the spacings within 3 ps of a quarter period, 35 % for division alone (the previous divider: 35 %).

## Self-correction and code changes (benches/div4ph_codestep.sp)

What the bench does is in the deck's header, and how it counts in posts/div4ph_codestep.py (the bench's post; its
docstring gives each rule; tests/test_div4ph_codestep.py; it was benches/div4ph_codestep.py when the sweep's records in
docs/sweeps/ were made, and moved to posts/ unchanged, since benches/ holds decks only). The deck writes the waveforms of each run (the dqs_rx
output, the delay line's taps d4, d8, d12 and output ck_dly, the divider's own clock ck, the four sampler clock pins)
and the reader prints the figures. In short:
- Order (as before): the rising edges of the four pins in time order, each in order when it is the next phase
  400..600 ps after the previous one; the recovery is the time until the first edge of the run of in-order edges
  that lasts to the end of the window, in strobe cycles (1 ns) rounded up, counted from the change of the code bits
  (it includes the change of the delay itself and the divider's and clkbuf's delay to the pins, 0.4..0.7 ns);
  order_breaks counts the edges after the change that came out of turn.
- Identity (new): four strobe edges at the dqs_rx output 6 ns before the change and four 6 ns after it are each
  followed through the delay line's taps to the pin edge that they make. Before the change they make ck0, ck90,
  ck180, ck270 in turn; after it each must make the same pin as the edge a whole number of divider periods earlier
  made (an odd number of strobe cycles swaps ck0 with ck180 and ck90 with ck270). slip_A_B_deg is 0 when every phase
  is back at its place, 180 when ck0 now runs where ck180 ran (90 or 270 for a quarter turn), and the bench fails on
  any slip. The order count cannot see a slip: the phases can be in order, at their spacing, and two steps off.
- The shortest pulse (high or low) at ck_dly and at the divider's clock ck in the 4.5 ns about the change, and the
  pulses that do not reach 90 % / 10 % of vdd (none did anywhere below; the short pulses are full swing).
- A start from a state (.ic, no reset, code 0, static strobe start) counts from the first rising edge of the
  divider's own clock ck (`ic_recover_cycles_*`) or from the first crossing at its clk pin (`ic_recover_pin_cycles_*`).

The earlier table of this section (ss: 4 / 4 / 3 cycles after 63 -> 0 / 0 -> 63 / 63 -> 31, one order break after
63 -> 31, start states at most 2 cycles) was made before 0231471 (dqs_rx and dly_line drawn by hand, the delay line's
loads switched for both edges alike) and had no identity check; it no longer matched a run of the present circuit,
and it is replaced by the two tables below.

### The bench's usual form at ss and ff

`signoff sim signoff/igmara.toml div4ph_codestep --corner ss,ff -j 2 --out build/div4ph_codestep/usual` at 6caa669
(the deck and bench entry of this section; schematic: the xschem netlists of dqs_rx, dly_line, div4ph and clkbuf),
2026-12-21, 12:47:54 to 12:59:53 UTC, both corners at once on the shared machine (load 14 to 18): status 0. Its
output and both post logs: docs/sweeps/div4ph_codestep_usual.txt. tt was not run.

| figure | ss | ff |
|---|---|---|
| recover_63_0_cycles (ns), change at 15.0 ns | 3 (2.93) | 2 (1.36) |
| recover_0_63_cycles (ns), change at 30.25 ns | 4 (3.70) | 3 (2.09) |
| recover_63_31_cycles (ns), change at 45.5 ns | 3 (2.88) | 2 (1.59) |
| order_breaks after 63->0 / 0->63 / 63->31 | 0 / 0 / 0 | 0 / 0 / 0 |
| slip after 63->0 / 0->63 / 63->31, degrees | 0 / 0 / 0 | 0 / 0 / 0 |
| shortest pulse at ck_dly after 63->0 / 0->63 / 63->31, ps | 277.4 / 493.7 / 363.8 | 304.7 / 489.5 / 391.0 |
| recover_cycles_max | 4 | 3 |
| ic_recover_cycles_* (16 states); max over the 14 illegal | 2 (0100, 0110, 1100, 1110) or 3; max 3 | 1, or 2 (0101, 0111, 1101, 1111); max 2 |
| ic_recover_pin_cycles_*; max over the 14 illegal | 3 for every state; max 3 | as ic_recover_cycles_*; max 2 |
| divider-to-pin delay seen by the identity check (ck_dly edge to its pin edge), ps | 660 | 405 |
| run time | 12 min for the command, both corners at once | |

These three instants pass at both corners, but they are three instants: the sweep below finds that 63 -> 0 at ss
slips at most instants.

### The code change swept over one divider period (make div4ph-codestep)

`make div4ph-codestep` (sweeps/div4ph_codestep.sh; each point `signoff sim signoff/igmara.toml div4ph_codestep
--corner C --at sweep=1 --at codea=A --at codeb=B --at tchg=T`, the deck's sweep form: one change A -> B at T, the
run to T + 12.5 ns, otherwise as the usual form; two ngspice runs at once), 2026-12-21, schematic; the ss commands
and ff's first two at cd558d7 (13:01:38 to 14:05:29 UTC; that invocation's grid had 160 points and was stopped as it
began ff 31 -> 32), the rest resumed at 6bf3e85 with RESUME=1 (14:05:35 to 14:15:00 UTC; the same deck, reader and
bench entry, the grid cut to 128 points so that the sweep ended before 14:30). Output, every point's figures and the
summary: docs/sweeps/div4ph_codestep.txt. The instants span 2 ns from 14 ns, one period of the divider, because the
ring's two halves are not alike (NAND corrections on one rail, NOR on the other): a change at 14.0 ns and one at
15.0 ns meet the same strobe phase and the same pulses in the line, but the ring a half cycle apart, and at ss the
first slips and the second does not. 16 instants 125 ps apart (63 -> 0, 0 -> 63, 31 -> 32, 32 -> 31), 8 instants 250
ps apart (7 -> 8 and 40 -> 41 at ss; 31 -> 32 and 32 -> 31 at ff); 7 -> 8 and 40 -> 41 were not run at ff. 128
points, 9 failed.


| corner | change | points | failed | slipped | with order breaks | with ck_dly runts | ck_dly shortest pulse (ps) | most cycles to recover, all points | most cycles, points not slipped | worst point (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 0 -> 63 | 16 | 0 | 0 | 0 | 0 | 489.1 | 3 | 3 | 14.0000 |
| ff | 31 -> 32 | 8 | 0 | 0 | 0 | 0 | 445.6 | 0 | 0 | 14.0000 |
| ff | 32 -> 31 | 8 | 0 | 0 | 0 | 0 | 463.6 | 0 | 0 | 14.0000 |
| ff | 63 -> 0 | 16 | 0 | 0 | 0 | 0 | 304.7 | 2 | 2 | 14.0000 |
| ss | 0 -> 63 | 16 | 0 | 0 | 0 | 0 | 470.3 | 5 | 5 | 14.5000 |
| ss | 7 -> 8 | 8 | 0 | 0 | 0 | 0 | 390.7 | 2 | 2 | 14.7500 |
| ss | 31 -> 32 | 16 | 0 | 0 | 0 | 0 | 414.1 | 4 | 4 | 14.6250 |
| ss | 32 -> 31 | 16 | 0 | 0 | 0 | 0 | 434.8 | 0 | 0 | 14.0000 |
| ss | 40 -> 41 | 8 | 0 | 0 | 0 | 0 | 491.6 | 0 | 0 | 14.0000 |
| ss | 63 -> 0 | 16 | 9 | 9 | 9 | 0 | 277.2 | 4 | 4 | 14.3750 |

"Cycles" is the most strobe cycles to recover the order over the points of that change; the shortest pulse is the
least over its points (500 ps when nothing in the line is disturbed).

**Failure (design): after 63 -> 0 at ss the phases stay slipped by 180 degrees at 9 of the 16 instants** (14.0,
14.125, 14.25, 14.375, 15.25, 15.5, 15.625, 15.75 and 15.875 ns). They are back in order within 3 or 4 cycles every
time, and at 15.25 ns with no order break at all: the order count alone (the earlier deck) would have passed all 16.
At ff no change slipped or broke the order: after 63 -> 0 the pulses are 305 ps and longer, which the faster divider
follows, and the phases are back in order within 2 cycles (3 after 0 -> 63).
Cause (found in the waveforms of the ss points): the code change applies at once to the whole line, so the edges
that are in it when the code drops from 63 (line delay 2.78 ns at ss, d12 to ck_dly 0.74 ns of it) to 0 (1.69 ns)
leave it sooner by an amount that grows with how far back they are: the 2.8 ns of strobe in the line come out in
about 1.7 ns, five or six half periods of 277..296 ps at ck_dly (500 ps x 1.69 / 2.78 = 304 ps) and 281..295 ps at
the divider's clock ck. At ss the divider's half-period loop does not settle in that time (at ss it divides at 1.35
GHz, 370 ps half periods, with its spacings 11.5 ps off, and the first version failed at 1.45 GHz, 345 ps: "Figures"
above and the first version's "Further checks" below), so some flip-flops miss some of those edges; the correction
gates put the state back into the legal ring, and the ring comes out either where it was or two steps off. Which of
the two depends on where in its 2 ns cycle the ring is when the short pulses arrive: the slips are the changes at
15.5..16.375 ns modulo 2 ns (eight instants in a row) and the one at 15.25 ns. A rise of the code stretches the
pulses (0 -> 63: at least 470 ps at ss) and never slipped; a small fall compresses them little (32 -> 31 at ss: 435
ps) and did not; 63 -> 31 compresses to 364 ps at ss (the usual form's one instant: no slip). The changes of many
bits by one code (31 -> 32, 7 -> 8) shorten a pulse by up to 86 / 109 ps at ss (414 / 391 ps; not looked into
further, the charge of the switched units being the likely cause), with no slip.
The circuit was not changed here. What would remove it (not done): a divider that follows half periods of 280 ps at
ss (about a third faster than now), or a rule for the logic that no single code step lowers the delay by more than
a fifth of the line's delay (the pulses stay above 400 ps), or a new word alignment (or rstb) after every large fall
of the code. The logic now steps the code by one during its search (rtl/eye_search.sv), but writes larger steps:
code 0 at the start of a search, the centre d* after code 63 at its end (63 -> d*, a fall of up to 63 codes,
followed by the word alignment, which takes a 180-degree slip of the phases as another alignment), a restore of
the saved code after a failed or timed-out training (rtl/reg_block.sv: the saved SLIP is restored too, so a slip
there is not corrected), and any code written to the DLY register.

Negative check (the earlier deck, which counted in its .control block): the same deck with the previous divider (the
plain ring, netlist of b346f67, its node names in the .ic line) started from 0000 and 1111 at tt (a scratch copy of
the tt run, ngspice -b, 53 s): no phase edge at all in 14 ns, and the deck failed ("the phases did not come back in
order in every window", quit 1).


## The strobe path's rows with this divider (benches/strobe_delay.sp)

`signoff sim signoff/igmara.toml strobe_delay --corner C --out DIR` at c62d511 (schematic; the delay line and receiver
as on this branch), against docs/notes/strobe.md's stepped deck with the sampler pin charge (previous divider):

| corner | step_ps (row: at most 31) | least_step_ps (row: at least 1) | range_ps (row: at least 500) | dly0_ps | dly63_ps | duty_pct | i_div4ph_ua | run time |
|---|---|---|---|---|---|---|---|---|
| ss | 21.4 | 12.29 | 1179.28 | 2000.92 | 3180.2 | 49.87 | 313.7 | 5 min 13 s |
| ff | 12.1 | 7.74 | 663.43 | 1194.37 | 1857.8 | 50.03 | 435.0 | 8 min 14 s |
| previous ss / ff | 21.4 / 11.9 | 12.2 / 7.92 | 1179.6 / 662.7 | 2003.4 / 1196.2 | 3183.0 / 1858.9 | | | |

All three rows met at ss and ff (signoff's verdict lines: "met on the schematic"). The whole delay is 1.9..2.5 ps
shorter (the divider's clk-to-phase delay); the steps and the range are unchanged within 0.3 ps and 0.8 ps.
(strobe_delay's i_div4ph_ua is averaged over 2 ns at code 0, started on a ck180 edge; the div4ph bench's over 10 ns.)

## Redrawing (commit c62d511)

div4ph and clkbuf were redrawn by hand in xschem (wires for local connections, labels for the ring's cross
connections and the supplies of stacked devices, the repeated flip-flop and output buffer as sub-cells). A throwaway
check flattened the old (generated) and the new netlists and compared them device by device (model, W, L, nf, nets
up to the renaming of internal nets): clkbuf identical; div4ph: all 125 old devices present with the same model and
size except MG1p/MG2p (1.95 -> 2.05 um), the only connection changes the four TG1 inputs (q3, q0, q1, q2 -> da0, db0,
da1, db1); added the four correction gates (16 devices), the four mc inverters (8) and 21 wire-load capacitors. Each
schematic was rendered (xschem --svg, rsvg-convert) and looked at. The renderer leaves out a text whose box lies
outside the drawing's extent: the supply pins sit above each comment block so that it is drawn.

## Redrawn so that the ring can be followed (netlists unchanged)

div4ph: the ring and its correction feedback are wires, not labels: each A master's m and mc run to the next pair's
correction gates (mcA0 to xCB0, mA1 up to xCB0, mA0 down to xCB1, mcA1 to xCB1), and the B masters' back to the A
gates on tracks above rail 0 (mB0, mcB1 to xCA0) and below rail 1 (mcB0, mB1 to xCA1), each net named once on its
wire (the names are what the wire-load row connects by); q0..q3 are wired to their buffers. The clock path is drawn
in two bands with their own rails (the clock gate and the ck chain; the ckb chain with its always-on transmission
gate as an nfet above and a pfet below the line, and MIX1/MIX2 beside it), the reset inverter and enable latch in a
third, the devices spaced so that no label sits on a device's text. div4ph_ff: each transmission gate is its nfet
above and its pfet below the signal line, joined at both ends by wires (they were two overlapping symbols), the
master and slave left to right between the rails, the keepers, the reset devices and the mc inverter in a row below;
the symbol's instance name no longer sits on its vdd pin text. Each comment block is framed by four lines, so that
`xschem -x --svg` (which sizes the picture from the drawing and not from the texts) exports it whole. `make netlist`
writes the same div4ph.spice and div4ph_ff.spice as before the redraw, line for line apart from the header comments.

## Failures and fixes of the first version (in order)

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

## Failures and fixes of the self-correcting divider (c62d511, in order)

7. Correction gates on the q outputs (A0.d = NAND(o3, q1) with o = the output buffer's first inverter, and so on):
   spacing error 7.8 ps at tt (ph270 late). Cause, found with the gates kept as loads only (data from the old
   connections, still 6.6 ps): a NOR input's output switches at the q rising edge, a NAND input's at the falling
   edge, so the Miller charge delayed q0 and q3 rising and not q1 and q2. The slave nodes (s) instead of o gave 5.1 ps.
   Fix: the gates read the master nodes, which settle half a period before their slave opens.
8. Reading m and mb of the masters, with minimum gates (all 0.42): 48.8 ps at tt. The mb node is kicked towards its
   old value when TG2 opens onto the slave's old charge; the weak NOR read the kick and glitched its output (da1 fell
   and rose again 120 ps later), while A1's master was transparent, so that master settled 200 ps late. With wider
   gates (NAND N 0.84 / P 0.84, NOR N 0.42 / P 1.26): 3.2 ps at tt, 10.3 ps at ss (the NOR-fed masters still late).
9. Equal drive (NAND N 1.68 / P 0.42, NOR N 0.42 / P 1.68: 0.84 um effective each way with both inputs switching
   together, 2.1 um of gate on each input): still 3.5 ps at tt, 5.0 ps at ss, with a data-dependent part (ph0->ph90
   differed from ph180->ph270 by 2.5 ps). Fix: the complement is taken from a separate inverter on m (mc), never from
   mb: 2.45 ps at tt, the data-dependent part gone at tt (0.06 ps), what remained alternated (clock-path duty).
10. That alternating part came from the new ck/ckb wire loads (6 fF each: with only those two added the error was
   3.35 ps at tt). Fix: the clock NAND's pull-up 1.95 -> 2.05 um: 0.42 / 1.9 / 0.6 ps at tt / ss / ff on the
   prototype, 0.40 / 1.99 / 0.58 ps on the drawn cell.
11. The first div4ph_codestep deck kept its loop counter in a vector; a vector belongs to the plot that is current
   when it is made, so after each new transient the counter would have been read from an old plot. Fixed before
   the first run: the loop state is kept in shell variables (set), and the .ic runs begin with destroy all.
12. The first div4ph_codestep runs started the .ic runs at code 63: at ss no strobe edge had reached the divider 11 ns
   after the static start (dqs_rx's output reached full swing only after about 6 ns of toggling, and the long line
   swallowed the shorter pulses), and every .ic window failed for want of a clock. Fix: the .ic runs use code 0 and
   last 14 ns; the code-change run keeps code 63 at its start.
13. At ss the first count of a start from a state (from the first clk-pin crossing) gave 3 cycles for legal starts as
   for illegal ones: the static start's runt pulses. The deck now counts from the first edge of the ring's own
   clock ck and prints the clk-pin count beside it.

## How the figures were made

- benches/div4ph.sp: `signoff sim signoff/igmara.toml div4ph --corner C --out DIR` (C = tt, ss, ff), at c62d511.
- benches/div4ph_codestep.sp: its usual form by `signoff sim signoff/igmara.toml div4ph_codestep --corner ss,ff -j 2
  --out build/div4ph_codestep/usual` at 6caa669 (docs/sweeps/div4ph_codestep_usual.txt), its sweep by `make
  div4ph-codestep` at cd558d7 and 6bf3e85 (docs/sweeps/div4ph_codestep.txt); both on 2026-12-21, schematic.
- benches/strobe_delay.sp: `signoff sim signoff/igmara.toml strobe_delay --corner C --out DIR` (C = ss, ff).
- The prototype variants (gate placement, sizes, wire loads) were the div4ph bench deck of a signoff run with the
  div4ph subcircuit replaced in its cells file, run with ngspice -b in a scratch folder (not committed).
- The first version's figures below: the kit header of that corner (as a signoff run writes it), then the netlists,
  then benches/div4ph.sp, in `ngspice -b` with num_threads=1 (about 60 s a corner).

## Open points

- The divider's own spacing error (ph90 - ph0 less the clk high time) is +0.8 / -1.7 ps at ss: the NAND pull-up
  balance moves with the corner.
- clk -> phase delay varies by 257 ps between ff and ss (411 .. 669 ps at the sampler pin): part of the strobe path's
  range budget.
- The recovery after a code change is counted at the sampler pins and includes the change of the delay itself; the
  lane's own recovery (the samplers and demux12 behind the phases) is not simulated here.
- rstb is still needed once, to start the phases in a known order relative to the first strobe edge; a wrong ring
  state no longer needs it. The order is known only for a release at least about 0.3 ns before a clk rising edge
  (or while clk is high). Released within about 0.3 ns before a rising edge, MPE1/MPE2 are cut off by clk with en
  part-way between the rails, held by the weak keeper until the latch resolves, and the clock gate passes a late or
  runt ck/ckb edge. The next clk low half sets en fully and the ring's correction puts any state that the runt left
  into the legal ring within one clk period, so only the start can be off: ph0 may first rise one clk period late
  (ph180 first). The receiver's word alignment does not depend on it; the cell's comment says so. Not simulated
  here (the release-timing checks of the first version, below, hit the window's edges: 0.4 ns before gave ph0 on that
  edge, 0.15 and 0.23 ns before gave ph0 one period later with a clean first cycle).
- The ph90/ph270 dummy load is a top-level item.
- **The 180-degree slip of the phases after a large fall of the code at ss** (63 -> 0 at 9 of 16 instants:
  "Self-correction and code changes" above) is a design failure, open: the cell is unchanged, and neither a faster
  divider nor a rule for the logic's code steps exists yet. signoff/pending lists it (div4ph_codestep_slip).
- div4ph_codestep in its usual form took 12 minutes for ss and ff at once here (load 14 to 18): most of it is the 16
  .ic transients with the channel fixture in front (224 ns). A point of the sweep (26 to 28 ns of transient) takes
  54 CPU s at ss alone, and two at once about 72 s of wall time.
- tt was not run with the identity check, nor the sweep at tt; 7 -> 8 and 40 -> 41 were not swept at ff.

## First version (plain ring, no wire loads inside div4ph): figures of benches/div4ph.sp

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

### Loads assumed (first version)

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

