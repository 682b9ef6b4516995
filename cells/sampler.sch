v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: PMOS-input double-tail sampler with a direct 1-tap DFE and a capacitive offset trim. Evaluates while clk
is high (clkb low), resets while clk is low: outp and outn both low in reset; outp high when dq > vref + threshold.
Topology (drawn left to right: input switches, stage 1 with the DFE units and the trim varactors, stage 2, outputs;
the static logic in the row below):
 - Input switches (nfet pass devices; the signal is 0..0.35 V, where an nfet passes and a pfet would not): MS1
  (gate calb) dq -> din while cal is low, MS2 (gate cal) vref -> din while cal is high (offset calibration), MS3
  (gate vdd, always on) vref -> dinr, so that both pair gates see the same series switch and junctions.
 - Stage 1 (mirrored halves): pfet tail MT (gate clkb, on while clk is high), pfet pair M1 (din) / M2 (dinr),
  integrating nodes dip / din_ reset to vss by MR1/MR2 (gate clkb). dq above vref: M1 carries less, dip rises
  more slowly.
 - Stage 2 (mirrored halves): nfets MI1/MI2 (gates dip/din_) under a cross-coupled latch MN1/MN2 + MP1/MP2 on
  xp/xn, which MPC1/MPC2 (gate clk) precharge high while clk is low (MI1/MI2 are off then, dip/din_ being at vss:
  no static current). The faster integrating node pulls its X node low first; outp = not xn, outn = not xp
  (MOP/MON inverters).
 - DFE: seven equal pfet units a side straight from the stage-1 tail into the integrating node, MDA[6:0] into dip
  and MDB[6:0] into din_, in parallel with the pair, so that the tap is the ratio of the units' current to the
  pair's (the same tail, the same integration time) and no node of its own holds charge between evaluations. The
  units are binary-weighted by their gates: four on ga2, two on ga1, one on ga0 (gb2/gb1/gb0 on the din_ side).
  Each gate net is an OAI21 of its code bit and the feedback: ga_k = not(dfe_k and (dfep or cal)), gb_k = not(dfe_k
  and (dfen or cal)) (MGA*/MGB*: pull-down nd (feedback) || nc (cal), then nk (dfe_k) to vss; pull-up pk (dfe_k)
  || pd (feedback) in series with pc (cal)). dfep high (previous bit 1): ga_k low for every bit of the code, the
  code's units push current into the dq side, which then needs a higher dq to win: the threshold rises by half
  the tap, and falls by half after a 0. dfep and dfen both low (the previous sampler in reset, which it never is
  while this one decides): no unit on. cal high: the code's units on both sides at once, the DFE balanced: off
  inside the sampler during the offset calibration, so the trim search sees no previous decision. Code 0: no unit
  on, the DFE off (no tap). The tap edge is the OAI's pull-down, the feedback nfet nd next to the output above
  the static code nfet nk (whose source sits at vss), so the previous sampler's decision reaches the units
  through one gate. Why this form: the DFE of the earlier cut (limiters from the tail into a node td, one
  steering pair from td into dip/din_) set its tap by charge on td: the steering devices ran near threshold
  (td about 0.9 V at ss, their gates at 0 V), td held its charge from the last evaluation while both steering
  devices were off, and the tap moved by about 5 mV a fF of wiring on dip/din_ and on td. Two other forms were
  simulated on the samplers' array and not kept (sampler_dfe at ss, pair 9 um, units 0.6 um long): a static code
  switch at the tail in series with each bit's units, the units' gates on one NOR(dfep, cal) a side: taps 6 to
  33 mV over codes 1..7, and +33 % at code 2 with 5 fF more on dip and on din_ (the node between switch and
  units carries charge into dip); units 1.0 um long: taps of a few mV or of the wrong sign (below).} -1700 720 0 0 0.3 0.3 {}
