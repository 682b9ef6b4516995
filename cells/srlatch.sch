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
 at tt; 59 / 63 ps at ss; 34 / 42 ps at ff. In benches/demux12.sp the four latches draw 26.9 uA at tt.} -700 -1250 0 0 0.3 0.3 {}
T {set half: q = NOR(r, qb), set driver MP5 on sb} -640 -470 0 0 0.3 0.3 {}
T {reset half: qb = NOR(s, q), reset driver MP6 on rb (mirrored)} 100 -470 0 0 0.3 0.3 {}
N -700 -400 700 -400 {lab=vdd}
N -700 100 700 100 {lab=vss}
C {iopin.sym} -700 -400 0 1 {name=p59 lab=vdd}
C {iopin.sym} -700 100 0 1 {name=p60 lab=vss}
C {ipin.sym} -700 -125 0 0 {name=p61 lab=s}
C {ipin.sym} 700 -125 0 1 {name=p62 lab=r}
C {opin.sym} -40 -140 0 0 {name=p63 lab=q}
C {opin.sym} 40 -140 0 1 {name=p64 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -250 0 1 {name=l_mi1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 0 0 1 {name=l_mi1nb lab=vss}
N -580 -400 -580 -280 {lab=vdd}
N -580 30 -580 100 {lab=vss}
N -580 -220 -580 -125 {lab=sb}
N -580 -125 -580 -30 {lab=sb}
N -580 -125 -520 -125 {lab=sb}
C {lab_pin.sym} -520 -125 0 1 {name=l_sb1 lab=sb}
N -700 -125 -620 -125 {lab=s}
N -620 -250 -620 -125 {lab=s}
N -620 -125 -620 0 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} -460 -250 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -250 0 0 {name=l_mp5g lab=sb}
C {lab_pin.sym} -440 -250 0 1 {name=l_mp5b lab=vdd}
N -440 -400 -440 -280 {lab=vdd}
N -440 -220 -440 -140 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} -320 -300 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -300 0 0 {name=l_mp2g lab=r}
C {lab_pin.sym} -300 -300 0 1 {name=l_mp2b lab=vdd}
N -300 -400 -300 -330 {lab=vdd}
N -300 -270 -300 -250 {lab=q1}
N -300 -250 -300 -230 {lab=q1}
C {lab_pin.sym} -300 -250 0 1 {name=l_q1 lab=q1}
C {sky130_fd_pr/pfet_01v8.sym} -320 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -200 0 0 {name=l_mp1g lab=qb}
C {lab_pin.sym} -300 -200 0 1 {name=l_mp1b lab=vdd}
N -300 -170 -300 -140 {lab=q}
N -440 -140 -300 -140 {lab=q}
N -300 -140 -300 -80 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} -320 -50 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -50 0 0 {name=l_mn1g lab=r}
C {lab_pin.sym} -300 -50 0 1 {name=l_mn1b lab=vss}
N -300 -20 -300 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 -50 0 1 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -50 0 1 {name=l_mn2g lab=qb}
C {lab_pin.sym} -180 -50 0 0 {name=l_mn2b lab=vss}
N -180 -20 -180 100 {lab=vss}
N -300 -140 -180 -140 {lab=q}
N -180 -140 -180 -80 {lab=q}
N -180 -140 -100 -140 {lab=q}
N -100 -140 -40 -140 {lab=q}
C {capa.sym} -100 -60 0 0 {name=Cw_q m=1 value=6f footprint=1206 device="wire load"}
N -100 -140 -100 -90 {lab=q}
N -100 -30 -100 100 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 1 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l_mi2pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 1 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l_mi2nb lab=vss}
N 580 -400 580 -280 {lab=vdd}
N 580 30 580 100 {lab=vss}
N 580 -220 580 -125 {lab=rb}
N 580 -125 580 -30 {lab=rb}
N 580 -125 520 -125 {lab=rb}
C {lab_pin.sym} 520 -125 0 0 {name=l_rb1 lab=rb}
N 700 -125 620 -125 {lab=r}
N 620 -250 620 -125 {lab=r}
N 620 -125 620 0 {lab=r}
C {sky130_fd_pr/pfet_01v8.sym} 460 -250 0 1 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -250 0 1 {name=l_mp6g lab=rb}
C {lab_pin.sym} 440 -250 0 0 {name=l_mp6b lab=vdd}
N 440 -400 440 -280 {lab=vdd}
N 440 -220 440 -140 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 1 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -300 0 1 {name=l_mp4g lab=s}
C {lab_pin.sym} 300 -300 0 0 {name=l_mp4b lab=vdd}
N 300 -400 300 -330 {lab=vdd}
N 300 -270 300 -250 {lab=qb1}
N 300 -250 300 -230 {lab=qb1}
C {lab_pin.sym} 300 -250 0 0 {name=l_qb1 lab=qb1}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 1 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -200 0 1 {name=l_mp3g lab=q}
C {lab_pin.sym} 300 -200 0 0 {name=l_mp3b lab=vdd}
N 300 -170 300 -140 {lab=qb}
N 440 -140 300 -140 {lab=qb}
N 300 -140 300 -80 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 320 -50 0 1 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -50 0 1 {name=l_mn3g lab=s}
C {lab_pin.sym} 300 -50 0 0 {name=l_mn3b lab=vss}
N 300 -20 300 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -50 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -50 0 0 {name=l_mn4g lab=q}
C {lab_pin.sym} 180 -50 0 1 {name=l_mn4b lab=vss}
N 180 -20 180 100 {lab=vss}
N 300 -140 180 -140 {lab=qb}
N 180 -140 180 -80 {lab=qb}
N 180 -140 40 -140 {lab=qb}
