v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_ladder: 6-bit reference for the four samplers, vref = VDDQ x (6 + code) / 115, code 0 lowest.
Tap ratio per code (exact, identical units): vref / VDDQ = (6 + code) / 115, so code 0 = 6/115 = 5.217 %, code 63 = 69/115 =
60.000 %, one step 1/115 = 0.8696 % of VDDQ (5.217 mV at 0.6 V); code 28 = 34/115 = 29.57 % (177.4 mV at 0.6 V), the code
nearest the lane's input common mode (175 mV at tt; code 27 = 172.2 mV).
Why this range: the eye after DFE fails above about 285 mV at tt and 311 mV at ff, and the margin map must show that edge
with room above it: 60 % of VDDQ is 342 mV at ss (VDDQ 0.57 V), 360 mV at tt, 378 mV at ff. 63 equal steps over 5..60 %
need 63 / 0.55 = 114.5 units in the whole string; 115 units with the taps at n6..n69 give 5.2..60.0 %.
Topology: a string of 115 identical res_high_po_5p73 units, one vector instance XR[114:0] (L = 1.0 um): XR[k] from n[k] to
n[k+1], n[0] = vss, n[115] = vddq (the bus labels vddq,n[114:1] on the top pins and n[114:1],vss on the bottom pins).
Tap n[6 + c] is code c. All units are the same device, so vref/VDDQ is a pure ratio: the kit's head and body spreads, its
temperature coefficient and VDDQ itself cancel; a string is monotonic by construction. Each unit is head 345.8 ohm-sq /
(5.73 + 0.156) um = 58.8 ohm plus body 325 ohm/sq x (1.0 + 0.247) / 5.73 = 70.7 ohm, 129.5 ohm; 115 of them = 14.9 kohm:
about 40 uA from VDDQ at tt (24 uW, 0.012 pJ a bit at 2 Gb/s), and a Thevenin resistance of at most 129.5 ohm x 57.5 x
57.5 / 115 = 3.7 kohm at mid-string (3.6 kohm at the top tap n69, 0.7 kohm at n6).
Why 5.73 um units and 7.2 pF (the first cut had 2.85 um units, 38.6 kohm over 150 units, and 1.8 pF): with the four samplers
clocking on vref, their kickback was 4.1 mV peak to peak (0.8 of a step) on 1.8 pF and pulled the mean 1.1 mV low
(benches/vref_ladder.sp, tt). The kick is a charge per clock edge, so the ripple goes as 1 / C: four times the decap gives
about 1 mV peak to peak; halving the string's resistance halves the mean pull (an average current into the samplers times
the Thevenin resistance) and keeps the settling time constant near 40 ns with four times the capacitance.
Tap switch: a two-level 8x8 tree. Level 1: 64 nfets MT[63:0] (tap n[6 + 8g + j] to group node g[g]), gated by sl[j], the
3-to-8 decode of code[2:0] (sub-cell vref_ladder_dec3, XDL); level 2: 8 nfets MG[7:0] (g[g] to vref), gated by sm[g], the
decode of code[5:3] (XDM). Bus labels: MT's drains g[7:0]*8 (MT[63:56] on g[7], ...), gates 8*sl[7:0], sources n[69:6].
Why a tree rather than 64 switches on vref with a 6-to-64 decoder: two 3-to-8 decoders (16 AND3) instead of 64 AND6
(about 140 transistors instead of ~900), and vref carries 8 switch junctions instead of 64. Since sl[j] is shared by
all groups, every group node always sits on its own tap (never floats), so an MSB change only swaps an already settled
group node onto vref. The two series switches carry no DC current (the samplers load vref with gates only).
Sizes (L = 0.15, standard Vt everywhere: the code is static, nothing here needs speed):
 MT*, MG*: nfet W = 1.0: on-resistance ~1 kohm each at Vgs >= 1.33 V (the top tap is at most 0.38 V at ff), together
  about half the string's 3.7 kohm; ~1 fF junction each. nfet alone passes these low voltages fully, so no pfet half is
  needed.
 Decoders: see vref_ladder_dec3 (minimum static CMOS, 70 devices each).
