v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: PMOS-input double-tail sampler with a direct 1-tap DFE and a capacitive offset trim. Evaluates while clk
is high (clkb low), resets while clk is low: outp and outn both low in reset; outp high when dq > vref + threshold.
Topology (drawn left to right: input switches, stage 1 with the DFE and the trim varactors, stage 2, outputs; the
static logic in the row below):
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
 - DFE: limiters MDL[7:0] (pfet units, gates dfeb2 on five, dfeb1 on two, dfeb0 on one; dfeb_k = not dfe_k from
  MID[2:0]) and an always-on base limiter MDL9 feed node td from the stage-1 tail (so they carry current only
  while it evaluates); one steering pair from td: MDA (gate gda) into dip, MDB (gate gdb) into din_, with
  gda = NOR(dfep, cal) and gdb = NOR(dfen, cal) (MGA*, MGB*). dfep high (previous bit 1): gda low, the current
  goes into the dq side, which then needs a higher dq to win: the threshold rises by half the tap, and falls by
  half after a 0. dfep and dfen both low (the previous sampler in reset, which it never is while this one
  decides): both steering devices off. cal high: gda = gdb = 0 whatever the previous sampler decides, both
  steering devices on and the DFE current split equally: the DFE is off inside the sampler during the offset
  calibration, in the balanced state, so the trim search sees no previous decision.
  Why the NOR gates: with dfep/dfen straight on the steering gates (the first cut) the previous sampler's
  decision still steered the tap with cal high, and each trim absorbed plus or minus half a tap. A transmission
  gate (gates cal/calb) in series with each steering gate and a pull-down in cal cost 50 to 64 ps of
  decide_settle at ss (the gate settles through the switch: N 0.84 / P 1.68 and N 0.42 / P 0.84 tried); a cal
  switch in series with the steering pair's source, with a second always-balanced pair taking over in cal, kept
  the race but cut the tap at code 2 from 28 to 8 mV at ss (the switch's capacitance on td delays the DFE
  current). The NOR's tap edge is one nfet pull-down (MGAn1/MGBn1), and the previous sampler's output now drives
  one NOR input in place of the steering gates: decide_settle at ss with both trims at s = -15 is 326 ps
  (the NOR output within 5 % of its swing) against 346 ps for the first cut's steering gates in the same bench
  (its output within 5 %); the 50 % crossing of the tap moves from 274 to 306 ps.
 - Trim: nfet varactors MCP[14:0] on dip and MCN[14:0] on din_ (gate on the integrating node, source and drain on
  a control net: eight units on cp3/cn3, four on cp2/cn2, two on cp1/cn1, one on cp0/cn0). A control net low turns
  its varactor on (capacitance on that node above Vt). trim4 = 0: magnitude trim3..0 on the dq side (slows dip:
  threshold lowered); trim4 = 1: on the vref side (threshold raised). Each control net is driven by an inverter
  (MHPk/MHNk) from ep[k] = NOR(trimb[k], trim4) or en[k] = NOR(trimb[k], trim4b) (MGP*/MGN*; trimb = not trim
  from MIT[3:0], trim4b from MIS): the same driver in every state, so that the off-state varactors load both
  sides alike.
