v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: non-inverting clock driver for one sampling phase (one of div4ph's ph0..ph270) into its loads.
Topology: two inverters, MI1 (N 4.0 / P 8.0, 2 fingers) and MI2 (N 12 / P 27, 6 fingers): the fewest even stages.
Load on out (per phase): two sampler clock pins (clk of sampler k, clkb of sampler k+2; their measured charge is
 13.4 fF together at tt, benches/strobe_delay.sp; benches/div4ph.sp holds 50 fF as the earlier estimate);
 Cw_out = 22.5 fF, the route from the clock buffer to the two samplers and to demux12, about 150 um of metal at
 0.15 fF/um (estimate); on ph0 and ph180 also demux12's clock inputs (about 22..35 fF). The top level hangs a dummy on
 the ph90 and ph270 buffers so that all four phases see equal loads (without it the spacings at the sampler pins are
 off by about 6 ps).
Sizes (L = 0.15, standard Vt): MI2's 39 um (about 55 fF of gate) gives 20-80 % edges of 39 ps rising / 33 ps falling
 at the sampler pins at tt (the 30-50 ps aim); MI1 at 12 um (15 fF, the cell's input capacitance) puts a fan-out of
 about 3.7 on MI1 and 2 on MI2, fed by div4ph's N 1.8 / P 2.8 output driver (fan-out about 3). P/N = 2.25 on MI2 makes
 the rising and falling delays equal (103.5 / 103.1 ps at tt; with P/N = 2.0 they were 103.8 / 98.9 ps). A 2.4/4.8 +
 12/24 version had 129 / 131 ps: its first stage worked at a fan-out of 6.
Figures: docs/notes/div4ph_clkbuf.md (benches/div4ph.sp, driven by div4ph with 5 fF of wire, ph0 buffer with demux12).} -300 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -780 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -750 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=in}
C {opin.sym} 420 0 0 0 {name=p4 lab=out}
N -200 -160 400 -160 {lab=vdd}
N -200 160 400 160 {lab=vss}
C {lab_pin.sym} -200 -160 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 160 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=MI1p W=8 L=0.15 nf=2 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=MI1n W=4 L=0.15 nf=2 body=vss}
N 20 -90 20 -160 {lab=vdd}
N 20 90 20 160 {lab=vss}
N -120 0 -20 0 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N 20 -30 20 0 {lab=n1}
N 20 0 20 30 {lab=n1}
N 20 0 130 0 {lab=n1}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=n1}
C {sky130_fd_pr/pfet3_01v8.sym} 150 -60 0 0 {name=MI2p W=27 L=0.15 nf=6 body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 150 60 0 0 {name=MI2n W=12 L=0.15 nf=6 body=vss}
N 170 -90 170 -160 {lab=vdd}
N 170 90 170 160 {lab=vss}
N 130 -60 130 0 {lab=n1}
N 130 0 130 60 {lab=n1}
N 170 -30 170 0 {lab=out}
N 170 0 170 30 {lab=out}
N 170 0 300 0 {lab=out}
N 300 0 420 0 {lab=out}
C {capa.sym} 300 60 0 0 {name=Cw_out m=1 value=22.5f footprint=1206 device="wire load"}
N 300 0 300 30 {lab=out}
N 300 90 300 160 {lab=vss}
