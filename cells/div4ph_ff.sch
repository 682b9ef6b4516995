v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4ph_ff: the flip-flop of div4ph's ring (four instances), a static transmission-gate master-slave flip-flop that
takes d on the rising edge of c (cb its complement; div4ph's B flip-flops get c = ckb, cb = ck).
Master: TG1 (T1n/T1p, d to m, on while c low), I1 (m to mb), clocked keeper FB1 (F1p1/F1p2/F1n2/F1n1, mb back to m,
 on while c high). Slave: TG2 (T2n/T2p, mb to s, on while c high), I2 (s to q), clocked keeper FB2 (F2p1/F2p2/F2n2/F2n1,
 q back to s, on while c low). Fully static (holds at 95 C), no fight on a switching node (each keeper is off while
 its TG drives).
m and mc = INV(m) (Cn/Cp) are the master's state for div4ph's correction gates: they read m and mc, never mb, because
 mb is kicked by the slave's old charge each time TG2 opens (reading mb made the phase spacings data-dependent by
 2.5 ps at tt); m sits behind I1 and stays quiet.
Reset: Rmn/Rmp pull m to vss/vdd, Rsn/Rsp pull s to vss/vdd, their gates are pins (gmn, gmp, gsn, gsp): each flip-flop
 uses the one that sets its reset state and ties the others off, so all four keep identical node capacitances.
Sizes (L = 0.15, standard Vt): TG1 0.64/0.64; I1 0.42/0.84; TG2 N 0.64 / P 1.28 (the wider PMOS slows the falling
 s edge against the rising one: phase duty cycle 50.0 % instead of 51.3 %); I2 0.64/1.28; keepers 0.42 (weak, hold
 only); reset NMOS 0.42, reset PMOS 1.26 (a 0.42 PMOS lost against the keeper's two stacked 0.42 NMOS); Cn/Cp
 0.42/0.84 (drives one correction-gate input, 2.1 um of gate).} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1080 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1050 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=c}
C {ipin.sym} -300 -390 0 0 {name=p4 lab=cb}
C {ipin.sym} -120 80 0 0 {name=p5 lab=d}
C {opin.sym} 760 -80 0 0 {name=p6 lab=q}
C {opin.sym} 30 -130 0 0 {name=p7 lab=m}
C {opin.sym} 180 -190 0 0 {name=p8 lab=mc}
C {ipin.sym} -20 320 0 0 {name=p9 lab=gmn}
C {ipin.sym} -20 200 0 0 {name=p10 lab=gmp}
C {ipin.sym} 820 320 0 1 {name=p11 lab=gsn}
C {ipin.sym} 820 200 0 1 {name=p12 lab=gsp}
C {sky130_fd_pr/nfet3_01v8.sym} 0 0 0 0 {name=MT1n W=0.64 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 60 0 2 0 {name=MT1p W=0.64 L=0.15 body=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=cb}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=c}
N 20 -30 30 -30 {lab=m}
N 30 -30 40 -30 {lab=m}
N 20 30 30 30 {lab=d}
N 30 30 40 30 {lab=d}
N 30 30 30 80 {lab=d}
N -120 80 30 80 {lab=d}
N 30 -30 30 -80 {lab=m}
N 30 -80 30 -130 {lab=m}
N 30 -80 100 -80 {lab=m}
N 100 -80 120 -80 {lab=m}
N 120 -80 180 -80 {lab=m}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -230 0 0 {name=MCp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -150 0 0 {name=MCn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 140 -260 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vss}
N 100 -230 100 -150 {lab=m}
N 100 -150 100 -80 {lab=m}
N 140 -200 140 -190 {lab=mc}
N 140 -190 140 -180 {lab=mc}
N 140 -190 180 -190 {lab=mc}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -130 0 0 {name=MI1p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -30 0 0 {name=MI1n W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
N 180 -130 180 -80 {lab=m}
N 180 -80 180 -30 {lab=m}
N 220 -100 220 -80 {lab=mb}
N 220 -80 220 -60 {lab=mb}
N 220 -80 300 -80 {lab=mb}
N 300 -80 300 80 {lab=mb}
N 300 80 300 140 {lab=mb}
N 300 80 430 80 {lab=mb}
N 430 80 430 30 {lab=mb}
C {sky130_fd_pr/pfet3_01v8.sym} 200 140 0 1 {name=MF1p1 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 200 220 0 1 {name=MF1p2 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 200 300 0 1 {name=MF1n2 W=0.42 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 200 380 0 1 {name=MF1n1 W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 180 110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 410 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 220 220 0 1 {name=l9 lab=cb}
C {lab_pin.sym} 220 300 0 1 {name=l10 lab=c}
N 180 170 180 190 {lab=k1}
N 180 250 180 260 {lab=m}
N 180 260 180 270 {lab=m}
N 180 330 180 350 {lab=k2}
N 180 260 120 260 {lab=m}
N 120 260 120 -80 {lab=m}
N 220 140 260 140 {lab=mb}
N 260 140 300 140 {lab=mb}
N 260 140 260 380 {lab=mb}
N 220 380 260 380 {lab=mb}
C {sky130_fd_pr/pfet3_01v8.sym} 0 200 0 0 {name=MRmp W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 320 0 0 {name=MRmn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=vss}
N 20 230 20 260 {lab=m}
N 20 260 20 290 {lab=m}
N 20 260 120 260 {lab=m}
C {sky130_fd_pr/nfet3_01v8.sym} 400 0 0 0 {name=MT2n W=0.64 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 460 0 2 0 {name=MT2p W=1.28 L=0.15 body=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=c}
C {lab_pin.sym} 480 0 0 1 {name=l14 lab=cb}
N 420 -30 430 -30 {lab=s}
N 430 -30 440 -30 {lab=s}
N 420 30 430 30 {lab=mb}
N 430 30 440 30 {lab=mb}
N 430 -30 430 -80 {lab=s}
N 430 -80 520 -80 {lab=s}
N 520 -80 580 -80 {lab=s}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -130 0 0 {name=MI2p W=1.28 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -30 0 0 {name=MI2n W=0.64 L=0.15 body=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
N 580 -130 580 -80 {lab=s}
N 580 -80 580 -30 {lab=s}
N 620 -100 620 -80 {lab=q}
N 620 -80 620 -60 {lab=q}
N 620 -80 700 -80 {lab=q}
N 700 -80 760 -80 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 600 140 0 1 {name=MF2p1 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 600 220 0 1 {name=MF2p2 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 600 300 0 1 {name=MF2n2 W=0.42 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 600 380 0 1 {name=MF2n1 W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 580 110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 410 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l19 lab=c}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=cb}
N 580 170 580 190 {lab=k3}
N 580 250 580 260 {lab=s}
N 580 260 580 270 {lab=s}
N 580 330 580 350 {lab=k4}
N 580 260 520 260 {lab=s}
N 520 260 520 -80 {lab=s}
N 620 140 660 140 {lab=q}
N 660 140 700 140 {lab=q}
N 660 140 660 380 {lab=q}
N 620 380 660 380 {lab=q}
N 700 140 700 -80 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 800 200 0 1 {name=MRsp W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 800 320 0 1 {name=MRsn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 350 0 0 {name=l22 lab=vss}
N 780 230 780 260 {lab=s}
N 780 260 780 290 {lab=s}
C {lab_pin.sym} 780 260 0 0 {name=l23 lab=s}
C {lab_pin.sym} 430 -80 0 0 {name=l24 lab=s}
C {lab_pin.sym} 300 -80 0 1 {name=l25 lab=mb}
