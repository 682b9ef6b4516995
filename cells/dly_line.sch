v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_line: strobe delay line, in to out non-inverting, 6-bit binary code (code5 the MSB, static CMOS levels, code 0 the
shortest delay). It carries the 1 GHz strobe clock from dqs_rx to div4ph, both edges delayed alike.
Topology
 in -> input inverter MN0/MP0 -> d0 -> 16 stage pairs XS[16:1] (dly_line_stage: two loaded inverters, d(k-1) -> e(k)
 -> d(k)) -> d16 -> output inverter MNO/MPO -> out: 34 inverters, non-inverting. d4, d8 and d12 are the quarter
 taps (8 inverters apart) that the benches follow an edge through; they invert, as d0 does.
 Switched loads: one unit (dly_line_unit) is a transmission gate (nfet gate = a code bit, pfet gate = its complement)
 in series with a MIM cap to vss, on a node e1..e16 or d1..d16. The gate passes the node's full swing, so the cap loads
 a rising and a falling edge alike. Bit k switches 2^k equal units (63 in all), so the weights are exact multiples of
 one device (the units match by construction; the code is monotonic if one unit adds delay):
  bit 5: one unit on each of the 32 nodes (inside each XS); bit 4: e1, d1 .. e8, d8 (XU4[15:0]); bit 3: e9, d9 ..
  e12, d12 (XU3[7:0]); bit 2: e13, d13, e14, d14 (XU2[3:0]); bit 1: e15, d15 (XU1[1:0]); bit 0: e16 (XU0).
  No node carries more than two units at code 63. Every bit but bit 0 has as many units on e nodes as on d nodes, and
  the two carry opposite edges, so the drivers' rise/fall difference cancels in pairs.
 Code complements: MNB[5:0]/MPB[5:0], one inverter a bit (cb5 .. cb0), static.
Sizes (L 0.15; standard Vt)
 Unit: see dly_line_unit (W 0.42 gates, cap_mim_m3_1 1.2 x 1.2 um, about 3.8 fF). The unit cap sets the step and the
  range (range above 500 ps at ff, step below 31 ps at ss: docs/notes/strobe.md).
 Loaded inverters n 1 / p 2.2 (see dly_line_stage). Input inverter n 0.84 / p 1.68: a light load on the dqs_rx output.
 Output inverter n 2 / p 3.5: drives div4ph's clock input and its 5 fF route; MPO 3.5 (not 4) slows out's rising edge
  by a few ps and so centres the strobe path's duty cycle over the corners (with MPO 4 the line's output stood about
  0.5 % higher at every corner, 51.7 % at ff, with dqs_rx at 51.1 % there).
 MNB/MPB n 0.42 / p 0.84: each drives up to 32 pfet gates and a 30 fF route; the code is static.
 No static current; the code pins drive the nfet gates and one inverter (code5: 32 gates of W 0.42).
