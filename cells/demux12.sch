v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux12: retimes the four srlatch outputs d[3:0] (one per sampler phase) to one phase, then a 1:2 demux to word[7:0]
at 250 MHz with wclk made inside (divide by 2 of ph0; no reset, either start state: the logic finds the nibble alignment).
Timing frame (one 2 ns cycle n; sampler k clocks at 2n + 0.5k ns; d[k] changes ~0.35 ns later, 0.25..0.6 allowed, and
holds 2 ns, so d[k] of cycle n is valid from 2n + 0.5k + 0.6 to 2n + 0.5k + 2.25). Clock edges: ph0 rises at 2n,
ph180 at 2n + 1 (ph180 = not ph0, so every flip-flop takes ph0/ph180 as its clock pair: no local clock inverters).
Stage A (first capture, each bit on the edge nearest the middle of its valid window):
 A0: d0 on ph180 (2n+1): setup 1.0 - 0.6 = 0.4 ns worst, hold 1.25 ns.   A1: d1 on ph0 (2n+2): setup 0.9, hold 0.75.
 A2: d2 on ph0 (2n+2): setup 0.4, hold 1.25.                              A3: d3 on ph180 (2n+3): setup 0.9, hold 0.75.
Stage C (all on ph180 at 2n+3): C0 <- A0 (same-edge shift), C1 <- A1, C2 <- A2 (1 ns either side); A3 is already there.
 Nibble n = (C0, C1, C2, A3) is valid from 2n+3 to 2n+5 (plus clock-to-q).
Divider: DIV toggles on ph0 (D = its inverted output through INVD), so its output has both edges on ph0 rising
 edges, 4 ns apart; buffers INVB1 -> wclkb, INVB2 -> wclk (port and internal clock of the word register).
 Edges at ph0 time land in the middle of the nibble's ph180 window: 1 ns either side, no race with the divider delay.
Stage L: L[3:0] <- nibble on wclk falling (2n+4 when wclk rises at 2n+6): holds nibble n for 4 ns.
Stage W: W[7:4] <- nibble n+1 and W[3:0] <- L (nibble n) on wclk rising (2n+6): word[3:0] = d[3:0] of cycle n,
 word[7:4] = d[3:0] of cycle n+1; the word changes one clock-to-q after the wclk rising edge that presents it.
Latency: the word's last bit is d3 of cycle n+1, sampled at 2n+3.5; it is presented at 2n+6 plus the divider and buffer
 delay (~0.2 ns): ~2.7 ns from its sampling instant, ~3 ns from its pad crossing (the specification allows 6 ns at ss).
 Two stages (A, C) is the least that lines d0 (edge 2n+1) and d3 (edge 2n+3) up; L/W is the 1:2 demux itself.
Flip-flop (20 of them): one sub-cell, demux12_ff (static transmission-gate master-slave, positive edge on ck, ckb its
 complement; its topology and sizes are in its own comment). Drawn as one vector instance a stage: XA[3:0], XC[2:0],
 XL[3:0], XW[7:0], and XDIV; element k of a stage is bit k (XA[k] takes d[k]), the bus labels give each element its
 clock pair. Why this flop: the clock pair ph0/ph180 is already
 complementary (clkbuf outputs), so the TG flop needs no local clock inverter, which is where a TG flop spends its
 energy; it is fully static (no leakage-limited dynamic node at 95 C, holds if clocks stop, any start state is legal),
 and it does not depend on sharp clock edges as TSPC does (TSPC is dynamic and ratio-sensitive with slow edges).
Sizes (L = 0.15, nfet_01v8/pfet_01v8 standard Vt everywhere: the stages have >= 0.4 ns of slack, speed does not need lvt):
 TG1/TG2: N 0.42 / P 0.42 (minimum; they move a ~3 fF internal node, ~40 ps). I1: N 0.42 / P 0.84.
 FB1/FB2 keepers: all four devices 0.42 (weak: only hold the node; the TGs overdrive them only when the keeper is off).
 I2: N 0.42 / P 0.84 (drives one or two flip-flop inputs and a <= 20 um wire, ~8 fF).
 Word flip-flops XW[7:0] I2: N 0.64 / P 1.28 (wn2, wp2 of the instance): word[k] carries Cw_word and the logic's input.
 XDIV I2: N 0.64 / P 1.28 (drives INVD and INVB1). INVD: N 0.42 / P 0.84.
 INVB1 (wclkb, clocks 12 flip-flops: ~3 fF each side + Cw_wclkb): N 1.0 / P 2.0, ~50 fF, ~50 ps edges.
 INVB2 (wclk: the same 12 flip-flops plus the wclk port and Cw_wclk, Cw_wclko): N 1.5 / P 3.0.
 Clock load on each of ph0 and ph180: eight flip-flop clock pins (A1, A2, DIV on ck; A0, A3, C0..C2 on ckb, or the
 reverse), ~3 fF each, plus Cw_ph0 / Cw_ph180: equal loads, so the two phases keep their skew.
