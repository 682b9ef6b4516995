v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {odt: 60 ohm on-die termination to ground, one on DQ, one on DQS_t, one on DQS_c.
Topology: pad - six parallel res_high_po_5p73 (one vector instance R[6:1], L = 4.59 um) - node mid - nfet enable switch M1 - vss.
The switch sits at the ground end, so its large drain junction (node mid) is shunted by its own 4.5 ohm on-resistance
and adds almost nothing to the pad capacitance; only the pad-side halves of the resistors' poly-to-substrate
capacitance load the pad (about 13 fF at 1 GHz at tt, against the 200 fF pad and ESD).
Sizes:
R[6:1]: one res_high_po_5p73 unit = head 345.8 ohm-sq / (5.73 + 0.156) um = 58.8 ohm plus body 325 ohm/sq x (4.59 + 0.247) / 5.73
 = 274 ohm, 333 ohm a unit; six in parallel give 55.5 ohm. The heads (18 % of the total) are counted in the sizing.
 Six 5.73 um wide units carry the 6 mA of a DQ high (0.36 V) at 0.17 mA per um of width; the wide body keeps the
 kit resistor's own spread (body +-14 %, heads +-12.5 %) the main corner term, as the specification expects.
M1: nfet_01v8 W = 200 um (40 fingers of 5 um), L = 0.15: about 4.5 ohm on at Vgs = 1.8 V, Vds = 0.03 V (tt), 7.5 %
 of the 60 ohm, so the switch moves the total by under 1.5 ohm across corners; en is a static logic level, so its
 300 fF gate costs no dynamic energy. Standard-Vt device: there is no speed need.
R[6:1] are six separate kit instances (XR[6]..XR[1] in the netlist): the kit's resistor subcircuit ignores a
multiplier m, so the parallel units are never written as one instance with m = 6.
Body of the resistors on vss (the substrate under the poly). No wire load is drawn: the pad node belongs to the
pad/ESD capacitance of the bench, and node mid is a few um of metal next to M1.
Figures (benches/odt.sp): r_ohm 59.9 tt, 70.9 ss, 50.5 ff; pad capacitance 13.5 fF tt.} -400 -830 0 0 0.3 0.3 {}
L 4 -420 -850 720 -850 {}
L 4 720 -850 720 -470 {}
L 4 720 -470 -420 -470 {}
L 4 -420 -470 -420 -850 {}
T {enabled termination} -200 -220 0 0 0.25 0.25 {}
N -200 -120 0 -120 {lab=pad}
N 0 -120 0 -30 {lab=pad}
N 0 30 0 110 {lab=mid}
N -60 0 -20 0 {lab=vss}
N 0 170 0 240 {lab=vss}
N -100 140 -20 140 {lab=en}
N 0 110 20 110 {lab=mid}
N 20 170 0 170 {lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R[6:1] L=4.59 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 70 0 1 {name=l2 lab=mid}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M1 body=vss L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 140 0 0 {name=l3 lab=en}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -200 -120 0 0 {name=l6 lab=pad}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
