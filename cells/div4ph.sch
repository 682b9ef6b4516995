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
 start the phases in a known order (ph0 on the first clk rising edge after the release); the ring no longer needs it.
Release: en is set only through MPE1/MPE2 (clk low and rst low), so after rstb rises the clock gate opens while clk is
 low and the first clk rising edge after the release makes ph0 rise (a release less than about 0.3 ns before a clk rising
 edge is taken on the next one).
Clock path: y = NAND(clk, en) (MG1n/MG2n 2.0 stacked, clk on the device at the output; MG1p/MG2p 2.05);
 ck = y through three inverters MIA (0.42/0.84), MIB (1.0/2.0), MIC (2.0/4.0); ckb = y through MID (1.0/2.0), an
 always-on transmission gate MTGn/MTGp (1.0/1.0, standing for one stage) and MIE2 (2.0/4.0); MIX1/MIX2 (0.42/0.84)
 cross-couple ck and ckb. ck and ckb each drive 16 gates of the flip-flops plus Cw_ck/Cw_ckb. The phase spacing error
 is set by the clock path's duty-cycle distortion (ph90 - ph0 - clk high time); the NAND's pull-up is the knob: 1.95 nulled
 it before the ck/ckb wire loads were added, which moved it by +2 ps at tt and ss; 2.05 brings it back.
