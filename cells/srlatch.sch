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
 So q falls one gate after r and rises two gates after s (53 and 90 ps at tt, see Figures), where a plain NOR latch needed three
 gates including a two-PMOS stack (about 230 ps measured on the first version). The feedback devices of the NORs (MN2, MN4
 and the stacks MP1/MP2, MP3/MP4) are small: they only hold the state while s and r are both low, and the driver that
 switches overpowers the one feedback device that is still on for the ~20 ps until the other side has flipped.
 q drives demux12's d input and its wire directly (no output buffer: one stage less in the latency path). qb has no
 consumer in the slice but is built the same and carries the same route estimate (Cw_qb = Cw_q), so the two halves are
 mirror images in load as in devices, and their edges match: qb rises 82 ps after r and falls 47 ps after s, as q rises
 90 ps after s and falls 53 ps after r (tt). Why balanced: every transition is a race in which the driven side
 overpowers the other side's feedback device while that side flips; with equal loads a set and a reset race alike, so
 the latch takes, holds and recovers a 1 as it does a 0, and the layout draws the halves mirrored, which gives qb a
 stub like q's anyway. The cost: 1.35 uA a latch at tt and 2 ps on s to q. Left unloaded, qb fell 26 ps after s and
 rose 60 ps after r while q took 88 and 53 ps (benches/demux12.sp at tt, the same run form).
Sizes (L = 0.15 everywhere, nfet_01v8/pfet_01v8, standard Vt: the latch is ~90 ps of a 1 UI budget, lvt is not needed):
 MN1, MN3 (reset/set pull-downs on q/qb) W = 0.84: ~14 fF on q (Cw_q 6 fF, the demux flip-flop input ~3 fF, own drains
  ~5 fF), ~11 fF on qb (Cw_qb 6 fF, own drains).  MP5, MP6 (direct pull-ups) W = 1.68: 2x width for the hole mobility;
  the rise is the slower edge (one inverter more, and the pull-up fights the other side's feedback NMOS until it flips).
 MI1n/MI1p, MI2n/MI2p (sb, rb inverters) N 0.42 / P 0.84: each drives one 1.68 um PMOS gate (~2.5 fF), ~20 ps.
 MN2, MN4 (feedback pull-downs) W = 0.42 and MP1..MP4 (feedback stacks) W = 0.42: minimum, weak against the 0.84/1.68
  drivers (ratio > 2 in the fight at the start of a transition), enough to hold a static node.
 Load on each of s and r: the inverter (1.26 um) plus one NMOS driver (0.84) and one stack PMOS (0.42): ~3.5 fF, a light
  load on the sampler output that also drives the next sampler's DFE.
Cw_q = 6 fF: q's route from the sampler/latch row to demux12, about 60 um of metal 2 at 0.1 fF/um (estimate); Cw_qb = 6 fF
 the same length on qb, its mirrored stub.
Figures (benches/demux12.sp, srlatch 0: s and r from a sampler-sized inverter with 3 fF each, q into demux12's d0 input;
 50 % to 50 %), s to q / r to q / s to qb / r to qb: 89.8 / 52.8 / 47.3 / 81.8 ps at tt, 117.0 / 70.9 / 63.6 / 108.0
 ps at ss, 72.5 / 41.7 / 37.0 / 65.5 ps at ff. The four latches draw 32.3 uA at tt (31.5 ss, 33.6 ff). The runs:
 docs/notes/sampler.md.} -900 -1110 0 0 0.3 0.3 {}