T {Sizes (L = 0.15 unless given):
 MT W = 18 (nf = 6, three 3 um fingers each side of the pair's strip): a strong tail; the stage is charge-limited
  (each node charges its own capacitance once a cycle), so a wide tail costs little current and brings the
  integrating nodes to the stage-2 threshold (~0.85 V) sooner (W = 12: 8 ps later at ss).
 M1/M2 W = 12 (nf = 4, 3 um fingers), L = 0.3: the pair's gm sets the tap of one DFE unit (tap ~ unit current
  over the pair's gm): with W = 6 a unit of 0.42 x 0.6 gave 25 mV at ss, too coarse against h1 (~50 mV); W = 12
  with 0.42 x 0.5 units gives ~18 mV a unit at ss. Vt mismatch sigma ~3.1 mV each at the kit's pfet coefficient.
 DFE units W = 0.42, L = 0.5: the shortest unit for a step under ~20 mV at ss. A longer unit carries less
  current but more channel charge, which the unit draws from the integrating node while the tail rises at the
  start of an evaluation, against its own current: with the pair at 6 um, 0.6 um units gave 24.6 mV a unit at ss,
  0.8 um units 10.5 mV and 1.0 um units 1.8 mV, although the current falls only 0.72x and 0.55x; with 0.5 um
  units the code-2 tap moves +5 % with 5 fF more on dip and on din_ (0.6 um with a 9 um pair: +9.6 %; 0.45 um:
  +1.3 %, but 22 mV a unit).
 OAI pull-downs 0.75 um a DFE unit (nd and nk, 3 / 1.5 / 0.75 um for bits 2 / 1 / 0): the same RC on every bit's
  gate net (its units' gates, ~2.4 fF a unit with the overlaps); 0.5 um a unit was 10 ps later at ss. The cal
  nfet and the pull-up pfets 0.42 (static, or the rising edge at the previous sampler's reset, which has ~1 ns):
  the previous sampler's output sees 5.25 um of nfet and 1.26 um of pfet gate.
 MR1/MR2 W = 1: reset the integrating nodes (~20 fF with trim and DFE devices) within ~250 ps, so that the latch
  nfets stop fighting the X precharge; 0.42 left the outputs high 570 ps into the low half at ss.
 MS1..MS3 W = 2: ~600 ohm; the pair's kickback through a switch of mismatched resistance shifted the offset by up
  to 4 mV with W = 1 and differed between cal and normal mode.
 MI1/MI2 W = 2 and MN1/MN2 W = 1.5, nfet_01v8_lvt: speed at ss; the lower Vt starts stage 2 earlier on the rising
  integrating nodes (standard Vt was 50 ps slower at ss). MP1/MP2 W = 1, MPC1/MPC2 W = 0.8 (X reset).
 MOP/MON N 1 / P 2.5: drive one srlatch input (~3.5 fF), the next sampler's OAI inputs (~7 fF), the route to
  them (~5 fF, see below) and their own drains.
 Trim varactors 0.6 x 0.15 a unit: ~2 mV a step at tt (+-15 steps), against a raw offset of sigma ~5 mV.
 Trim control inverters MHPk/MHNk N 0.42 x m / P 0.84 x m for the bit weight m: with minimum drivers the MSB's
  control net, bounced through its 8 varactors, made step 7 -> 8 negative (-1.6 mV).
 Logic (cal and trim decoding): minimum N 0.42 / P 0.84, static.
 MDEC1 / MDEC2 (decoupling, nfet_01v8: gate vdd, drain, source and body vss) W = 15.6 / 27.6 (nf = 12, fingers of
  1.3 / 2.3 um), L = 2.2: what fits under the drawn cell's top / bottom supply rails (12 fingers across each, p-taps
  at the ends and in the middle), 274 / 485 fF, 760 fF in all (ngspice AC at 1.8 V, tt; 753 fF at ss). They hold
  the cell's own supply against its clocked current, about 1 mA at the peak of an evaluation (1.1 mA, 133 fC an
  evaluation at ss); the benches' supplies are ideal, so they move no figure. L = 2.2: a finger's channel (R_on
  over 12, fed from both sides) charges its gate in about 12 ps at tt, 18 ps at ss, well inside an evaluation.
 Output route: the route from the sampler's outputs to its srlatch and to the next sampler's DFE inputs, about
  50 um of metal 2 at ~0.1 fF/um (5 fF each, an estimate), is no part of this cell, which is drawn
  (layout/sampler.tcl): the decks and levels that instantiate the sampler carry it; the cell's own wiring
  comes from its extraction.
Uses nfet_01v8_lvt only in stage 2 (MI1/MI2, MN1/MN2), for speed at ss.
Figures (schematic, the samplers' array of benches/sampler_race.sp and benches/sampler_dfe.sp with this netlist,
 ngspice by hand at the commit that drew this DFE; tt / ss / ff):
 decide_settle (20 mV beyond the thresholds in force, DFE code 3, trims at s = -15 and +15, the worse; the tap at the
  next sampler is its ga1/gb1 gate within 5 % of its swing): 258.9 / 326.1 / 209.4 ps (the specification's limit: 450 ps at ss); sampler 0's
  outputs at 50 % 208 / 254 / 170 ps, the ga1 gate's 90-10 % fall 31 / 42 / 25 ps; sampler 0's supply 114 / 114 / 119 uA at 500 MHz.
 DFE tap, codes 1 / 7 (sampler_dfe, trims at 0): 20.5 / 137.7, 17.6 / 124.8, 21.7 / 150.6 mV; range 138.9 / 126.0 / 151.2 mV,
  least step 18.8 / 16.4 / 21.1 mV; code 0 -1.2 / -1.2 / -0.6 mV (no unit on: zero within the bisection's 0.6 mV).
 tap_wire_sens (code 2, 5 fF more on dip and on din_, ss): 35.16 -> 36.91 mV, +5.0 %.
 Offset: see the sampler's design notes (sampler_offset, fixed-seed mismatch samples at tt).} 1100 720 0 0 0.3 0.3 {}
T {input switches} -1320 -720 0 0 0.4 0.4 {}
T {stage 1: tail, PMOS pair, integrating nodes dip / din_ (mirrored)} -560 -780 0 0 0.4 0.4 {}
T {DFE units (tail to dip / din_)} -260 -360 0 0 0.3 0.3 {}
T {trim varactors (dq side)} -720 -360 0 0 0.3 0.3 {}
T {trim varactors (vref side)} 520 -360 0 0 0.3 0.3 {}
T {stage 2: latch (mirrored), X precharge} 920 -780 0 0 0.4 0.4 {}
T {output inverters} 1780 -780 0 0 0.4 0.4 {}
T {cal inverter} -1440 140 0 0 0.3 0.3 {}
T {DFE steering gates (OAI21, one a bit and side): ga_k = not(dfe_k and (dfep or cal)), gb_k = not(dfe_k and (dfen or cal))} -1040 120 0 0 0.3 0.3 {}
T {trim decode: trim4b, trimb = not trim, ep = NOR(trimb, trim4), en = NOR(trimb, trim4b)} 360 100 0 0 0.3 0.3 {}
T {trim control drivers, scaled with the bit weight: cpk = not epk, cnk = not enk} 2260 100 0 0 0.3 0.3 {}
T {decoupling under the supply rails} 2640 -780 0 0 0.4 0.4 {}
N -1500 -800 2400 -800 {lab=vdd}
N -1500 0 2400 0 {lab=vss}
N -1500 200 3800 200 {lab=vdd}
N -1500 600 3800 600 {lab=vss}
C {iopin.sym} -1500 -800 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1500 0 0 1 {name=p1 lab=vss}
C {lab_pin.sym} -1500 200 0 0 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} -1500 600 0 0 {name=l_vss2 lab=vss}
C {ipin.sym} -1400 -480 0 0 {name=p2 lab=dq}
C {ipin.sym} -1700 -700 0 0 {name=p3 lab=vref}
C {ipin.sym} -1700 -680 0 0 {name=p4 lab=cal}
C {ipin.sym} -1700 -660 0 0 {name=p5 lab=clk}
C {ipin.sym} -1700 -640 0 0 {name=p6 lab=clkb}
C {ipin.sym} -1700 -620 0 0 {name=p7 lab=dfep}
C {ipin.sym} -1700 -600 0 0 {name=p8 lab=dfen}
C {ipin.sym} -1700 -580 0 0 {name=p9 lab=dfe2}
C {ipin.sym} -1700 -560 0 0 {name=p10 lab=dfe1}
C {ipin.sym} -1700 -540 0 0 {name=p11 lab=dfe0}
C {ipin.sym} -1700 -520 0 0 {name=p12 lab=trim4}
C {ipin.sym} -1700 -500 0 0 {name=p13 lab=trim3}
C {ipin.sym} -1700 -480 0 0 {name=p14 lab=trim2}
C {ipin.sym} -1700 -460 0 0 {name=p15 lab=trim1}
C {ipin.sym} -1700 -440 0 0 {name=p16 lab=trim0}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -560 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1320 -560 0 0 {name=l_ms1g lab=calb}
C {lab_pin.sym} -1280 -560 0 1 {name=l_ms1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -560 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -560 0 0 {name=l_ms2g lab=cal}
C {lab_pin.sym} -1080 -560 0 1 {name=l_ms2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -560 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -560 0 0 {name=l_ms3g lab=vdd}
C {lab_pin.sym} -880 -560 0 1 {name=l_ms3b lab=vss}
N -1400 -480 -1280 -480 {lab=dq}
N -1280 -480 -1280 -530 {lab=dq}
N -1280 -590 -1280 -620 {lab=din}
N -1280 -620 -1080 -620 {lab=din}
N -1080 -620 -1080 -590 {lab=din}
N -1080 -620 -760 -620 {lab=din}
C {lab_pin.sym} -760 -620 0 1 {name=l_din1 lab=din}
N -1080 -530 -1080 -480 {lab=vref}
N -1080 -480 -980 -480 {lab=vref}
N -980 -480 -880 -480 {lab=vref}
N -880 -480 -880 -530 {lab=vref}
C {lab_pin.sym} -980 -480 3 0 {name=l_vref1 lab=vref}
N -880 -590 -880 -660 {lab=dinr}
N -880 -660 -760 -660 {lab=dinr}
C {lab_pin.sym} -760 -660 0 1 {name=l_dinr1 lab=dinr}
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=MT L=0.15 W=18 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -700 0 0 {name=l_mtg lab=clkb}
C {lab_pin.sym} 0 -700 0 1 {name=l_mtb lab=vdd}
N 0 -800 0 -730 {lab=vdd}
N 0 -670 0 -640 {lab=tail}
C {lab_pin.sym} 0 -640 3 1 {name=l_tail lab=tail}
N -500 -640 -100 -640 {lab=tail}
N -100 -640 0 -640 {lab=tail}
N 0 -640 100 -640 {lab=tail}
N 100 -640 500 -640 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -520 -560 0 0 {name=M1 L=0.3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -560 0 0 {name=l_m1g lab=din}
C {lab_pin.sym} -500 -560 0 1 {name=l_m1b lab=vdd}
N -500 -640 -500 -590 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 1 {name=M2 L=0.3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -560 0 1 {name=l_m2g lab=dinr}
C {lab_pin.sym} 500 -560 0 0 {name=l_m2b lab=vdd}
N 500 -640 500 -590 {lab=tail}
N -100 -640 -100 -590 {lab=tail}
N 100 -640 100 -590 {lab=tail}
N -100 -390 -500 -390 {lab=dip}
N 100 -390 500 -390 {lab=din_}
N -500 -530 -500 -390 {lab=dip}
N -500 -390 -500 -300 {lab=dip}
N -500 -300 -500 -240 {lab=dip}
N -500 -240 -500 -180 {lab=dip}
C {lab_pin.sym} -500 -240 0 1 {name=l_dip1 lab=dip}
N 500 -530 500 -390 {lab=din_}
N 500 -390 500 -300 {lab=din_}
N 500 -300 500 -240 {lab=din_}
N 500 -240 500 -180 {lab=din_}
C {lab_pin.sym} 500 -240 0 0 {name=l_dinm1 lab=din_}
C {sky130_fd_pr/nfet_01v8.sym} -520 -150 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -150 0 0 {name=l_mr1g lab=clkb}
C {lab_pin.sym} -500 -150 0 1 {name=l_mr1b lab=vss}
N -500 -120 -500 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -150 0 1 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -150 0 1 {name=l_mr2g lab=clkb}
C {lab_pin.sym} 500 -150 0 0 {name=l_mr2b lab=vss}
N 500 -120 500 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -640 -300 0 1 {name=MCP[14:0] L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -330 0 0 {name=l_mcpd lab=cp3*8,cp2*4,cp1*2,cp0}
C {lab_pin.sym} -660 -270 0 0 {name=l_mcps lab=cp3*8,cp2*4,cp1*2,cp0}
C {lab_pin.sym} -660 -300 0 0 {name=l_mcpb lab=vss}
N -620 -300 -500 -300 {lab=dip}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MCN[14:0] L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l_mcnd lab=cn3*8,cn2*4,cn1*2,cn0}
C {lab_pin.sym} 660 -270 0 1 {name=l_mcns lab=cn3*8,cn2*4,cn1*2,cn0}
C {lab_pin.sym} 660 -300 0 1 {name=l_mcnb lab=vss}
N 500 -300 620 -300 {lab=din_}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l_mi1g lab=dip}
C {lab_pin.sym} 1020 -150 0 1 {name=l_mi1b lab=vss}
N 1020 -120 1020 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 1 {name=MI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l_mi2g lab=din_}
C {lab_pin.sym} 1580 -150 0 0 {name=l_mi2b lab=vss}
N 1580 -120 1580 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 1 {name=l_mn1b lab=vss}
N 1020 -270 1020 -225 {lab=yp}
N 1020 -225 1020 -180 {lab=yp}
C {lab_pin.sym} 1020 -225 0 1 {name=l_yp lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 1 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l_mn2b lab=vss}
N 1580 -270 1580 -225 {lab=yn}
N 1580 -225 1580 -180 {lab=yn}
C {lab_pin.sym} 1580 -225 0 0 {name=l_yn lab=yn}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l_mp1b lab=vdd}
N 1020 -800 1020 -480 {lab=vdd}
N 1020 -420 1020 -380 {lab=xp}
N 1020 -380 1020 -330 {lab=xp}
N 980 -450 980 -380 {lab=xn}
N 980 -380 980 -300 {lab=xn}
C {lab_pin.sym} 980 -380 0 0 {name=l_xn1 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 1 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l_mp2b lab=vdd}
N 1580 -800 1580 -480 {lab=vdd}
N 1580 -420 1580 -380 {lab=xn}
N 1580 -380 1580 -330 {lab=xn}
N 1620 -450 1620 -380 {lab=xp}
N 1620 -380 1620 -300 {lab=xp}
C {lab_pin.sym} 1620 -380 0 1 {name=l_xp1 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -450 0 1 {name=MPC1 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -450 0 1 {name=l_mpc1g lab=clk}
C {lab_pin.sym} 1160 -450 0 0 {name=l_mpc1b lab=vdd}
N 1160 -800 1160 -480 {lab=vdd}
N 1160 -420 1160 -380 {lab=xp}
N 1020 -380 1090 -380 {lab=xp}
N 1090 -380 1160 -380 {lab=xp}
C {lab_pin.sym} 1090 -380 3 0 {name=l_xp2 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -450 0 0 {name=MPC2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 0 {name=l_mpc2g lab=clk}
C {lab_pin.sym} 1440 -450 0 1 {name=l_mpc2b lab=vdd}
N 1440 -800 1440 -480 {lab=vdd}
N 1440 -420 1440 -380 {lab=xn}
N 1440 -380 1510 -380 {lab=xn}
N 1510 -380 1580 -380 {lab=xn}
C {lab_pin.sym} 1510 -380 3 0 {name=l_xn2 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MOPp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l_mopb1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MOPn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 1 {name=l_mopb2 lab=vss}
N 1820 -800 1820 -480 {lab=vdd}
N 1820 -270 1820 0 {lab=vss}
N 1820 -420 1820 -380 {lab=outp}
N 1820 -380 1820 -330 {lab=outp}
N 1780 -450 1780 -380 {lab=xn}
N 1780 -380 1780 -300 {lab=xn}
C {lab_pin.sym} 1780 -380 0 0 {name=l_xn3 lab=xn}
N 1820 -380 1960 -380 {lab=outp}
N 1960 -380 2080 -380 {lab=outp}
C {opin.sym} 2080 -380 0 0 {name=p17 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=MONp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 1 {name=l_monb1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MONn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 1 {name=l_monb2 lab=vss}
N 2220 -800 2220 -480 {lab=vdd}
N 2220 -270 2220 0 {lab=vss}
N 2220 -420 2220 -380 {lab=outn}
N 2220 -380 2220 -330 {lab=outn}
N 2180 -450 2180 -380 {lab=xp}
N 2180 -380 2180 -300 {lab=xp}
C {lab_pin.sym} 2180 -380 0 0 {name=l_xp3 lab=xp}
N 2220 -380 2300 -380 {lab=outn}
N 2300 -380 2400 -380 {lab=outn}
C {opin.sym} 2400 -380 0 0 {name=p18 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -120 -560 0 0 {name=MDA[6:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -560 0 0 {name=l_mdag lab=ga2*4,ga1*2,ga0}
C {lab_pin.sym} -100 -560 0 1 {name=l_mdab lab=vdd}
N -100 -530 -100 -390 {lab=dip}
C {sky130_fd_pr/pfet_01v8.sym} 120 -560 0 1 {name=MDB[6:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -560 0 1 {name=l_mdbg lab=gb2*4,gb1*2,gb0}
C {lab_pin.sym} 100 -560 0 0 {name=l_mdbb lab=vdd}
N 100 -530 100 -390 {lab=din_}
C {sky130_fd_pr/pfet_01v8.sym} -1000 330 0 0 {name=MGApk[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 330 0 0 {name=l_mgapkg lab=dfe2,dfe1,dfe0}
C {lab_pin.sym} -980 330 0 1 {name=l_mgapkb lab=vdd}
N -980 200 -980 300 {lab=vdd}
N -980 360 -980 380 {lab=ga2,ga1,ga0}
C {sky130_fd_pr/pfet_01v8.sym} -800 240 0 0 {name=MGApc[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 240 0 0 {name=l_mgapcg lab=cal}
C {lab_pin.sym} -780 240 0 1 {name=l_mgapcb lab=vdd}
N -780 200 -780 210 {lab=vdd}
N -780 270 -780 300 {lab=qa2,qa1,qa0}
C {lab_pin.sym} -780 285 0 1 {name=l_qa lab=qa2,qa1,qa0}
C {sky130_fd_pr/pfet_01v8.sym} -800 330 0 0 {name=MGApd[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 330 0 0 {name=l_mgapdg lab=dfep}
C {lab_pin.sym} -780 330 0 1 {name=l_mgapdb lab=vdd}
N -780 360 -780 380 {lab=ga2,ga1,ga0}
N -980 380 -780 380 {lab=ga2,ga1,ga0}
N -780 380 -560 380 {lab=ga2,ga1,ga0}
N -620 380 -560 380 {lab=ga2,ga1,ga0}
C {lab_pin.sym} -560 380 0 1 {name=l_ga1 lab=ga2,ga1,ga0}
C {sky130_fd_pr/nfet_01v8.sym} -800 420 0 0 {name=MGAnd[6:0] L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 420 0 0 {name=l_mgandg lab=dfep}
C {lab_pin.sym} -780 420 0 1 {name=l_mgandb lab=vss}
C {lab_pin.sym} -780 390 0 1 {name=l_mgandd lab=ga2*4,ga1*2,ga0}
N -780 450 -780 480 {lab=ma2*4,ma1*2,ma0}
C {sky130_fd_pr/nfet_01v8.sym} -800 510 0 0 {name=MGAnk[6:0] L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 510 0 0 {name=l_mgankg lab=dfe2*4,dfe1*2,dfe0}
C {lab_pin.sym} -780 510 0 1 {name=l_mgankb lab=vss}
N -780 540 -780 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -540 420 0 1 {name=MGAnc[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 420 0 1 {name=l_mgancg lab=cal}
C {lab_pin.sym} -560 420 0 0 {name=l_mgancb lab=vss}
N -560 380 -560 390 {lab=ga2,ga1,ga0}
C {lab_pin.sym} -560 450 0 0 {name=l_mgancs lab=ma2,ma1,ma0}
C {lab_pin.sym} -780 465 0 0 {name=l_ma lab=ma2*4,ma1*2,ma0}
C {sky130_fd_pr/pfet_01v8.sym} -520 330 0 0 {name=MGBpk[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 330 0 0 {name=l_mgbpkg lab=dfe2,dfe1,dfe0}
C {lab_pin.sym} -500 330 0 1 {name=l_mgbpkb lab=vdd}
N -500 200 -500 300 {lab=vdd}
N -500 360 -500 380 {lab=gb2,gb1,gb0}
C {sky130_fd_pr/pfet_01v8.sym} -320 240 0 0 {name=MGBpc[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 240 0 0 {name=l_mgbpcg lab=cal}
C {lab_pin.sym} -300 240 0 1 {name=l_mgbpcb lab=vdd}
N -300 200 -300 210 {lab=vdd}
N -300 270 -300 300 {lab=qb2,qb1,qb0}
C {lab_pin.sym} -300 285 0 1 {name=l_qb lab=qb2,qb1,qb0}
C {sky130_fd_pr/pfet_01v8.sym} -320 330 0 0 {name=MGBpd[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 330 0 0 {name=l_mgbpdg lab=dfen}
C {lab_pin.sym} -300 330 0 1 {name=l_mgbpdb lab=vdd}
N -300 360 -300 380 {lab=gb2,gb1,gb0}
N -500 380 -300 380 {lab=gb2,gb1,gb0}
N -300 380 -80 380 {lab=gb2,gb1,gb0}
N -140 380 -80 380 {lab=gb2,gb1,gb0}
C {lab_pin.sym} -80 380 0 1 {name=l_gb1 lab=gb2,gb1,gb0}
C {sky130_fd_pr/nfet_01v8.sym} -320 420 0 0 {name=MGBnd[6:0] L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 420 0 0 {name=l_mgbndg lab=dfen}
C {lab_pin.sym} -300 420 0 1 {name=l_mgbndb lab=vss}
C {lab_pin.sym} -300 390 0 1 {name=l_mgbndd lab=gb2*4,gb1*2,gb0}
N -300 450 -300 480 {lab=mb2*4,mb1*2,mb0}
C {sky130_fd_pr/nfet_01v8.sym} -320 510 0 0 {name=MGBnk[6:0] L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 510 0 0 {name=l_mgbnkg lab=dfe2*4,dfe1*2,dfe0}
C {lab_pin.sym} -300 510 0 1 {name=l_mgbnkb lab=vss}
N -300 540 -300 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 420 0 1 {name=MGBnc[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 420 0 1 {name=l_mgbncg lab=cal}
C {lab_pin.sym} -80 420 0 0 {name=l_mgbncb lab=vss}
N -80 380 -80 390 {lab=gb2,gb1,gb0}
C {lab_pin.sym} -80 450 0 0 {name=l_mgbncs lab=mb2,mb1,mb0}
C {lab_pin.sym} -300 465 0 0 {name=l_mb lab=mb2*4,mb1*2,mb0}
C {sky130_fd_pr/pfet_01v8.sym} -1400 300 0 0 {name=MICp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 300 0 1 {name=l_micpb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 500 0 0 {name=MICn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 500 0 1 {name=l_micnb lab=vss}
N -1380 200 -1380 270 {lab=vdd}
N -1380 530 -1380 600 {lab=vss}
N -1380 330 -1380 400 {lab=calb}
N -1380 400 -1380 470 {lab=calb}
N -1380 400 -1320 400 {lab=calb}
C {lab_pin.sym} -1320 400 0 1 {name=l_calb1 lab=calb}
N -1420 300 -1420 400 {lab=cal}
N -1420 400 -1420 500 {lab=cal}
C {lab_pin.sym} -1420 400 0 0 {name=l_cal1 lab=cal}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MISp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l_mispb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MISn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l_misnb lab=vss}
N 420 200 420 270 {lab=vdd}
N 420 530 420 600 {lab=vss}
N 420 330 420 400 {lab=trim4b}
N 420 400 420 470 {lab=trim4b}
N 420 400 480 400 {lab=trim4b}
C {lab_pin.sym} 480 400 0 1 {name=l_trim4b1 lab=trim4b}
N 380 300 380 400 {lab=trim4}
N 380 400 380 500 {lab=trim4}
C {lab_pin.sym} 380 400 0 0 {name=l_trim4a lab=trim4}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MITp[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l_mitpb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MITn[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 500 0 1 {name=l_mitnb lab=vss}
N 920 200 920 270 {lab=vdd}
N 920 530 920 600 {lab=vss}
N 920 330 920 400 {lab=trimb[3:0]}
N 920 400 920 470 {lab=trimb[3:0]}
N 920 400 1000 400 {lab=trimb[3:0]}
C {lab_pin.sym} 1000 400 0 1 {name=l_trimb1 lab=trimb[3:0]}
N 880 300 880 400 {lab=trim3,trim2,trim1,trim0}
N 880 400 880 500 {lab=trim3,trim2,trim1,trim0}
C {lab_pin.sym} 880 400 0 0 {name=l_trim1 lab=trim3,trim2,trim1,trim0}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MGPpa[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l_mgppag lab=trimb[3:0]}
C {lab_pin.sym} 1320 300 0 1 {name=l_mgppab lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MGPpb[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l_mgppbg lab=trim4}
C {lab_pin.sym} 1320 400 0 1 {name=l_mgppbb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MGPna[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 520 0 0 {name=l_mgpnag lab=trimb[3:0]}
C {lab_pin.sym} 1320 520 0 1 {name=l_mgpnab lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 1 {name=MGPnb[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l_mgpnbg lab=trim4}
C {lab_pin.sym} 1480 520 0 0 {name=l_mgpnbb lab=vss}
N 1320 200 1320 270 {lab=vdd}
N 1320 330 1320 350 {lab=mgp[3:0]}
N 1320 350 1320 370 {lab=mgp[3:0]}
C {lab_pin.sym} 1320 350 0 1 {name=l_mgp1 lab=mgp[3:0]}
N 1320 430 1320 460 {lab=ep[3:0]}
N 1320 460 1320 490 {lab=ep[3:0]}
N 1320 460 1480 460 {lab=ep[3:0]}
N 1480 460 1480 490 {lab=ep[3:0]}
N 1480 460 1560 460 {lab=ep[3:0]}
C {lab_pin.sym} 1560 460 0 1 {name=l_ep1 lab=ep[3:0]}
N 1320 550 1320 600 {lab=vss}
N 1480 550 1480 600 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MGNpa[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l_mgnpag lab=trimb[3:0]}
C {lab_pin.sym} 1820 300 0 1 {name=l_mgnpab lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MGNpb[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l_mgnpbg lab=trim4b}
C {lab_pin.sym} 1820 400 0 1 {name=l_mgnpbb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MGNna[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l_mgnnag lab=trimb[3:0]}
C {lab_pin.sym} 1820 520 0 1 {name=l_mgnnab lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 1 {name=MGNnb[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l_mgnnbg lab=trim4b}
C {lab_pin.sym} 1980 520 0 0 {name=l_mgnnbb lab=vss}
N 1820 200 1820 270 {lab=vdd}
N 1820 330 1820 350 {lab=mgn[3:0]}
N 1820 350 1820 370 {lab=mgn[3:0]}
C {lab_pin.sym} 1820 350 0 1 {name=l_mgn1 lab=mgn[3:0]}
N 1820 430 1820 460 {lab=en[3:0]}
N 1820 460 1820 490 {lab=en[3:0]}
N 1820 460 1980 460 {lab=en[3:0]}
N 1980 460 1980 490 {lab=en[3:0]}
N 1980 460 2060 460 {lab=en[3:0]}
C {lab_pin.sym} 2060 460 0 1 {name=l_en1 lab=en[3:0]}
N 1820 550 1820 600 {lab=vss}
N 1980 550 1980 600 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MHP0p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 300 0 1 {name=l_mhp0pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MHP0n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 500 0 1 {name=l_mhp0nb lab=vss}
N 2320 200 2320 270 {lab=vdd}
N 2320 530 2320 600 {lab=vss}
N 2320 330 2320 400 {lab=cp0}
N 2320 400 2320 470 {lab=cp0}
N 2320 400 2380 400 {lab=cp0}
C {lab_pin.sym} 2380 400 0 1 {name=l_cp0 lab=cp0}
N 2280 300 2280 400 {lab=ep[0]}
N 2280 400 2280 500 {lab=ep[0]}
C {lab_pin.sym} 2280 400 0 0 {name=l_ep0 lab=ep[0]}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MHP1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 300 0 1 {name=l_mhp1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MHP1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 500 0 1 {name=l_mhp1nb lab=vss}
N 2520 200 2520 270 {lab=vdd}
N 2520 530 2520 600 {lab=vss}
N 2520 330 2520 400 {lab=cp1}
N 2520 400 2520 470 {lab=cp1}
N 2520 400 2580 400 {lab=cp1}
C {lab_pin.sym} 2580 400 0 1 {name=l_cp1 lab=cp1}
N 2480 300 2480 400 {lab=ep[1]}
N 2480 400 2480 500 {lab=ep[1]}
C {lab_pin.sym} 2480 400 0 0 {name=l_ep1b lab=ep[1]}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MHP2p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 300 0 1 {name=l_mhp2pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=MHP2n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 500 0 1 {name=l_mhp2nb lab=vss}
N 2720 200 2720 270 {lab=vdd}
N 2720 530 2720 600 {lab=vss}
N 2720 330 2720 400 {lab=cp2}
N 2720 400 2720 470 {lab=cp2}
N 2720 400 2780 400 {lab=cp2}
C {lab_pin.sym} 2780 400 0 1 {name=l_cp2 lab=cp2}
N 2680 300 2680 400 {lab=ep[2]}
N 2680 400 2680 500 {lab=ep[2]}
C {lab_pin.sym} 2680 400 0 0 {name=l_ep2 lab=ep[2]}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=MHP3p L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 300 0 1 {name=l_mhp3pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=MHP3n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 500 0 1 {name=l_mhp3nb lab=vss}
N 2920 200 2920 270 {lab=vdd}
N 2920 530 2920 600 {lab=vss}
N 2920 330 2920 400 {lab=cp3}
N 2920 400 2920 470 {lab=cp3}
N 2920 400 2980 400 {lab=cp3}
C {lab_pin.sym} 2980 400 0 1 {name=l_cp3 lab=cp3}
N 2880 300 2880 400 {lab=ep[3]}
N 2880 400 2880 500 {lab=ep[3]}
C {lab_pin.sym} 2880 400 0 0 {name=l_ep3 lab=ep[3]}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=MHN0p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 300 0 1 {name=l_mhn0pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=MHN0n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 500 0 1 {name=l_mhn0nb lab=vss}
N 3120 200 3120 270 {lab=vdd}
N 3120 530 3120 600 {lab=vss}
N 3120 330 3120 400 {lab=cn0}
N 3120 400 3120 470 {lab=cn0}
N 3120 400 3180 400 {lab=cn0}
C {lab_pin.sym} 3180 400 0 1 {name=l_cn0 lab=cn0}
N 3080 300 3080 400 {lab=en[0]}
N 3080 400 3080 500 {lab=en[0]}
C {lab_pin.sym} 3080 400 0 0 {name=l_en0 lab=en[0]}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=MHN1p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 300 0 1 {name=l_mhn1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=MHN1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 500 0 1 {name=l_mhn1nb lab=vss}
N 3320 200 3320 270 {lab=vdd}
N 3320 530 3320 600 {lab=vss}
N 3320 330 3320 400 {lab=cn1}
N 3320 400 3320 470 {lab=cn1}
N 3320 400 3380 400 {lab=cn1}
C {lab_pin.sym} 3380 400 0 1 {name=l_cn1 lab=cn1}
N 3280 300 3280 400 {lab=en[1]}
N 3280 400 3280 500 {lab=en[1]}
C {lab_pin.sym} 3280 400 0 0 {name=l_en1b lab=en[1]}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MHN2p L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 300 0 1 {name=l_mhn2pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=MHN2n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 500 0 1 {name=l_mhn2nb lab=vss}
N 3520 200 3520 270 {lab=vdd}
N 3520 530 3520 600 {lab=vss}
N 3520 330 3520 400 {lab=cn2}
N 3520 400 3520 470 {lab=cn2}
N 3520 400 3580 400 {lab=cn2}
C {lab_pin.sym} 3580 400 0 1 {name=l_cn2 lab=cn2}
N 3480 300 3480 400 {lab=en[2]}
N 3480 400 3480 500 {lab=en[2]}
C {lab_pin.sym} 3480 400 0 0 {name=l_en2 lab=en[2]}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=MHN3p L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 300 0 1 {name=l_mhn3pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 500 0 0 {name=MHN3n L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 500 0 1 {name=l_mhn3nb lab=vss}
N 3720 200 3720 270 {lab=vdd}
N 3720 530 3720 600 {lab=vss}
N 3720 330 3720 400 {lab=cn3}
N 3720 400 3720 470 {lab=cn3}
N 3720 400 3780 400 {lab=cn3}
C {lab_pin.sym} 3780 400 0 1 {name=l_cn3 lab=cn3}
N 3680 300 3680 400 {lab=en[3]}
N 3680 400 3680 500 {lab=en[3]}
C {lab_pin.sym} 3680 400 0 0 {name=l_en3 lab=en[3]}
N 2640 -700 3380 -700 {lab=vdd}
C {lab_pin.sym} 2640 -700 0 0 {name=l_dec_vdd lab=vdd}
N 2640 -200 3380 -200 {lab=vss}
C {lab_pin.sym} 2640 -200 0 0 {name=l_dec_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -450 0 0 {name=MDEC1 L=2.2 W=15.6 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2780 -450 2740 -450 {lab=vdd}
N 2740 -450 2740 -700 {lab=vdd}
N 2820 -420 2820 -200 {lab=vss}
C {lab_pin.sym} 2820 -450 0 1 {name=l_dec1b lab=vss}
N 2820 -480 2820 -520 {lab=vss}
N 2820 -520 2980 -520 {lab=vss}
N 2980 -520 2980 -200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -450 0 0 {name=MDEC2 L=2.2 W=27.6 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3100 -450 3060 -450 {lab=vdd}
N 3060 -450 3060 -700 {lab=vdd}
N 3140 -420 3140 -200 {lab=vss}
C {lab_pin.sym} 3140 -450 0 1 {name=l_dec2b lab=vss}
N 3140 -480 3140 -520 {lab=vss}
N 3140 -520 3300 -520 {lab=vss}
N 3300 -520 3300 -200 {lab=vss}