Sizes (L = 0.15, nfet_01v8/pfet_01v8 standard Vt everywhere: the ring divides 1.2 GHz at ss, lvt is not needed):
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
Figures: docs/notes/div4ph_clkbuf.md (benches/div4ph.sp and benches/div4ph_codestep.sp at tt, ss, ff).} -1950 -2500 0 0 0.3 0.3 {}
C {iopin.sym} -1950 -2580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1950 -2550 0 0 {name=p2 lab=vss}
C {ipin.sym} -1900 -530 0 0 {name=p3 lab=clk}
C {ipin.sym} -1950 -150 0 0 {name=p4 lab=rstb}
C {opin.sym} 1360 -200 0 0 {name=p5 lab=ph0}
C {opin.sym} 1360 0 0 0 {name=p6 lab=ph90}
C {opin.sym} 1360 200 0 0 {name=p7 lab=ph180}
C {opin.sym} 1360 400 0 0 {name=p8 lab=ph270}
C {sky130_fd_pr/pfet3_01v8.sym} -1700 -600 0 0 {name=MG1p W=2.05 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} -1600 -600 0 0 {name=MG2p W=2.05 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1700 -460 0 0 {name=MG1n W=2 L=0.15 body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -1700 -380 0 0 {name=MG2n W=2 L=0.15 body=vss}
C {lab_pin.sym} -1680 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1580 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -1620 -600 0 0 {name=l3 lab=en}
C {lab_pin.sym} -1720 -380 0 0 {name=l4 lab=en}
C {lab_pin.sym} -1680 -350 0 1 {name=l5 lab=vss}
N -1680 -570 -1680 -530 {lab=y}
N -1680 -530 -1680 -490 {lab=y}
N -1580 -570 -1580 -530 {lab=y}
N -1680 -530 -1580 -530 {lab=y}
N -1580 -530 -1500 -530 {lab=y}
N -1500 -530 -1420 -530 {lab=y}
C {lab_pin.sym} -1500 -530 0 1 {name=l6 lab=y}
N -1680 -430 -1680 -410 {lab=ny}
N -1900 -530 -1720 -530 {lab=clk}
N -1720 -600 -1720 -530 {lab=clk}
N -1720 -530 -1720 -460 {lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -590 0 0 {name=MIAp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -470 0 0 {name=MIAn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -1380 -620 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -1380 -440 0 1 {name=l8 lab=vss}
N -1420 -590 -1420 -530 {lab=y}
N -1420 -530 -1420 -470 {lab=y}
N -1380 -560 -1380 -530 {lab=ca}
N -1380 -530 -1380 -500 {lab=ca}
N -1380 -530 -1320 -530 {lab=ca}
C {sky130_fd_pr/pfet3_01v8.sym} -1300 -590 0 0 {name=MIBp W=2 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1300 -470 0 0 {name=MIBn W=1 L=0.15 body=vss}
C {lab_pin.sym} -1280 -620 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -1280 -440 0 1 {name=l10 lab=vss}
N -1320 -590 -1320 -530 {lab=ca}
N -1320 -530 -1320 -470 {lab=ca}
N -1280 -560 -1280 -530 {lab=cb2}
N -1280 -530 -1280 -500 {lab=cb2}
N -1280 -530 -1220 -530 {lab=cb2}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -590 0 0 {name=MICp W=4 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 -470 0 0 {name=MICn W=2 L=0.15 body=vss}
C {lab_pin.sym} -1180 -620 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -1180 -440 0 1 {name=l12 lab=vss}
N -1220 -590 -1220 -530 {lab=cb2}
N -1220 -530 -1220 -470 {lab=cb2}
N -1180 -560 -1180 -530 {lab=ck}
N -1180 -530 -1180 -500 {lab=ck}
N -1180 -530 -1000 -530 {lab=ck}
C {lab_pin.sym} -1000 -530 0 1 {name=l13 lab=ck}
N -1500 -530 -1500 -800 {lab=y}
N -1500 -800 -1420 -800 {lab=y}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -860 0 0 {name=MIDp W=2 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -740 0 0 {name=MIDn W=1 L=0.15 body=vss}
C {lab_pin.sym} -1380 -890 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -1380 -710 0 1 {name=l15 lab=vss}
N -1420 -860 -1420 -800 {lab=y}
N -1420 -800 -1420 -740 {lab=y}
N -1380 -830 -1380 -800 {lab=cd}
N -1380 -800 -1380 -770 {lab=cd}
N -1380 -800 -1330 -800 {lab=cd}
C {sky130_fd_pr/nfet3_01v8.sym} -1290 -800 0 0 {name=MTGn W=1 L=0.15 body=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -1230 -800 2 0 {name=MTGp W=1 L=0.15 body=vdd}
C {lab_pin.sym} -1310 -800 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -1210 -800 0 1 {name=l17 lab=vss}
N -1270 -830 -1260 -830 {lab=ce}
N -1260 -830 -1250 -830 {lab=ce}
N -1270 -770 -1260 -770 {lab=cd}
N -1260 -770 -1250 -770 {lab=cd}
N -1330 -800 -1330 -750 {lab=cd}
N -1330 -750 -1260 -750 {lab=cd}
N -1260 -750 -1260 -770 {lab=cd}
N -1260 -830 -1260 -860 {lab=ce}
N -1260 -860 -1120 -860 {lab=ce}
C {sky130_fd_pr/pfet3_01v8.sym} -1100 -920 0 0 {name=MIE2p W=4 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1100 -800 0 0 {name=MIE2n W=2 L=0.15 body=vss}
C {lab_pin.sym} -1080 -950 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -1080 -770 0 1 {name=l19 lab=vss}
N -1120 -920 -1120 -860 {lab=ce}
N -1120 -860 -1120 -800 {lab=ce}
N -1080 -890 -1080 -860 {lab=ckb}
N -1080 -860 -1080 -830 {lab=ckb}
N -1080 -860 -1000 -860 {lab=ckb}
C {lab_pin.sym} -1000 -860 0 1 {name=l20 lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} -850 -760 0 0 {name=MIX1p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -850 -640 0 0 {name=MIX1n W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -830 -790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -830 -610 0 1 {name=l22 lab=vss}
N -870 -760 -870 -700 {lab=ck}
N -870 -700 -870 -640 {lab=ck}
N -830 -730 -830 -700 {lab=ckb}
N -830 -700 -830 -670 {lab=ckb}
C {lab_pin.sym} -870 -700 0 0 {name=l23 lab=ck}
C {lab_pin.sym} -830 -700 0 1 {name=l24 lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} -700 -760 0 0 {name=MIX2p W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -700 -640 0 0 {name=MIX2n W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -680 -790 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -680 -610 0 1 {name=l26 lab=vss}
N -720 -760 -720 -700 {lab=ckb}
N -720 -700 -720 -640 {lab=ckb}
N -680 -730 -680 -700 {lab=ck}
N -680 -700 -680 -670 {lab=ck}
C {lab_pin.sym} -720 -700 0 0 {name=l27 lab=ckb}
C {lab_pin.sym} -680 -700 0 1 {name=l28 lab=ck}
N -1950 -150 -1870 -150 {lab=rstb}
C {sky130_fd_pr/pfet3_01v8.sym} -1850 -210 0 0 {name=MIRp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1850 -90 0 0 {name=MIRn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -1830 -240 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -1830 -60 0 1 {name=l30 lab=vss}
N -1870 -210 -1870 -150 {lab=rstb}
N -1870 -150 -1870 -90 {lab=rstb}
N -1830 -180 -1830 -150 {lab=rst}
N -1830 -150 -1830 -120 {lab=rst}
N -1830 -150 -1760 -150 {lab=rst}
C {lab_pin.sym} -1760 -150 0 1 {name=l31 lab=rst}
C {sky130_fd_pr/pfet3_01v8.sym} -1600 -240 0 0 {name=MPE1 W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} -1600 -160 0 0 {name=MPE2 W=1.26 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1600 -60 0 0 {name=MNE1 W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -1580 -270 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -1620 -240 0 0 {name=l33 lab=clk}
C {lab_pin.sym} -1620 -160 0 0 {name=l34 lab=rst}
C {lab_pin.sym} -1620 -60 0 0 {name=l35 lab=rst}
C {lab_pin.sym} -1580 -30 0 1 {name=l36 lab=vss}
N -1580 -210 -1580 -190 {lab=x1}
N -1580 -130 -1580 -110 {lab=en}
N -1580 -110 -1580 -90 {lab=en}
N -1580 -110 -1540 -110 {lab=en}
N -1540 -110 -1500 -110 {lab=en}
C {lab_pin.sym} -1540 -110 0 1 {name=l37 lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} -1480 -170 0 0 {name=MIEp W=0.84 L=0.15 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1480 -50 0 0 {name=MIEn W=0.42 L=0.15 body=vss}
C {lab_pin.sym} -1460 -200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -1460 -20 0 1 {name=l39 lab=vss}
N -1500 -170 -1500 -110 {lab=en}
N -1500 -110 -1500 -50 {lab=en}
N -1460 -140 -1460 -110 {lab=enb}
N -1460 -110 -1460 -80 {lab=enb}
N -1460 -110 -1420 -110 {lab=enb}
C {lab_pin.sym} -1420 -110 0 1 {name=l40 lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 -170 0 1 {name=MKEp W=0.42 L=0.5 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 -50 0 1 {name=MKEn W=0.42 L=1 body=vss}
C {lab_pin.sym} -1220 -200 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -1220 -20 0 0 {name=l42 lab=vss}
N -1220 -140 -1220 -110 {lab=en}
N -1220 -110 -1220 -80 {lab=en}
C {lab_pin.sym} -1220 -110 0 0 {name=l43 lab=en}
N -1180 -170 -1180 -110 {lab=enb}
N -1180 -110 -1180 -50 {lab=enb}
C {lab_pin.sym} -1180 -110 0 1 {name=l44 lab=enb}
C {cells/div4ph_nand.sym} -220 -60 0 0 {name=xCA0}
C {lab_pin.sym} -290 -70 0 0 {name=l45 lab=mcB1}
C {lab_pin.sym} -290 -50 0 0 {name=l46 lab=mB0}
C {lab_pin.sym} -220 -120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -220 0 0 1 {name=l48 lab=vss}
N -150 -60 -125 -60 {lab=da0}
N -125 -60 -100 -60 {lab=da0}
C {lab_pin.sym} -125 -60 0 1 {name=l49 lab=da0}
C {cells/div4ph_ff.sym} 0 0 0 0 {name=xA0}
C {lab_pin.sym} 0 -120 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 0 120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -100 -40 0 0 {name=l52 lab=ck}
C {lab_pin.sym} -100 -20 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} -100 20 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l57 lab=rstb}
C {lab_pin.sym} 100 -60 0 1 {name=l58 lab=q0}
C {lab_pin.sym} 100 -20 0 1 {name=l59 lab=mA0}
C {lab_pin.sym} 100 0 0 1 {name=l60 lab=mcA0}
C {cells/div4ph_nand.sym} 480 -60 0 0 {name=xCB0}
C {lab_pin.sym} 410 -70 0 0 {name=l61 lab=mcA0}
C {lab_pin.sym} 410 -50 0 0 {name=l62 lab=mA1}
C {lab_pin.sym} 480 -120 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 480 0 0 1 {name=l64 lab=vss}
N 550 -60 575 -60 {lab=db0}
N 575 -60 600 -60 {lab=db0}
C {lab_pin.sym} 575 -60 0 1 {name=l65 lab=db0}
C {cells/div4ph_ff.sym} 700 0 0 0 {name=xB0}
C {lab_pin.sym} 700 -120 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 700 120 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 600 -40 0 0 {name=l68 lab=ckb}
C {lab_pin.sym} 600 -20 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 600 20 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 600 40 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 600 80 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 800 -60 0 1 {name=l74 lab=q1}
C {lab_pin.sym} 800 -20 0 1 {name=l75 lab=mB0}
C {lab_pin.sym} 800 0 0 1 {name=l76 lab=mcB0}
C {cells/div4ph_nor.sym} -220 340 0 0 {name=xCA1}
C {lab_pin.sym} -290 330 0 0 {name=l77 lab=mcB0}
C {lab_pin.sym} -290 350 0 0 {name=l78 lab=mB1}
C {lab_pin.sym} -220 280 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -220 400 0 1 {name=l80 lab=vss}
N -150 340 -125 340 {lab=da1}
N -125 340 -100 340 {lab=da1}
C {lab_pin.sym} -125 340 0 1 {name=l81 lab=da1}
C {cells/div4ph_ff.sym} 0 400 0 0 {name=xA1}
C {lab_pin.sym} 0 280 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 0 520 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -100 360 0 0 {name=l84 lab=ck}
C {lab_pin.sym} -100 380 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} -100 420 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -100 440 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -100 460 0 0 {name=l88 lab=rst}
C {lab_pin.sym} -100 480 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 100 340 0 1 {name=l90 lab=q2}
C {lab_pin.sym} 100 380 0 1 {name=l91 lab=mA1}
C {lab_pin.sym} 100 400 0 1 {name=l92 lab=mcA1}
C {cells/div4ph_nor.sym} 480 340 0 0 {name=xCB1}
C {lab_pin.sym} 410 330 0 0 {name=l93 lab=mcA1}
C {lab_pin.sym} 410 350 0 0 {name=l94 lab=mA0}
C {lab_pin.sym} 480 280 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 480 400 0 1 {name=l96 lab=vss}
N 550 340 575 340 {lab=db1}
N 575 340 600 340 {lab=db1}
C {lab_pin.sym} 575 340 0 1 {name=l97 lab=db1}
C {cells/div4ph_ff.sym} 700 400 0 0 {name=xB1}
C {lab_pin.sym} 700 280 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 700 520 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 600 360 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 600 380 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 600 420 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 600 440 0 0 {name=l103 lab=rstb}
C {lab_pin.sym} 600 460 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 600 480 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 800 340 0 1 {name=l106 lab=q3}
C {lab_pin.sym} 800 380 0 1 {name=l107 lab=mB1}
C {lab_pin.sym} 800 400 0 1 {name=l108 lab=mcB1}
C {cells/div4ph_obuf.sym} 1200 -200 0 0 {name=xO0}
C {lab_pin.sym} 1120 -200 0 0 {name=l109 lab=q0}
C {lab_pin.sym} 1200 -260 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1200 -140 0 1 {name=l111 lab=vss}
N 1280 -200 1360 -200 {lab=ph0}
C {cells/div4ph_obuf.sym} 1200 0 0 0 {name=xO1}
C {lab_pin.sym} 1120 0 0 0 {name=l112 lab=q1}
C {lab_pin.sym} 1200 -60 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1200 60 0 1 {name=l114 lab=vss}
N 1280 0 1360 0 {lab=ph90}
C {cells/div4ph_obuf.sym} 1200 200 0 0 {name=xO2}
C {lab_pin.sym} 1120 200 0 0 {name=l115 lab=q2}
C {lab_pin.sym} 1200 140 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1200 260 0 1 {name=l117 lab=vss}
N 1280 200 1360 200 {lab=ph180}
C {cells/div4ph_obuf.sym} 1200 400 0 0 {name=xO3}
C {lab_pin.sym} 1120 400 0 0 {name=l118 lab=q3}
C {lab_pin.sym} 1200 340 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1200 460 0 1 {name=l120 lab=vss}
N 1280 400 1360 400 {lab=ph270}
T {wire loads (estimates, see the comment)} -1900 640 0 0 0.3 0.3 {}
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