Estimated wire loads (0.15 fF/um, metal1/metal2): Cw_mid and Cw_out in each stage pair (1.5 fF, each node's 10 um);
 Cw_d0, d0 from the input inverter to the first pair (5 um, 0.75 fF); the code lines and their complements along the
 inverters whose units they reach, at a pitch of about 6.3 um an inverter: Cw_c5/Cw_cb5 all 32 (200 um, 30 fF),
 Cw_c4/Cw_cb4 16 (100 um, 15 fF), Cw_c3/Cw_cb3 8 (50 um, 7.5 fF), Cw_c2/Cw_cb2 4 (25 um, 3.75 fF), Cw_c1/Cw_cb1 2
 (12.5 um, 1.9 fF), Cw_c0/Cw_cb0 1 (6.5 um, 1 fF). The routes from dqs_rx and to div4ph are the level above's.
Tried first (docs/notes/strobe.md):
 - nfet-only switches (W 0.42, 2^(k+1) units of 1.0 x 1.0 um a bit on 16 inverters): the cap charges only to about
  vdd - Vt, so a rising and a falling node are loaded differently; the duty cycle through the line fell to 46 % at ss,
  code 63, and the sampler clock pins' spacings were 471 / 530 ps there.
 - transmission-gate units on 16 inverters (up to four units a node): at ss the heavily loaded nodes' edges took
  about 280 ps of the 500 ps half period, and the duty cycle then moved with the code by up to 2 % (47.8 % at code
  60, 50.0 % at code 59; one-code steps of 9 to 29 ps). 32 inverters with at most two units a node keep the edges
  short and the duty cycle within about 0.5 % over the codes.
Figures: see docs/notes/strobe.md (benches/strobe_delay.sp).} -400 -1700 0 0 0.3 0.3 {}
N -400 -300 -300 -300 {lab=vdd}
N -300 -300 660 -300 {lab=vdd}
N 660 -300 1600 -300 {lab=vdd}
N 1600 -300 1740 -300 {lab=vdd}
N -400 300 -300 300 {lab=vss}
N -300 300 -220 300 {lab=vss}
N -220 300 700 300 {lab=vss}
N 700 300 1600 300 {lab=vss}
N 1600 300 1740 300 {lab=vss}
N -300 -300 -300 -90 {lab=vdd}
N -300 90 -300 300 {lab=vss}
N -400 0 -360 0 {lab=in}
N -360 -60 -360 0 {lab=in}
N -360 0 -360 60 {lab=in}
N -360 -60 -340 -60 {lab=in}
N -360 60 -340 60 {lab=in}
N -300 -30 -300 0 {lab=d0}
N -300 0 -300 30 {lab=d0}
N -300 0 -220 0 {lab=d0}
N -220 0 -160 0 {lab=d0}
N -220 0 -220 30 {lab=d0}
N -220 90 -220 300 {lab=vss}
N 660 -300 660 -50 {lab=vdd}
N 700 -50 700 -140 {lab=e16,e15,e14,e13,e12,e11,e10,e9,e8,e7,e6,e5,e4,e3,e2,e1}
N 700 90 700 300 {lab=vss}
N 1600 -300 1600 -90 {lab=vdd}
N 1600 90 1600 300 {lab=vss}
N 1500 0 1540 0 {lab=d16}
N 1540 -60 1540 0 {lab=d16}
N 1540 0 1540 60 {lab=d16}
N 1540 -60 1560 -60 {lab=d16}
N 1540 60 1560 60 {lab=d16}
N 1600 -30 1600 0 {lab=out}
N 1600 0 1600 30 {lab=out}
N 1600 0 1740 0 {lab=out}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} 1740 0 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 300 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -320 -60 0 0 {name=MP0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 60 0 0 {name=MN0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 60 0 1 {name=l2 lab=vss}
C {capa.sym} -220 60 0 0 {name=Cw_d0 value=0.75f m=1}
C {lab_pin.sym} -160 0 0 1 {name=l3 lab=d0}
C {cells/dly_line_stage.sym} 700 20 0 0 {name=XS[16:1]}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=d15,d14,d13,d12,d11,d10,d9,d8,d7,d6,d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 700 -140 0 1 {name=l5 lab=e16,e15,e14,e13,e12,e11,e10,e9,e8,e7,e6,e5,e4,e3,e2,e1}
C {lab_pin.sym} 780 0 0 1 {name=l6 lab=d16,d15,d14,d13,d12,d11,d10,d9,d8,d7,d6,d5,d4,d3,d2,d1}
C {lab_pin.sym} 620 40 0 0 {name=l7 lab=code5}
C {lab_pin.sym} 620 60 0 0 {name=l8 lab=cb5}
C {lab_pin.sym} 1500 0 0 0 {name=l10 lab=d16}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -60 0 0 {name=MPO L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 60 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1600 60 0 1 {name=l12 lab=vss}
T {code bits, their complements and the switched units of bits 0..4} -400 440 0 0 0.3 0.3 {}
N -400 500 -300 500 {lab=vdd}
N -300 500 -20 500 {lab=vdd}
N -20 500 580 500 {lab=vdd}
N 580 500 930 500 {lab=vdd}
N 930 500 1180 500 {lab=vdd}
N 1180 500 1380 500 {lab=vdd}
N 1380 500 2740 500 {lab=vdd}
N -400 900 -300 900 {lab=vss}
N -300 900 0 900 {lab=vss}
N 0 900 600 900 {lab=vss}
N 600 900 950 900 {lab=vss}
N 950 900 1200 900 {lab=vss}
N 1200 900 1400 900 {lab=vss}
N 1400 900 1600 900 {lab=vss}
N 1600 900 1700 900 {lab=vss}
N 1700 900 1800 900 {lab=vss}
N 1800 900 1900 900 {lab=vss}
N 1900 900 2000 900 {lab=vss}
N 2000 900 2100 900 {lab=vss}
N 2100 900 2200 900 {lab=vss}
N 2200 900 2300 900 {lab=vss}
N 2300 900 2400 900 {lab=vss}
N 2400 900 2500 900 {lab=vss}
N 2500 900 2600 900 {lab=vss}
N 2600 900 2700 900 {lab=vss}
N 2700 900 2740 900 {lab=vss}
C {lab_pin.sym} -400 500 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -400 900 0 0 {name=l14 lab=vss}
C {ipin.sym} -760 600 0 0 {name=p5 lab=code5}
C {ipin.sym} -760 630 0 0 {name=p6 lab=code4}
C {ipin.sym} -760 660 0 0 {name=p7 lab=code3}
C {ipin.sym} -760 690 0 0 {name=p8 lab=code2}
C {ipin.sym} -760 720 0 0 {name=p9 lab=code1}
C {ipin.sym} -760 750 0 0 {name=p10 lab=code0}
N -300 500 -300 610 {lab=vdd}
N -300 790 -300 900 {lab=vss}
N -400 700 -360 700 {lab=code5,code4,code3,code2,code1,code0}
N -360 640 -360 700 {lab=code5,code4,code3,code2,code1,code0}
N -360 700 -360 760 {lab=code5,code4,code3,code2,code1,code0}
N -360 640 -340 640 {lab=code5,code4,code3,code2,code1,code0}
N -360 760 -340 760 {lab=code5,code4,code3,code2,code1,code0}
N -300 670 -300 700 {lab=cb5,cb4,cb3,cb2,cb1,cb0}
N -300 700 -300 730 {lab=cb5,cb4,cb3,cb2,cb1,cb0}
N -300 700 -200 700 {lab=cb5,cb4,cb3,cb2,cb1,cb0}
C {lab_pin.sym} -400 700 0 0 {name=l15 lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} -200 700 0 1 {name=l16 lab=cb5,cb4,cb3,cb2,cb1,cb0}
C {sky130_fd_pr/pfet_01v8.sym} -320 640 0 0 {name=MPB[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 760 0 0 {name=MNB[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 640 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -300 760 0 1 {name=l18 lab=vss}
N -20 500 -20 580 {lab=vdd}
N 0 700 0 900 {lab=vss}
C {cells/dly_line_unit.sym} 0 640 0 0 {name=XU4[15:0]}
C {lab_pin.sym} 20 580 0 1 {name=l19 lab=e1,d1,e2,d2,e3,d3,e4,d4,e5,d5,e6,d6,e7,d7,e8,d8}
C {lab_pin.sym} -60 650 0 0 {name=l20 lab=code4}
C {lab_pin.sym} -60 670 0 0 {name=l21 lab=cb4}
N 580 500 580 580 {lab=vdd}
N 600 700 600 900 {lab=vss}
C {cells/dly_line_unit.sym} 600 640 0 0 {name=XU3[7:0]}
C {lab_pin.sym} 620 580 0 1 {name=l22 lab=e9,d9,e10,d10,e11,d11,e12,d12}
C {lab_pin.sym} 540 650 0 0 {name=l23 lab=code3}
C {lab_pin.sym} 540 670 0 0 {name=l24 lab=cb3}
N 930 500 930 580 {lab=vdd}
N 950 700 950 900 {lab=vss}
C {cells/dly_line_unit.sym} 950 640 0 0 {name=XU2[3:0]}
C {lab_pin.sym} 970 580 0 1 {name=l25 lab=e13,d13,e14,d14}
C {lab_pin.sym} 890 650 0 0 {name=l26 lab=code2}
C {lab_pin.sym} 890 670 0 0 {name=l27 lab=cb2}
N 1180 500 1180 580 {lab=vdd}
N 1200 700 1200 900 {lab=vss}
C {cells/dly_line_unit.sym} 1200 640 0 0 {name=XU1[1:0]}
C {lab_pin.sym} 1220 580 0 1 {name=l28 lab=e15,d15}
C {lab_pin.sym} 1140 650 0 0 {name=l29 lab=code1}
C {lab_pin.sym} 1140 670 0 0 {name=l30 lab=cb1}
N 1380 500 1380 580 {lab=vdd}
N 1400 700 1400 900 {lab=vss}
C {cells/dly_line_unit.sym} 1400 640 0 0 {name=XU0}
C {lab_pin.sym} 1420 580 0 1 {name=l31 lab=e16}
C {lab_pin.sym} 1340 650 0 0 {name=l32 lab=code0}
C {lab_pin.sym} 1340 670 0 0 {name=l33 lab=cb0}
T {code-line routes (see the comment)} 1580 620 0 0 0.25 0.25 {}
N 1600 790 1600 900 {lab=vss}
C {capa.sym} 1600 760 0 0 {name=Cw_c5 value=30f m=1}
C {lab_pin.sym} 1600 730 0 0 {name=l34 lab=code5}
N 1700 790 1700 900 {lab=vss}
C {capa.sym} 1700 760 0 0 {name=Cw_cb5 value=30f m=1}
C {lab_pin.sym} 1700 730 0 0 {name=l35 lab=cb5}
N 1800 790 1800 900 {lab=vss}
C {capa.sym} 1800 760 0 0 {name=Cw_c4 value=15f m=1}
C {lab_pin.sym} 1800 730 0 0 {name=l36 lab=code4}
N 1900 790 1900 900 {lab=vss}
C {capa.sym} 1900 760 0 0 {name=Cw_cb4 value=15f m=1}
C {lab_pin.sym} 1900 730 0 0 {name=l37 lab=cb4}
N 2000 790 2000 900 {lab=vss}
C {capa.sym} 2000 760 0 0 {name=Cw_c3 value=7.5f m=1}
C {lab_pin.sym} 2000 730 0 0 {name=l38 lab=code3}
N 2100 790 2100 900 {lab=vss}
C {capa.sym} 2100 760 0 0 {name=Cw_cb3 value=7.5f m=1}
C {lab_pin.sym} 2100 730 0 0 {name=l39 lab=cb3}
N 2200 790 2200 900 {lab=vss}
C {capa.sym} 2200 760 0 0 {name=Cw_c2 value=3.75f m=1}
C {lab_pin.sym} 2200 730 0 0 {name=l40 lab=code2}
N 2300 790 2300 900 {lab=vss}
C {capa.sym} 2300 760 0 0 {name=Cw_cb2 value=3.75f m=1}
C {lab_pin.sym} 2300 730 0 0 {name=l41 lab=cb2}
N 2400 790 2400 900 {lab=vss}
C {capa.sym} 2400 760 0 0 {name=Cw_c1 value=1.9f m=1}
C {lab_pin.sym} 2400 730 0 0 {name=l42 lab=code1}
N 2500 790 2500 900 {lab=vss}
C {capa.sym} 2500 760 0 0 {name=Cw_cb1 value=1.9f m=1}
C {lab_pin.sym} 2500 730 0 0 {name=l43 lab=cb1}
N 2600 790 2600 900 {lab=vss}
C {capa.sym} 2600 760 0 0 {name=Cw_c0 value=1f m=1}
C {lab_pin.sym} 2600 730 0 0 {name=l44 lab=code0}
N 2700 790 2700 900 {lab=vss}
C {capa.sym} 2700 760 0 0 {name=Cw_cb0 value=1f m=1}
C {lab_pin.sym} 2700 730 0 0 {name=l45 lab=cb0}
