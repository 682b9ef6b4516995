v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_rx: differential strobe receiver, DQS_t (inp) / DQS_c (inn) to a CMOS clock; out high when inp > inn (non-inverting).
Input: ground-terminated LVSTL after the 6 dB channel, each line about 0.07..0.30 V at tt (0.05..0.24 V at ss, 0.08..0.35 V
at ff), common mode about 0.18 V, 1 GHz, 20-80 % edges about 190 ps. An nfet pair would be off at this common mode:
the input pair is pfet.
Topology (drawn with the two mirror-image halves mirrored about the pair: inp and the o1 branch on the left, inn and the
o1b branch on the right; stage 3 on the right)
 Bias: RB (res_xhigh_po_0p35, L 6 um: 17 squares of 2 kohm/sq, 44 kohm in the op with its heads) from the pfet diode
  MPB to vss: I = (vdd - Vsg) / RB = 12.5 uA at tt (nb at 0.55 V); MPT (8x MPB) sets the tail at 81 uA at tt (its
  lower Vsd at the tail node gives 6.5x, not 8x). No ideal source; the current follows vdd and the resistor corner.
 Stage 1: pfet pair MP1 (inp) / MP2 (inn), bodies on the tail (no body effect; own n-well), into nfet diodes MN3 (na) /
  MN4 (nbb): low-impedance nodes (no Miller gain on the input, fast), the pair's currents copied by mirrors.
 Stage 2, two mirror-image current-mirror outputs:
  o1:  pulled down by MN5 (mirror of na), pulled up by MP8 (pfet mirror MP7 of MN6, mirror of nbb): inp > inn -> o1 high.
  o1b: pulled down by MN5B (mirror of nbb), pulled up by MP8B (MP7B of MN6B, mirror of na): the complement.
  Each output falls fast (one nfet mirror) and rises slowly (nfet then pfet mirror), so each alone is high for less
  than half the period (46 % at ss); on a given input edge one output rises and the other falls, so one of the two
  is slow and the other fast.
 Stage 3: inverters MN9/MP9 (o1 -> o2) and MN9B/MP9B (o1b -> o2b), and cross-coupled inverters MNX1/MPX1, MNX2/MPX2 that
  hold o2 and o2b complementary, so that each edge of o2 lands at the mean of the two paths: rising and falling
  input edges then see the same delay (the duty cycle is kept). MN10/MP10 drive out from o2; MN10B/MP10B is an
  unloaded copy on o2b so that o2 and o2b carry the same load.
