v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_ladder_dec3: 3-to-8 one-hot decoder of the vref ladder's tap switch (two in vref_ladder: code[2:0] -> sl[7:0],
code[5:3] -> sm[7:0]). Static CMOS from vdd, no static current; the code is a static level, so nothing here needs speed.
Topology: input inverters MIN/MIP[2:0] make ab[2:0]; each line y[j] is a NAND3 (stack MNA, MNB, MNC, parallel MP2, MP1,
MP0) followed by an inverter (MON/MOP). All eight lines are one drawing: vector instances [7:0], line j on element j.
Line j takes bit k as a[k] where bit k of j is 1, ab[k] where it is 0 (gate buses below, element 7 first):
 bit 2: a[2]*4,ab[2]*4   bit 1: a[1]*2,ab[1]*2,a[1]*2,ab[1]*2   bit 0: a[0],ab[0] repeated four times.
Sizes (L = 0.15, standard Vt): input inverters N 0.42 / P 0.84; NAND3 N 0.42 x3 stacked, P 0.42 x3 parallel; output
 inverter N 0.42 / P 0.84. Minimum devices: each y[j] drives 8 (sl) or 1 (sm) switch gates of W 1.0 (about 12 fF at most),
 a code change settles in well under 1 ns against the ladder's tens of ns; minimum sizes keep leakage and area down.} -1200 -560 0 0 0.3 0.3 {}
T {input inverters} -1220 -200 0 0 0.25 0.25 {}
T {NAND3 x8} -400 -200 0 0 0.25 0.25 {}
T {inverter x8} 440 -200 0 0 0.25 0.25 {}
N -1200 -150 520 -150 {lab=vdd}
N -1200 260 520 260 {lab=vss}
N -1140 -150 -1140 -130 {lab=vdd}
N -1140 -70 -1140 -30 {lab=ab[2:0]}
N -1140 30 -1140 260 {lab=vss}
N -1180 -100 -1180 0 {lab=a[2:0]}
N -1220 -50 -1180 -50 {lab=a[2:0]}
N -1140 -50 -1080 -50 {lab=ab[2:0]}
N -680 -150 -680 -130 {lab=vdd}
N -260 -150 -260 -130 {lab=vdd}
N 260 -150 260 -130 {lab=vdd}
N -680 -70 -680 -50 {lab=yn[7:0]}
N -260 -70 -260 -50 {lab=yn[7:0]}
N 260 -70 260 -50 {lab=yn[7:0]}
N 260 -50 260 -30 {lab=yn[7:0]}
N -680 -50 480 -50 {lab=yn[7:0]}
N 260 30 260 70 {lab=yx[7:0]}
N 260 130 260 170 {lab=yy[7:0]}
N 260 230 260 260 {lab=vss}
N 520 -150 520 -130 {lab=vdd}
N 520 -70 520 -30 {lab=y[7:0]}
N 520 30 520 260 {lab=vss}
N 480 -100 480 0 {lab=yn[7:0]}
N 520 -50 600 -50 {lab=y[7:0]}
C {lab_pin.sym} -1200 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1200 260 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -100 0 0 {name=MIP[2:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 0 0 0 {name=MIN[2:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1140 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1140 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1220 -50 0 0 {name=l5 lab=a[2:0]}
C {lab_pin.sym} -1080 -50 0 1 {name=l6 lab=ab[2:0]}
C {sky130_fd_pr/pfet_01v8.sym} -700 -100 0 0 {name=MP2[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 -100 0 0 {name=MP1[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=MP0[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -260 -100 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 260 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -720 -100 0 0 {name=l10 lab=a[2]*4,ab[2]*4}
C {lab_pin.sym} -300 -100 0 0 {name=l11 lab=a[1]*2,ab[1]*2,a[1]*2,ab[1]*2}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=a[0],ab[0],a[0],ab[0],a[0],ab[0],a[0],ab[0]}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNA[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MNB[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MNC[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l13 lab=a[2]*4,ab[2]*4}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=a[1]*2,ab[1]*2,a[1]*2,ab[1]*2}
C {lab_pin.sym} 220 200 0 0 {name=l15 lab=a[0],ab[0],a[0],ab[0],a[0],ab[0],a[0],ab[0]}
C {lab_pin.sym} 260 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 260 100 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 260 50 0 1 {name=l19 lab=yx[7:0]}
C {lab_pin.sym} 260 150 0 1 {name=l20 lab=yy[7:0]}
C {lab_pin.sym} 380 -50 0 0 {name=l21 lab=yn[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MOP[7:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MON[7:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -100 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 600 -50 0 1 {name=l24 lab=y[7:0]}
C {iopin.sym} -1200 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -300 0 0 {name=p3 lab=a[2:0]}
C {opin.sym} -1200 -280 0 0 {name=p4 lab=y[7:0]}
