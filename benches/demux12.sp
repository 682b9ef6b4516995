* demux12 bench: four sampler-like s/r pairs through srlatch into demux12, PRBS7, word check
* Needs cells srlatch and demux12 (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd parameter, as a signoff run prepends them.
* Stimulus: sampler k is clocked on phase k (k x 0.5 ns into each 2 ns cycle, ph0 rising at 2 ns + 2n).
* Its outp/outn are modelled by an ideal PWL into a kit inverter (N 0.84 / P 1.68, the size of a sampler
* output stage): one of s/r rises ts after the phase edge (ts = 0.23 ns, within the 150..300 ps of a sampler decision) and
* both return low 0.8 ns later (the sampler's reset), the real shape of the sampler outputs. Each s/r node also
* carries 3 fF for the next sampler's DFE input and its wire (estimate). srlatch k then drives d[k] with its
* own drivers, so d[k] changes ~0.35 ns after phase k (tt) and holds 2 ns. Sweep ts to move d.
* The bit stream is PRBS7 (x^7 + x^6 + 1, seed 0x7F): bit i goes to lane i mod 4 in cycle floor(i/4).
* ph0/ph180 come from ideal 500 MHz pulses (60 ps edges) through kit inverters N 2 / P 4 (a clock-buffer
* output stage, on their own supply so that their current, the cost of clocking demux12, is printed), each with
* 10 fF of route from the clock buffer (estimate). word[7:0] and wclk each drive a
* logic input (kit inverter N 0.65 / P 1.0, estimate of the logic's gate).
* Check: every wclk rising edge from the 3rd on, the word is read 2 ns later; the alignment (which 2 ns cycle
* is word[3:0]) is searched over 8 offsets and the offset with the fewest wrong bits is kept, since the
* divider has no reset. Prints wrong_bits, bits_checked, the offset, setup and hold margins at stage A
* (time from each d[k] change to its capturing edge, and from that edge to the next change), the latency
* from the d[3] change of the word's last bit to the presenting wclk edge, the demux's supply current, and srlatch
* 0's own delays (s and r to q and to qb, 50 % to 50 %; q loaded by demux12's d0 input, as in the receiver).
.param ts=0.23n tckd=0.1n
vsup vdd 0 {vdd}
vdmx vddm 0 {vdd}
vlat vddl 0 {vdd}
vckd vddc 0 {vdd}
* clocks
vc0 c0i 0 pulse({vdd} 0 {2n-tckd} 60p 60p 940p 2n)
vc180 c180i 0 pulse(0 {vdd} {2n-tckd} 60p 60p 940p 2n)
xck0n ph0 c0i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xck0p ph0 c0i vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xck1n ph180 c180i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xck1p ph180 c180i vddc vddc sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cwph0 ph0 0 10f
cwph180 ph180 0 10f

vs0 s0i 0 pwl(
+ 0 {vdd} 2.000n {vdd} 2.050n 0 2.800n 0 2.850n {vdd} 4.000n {vdd} 4.050n 0 4.800n 0 4.850n {vdd} 12.000n {vdd} 
+ 12.050n 0 12.800n 0 12.850n {vdd} 18.000n {vdd} 18.050n 0 18.800n 0 18.850n {vdd} 24.000n {vdd} 24.050n 0 
+ 24.800n 0 24.850n {vdd} 26.000n {vdd} 26.050n 0 26.800n 0 26.850n {vdd} 30.000n {vdd} 30.050n 0 30.800n 0 
+ 30.850n {vdd} 32.000n {vdd} 32.050n 0 32.800n 0 32.850n {vdd} 36.000n {vdd} 36.050n 0 36.800n 0 36.850n {vdd} 
+ 40.000n {vdd} 40.050n 0 40.800n 0 40.850n {vdd} 42.000n {vdd} 42.050n 0 42.800n 0 42.850n {vdd} 46.000n {vdd} 
+ 46.050n 0 46.800n 0 46.850n {vdd} 48.000n {vdd} 48.050n 0 48.800n 0 48.850n {vdd} 50.000n {vdd} 50.050n 0 
+ 50.800n 0 50.850n {vdd} 52.000n {vdd} 52.050n 0 52.800n 0 52.850n {vdd} 56.000n {vdd} 56.050n 0 56.800n 0 
+ 56.850n {vdd} 58.000n {vdd} 58.050n 0 58.800n 0 58.850n {vdd} 66.000n {vdd} 66.050n 0 66.800n 0 66.850n {vdd} 
+ 68.000n {vdd} 68.050n 0 68.800n 0 68.850n {vdd} 72.000n {vdd} 72.050n 0 72.800n 0 72.850n {vdd} 78.000n {vdd} 
+ 78.050n 0 78.800n 0 78.850n {vdd} 82.000n {vdd} 82.050n 0 82.800n 0 82.850n {vdd} 84.000n {vdd} 84.050n 0 
+ 84.800n 0 84.850n {vdd} 86.000n {vdd} 86.050n 0 86.800n 0 86.850n {vdd} 90.000n {vdd} 90.050n 0 90.800n 0 
+ 90.850n {vdd} 92.000n {vdd} 92.050n 0 92.800n 0 92.850n {vdd} 94.000n {vdd} 94.050n 0 94.800n 0 94.850n {vdd} ) td={ts}
xs0n s0 s0i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xs0p s0 s0i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cs0 s0 0 3f
vr0 r0i 0 pwl(
+ 0 {vdd} 6.000n {vdd} 6.050n 0 6.800n 0 6.850n {vdd} 8.000n {vdd} 8.050n 0 8.800n 0 8.850n {vdd} 10.000n {vdd} 
+ 10.050n 0 10.800n 0 10.850n {vdd} 14.000n {vdd} 14.050n 0 14.800n 0 14.850n {vdd} 16.000n {vdd} 16.050n 0 
+ 16.800n 0 16.850n {vdd} 20.000n {vdd} 20.050n 0 20.800n 0 20.850n {vdd} 22.000n {vdd} 22.050n 0 22.800n 0 
+ 22.850n {vdd} 28.000n {vdd} 28.050n 0 28.800n 0 28.850n {vdd} 34.000n {vdd} 34.050n 0 34.800n 0 34.850n {vdd} 
+ 38.000n {vdd} 38.050n 0 38.800n 0 38.850n {vdd} 44.000n {vdd} 44.050n 0 44.800n 0 44.850n {vdd} 54.000n {vdd} 
+ 54.050n 0 54.800n 0 54.850n {vdd} 60.000n {vdd} 60.050n 0 60.800n 0 60.850n {vdd} 62.000n {vdd} 62.050n 0 
+ 62.800n 0 62.850n {vdd} 64.000n {vdd} 64.050n 0 64.800n 0 64.850n {vdd} 70.000n {vdd} 70.050n 0 70.800n 0 
+ 70.850n {vdd} 74.000n {vdd} 74.050n 0 74.800n 0 74.850n {vdd} 76.000n {vdd} 76.050n 0 76.800n 0 76.850n {vdd} 
+ 80.000n {vdd} 80.050n 0 80.800n 0 80.850n {vdd} 88.000n {vdd} 88.050n 0 88.800n 0 88.850n {vdd} 96.000n {vdd} 
+ 96.050n 0 96.800n 0 96.850n {vdd} ) td={ts}
xr0n r0 r0i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xr0p r0 r0i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cr0 r0 0 3f
xl0 vddl 0 s0 r0 d0 qb0 srlatch
vs1 s1i 0 pwl(
+ 0 {vdd} 2.500n {vdd} 2.550n 0 3.300n 0 3.350n {vdd} 4.500n {vdd} 4.550n 0 5.300n 0 5.350n {vdd} 8.500n {vdd} 
+ 8.550n 0 9.300n 0 9.350n {vdd} 14.500n {vdd} 14.550n 0 15.300n 0 15.350n {vdd} 18.500n {vdd} 18.550n 0 
+ 19.300n 0 19.350n {vdd} 20.500n {vdd} 20.550n 0 21.300n 0 21.350n {vdd} 22.500n {vdd} 22.550n 0 23.300n 0 
+ 23.350n {vdd} 26.500n {vdd} 26.550n 0 27.300n 0 27.350n {vdd} 28.500n {vdd} 28.550n 0 29.300n 0 29.350n {vdd} 
+ 30.500n {vdd} 30.550n 0 31.300n 0 31.350n {vdd} 36.500n {vdd} 36.550n 0 37.300n 0 37.350n {vdd} 38.500n {vdd} 
+ 38.550n 0 39.300n 0 39.350n {vdd} 44.500n {vdd} 44.550n 0 45.300n 0 45.350n {vdd} 48.500n {vdd} 48.550n 0 
+ 49.300n 0 49.350n {vdd} 52.500n {vdd} 52.550n 0 53.300n 0 53.350n {vdd} 56.500n {vdd} 56.550n 0 57.300n 0 
+ 57.350n {vdd} 58.500n {vdd} 58.550n 0 59.300n 0 59.350n {vdd} 60.500n {vdd} 60.550n 0 61.300n 0 61.350n {vdd} 
+ 62.500n {vdd} 62.550n 0 63.300n 0 63.350n {vdd} 64.500n {vdd} 64.550n 0 65.300n 0 65.350n {vdd} 66.500n {vdd} 
+ 66.550n 0 67.300n 0 67.350n {vdd} 68.500n {vdd} 68.550n 0 69.300n 0 69.350n {vdd} 82.500n {vdd} 82.550n 0 
+ 83.300n 0 83.350n {vdd} 94.500n {vdd} 94.550n 0 95.300n 0 95.350n {vdd} 96.500n {vdd} 96.550n 0 97.300n 0 
+ 97.350n {vdd} ) td={ts}
xs1n s1 s1i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xs1p s1 s1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cs1 s1 0 3f
vr1 r1i 0 pwl(
+ 0 {vdd} 6.500n {vdd} 6.550n 0 7.300n 0 7.350n {vdd} 10.500n {vdd} 10.550n 0 11.300n 0 11.350n {vdd} 
+ 12.500n {vdd} 12.550n 0 13.300n 0 13.350n {vdd} 16.500n {vdd} 16.550n 0 17.300n 0 17.350n {vdd} 24.500n {vdd} 
+ 24.550n 0 25.300n 0 25.350n {vdd} 32.500n {vdd} 32.550n 0 33.300n 0 33.350n {vdd} 34.500n {vdd} 34.550n 0 
+ 35.300n 0 35.350n {vdd} 40.500n {vdd} 40.550n 0 41.300n 0 41.350n {vdd} 42.500n {vdd} 42.550n 0 43.300n 0 
+ 43.350n {vdd} 46.500n {vdd} 46.550n 0 47.300n 0 47.350n {vdd} 50.500n {vdd} 50.550n 0 51.300n 0 51.350n {vdd} 
+ 54.500n {vdd} 54.550n 0 55.300n 0 55.350n {vdd} 70.500n {vdd} 70.550n 0 71.300n 0 71.350n {vdd} 72.500n {vdd} 
+ 72.550n 0 73.300n 0 73.350n {vdd} 74.500n {vdd} 74.550n 0 75.300n 0 75.350n {vdd} 76.500n {vdd} 76.550n 0 
+ 77.300n 0 77.350n {vdd} 78.500n {vdd} 78.550n 0 79.300n 0 79.350n {vdd} 80.500n {vdd} 80.550n 0 81.300n 0 
+ 81.350n {vdd} 84.500n {vdd} 84.550n 0 85.300n 0 85.350n {vdd} 86.500n {vdd} 86.550n 0 87.300n 0 87.350n {vdd} 
+ 88.500n {vdd} 88.550n 0 89.300n 0 89.350n {vdd} 90.500n {vdd} 90.550n 0 91.300n 0 91.350n {vdd} 92.500n {vdd} 
+ 92.550n 0 93.300n 0 93.350n {vdd} ) td={ts}
xr1n r1 r1i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xr1p r1 r1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cr1 r1 0 3f
xl1 vddl 0 s1 r1 d1 qb1 srlatch
vs2 s2i 0 pwl(
+ 0 {vdd} 3.000n {vdd} 3.050n 0 3.800n 0 3.850n {vdd} 5.000n {vdd} 5.050n 0 5.800n 0 5.850n {vdd} 19.000n {vdd} 
+ 19.050n 0 19.800n 0 19.850n {vdd} 31.000n {vdd} 31.050n 0 31.800n 0 31.850n {vdd} 33.000n {vdd} 33.050n 0 
+ 33.800n 0 33.850n {vdd} 43.000n {vdd} 43.050n 0 43.800n 0 43.850n {vdd} 47.000n {vdd} 47.050n 0 47.800n 0 
+ 47.850n {vdd} 55.000n {vdd} 55.050n 0 55.800n 0 55.850n {vdd} 57.000n {vdd} 57.050n 0 57.800n 0 57.850n {vdd} 
+ 59.000n {vdd} 59.050n 0 59.800n 0 59.850n {vdd} 61.000n {vdd} 61.050n 0 61.800n 0 61.850n {vdd} 67.000n {vdd} 
+ 67.050n 0 67.800n 0 67.850n {vdd} 75.000n {vdd} 75.050n 0 75.800n 0 75.850n {vdd} 79.000n {vdd} 79.050n 0 
+ 79.800n 0 79.850n {vdd} 81.000n {vdd} 81.050n 0 81.800n 0 81.850n {vdd} 87.000n {vdd} 87.050n 0 87.800n 0 
+ 87.850n {vdd} 89.000n {vdd} 89.050n 0 89.800n 0 89.850n {vdd} 91.000n {vdd} 91.050n 0 91.800n 0 91.850n {vdd} 
+ 95.000n {vdd} 95.050n 0 95.800n 0 95.850n {vdd} ) td={ts}
xs2n s2 s2i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xs2p s2 s2i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cs2 s2 0 3f
vr2 r2i 0 pwl(
+ 0 {vdd} 7.000n {vdd} 7.050n 0 7.800n 0 7.850n {vdd} 9.000n {vdd} 9.050n 0 9.800n 0 9.850n {vdd} 11.000n {vdd} 
+ 11.050n 0 11.800n 0 11.850n {vdd} 13.000n {vdd} 13.050n 0 13.800n 0 13.850n {vdd} 15.000n {vdd} 15.050n 0 
+ 15.800n 0 15.850n {vdd} 17.000n {vdd} 17.050n 0 17.800n 0 17.850n {vdd} 21.000n {vdd} 21.050n 0 21.800n 0 
+ 21.850n {vdd} 23.000n {vdd} 23.050n 0 23.800n 0 23.850n {vdd} 25.000n {vdd} 25.050n 0 25.800n 0 25.850n {vdd} 
+ 27.000n {vdd} 27.050n 0 27.800n 0 27.850n {vdd} 29.000n {vdd} 29.050n 0 29.800n 0 29.850n {vdd} 35.000n {vdd} 
+ 35.050n 0 35.800n 0 35.850n {vdd} 37.000n {vdd} 37.050n 0 37.800n 0 37.850n {vdd} 39.000n {vdd} 39.050n 0 
+ 39.800n 0 39.850n {vdd} 41.000n {vdd} 41.050n 0 41.800n 0 41.850n {vdd} 45.000n {vdd} 45.050n 0 45.800n 0 
+ 45.850n {vdd} 49.000n {vdd} 49.050n 0 49.800n 0 49.850n {vdd} 51.000n {vdd} 51.050n 0 51.800n 0 51.850n {vdd} 
+ 53.000n {vdd} 53.050n 0 53.800n 0 53.850n {vdd} 63.000n {vdd} 63.050n 0 63.800n 0 63.850n {vdd} 65.000n {vdd} 
+ 65.050n 0 65.800n 0 65.850n {vdd} 69.000n {vdd} 69.050n 0 69.800n 0 69.850n {vdd} 71.000n {vdd} 71.050n 0 
+ 71.800n 0 71.850n {vdd} 73.000n {vdd} 73.050n 0 73.800n 0 73.850n {vdd} 77.000n {vdd} 77.050n 0 77.800n 0 
+ 77.850n {vdd} 83.000n {vdd} 83.050n 0 83.800n 0 83.850n {vdd} 85.000n {vdd} 85.050n 0 85.800n 0 85.850n {vdd} 
+ 93.000n {vdd} 93.050n 0 93.800n 0 93.850n {vdd} 97.000n {vdd} 97.050n 0 97.800n 0 97.850n {vdd} ) td={ts}
xr2n r2 r2i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xr2p r2 r2i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cr2 r2 0 3f
xl2 vddl 0 s2 r2 d2 qb2 srlatch
vs3 s3i 0 pwl(
+ 0 {vdd} 3.500n {vdd} 3.550n 0 4.300n 0 4.350n {vdd} 11.500n {vdd} 11.550n 0 12.300n 0 12.350n {vdd} 
+ 15.500n {vdd} 15.550n 0 16.300n 0 16.350n {vdd} 17.500n {vdd} 17.550n 0 18.300n 0 18.350n {vdd} 23.500n {vdd} 
+ 23.550n 0 24.300n 0 24.350n {vdd} 25.500n {vdd} 25.550n 0 26.300n 0 26.350n {vdd} 27.500n {vdd} 27.550n 0 
+ 28.300n 0 28.350n {vdd} 31.500n {vdd} 31.550n 0 32.300n 0 32.350n {vdd} 35.500n {vdd} 35.550n 0 36.300n 0 
+ 36.350n {vdd} 41.500n {vdd} 41.550n 0 42.300n 0 42.350n {vdd} 43.500n {vdd} 43.550n 0 44.300n 0 44.350n {vdd} 
+ 45.500n {vdd} 45.550n 0 46.300n 0 46.350n {vdd} 47.500n {vdd} 47.550n 0 48.300n 0 48.350n {vdd} 49.500n {vdd} 
+ 49.550n 0 50.300n 0 50.350n {vdd} 53.500n {vdd} 53.550n 0 54.300n 0 54.350n {vdd} 63.500n {vdd} 63.550n 0 
+ 64.300n 0 64.350n {vdd} 65.500n {vdd} 65.550n 0 66.300n 0 66.350n {vdd} 67.500n {vdd} 67.550n 0 68.300n 0 
+ 68.350n {vdd} 75.500n {vdd} 75.550n 0 76.300n 0 76.350n {vdd} 81.500n {vdd} 81.550n 0 82.300n 0 82.350n {vdd} 
+ 87.500n {vdd} 87.550n 0 88.300n 0 88.350n {vdd} 89.500n {vdd} 89.550n 0 90.300n 0 90.350n {vdd} 93.500n {vdd} 
+ 93.550n 0 94.300n 0 94.350n {vdd} 95.500n {vdd} 95.550n 0 96.300n 0 96.350n {vdd} ) td={ts}
xs3n s3 s3i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xs3p s3 s3i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cs3 s3 0 3f
vr3 r3i 0 pwl(
+ 0 {vdd} 5.500n {vdd} 5.550n 0 6.300n 0 6.350n {vdd} 7.500n {vdd} 7.550n 0 8.300n 0 8.350n {vdd} 9.500n {vdd} 
+ 9.550n 0 10.300n 0 10.350n {vdd} 13.500n {vdd} 13.550n 0 14.300n 0 14.350n {vdd} 19.500n {vdd} 19.550n 0 
+ 20.300n 0 20.350n {vdd} 21.500n {vdd} 21.550n 0 22.300n 0 22.350n {vdd} 29.500n {vdd} 29.550n 0 30.300n 0 
+ 30.350n {vdd} 33.500n {vdd} 33.550n 0 34.300n 0 34.350n {vdd} 37.500n {vdd} 37.550n 0 38.300n 0 38.350n {vdd} 
+ 39.500n {vdd} 39.550n 0 40.300n 0 40.350n {vdd} 51.500n {vdd} 51.550n 0 52.300n 0 52.350n {vdd} 55.500n {vdd} 
+ 55.550n 0 56.300n 0 56.350n {vdd} 57.500n {vdd} 57.550n 0 58.300n 0 58.350n {vdd} 59.500n {vdd} 59.550n 0 
+ 60.300n 0 60.350n {vdd} 61.500n {vdd} 61.550n 0 62.300n 0 62.350n {vdd} 69.500n {vdd} 69.550n 0 70.300n 0 
+ 70.350n {vdd} 71.500n {vdd} 71.550n 0 72.300n 0 72.350n {vdd} 73.500n {vdd} 73.550n 0 74.300n 0 74.350n {vdd} 
+ 77.500n {vdd} 77.550n 0 78.300n 0 78.350n {vdd} 79.500n {vdd} 79.550n 0 80.300n 0 80.350n {vdd} 83.500n {vdd} 
+ 83.550n 0 84.300n 0 84.350n {vdd} 85.500n {vdd} 85.550n 0 86.300n 0 86.350n {vdd} 91.500n {vdd} 91.550n 0 
+ 92.300n 0 92.350n {vdd} 97.500n {vdd} 97.550n 0 98.300n 0 98.350n {vdd} ) td={ts}
xr3n r3 r3i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xr3p r3 r3i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
cr3 r3 0 3f
xl3 vddl 0 s3 r3 d3 qb3 srlatch
xdut vddm 0 d3 d2 d1 d0 ph0 ph180 w7 w6 w5 w4 w3 w2 w1 w0 wclk demux12
xw0ln w0_l w0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw0lp w0_l w0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw1ln w1_l w1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw1lp w1_l w1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw2ln w2_l w2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw2lp w2_l w2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw3ln w3_l w3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw3lp w3_l w3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw4ln w4_l w4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw4lp w4_l w4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw5ln w5_l w5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw5lp w5_l w5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw6ln w6_l w6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw6lp w6_l w6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xw7ln w7_l w7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xw7lp w7_l w7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xwclkln wclk_l wclk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0
xwclklp wclk_l wclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.control
tran 10p 104n
linearize v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(wclk) v(d0) v(d1) v(d2) v(d3) v(ph0) v(ph180) v(vdd) i(vdmx) i(vlat) i(vckd) v(s0) v(r0) v(qb0)
let vh = 0.5 * v(vdd)[0]
* demux current over whole 4 ns periods in the steady part (10 ns .. 10 ns + 80 ns)
meas tran idmx avg i(vdmx) from=10n to=90n
meas tran ilat avg i(vlat) from=10n to=90n
meas tran ickd avg i(vckd) from=10n to=90n
let ickd_ua = -1e6 * ickd
let idmx_ua = -1e6 * idmx
let ilat_ua = -1e6 * ilat
let pdmx_uw = idmx_ua * v(vdd)[0]
meas tran te1 when v(wclk)=$&vh rise=3
meas tran te9 when v(wclk)=$&vh rise=11
let period = (te9 - te1) / 8
if abs(period - 4n) gt 20p
  echo "demux12 bench: wclk period $&period is not 4 ns"
  quit 1
end
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
let nbits = length(pat)
let dt = time[1] - time[0]
let tlast = time[length(time) - 1]
let best = 1e9
let bestoff = -1
let bestn = 0
let off = 0
while off lt 8
  let nerr = 0
  let nchk = 0
  let m = 0
  let tsam = te1 + 2n
  while tsam lt tlast - 0.5n
    let base = 4 * (off + 2 * m)
    if base + 7 lt nbits
      let idx = floor((tsam - time[0]) / dt + 0.5)
      let b = 0
      while b lt 8
        let e = pat[base + b]
        if b = 0
          let wv = v(w0)[idx]
        end
        if b = 1
          let wv = v(w1)[idx]
        end
        if b = 2
          let wv = v(w2)[idx]
        end
        if b = 3
          let wv = v(w3)[idx]
        end
        if b = 4
          let wv = v(w4)[idx]
        end
        if b = 5
          let wv = v(w5)[idx]
        end
        if b = 6
          let wv = v(w6)[idx]
        end
        if b = 7
          let wv = v(w7)[idx]
        end
        let got = wv gt vh
        if got ne e
          let nerr = nerr + 1
        end
        let nchk = nchk + 1
        let b = b + 1
      end
    end
    let m = m + 1
    let tsam = te1 + 2n + 4n * m
  end
  if nchk ge 128
    if nerr lt best
      let best = nerr
      let bestoff = off
      let bestn = nchk
    end
  end
  let off = off + 1
end
if bestoff lt 0
  echo "demux12 bench: no alignment with enough words to check"
  quit 1
end
echo "wrong_bits = $&best"
echo "bits_checked = $&bestn"
echo "word_offset_cycles = $&bestoff"
* the bench clock: ph0 must rise at the frame's 2 ns + 2n (the pulses start tckd early, the inverter's delay)
meas tran tph0 when v(ph0)=$&vh rise=5
let ck_err_ps = 1e12 * (tph0 - 2.0n - 8n)
echo "clock_frame_error_ps = $&ck_err_ps"
* stage-A margins. Lane k's phase edge in cycle c is the real ph0 rising (k = 0), ph0 + 0.5 ns (1), ph180 rising
* (2), ph180 + 0.5 ns (3); its capture edge is ph180 (lanes 0, 3) or ph0 (lanes 1, 2) rising, 1 ns (lanes 0, 2) or
* 1.5 ns (1, 3) after the phase edge (cells/demux12.sch). For each lane the first change of d[k] after 20 ns is used
* (the pattern and the timing repeat, so one change a lane gives the margins).
let su_min = 1
let ho_min = 1
let k = 0
while k lt 4
  let c = 9
  let found = 0
  while found = 0
    let i0 = 4 * c + k
    if pat[i0] ne pat[i0 - 4]
      let found = 1
    else
      let c = c + 1
    end
  end
  let tk = 2.0n + 2n * c + 0.5n * k - 0.25n
  if k = 0
    meas tran tph when v(ph0)=$&vh rise=1 from=$&tk
    let tref = tph
    meas tran tdk when v(d0)=$&vh cross=1 from=$&tref
    let tcap_lo = tref + 0.75n
    meas tran tcap when v(ph180)=$&vh rise=1 from=$&tcap_lo
  end
  if k = 1
    let tk0 = tk - 0.5n
    meas tran tph when v(ph0)=$&vh rise=1 from=$&tk0
    let tref = tph + 0.5n
    meas tran tdk when v(d1)=$&vh cross=1 from=$&tref
    let tcap_lo = tref + 1.25n
    meas tran tcap when v(ph0)=$&vh rise=1 from=$&tcap_lo
  end
  if k = 2
    meas tran tph when v(ph180)=$&vh rise=1 from=$&tk
    let tref = tph
    meas tran tdk when v(d2)=$&vh cross=1 from=$&tref
    let tcap_lo = tref + 0.75n
    meas tran tcap when v(ph0)=$&vh rise=1 from=$&tcap_lo
  end
  if k = 3
    let tk0 = tk - 0.5n
    meas tran tph when v(ph180)=$&vh rise=1 from=$&tk0
    let tref = tph + 0.5n
    meas tran tdk when v(d3)=$&vh cross=1 from=$&tref
    let tcap_lo = tref + 1.25n
    meas tran tcap when v(ph180)=$&vh rise=1 from=$&tcap_lo
  end
  let su = tcap - tdk
  let ho = tdk + 2n - tcap
  let dq_ns = 1e9 * (tdk - tref)
  let su_ns = 1e9 * su
  let ho_ns = 1e9 * ho
  echo "lane $&k: d change $&dq_ns ns after its phase edge, setup $&su_ns ns, hold $&ho_ns ns"
  if su lt su_min
    let su_min = su
  end
  if ho lt ho_min
    let ho_min = ho
  end
  let k = k + 1
end
let su_min_ns = 1e9 * su_min
let ho_min_ns = 1e9 * ho_min
echo "setup_min_ns = $&su_min_ns"
echo "hold_min_ns = $&ho_min_ns"
* latency: the word presented at wclk edge m (m = 0 at te1) has its last bit, d3, from cycle bestoff + 2m + 1
let m = 2
let found = 0
while found = 0
  let cu = bestoff + 2 * m + 1
  let i3 = 4 * cu + 3
  if pat[i3] ne pat[i3 - 4]
    let found = 1
  else
    let m = m + 1
  end
end
let tk0 = 2.0n + 2n * cu + 0.75n
meas tran tph3 when v(ph180)=$&vh rise=1 from=$&tk0
let t3 = tph3 + 0.5n
meas tran td3 when v(d3)=$&vh cross=1 from=$&t3
let tedge = te1 + 4n * m - 1n
meas tran tpres when v(wclk)=$&vh rise=1 from=$&tedge
let lat_d3 = 1e9 * (tpres - td3)
let lat_clk3 = 1e9 * (tpres - t3)
echo "latency_d3_to_wclk_ns = $&lat_d3"
echo "latency_phase3_to_wclk_ns = $&lat_clk3"
echo "i_demux_ua = $&idmx_ua"
echo "p_demux_uw = $&pdmx_uw"
echo "i_srlatch4_ua = $&ilat_ua"
echo "i_clock_drivers_ua = $&ickd_ua"
* srlatch 0's own delays, each input's 50 % crossing to the output's: the first rise and the first fall of q (d0)
* and of qb (qb0) after 20 ns, each from the input edge that caused it (the one within 0.3 ns before it; s and r
* pulses are 2 ns apart at the least)
meas tran tqr when v(d0)=$&vh rise=1 from=20n
let tlo = tqr - 0.3n
meas tran tsr when v(s0)=$&vh rise=1 from=$&tlo
meas tran tqf when v(d0)=$&vh fall=1 from=20n
let tlo = tqf - 0.3n
meas tran trr when v(r0)=$&vh rise=1 from=$&tlo
meas tran tbf when v(qb0)=$&vh fall=1 from=20n
let tlo = tbf - 0.3n
meas tran tsb when v(s0)=$&vh rise=1 from=$&tlo
meas tran tbr when v(qb0)=$&vh rise=1 from=20n
let tlo = tbr - 0.3n
meas tran trb when v(r0)=$&vh rise=1 from=$&tlo
let s_to_q_ps = 1e12 * (tqr - tsr)
let r_to_q_ps = 1e12 * (tqf - trr)
let s_to_qb_ps = 1e12 * (tbf - tsb)
let r_to_qb_ps = 1e12 * (tbr - trb)
echo "srlatch_s_to_q_ps = $&s_to_q_ps"
echo "srlatch_r_to_q_ps = $&r_to_q_ps"
echo "srlatch_s_to_qb_ps = $&s_to_qb_ps"
echo "srlatch_r_to_qb_ps = $&r_to_qb_ps"
.endc
.end