Wire loads (estimates, metal 2 at 0.1 fF/um): Cw_ph0, Cw_ph180 = 10 fF (100 um of clock spine across 8 flip-flops);
 Cw_wclk, Cw_wclkb = 12 fF (120 um across the 12 word-side flip-flops); Cw_wclko = 5 fF and Cw_word[7:0] = 5 fF each
 (50 um from the demux to the logic's input, as the slice's floor plan gives); Cw_nib[3:0] = 2 fF (20 um, stage C to L/W).
 The d[k] routes from the latches are drawn in srlatch (Cw_q).
Figures (benches/demux12.sp, PRBS7 through four srlatch cells, 184 bits checked a corner): 0 wrong bits at tt, ss and ff;
 stage-A setup >= 0.65 ns (tt) / 0.63 ns (ss) with d at 0.35 ns after its phase; errors start only when d comes later
 than 0.74..0.83 ns at ss (0.6 ns is allowed); d3 change to the presenting wclk edge 2.49 ns tt, 2.58 ns ss; phase-3
 clock edge to that wclk edge 2.87 ns tt, 2.98 ns ss. Supply current 98.9 uA at tt (178 uW), plus ~66 uA in the two
 bench clock drivers that carry the ph0/ph180 loads.} -400 -1800 0 0 0.3 0.3 {}