Decoupling: C1[3:0], four cap_mim_m3_1 of 30 x 30 um in parallel = 7.2 pF (2 fF/um2, 3600 um2) on vref, bottom plates (c1)
 on vss (four instances, not one with a multiplier). It holds vref against the samplers' kickback and sets the settling
 after a code change: about (3.7 + 2) kohm x 7.2 pF = 41 ns at mid-string at tt; a single step settles to 1 mV in well
 under 0.1 us, a full-scale step in ~0.25 us (bench: 210 ns at ff; at ss the time constant is about 64 ns, the hot, slow
 tap switches having a few kohm each, so ~0.37 us), against the training logic's pace (many 8 ns logic cycles a code).
Wire load: none in the cell. The vref route from the ladder along the four samplers is the level above's (Cw_vref in
 spice/igmara_rx.sp, 25 fF, the one estimate of that route; each bench that holds this cell adds it); the ladder's own
 nodes are a few um each beside the 7.2 pF decap, and the samplers' own inputs are the bench's load.
Figures (benches/vref_ladder.sp, four samplers clocking on vref): in the cell's notes (ODT, Vref ladder, SR latch and demux:
 design notes, Figures).} -400 -1200 0 0 0.3 0.3 {}
L 4 -420 -1220 880 -1220 {}
L 4 880 -1220 880 -460 {}
L 4 880 -460 -420 -460 {}
L 4 -420 -460 -420 -1220 {}
T {resistor string, 115 units} -120 -220 0 0 0.25 0.25 {}
T {tap switches (8 x 8)} 320 -220 0 0 0.25 0.25 {}
T {group switches} 620 -220 0 0 0.25 0.25 {}
T {decap} 860 -220 0 0 0.25 0.25 {}
T {decoders} 320 180 0 0 0.25 0.25 {}
N 0 -120 0 -30 {lab=vddq,n[114:1]}
N 0 30 0 120 {lab=n[114:1],vss}
N -60 0 -20 0 {lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=XR[114:0] L=1.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -120 0 1 {name=l1 lab=vddq,n[114:1]}
C {lab_pin.sym} 0 120 0 1 {name=l2 lab=n[114:1],vss}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=vss}
N 420 -120 420 -30 {lab=g[7:0]*8}
N 420 30 420 120 {lab=n[69:6]}
N 320 0 380 0 {lab=8*sl[7:0]}
C {sky130_fd_pr/nfet3_01v8.sym} 400 0 0 0 {name=MT[63:0] body=vss L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l4 lab=g[7:0]*8}
C {lab_pin.sym} 420 120 0 1 {name=l5 lab=n[69:6]}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=8*sl[7:0]}
N 720 -120 720 -30 {lab=vref}
N 720 30 720 120 {lab=g[7:0]}
N 620 0 680 0 {lab=sm[7:0]}
C {sky130_fd_pr/nfet3_01v8.sym} 700 0 0 0 {name=MG[7:0] body=vss L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l8 lab=g[7:0]}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=sm[7:0]}
N 720 -120 1100 -120 {lab=vref}
N 900 -120 900 -30 {lab=vref}
N 900 30 900 80 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1100 -120 0 1 {name=l12 lab=vref}
N 400 200 400 230 {lab=vdd}
N 400 370 400 400 {lab=vss}
N 260 300 320 300 {lab=code[2:0]}
N 480 300 540 300 {lab=sl[7:0]}
C {cells/vref_ladder_dec3.sym} 400 300 0 0 {name=XDL}
C {lab_pin.sym} 400 200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 400 400 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=l15 lab=code[2:0]}
C {lab_pin.sym} 540 300 0 1 {name=l16 lab=sl[7:0]}
N 900 200 900 230 {lab=vdd}
N 900 370 900 400 {lab=vss}
N 760 300 820 300 {lab=code[5:3]}
N 980 300 1040 300 {lab=sm[7:0]}
C {cells/vref_ladder_dec3.sym} 900 300 0 0 {name=XDM}
C {lab_pin.sym} 900 200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 900 400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l19 lab=code[5:3]}
C {lab_pin.sym} 1040 300 0 1 {name=l20 lab=sm[7:0]}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vddq}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=code[5:0]}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vref}
