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
 0.42/0.84 (drives one correction-gate input, 2.1 um of gate).} -400 -640 0 0 0.3 0.3 {}
L 4 -420 -660 660 -660 {}
L 4 660 -660 660 -340 {}
L 4 660 -340 -420 -340 {}
L 4 -420 -340 -420 -660 {}
T {master: TG1, I1 (m to mb)} -260 -280 0 0 0.25 0.25 {}
T {slave: TG2, I2 (s to q)} 160 -280 0 0 0.25 0.25 {}
T {reset of m, keeper FB1 (mb to m), mc = INV(m)} -320 340 0 0 0.25 0.25 {}
T {keeper FB2 (q to s), reset of s} 260 340 0 0 0.25 0.25 {}
N -400 -300 600 -300 {lab=vdd}
N -400 300 600 300 {lab=vss}
N -400 400 640 400 {lab=vdd}
N -400 900 640 900 {lab=vss}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=c}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=cb}
C {ipin.sym} -400 0 0 0 {name=p5 lab=d}
C {opin.sym} 600 0 0 0 {name=p6 lab=q}
C {opin.sym} -100 -200 0 0 {name=p7 lab=m}
C {opin.sym} 200 650 0 0 {name=p8 lab=mc}
C {ipin.sym} -320 800 0 0 {name=p9 lab=gmn}
C {ipin.sym} -320 500 0 0 {name=p10 lab=gmp}
C {ipin.sym} 540 800 0 0 {name=p11 lab=gsn}
C {ipin.sym} 540 500 0 0 {name=p12 lab=gsp}
C {lab_pin.sym} -400 400 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -400 900 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -200 -120 1 0 {name=MT1n W=0.64 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -200 120 3 0 {name=MT1p W=0.64 L=0.15 body=vdd}
N -200 -140 -200 -180 {lab=cb}
C {lab_pin.sym} -200 -180 0 1 {name=l1 lab=cb}
N -200 140 -200 180 {lab=c}
C {lab_pin.sym} -200 180 0 1 {name=l2 lab=c}
N -400 0 -230 0 {lab=d}
N -230 -100 -230 0 {lab=d}
N -230 0 -230 100 {lab=d}
N -170 -100 -170 0 {lab=m}
N -170 0 -170 100 {lab=m}
N -170 0 -100 0 {lab=m}
N -100 0 -20 0 {lab=m}
N -100 0 -100 -200 {lab=m}
C {sky130_fd_pr/pfet3_01v8.sym} 100 500 0 0 {name=MCp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 100 800 0 0 {name=MCn W=0.42 L=0.15 body=vss}
N 120 400 120 470 {lab=vdd}
N 120 830 120 900 {lab=vss}
N 80 500 80 650 {lab=m}
N 80 650 80 800 {lab=m}
C {lab_pin.sym} 80 650 0 0 {name=l3 lab=m}
N 120 530 120 650 {lab=mc}
N 120 650 120 770 {lab=mc}
N 120 650 200 650 {lab=mc}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=MI1p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=MI1n W=0.42 L=0.15 body=vss}
N 20 -300 20 -130 {lab=vdd}
N 20 130 20 300 {lab=vss}
N -20 -100 -20 0 {lab=m}
N -20 0 -20 100 {lab=m}
N 20 -70 20 0 {lab=mb}
N 20 0 20 70 {lab=mb}
N 20 0 100 0 {lab=mb}
N 100 0 170 0 {lab=mb}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=mb}
C {sky130_fd_pr/pfet3_01v8.sym} -100 480 0 0 {name=MF1p1 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} -100 560 0 0 {name=MF1p2 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -100 710 0 0 {name=MF1n2 W=0.42 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -100 790 0 0 {name=MF1n1 W=0.42 L=0.15 body=vss}
N -80 400 -80 450 {lab=vdd}
N -80 510 -80 530 {lab=k1}
N -80 590 -80 650 {lab=m}
N -80 650 -80 680 {lab=m}
N -80 740 -80 760 {lab=k2}
N -80 820 -80 900 {lab=vss}
N -120 480 -140 480 {lab=mb}
N -140 480 -140 790 {lab=mb}
N -140 790 -120 790 {lab=mb}
C {lab_pin.sym} -140 480 0 0 {name=l5 lab=mb}
C {lab_pin.sym} -120 560 0 0 {name=l6 lab=cb}
C {lab_pin.sym} -120 710 0 0 {name=l7 lab=c}
C {sky130_fd_pr/pfet3_01v8.sym} -300 500 0 0 {name=MRmp W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -300 800 0 0 {name=MRmn W=0.42 L=0.15 body=vss}
N -280 400 -280 470 {lab=vdd}
N -280 830 -280 900 {lab=vss}
N -280 530 -280 650 {lab=m}
N -280 650 -280 770 {lab=m}
N -280 650 -180 650 {lab=m}
N -180 650 -80 650 {lab=m}
C {lab_pin.sym} -180 650 0 1 {name=l15 lab=m}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -120 1 0 {name=MT2n W=0.64 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 200 120 3 0 {name=MT2p W=1.28 L=0.15 body=vdd}
N 200 -140 200 -180 {lab=c}
C {lab_pin.sym} 200 -180 0 1 {name=l8 lab=c}
N 200 140 200 180 {lab=cb}
C {lab_pin.sym} 200 180 0 1 {name=l9 lab=cb}
N 170 -100 170 0 {lab=mb}
N 170 0 170 100 {lab=mb}
N 230 -100 230 0 {lab=s}
N 230 0 230 100 {lab=s}
N 230 0 300 0 {lab=s}
N 300 0 380 0 {lab=s}
C {lab_pin.sym} 300 0 0 1 {name=l10 lab=s}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -100 0 0 {name=MI2p W=1.28 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 400 100 0 0 {name=MI2n W=0.64 L=0.15 body=vss}
N 420 -300 420 -130 {lab=vdd}
N 420 130 420 300 {lab=vss}
N 380 -100 380 0 {lab=s}
N 380 0 380 100 {lab=s}
N 420 -70 420 0 {lab=q}
N 420 0 420 70 {lab=q}
N 420 0 600 0 {lab=q}
C {sky130_fd_pr/pfet3_01v8.sym} 300 480 0 0 {name=MF2p1 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 300 560 0 0 {name=MF2p2 W=0.42 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 300 710 0 0 {name=MF2n2 W=0.42 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 300 790 0 0 {name=MF2n1 W=0.42 L=0.15 body=vss}
N 320 400 320 450 {lab=vdd}
N 320 510 320 530 {lab=k3}
N 320 590 320 650 {lab=s}
N 320 650 320 680 {lab=s}
N 320 740 320 760 {lab=k4}
N 320 820 320 900 {lab=vss}
N 280 480 260 480 {lab=q}
N 260 480 260 790 {lab=q}
N 260 790 280 790 {lab=q}
C {lab_pin.sym} 260 480 0 0 {name=l11 lab=q}
C {lab_pin.sym} 280 560 0 0 {name=l12 lab=c}
C {lab_pin.sym} 280 710 0 0 {name=l13 lab=cb}
C {sky130_fd_pr/pfet3_01v8.sym} 560 500 0 0 {name=MRsp W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 560 800 0 0 {name=MRsn W=0.42 L=0.15 body=vss}
N 580 400 580 470 {lab=vdd}
N 580 830 580 900 {lab=vss}
N 580 530 580 650 {lab=s}
N 580 650 580 770 {lab=s}
N 320 650 460 650 {lab=s}
N 460 650 580 650 {lab=s}
C {lab_pin.sym} 460 650 0 1 {name=l14 lab=s}
