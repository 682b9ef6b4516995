v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_line_unit: one switched load unit of dly_line.
A transmission gate (MN, gate c; MP, gate cb, the complement) connects the MIM cap C from the stage node n (top plate
on the gate side, s) to vss when c is high. The gate passes the node's whole swing both ways, so the cap follows a
rising and a falling node alike (a linear load on both edges; an nfet-only switch stops charging it near vdd - Vt).
Sizes (L 0.15, standard Vt)
 MN, MP W 0.42 (the minimum): the gate's on-resistance (a few kohm) against about 4 fF is well under a stage's edge;
  when off, their junctions (about 0.6 fF a unit) are the fixed load that code 0 carries. A wider MP (0.84) made
  the unit heavier, and on the first 16-inverter line its duty cycle fell to 43 % at ss, code 63.
 C: cap_mim_m3_1 W 1.2 x L 1.2 um, about 3.8 fF at tt (2 fF/um2 on the area and the kit's perimeter term); it sets
  the line's step and range (see dly_line).
 Wire: the unit sits against its stage; s is a short strap (about 2 um) whose load is small against the cap.} -160 -560 0 0 0.3 0.3 {}
N -140 -220 200 -220 {lab=vdd}
N -140 220 200 220 {lab=vss}
N 20 -90 20 -110 {lab=n}
N 20 -110 -80 -110 {lab=n}
N -80 -110 -80 110 {lab=n}
N -80 110 20 110 {lab=n}
N 20 110 20 90 {lab=n}
N -140 0 -80 0 {lab=n}
N 20 -30 20 0 {lab=s}
N 20 0 20 30 {lab=s}
N 20 0 140 0 {lab=s}
N 140 0 140 30 {lab=s}
N 140 90 140 220 {lab=vss}
C {iopin.sym} -140 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 220 0 1 {name=p2 lab=vss}
C {iopin.sym} -140 0 0 1 {name=p3 lab=n}
C {ipin.sym} -140 -160 0 0 {name=p4 lab=cb}
C {ipin.sym} -140 160 0 0 {name=p5 lab=c}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=cb}
C {lab_pin.sym} -20 60 0 0 {name=l4 lab=c}
C {lab_wire.sym} 90 0 0 0 {name=l5 lab=s}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 60 0 0 {name=C model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
