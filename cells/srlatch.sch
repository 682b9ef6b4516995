v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch: NOR-type set/reset latch, active-high s and r from the sampler's outp/outn (both low while the sampler resets).
Topology: the cross-coupled NOR2 pair q = NOR(r, qb), qb = NOR(s, q) holds the state (q = 1 after s, 0 after r, holds with
both low), with direct drivers that take the set and reset edges out of the slow series-PMOS path of a plain NOR latch:
 - r high pulls q low through MN1 (one NMOS, the NOR's own r input), and s high pulls qb low through MN3;
 - s high pulls q high through MP5, gated by sb = INV(s) (MI1), and r high pulls qb high through MP6, gated by rb = INV(r).
 So q falls one gate after r and rises two gates after s (about 40 and 70 ps at tt), where a plain NOR latch needed three
 gates including a two-PMOS stack (about 230 ps measured on the first version). The feedback devices of the NORs (MN2, MN4
 and the stacks MP1/MP2, MP3/MP4) are small: they only hold the state while s and r are both low, and the driver that
 switches overpowers the one feedback device that is still on for the ~20 ps until the other side has flipped.
 q drives demux12's d input and its wire directly (no output buffer: one stage less in the latency path); qb has no
 consumer in the slice but is built the same, so both nodes carry equal loads and edges.
Sizes (L = 0.15 everywhere, nfet_01v8/pfet_01v8, standard Vt: the latch is ~70 ps of a 1 UI budget, lvt is not needed):
 MN1, MN3 (reset/set pull-downs on q/qb) W = 0.84: ~14 fF on q (Cw_q 6 fF, the demux flip-flop input ~3 fF, own drains
  ~5 fF) falls in ~35 ps.  MP5, MP6 (direct pull-ups) W = 1.68: the same edge rising, 2x width for the hole mobility.
 MI1n/MI1p, MI2n/MI2p (sb, rb inverters) N 0.42 / P 0.84: each drives one 1.68 um PMOS gate (~2.5 fF), ~20 ps.
 MN2, MN4 (feedback pull-downs) W = 0.42 and MP1..MP4 (feedback stacks) W = 0.42: minimum, weak against the 0.84/1.68
  drivers (ratio > 2 in the fight at the start of a transition), enough to hold a static node.
 Load on each of s and r: the inverter (1.26 um) plus one NMOS driver (0.84) and one stack PMOS (0.42): ~3.5 fF, a light
  load on the sampler output that also drives the next sampler's DFE.
Cw_q = 6 fF: the route from the sampler/latch row to demux12, about 60 um of metal 2 at 0.1 fF/um (estimate).
Figures (driven by a sampler-sized inverter, loaded by Cw_q and 3 fF of flip-flop input): s to q 44 ps, r to q 50 ps
 at tt; 59 / 63 ps at ss; 34 / 42 ps at ff. In benches/demux12.sp the four latches draw 26.9 uA at tt.} -400 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=r}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=q}
C {lab_pin.sym} 180 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l7 lab=qb}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=q1}
C {lab_pin.sym} 340 30 0 1 {name=l10 lab=q}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=l14 lab=q1}
C {lab_pin.sym} 460 0 0 0 {name=l15 lab=r}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 660 30 0 1 {name=l18 lab=q}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l23 lab=s}
C {lab_pin.sym} 20 140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 140 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 110 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 180 170 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 140 140 0 0 {name=l27 lab=q}
C {lab_pin.sym} 180 140 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 140 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l29 lab=qb1}
C {lab_pin.sym} 340 170 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 300 140 0 0 {name=l31 lab=q}
C {lab_pin.sym} 340 140 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 140 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 170 0 1 {name=l34 lab=qb1}
C {lab_pin.sym} 460 140 0 0 {name=l35 lab=s}
C {lab_pin.sym} 500 140 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 140 0 0 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 660 170 0 1 {name=l38 lab=qb}
C {lab_pin.sym} 620 140 0 0 {name=l39 lab=rb}
C {lab_pin.sym} 660 140 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 20 310 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 280 0 0 {name=l43 lab=s}
C {lab_pin.sym} 20 280 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 280 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 180 310 0 1 {name=l46 lab=sb}
C {lab_pin.sym} 140 280 0 0 {name=l47 lab=s}
C {lab_pin.sym} 180 280 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l49 lab=rb}
C {lab_pin.sym} 340 310 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 300 280 0 0 {name=l51 lab=r}
C {lab_pin.sym} 340 280 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 500 310 0 1 {name=l54 lab=rb}
C {lab_pin.sym} 460 280 0 0 {name=l55 lab=r}
C {lab_pin.sym} 500 280 0 1 {name=l56 lab=vdd}
C {capa.sym} 640 280 0 0 {name=Cw_q m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 250 0 1 {name=l57 lab=q}
C {lab_pin.sym} 640 310 0 1 {name=l58 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p59 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p60 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p61 lab=s}
C {ipin.sym} -400 -340 0 0 {name=p62 lab=r}
C {opin.sym} -400 -320 0 0 {name=p63 lab=q}
C {opin.sym} -400 -300 0 0 {name=p64 lab=qb}
