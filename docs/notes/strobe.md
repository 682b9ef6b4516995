# Strobe receiver (dqs_rx), delay line (dly_line) and the strobe_delay bench: design notes

Working notes: what was tried, what failed and why, and what each figure came from. Figures are from
schematic (transistor) simulations in ngspice with the kit models of the corner named. The sections are in the
order the work was done; the present design and bench are those of the last sections ("Four clock pins ..." on).
The dqs_rx and dly_line sections just below describe the first designs (dly_line's nfet-only switched loads have
since been replaced).

## Stimulus facts found on the way
- The DQS pads, driven by fixture/dq_link.sp into 60 ohm, do not swing 0..0.35 V at 1 GHz: the 6 dB channel
  leaves about 0.067..0.297 V at tt, 0.053..0.242 V at ss (vddq 0.57 V), 0.078..0.352 V at ff (each line;
  20-80 % rise about 190 ps). The common mode is about 0.18 V.
- Baseline wander: started from a DC point with one line high and the other low, the differential duty cycle
  at the pads is 45.7 % in the first cycle, 47.4 % at cycle 5 and still 49.1 % at cycle 26 (tt): the channel's
  low skin-loss corners (down to 5.6 MHz) give it a tail of tens of ns. Fix used in the tests and the bench:
  hold both drivers' din at vdd/2 for the DC point (both lines at the same level, near their settled mean),
  then toggle. With that the pad duty cycle is 49.8 % from the 2nd cycle on (tt, ss, ff).
- Static preamble: after 3 ns of DQS_t low, the first high pulse is shortened by the channel's ISI (about 310 ps
  at the dqs_rx output instead of 500 ps). At ss and codes of 30 and more the delay line shrinks it further and
  loses it (the first dly_line edge came 1 ns late); a counting measurement then pairs the wrong edges.
- div4ph lock-up: a 300 ps first clock pulse at its input (ss, code 30; its clk-to-ph0 delay there is about
  560 ps) leaves it with ph0 rising once and ph90 never rising, for good (checked on the div4ph netlist of
  23:10 UTC). The bench therefore holds rstb low until 5 ns, after the start-up pulses, and uses a toggling
  start (no static preamble).
- ngspice-45 aborted (malloc(): invalid next size) after 11..23 codes of the code loop when the clock PWL had
  two points at the same time (0.5 ns); with increasing time points the loop ran through.

## dqs_rx
Topology: PMOS pair (inputs at 0.18 V common mode), nfet diode loads, nfet mirrors to a single-ended
current-mirror output stage (pull-down from the inp side's diode, pull-up from the inn side's diode through a
pfet mirror), then two inverters. Bias: pfet diode + res_xhigh_po_0p35 to vss, mirrored 8x into the tail.

First try (tail 4 x 38 uA, pair W 6, mirrors 2x, inverters n1/p2, n2/p4): delay 320..440 ps, duty cycle at the
output 51.4 % tt, 51.0 % ss, 53.0 % ff with 49.8 % at the pads (falling edge slower: the second inverter was
too weak against the output load; the pair does not switch fully with the small slow input).
Second (tail 8x, pair W 10, diodes W 3, mirrors 3x, pfet mirror W 12/12, inverters n2/p4 then n4/p8):
49.8 % tt, 47.8 % ss, 50.6 % ff (rx + an inverter load), delay ~290 ps tt. A stronger pfet mirror ratio
(W 8 diode / 10 output) made it worse (54/57/53 %), a wider first-inverter pfet too (48.2/45.8/49.3 %).

Final (mirror-image second output o1b, cross-coupled inverters on o2/o2b, dummy inverter on o2b): duty cycle
50.3 % tt, 49.3 % ss, 50.7 % ff (inverter load), 50.4 / 49.4 / 50.8 % loaded by dly_line; delay 337..343 ps tt,
429..433 ps ss, 242..252 ps ff; current 0.84 mA tt clocked (twice the single-output version: the second branch
and the cross-coupled pair). Bias: 12.5 uA in RB at tt, tail 81 uA.

## dly_line
16 loaded inverter stages (n 1 / p 2) between an input inverter and an output inverter (18 inverters,
non-inverting). Bit k switches 2^(k+1) equal units (nfet switch W 0.42 + MIM cap) spread over the stages so that
each bit has as many units on odd as on even stages (a rising and a falling input edge meet the same load).
First try with 1.3 x 1.3 um MIM units: step about 19 ps tt, 15 ps ff, and at ss code 63 the edges were too
slow to pass the 1 GHz clock (measurement failed). With 1.0 x 1.0 um units (about 2.9 fF): code 0 to 63 in
678..1571 ps tt, 536..1199 ps ff (range 663 ps), 893..2062 ps ss (steps 16..20 ps), duty cycle through the
line 49.8..51.0 % tt, 48.0..49.8 % ss.

A 32-stage version (same unit, half the units a stage) was more even in edge rate but less even in weight:
31 -> 32 step 8.3 ps against 12.2 ps for 0 -> 1 at tt (the bits spread unevenly over the stages), so 16 stages
were kept. A transmission-gate switch (nfet + pfet, full-swing unit) with the same unit cap doubled the weight
and failed at ss (codes of 62 and 63 lost the clock); it would need units half the size.
First-edge history: with the nfet-only switch the unit cap charges above vdd - Vt by subthreshold conduction
while the line is static; the first edge after 3 ns static is later than a settled one by 26 ps at code 0 and
150 ps at code 63 (tt). Continuous strobes are not affected; the bench measures settled edges.

