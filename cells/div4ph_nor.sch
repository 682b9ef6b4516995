v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4ph_nor: y = NOR(a, b), the correction gate on the data input of div4ph's A1 and B1 flip-flops.
Sizes (L = 0.15, standard Vt): N 0.42 (in parallel), P 1.68 (two in series): 0.84 effective each way when both
 inputs switch together, as in the ring, and 2.1 um of gate on each input, the same as div4ph_nand (see there).} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -140 -60 0 0 {name=p3 lab=a}
C {ipin.sym} -140 60 0 0 {name=p4 lab=b}
C {opin.sym} 200 0 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -140 0 0 {name=MP2 W=1.68 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -40 0 0 {name=MP1 W=1.68 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 0 {name=MN2 W=0.42 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 100 0 0 {name=MN1 W=0.42 L=0.15 body=vss}
C {lab_pin.sym} 120 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=vss}
N 120 -110 120 -70 {lab=x}
N 120 -10 120 0 {lab=y}
N 120 0 120 40 {lab=y}
N 20 70 20 40 {lab=y}
N 20 40 120 40 {lab=y}
N 120 40 120 70 {lab=y}
N 120 0 200 0 {lab=y}
N -140 -60 -20 -60 {lab=a}
N -20 -140 -20 -60 {lab=a}
N -20 -60 -20 100 {lab=a}
N -20 -140 80 -140 {lab=a}
N -140 60 60 60 {lab=b}
N 60 60 60 100 {lab=b}
N 60 100 80 100 {lab=b}
N 60 60 60 -40 {lab=b}
N 60 -40 80 -40 {lab=b}