L 4 -920 -1130 300 -1130 {}
L 4 300 -1130 300 -520 {}
L 4 300 -520 -920 -520 {}
L 4 -920 -520 -920 -1130 {}
T {set half: q = NOR(r, qb), set driver MP5 on sb} -880 -470 0 0 0.3 0.3 {}
T {reset half: qb = NOR(s, q), reset driver MP6 on rb (mirrored)} 120 -470 0 0 0.3 0.3 {}
N -900 -400 900 -400 {lab=vdd}
N -900 100 900 100 {lab=vss}
C {iopin.sym} -900 -400 0 1 {name=p59 lab=vdd}
C {iopin.sym} -900 100 0 1 {name=p60 lab=vss}
C {ipin.sym} -900 -125 0 0 {name=p61 lab=s}
C {ipin.sym} 900 -125 0 1 {name=p62 lab=r}
C {opin.sym} -40 -140 0 0 {name=p63 lab=q}
C {opin.sym} 40 -140 0 1 {name=p64 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} -800 -250 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -800 0 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
N -780 -400 -780 -280 {lab=vdd}
N -780 30 -780 100 {lab=vss}
N -780 -220 -780 -125 {lab=sb}
N -780 -125 -780 -30 {lab=sb}
N -780 -125 -640 -125 {lab=sb}
N -640 -125 -640 -250 {lab=sb}
N -640 -250 -600 -250 {lab=sb}
C {lab_pin.sym} -640 -125 0 1 {name=l_sb1 lab=sb}
N -900 -125 -820 -125 {lab=s}
N -820 -250 -820 -125 {lab=s}
N -820 -125 -820 0 {lab=s}
C {sky130_fd_pr/pfet3_01v8.sym} -580 -250 0 0 {name=MP5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
N -560 -400 -560 -280 {lab=vdd}
N -560 -220 -560 -140 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -300 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l_mp2g lab=r}
N -380 -400 -380 -330 {lab=vdd}
N -380 -270 -380 -250 {lab=q1}
N -380 -250 -380 -230 {lab=q1}
C {lab_pin.sym} -380 -250 0 1 {name=l_q1 lab=q1}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l_mp1g lab=qb}
N -380 -170 -380 -140 {lab=q}
N -560 -140 -380 -140 {lab=q}
N -380 -140 -380 -80 {lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} -400 -50 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {lab_pin.sym} -420 -50 0 0 {name=l_mn1g lab=r}
N -380 -20 -380 100 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -160 -50 0 1 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {lab_pin.sym} -140 -50 0 1 {name=l_mn2g lab=qb}
N -180 -20 -180 100 {lab=vss}
N -380 -140 -180 -140 {lab=q}
N -180 -140 -180 -80 {lab=q}
N -180 -140 -90 -140 {lab=q}
N -90 -140 -40 -140 {lab=q}
C {capa.sym} -90 -60 0 0 {name=Cw_q m=1 value=6f footprint=1206 device="wire load"}
N -90 -140 -90 -90 {lab=q}
N -90 -30 -90 100 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -250 0 1 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 0 0 1 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
N 780 -400 780 -280 {lab=vdd}
N 780 30 780 100 {lab=vss}
N 780 -220 780 -125 {lab=rb}
N 780 -125 780 -30 {lab=rb}
N 780 -125 640 -125 {lab=rb}
N 640 -125 640 -250 {lab=rb}
N 640 -250 600 -250 {lab=rb}
C {lab_pin.sym} 640 -125 0 0 {name=l_rb1 lab=rb}
N 900 -125 820 -125 {lab=r}
N 820 -250 820 -125 {lab=r}
N 820 -125 820 0 {lab=r}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -250 0 1 {name=MP6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
N 560 -400 560 -280 {lab=vdd}
N 560 -220 560 -140 {lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -300 0 1 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l_mp4g lab=s}
N 380 -400 380 -330 {lab=vdd}
N 380 -270 380 -250 {lab=qb1}
N 380 -250 380 -230 {lab=qb1}
C {lab_pin.sym} 380 -250 0 0 {name=l_qb1 lab=qb1}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 1 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l_mp3g lab=q}
N 380 -170 380 -140 {lab=qb}
N 560 -140 380 -140 {lab=qb}
N 380 -140 380 -80 {lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -50 0 1 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l_mn3g lab=s}
N 380 -20 380 100 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 160 -50 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {lab_pin.sym} 140 -50 0 0 {name=l_mn4g lab=q}
N 180 -20 180 100 {lab=vss}
N 380 -140 180 -140 {lab=qb}
N 180 -140 180 -80 {lab=qb}
N 180 -140 90 -140 {lab=qb}
N 90 -140 40 -140 {lab=qb}
C {capa.sym} 90 -60 0 1 {name=Cw_qb m=1 value=6f footprint=1206 device="wire load"}
N 90 -140 90 -90 {lab=qb}
N 90 -30 90 100 {lab=vss}
