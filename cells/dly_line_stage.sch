v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_line_stage: one of dly_line's 16 stage pairs: two loaded inverters in series, in -> mid -> out (out follows in),
each node with the load that every node carries: one unit of code bit 5 (XU5A on mid, XU5B on out; dly_line_unit)
and the node's route. dly_line hangs the units of bits 0..4 on the mid and out nodes of some pairs.
Sizes (L 0.15, standard Vt)
 MNA/MNB W 1, MPA/MPB W 2.2: at code 63 a node carries two units and about 13 fF in all, so each edge takes well
  under the 500 ps half period at ss. MP 2.2 (not 2) makes the rising and falling edges of a loaded node nearly alike
  at ss (docs/notes/strobe.md).
 Cw_mid, Cw_out: each node's route from its inverter past its units to the next gate, about 10 um of metal1/metal2
  at 0.15 fF/um = 1.5 fF (estimate).} -140 -560 0 0 0.3 0.3 {}
N -140 -220 20 -220 {lab=vdd}
N 20 -220 520 -220 {lab=vdd}
N 520 -220 860 -220 {lab=vdd}
N -140 220 20 220 {lab=vss}
N 20 220 120 220 {lab=vss}
N 120 220 260 220 {lab=vss}
N 260 220 520 220 {lab=vss}
N 520 220 620 220 {lab=vss}
N 620 220 760 220 {lab=vss}
N 760 220 860 220 {lab=vss}
N 20 -220 20 -90 {lab=vdd}
N 20 90 20 220 {lab=vss}
N -140 0 -60 0 {lab=in}
N -60 -60 -60 0 {lab=in}
N -60 0 -60 60 {lab=in}
N -60 -60 -20 -60 {lab=in}
N -60 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 120 0 {lab=mid}
N 120 0 280 0 {lab=mid}
N 280 0 440 0 {lab=mid}
N 120 0 120 30 {lab=mid}
N 120 90 120 220 {lab=vss}
N 280 0 280 40 {lab=mid}
N 260 160 260 220 {lab=vss}
N 440 -60 440 0 {lab=mid}
N 440 0 440 60 {lab=mid}
N 440 -60 480 -60 {lab=mid}
N 440 60 480 60 {lab=mid}
N 520 -220 520 -90 {lab=vdd}
N 520 90 520 220 {lab=vss}
N 520 -30 520 0 {lab=out}
N 520 0 520 30 {lab=out}
N 520 0 620 0 {lab=out}
N 620 0 780 0 {lab=out}
N 780 0 860 0 {lab=out}
N 620 0 620 30 {lab=out}
N 620 90 620 220 {lab=vss}
N 780 0 780 40 {lab=out}
N 760 160 760 220 {lab=vss}
C {iopin.sym} -140 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 220 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 0 0 0 {name=p3 lab=in}
C {iopin.sym} -140 270 0 1 {name=p4 lab=mid}
C {lab_wire.sym} 360 0 0 0 {name=l11 lab=mid}
C {opin.sym} 860 0 0 0 {name=p5 lab=out}
C {ipin.sym} -140 300 0 0 {name=p6 lab=c5}
C {ipin.sym} -140 330 0 0 {name=p7 lab=c5b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {capa.sym} 120 60 0 0 {name=Cw_mid value=1.5f m=1}
C {cells/dly_line_unit.sym} 260 100 0 0 {name=XU5A}
C {lab_pin.sym} 240 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 110 0 0 {name=l4 lab=c5}
C {lab_pin.sym} 200 130 0 0 {name=l5 lab=c5b}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MPB L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l7 lab=vss}
C {capa.sym} 620 60 0 0 {name=Cw_out value=1.5f m=1}
C {cells/dly_line_unit.sym} 760 100 0 0 {name=XU5B}
C {lab_pin.sym} 740 40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 700 110 0 0 {name=l9 lab=c5}
C {lab_pin.sym} 700 130 0 0 {name=l10 lab=c5b}