## strobe_delay bench
Measurement by hops (pad -> dqs_rx out -> dly_line nodes d4, d8, d12 -> dly_line out -> ph0 at the pin), each
hop shorter than 1 ns, instead of counting edges from the reset release, because the delay line alone is
longer than one strobe period at the higher codes and the first pulses are not reliable (above).
Sampler load: the bench's cell list has sampler, and signoff refuses a deck that does not instantiate every
listed cell; cells/sampler.sch appeared during this work, so the bench uses four real samplers as in the top
level. Four of them made a code about four times slower to simulate (about 16 s instead of 4 s at ss on a
loaded machine). The real sampler's clock-pin charge is small (clk pin 1.8 fF, clkb pin 11.6 fF, tt), so the
bench keeps samplers 0 and 2 real (ck0 and ck180 carry exactly their top-level sampler loads) and puts 13.4 fF
(one clk + one clkb pin) on ck90 and ck270: the ss delay at codes 30..32 was the same as with four samplers
(2541.72 / 2541.71 ps at code 30).
Time step: 20 ps steps (tran 20p) made the adjacent-code steps noisy by 2..4 ps (tt: 8.4 .. 17.5 ps against
9.7 .. 15.9 ps with 10 ps steps), because the clock-pin edge is fast against a 20 ps step; the bench uses 10 ps.

Duty cycle through the line (dqs_rx in front, pads 49.8 %), code 0 / 63: tt 50.7 / 51.9 %, ss 49.4 / 46.1 %,
ff 51.4 / 51.9 %. The ss figure at code 63 is 3.3 % below dqs_rx's 49.4 %: the nfet-only switch loads a rising
node (its cap cut off as the node nears vdd - Vt, weaker near the 50 % point at ss) differently from a falling
one, and the odd/even pairing leaves a remainder because the first loaded stage is driven by the fast edge of
the input inverter and all the others by slow edges. Not fixed in this cut. Candidate fixes: a
transmission-gate unit (needs a unit of about half the cap, i.e. a smaller MIM than 1 x 1 um or a MOS cap, and
the code complements; tried with the same 1 x 1 um unit: twice the step, clock lost at ss code 62/63), or an
unloaded stage pair in front of the loaded ones so that every loaded stage sees a slow input edge.

## Figures of benches/strobe_delay.sp, first deck (one transient a code)
That deck (reset each code, 11.2 ns transients, two real samplers), run as dev decks with the signoff corner
headers (ngspice-45, the netlists of dqs_rx, dly_line, div4ph, clkbuf and sampler in build/xschem at 00:22 UTC):
| corner | step_ps | least_step_ps | range_ps | dly0_ps | dly63_ps | duty_pct | run time |
|---|---|---|---|---|---|---|---|
| tt | 15.93 | 9.74 | 897.8 | 1536.2 | 2433.9 | 50.07 | 14 min 0 s |
| ss | 21.48 | 12.13 | 1180.5 | 2000.6 | 3181.0 | 49.94 | 12 min 24 s |
| ff | 11.88 | 8.56 | 664.8 | 1195.6 | 1860.5 | 49.74 | 14 min 34 s |
Run times with three runs at once on a machine at a load average of 6..8; a single ss run took about 10 min.
`signoff sim signoff/igmara.toml strobe_delay --corner ff` (the deck one step earlier: 10 ns transients, no
final check, same circuit) passed delay_step 11.76 ps, delay_range 662.7 ps, delay_monotonic 7.98 ps, 10 min 33 s.
Supply currents at tt (average over 2 ns, code 0): dqs_rx 0.84 mA, dly_line 0.30 mA (0.74 mA at code 63),
div4ph 0.33 mA, the four clkbufs 0.48 mA.

- A 10 ns transient was too short at tt, codes 62 and 63: there edge 4 made a ph180 edge, and the ph0 edge
  from edge 5 came after 10 ns (10.04 ns). The failed measure was not caught by the deck itself (a garbage
  least_step_ps of -2404 ps was printed; signoff would void such a run on the ngspice error). Fixed: 11.2 ns a
  code (12 ns at code 0, for the duty cycle), and every code's delay must be measured (it starts at -1) or the
  deck quits with an error before printing a figure.
- ngspice aborted twice more with heap corruption (malloc(): invalid next size; corrupted size vs. prev_size)
  in the code loop, at different codes (tt code 29 once, with "destroy all" after each code; ss and ff ran
  through in the same set); once more (segmentation fault, tt code 33) with the plots kept. The loop now does
  a reset before each code's alter and tran (the circuit is rebuilt each code: the results are the same to
  the last digit, tt codes 28..33), and ran through at tt, ss and ff since. The process grows by about 11 MB
  a code (about 1.2 GB at the end).