T {stage A: capture each d[k] on its edge} 60 -200 0 0 0.25 0.25 {}
T {stage C: d0..d2 to ph180} 580 -200 0 0 0.25 0.25 {}
T {stage L: nibble on wclk falling} 1080 -200 0 0 0.25 0.25 {}
T {stage W: word on wclk rising} 1600 -200 0 0 0.25 0.25 {}
T {divider: wclk = ph0 / 2} 480 180 0 0 0.25 0.25 {}
T {wire loads} 60 520 0 0 0.25 0.25 {}
N 200 -110 200 -70 {lab=vdd}
N 200 70 200 110 {lab=vss}
N 60 -20 140 -20 {lab=d[3:0]}
N 260 -20 340 -20 {lab=nib[3],a[2:0]}
C {cells/demux12_ff.sym} 200 0 0 0 {name=XA[3:0] wn2=0.42 wp2=0.84}
C {lab_pin.sym} 200 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 60 -20 0 0 {name=l3 lab=d[3:0]}
C {lab_pin.sym} 140 20 0 0 {name=l4 lab=ph180,ph0,ph0,ph180}
C {lab_pin.sym} 140 40 0 0 {name=l5 lab=ph0,ph180,ph180,ph0}
C {lab_pin.sym} 340 -20 0 1 {name=l6 lab=nib[3],a[2:0]}
N 700 -110 700 -70 {lab=vdd}
N 700 70 700 110 {lab=vss}
N 580 -20 640 -20 {lab=a[2:0]}
N 760 -20 840 -20 {lab=nib[2:0]}
C {cells/demux12_ff.sym} 700 0 0 0 {name=XC[2:0] wn2=0.42 wp2=0.84}
C {lab_pin.sym} 700 -110 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 700 110 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 580 -20 0 0 {name=l9 lab=a[2:0]}
C {lab_pin.sym} 640 20 0 0 {name=l10 lab=ph180}
C {lab_pin.sym} 640 40 0 0 {name=l11 lab=ph0}
C {lab_pin.sym} 840 -20 0 1 {name=l12 lab=nib[2:0]}
N 1200 -110 1200 -70 {lab=vdd}
N 1200 70 1200 110 {lab=vss}
N 1080 -20 1140 -20 {lab=nib[3:0]}
N 1260 -20 1340 -20 {lab=lo[3:0]}
C {cells/demux12_ff.sym} 1200 0 0 0 {name=XL[3:0] wn2=0.42 wp2=0.84}
C {lab_pin.sym} 1200 -110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1200 110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1080 -20 0 0 {name=l15 lab=nib[3:0]}
C {lab_pin.sym} 1140 20 0 0 {name=l16 lab=wclkb}
C {lab_pin.sym} 1140 40 0 0 {name=l17 lab=wclk}
C {lab_pin.sym} 1340 -20 0 1 {name=l18 lab=lo[3:0]}
N 1700 -110 1700 -70 {lab=vdd}
N 1700 70 1700 110 {lab=vss}
N 1540 -20 1640 -20 {lab=nib[3:0],lo[3:0]}
N 1760 -20 1860 -20 {lab=word[7:0]}
C {cells/demux12_ff.sym} 1700 0 0 0 {name=XW[7:0] wn2=0.64 wp2=1.28}
C {lab_pin.sym} 1700 -110 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 110 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1540 -20 0 0 {name=l21 lab=nib[3:0],lo[3:0]}
C {lab_pin.sym} 1640 20 0 0 {name=l22 lab=wclk}
C {lab_pin.sym} 1640 40 0 0 {name=l23 lab=wclkb}
C {lab_pin.sym} 1860 -20 0 1 {name=l24 lab=word[7:0]}
N 600 230 600 270 {lab=vdd}
N 600 410 600 450 {lab=vss}
N 480 320 540 320 {lab=divd}
N 660 320 760 320 {lab=divq}
C {cells/demux12_ff.sym} 600 340 0 0 {name=XDIV wn2=0.64 wp2=1.28}
C {lab_pin.sym} 600 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 600 450 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l27 lab=divd}
C {lab_pin.sym} 540 360 0 0 {name=l28 lab=ph0}
C {lab_pin.sym} 540 380 0 0 {name=l29 lab=ph180}
N 760 240 760 400 {lab=divq}
N 820 200 820 210 {lab=vdd}
N 820 430 820 450 {lab=vss}
N 820 270 820 370 {lab=divd}
N 820 320 880 320 {lab=divd}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MINVDp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MINVDn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 820 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 880 320 0 1 {name=l34 lab=divd}
C {lab_pin.sym} 720 320 0 1 {name=l35 lab=divq}
N 760 400 780 400 {lab=divq}
N 760 240 780 240 {lab=divq}
N 1000 240 1000 400 {lab=divq}
N 1000 240 1020 240 {lab=divq}
N 1000 400 1020 400 {lab=divq}
N 1060 200 1060 210 {lab=vdd}
N 1060 430 1060 450 {lab=vss}
N 1060 270 1060 370 {lab=wclkb}
N 1060 320 1200 320 {lab=wclkb}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MINVB1p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MINVB1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1060 450 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l40 lab=wclkb}
C {lab_pin.sym} 1000 320 0 0 {name=l60 lab=divq}
N 1200 240 1200 400 {lab=wclkb}
N 1200 240 1220 240 {lab=wclkb}
N 1200 400 1220 400 {lab=wclkb}
N 1260 200 1260 210 {lab=vdd}
N 1260 430 1260 450 {lab=vss}
N 1260 270 1260 370 {lab=wclk}
N 1260 320 1360 320 {lab=wclk}
C {sky130_fd_pr/pfet_01v8.sym} 1240 240 0 0 {name=MINVB2p L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MINVB2n L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 200 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 450 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1360 320 0 1 {name=l45 lab=wclk}
N 100 560 100 570 {lab=ph0}
N 100 630 100 660 {lab=vss}
N 200 560 200 570 {lab=ph180}
N 200 630 200 660 {lab=vss}
N 400 560 400 570 {lab=nib[3:0]}
N 400 630 400 660 {lab=vss}
N 600 560 600 570 {lab=wclkb}
N 600 630 600 660 {lab=vss}
N 700 560 700 570 {lab=wclk}
N 700 630 700 660 {lab=vss}
N 800 560 800 570 {lab=wclk}
N 800 630 800 660 {lab=vss}
N 1000 560 1000 570 {lab=word[7:0]}
N 1000 630 1000 660 {lab=vss}
C {capa.sym} 100 600 0 0 {name=Cw_ph0 m=1 value=10f footprint=1206 device="wire load"}
C {capa.sym} 200 600 0 0 {name=Cw_ph180 m=1 value=10f footprint=1206 device="wire load"}
C {capa.sym} 400 600 0 0 {name=Cw_nib[3:0] m=1 value=2f footprint=1206 device="wire load"}
C {capa.sym} 600 600 0 0 {name=Cw_wclkb m=1 value=12f footprint=1206 device="wire load"}
C {capa.sym} 700 600 0 0 {name=Cw_wclk m=1 value=12f footprint=1206 device="wire load"}
C {capa.sym} 800 600 0 0 {name=Cw_wclko m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 1000 600 0 0 {name=Cw_word[7:0] m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 560 0 1 {name=l46 lab=ph0}
C {lab_pin.sym} 200 560 0 1 {name=l47 lab=ph180}
C {lab_pin.sym} 400 560 0 1 {name=l48 lab=nib[3:0]}
C {lab_pin.sym} 600 560 0 1 {name=l49 lab=wclkb}
C {lab_pin.sym} 700 560 0 1 {name=l50 lab=wclk}
C {lab_pin.sym} 800 560 0 1 {name=l51 lab=wclk}
C {lab_pin.sym} 1000 560 0 1 {name=l52 lab=word[7:0]}
C {lab_pin.sym} 100 660 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 200 660 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 400 660 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 600 660 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 700 660 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1000 660 0 1 {name=l59 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=d[3:0]}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ph0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ph180}
C {opin.sym} -400 -300 0 0 {name=p6 lab=word[7:0]}
C {opin.sym} -400 -280 0 0 {name=p7 lab=wclk}
