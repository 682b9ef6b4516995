v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux12_ff: the flip-flop of demux12 (20 of them): static transmission-gate master-slave, positive edge on ck (ckb its
complement, both from the clock pair that the instance takes; no local clock inverter).
Topology (top row the forward path, bottom row the keepers, joined by their labels):
 TG1 (t1n/t1p, d to m, on while ck low), I1 (i1n/i1p, m to mb), tristate keeper FB1 (f1p1/f1p2/f1n2/f1n1, mb back to m,
 on while ck high), TG2 (t2n/t2p, mb to s, on while ck high), I2 (i2n/i2p, s to q), keeper FB2 (f2*, q back to s, on
 while ck low). Fully static: any start state is legal and it holds if the clocks stop.
Sizes (L = 0.15, standard Vt): TG1/TG2 N 0.42 / P 0.42 (minimum; they move a ~3 fF internal node, ~40 ps). I1 N 0.42 /
 P 0.84. Keepers all 0.42 (weak: they only hold the node; a TG overdrives its keeper only while that keeper is off).
 I2 N wn2 / P wp2, parameters of the instance: 0.42 / 0.84 by default (one or two flip-flop inputs and a <= 20 um wire,
 ~8 fF); 0.64 / 1.28 for the word flip-flops (word[k] carries Cw_word and the logic's input) and the divider (drives
 INVD and INVB1), set in demux12.} -160 -620 0 0 0.3 0.3 {}
T {TG1} -20 -280 0 0 0.25 0.25 {}
T {I1} 190 -280 0 0 0.25 0.25 {}
T {TG2} 380 -280 0 0 0.25 0.25 {}
T {I2} 590 -280 0 0 0.25 0.25 {}
T {keeper FB1 (mb -> m)} 140 250 0 0 0.25 0.25 {}
T {keeper FB2 (q -> s)} 540 250 0 0 0.25 0.25 {}
N -140 -220 760 -220 {lab=vdd}
N -140 220 760 220 {lab=vss}
N 20 -90 20 -110 {lab=d}
N 20 -110 -80 -110 {lab=d}
N -80 -110 -80 110 {lab=d}
N -80 110 20 110 {lab=d}
N 20 110 20 90 {lab=d}
N -140 0 -80 0 {lab=d}
N 20 -30 20 0 {lab=m}
N 20 0 20 30 {lab=m}
N 20 0 180 0 {lab=m}
C {lab_pin.sym} -140 -220 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -140 220 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l3 lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mt1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mt1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=ck}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=m}
N 220 -220 220 -90 {lab=vdd}
N 220 90 220 220 {lab=vss}
N 180 -60 180 60 {lab=m}
N 220 -30 220 0 {lab=mb}
N 220 0 220 30 {lab=mb}
N 220 0 320 0 {lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mi1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=Mi1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l11 lab=mb}
N 420 -90 420 -110 {lab=mb}
N 420 -110 320 -110 {lab=mb}
N 320 -110 320 110 {lab=mb}
N 320 110 420 110 {lab=mb}
N 420 110 420 90 {lab=mb}
N 420 -30 420 0 {lab=s}
N 420 0 420 30 {lab=s}
N 420 0 580 0 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mt2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mt2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=ckb}
C {lab_pin.sym} 380 60 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 420 -60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=s}
N 620 -220 620 -90 {lab=vdd}
N 620 90 620 220 {lab=vss}
N 580 -60 580 60 {lab=s}
N 620 -30 620 0 {lab=q}
N 620 0 620 30 {lab=q}
N 620 0 760 0 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mi2p L=0.15 W=wp2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Mi2n L=0.15 W=wn2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l19 lab=q}
N 140 280 300 280 {lab=vdd}
N 140 720 300 720 {lab=vss}
N 220 280 220 320 {lab=vdd}
N 220 440 220 500 {lab=m}
N 220 500 220 560 {lab=m}
N 220 680 220 720 {lab=vss}
C {lab_pin.sym} 140 280 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 140 720 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=Mf1p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 410 0 0 {name=Mf1p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 590 0 0 {name=Mf1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=Mf1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 180 410 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 180 590 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 180 650 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 220 350 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 590 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 220 650 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 380 0 1 {name=l30 lab=f1p}
C {lab_pin.sym} 220 620 0 1 {name=l31 lab=f1n}
C {lab_pin.sym} 220 500 0 1 {name=l32 lab=m}
N 540 280 700 280 {lab=vdd}
N 540 720 700 720 {lab=vss}
N 620 280 620 320 {lab=vdd}
N 620 440 620 500 {lab=s}
N 620 500 620 560 {lab=s}
N 620 680 620 720 {lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 720 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=Mf2p1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 410 0 0 {name=Mf2p2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 590 0 0 {name=Mf2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=Mf2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 350 0 0 {name=l35 lab=q}
C {lab_pin.sym} 580 410 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 580 590 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 580 650 0 0 {name=l38 lab=q}
C {lab_pin.sym} 620 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 620 590 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 620 650 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l43 lab=f2p}
C {lab_pin.sym} 620 620 0 1 {name=l44 lab=f2n}
C {lab_pin.sym} 620 500 0 1 {name=l45 lab=s}
C {iopin.sym} -140 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -140 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -140 -360 0 0 {name=p3 lab=d}
C {ipin.sym} -140 -340 0 0 {name=p4 lab=ck}
C {ipin.sym} -140 -320 0 0 {name=p5 lab=ckb}
C {opin.sym} -140 -300 0 0 {name=p6 lab=q}
