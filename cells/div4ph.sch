v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4ph: divide-by-2 on both edges of the 1 GHz strobe clk: four 500 MHz phases one UI (500 ps) apart, self-correcting.
Sequence: ph0 rises on a clk rising edge, ph90 on the next falling edge, ph180 on the next rising, ph270 on the next falling.
Topology: four identical flip-flops (div4ph_ff) in two rails, A0 -> B0 (rail 0, q0 q1) and A1 -> B1 (rail 1, q2 q3), A on ck
 rising, B on ck falling (c = ckb): a 2-stage Johnson counter built dual-rail, rail 1 carrying the complements of rail 0.
 ph0..ph270 = q0..q3 through identical buffers (div4ph_obuf). Every phase comes through the same circuit with the same
 load: no phase is made by an extra inverter. Legal ring (q0 q1 q2 q3): 0011 -> 1001 -> 1100 -> 0110 -> 0011.
Self-correction: a plain dual-rail ring (each flip-flop's d = the previous q) keeps any pattern; with q1 = q3 it falls into
 0000 or 1111 and never leaves it (a runt clk pulse after a delay-code change or a static start puts it there). Here each
 flip-flop's d is its ring predecessor corrected by the other rail:
  A0.d = NAND(mc_B1, m_B0) = m_B1 + /m_B0      A1.d = NOR(mc_B0, m_B1) = m_B0 . /m_B1
  B0.d = NAND(mc_A0, m_A1) = m_A0 + /m_A1      B1.d = NOR(mc_A1, m_A0) = m_A1 . /m_A0
 While the rails disagree (legal) each d is exactly its predecessor (A0.d = m_B1 = q3, B0.d = m_A0 = q0, ...); when they
 agree (illegal) the NAND gives 1 and the NOR 0, so the next flip-flop pair takes opposite values: after one full clk
 rising edge the A pair is complementary, after the next falling edge the B pair too. Every one of the 16 states (and
 any mix that a runt pulse leaves, each flip-flop updating or not) is in the legal ring within one clk period (two edges),
 with no rstb: checked on the logic for all 16 states and 20000 random partial updates, and on the circuit by
 benches/div4ph_codestep.sp (see docs/notes/div4ph_clkbuf.md). Why this form: the asymmetry that breaks a stuck state has
 to be in the feedback (identical gates on all four inputs keep 0000/1111 closed), and one NAND and one NOR per pair is
 the smallest term that is exact in the legal ring, so the phases and their order are those of the plain ring.
 The gates read the masters (m, mc = INV(m) inside div4ph_ff), not the q outputs: a gate on q switches at the phase edge
 and its Miller charge delayed q0 and q3 against q1 and q2 (spacing error 6.6 ps at tt with the gates only as loads); the
 masters settle half a period before their slaves open. They read mc, not the master's mb: mb is kicked by the slave's
 old charge when TG2 opens (a gate on mb gave 2.5 ps of data-dependent spacing at tt, 10 ps at ss).
 The ring now runs master to master (A masters follow the B masters during ck low, B masters the A masters during ck
 high); each slave only holds and drives its phase, and is rewritten from its master every cycle.
Reset (rstb low; rst = INV(rstb)): the enable latch en is cleared at once, so y = NAND(clk, en) = 1, ck = 0, ckb = 1:
 A flip-flops hold in their slaves, B flip-flops in their masters. A0's s is forced high (q0 = 0), A1's s low (q2 = 1),
 B0's m low (q1 = 0), B1's m high (q3 = 1): reset state ph0 = 0, ph90 = 0, ph180 = 1, ph270 = 1. rstb is needed only to
 start the phases in a known order (ph0 on the first clk rising edge after a clean release); the ring no longer needs it.
Release: en is set only through MPE1/MPE2 (clk low and rst low), so after rstb rises the clock gate opens while clk is
 low and the first clk rising edge after the release makes ph0 rise. That order is known only for a release at least
 about 0.3 ns before a clk rising edge (or while clk is high: en then waits for the next low half). A release within
 about 0.3 ns before a rising edge leaves MPE1/MPE2 too little time: clk rises and cuts them off with en part-way
 between the rails, held there against the weak keeper (MKEn L 1.0, MKEp L 0.5) until the latch resolves one way. The
 clock gate then passes a late or runt ck/ckb edge that some flip-flops take and others not, or none, or all.
 What recovers it: the next clk low half sets en fully (MPE1/MPE2 conduct again while rst is low), and the ring's
 correction puts whatever state the runt left into the legal ring within one clk period (two edges), so the phases
 run with their spacings and order from then on; but the first ph0 may come one clk period late (ph180 rises first),
 a 180 degree ambiguity of the start. The receiver does not depend on it (the logic's word alignment searches every
 offset); a known start needs rstb released while clk is high or early in its low half.
Clock path: y = NAND(clk, en) (MG1n/MG2n 2.0 stacked, clk on the device at the output; MG1p/MG2p 2.05);
 ck = y through three inverters MIA (0.42/0.84), MIB (1.0/2.0), MIC (2.0/4.0); ckb = y through MID (1.0/2.0), an
 always-on transmission gate MTGn/MTGp (1.0/1.0, standing for one stage) and MIE2 (2.0/4.0); MIX1/MIX2 (0.42/0.84)
 cross-couple ck and ckb. ck and ckb each drive 16 gates of the flip-flops plus Cw_ck/Cw_ckb. The phase spacing error
 is set by the clock path's duty-cycle distortion (ph90 - ph0 - clk high time); the NAND's pull-up is the knob: 1.95 nulled
 it before the ck/ckb wire loads were added, which moved it by +2 ps at tt and ss; 2.05 brings it back.
Sizes (L = 0.15, nfet_01v8/pfet_01v8 standard Vt everywhere: the ring divides 1.2 GHz at ss with its spacings, lvt is not needed):
 flip-flop sizes in div4ph_ff; correction gates div4ph_nand (N 1.68 series / P 0.42 parallel) and div4ph_nor (N 0.42
 parallel / P 1.68 series): 0.84 um effective each way with both inputs switching together, 2.1 um of gate on each
 input, so the NAND- and the NOR-fed flip-flops get equal data edges and each master sees an equal load (with N 0.84 /
 P 0.84 NAND and N 0.42 / P 1.26 NOR the NOR-fed masters settled late at ss). Enable latch: MPE1/MPE2 1.26 (set en against
 the keeper), MNE1 0.42, MIE 0.42/0.84, keeper MKEn 0.42/L 1.0 and MKEp 0.42/L 0.5. MIR 0.42/0.84.
Wire loads (estimates, 0.15 fF/um of metal; the cell as one row of the four flip-flops with the rail pairs side by side):
 Cw_ck, Cw_ckb 6 fF: the clock spines from the drivers along the four flip-flops, about 40 um each.
 Cw_y 1.5 fF: NAND output to the ck and ckb driver chains, about 10 um.
 Cw_q0..Cw_q3 1.5 fF: each flip-flop's q to its output buffer, about 10 um.
 Cw_m*, Cw_mc* 0.75 fF: each master's m and mc to the correction gate beside it, about 5 um (the gates of a pair sit
  between the pair's two flip-flops).
 Cw_da*, Cw_db* 2.25 fF: each correction gate's output across the row to the flip-flop it feeds, about 15 um.
 Cw_rst, Cw_rstb 6 fF: the reset lines to the reset devices and the enable latch, about 40 um each (static in use).
Input capacitance (switching charge / vdd at tt, before the wire loads): clk 6.6 fF; rstb about 6 fF plus Cw_rstb.
Figures: docs/notes/div4ph_clkbuf.md (benches/div4ph.sp and benches/div4ph_codestep.sp at tt, ss, ff).} -2150 -2650 0 0 0.3 0.3 {}
L 4 -2170 -2670 -960 -2670 {}
L 4 -960 -2670 -960 -1460 {}
L 4 -960 -1460 -2170 -1460 {}
L 4 -2170 -1460 -2170 -2670 {}
T {clock gate y = NAND(clk, en) and the ck driver chain} -2000 -770 0 0 0.25 0.25 {}
T {ckb driver chain (MTGn/MTGp: an always-on transmission gate standing for one stage); MIX1/MIX2 cross-couple ck and ckb} -2000 -1290 0 0 0.25 0.25 {}
T {reset inverter and enable latch (en set by MPE1/MPE2 while clk and rst are low, cleared by MNE1; keeper MIE/MKE)} -2100 270 0 0 0.25 0.25 {}
C {iopin.sym} -2150 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2150 -1370 0 0 {name=p2 lab=vss}
C {ipin.sym} -2100 -500 0 0 {name=p3 lab=clk}
C {ipin.sym} -2150 0 0 0 {name=p4 lab=rstb}
C {opin.sym} 1360 -200 0 0 {name=p5 lab=ph0}
C {opin.sym} 1360 0 0 0 {name=p6 lab=ph90}
C {opin.sym} 1360 200 0 0 {name=p7 lab=ph180}
C {opin.sym} 1360 400 0 0 {name=p8 lab=ph270}
N -2000 -720 -600 -720 {lab=vdd}
N -2000 -280 -600 -280 {lab=vss}
C {lab_pin.sym} -2000 -720 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -2000 -280 0 0 {name=l2 lab=vss}
N -2000 -1220 -100 -1220 {lab=vdd}
N -2000 -780 -100 -780 {lab=vss}
C {lab_pin.sym} -2000 -1220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -2000 -780 0 0 {name=l4 lab=vss}
N -2100 -220 -1050 -220 {lab=vdd}
N -2100 220 -1050 220 {lab=vss}
C {lab_pin.sym} -2100 -220 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -2100 220 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -1900 -580 0 0 {name=MG1p W=2.05 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} -1700 -580 0 0 {name=MG2p W=2.05 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1900 -420 0 0 {name=MG1n W=2 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -1900 -340 0 0 {name=MG2n W=2 L=0.15 body=vss}
N -1880 -720 -1880 -610 {lab=vdd}
N -1680 -720 -1680 -610 {lab=vdd}
N -1880 -550 -1880 -500 {lab=y}
N -1880 -500 -1880 -450 {lab=y}
N -1680 -550 -1680 -500 {lab=y}
N -1880 -500 -1680 -500 {lab=y}
N -1680 -500 -1620 -500 {lab=y}
C {lab_wire.sym} -1620 -500 0 0 {name=l6 lab=y}
N -1620 -500 -1560 -500 {lab=y}
N -1560 -500 -1420 -500 {lab=y}
N -1880 -390 -1880 -370 {lab=ny}
N -1880 -310 -1880 -280 {lab=vss}
N -2100 -500 -1920 -500 {lab=clk}
N -1920 -580 -1920 -500 {lab=clk}
N -1920 -500 -1920 -420 {lab=clk}
C {lab_pin.sym} -1720 -580 0 0 {name=l8 lab=en}
C {lab_pin.sym} -1920 -340 0 0 {name=l9 lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -580 0 0 {name=MIAp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -420 0 0 {name=MIAn W=0.42 L=0.15 body=vss}
N -1380 -720 -1380 -610 {lab=vdd}
N -1380 -390 -1380 -280 {lab=vss}
N -1420 -580 -1420 -500 {lab=y}
N -1420 -500 -1420 -420 {lab=y}
N -1380 -550 -1380 -500 {lab=ca}
N -1380 -500 -1380 -450 {lab=ca}
N -1380 -500 -1220 -500 {lab=ca}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -580 0 0 {name=MIBp W=2 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 -420 0 0 {name=MIBn W=1 L=0.15 body=vss}
N -1180 -720 -1180 -610 {lab=vdd}
N -1180 -390 -1180 -280 {lab=vss}
N -1220 -580 -1220 -500 {lab=ca}
N -1220 -500 -1220 -420 {lab=ca}
N -1180 -550 -1180 -500 {lab=cb2}
N -1180 -500 -1180 -450 {lab=cb2}
N -1180 -500 -1020 -500 {lab=cb2}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -580 0 0 {name=MICp W=4 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -420 0 0 {name=MICn W=2 L=0.15 body=vss}
N -980 -720 -980 -610 {lab=vdd}
N -980 -390 -980 -280 {lab=vss}
N -1020 -580 -1020 -500 {lab=cb2}
N -1020 -500 -1020 -420 {lab=cb2}
N -980 -550 -980 -500 {lab=ck}
N -980 -500 -980 -450 {lab=ck}
N -980 -500 -700 -500 {lab=ck}
C {lab_pin.sym} -700 -500 0 1 {name=l13 lab=ck}
N -1560 -500 -1560 -1000 {lab=y}
N -1560 -1000 -1420 -1000 {lab=y}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -1080 0 0 {name=MIDp W=2 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -920 0 0 {name=MIDn W=1 L=0.15 body=vss}
N -1380 -1220 -1380 -1110 {lab=vdd}
N -1380 -890 -1380 -780 {lab=vss}
N -1420 -1080 -1420 -1000 {lab=y}
N -1420 -1000 -1420 -920 {lab=y}
N -1380 -1050 -1380 -1000 {lab=cd}
N -1380 -1000 -1380 -950 {lab=cd}
N -1380 -1000 -1230 -1000 {lab=cd}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 -1100 1 0 {name=MTGn W=1 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -900 3 0 {name=MTGp W=1 L=0.15 body=vdd}
N -1200 -1120 -1200 -1160 {lab=vdd}
C {lab_pin.sym} -1200 -1160 0 1 {name=l16 lab=vdd}
N -1200 -880 -1200 -840 {lab=vss}
C {lab_pin.sym} -1200 -840 0 1 {name=l17 lab=vss}
N -1230 -1080 -1230 -1000 {lab=cd}
N -1230 -1000 -1230 -920 {lab=cd}
N -1170 -1080 -1170 -1000 {lab=ce}
N -1170 -1000 -1170 -920 {lab=ce}
N -1170 -1000 -1020 -1000 {lab=ce}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -1080 0 0 {name=MIE2p W=4 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 -920 0 0 {name=MIE2n W=2 L=0.15 body=vss}
N -980 -1220 -980 -1110 {lab=vdd}
N -980 -890 -980 -780 {lab=vss}
N -1020 -1080 -1020 -1000 {lab=ce}
N -1020 -1000 -1020 -920 {lab=ce}
N -980 -1050 -980 -1000 {lab=ckb}
N -980 -1000 -980 -950 {lab=ckb}
N -980 -1000 -700 -1000 {lab=ckb}
C {lab_pin.sym} -700 -1000 0 1 {name=l20 lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} -500 -1080 0 0 {name=MIX1p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -500 -920 0 0 {name=MIX1n W=0.42 L=0.15 body=vss}
N -480 -1220 -480 -1110 {lab=vdd}
N -480 -890 -480 -780 {lab=vss}
N -520 -1080 -520 -1000 {lab=ck}
N -520 -1000 -520 -920 {lab=ck}
N -560 -1000 -520 -1000 {lab=ck}
C {lab_pin.sym} -560 -1000 0 0 {name=l23 lab=ck}
N -480 -1050 -480 -1000 {lab=ckb}
N -480 -1000 -480 -950 {lab=ckb}
N -480 -1000 -420 -1000 {lab=ckb}
C {lab_pin.sym} -420 -1000 0 1 {name=l24 lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} -250 -1080 0 0 {name=MIX2p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -250 -920 0 0 {name=MIX2n W=0.42 L=0.15 body=vss}
N -230 -1220 -230 -1110 {lab=vdd}
N -230 -890 -230 -780 {lab=vss}
N -270 -1080 -270 -1000 {lab=ckb}
N -270 -1000 -270 -920 {lab=ckb}
N -310 -1000 -270 -1000 {lab=ckb}
C {lab_pin.sym} -310 -1000 0 0 {name=l27 lab=ckb}
N -230 -1050 -230 -1000 {lab=ck}
N -230 -1000 -230 -950 {lab=ck}
N -230 -1000 -170 -1000 {lab=ck}
C {lab_pin.sym} -170 -1000 0 1 {name=l28 lab=ck}
C {sky130_fd_pr/pfet3_01v8.sym} -2000 -80 0 0 {name=MIRp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -2000 80 0 0 {name=MIRn W=0.42 L=0.15 body=vss}
N -1980 -220 -1980 -110 {lab=vdd}
N -1980 110 -1980 220 {lab=vss}
N -2150 0 -2020 0 {lab=rstb}
N -2020 -80 -2020 0 {lab=rstb}
N -2020 0 -2020 80 {lab=rstb}
N -1980 -50 -1980 0 {lab=rst}
N -1980 0 -1980 50 {lab=rst}
N -1980 0 -1880 0 {lab=rst}
C {lab_wire.sym} -1880 0 0 0 {name=l31 lab=rst}
N -1880 0 -1760 0 {lab=rst}
N -1760 -80 -1760 0 {lab=rst}
N -1760 0 -1760 80 {lab=rst}
N -1760 -80 -1720 -80 {lab=rst}
N -1760 80 -1720 80 {lab=rst}
C {sky130_fd_pr/pfet3_01v8.sym} -1700 -160 0 0 {name=MPE1 W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} -1700 -80 0 0 {name=MPE2 W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1700 80 0 0 {name=MNE1 W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -1720 -160 0 0 {name=l33 lab=clk}
N -1680 -220 -1680 -190 {lab=vdd}
N -1680 -130 -1680 -110 {lab=x1}
N -1680 110 -1680 220 {lab=vss}
N -1680 -50 -1680 0 {lab=en}
N -1680 0 -1680 50 {lab=en}
N -1680 0 -1600 0 {lab=en}
C {lab_wire.sym} -1600 0 0 0 {name=l37 lab=en}
N -1600 0 -1520 0 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} -1500 -80 0 0 {name=MIEp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1500 80 0 0 {name=MIEn W=0.42 L=0.15 body=vss}
N -1480 -220 -1480 -110 {lab=vdd}
N -1480 110 -1480 220 {lab=vss}
N -1520 -80 -1520 0 {lab=en}
N -1520 0 -1520 80 {lab=en}
N -1480 -50 -1480 0 {lab=enb}
N -1480 0 -1480 50 {lab=enb}
N -1480 0 -1400 0 {lab=enb}
C {lab_pin.sym} -1400 0 0 1 {name=l40 lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -80 0 0 {name=MKEp W=0.42 L=0.5 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 80 0 0 {name=MKEn W=0.42 L=1 body=vss}
N -1180 -220 -1180 -110 {lab=vdd}
N -1180 110 -1180 220 {lab=vss}
N -1220 -80 -1220 0 {lab=enb}
N -1220 0 -1220 80 {lab=enb}
N -1260 0 -1220 0 {lab=enb}
C {lab_pin.sym} -1260 0 0 0 {name=l44 lab=enb}
N -1180 -50 -1180 0 {lab=en}
N -1180 0 -1180 50 {lab=en}
N -1180 0 -1120 0 {lab=en}
C {lab_pin.sym} -1120 0 0 1 {name=l43 lab=en}
C {cells/div4ph_nand.sym} -220 -60 0 0 {name=xCA0}
C {lab_pin.sym} -220 -120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -220 0 0 1 {name=l48 lab=vss}
N -150 -60 -125 -60 {lab=da0}
N -125 -60 -100 -60 {lab=da0}
C {lab_wire.sym} -125 -60 0 0 {name=l49 lab=da0}
C {cells/div4ph_ff.sym} 0 0 0 0 {name=xA0}
C {lab_pin.sym} 0 -120 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 0 120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -100 -40 0 0 {name=l52 lab=ck}
C {lab_pin.sym} -100 -20 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} -100 20 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l57 lab=rstb}
C {cells/div4ph_nand.sym} 480 -60 0 0 {name=xCB0}
C {lab_pin.sym} 480 -120 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 480 0 0 1 {name=l64 lab=vss}
N 550 -60 575 -60 {lab=db0}
N 575 -60 600 -60 {lab=db0}
C {lab_wire.sym} 575 -60 0 0 {name=l65 lab=db0}
C {cells/div4ph_ff.sym} 700 0 0 0 {name=xB0}
C {lab_pin.sym} 700 -120 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 700 120 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 600 -40 0 0 {name=l68 lab=ckb}
C {lab_pin.sym} 600 -20 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 600 20 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 600 40 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 600 80 0 0 {name=l73 lab=vdd}
C {cells/div4ph_nor.sym} -220 340 0 0 {name=xCA1}
C {lab_pin.sym} -220 280 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -220 400 0 1 {name=l80 lab=vss}
N -150 340 -125 340 {lab=da1}
N -125 340 -100 340 {lab=da1}
C {lab_wire.sym} -125 340 0 0 {name=l81 lab=da1}
C {cells/div4ph_ff.sym} 0 400 0 0 {name=xA1}
C {lab_pin.sym} 0 280 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -100 360 0 0 {name=l84 lab=ck}
C {lab_pin.sym} -100 380 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} -100 420 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -100 440 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -100 460 0 0 {name=l88 lab=rst}
C {lab_pin.sym} -100 480 0 0 {name=l89 lab=vdd}
C {cells/div4ph_nor.sym} 480 340 0 0 {name=xCB1}
C {lab_pin.sym} 480 280 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 480 400 0 1 {name=l96 lab=vss}
N 550 340 575 340 {lab=db1}
N 575 340 600 340 {lab=db1}
C {lab_wire.sym} 575 340 0 0 {name=l97 lab=db1}
C {cells/div4ph_ff.sym} 700 400 0 0 {name=xB1}
C {lab_pin.sym} 700 280 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 700 520 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 600 360 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 600 380 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 600 420 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 600 440 0 0 {name=l103 lab=rstb}
C {lab_pin.sym} 600 460 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 600 480 0 0 {name=l105 lab=vdd}
C {cells/div4ph_obuf.sym} 1200 -200 0 0 {name=xO0}
C {lab_pin.sym} 1200 -260 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1200 -140 0 1 {name=l111 lab=vss}
N 1280 -200 1360 -200 {lab=ph0}
C {cells/div4ph_obuf.sym} 1200 0 0 0 {name=xO1}
C {lab_pin.sym} 1200 -60 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1200 60 0 1 {name=l114 lab=vss}
N 1280 0 1360 0 {lab=ph90}
C {cells/div4ph_obuf.sym} 1200 200 0 0 {name=xO2}
C {lab_pin.sym} 1200 140 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1200 260 0 1 {name=l117 lab=vss}
N 1280 200 1360 200 {lab=ph180}
C {cells/div4ph_obuf.sym} 1200 400 0 0 {name=xO3}
C {lab_pin.sym} 1200 340 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1200 460 0 1 {name=l120 lab=vss}
N 1280 400 1360 400 {lab=ph270}
T {wire loads (estimates, see the comment)} -1900 700 0 0 0.3 0.3 {}
C {capa.sym} -1900 800 0 0 {name=Cw_ck m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} -1900 770 0 1 {name=l121 lab=ck}
C {lab_pin.sym} -1900 830 0 1 {name=l122 lab=vss}
C {capa.sym} -1800 800 0 0 {name=Cw_ckb m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} -1800 770 0 1 {name=l123 lab=ckb}
C {lab_pin.sym} -1800 830 0 1 {name=l124 lab=vss}
C {capa.sym} -1700 800 0 0 {name=Cw_y m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} -1700 770 0 1 {name=l125 lab=y}
C {lab_pin.sym} -1700 830 0 1 {name=l126 lab=vss}
C {capa.sym} -1600 800 0 0 {name=Cw_rst m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} -1600 770 0 1 {name=l127 lab=rst}
C {lab_pin.sym} -1600 830 0 1 {name=l128 lab=vss}
C {capa.sym} -1500 800 0 0 {name=Cw_rstb m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} -1500 770 0 1 {name=l129 lab=rstb}
C {lab_pin.sym} -1500 830 0 1 {name=l130 lab=vss}
C {capa.sym} -1400 800 0 0 {name=Cw_q0 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} -1400 770 0 1 {name=l131 lab=q0}
C {lab_pin.sym} -1400 830 0 1 {name=l132 lab=vss}
C {capa.sym} -1300 800 0 0 {name=Cw_q1 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} -1300 770 0 1 {name=l133 lab=q1}
C {lab_pin.sym} -1300 830 0 1 {name=l134 lab=vss}
C {capa.sym} -1200 800 0 0 {name=Cw_q2 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} -1200 770 0 1 {name=l135 lab=q2}
C {lab_pin.sym} -1200 830 0 1 {name=l136 lab=vss}
C {capa.sym} -1100 800 0 0 {name=Cw_q3 m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} -1100 770 0 1 {name=l137 lab=q3}
C {lab_pin.sym} -1100 830 0 1 {name=l138 lab=vss}
C {capa.sym} -1000 800 0 0 {name=Cw_mA0 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -1000 770 0 1 {name=l139 lab=mA0}
C {lab_pin.sym} -1000 830 0 1 {name=l140 lab=vss}
C {capa.sym} -900 800 0 0 {name=Cw_mcA0 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -900 770 0 1 {name=l141 lab=mcA0}
C {lab_pin.sym} -900 830 0 1 {name=l142 lab=vss}
C {capa.sym} -800 800 0 0 {name=Cw_mB0 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -800 770 0 1 {name=l143 lab=mB0}
C {lab_pin.sym} -800 830 0 1 {name=l144 lab=vss}
C {capa.sym} -700 800 0 0 {name=Cw_mcB0 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -700 770 0 1 {name=l145 lab=mcB0}
C {lab_pin.sym} -700 830 0 1 {name=l146 lab=vss}
C {capa.sym} -600 800 0 0 {name=Cw_mA1 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -600 770 0 1 {name=l147 lab=mA1}
C {lab_pin.sym} -600 830 0 1 {name=l148 lab=vss}
C {capa.sym} -500 800 0 0 {name=Cw_mcA1 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -500 770 0 1 {name=l149 lab=mcA1}
C {lab_pin.sym} -500 830 0 1 {name=l150 lab=vss}
C {capa.sym} -400 800 0 0 {name=Cw_mB1 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -400 770 0 1 {name=l151 lab=mB1}
C {lab_pin.sym} -400 830 0 1 {name=l152 lab=vss}
C {capa.sym} -300 800 0 0 {name=Cw_mcB1 m=1 value=0.75f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 770 0 1 {name=l153 lab=mcB1}
C {lab_pin.sym} -300 830 0 1 {name=l154 lab=vss}
C {capa.sym} -200 800 0 0 {name=Cw_da0 m=1 value=2.25f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 770 0 1 {name=l155 lab=da0}
C {lab_pin.sym} -200 830 0 1 {name=l156 lab=vss}
C {capa.sym} -100 800 0 0 {name=Cw_da1 m=1 value=2.25f footprint=1206 device="wire load"}
C {lab_pin.sym} -100 770 0 1 {name=l157 lab=da1}
C {lab_pin.sym} -100 830 0 1 {name=l158 lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw_db0 m=1 value=2.25f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 1 {name=l159 lab=db0}
C {lab_pin.sym} 0 830 0 1 {name=l160 lab=vss}
C {capa.sym} 100 800 0 0 {name=Cw_db1 m=1 value=2.25f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 770 0 1 {name=l161 lab=db1}
C {lab_pin.sym} 100 830 0 1 {name=l162 lab=vss}
T {ring: rail 0 (A0 -> B0) above, rail 1 (A1 -> B1) below; each master's m and mc to the correction gates of the next pair, the B masters' back to the A gates} -380 -330 0 0 0.25 0.25 {}
N 100 -20 130 -20 {lab=mA0}
C {lab_wire.sym} 130 -20 0 0 {name=lw1 lab=mA0}
N 130 -20 160 -20 {lab=mA0}
N 160 -20 160 350 {lab=mA0}
N 160 350 240 350 {lab=mA0}
N 240 350 410 350 {lab=mA0}
N 100 0 240 0 {lab=mcA0}
C {lab_wire.sym} 240 0 0 0 {name=lw2 lab=mcA0}
N 240 0 360 0 {lab=mcA0}
N 360 0 360 -70 {lab=mcA0}
N 360 -70 410 -70 {lab=mcA0}
N 100 380 240 380 {lab=mA1}
C {lab_wire.sym} 240 380 0 0 {name=lw3 lab=mA1}
N 240 380 320 380 {lab=mA1}
N 320 380 320 -50 {lab=mA1}
N 320 -50 410 -50 {lab=mA1}
N 100 400 240 400 {lab=mcA1}
C {lab_wire.sym} 240 400 0 0 {name=lw4 lab=mcA1}
N 240 400 380 400 {lab=mcA1}
N 380 400 380 330 {lab=mcA1}
N 380 330 410 330 {lab=mcA1}
N 800 -20 880 -20 {lab=mB0}
N 880 -20 880 -200 {lab=mB0}
N 880 -200 -100 -200 {lab=mB0}
C {lab_wire.sym} -100 -200 0 0 {name=lw5 lab=mB0}
N -100 -200 -340 -200 {lab=mB0}
N -340 -200 -340 -50 {lab=mB0}
N -340 -50 -290 -50 {lab=mB0}
N 800 400 920 400 {lab=mcB1}
N 920 400 920 -240 {lab=mcB1}
N 920 -240 -100 -240 {lab=mcB1}
C {lab_wire.sym} -100 -240 0 0 {name=lw6 lab=mcB1}
N -100 -240 -380 -240 {lab=mcB1}
N -380 -240 -380 -70 {lab=mcB1}
N -380 -70 -290 -70 {lab=mcB1}
N 800 0 860 0 {lab=mcB0}
N 860 0 860 600 {lab=mcB0}
N 860 600 -100 600 {lab=mcB0}
C {lab_wire.sym} -100 600 0 0 {name=lw7 lab=mcB0}
N -100 600 -340 600 {lab=mcB0}
N -340 600 -340 330 {lab=mcB0}
N -340 330 -290 330 {lab=mcB0}
N 800 380 840 380 {lab=mB1}
N 840 380 840 640 {lab=mB1}
N 840 640 -100 640 {lab=mB1}
C {lab_wire.sym} -100 640 0 0 {name=lw8 lab=mB1}
N -100 640 -380 640 {lab=mB1}
N -380 640 -380 350 {lab=mB1}
N -380 350 -290 350 {lab=mB1}
N 100 -60 120 -60 {lab=q0}
N 120 -60 120 -160 {lab=q0}
N 120 -160 500 -160 {lab=q0}
C {lab_wire.sym} 500 -160 0 0 {name=lw9 lab=q0}
N 500 -160 1000 -160 {lab=q0}
N 1000 -160 1000 -200 {lab=q0}
N 1000 -200 1120 -200 {lab=q0}
N 800 -60 960 -60 {lab=q1}
C {lab_wire.sym} 960 -60 0 0 {name=lw10 lab=q1}
N 960 -60 1040 -60 {lab=q1}
N 1040 -60 1040 0 {lab=q1}
N 1040 0 1120 0 {lab=q1}
N 100 340 120 340 {lab=q2}
N 120 340 120 240 {lab=q2}
N 120 240 500 240 {lab=q2}
C {lab_wire.sym} 500 240 0 0 {name=lw11 lab=q2}
N 500 240 1000 240 {lab=q2}
N 1000 240 1000 200 {lab=q2}
N 1000 200 1120 200 {lab=q2}
N 800 340 960 340 {lab=q3}
C {lab_wire.sym} 960 340 0 0 {name=lw12 lab=q3}
N 960 340 1040 340 {lab=q3}
N 1040 340 1040 400 {lab=q3}
N 1040 400 1120 400 {lab=q3}