Sizes (L = 0.15 unless given):
 MT W = 8: a strong tail; the stage is charge-limited (each node charges its own capacitance once a cycle), so a
  wide tail costs little current and brings the integrating nodes to the stage-2 threshold (~0.85 V) sooner.
 M1/M2 W = 6 (nf = 2), L = 0.3: Vt mismatch sigma ~4.4 mV each at the kit's pfet coefficient; L = 0.3
  raises the pair's gm/I for the same current.
 MR1/MR2 W = 1: reset the integrating nodes (~20 fF with trim and DFE devices) within ~250 ps, so that the latch
  nfets stop fighting the X precharge; 0.42 left the outputs high 570 ps into the low half at ss.
 MS1..MS3 W = 2: ~600 ohm; the pair's kickback through a switch of mismatched resistance shifted the offset by up
  to 4 mV with W = 1 and differed between cal and normal mode.
 MI1/MI2 W = 2 and MN1/MN2 W = 1.5, nfet_01v8_lvt: speed at ss; the lower Vt starts stage 2 earlier on the rising
  integrating nodes (standard Vt was 50 ps slower at ss). MP1/MP2 W = 1, MPC1/MPC2 W = 0.8 (X reset).
 MOP/MON N 1 / P 2.5: drive one srlatch input (~3.5 fF), the next sampler's NOR inputs (~2 fF), the route to
  them (~5 fF, see below) and their own drains.
 DFE limiters W = 0.42, L = 0.47: ~18 mV of tap a unit at tt (the tap is steep in L: 1 um gave 1 mV a unit,
  0.15 um 90). MSB 5 units, not 4: the tap grows less than linearly with the current, and with 4 units code 3 to 4
  was a 3 mV step. Base limiter MDL9 (always on) W = 0.6, L = 0.5: cancels the steering pair's own load so that
  code 0 keeps a small positive tap (W = 0.42, the first cut's, left tap0 at -0.4 mV at ss with the NOR gates). Steering pair 4 x 0.42 (one pair for all codes).
 Steering-gate NORs: pull-down on dfep/dfen W = 1 (the tap edge, ~30 ps 90-10 % at ss into the 4 x 0.42 steering
  gates), pull-down on cal W = 0.42 and the series pfets W = 0.84 (static, or the rising edge at the previous
  sampler's reset, which has ~1 ns): the previous sampler's output sees ~1.8 um of gate.
 Trim varactors 0.6 x 0.15 a unit: ~2 mV a step at tt (+-15 steps: about +-29 mV at tt, +-34 mV at ss), against a
  raw offset of sigma ~6 mV.
 Trim control inverters MHPk/MHNk N 0.42 x m / P 0.84 x m for the bit weight m: with minimum drivers the MSB's
  control net, bounced through its 8 varactors, made step 7 -> 8 negative (-1.6 mV).
 Logic (cal, dfe and trim decoding): minimum N 0.42 / P 0.84, static.
 Output route: the route from the sampler's outputs to its srlatch and to the next sampler's DFE inputs, about
  50 um of metal 2 at ~0.1 fF/um (5 fF each, an estimate), is no part of this cell, which is drawn
  (layout/sampler.tcl): the decks and levels that instantiate the sampler carry it; the cell's own wiring
  comes from its extraction.
Uses nfet_01v8_lvt only in stage 2 (MI1/MI2, MN1/MN2), for speed at ss.
Figures (schematic, signoff sim of benches/sampler_*.sp on the samplers' array, cells of commit 83a8ad9, when the
 5 fF output route estimates were still inside this cell; tt / ss / ff):
 decide_settle (sampler_race: 20 mV beyond the thresholds in force, DFE code 2, trims at s = -15 and +15, the worse):
  272.4 / 334.5 / 219.7 ps (the specification's limit: 450 ps at ss); the 50 % crossing of the tap 257 / 314 / 207 ps;
  steering-gate fall 90-10 % 22 / 29 / 19 ps; sampler 0's supply 84 / 82 / 90 uA at 500 MHz.
 DFE tap, code 0 / 7 (sampler_dfe, trims at 0): 4.7 / 119.9, 3.0 / 94.1, 3.9 / 135.4 mV; range 115.2 / 91.1 / 131.5 mV,
  least step 13.8 / 11.6 / 15.5 mV.
 Offset: see the sampler's design notes (sampler_offset, fixed-seed mismatch samples at tt).} -1700 -2200 0 0 0.3 0.3 {}
T {input switches} -1320 -720 0 0 0.4 0.4 {}
T {stage 1: tail, PMOS pair, integrating nodes dip / din_ (mirrored)} -560 -780 0 0 0.4 0.4 {}
T {DFE: limiters, steering pair} -200 -360 0 0 0.3 0.3 {}
T {trim varactors (dq side)} -720 -360 0 0 0.3 0.3 {}
T {trim varactors (vref side)} 520 -360 0 0 0.3 0.3 {}
T {stage 2: latch (mirrored), X precharge} 920 -780 0 0 0.4 0.4 {}
T {output inverters} 1780 -780 0 0 0.4 0.4 {}
T {cal inverter} -1440 140 0 0 0.3 0.3 {}
T {DFE code decode} -1040 140 0 0 0.3 0.3 {}
T {steering gates: gda = NOR(dfep, cal), gdb = NOR(dfen, cal)} -560 100 0 0 0.3 0.3 {}
T {trim decode: trim4b, trimb = not trim, ep = NOR(trimb, trim4), en = NOR(trimb, trim4b)} 360 100 0 0 0.3 0.3 {}
T {trim control drivers, scaled with the bit weight: cpk = not epk, cnk = not enk} 2260 100 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} -20 -700 0 0 {name=MT L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -700 0 0 {name=l_mtg lab=clkb}
C {lab_pin.sym} 0 -700 0 1 {name=l_mtb lab=vdd}
N 0 -800 0 -730 {lab=vdd}
N 0 -670 0 -640 {lab=tail}
C {lab_pin.sym} 0 -640 3 1 {name=l_tail lab=tail}
N -500 -640 -100 -640 {lab=tail}
N -100 -640 0 -640 {lab=tail}
N 0 -640 100 -640 {lab=tail}
N 100 -640 500 -640 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -520 -560 0 0 {name=M1 L=0.3 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -560 0 0 {name=l_m1g lab=din}
C {lab_pin.sym} -500 -560 0 1 {name=l_m1b lab=vdd}
N -500 -640 -500 -590 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 1 {name=M2 L=0.3 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -560 0 1 {name=l_m2g lab=dinr}
C {lab_pin.sym} 500 -560 0 0 {name=l_m2b lab=vdd}
N 500 -640 500 -590 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -120 -560 0 0 {name=MDL[7:0] L=0.47 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -560 0 0 {name=l_mdlg lab=dfeb2*5,dfeb1*2,dfeb0}
C {lab_pin.sym} -100 -560 0 1 {name=l_mdlb lab=vdd}
N -100 -640 -100 -590 {lab=tail}
N -100 -530 -100 -500 {lab=td}
C {sky130_fd_pr/pfet_01v8.sym} 120 -560 0 1 {name=MDL9 L=0.5 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -560 0 1 {name=l_mdl9g lab=vss}
C {lab_pin.sym} 100 -560 0 0 {name=l_mdl9b lab=vdd}
N 100 -640 100 -590 {lab=tail}
N 100 -530 100 -500 {lab=td}
N -100 -500 0 -500 {lab=td}
N 0 -500 100 -500 {lab=td}
C {lab_pin.sym} 0 -500 3 1 {name=l_td lab=td}
C {sky130_fd_pr/pfet_01v8.sym} -120 -420 0 0 {name=MDA L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -420 0 0 {name=l_mdag lab=gda}
C {lab_pin.sym} -100 -420 0 1 {name=l_mdab lab=vdd}
N -100 -500 -100 -450 {lab=td}
N -100 -390 -500 -390 {lab=dip}
C {sky130_fd_pr/pfet_01v8.sym} 120 -420 0 1 {name=MDB L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -420 0 1 {name=l_mdbg lab=gdb}
C {lab_pin.sym} 100 -420 0 0 {name=l_mdbb lab=vdd}
N 100 -500 100 -450 {lab=td}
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
C {sky130_fd_pr/pfet_01v8.sym} -1000 300 0 0 {name=MIDp[2:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 300 0 1 {name=l_midpb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 500 0 0 {name=MIDn[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 500 0 1 {name=l_midnb lab=vss}
N -980 200 -980 270 {lab=vdd}
N -980 530 -980 600 {lab=vss}
N -980 330 -980 400 {lab=dfeb2,dfeb1,dfeb0}
N -980 400 -980 470 {lab=dfeb2,dfeb1,dfeb0}
N -980 400 -900 400 {lab=dfeb2,dfeb1,dfeb0}
C {lab_pin.sym} -900 400 0 1 {name=l_dfeb1 lab=dfeb2,dfeb1,dfeb0}
N -1020 300 -1020 400 {lab=dfe2,dfe1,dfe0}
N -1020 400 -1020 500 {lab=dfe2,dfe1,dfe0}
C {lab_pin.sym} -1020 400 0 0 {name=l_dfe1 lab=dfe2,dfe1,dfe0}
C {sky130_fd_pr/pfet_01v8.sym} -500 300 0 0 {name=MGAp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 300 0 0 {name=l_mgap2g lab=cal}
C {lab_pin.sym} -480 300 0 1 {name=l_mgap2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 400 0 0 {name=MGAp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 400 0 0 {name=l_mgap1g lab=dfep}
C {lab_pin.sym} -480 400 0 1 {name=l_mgap1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 520 0 0 {name=MGAn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 520 0 0 {name=l_mgan1g lab=dfep}
C {lab_pin.sym} -480 520 0 1 {name=l_mgan1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 520 0 1 {name=MGAn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 520 0 1 {name=l_mgan2g lab=cal}
C {lab_pin.sym} -340 520 0 0 {name=l_mgan2b lab=vss}
N -480 200 -480 270 {lab=vdd}
N -480 330 -480 350 {lab=mga}
N -480 350 -480 370 {lab=mga}
C {lab_pin.sym} -480 350 0 1 {name=l_mga lab=mga}
N -480 430 -480 460 {lab=gda}
N -480 460 -480 490 {lab=gda}
N -480 460 -340 460 {lab=gda}
N -340 460 -340 490 {lab=gda}
N -340 460 -260 460 {lab=gda}
C {lab_pin.sym} -260 460 0 1 {name=l_gda1 lab=gda}
N -480 550 -480 600 {lab=vss}
N -340 550 -340 600 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 1 {name=MGBp2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 300 0 1 {name=l_mgbp2g lab=cal}
C {lab_pin.sym} 80 300 0 0 {name=l_mgbp2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 1 {name=MGBp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 400 0 1 {name=l_mgbp1g lab=dfen}
C {lab_pin.sym} 80 400 0 0 {name=l_mgbp1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 1 {name=MGBn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l_mgbn1g lab=dfen}
C {lab_pin.sym} 80 520 0 0 {name=l_mgbn1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 520 0 0 {name=MGBn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 520 0 0 {name=l_mgbn2g lab=cal}
C {lab_pin.sym} -60 520 0 1 {name=l_mgbn2b lab=vss}
N 80 200 80 270 {lab=vdd}
N 80 330 80 350 {lab=mgb}
N 80 350 80 370 {lab=mgb}
C {lab_pin.sym} 80 350 0 0 {name=l_mgb lab=mgb}
N 80 430 80 460 {lab=gdb}
N 80 460 80 490 {lab=gdb}
N 80 460 -60 460 {lab=gdb}
N -60 460 -60 490 {lab=gdb}
N -60 460 -140 460 {lab=gdb}
C {lab_pin.sym} -140 460 0 0 {name=l_gdb1 lab=gdb}
N 80 550 80 600 {lab=vss}
N -60 550 -60 600 {lab=vss}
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