Sizes (L 0.15 unless stated; standard-Vt devices: the input's slow 190 ps edges set the speed, not the devices)
 MPB W 2 / L 0.5 and MPT W 16 / L 0.5: 8x mirror; L 0.5 for a higher output resistance at the tail.
 MP1/MP2 W 10: fully switch the 0.23 V (ss) peak differential at 81 uA of tail; gate load on each pad about 10 fF.
 MN3/MN4 W 3 (diodes), MN5/MN6/MN5B/MN6B W 9: 3x current gain into the output nodes (up to about 0.25 mA of slew).
 MP7/MP8 (and B) W 12: pfet mirrors at unity, wide for a fast pole at the pfet diode nc.
 MN9/MP9 (and B) n 2 / p 4: the first inverter; MNX/MPX n 0.5 / p 1: weak enough (a quarter of the inverters) not to
  slow the edges much; MN10/MP10 n 4 / p 8 drives the delay line's input.
Estimated wire loads (plain capacitors, 0.15 fF/um of metal1/metal2; the receiver is about 40 x 25 um): Cw_tail (MPT to
 the pair's sources, 5 um, 0.75 fF); Cw_na, Cw_nbb (each diode node to the two mirror gates across the cell, 15 um,
 2.25 fF); Cw_nc, Cw_ncb (pfet mirror gates, 8 um, 1.2 fF); Cw_o1, Cw_o1b, Cw_o2, Cw_o2b (10 um each, 1.5 fF); Cw_o3b and
 Cw_out (5 um, 0.75 fF; the route from out to dly_line is the level above's); Cw_nb (bias line to MPT, 10 um, 1.5 fF).
 Each mirror-image pair of nodes carries the same estimate.
Tried first (docs/notes/strobe.md): one output only (o1, no o1b and no cross-coupled pair): duty cycle 49.8 % tt,
 47.8 % ss, 50.6 % ff with 49.8 % at the pads; the mirror-image output and the averaging give the figures below.
Figures (schematic, ngspice; fixture DQS links into 60 ohm, settled edges; before the wire loads were added):
 delay pad crossing to out, rising / falling: tt 337 / 343 ps, ss 433 / 429 ps, ff 242 / 252 ps (loaded by dly_line);
 output duty cycle with the pads at 49.8 %: tt 50.4 %, ss 49.4 %, ff 50.8 % (loaded by dly_line), 50.3 / 49.3 /
  50.7 % with an inverter n 1 / p 2 + 5 fF;
 supply current, clocked: tt 0.84 mA, ss 0.80 mA, ff 1.21 mA (benches/strobe_delay.sp);
 input capacitance of each pad pin at 1 GHz (ac, differential drive at 0.18 V): 10.4 fF tt (10.3 ss, 10.6 ff).
 With the wire loads: see docs/notes/strobe.md (benches/strobe_delay.sp).} -800 -1700 0 0 0.3 0.3 {}
N -880 -400 -800 -400 {lab=vdd}
N -800 -400 -560 -400 {lab=vdd}
N -560 -400 -400 -400 {lab=vdd}
N -400 -400 0 -400 {lab=vdd}
N 0 -400 400 -400 {lab=vdd}
N 400 -400 560 -400 {lab=vdd}
N 560 -400 800 -400 {lab=vdd}
N 800 -400 1100 -400 {lab=vdd}
N 1100 -400 1400 -400 {lab=vdd}
N 1400 -400 1700 -400 {lab=vdd}
N 1700 -400 2000 -400 {lab=vdd}
N 2000 -400 2400 -400 {lab=vdd}
N 2400 -400 3840 -400 {lab=vdd}
N -880 400 -800 400 {lab=vss}
N -800 400 -560 400 {lab=vss}
N -560 400 -400 400 {lab=vss}
N -400 400 -100 400 {lab=vss}
N -100 400 100 400 {lab=vss}
N 100 400 400 400 {lab=vss}
N 400 400 560 400 {lab=vss}
N 560 400 800 400 {lab=vss}
N 800 400 1100 400 {lab=vss}
N 1100 400 1400 400 {lab=vss}
N 1400 400 1700 400 {lab=vss}
N 1700 400 2000 400 {lab=vss}
N 2000 400 2400 400 {lab=vss}
N 2400 400 2700 400 {lab=vss}
C {iopin.sym} -880 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -880 400 0 1 {name=p2 lab=vss}
T {bias} -900 -480 0 0 0.3 0.3 {}
N -800 -400 -800 -330 {lab=vdd}
N -840 -300 -860 -300 {lab=nb}
N -860 -300 -860 -240 {lab=nb}
N -860 -240 -800 -240 {lab=nb}
N -800 -270 -800 -240 {lab=nb}
N -800 -240 -800 -30 {lab=nb}
N -800 -240 -760 -240 {lab=nb}
N -800 30 -800 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -820 -300 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -300 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -760 -240 0 1 {name=l2 lab=nb}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -800 0 0 0 {name=RB L=6 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -820 0 0 0 {name=l3 lab=vss}
T {tail} -60 -480 0 0 0.3 0.3 {}
N 0 -400 0 -330 {lab=vdd}
N 0 -270 0 -250 {lab=tail}
N -100 -250 0 -250 {lab=tail}
N 0 -250 100 -250 {lab=tail}
N -100 -250 -100 -230 {lab=tail}
N 100 -250 100 -230 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=MPT L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -300 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 0 -300 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 50 -250 0 0 {name=l6 lab=tail}
T {input pair and diode loads} -240 220 0 0 0.3 0.3 {}
N -240 -200 -140 -200 {lab=inp}
N -100 -170 -100 40 {lab=na}
N -100 40 -100 70 {lab=na}
N -140 100 -140 40 {lab=na}
N -140 40 -100 40 {lab=na}
N -100 130 -100 400 {lab=vss}
C {ipin.sym} -240 -200 0 0 {name=p3 lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} -120 -200 0 0 {name=MP1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -200 0 1 {name=l7 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=MN3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 100 0 1 {name=l8 lab=vss}
C {lab_wire.sym} -120 40 0 0 {name=l9 lab=na}
N 240 -200 140 -200 {lab=inn}
N 100 -170 100 40 {lab=nbb}
N 100 40 100 70 {lab=nbb}
N 140 100 140 40 {lab=nbb}
N 140 40 100 40 {lab=nbb}
N 100 130 100 400 {lab=vss}
C {ipin.sym} 240 -200 0 1 {name=p4 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 120 -200 0 1 {name=MP2 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l10 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 1 {name=MN4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 100 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 120 40 0 0 {name=l12 lab=nbb}
T {o1 branch} -640 220 0 0 0.3 0.3 {}
N -560 -400 -560 -230 {lab=vdd}
N -400 -400 -400 -230 {lab=vdd}
N -520 -200 -460 -200 {lab=nc}
N -460 -200 -440 -200 {lab=nc}
N -460 -200 -460 -150 {lab=nc}
N -560 -150 -460 -150 {lab=nc}
N -560 -170 -560 -150 {lab=nc}
N -560 -150 -560 70 {lab=nc}
N -520 100 -520 160 {lab=nbb}
N -400 -170 -400 0 {lab=o1}
N -400 0 -400 70 {lab=o1}
N -400 0 -340 0 {lab=o1}
N -360 100 -140 100 {lab=na}
N -560 130 -560 400 {lab=vss}
N -400 130 -400 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 -200 0 1 {name=MP7 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -560 -200 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -420 -200 0 0 {name=MP8 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -200 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} -510 -150 0 0 {name=l15 lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} -540 100 0 1 {name=MN6 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 160 3 0 {name=l16 lab=nbb}
C {lab_pin.sym} -560 100 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 100 0 1 {name=MN5 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -340 0 0 1 {name=l19 lab=o1}
T {o1b branch} 420 220 0 0 0.3 0.3 {}
N 560 -400 560 -230 {lab=vdd}
N 400 -400 400 -230 {lab=vdd}
N 520 -200 460 -200 {lab=ncb}
N 460 -200 440 -200 {lab=ncb}
N 460 -200 460 -150 {lab=ncb}
N 560 -150 460 -150 {lab=ncb}
N 560 -170 560 -150 {lab=ncb}
N 560 -150 560 70 {lab=ncb}
N 520 100 520 160 {lab=na}
N 400 -170 400 0 {lab=o1b}
N 400 0 400 70 {lab=o1b}
N 400 0 340 0 {lab=o1b}
N 360 100 140 100 {lab=nbb}
N 560 130 560 400 {lab=vss}
N 400 130 400 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MP7B L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 1 {name=MP8B L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l21 lab=vdd}
C {lab_wire.sym} 510 -150 0 0 {name=l22 lab=ncb}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MN6B L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 160 3 0 {name=l23 lab=na}
C {lab_pin.sym} 560 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MN5B L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=o1b}
T {stage 3: inverters, cross-coupled averaging pair, output driver and its dummy} 720 220 0 0 0.3 0.3 {}
N 800 -400 800 -230 {lab=vdd}
N 800 130 800 400 {lab=vss}
N 740 -200 760 -200 {lab=o1}
N 740 -200 740 0 {lab=o1}
N 740 0 740 100 {lab=o1}
N 740 100 760 100 {lab=o1}
N 700 0 740 0 {lab=o1}
N 800 -170 800 0 {lab=o2}
N 800 0 800 70 {lab=o2}
N 800 0 860 0 {lab=o2}
C {lab_pin.sym} 700 0 0 0 {name=l27 lab=o1}
C {lab_pin.sym} 860 0 0 1 {name=l28 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MP9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MN9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -200 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 800 100 0 1 {name=l30 lab=vss}
N 1100 -400 1100 -230 {lab=vdd}
N 1100 130 1100 400 {lab=vss}
N 1040 -200 1060 -200 {lab=o1b}
N 1040 -200 1040 0 {lab=o1b}
N 1040 0 1040 100 {lab=o1b}
N 1040 100 1060 100 {lab=o1b}
N 1000 0 1040 0 {lab=o1b}
N 1100 -170 1100 0 {lab=o2b}
N 1100 0 1100 70 {lab=o2b}
N 1100 0 1160 0 {lab=o2b}
C {lab_pin.sym} 1000 0 0 0 {name=l31 lab=o1b}
C {lab_pin.sym} 1160 0 0 1 {name=l32 lab=o2b}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MP9B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MN9B L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -200 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 100 0 1 {name=l34 lab=vss}
N 1400 -400 1400 -230 {lab=vdd}
N 1400 130 1400 400 {lab=vss}
N 1340 -200 1360 -200 {lab=o2b}
N 1340 -200 1340 0 {lab=o2b}
N 1340 0 1340 100 {lab=o2b}
N 1340 100 1360 100 {lab=o2b}
N 1300 0 1340 0 {lab=o2b}
N 1400 -170 1400 0 {lab=o2}
N 1400 0 1400 70 {lab=o2}
N 1400 0 1460 0 {lab=o2}
C {lab_pin.sym} 1300 0 0 0 {name=l35 lab=o2b}
C {lab_pin.sym} 1460 0 0 1 {name=l36 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -200 0 0 {name=MPX1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MNX1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -200 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1400 100 0 1 {name=l38 lab=vss}
N 1700 -400 1700 -230 {lab=vdd}
N 1700 130 1700 400 {lab=vss}
N 1640 -200 1660 -200 {lab=o2}
N 1640 -200 1640 0 {lab=o2}
N 1640 0 1640 100 {lab=o2}
N 1640 100 1660 100 {lab=o2}
N 1600 0 1640 0 {lab=o2}
N 1700 -170 1700 0 {lab=o2b}
N 1700 0 1700 70 {lab=o2b}
N 1700 0 1760 0 {lab=o2b}
C {lab_pin.sym} 1600 0 0 0 {name=l39 lab=o2}
C {lab_pin.sym} 1760 0 0 1 {name=l40 lab=o2b}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -200 0 0 {name=MPX2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNX2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -200 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 100 0 1 {name=l42 lab=vss}
N 2000 -400 2000 -230 {lab=vdd}
N 2000 130 2000 400 {lab=vss}
N 1940 -200 1960 -200 {lab=o2}
N 1940 -200 1940 0 {lab=o2}
N 1940 0 1940 100 {lab=o2}
N 1940 100 1960 100 {lab=o2}
N 1900 0 1940 0 {lab=o2}
N 2000 -170 2000 0 {lab=out}
N 2000 0 2000 70 {lab=out}
N 2000 0 2120 0 {lab=out}
C {lab_pin.sym} 1900 0 0 0 {name=l43 lab=o2}
C {opin.sym} 2120 0 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -200 0 0 {name=MP10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MN10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -200 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2000 100 0 1 {name=l45 lab=vss}
N 2400 -400 2400 -230 {lab=vdd}
N 2400 130 2400 400 {lab=vss}
N 2340 -200 2360 -200 {lab=o2b}
N 2340 -200 2340 0 {lab=o2b}
N 2340 0 2340 100 {lab=o2b}
N 2340 100 2360 100 {lab=o2b}
N 2300 0 2340 0 {lab=o2b}
N 2400 -170 2400 0 {lab=o3b}
N 2400 0 2400 70 {lab=o3b}
N 2400 0 2460 0 {lab=o3b}
C {lab_pin.sym} 2300 0 0 0 {name=l46 lab=o2b}
C {lab_pin.sym} 2460 0 0 1 {name=l47 lab=o3b}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -200 0 0 {name=MP10B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 100 0 0 {name=MN10B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -200 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2400 100 0 1 {name=l49 lab=vss}
T {estimated wire loads (see the comment)} 2680 160 0 0 0.3 0.3 {}
N 2700 400 2800 400 {lab=vss}
N 2800 400 2900 400 {lab=vss}
N 2900 400 3000 400 {lab=vss}
N 3000 400 3100 400 {lab=vss}
N 3100 400 3200 400 {lab=vss}
N 3200 400 3300 400 {lab=vss}
N 3300 400 3400 400 {lab=vss}
N 3400 400 3500 400 {lab=vss}
N 3500 400 3600 400 {lab=vss}
N 3600 400 3700 400 {lab=vss}
N 3700 400 3800 400 {lab=vss}
N 3800 400 3840 400 {lab=vss}
N 2700 330 2700 400 {lab=vss}
C {capa.sym} 2700 300 0 0 {name=Cw_tail value=0.75f m=1}
C {lab_pin.sym} 2700 270 0 0 {name=l50 lab=tail}
N 2800 330 2800 400 {lab=vss}
C {capa.sym} 2800 300 0 0 {name=Cw_na value=2.25f m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l51 lab=na}
N 2900 330 2900 400 {lab=vss}
C {capa.sym} 2900 300 0 0 {name=Cw_nbb value=2.25f m=1}
C {lab_pin.sym} 2900 270 0 0 {name=l52 lab=nbb}
N 3000 330 3000 400 {lab=vss}
C {capa.sym} 3000 300 0 0 {name=Cw_nc value=1.2f m=1}
C {lab_pin.sym} 3000 270 0 0 {name=l53 lab=nc}
N 3100 330 3100 400 {lab=vss}
C {capa.sym} 3100 300 0 0 {name=Cw_ncb value=1.2f m=1}
C {lab_pin.sym} 3100 270 0 0 {name=l54 lab=ncb}
N 3200 330 3200 400 {lab=vss}
C {capa.sym} 3200 300 0 0 {name=Cw_o1 value=1.5f m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l55 lab=o1}
N 3300 330 3300 400 {lab=vss}
C {capa.sym} 3300 300 0 0 {name=Cw_o1b value=1.5f m=1}
C {lab_pin.sym} 3300 270 0 0 {name=l56 lab=o1b}
N 3400 330 3400 400 {lab=vss}
C {capa.sym} 3400 300 0 0 {name=Cw_o2 value=1.5f m=1}
C {lab_pin.sym} 3400 270 0 0 {name=l57 lab=o2}
N 3500 330 3500 400 {lab=vss}
C {capa.sym} 3500 300 0 0 {name=Cw_o2b value=1.5f m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l58 lab=o2b}
N 3600 330 3600 400 {lab=vss}
C {capa.sym} 3600 300 0 0 {name=Cw_o3b value=0.75f m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l59 lab=o3b}
N 3700 330 3700 400 {lab=vss}
C {capa.sym} 3700 300 0 0 {name=Cw_out value=0.75f m=1}
C {lab_pin.sym} 3700 270 0 0 {name=l60 lab=out}
N 3800 330 3800 400 {lab=vss}
C {capa.sym} 3800 300 0 0 {name=Cw_nb value=1.5f m=1}
C {lab_pin.sym} 3800 270 0 0 {name=l61 lab=nb}
