# Sampler layout: notes

The sampler (cells/sampler.sch) drawn in Magic by one Tcl script, layout/sampler.tcl (`make layout`, which writes
build/layout/sampler.mag and build/layout/sampler.gds; attempts 1 and 2 also wrote the kit PCells' .mag beside it). It is judged by
signoff/sampler.toml (kind analog): DRC in Magic's full rules and the kit's KLayout deck, LVS by netgen against
build/xschem/sampler.spice, extraction with capacitance only, and the locked row dfe_race_extracted (bench
sampler_race on the extracted sampler, at tt, ss and ff). Plot: docs/plots/sampler_layout.png (`make
plot-layout`, layout/plot_sampler.py on the built GDS).

The sections from "Floorplan" to "What remains" record attempt 1 (the layout of commit fd3f40e, rows with
routing channels); "Attempt 2" records the second (commit addbd7c); the script now draws attempt 3, a compact
hand-painted cell of the DFE-as-units circuit, described in "Attempt 3" at the end.

## Floorplan

Mirror-symmetric about x = 0 (the dq side, dip / xp / cp / gda, on the left; the vref side, din_ / xn / cn /
gdb, on the right) but for the input switches. Rows of one-finger kit PCells, each row between two channels of
metal2 tracks; sources and drains leave on metal1 straight to the channel on their side, gates through a via
stack on metal3 straight to the other; hand-placed metal4 verticals join a net's tracks in different channels.
Every track and vertical is written by hand in the script; `check_drops` in the script reports any drop, stub or
vertical that would come closer than the rules allow to another net.

Top to bottom (the script's header gives each row's order and the reason):

| rows / channels | what |
|---|---|
| CZ, RZ, CA | the input switches MS2 MS1 / MS3 and the steering gates' nfets (nfets, gates up); CA holds vref, dq, din, dinr beside the pair's gates, then clkb in two pieces between vdd shields (no clock under the pair's gates), cal, dfep/dfen, the DFE code, gda/gdb |
| RA | pfets: the pair M1/M2 as two 3 um fingers each, A B B A with a dummy at each end, in an n-tap guard ring; each side the steering block (4 abutted units under one gate bar), the steering gate's pfets, the tail MT (2 x 2 um a side), four abutted DFE limiters, and MDL9 (right) or a dummy of its size (left) |
| CAB | the integrating nodes: tail, td, dip, din_ (the pair's and steering units' drains) and dipb/din_b (the varactors', MI's and MR's side), joined by one metal3 jumper a side |
| RB | nfets: MI1/MI2 (lvt) and MR1/MR2 in the middle, a tap, the varactor banks (runs of 8 / 4 / 2 / 1 abutted units, one gate bar a bank, mirror images) |
| CBC, RC, CCD, RD | the latch: MN1/MN2 (lvt) under MI1/MI2, the output nfets; CCD carries xp and xn between vss shields, each crossing the middle once, and clk; RD the latch pfets, the output pfets and the X precharge |
| C4 .. C8, R5 .. R8 | the static logic: DFE code, cal, trim sign and magnitude inverters in the middle, the trim NORs, the trim control drivers (m units for weight m) |

Supplies: vdd and vss tracks 0.8 um wide in every channel, joined by 2 um metal4 verticals at both edges. Taps:
a tap column at most four devices from every device, the pair's full ring.

Sizes: every device has the schematic's W and L; wider devices are parallel fingers of the same total width
(MT 4 x 2 um, M1/M2 2 x 3 um, the MSB trim drivers m x unit), which LVS merges (135 devices match). The
varactor units, the steering units and four limiters a side abut (neighbours share a diffusion contact), so
their diffusion areas are smaller than the schematic's ad/as estimates; the extracted netlist carries the
drawn ones. The schematic's interleaved varactor order (bit 3 on every second unit) became runs of one bit
each (one control net to a run), so that each run's units can share contacts and one gate bar: the two banks
stay mirror images of each other, which is what the offset trim needs.

## Figures (drawn cell at commit fd3f40e, 2026-12-19; signoff 1.4)

`signoff run signoff/sampler.toml --only drc,lvs,pex` and `signoff extract signoff/sampler.toml sampler`:

- DRC: no violation in Magic's full rules (drc(full)) and none in the kit's KLayout deck (sky130A_mr.drc).
- LVS: 135 devices and 19 ports match (netgen, the schematic without the output wire estimates).
- Area (sampler.area_um2): 6162 um2 (78 x 79 um, the supply verticals at the edges included).
- Wiring capacitance (sampler.wiring_fF): 549.5 fF in all. On the nodes that set the speed (each node's
  total of build/extracted/sampler.spice's capacitors): dip 14.0 / din_ 14.1, xp 9.2 / xn 9.2, yp 2.4 / yn 2.4,
  tail 18.1, td 16.5, gda 7.0 / gdb 7.0, outp 4.1 / outn 4.1, dfep 4.1 / dfen 4.1, clk 3.8, clkb 15.1, din 6.4,
  dinr 4.6, vref 2.9, dq 1.2.

The row dfe_race_extracted (whole run, `signoff run signoff/sampler.toml`): see "Result of the whole run" below.

## Failures met (cause, fix)

1. LVS: 6 nfets in the layout against 52 (parallel merged), 32 nets against 66. Cause: magic drops a cell
   instance drawn exactly over an equal one; the script drew every PCell at the origin before moving it, so
   every repeat of a parameter set vanished (18 of 192 instances left). Fix: each PCell drawn at its own parking
   place, then moved.
2. Placement: the devices of one parameter set after the first got a zero-size geometry (their slots 0.7 um
   wide). Cause: gencell reuses the cell of an equal parameter set, and the script's read of the new cell's
   geometry found no cell to load. Fix: the geometry is measured once for each parameter set and kept.
   (Also: with a PCell still selected, gencell changes that one in place of drawing a new one: the selection is
   cleared before each.)
3. The mirrored half-rows lost their devices: the slot unpacking reused the variable that held the half-row
   (`l` for the length). Fix: renamed.
4. DRC met3.6 (metal3 area under 0.24 um2) at every metal4 drop, and met3.2 (metal3 spacing) between the
   supply drops' three vias. Fix: a drop's metal3 is 0.34 x 0.72 um; a supply drop is one wide via2 and via3
   area (magic cuts the arrays).
5. DRC met3.2 at a drop beside a gate stub of the same net, 0.17 um apart (spacing holds for one net too), and
   notches where pads of 0.34 and 0.36 um met. Fix: a drop sits on its net's stub or 0.65 um from any stub that
   passes its track; every metal3 in a stack is 0.34 um wide.
6. DRC nwell.2a / diff/tap.10 / licon.1 at the pair's ring: the nwell overlapped the ring's top strip by
   0.055 um. Fix: the nwell of the pair's row is 0.6 um taller on each side.
7. LVS: gdb merged with trimb[3] and other nets. Cause: two metal4 verticals 0.35 um apart over the same
   channels overlapped. Fix: the verticals moved; check_drops now reports metal4 verticals of two nets closer
   than 0.7 um over overlapping spans.
8. DRC met1.2 / via.2: a tap's drop and a device's drop of the same net (vdd) met one track 0.28 um apart. Fix:
   one via where two drops of a net meet a track closer than 0.45 um, their pads joined by metal1.
9. Function after extraction (the main failure). The first full draw (rows stacked as in the schematic: stage 1,
   DFE, stage 2, varactors, logic, with dip spanning five channels and the latch spread over two rows 20 um
   apart; commit b0a9fc4) had 31 fF of wiring on dip, 27 fF on xp/xn, 25 fF on tail, 10 fF on gda. `signoff sim
   signoff/sampler.toml sampler_race --corner ss` then found no threshold (the bisection stayed at its +90 mV
   end: sampler 0's outp had not risen 0.7 ns after its source clock edge) and no figure; its race run put
   sampler 0's output 576 ps after its clk pin. The same bench on the schematic (no output wire estimate in
   the cell) gave 312.3 ps (`signoff sim signoff/sampler.toml sampler_race --corner ss --schematic`, commit
   b0a9fc4, the first draw's, 2026-12-19). Fixes, in turn: the latch moved to the middle of two rows of its
   own with one crossing channel (xp 27 -> 9.2 fF); dip/din_ gathered into one channel between the pfets that
   drive them and the nfets that load them (31 -> 14.0 fF); abutted varactor, steering and limiter units under
   shared contacts and gate bars; devices narrower than their row placed against the row's source/drain side;
   the steering gates' NORs moved beside the steering pair (gda 10 -> 7.0 fF). What remains is in the next
   section.

## Where the time goes (exploratory runs, not sign-off)

Exploratory runs at ss on copies of signoff's own run folder of sampler_race (build/signoff/sampler.sim.
sampler_race/spec/sampler_race/ss, ngspice by hand), with the extracted sampler's wiring capacitors removed
for some nets (layout of commit 7268b62, dip 15.5 fF, xp 9.8 fF):

| wiring capacitors kept | decide_settle, trim s = -15 | sampler 0's output 50 % after its clk pin |
|---|---|---|
| none | 299.5 ps (307.5 at s = +15) | 257 ps |
| all but those on dip, din_, xp, xn, yp, yn, tail, td | 409.9 ps | 281 ps |
| all but tail, td | 545.9 ps (thresholds found) | 412 ps |
| all | no figure (thresholds not found) | 441 ps |

So the drawn devices alone reproduce the schematic (299.5 / 307.5 ps against its 312.3 ps), and the wiring
costs about 110 ps on the tap path (gda, dfep, outp) and 150 to 250 ps in the sampler's decision. The single-
sampler deck layout/sampler_single.sp (bench sampler_single in signoff/sampler.toml, ideal clocks, 20 mV)
times the cell's own stages; its figures are in the next section. Removing one net's wiring at a time in a
copy of that deck (by hand) moved the decision by 95 ps for dip/din_ (15.5 fF), 88 ps for xp/xn (9.8 fF),
40 ps for yp/yn and outp/outn together, 15 ps for tail: about 6 ps a fF on the integrating nodes and 10 ps a
fF on the latch nodes at ss.

## Single-sampler timing (bench sampler_single)

`signoff sim signoff/sampler.toml sampler_single --corner ss` (extracted) and the same with `--schematic`
(layout of commit fd3f40e, 2026-12-19; ideal clocks, 20 mV, 5 fF a output), ps from clk's 50 % rise:

| corner | netlist | decide1_ps | decide0_ps | stage1_ps (dip at vdd/2) | latch_ps (xn at vdd/2) |
|---|---|---|---|---|---|
| ss | extracted | 433.5 | 377.9 | 228.4 | 322.7 |
| ss | schematic | 253.7 | 237.1 | 160.1 | 202.8 |
| tt | extracted | 348.2 | 307.0 | 201.3 | 259.7 |
| tt | schematic | 208.9 | 195.2 | 143.1 | 167.8 |

The drawn sampler decides 140 to 180 ps later than its schematic: about 70 ps in stage 1 (dip), 50 ps in the
latch and 60 ps in the output inverters.

## Result of the whole run

`taskset -c 6,7 signoff run signoff/sampler.toml` (commit fd3f40e, 2026-12-19, 13.4
minutes, 13.5 CPU minutes): **SIGNOFF FAIL**. lock, lef, rebuilt, goals and faults N/A (no ../shared/lock beside
the work tree; no LEF, no rebuilt view, no goal, no fault); drc, lvs, pex PASS (figures above); spec FAIL:
dfe_race_extracted gave no value at tt, ss or ff ("the measure h1, a90, a10, p1 found nothing"). What the
runs printed (build/signoff/sampler/spec/sampler_race/CORNER/run.log):

| corner | trim s = -15: thresholds after a 1 / after a 0 (mV from vref) | its settle (a 1 / a 0) | trim s = +15: thresholds | result |
|---|---|---|---|---|
| tt | +79.6 / -88.1 | 431.1 / 419.9 ps | +89.8 (the search's end) / -46.9 | sampler 0 did not decide the 1 at s = +15: no figure |
| ss | +89.8 / -89.8 (both at the search's ends) | 527.5 / 581.5 ps | +89.8 / -45.9 | no figure |
| ff | +68.7 / -80.0 | 346.9 / 337.2 ps | +89.8 / -40.3 | no figure |

The schematic (the same bench, `--schematic`, ss) gave 312.3 ps, its thresholds at s = -15 -9.3 / -54.0 mV.
Two effects of the wiring show: the decision is later (above), and the threshold after a 1 minus the one after
a 0 (the DFE tap's effect at code 2) is 149 to 168 mV where the schematic has 45 mV, so that at s = +15 the
threshold after a 1 lies beyond the bench's +90 mV search. With every wiring capacitor of the sampler removed
(exploratory run above) the thresholds were -4.7 / -52.9 mV again; with only those of dip, din_, xp, xn, yp,
yn, tail and td removed, +1.6 / -59.2 mV. So the larger tap, too, comes from the wiring on the integrating,
tail and latch nodes; which mechanism (the DFE charge against a slower integration, or the tail's and td's
own charge) was not settled.

An earlier whole run listed vref_ladder, clkbuf and srlatch as [[cell]] entries with layout = "": signoff
then held the row ("clkbuf, vref_ladder, srlatch has no layout yet; not measured") and simulated the same
extracted sampler, with the same no-value result. signoff/sampler.toml now takes their schematics' netlists
as a [spice] include, so that the row is judged on the extracted sampler alone, as the row says.

## What remains

- The row needs less wiring on the fast nodes or a sampler sized for it: at about 6 ps a fF on dip/din_ and
  10 ps a fF on xp/xn (ss), meeting 450 ps after extraction with these sizes would take the integrating nodes
  under about 5 fF and the latch nodes under about 3 fF of wiring, which the row-and-channel drawing here does
  not reach (14 and 9 fF). Either a denser hand layout of the core (multi-finger devices sharing diffusion,
  the latch's four devices in one diffusion strip a side, no channel between the pair and its loads) or
  stronger sizes in cells/sampler.sch (tail and pair, MR, the latch, the output inverters; a design change,
  not made here) is needed, and the DFE tap per code has to be measured again on the extracted cell.
- The output route estimates (5 fF on outp and on outn) left the cell; the decks and levels that instantiate
  the sampler carry none yet (see the cell's comment block).
- No layout fault is written yet (signoff/pending's fault_layout).

## Attempt 2: stage 1 round one channel (layout of commit addbd7c, 2026-12-20)

The core redrawn so that the speed-setting nets are short; the static logic rows (R5 to R8, C4 to C8), the
input switches and the supplies are attempt 1's. The script stays one script of hand placement and hand-written
tracks (703 lines against 704).

### Floorplan

Mirror-symmetric about x = 0 as before (the script's header gives every row and channel). Stage 1 is two
pfet rows in one well round one channel, CAB:

| row / channel | what | why |
|---|---|---|
| RA (pfets, gates up into CA) | the pair as one diffusion strip tail M1 dip M1 tail M2 din_ M2 tail (L 0.3, 3 um fingers: each side's two fingers share its drain, the sides share the middle source), a dummy of the pair's size at each end, each side's half of MT (two 2 um fingers round one vdd contact), all inside the n-tap ring; outside it the steering gate's pfets | dip and din_ are one contact each; tail is three contacts of the strip and MT's |
| CAB | vdd, mga/mgb, gda/gdb, tail, dip/din_, td, vdd (RT's taps) | RA's drops come down, RT's come up, each to the nearest track its net allows |
| RT (pfets, gates down into CAC) | in the middle the steering units MDA / MDB (four units under one gate bar each, td at both ends, the drains under the pair's drains), then four abutted limiters a side (b2 b1 b2 b2 right, b2 b1 b2 b0 left, from the middle), MDL9 (right) or a dummy of its size (left), a tap; a tap also between the steering units and the limiters on each side, so that every device is within four of a tap | td is one track over the DFE legs and the steering sources; the steering drains sit within 1 um of the pair's |
| CAC | vdd, gda/gdb, dfeb2..0, vss, dip/din_ | the DFE code and the steering gates come down to RT; dip/din_ at the bottom, beside the loads |
| RB (nfets, gates up) | a tap in the middle; each side MR (flipped, its drain up beside MI's gate), then MI (lvt, 2 um) and the 15 varactor units as one strip under one gate bar stubbed at MI (units of several widths align on their gate side, so that one bar joins them) | the loads of dip/din_ join by a track of about 1 um and one metal4 drop across RT to CAB |
| RC / CCD / RD | the latch as in attempt 1 but thinner: MOPp/MONp as two 1.25 um fingers (RD 1.25 um high, was 2.5), the vss shields between xp and xn taken out (a vss shield now sits between xn and clk), the pfets' drains outward | the xp/xn verticals cross two thinner rows |

Other changes in the script: a bank takes a gate net per unit, and each group of neighbours with one gate net
gets one bar and one stub (the pair's two gate groups, the limiters' own gates); bank units under 1.5 um have
no metal1 on their gate contacts (the li bar joins them, one mcon under the stub), which took 0.9 fF off each
integrating node (the varactor bar, li over poly, is then about 0.5 kohm from end to end: with the bank's
11.5 fF of gates about 3 ps, against 150 ps of integration; the extraction, capacitance only, does not see
it); tracks run only between their own points (attempt 1 widened every net with points on both
sides to a span symmetric about x = 0; mirror-image nets are mirror images by placement anyway); the dip/dipb
jumper is gone.

### Figures

`signoff run signoff/sampler.toml --only drc,lvs,pex` and `signoff extract signoff/sampler.toml sampler`
(commit addbd7c, 2026-12-20; signoff 1.4):

- DRC: no violation (Magic's full rules and the kit's KLayout deck). LVS: 135 devices and 19 ports match.
- Plot: docs/plots/sampler_layout.png (`make plot-layout` on the GDS of this commit).
- Area (sampler.area_um2): 6130.8 um2 (78 x 78.6 um; attempt 1 6162). Wiring (sampler.wiring_fF): 503.7 fF
  in all (attempt 1 549.5).
- Wiring per net (each net's total of build/extracted/sampler.spice's capacitors, fF):

| net | attempt 1 | attempt 2 | target |
|---|---|---|---|
| dip / din_ | 14.0 / 14.1 | 9.1 / 9.0 | <= 5 |
| xp / xn | 9.2 / 9.2 | 7.1 / 7.2 | <= 3 |
| td | 16.5 | 8.7 | <= 4 |
| tail | 18.1 | 14.3 | <= 6 |
| yp / yn | 2.4 / 2.4 | 2.6 / 2.6 | |
| gda / gdb | 7.0 / 7.0 | 9.0 / 8.8 | |
| outp / outn | 4.1 / 4.1 | 3.4 / 3.4 | |
| clkb / clk | 15.1 / 3.8 | 10.4 / 2.5 | |
| din / dinr / vref / dq | 6.4 / 4.6 / 2.9 / 1.2 | 4.1 / 3.4 / 2.6 / 1.2 | |

No target is met. Where each of the four still goes (found by extracting copies of the layout of commit
4bbb202, before the taps in RT, which added 0.5 fF to td, with one part left out; exploratory, not sign-off):

- dip (9.1): the varactor bank's gate bar with its 15 units' gate contacts 3.0 fF; the CAB part (the pair's
  drain, the two steering drains, the track) 3.7 fF, of which 1.5 fF is the coupling to tail and 1.3 fF to
  td across the shared contacts of the pair and the steering units; the metal4 drop from CAB to CAC about
  1.3 fF; MI's gate, MR's drain and the CAC track about 1.1 fF.
- xp (7.1): the CCD part (the four gate stubs, the track, the drop across RC) 4.3 fF, the part in C4 with the
  drop across RD 1.9 fF, CBC 0.9 fF; 2.0 fF of the total is coupling to xn.
- tail (14.2 at 4bbb202): MT's strips alone 4.6 fF (taking them out left 9.6 fF; of the 4.6 fF, 4.3 fF to vdd,
  presumably the perimeter of the contacts' li and metal1 over the well and beside MT's vdd contacts), the dummies beside the pair's outer
  sources 1.6 fF; the track and drops the rest.
- td (8.2 at 4bbb202): 13 contacts (steering units and limiters) with their drops and a 12.6 um track, mostly to vdd
  (the well), tail (1.98) and dip/din_ (1.32 each, the steering units' shared contacts).

So, with one-finger kit PCells whose contact columns carry li and metal1 the device's whole width, the wiring
counted on a node includes what its shared contacts couple to their neighbours; the targets would need
fewer, shorter contact columns on those nodes (a bank whose gates join on poly without a contact a unit, or
contact columns not fully metalled) as well as shorter tracks.

### Single-sampler timing

`signoff sim signoff/sampler.toml sampler_single --corner ss` (and tt), extracted and with `--schematic`
(commit addbd7c, 2026-12-20; 3 to 6 CPU s a run), ps from clk's 50 % rise:

| corner | netlist | decide1_ps | decide0_ps | stage1_ps | latch_ps |
|---|---|---|---|---|---|
| ss | extracted, attempt 2 | 372.2 | 347.4 | 211.3 | 288.2 |
| ss | extracted, attempt 1 | 433.5 | 377.9 | 228.4 | 322.7 |
| ss | schematic | 253.7 | 237.1 | 160.1 | 202.8 |
| tt | extracted, attempt 2 | 301.5 | 282.7 | 186.9 | 234.5 |
| tt | extracted, attempt 1 | 348.2 | 307.0 | 201.3 | 259.7 |
| tt | schematic | 208.9 | 195.2 | 143.1 | 167.8 |

The drawn sampler at ss now decides 119 ps after its schematic (attempt 1: 180 ps). Exploratory runs (a copy
of that ss run folder, ngspice by hand, the extracted sampler's wiring capacitors on some nets removed):

| wiring removed | decide1_ps | stage1_ps | latch_ps |
|---|---|---|---|
| none | 372.1 | 211.2 | 288.1 |
| dip, din_ | 319.6 | 161.3 | 233.9 |
| xp, xn | 313.6 | 211.4 | 260.2 |
| tail, td | 354.7 | 197.0 | 271.9 |
| yp, yn, outp, outn | 340.0 | 210.7 | 276.4 |
| the eight above | 247.4 | 150.9 | 192.2 |
| all | 238.8 | 150.7 | 192.1 |

That is 5.8 ps a fF on dip/din_ and 8.3 ps a fF on xp/xn, as attempt 1 found; the drawn devices alone decide
15 ps before the schematic (likely because the schematic's ad/as estimates are larger than the shared
contacts).

### The race at ss

`signoff sim signoff/sampler.toml sampler_race --corner ss` (commit addbd7c, 2026-12-20, 4.3 CPU minutes):
**no value** ("a threshold or a decision could not be measured"). Trim s = -15: thresholds after a 1 / after
a 0 +60.3 / -81.0 mV (attempt 1 +89.8 / -89.8, both at the search's ends), settle of a 1 / a 0 517.3 / 527.5
ps, sampler 1's 50 % crossing 466.7 / 477.4 ps. Trim s = +15: +89.8 (the search's end) / -28.7 mV, settle
601.4 / 531.1 ps. (At 4bbb202, before the taps in RT: +59.9 / -81.0 mV and +89.8 / -28.3 mV.) The DFE tap at
code 2 (the threshold after a 1 less the one after a 0) is 141 mV (attempt 1 at ss: both thresholds at the search's ends; the schematic
45 mV), so at s = +15 the threshold after a 1 still lies past the bench's +90 mV search and no figure comes
out. The whole run (`signoff run signoff/sampler.toml`) was not made on its own, since ss gave no figure; the
clean-clone CI run at cfdd77c ran it on this layout: no value at tt, ss or ff, SIGNOFF OPEN (README).

What sets the tap (exploratory runs on copies of signoff's ss run folder of the layout of commit 05f0b72,
dip 10.2 fF, xp 7.3 fF, tail 14.4 fF, td 8.3 fF; ngspice by hand, about 4.5 CPU minutes each):

| wiring removed | thresholds at s = -15 (after a 1 / after a 0) | tap | settle_trim_m15_ps | threshold after a 1 at s = +15 |
|---|---|---|---|---|
| none (signoff's own run) | +65.2 / -77.9 mV | 143 mV | 539.8 | +89.8 (the search's end) |
| tail, td | +33.6 / -55.7 mV | 89 mV | 518.2 | +89.8 (the search's end) |
| dip, din_ | +11.1 / -69.4 mV | 80 mV | 482.0 | +89.8 (the search's end) |

Between 05f0b72 and 4bbb202 dip went from 10.2 to 9.1 fF and the threshold after a 1 from +65.2 to +59.9 mV:
the threshold after a 1 moves about 5 mV a fF of dip wiring, and 1.4 mV a fF of tail and td wiring together.
The likely mechanism (not settled by these runs): a slower first stage leaves the direct tap's late current
longer to act before the decision, and td's charge, which the steering unit passes to its side when it turns
on, counts for more against a slower integration. At s = +15 the threshold after a 1 is about 53 mV above the one at s = -15
(as the threshold after a 0 moves), so a figure needs it under about +37 mV at s = -15: by the rates above,
about 4 fF less on dip/din_ (dip near 5 fF, the target), or tail and td near nothing.

### Failures met (cause, fix)

1. LVS: XM1 W=3 in the layout against W=6. Cause: the pair's bank was prefixed XMP, so its units were named
   XMP1, XMP2, ..., and the latch pfet XMP2 drawn later replaced one of the pair's fingers.
   Fix: the pair's prefix XMIN (bank prefixes must not make an existing instance name).
2. CLASH in CAB and CBC (check_drops): RA's drops meeting RT's drops of other nets at one x (MT's tail over an
   MDB drain, the steering gate's pfets over RT's dummy and taps going up to the top vdd), MI's yn over RC's
   vss. Fixes: a 0.3 um gap between the steering units and the limiters; RT's taps and dummy on their own vdd
   track at the bottom of CAB (vdd:2, joined at the edges); MI at the middle and MR outside it, CBC's yp/yn
   above its vss, and the latch nfets' drains inward.
3. DRC met1.2 in CBC: a clash that check_drops had reported (MI's yn drop 0.35 um from MOPn's vss drop) left
   in a first build. Fix as in 2; every build now checked for "CHECK 0 clashes".
4. DRC poly.2, met1.6, mcon.2 when the bank bars were li alone: neighbouring units' gate pads are 0.11 um
   apart (the poly bar fills the gap), the kit's gate-contact metal1 is under the minimum area without the
   metal1 bar, and a stub's mcon between the pair's own mcons. Fix: the poly and li bars kept; metal1 taken
   off the gate contacts only of units under 1.5 um (kit parameter viagate 0), one mcon under the stub where
   there is no metal1; units of 1.5 um and more keep their metal1 and a metal1 bar.
5. CLASH of the xp vertical with MOPp's stub (0.07 um apart) once MOPp became a two-finger bank: MOPn moved
   0.07 um out so that both output stubs and the vertical share one x.
6. Taps: RT's steering units, in the middle of the row, were up to nine devices from its taps at the row's ends
   (the ring's strip of RA above them is the nearest n-tap, about 7 um away). Fix: a tap between the steering
   units and the limiters on each side (td 8.2 -> 8.7 fF).

### The layout fault

tests/faults/layout_xp_via_missing.patch now removes CCD from xp's vertical in this script (the same slip:
the via stack from xp's metal4 vertical down to its CCD track left out, so that the gates on that track, the
cross-coupled devices' and the output inverter's, are cut off from xp's drains). On a patched copy of the
work tree `signoff extract signoff/sampler.toml sampler` fails LVS (67 nets against 66: xp split into its
drains and a net of four gates); the clean tree passes (commit addbd7c, 2026-12-20).

### What remains

- The targets are not met (dip 9.1, xp 7.1, td 8.7, tail 14.3 fF) and the row has no value at ss. The next
  step on dip is the varactor bank (3.0 fF of its 9.1): its 15 gate contacts and bar; a bar of poly alone
  joining contactless fingers would take about half off, at about 2 kohm along the bank, which was not tried.
  On xp, the drop from CBC to C4 across both latch rows and the four gate stubs set the floor of this row
  and channel drawing; a latch drawn as two columns of one pfet over one nfet with their gates and drains
  joined in place (no channel between them) would be needed for 3 fF.
- gda/gdb went up from 7.0 to 9.0 fF (the steering gates now reach RT through a 8 um track in CAC); it sets
  when the tap arrives, so it counts in the race's figure once thresholds are found.
- The tail (about 10 fF of MT's and the pair's own contact strips) cannot reach 6 fF with MT as 8 um of
  one-finger PCells.

## Attempt 3: a compact hand-painted cell (layout of commit 4c96ecb, 2026-12-20)

The circuit is the one of commit 313683e: the DFE as seven pfet units a side straight from the tail into
dip / din_ (MDA[6:0], MDB[6:0], W 0.42 L 0.5, gates ga2 ga1 ga0 / gb2 gb1 gb0 from OAI21 gates), no td node,
limiters or steering pair; the pair M1/M2 W 12 (4 fingers of 3 um) L 0.3, the tail MT W 18 (6 fingers of
3 um). The script was written again from scratch (layout/sampler.tcl, about 980 lines, still one script of
hand placement and hand-written wires). It uses no kit PCell: every finger, contact, via and wire is a
rectangle painted by the script, through a few helpers (`strip` draws a row of fingers on one diffusion from
a list of contacts and gates, with the jog rules where two gate widths meet; `mstrip` its mirror image;
`gext`, `pcon`, `stack` and the wires). The PCells' helpers of attempts 1 and 2 (parking places, geometry
measured once a parameter set) are gone with them. Painting lets different devices share a diffusion (MT's
drains are the pair's sources), lets a contact carry li only or
cover part of the finger (the pair's drains), and lets gates of several devices be one poly (MN and MP, the
output inverters, MI and the varactors' lines).

### Floorplan

33.6 x 25.65 um, mirror image about x = 0 (the dq side on the left, the vref side on the right) but for the
input switches, the cal inverter (left) and the cross-links of the latch. The script's header gives the bands;
in short, top to bottom:

| band (y, um) | what | why |
|---|---|---|
| 0 .. -2.4 | vdd (metal1) under vss (metal2), the decoupling nfets MDEC1 under them (12 fingers W 1.3 L 2.2, p-taps at the ends and in the middle); cal, dfe2..0 cross on metal3 over the rails | supplies on the edges only, with their capacitance under them; the digital inputs away from the analog nodes |
| -2.4 .. -4 | dinr, din, vref (metal2 lines over the pair's gate bars); MS1 MS2 (left) and MS3 (right) beside the pair | the inputs enter the pair's gate bars from above |
| -4 .. -7 | one p strip: MT (3 fingers) dummy A A B B B B A A dummy MT (3 fingers); A = M1 (gate din), B = M2 (dinr); n-taps butted at both ends | ABBA common centroid; the tail is the strip's shared sources (MT's drains are the pair's sources); each A pair and each B pair shares its drain contact (li only, over part of the finger), so that dip is two contacts joined by a 3.5 um metal2 link inside the strip and din_ one of 1.2 um |
| -7.8 .. -9.5 | the DFE units, two rows a side (4 units on ga2 / gb2, then 2 on ga1 / gb1 and 1 on ga0 / gb0) on the tail and dip / din_ columns | the units' drains under the pair's drains; their tail contacts on the tail bar's columns |
| -10.2 .. -12.4 | MR (a column with a horizontal gate under the dip column), then the bank: two poly lines (dip) over six diffusion columns a side | the dip column runs down on metal2 from the pair over the DFE rows to MR's drain and the bank's single gate contact |
| -12.7 .. -18 | the latch in the middle (abs x < 3.3): an n strip a side (outn MONn vss MI1 yp MN1 xp, mirrored for the right), one p strip (outn MONp vdd MP1 xp MPC1 vdd MPC2 xn MP2 vdd MOPp outp) | MN and MP of a side, and the output nfet and pfet, share their gate poly across the 0.65 um gap; MI's gate poly rises straight into the bank's line L2 |
| sides | OAI21 code gates (abs x > 7.4, y -6.7 .. -10.5), the trim drivers (row 1, y -14.2 .. -17.7), the trim decode (row 2, y -19 .. -22) | the static logic round the analog core, its outputs on short tracks: ga / gb on metal2 to the DFE rows' gate bars, cp / cn on four metal2 tracks under the bank |
| -22.35 .. -25.65 | vss (metal2) over vdd (metal1), the decoupling nfets MDEC2 under them (12 fingers W 2.3 L 2.2, p-taps as at the top); the trim bus (metal4, five lines) over the rails | as the top |

Choices the goals asked for, and how far they go:

- The pair: ABBA with a dummy at each end (L 0.3, W 3, its gate on tail and both sides on tail, so that all
  its terminals are one net and signoff's LVS drops it); MT multi-finger (3 + 3 fingers of 3 um) on the same
  diffusion as the pair.
- The latch: MI1 sits between the output nfet's gate and MN1's; MP1 between the output pfet's and MPC1's; at
  the inner end of each n strip, beyond MN's drain, a dummy poly line on vss 0.075 um from the diffusion, the
  two joined in the middle to a metal3 bar between the vss straps (a grounded line between xp and xn). A dummy
  transistor there (with its own terminals) would hang its gate or a diffusion on xp or yp; see failure 9 for
  the try with MI and MN split round xp.
- The banks: two poly lines over six diffusion columns a side; a column is two units a line for bit 3 (1.2
  um wide: 4 units), one a line for bits 2 and 1 (0.6 um: 2 units), and bit 0's crosses the upper line only
  (1 unit). From the middle outward the columns are bits 3 2 1 2 3 0: the units of bits 3, 2 and 1 share one
  centroid (bit 1's column), no bit is one run, and bit 0 sits at the outer end (the lines' contact and the
  drivers' tracks come from the middle and below). The two banks are mirror images. (Failure 6 gives the
  earlier orders and their cost on dip.) The lines carry one contact a bank
  (on the dip column); a column carries one contact a row and a li column.
- Supplies: the top and bottom edges and the two sides (metal1 vdd, metal2 vss) and, inside, two metal3 vss
  straps (x = +-2.15) from the bottom rail to MR's sources and the latch's. Decoupling (since commit ded5e0b):
  MOS capacitors of the schematic under the rails, MDEC1 under the top ones and MDEC2 under the bottom ones,
  nfet_01v8 with the gate on vdd and drain, source and body on vss, each band two mirror-image halves of 6
  fingers of L 2.2 um (W 1.3 um at the top, 2.3 um at the bottom: what the band leaves between the edge and the
  cell's own devices). Each finger's gate poly leaves the diffusion on the rail's inner side for three poly
  contacts under the metal1 vdd rail; the drain / source columns (li only) leave it on the edge side for a li
  bar, and through an mcon and a via1 a column reach a metal1 vss bar in the strip of the edge that the vdd
  rail, narrowed to make room (0.52 um from the top edge, 0.53 um from the bottom one), leaves free, and the
  metal2 vss rail over it. A p-tap is butted at each end of each half (the one in the middle shared), so that
  the bands' diffusion is within reach of a tap of its own (LU.2). Capacitance: 274 fF (MDEC1) and 485 fF
  (MDEC2), 760 fF in all at tt and 753 fF at ss (ngspice AC on the two devices at the supply, 100 MHz to 1
  GHz, the kit's combined models). Beside them the rails' metal overlap and the bands' poly and li over the
  substrate: the extraction counts 91.6 fF between vdd and vss (72 fF with the n+ strips of before).
- Every port of the .subckt line is labelled on its metal in the top cell; the inner nets that the benches
  probe or that the table lists (dip, din_, xp, xn, yp, yn, tail, ga, gb, cp, cn, ...) are labelled too.

### Figures

`signoff run signoff/sampler.toml --only drc,lvs,pex` and `make wiring-caps` (signoff extract, then
layout/wiring_caps.py on build/extracted/sampler.spice), commit 4c96ecb, 2026-12-20, signoff 1.4:

- DRC: no violation in Magic's full rules and none in the kit's KLayout deck. LVS: match.
- Area (sampler.area_um2): 861.8 um2 (33.6 x 25.65 um; attempt 2 6130.8, the goal 1,500).
- Wiring (sampler.wiring_fF): 240.5 fF in all (attempt 2 503.7), of which 72 fF between vdd and vss.
- Wiring per net (fF):

| net | attempt 1 | attempt 2 | attempt 3 | goal |
|---|---|---|---|---|
| dip / din_ | 14.0 / 14.1 | 9.1 / 9.0 | 3.91 / 3.77 | <= 4 |
| xp / xn | 9.2 / 9.2 | 7.1 / 7.2 | 2.18 / 2.16 | <= 3, xp shielded from xn |
| yp / yn | 2.4 / 2.4 | 2.6 / 2.6 | 0.76 / 0.74 | |
| tail | 18.1 | 14.3 | 9.56 | |
| outp / outn | 4.1 / 4.1 | 3.4 / 3.4 | 1.19 / 1.19 | |
| ga2 ga1 ga0 / gb2 gb1 gb0 | (gda / gdb 7.0 / 7.0) | (gda / gdb 9.0 / 8.8) | 4.75 2.93 3.22 / 4.57 2.78 3.13 | |
| clkb / clk | 15.1 / 3.8 | 10.4 / 2.5 | 6.53 / 1.88 | |
| din / dinr / vref / dq | 6.4 / 4.6 / 2.9 / 1.2 | 4.1 / 3.4 / 2.6 / 1.2 | 4.06 / 3.02 / 4.46 / 0.96 | |

(Attempts 1 and 2 drew the earlier circuit, with td and the steering gates gda / gdb.) xp and xn couple
0.24 fF to each other (attempt 2: 2.0 fF). They cross nowhere and run on opposite sides of the middle (xp's
link over the n strips, xn's under the p strip, the vss dummy lines and clk between them); the 0.24 fF is
between MN1's and MP1's gate poly (xn) and their own drain contacts and column (xp), and the mirror, inside
the devices: drawing the gap's joins and the crossing of the inverter's gate link on metal2 in a copy left it
at 0.25 fF, and taking xn's link away in another removed 0.11 fF (the left gate poly's share).

### Single-sampler timing

`signoff sim signoff/sampler.toml sampler_single --corner ss` (and tt), extracted and with `--schematic`
(layout of commit 4c96ecb; 2026-12-20; a few CPU seconds a run), ps from clk's 50 % rise. The schematic's
figures are those of the circuit of 313683e (the attempt 2 table above timed the earlier circuit):

| corner | netlist | decide1_ps | decide0_ps | stage1_ps | latch_ps |
|---|---|---|---|---|---|
| ss | extracted, attempt 3 | 238.07 | 223.81 | 128.89 | 177.40 |
| ss | extracted, first compact draw (b76c8a1) | 240.12 | 228.53 | 131.86 | 180.07 |
| ss | schematic | 213.14 | 200.95 | 116.39 | 159.72 |
| tt | extracted, attempt 3 | 190.77 | 180.13 | 111.25 | 142.74 |
| tt | schematic | 172.34 | 163.41 | 101.73 | 129.69 |

The drawn cell decides 25 ps after its schematic at ss (attempt 2 on its circuit: 119 ps), 18 ps at tt.

### The race at ss

`signoff sim signoff/sampler.toml sampler_race --corner ss` and the same with `--schematic` (about 20 CPU
minutes a run). benches/sampler_race.sp was being rewritten in the work tree at the time (code 3, and the
decision time against the input overdrive) and was not yet committed; each run took it as it stood when it
started. The last pair of runs (layout of commit 4c96ecb, 2026-12-20) had one and the same version of it
(sha1 0c52c0c7); the first pair (layout of 6e2deee, whose cell differs only in the banks' column order) took
the versions of 07:10 and 07:32 UTC, and its schematic run gave the same figure as the last one:

| layout | netlist | decide_settle_ps (limit 450) | s = -15: thresholds after a 1 / a 0, settle, decide1 | s = +15: thresholds, settle | tap_fall_ps |
|---|---|---|---|---|---|
| 4c96ecb | extracted | 420.4 (met) | (not printed), 416.3 ps, 351.9 ps | (not printed), 420.4 ps | 81.1 |
| 6e2deee | extracted | 420.1 (met) | +2.4 / -50.9 mV, 416.6 ps, 352.1 ps | +54.4 / -2.0 mV, 420.1 ps | 81.2 |
| | schematic | 338.6 | -0.9 / -53.0 mV, 335.1 ps, 295.1 ps | +58.0 / +2.4 mV, 338.6 ps | 49.6 |

(signoff sim prints the first fields of a run and keeps only the last run's log, so the thresholds of the
4c96ecb extracted run were not kept.) The row is met on the extracted cell at ss, 30 ps inside its limit; the
drawn cell settles 82 ps after its schematic: sampler 0 decides 57 ps later (decide1 at s = -15), and the
tap's gates at sampler 1 (ga / gb, 2.8 to 4.7 fF of wiring each) fall in 81 ps against 50 ps. The DFE tap
(the threshold after a 1 less the one after a 0, 6e2deee) is 53.4 mV, the schematic's 52.2 mV. The first
compact draw (commit b76c8a1) gave 376.3 ps on the deck as it stood at 06:43 UTC (thresholds at s = -15
+2.6 / -50.8 mV); that figure is not comparable with these, the deck having changed in between.

### Decoupling under the rails (layout of commit ded5e0b, 2026-12-20)

The cell of 4c96ecb with MDEC1 / MDEC2 in cells/sampler.sch and under its rails (the "Supplies" choice above);
nothing else drawn differently but the metal1 vdd rails, narrowed by 0.12 um at the top edge and 0.13 um at
the bottom one and reaching 0.2 um lower at the top (y -2.2). What was run at that commit, signoff 1.4:

- `make netlist layout`, then `signoff run signoff/sampler.toml --only drc,lvs,pex`: DRC no violation in
  Magic's full rules (with LU.2) and in the kit's KLayout deck; LVS match, 150 devices and 76 nets a side;
  pex PASS. Area (sampler.area_um2) 861.84 um2, as before. Wiring (sampler.wiring_fF) 260.9 fF in all (240.5
  before), the 20 fF more all between vdd and vss (91.6 fF, was 72).
- `make wiring-caps`: dip 3.91, din_ 3.77, xp 2.18, xn 2.16 fF, as before (goals 4 / 4 / 3 / 3 fF); of the
  other nets only clkb (6.53 -> 6.52), din (4.06 -> 4.07), dinr (3.02 -> 3.03), vref (4.46 -> 4.49) and dq
  (0.96 -> 0.97) moved, by the top vdd rail's new lower edge beside their lines.
- `signoff sim signoff/sampler.toml sampler_single --corner ss`: decide1_ps 238.06 (238.07 before),
  decide0_ps 223.82, stage1_ps 128.89, latch_ps 177.40. The bench's supply is ideal, so the capacitors change
  no figure; the few-hundredths shifts are the wiring's.
- The capacitance (exploratory, ngspice by hand): the two devices alone, as cells/sampler.sch has them,
  between an AC source at the supply and ground: 274 + 485 = 760 fF at tt (1.8 V, 27 C), 753 fF at ss (1.71
  V, 95 C), flat from 100 MHz to 1 GHz. One finger's on-resistance (W 1.3, L 2.2, 10 mV across it): 6.5
  kohm at tt, 9.6 kohm at ss, so a finger's channel, fed from both sides (R_on / 12), charges its gate in
  about 12 ps at tt and 18 ps at ss.
- The supply current it holds (exploratory: signoff's ss run folder of sampler_single copied, meas lines
  added, ngspice by hand): the cell's vdd current peaks at 1.10 mA at the first evaluation's clock edge (1.19
  mA at the second) and carries 133 fC over the first evaluation.

Not run at this commit: the whole `signoff run signoff/sampler.toml` (the race at tt, ss and ff) and
sampler_single at tt (the capacitors sit across the benches' ideal supplies, and no signal net's wiring moved
by more than 0.03 fF).

### Failures met (cause, fix)

1. DRC poly.4 and licon.5a where two gates of different widths share a contact region (MI's 2 um beside MN's
   1.5 um, MONp's 2.5 um beside MP's 1 um). Fix, in `strip`: such a region is 0.35 um long, the narrower
   gate's height over it all and the wider one's from 0.08 um past the narrower gate, and its contact 0.14 um
   from the wider gate.
2. LVS: the dummies. A dummy with its gate on vdd and its diffusion on tail (as a pfet is usually tied off)
   is a device that the schematic does not have. signoff's LVS drops only devices whose drain, gate and source
   are one net. Fix: the pair's dummies have their gate on tail (a contact over each, joined to the tail
   contact beside it), the latch's dummies are poly lines off the diffusion.
3. Decoupling: a MOS or MIM capacitor that the schematic does not have fails LVS for the same reason, so the
   first draws had n+ junction strips under the vdd rails instead (no device; the bottom one with a gap in
   its middle for LU.2). Fix (commit ded5e0b): the capacitors are devices of the schematic, MDEC1 / MDEC2
   (cells/sampler.sch), drawn under the rails in place of the strips (760 fF at tt, see the "Supplies"
   choice); LVS compares them (150 devices a side, the 24 fingers merged into one, against 149 before).
4. LVS: vdd shorted to vss. The latch pfets' sources in the middle went down on metal2, which is the bottom
   band's vss. Fix: metal2 ends 0.7 um above the band, a via down to metal1, metal1 into the vdd rail.
5. LVS: bit 0's varactor open. Bit 0's column crosses L1 only, and its drop ended at the row contact under
   L2 that its column does not have. Fix: bit 0's drop ends at its column's own lowest contact, between the
   lines.
6. dip and din_ over 4 fF in the first compact draw (commit b76c8a1: 5.82 / 5.63 fF, its script extracted
   again in a copy). Fixes (commit a773b4c: 3.83 / 3.70 fF): the pair's drains on li only over part of the
   finger (0.35 to 2.35 um of 3 um), joined by metal2 links inside the strip; the DFE rows' dip contacts on
   li, the rows joined by li; dip down on metal2 over its own column from the pair to MR's drain (it was
   metal1 from the DFE rows); MR without its butted p-tap; the bank as five columns (bits 3 2 3 1 0, 1.2 um
   wide for bits 3 and 2) with one contact a row, in place of eight 0.6 um columns (bits 3 2 3 1 0 3 2 3).
   Eight columns put back into the later script in a copy gave dip at least 4.11 fF (an under-estimate:
   that copy's L2 line stops at bit 0's column in the middle). The last order, six columns 3 2 1 2 3 0
   (commit 4c96ecb), puts bits 3, 2 and 1 about one centroid for 0.07 fF more (dip 3.84 -> 3.91 fF); the
   same six columns with bit 2 innermost (2 3 1 3 2 0) broke met1.2 at x = +-2.15 (the inner column's drop
   to its track beside the latch's vss column and its via stack to the strap).
7. LVS passed but the extracted netlist named the pair's gate net din_ and M2's drain din. Cause: the label
   din was placed with a variable (yDn) that the drivers' section had taken over, so it sat on no wire of din;
   signoff names nets after the schematic by the match, and a loose label misled it. Fix: the pair's line
   has its own variable (yDin); the extracted netlist now names every net as the schematic does.
8. DRC lvtn.3b: a regular gate within 0.415 um of the lvt implant in the source/drain direction (the output
   nfet beside MI). Fix: the vss region between them is 0.6 um.
9. The latch with dummy transistors (tried in a copy, not kept): MI and MN as two fingers each round xp (MI
   1.0 um, MN 0.75 um), a dummy on vss in the middle of one n strip across both halves, a dummy on vdd outside
   each MP. It passed no DRC at first (lvtn.3b as in 8, the n strip's outer end under the bank's column drops,
   licon to diffusion at the p dummies' ties) and, on the way, gave dip 4.13 and din_ 3.98 fF: MI's second
   finger sits near the middle and needs dip's poly drawn 1.2 um into the middle and 0.7 um up (poly is dip's
   most expensive wiring, about 0.13 fF a um by Magic's sky130 rules). Kept instead: the dummy poly lines of
   the previous section (xp and xn 2.11 -> 2.18 / 2.10 -> 2.16 fF).

10. DRC poly.6 at the decoupling bands' p-taps (the first build of the layout of ded5e0b): a butted p-tap
   needs 0.3 um of n diffusion to the next gate, and the strip's end contact regions were 0.29 um. Fix: the
   regions next to a tap are 0.31 um (the others stay 0.29).
11. DRC li.1 / li.c1 at the outer ends of the bands' li bars (the same build): the bar ended at the outer tap's
   contact centre, leaving a li notch beside the tap's column. Fix: the bar runs to the column's outer edge.

### The layout fault

tests/faults/layout_xp_via_missing.patch is redone for this script: the poly contact (licon and mcon) at the
right-hand end of xp's metal1 link over the n strips is left out, so the link ends over MN2's gate poly
without touching it, and MN2 and MP2, which share that poly, are cut off from xp. On a patched copy of the
work tree (`cp -r`, `patch -p1`, `make layout`) `signoff extract signoff/sampler.toml sampler` fails LVS (77
nets against 76: xp's drains and the output inverter's gate apart from MN2's and MP2's gates), and `signoff
run --only drc,lvs` there passes DRC and fails LVS; the clean tree passes (commit 4c96ecb). `signoff run
signoff/sampler.toml --only faults` (the same commit): PASS, the fault caught by lvs. The fault's
comment in signoff/sampler.toml describes this slip since commit 3b64e0f.

At commit ded5e0b (the decoupling) the patch's hunk starts one line lower (392, the script's header one line
longer), leaving out the same poly contact. On a patched copy (`cp -r`, `patch -p1`, no offset or fuzz,
`make layout`) `signoff extract signoff/sampler.toml sampler` fails LVS as before (77 nets in the layout, 76
in the schematic; xp's drains and the output inverter's gate apart from MN2's and MP2's gates), and `signoff
run signoff/sampler.toml --only faults` passes (the fault caught).

### What remains

- The goals met: area, dip / din_ and xp / xn wiring, ABBA pair with dummies, MT sharing the pair's
  diffusion, mirror-image banks, supplies on the edges with MOS decoupling under them (MDEC1 / MDEC2, 760 fF
  at tt), ports labelled. Partly:
  the latch's dummies are poly lines, not transistors (failure 9); in the banks bits 3, 2 and 1 share a
  centroid but bit 0 (one unit) sits at the outer end; two metal3 vss straps run inside
  the cell. The two halves are mirror images but for the input switches, the cal inverter, and the latch's
  cross-links (xp's over the n strips, xn's under the p strip), whose wiring is equal to 0.02 fF.
- The tail carries 9.6 fF, 4.2 fF of it to vdd (MT's vdd contacts beside its tail contacts, in the well) and
  1.2 fF to each of dip and din_; ga2 / gb2 4.7 / 4.6 fF, 0.9 fF of it to ga0 / gb0. Neither has a goal;
  neither was worked on further.
- Since commit 3b64e0f signoff/igmara.toml simulates this extraction in the lane, the model's fit and the
  sampler benches (the sampler's [[cell]] has its layout key); the README and the datasheet give its figures
  from the CI run that they name.

### The whole configuration in CI (layout of ded5e0b, decks of 391ffd7)

The clean-clone CI run at 391ffd7 (2026-12-20, README "Results") ran `signoff run signoff/sampler.toml` whole:
lock, DRC, LVS, pex PASS; spec PASS, dfe_race_extracted 328.73 / 420.38 / 264.02 ps at tt / ss / ff (at most 450;
benches/sampler_race.sp in its form with the ladder's Thevenin network and predicted bisection windows); faults
PASS (layout_xp_via_missing caught by LVS); SIGNOFF PASS. Area 861.84 um2, wiring 260.9 fF in all.
