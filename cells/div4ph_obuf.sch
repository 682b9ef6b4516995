v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4ph_obuf: div4ph's phase output buffer (four instances, one a phase), two inverters q -> o -> ph.
MAn/MAp (N 0.6 / P 1.2) keep the flip-flop's q lightly loaded; MBn/MBp (N 1.8 / P 2.8) drive the phase port, clkbuf's
 in (15 fF) plus about 5 fF of top-level route (fan-out about 3). The N/P ratio of MB equalises the rising and falling
 delays (phase duty cycle 50.1 % at tt). L = 0.15, standard Vt.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p3 lab=q}
C {opin.sym} 260 0 0 0 {name=p4 lab=ph}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=MAp W=1.2 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=MAn W=0.6 L=0.15 body=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=vss}
N -100 0 -20 0 {lab=q}
N -20 -60 -20 0 {lab=q}
N -20 0 -20 60 {lab=q}
N 20 -30 20 0 {lab=o}
N 20 0 20 30 {lab=o}
N 20 0 100 0 {lab=o}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=o}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -60 0 0 {name=MBp W=2.8 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 120 60 0 0 {name=MBn W=1.8 L=0.15 body=vss}
C {lab_pin.sym} 140 -90 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 140 90 0 1 {name=l5 lab=vss}
N 100 -60 100 0 {lab=o}
N 100 0 100 60 {lab=o}
N 140 -30 140 0 {lab=ph}
N 140 0 140 30 {lab=ph}
N 140 0 260 0 {lab=ph}