## strobe_delay bench, stepped codes (one transient)
**Time-out in CI.** The first deck ran one 11.2 ns transient a code, 64 in all (717 ns of simulated time, each
code starting again from the operating point with the channel's and the divider's start-up). It took 10 to 14
minutes a corner here, and on the CI machine (2 cores, the three lanes running beside it) it had not finished
after its 25 minutes at tt, ss or ff: delay_step, delay_range and delay_monotonic gave no value. Fix: one
transient of 265 ns in which the code steps 0, 1, ..., 63 while the strobe runs, as the training steps it; the
same chain, loads and hop-by-hop measurement. Code 0 holds to 11 ns (measured on the first settled edge after
the divider's release, with the duty cycle and the code-0 currents); code k holds 4 ns from 7 + 4k ns. The edge
measured is the first DQS rising pad crossing 0.3 ns or more after the change (about 0.6 ns after it). Why 4 ns:
the edge must leave the delay line before the next change (at ss, code 63: about 0.6 + 0.43 + 2.08 = 3.1 ns after
the change), and a window of two divider periods keeps the same clock pin rising from the measured edge at every
code (with 3 ns windows the pin would alternate between ck0 and ck180). The deck fails unless the strobe edge
before the measured one reached the line 0.2 ns or more after the change (the new loads were on the line before
that falling edge passed, so the measured rising edge meets them with a static code's history: the nfet switch
passes the low level fully), the measured edge left the line 0.1 ns or more before the next change, a clock-pin
edge (ck0 or ck180, both sampler clock pins with the same loads) follows within 0.8 ns, and the same pin rises at
every code. The [spice] option klu (ngspice's KLU solver) is set for every simulation of the project: on the
lane's full receiver it gave the same edge times to the last printed digit as the default solver, in 50 s
against 71 s for a 16 ns transient (two runs at once, at 7bf84ef on 2026-12-19; the saving, about 30 %, is that
one run's).

First try: a 263 ns transient; at tt, code 63's ck0 edge (the pin that did not rise from the measured edge)
came after the end, its measure failed and kept the value of code 62 (ngspice keeps a vector when its measure
fails), and the deck stopped on the pin check. Fix: 265 ns, so both pins' next edges are inside the run at ss.

Figures (`signoff sim signoff/igmara.toml strobe_delay --corner C`, schematic, ngspice-45, KLU), against the
first deck above:
| corner | step_ps | least_step_ps | range_ps | dly0_ps | dly63_ps | duty_pct | first deck: step / least / range | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 16.2 | 10.0 | 897.5 | 1535.9 | 2433.4 | 50.22 | 15.93 / 9.74 / 897.8 | 3 min 18 s |
| ss | 21.4 | 12.2 | 1179.6 | 2003.4 | 3183.0 | 50.11 | 21.48 / 12.13 / 1180.5 | 3 min 5 s |
| ff | 11.9 | 7.92 | 662.7 | 1196.2 | 1858.9 | 49.99 | 11.88 / 8.56 / 664.8 | 2 min 55 s |
Run times with up to six ngspice runs at once on this 8-core machine. The clock pin that rises from the measured
edge is ck180 at all three corners (set by the divider's release). The two decks agree within 0.7 ps on the
largest step and 3 ps on the range and end delays; the stepped deck reads each code on one edge 0.6 ns after its
change where the first deck read a settled edge about 5 ns after its start. Code by code at tt, the first deck
(run again beside the stepped one, both with KLU and the same netlists and header) and the stepped deck differ by
0.53 ps at most, 0.23 ps on average (stepped shorter); their largest steps 15.86 and 16.20 ps, smallest 9.96 and
10.00 ps. So a code read 0.6 ns after its change is the settled code's delay.

**Sampler loads as their pin charge.** The real samplers 0 and 2 took about 45 % of a strobe_delay run (a 12 ns
transient at code 63: 10.4 s with them, 5.7 s with capacitors). In their place the deck now puts 13.4 fF on ck0 and
ck180 as on ck90 and ck270 (one clk pin 1.8 fF + one clkb pin 11.6 fF, measured at tt). At tt
(`signoff sim signoff/igmara.toml strobe_delay --corner tt`, against the stepped deck with the real samplers): every
code within 0.30 ps (0.17 ps shorter on average), largest step 16.10 against 16.20 ps, smallest 9.99 against 10.00
ps, range 897.50 against 897.54 ps, duty cycle 50.27 against 50.22 %; 1 min 34 s a run. The clock-pin load is after
the delay line and the same at every code, so it cancels in the steps and the range; ss and ff were not compared
on this point. The lane carries the real samplers. The bench's cell list no longer holds sampler.

## Four clock pins in strobe_delay (phase_error_ps, dly_c{code}_p{k}_ps)
The bench now follows, at each code, four consecutive pad crossings (rising, falling, rising, falling, from the
first rising one 0.3 ns or more after the change) through the chain to the sampler clock pin that each makes: a
rising dly_line edge makes ck0 or ck180 rise, a falling one ck90 or ck270. It prints every pin's delay at every code
(`dly_c{code}_p{k}_ps`, k = 0 ck0 .. 3 ck270, from the pad crossing that launched the edge, whole), the spacings pin
to pin (ck270 -> ck0 as tq0 + 2 ns - tq3, the divider period with the code static) and `phase_error_ps`, their worst
departure from 500 ps over the codes. step_ps and least_step_ps are taken over all four pins, range_ps is the
smallest of the four. It keeps the old checks (the code settled before the measured edges, the edges left the line
before the next change, a pin edge within 0.8 ns, the same pin first at every code) and adds one: the four edges make
the four pins in their order. All four pins carry the same kit gates that the top level uses on ck90/ck270 as
demux12's stand-in (the old deck put a 35 fF estimate on ck0/ck180 only).

Failures met on the way:
- **Wrong pin at tt and ss.** The first four-pin form took the first rising edge of any pin after the dly_line
  edge. div4ph and clkbuf take longer than a UI at tt and ss (about 520 and 670 ps), so that was the pin made by the
  strobe edge before: every delay came out one UI short, consistently, until ss code 56 where the order check
  stopped the run. Fix: each edge is followed to the first rising edge of its own pair (ck0/ck180 or ck90/ck270),
  whose edges are 1 ns apart.
- **Window too short.** Four edges need about 1.5 ns more of the window than one: with 4 ns windows the last edge
  at ss, code 63 left the line after the next change. 5 ns windows (2.5 divider periods, the first pin alternating
  between ck0 and ck180) were enough for the 16-inverter line, but not for the 32-inverter line (its last edge left
  it about 5.3 ns after the change at ss, code 42 and up). The bench uses 6 ns windows (three divider periods, the
  same first pin at every code): a 391 ns transient.

On the cells of b346f67 (nfet-only switched loads; benches/strobe_delay.sp of 4a95ea1, `signoff sim
signoff/igmara.toml strobe_delay --corner ff`): step 11.9 ps, least step 8.26 ps, range 662.66 ps (the one-pin
deck: 11.9 / 7.92 / 662.7), phase_error_ps 23.4 at code 61 (spacings 523 / 477 ps at code 63); at ss (the form
with 6 ns windows, the first-edge pin search that is wrong there, so only the spacings count): spacings 470.6 /
529.6 / 471.9 / 528 ps at code 63, phase error 29.6 ps.

## dly_line: the duty-cycle repair
Cause, as measured: with nfet-only switches a unit's cap follows a falling node fully but a rising node only to
about vdd - Vt, and more weakly near the 50 % point at ss; the odd/even pairing of the units does not cancel that
at high codes. The pins' spacings follow the line's duty cycle (ph0 -> ph90 is the high time of the line's output).

Development runs (ngspice-45 with the signoff corner headers, the delay line as hand-written SPICE netlists in a
scratch folder, the committed dqs_rx, div4ph and clkbuf; a static code, 15 ns, the edges around 9..12 ns; "line"
is the duty cycle at dly_line's output, the spacings ck0 -> ck90 -> ck180 -> ck270 -> ck0 at the pins):
| variant | corner | code 0 line / spacings | code 63 line / spacings |
|---|---|---|---|
| nfet switches, 2^(k+1) units of 1.0 um (b346f67) | ss | 49.8 % / 496 504 | 47.7 % / 472 528 |
| same | ff | 51.5 % / 515 485 | 52.2 % / 519 481 |
| TG units (n 0.42 / p 0.42), 2^k units of 1.0 um, bits 0..3 on d1.. | ss | 49.8 % | 38.6 %: clock lost |
| TG, bits spread (bit 0 on d2, 1 on d3-d4, 2 on d5-d8, 3 on d9-d16, 4 and 5 on all) | ss | 49.8 % / 497 503 | 49.5 % / 490 509 |
| same | ff | 51.6 % / 516 484 | 51.3 % / 512 488 |
| same with TG pfet 0.84 | ss | 49.8 % | 43.2 % / 436 563 |
| spread TG + wire loads, stage p 2.0, output p 3.5 | ss | 49.3 % / 490 510 | 47.7 % / 473 526 |
| spread TG + wire loads, stage p 2.25 / 2.5 / 3.0, output p 4 | ss | 49.6..49.7 % | 50.5 / 51.4 / 52.0 % |
| spread TG + wire loads, MIM 1.1 um, stage p 2.2, output p 3.5 | ss | 49.2 % / 489 511 | 49.5 % / 491 507 |
| same | ff | 51.2 % / 510 490 | 50.9 % / 507 493 |
| same | tt | 50.6 % / 502 498 | 50.8 % / 502 497 |
The last 16-inverter form looked good at codes 0, 32 and 63, but the full bench (dev run) showed the ss duty
cycle moving with the code by up to 2 %: static code 60 gave 47.8 % (spacings 474 / 525 ps), code 59 50.0 %, 61
49.8 %, and one-code steps of 9 to 29 ps (59 -> 60 -> 61). **Cause:** with up to four units a node, the loaded
nodes' edges took about 280 ps (10-90 %, rising) of the 500 ps half period at ss, and the duty cycle then depends on
which nodes carry the extra units. **Fix:** 32 loaded inverters (16 pairs, dly_line_stage) with one bit-5 unit on
every node and the other bits spread so that no node has more than two units at code 63, MIM 1.2 x 1.2 um (the
range at ff stays near 590 ps). The pair nodes keep the names d0..d16 (d4, d8, d12 are the quarter taps that the
bench and the lane script follow, with the same polarity as before); the mid nodes are e1..e16. Static runs of this
form at ss: line 49.3 % at code 0, 49.4 % at 60, 48.9 % at 63.
The stage pfet (p 2.2) and the output inverter (p 3.5) were set on these runs: p 2.2 balances a loaded node's rising
and falling edges at ss (with p 2.0 the ss duty cycle fell with the code, with p 2.5 it rose); p 3.5 at the output
moves the line's duty cycle down by about 0.5 % at every corner, which centres the path (dqs_rx is at 51.1 % at ff
and 49.8 % at ss, and that spread is dqs_rx's own).

## Estimated wire loads added
dqs_rx (0.15 fF/um; the receiver about 40 x 25 um): Cw_tail 0.75 fF (5 um), Cw_na and Cw_nbb 2.25 fF (15 um,
diode node to the two mirror gates across the cell), Cw_nc and Cw_ncb 1.2 fF (8 um), Cw_o1, Cw_o1b, Cw_o2, Cw_o2b
1.5 fF (10 um), Cw_o3b and Cw_out 0.75 fF (5 um), Cw_nb 1.5 fF (10 um). dly_line: Cw_mid and Cw_out in each pair
(1.5 fF, 10 um a node), Cw_d0 0.75 fF (5 um), the code lines and their complements along the inverters that they
reach at about 6.3 um an inverter (bit 5 200 um, 30 fF; bit 4 15 fF; bit 3 7.5 fF; bit 2 3.75 fF; bit 1 1.9 fF;
bit 0 1 fF). With these loads dqs_rx's output duty cycle moved from 49.77 to 49.75 % at ss and from 51.08 to 51.13 %
at ff (dev runs). The route from dqs_rx's out to dly_line's in is the level above's: it had no estimate in
spice/igmara_rx.sp until Cw_dqsck (next section).

## Redrawn by hand
dqs_rx: mirror-image halves mirrored about the input pair (inp, MP1, MN3 and the o1 branch on the left; inn, MP2,
MN4 and the o1b branch on the right, each device of the right half flipped), bias on the far left, stage 3 left to
right, the wire loads in one row at the right with labels. dly_line: the input inverter, XS[16:1]
(dly_line_stage, a vector instance with comma-list labels d15..d0 / e16..e1 / d16..d1), the output inverter; below
it the code complements (MNB[5:0]/MPB[5:0]) and the units of bits 0..4 as vector instances of dly_line_unit
(XU4[15:0] .. XU0), the code-line routes at the right. Device lists compared with a throwaway flattening check
(model, W, L, multiplier, nets; internal cap nodes as wildcards) against the netlists of b346f67: dqs_rx the same 27
devices plus the 12 wire capacitors; dly_line: MN0/MP0 and MNO unchanged, everything else is the repair (32 loaded
inverters in place of 16, the transmission-gate units, the code complements, MPO 3.5, the wire capacitors).

## Figures of this revision (schematic)
`signoff sim signoff/igmara.toml strobe_delay --corner C` (ngspice-45, KLU; benches/strobe_delay.sp with 6 ns
windows; the cells of commit 0231471, whose later commits change the drawing and comments only; ss and ff run two
at once, tt alone, on this 8-core machine at a load average of 9 to 14 from the other work on it):
| corner | step_ps | least_step_ps | range_ps | phase_error_ps (code) | spacings at code 63, ps | duty dqs_rx / dly_line out, code 0 and 63 | run time |
|---|---|---|---|---|---|---|---|
| tt | 16.5 | 9.22 | 819.3 | 7.6 (22) | 505.1 494.9 505.1 494.9 | 50.66 / 50.52 %, 50.87 / 50.68 % | 11 min 38 s |
| ss | 22.6 | 11.44 | 1082.4 | 9.97 (1) | 493.0 507.0 492.9 507.1 | 49.61 / 49.16 %, 49.89 / 49.37 % | 16 min 9 s |
| ff | 11.9 | 5.99 | 590.2 | 14.4 (24) | 510.1 489.9 510.1 489.9 | 51.03 / 51.17 %, 51.21 / 51.01 % | 16 min 37 s |
Against the cells of b346f67 (same bench form, see above): phase error 29.6 ps at ss (spacings 470.6 / 529.6 ps at
code 63) and 23.4 ps at ff. The worst spacings now come from dqs_rx's duty cycle, which moves from 49.6 % at ss to
51.2 % at ff with the pads at 49.8..50.0 %; the line adds -0.5..+0.4 % over the codes. Delays pad to clock pin,
code 0 / 63: tt 2165 / 2984 ps, ss 2806 / 3889 ps, ff 1708 / 2301 ps (the 32-inverter line is about 0.6 ns longer
at tt and 0.8 ns at ss than the 16-inverter one: 1536 / 2433 ps at tt before). Supply currents (average over 2 ns,
clocked): dly_line 0.59 mA at code 0 and 1.13 mA at code 63 at tt (the 16-inverter nfet-switch line: 0.30 / 0.74
mA), 0.58 / 1.18 mA ss, 0.61 / 1.08 mA ff; dqs_rx 0.85 mA tt (0.84 before the wire loads), 0.80 mA ss, 1.22 mA ff.
At 2 Gb/s the line's extra 0.3..0.4 mA from 1.8 V is about 0.3 pJ/bit (the lane's 2.33 pJ/bit at tt was measured
with the old line).

Run time: the one-pin deck of b346f67 on the cells of b346f67, run again here at tt as a plain ngspice deck with
the signoff tt header (10:37 UTC, beside one other run), took 441 s (354 s of CPU) and gave its old figures (step
16.1, least 9.99, range 897.5 ps); this bench at tt took 698 s (685 s of CPU). So a run now costs about 1.9 times
the one-pin deck's, which took 1 min 34 s a corner on this machine when it was less loaded: about 3 minutes a
corner, over the 2 minutes aimed at. Where the time goes: a 15 ns piece of the strobe path (ff) took 22 s of CPU with
the old delay line and 31 s with this one (the same 1763 time points), 1.4 times, from the 32 inverters and 63
transmission-gate units (206 transistors against 130); and the transient is 391 ns against 265 ns, from the 6 ns
windows that four edges and the longer line need.

With the self-correcting divider of the div4ph branch (c62d511, merged here at 40088da; the delay line and dqs_rx
of 0231471): `signoff sim signoff/igmara.toml strobe_delay --corner ss`: step 22.4 ps, least step 11.57 ps, range
1082.6 ps, phase_error_ps 12.07 at code 1 (9.97 with the earlier divider), spacings at code 0 490.9 / 508.1 /
490.3 / 510.7 ps (491.2 / 508.5 / 491.8 / 508.5 before: the ck180 -> ck270 -> ck0 pair moved by about 2 ps),
duty dqs_rx / dly_line 49.61 / 49.15 % at code 0, the same as before; div4ph 0.35 mA (0.28 before). 13 min 27 s
(718 s of CPU), beside one other run.

## One include for the strobe path; model_strobe from 8 codes and the line's taps
**The shared circuit.** benches/strobe_delay.sp and benches/model_strobe.sp carried the same 204 circuit lines. They
now stand once in fixture/strobe_path.sp (DQS sources and links, terminations, dqs_rx, dly_line, div4ph, clkbufs,
the pin loads, the divider reset, the code bits' 1 kohm), included by both decks. At 9c49a4c, `signoff sim
signoff/igmara.toml strobe_delay --corner tt` (schematic, 2026-12-20) printed all 285 figures, the 64 code lines and
the 2403 meas lines the same as the deck of cc64212; model_strobe (the 20-code form) printed the same 92 figures, and
strobe_from_groups read the same 64 x 4 delays from them.

**The fit's strobe cost.** The 20-code deck (127 ns) took 204 CPU s at tt (`signoff sim ... model_strobe --corner tt`
at cc64212, the machine shared with about six other runs). The model needs the strobe path's delay at every code and
pin; what varies with the code is the delay line. Its loads (build/xschem/dly_line.spice): bit 5 one unit on each of
the 32 loaded nodes, bits 4 .. 0 one unit a node on their own runs of 16, 8, 4, 2 and 1 consecutive nodes. Tried on
strobe_delay's own 64 codes (cc64212, tt and ss; the composition's worst error against all 64 codes, every pin):
| composition | codes | tt | ss | ff |
|---|---|---|---|---|
| groups of four (the 20-code deck's) | 20 | 2.10 | 3.16 | 2.08 |
| bits' weights, each half (bit 5) its own | 12 | 7.94 | 13.09 | |
| the next row's form in the lower half, the upper half its shape scaled (0, 1, 2, 4, 8, 16, 31, 32, 63) | 9 | 2.90 | 4.54 | |
| bits' weights and one junction term a half (codes 31, 63) | 14 | 2.01 | 1.36 | 2.50 |
The junction form works because the runs touch only where adjacent bits meet; but 14 codes in windows long enough for
ss would still have been about 63 ns. benches/model_strobe.sp now takes 8 codes (each half's base, base + 21, base +
10, base + 31) and times each edge at the taps d8, d12, d14, d15 (the runs' ends), so that one code gives the weights
of three (or two) bits apart, and code base + 31 each junction's own term where its runs meet (model/fit.py
strobe_from_taps; a common junction term a half gave 1.67 / 1.73 / 2.76 ps at tt / ss / ff on the same runs). Windows
of 4.5 ns (5 ns for codes 42 and 53) hold two edges each; window 0 four (all four pins at code 0); the other pin of
each pair from code 0. 44.5 ns in all.

Figures (1abee6c, `signoff sim signoff/igmara.toml model_strobe --corner C`, schematic, 2026-12-20, two runs at once
on the machine shared with six to eight other runs; the composed delays against benches/strobe_delay.sp's 64 codes,
every pin, strobe_delay at cc64212 for tt and ss and at 9c49a4c for ff, the same circuit):
| corner | CPU s | worst error, ps (code, pin) | rms, ps | at the 8 measured codes | exit / settle margin, ps |
|---|---|---|---|---|---|
| tt | 55.2 | -1.41 (1, ck90) | 0.42 | 0.42 | 657 / 735 |
| ss | 51.8 | -1.35 (5, ck90) | 0.44 | 0.74 | 151 / 861 |
| ff | 49.5 | -2.05 (19, ck90) | 0.65 | 1.22 | 1029 / 613 |
(exit margin: the least time from a window's last measured edge leaving the line to the next change, beyond the 0.1
ns required; settle margin: from the change to the edge before the measured ones at the line's input, beyond 0.2 ns.)
Through the lane's Runner (as the fit runs it, tt): 49.0 CPU s and the same 100 figures. Not run: the bench model or
lane fit as a whole; model/params/tt.json was not regenerated.

**The first edge after a change of many bits.** A first form measured, as strobe_delay does, the first edges 0.6 ns
after each change (41 ns in all, 46 CPU s at tt): with one junction term a half, worst 1.54 / 2.20 / 2.40 ps at tt /
ss / ff, and its measured codes up to 1.42 ps from strobe_delay's (code 53 at ss). Cause, from dev runs of fixture/strobe_path.sp at 9c49a4c at ss
(rising edges 0.61, 1.61, 2.61 .. ns after a change; the line's own delay, dqs_rx output to dly_line output):
| change | first edge | second | third on |
|---|---|---|---|
| 42 -> 53 (five bits) | 2573.57 ps | 2575.85 | 2575.68 |
| 31 -> 32 (six bits) | 2176.15 | 2175.27 | 2175.17 .. 2175.15 |
| 52 -> 53 (one bit) | 2575.73 | 2575.72 | 2575.72 |
So the code settles within one strobe period, but not before the first edge. Fix: model_strobe measures from one
period later (4.5 / 5 ns windows in place of 4 / 4.5). strobe_delay keeps its form (its steps change one or two bits
at most codes); its steps 31 -> 32 and 32 -> 33 at ss carry about 1 ps of this (codes 8, 16, 24, 40, 48, 56, entered
by four or five bits, not checked).
(A dev run first made without signoff's start-up file, so without ngbehavior=hsa, gave line delays about 6 ps
shorter: such runs do not compare with the benches'.)

**strobe_delay itself.** Its rows run it at tt, ss and ff (delay_monotonic has no corner of its own; delay_step is
held at ss, delay_range at ff) and the fault dly_line_bits_swapped once more at ss: four runs, 713, 698 and 542 CPU s
at tt, ss and ff (`signoff sim` at cc64212 / 9c49a4c, 2026-12-20, the machine loaded as above). It measures every
code on four edges, and the divider must keep its phase from window to window (windows of whole divider periods,
2 ns); at ss even code 0's fourth edge leaves the line 4.25 ns after its change (4.35 ns with the 0.1 ns check), so
4 ns windows hold no code there, and 6 ns is the least that serves. Shorter windows at the corners whose line is
faster (4 ns for codes up to about 12 at tt and up to about 56 at ff) would cut about 6 % of the tt run and 29 % of
the ff run, nothing at ss (two of the four runs), with a corner-dependent schedule: not done. The 10 ps step stays (20 ps made the steps noisy
by 2 to 4 ps, above).

No design failures met in this work.

## The route from dqs_rx to dly_line (Cw_dqsck)

spice/igmara_rx.sp now carries Cw_dqsck = 5 fF on dqs_ck, as it carries Cw_ckdly on the line's output: the floorplan
that the estimates assume puts the strobe path in one column from the DQS pads (odt, dqs_rx of about 40 x 25 um,
dly_line with its input inverter at the end next to dqs_rx, div4ph, the clkbufs), and dqs_rx's output stage sits on
its side away from the pads, so the route crosses about half of dqs_rx and the spacing to the line's input, about
30 um at 0.15 fF/um (the first 5 um inside dqs_rx are its own Cw_out). fixture/strobe_path.sp and
benches/div4ph_codestep.sp carry the same 5 fF; benches/model_pulse.sp, which ends the strobe path at dqs_rx, loads
dqs_ck with 9 fF (the route and about 4 fF for the line's input inverter).

`signoff sim signoff/igmara.toml strobe_delay --corner tt -j 1` (schematic, ngspice with KLU, on the machine at a load
average of 13 to 17 from other work, 2026-12-21): before, at commit fe0635c (12:36 to 12:55 UTC, 769 CPU s, 19.2
minutes); after, the cells and fixture of 7339e9a (12:58 to 13:21 UTC, 826 CPU s, 22.7 minutes; the later commits
of this revision change drawings, comments and the bench bounds only, and write the same netlists):

| figure (tt) | before (no route) | after (Cw_dqsck 5 fF) |
|---|---|---|
| step_ps / least_step_ps | 16.3 / 9.30 | 16.0 / 9.18 |
| range_ps | 819.60 | 819.35 |
| phase_error_ps (code) | 6.7 (22) | 5.1 (20) |
| spacings at code 0, ps | 503.2 496.8 502.8 497.1 | 501.8 498.1 501.5 498.5 |
| spacings at code 63, ps | 503.6 496.1 503.8 496.5 | 502.8 496.9 503.0 497.3 |
| dqs_rx delay, code 0 / 63, ps | 351.7 / 351.2 | 358.1 / 357.8 |
| dly_line delay, code 0 / 63, ps | 1302.4 / 2120.7 | 1303.9 / 2121.9 |
| pad to clock pin, code 0 / 63, ps | 2163.0 / 2982.6 | 2171.0 / 2990.3 |
| duty dqs_rx / dly_line out, code 0 | 50.66 / 50.51 % | 50.62 / 50.35 % |
| duty dqs_rx / dly_line out, code 63 | 50.87 / 50.66 % | 50.81 / 50.55 % |
| dqs_rx current, uA | 853.2 | 862.3 |
| dly_line current code 0 / 63, uA | 589.6 / 1129.8 | 589.6 / 1129.6 |
| div4ph / four clkbufs, uA | 282.9 / 253.2 | 281.2 / 253.1 |

The route slows dqs_rx's output by 6.4 ps and the whole path by 8 ps at every code; the steps, range and
monotonicity hardly move (the load is ahead of the line and the same at every code), and the duty cycle at the
line's output moves by about -0.1 %. ss and ff were not run with the route.

## Beyond the signed corners: tt at 95 C, sf and fs (make strobe-corners)
The phase spacing error of the strobe path (phase_error_ps) is set by the duty cycle of dqs_rx and the line, which
moves with temperature and with the skew of nfet against pfet: conditions that the three signed corners (tt 25 C,
ss 95 C, ff 0 C) do not reach. `make strobe-corners` (sweeps/strobe_corners.sh) runs bench strobe_delay and bench
model (`python -m lane model`: its own fit from block simulations, the logic's training on it, the eye) at tt and
95 C, at sf (the kit's slow-nfet, fast-pfet section) and at fs (fast nfet, slow pfet), each at VDD 1.8 V and VDDQ
0.6 V, through `signoff sim` on sweeps/strobe_corners.toml: signoff/igmara.toml with the two corners sf and fs
added (it is kept out of signoff/, so that no `signoff run` and no CI run takes it; the locked corners are not
changed). tt at 95 C is the locked tt corner with `--at temp=95`. sf and fs are at 25 C, so that each of the three
differs from the signed tt corner in one thing only: the temperature, or the skew (the kit's sf and fs sections
carry typical resistors and capacitors). The model's fit takes the corners sf and fs by name (model/fit.py
FIT_CORNERS, model/params.py CORNERS).

Run: `make strobe-corners` at commit 039e249, 2026-12-21, from 12:39 UTC, held to two cores (`taskset -c 6,7`) of
this 8-core machine, shared with other runs (load 13 to 21), beside `make model-params` on the same two cores. The
strobe cells (dqs_rx, dly_line, div4ph, clkbuf) are their xschem schematics with estimated wire loads; the
model's fit simulates the extracted sampler (capacitance only) among schematic cells. Record, with each run's
command, times, status and printed figures: docs/sweeps/strobe_corners.txt. The three strobe_delay runs ran one
after another beside the model runs; the model part of the make run was stopped after its tt run (run one after
another, sf and fs would have ended after the time available), and its sf and fs runs were made beside each other by
`bash sweeps/strobe_corners.sh --run model sf` and `... --run model fs` (the same command, folder and record), on
the same cores from 13:38 UTC, on the tree of 039e249 with the script's --run and --assemble modes added (committed
in 68de5a7, which changes nothing else that these runs use); `bash sweeps/strobe_corners.sh --assemble` then wrote
the record again from the six runs (its last "ended ..., status 1" is the make run's, whose model part was stopped).

Bench strobe_delay (schematic; all 64 codes, four edges each):
| condition | step_ps | least_step_ps | range_ps | phase_error_ps (code) | spacings ck0 -> ck90 -> ck180 -> ck270 -> ck0, code 0 / code 63, ps | duty dqs_rx / dly_line out, code 0 and 63 | pin duty (code 0) | delay pad to pin, code 0 / 63, ps | CPU s (wall) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 95 C | 16.5 | 9.2 | 829.3 | **14.9** (62) | 510.8 489.3 510.5 489.5 / 512.8 487.0 513.0 487.2 | 51.70 / 51.35 %, 51.92 / 51.65 % | 50.12 % | 2196.9 / 3026.2 | 803 (1757 s) |
| sf, 25 C | 16.9 | 9.67 | 868.8 | 12.2 (60) | 507.3 492.7 506.8 493.3 / 509.6 490.2 509.4 490.8 | 50.97 / 50.93 %, 51.15 / 51.24 % | 50.01 % | 2179.4 / 3048.2 | 775 (1207 s) |
| fs, 25 C | 15.9 | 8.46 | 789.6 | 2.4 (33) | 498.5 501.6 498.5 501.4 / 498.4 501.3 498.8 501.5 | 50.51 / 50.00 %, 50.65 / 50.04 % | 50.21 % | 2179.0 / 2969.3 | 782 (2206 s) |

For the signed corners (docs/datasheet.md, "Block figures"; strobe_delay on the cells of 0231471 and, at ss, with
the present divider of c62d511): phase_error_ps 7.6 at tt and 14.4 at ff (the divider before c62d511's), 12.07 at ss;
dqs_rx's duty cycle 50.66 % at tt, 49.61 % at ss, 51.03 % at ff (code 0). So tt at 95 C gives the largest
phase error of the six conditions on record, 14.9 ps (ff 14.4 ps): the hot receiver's duty cycle is 51.7 to 51.9 %,
the highest on record, and the line keeps it (51.35 to 51.65 %); the spacings alternate long and short by about 26
ps at code 63 (ph0 -> ph90 is the line output's high time). sf moves both the same way, less (dqs_rx 51.0 to
51.2 %, 12.2 ps); fs leaves both within 0.7 % of 50 % (2.4 ps). The error follows dqs_rx's own duty cycle, as at
the signed corners (the line adds -0.6..+0.1 % to it here). The steps and the range stay near the signed tt
figures (16.5 / 9.22 / 819.3 ps), within the limits by wide margins: the largest step 16.9 ps (at most 31), the
least 8.46 ps (monotonic), the smallest range 789.6 ps (at least 500). Supply currents (average over 2 ns): dqs_rx
1.10 mA at tt 95 C, 0.77 mA at sf, 0.95 mA at fs (0.85 mA at tt 25 C); the line 0.58 to 0.61 mA at code 0 and 1.11
to 1.16 mA at code 63.

Bench model (its own fit at the condition, the extracted sampler among schematic cells; the eye after DFE at the
trained codes, worst of the four samplers):
| condition | eye height, mV | eye width, UI | margin at 1e-12, UI / mV | vertical margin, mV (vref codes) | noise, uV rms | trained codes vref / dly / dfe / trims | DFE h1, mV | fit CPU s | bench CPU s (wall) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C (make model-params at 039e249, the signed corner) | 175.16 | 0.8794 | 0.7387 / 172.61 | 166.96 (12..44) | 181 | 28 / 42 / 2 / 18,18,18,18 | 50.61 | 1791 | 1967 (3473 s) |
| tt, 95 C | 168.42 | 0.8699 | 0.7293 / 165.13 | 156.52 (12..42) | 234 | 27 / 39 / 2 / 18,18,18,18 | 49.87 | 1719 | 1899 (3538 s) |
| sf, 25 C | not measured: the fit failed (below) | | | | | | | | 1277 (1959 s) |
| fs, 25 C | not measured: the fit failed (below) | | | | | | | | 1294 (1995 s) |

At tt and 95 C the model's eye is 6.7 mV lower and 0.010 UI narrower than at tt and 25 C, its noise estimate (the
kT/C estimate, at the corner's temperature) 234 against 181 uV rms, and the logic trained vref 27 and delay code 39
(28 and 42 at 25 C; strobe_delay's code 0 is 2196.9 ps at 95 C against 2165 ps at tt and 25 C in the
datasheet).

**Failure: the model's fit stops at sf and at fs.** Both runs ended with status 1 after every block run but the race
deck (model_fit_race was not run, nor the training or the eye): model/fit.py check_far_tail found the pulse out of
balance with the DC levels, the swing high_v - low_v less every cursor of the single-bit pulse and its far tail
-14.71 .. -4.18 mV over the UI at sf (swing 350.95 mV, 4.2 %) and -0.31 .. +10.49 mV at fs (swing 341.13 mV,
3.1 %), beyond the fit's 3 % (PULSE_DC_TOL); at tt and 25 C the same figures are -4.55 .. -0.17 mV
(model/params/tt.json, pulse_dc_error_min_mv / max_mv). So at the skewed corners the lone 1's response does not add
up to a long run of 1s: the linear superposition that the peak-distortion model rests on misses the DC level by 3 to
4 % of the swing, of opposite sign at sf and fs. Likely cause, not isolated: the bench's DRAM driver
(fixture/dram_drv.sp, N-over-N nfets with pre-drivers of kit devices, simulated at the corner like the receiver)
is itself skewed, so its rising and falling edges differ and a lone bit's pulse is not the difference of two
steps. Not run: the model's eye at sf and fs; a fit at these corners needs that cause found first (the tolerance was
not widened). CPU up to the failure: 1,277 s at sf and 1,294 s at fs.

Limits of the specification: the delay step (at most 31 ps, held at ss), the range (at least 500 ps, held at ff),
monotonic steps, the eye height (at least 60 mV) and width (at least 0.4 UI) hold at every condition that gave the figure: strobe_delay at all three, the eye at tt and 95 C (168.4 mV, 0.870
UI); at sf and fs the eye was not measured (the fit's failure above), so whether it holds there is not known. No
figure of this sweep breaks a limit of the specification. These are not signed
corners and give no row: the record stands beside the signed figures, it does not replace them. Not run: strobe_delay
at tt 25 C on this commit (the datasheet's tt figures are from the cells of 0231471, with the divider before c62d511's),
sf and fs at 0 C or 95 C, the supplies' +-5 %, the lane (transistors, PRBS) at these conditions.
