* sampler_race bench: the direct DFE race, sampler A's decision settled at sampler B's DFE input
* Needs cell sampler (its xschem netlist), after the kit models, .temp and the corner's vdd/vddq
* parameters, as a signoff run prepends them. The row is held at the slow corner.
* Clocks: four 500 MHz phases 500 ps apart (ph0 rises at 1 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270
* their complements), each a PWL with 50 ps edges through its own kit inverter pair (N 1/P 2 then N 2/P 4,
* a clock-buffer output stage) loaded by 10 fF more (the route and the other sampler pin on that phase in
* the lane, estimate). A takes ph0 as clk and ph180 as clkb; B takes ph90 and ph270, as samplers 0 and 1.
* Data: vref is the lane's input common mode, 175 mV at tt (0.2917 x vddq), through 3 kohm with 1.8 pF (the
* ladder's output resistance and MIM decap); dq, shared by A and B as in the lane, comes from a 24 ohm
* Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance, and is vref - 20 mV for A's
* decisions at 1 and 5 ns and vref + 20 mV for those at 3 and 7 ns (it moves at 2, 4, 6 ns, while A resets).
* A's outp/outn drive B's dfep/dfen and one srlatch input each (3.5 fF); B's outputs carry 3.5 fF and 5 fF
* (the next sampler's DFE steering gates, with margin); each cell holds its own 5 fF of output wire. A's DFE is idle
* (dfep = dfen = 0), B's DFE code is 2, both trims are code 0 and cal is low.
* Figure: decide_settle_ps, from the 50 % rising crossing of A's clk pin to the time when the tap at B's DFE
* input (the net of A's outp for a 1, of A's outn for a 0; the gate of B's DFE steering pfets) is within 5 %
* of its final value (its level 0.9 ns after that clock edge, near the end of the clk-high half), the
* larger of the decision at 7 ns (a 1) and at 5 ns (a 0). Also printed: decide_ps (the 50 % crossing of
* that output), the 10-90 % rise time of the tap and the 90-10 % fall time at reset, reset_ps (from A's
* clk falling 50 % crossing to the tap's falling 50 % crossing), the clock edge
* times at A's clk pin, and A's mean supply current over two clock periods.
.param vcm={0.175*vddq/0.6}
.csparam vh={vdd/2}
.csparam vcm={0.175*vddq/0.6}
.csparam vsv={vdd}
vsup vdd 0 {vdd}
vsa vdda 0 {vdd}
vsb vddb 0 {vdd}
.subckt ckdrv in out vdd
xn1 m in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn2 out m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cr out 0 10f
.ends
v0 p0i 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd}
+ 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0)
v90 p90i 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 4.5n {vdd}
+ 4.55n 0 5.5n 0 5.55n {vdd} 6.5n {vdd} 6.55n 0 7.5n 0 7.55n {vdd} 8.5n {vdd} 8.55n 0)
v180 p180i 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0
+ 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd})
v270 p270i 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0
+ 4.55n {vdd} 5.5n {vdd} 5.55n 0 6.5n 0 6.55n {vdd} 7.5n {vdd} 7.55n 0 8.5n 0 8.55n {vdd})
xc0 p0i ph0 vdd ckdrv
xc90 p90i ph90 vdd ckdrv
xc180 p180i ph180 vdd ckdrv
xc270 p270i ph270 vdd ckdrv
* reference and data
vvr vr0 0 {vcm}
rvr vr0 vref 3k
cvr vref 0 1.8p
vdq dq0 0 pwl(0 {vcm-0.02} 2n {vcm-0.02} 2.05n {vcm+0.02} 4n {vcm+0.02} 4.05n {vcm-0.02} 6n {vcm-0.02}
+ 6.05n {vcm+0.02} 8n {vcm+0.02} 8.05n {vcm-0.02})
rdq dq0 dq 24
cdq dq 0 400f
* B's DFE code 2
vd1 dc1 0 {vdd}
xa vdda 0 dq vref 0 ph0 ph180 0 0 0 0 0 0 0 0 0 0 ap an sampler
xb vddb 0 dq vref 0 ph90 ph270 ap an 0 dc1 0 0 0 0 0 0 bp bn sampler
cla1 ap 0 3.5f
cla2 an 0 3.5f
clb1 bp 0 3.5f
clb2 bn 0 3.5f
clb3 bp 0 5f
clb4 bn 0 5f
.control
tran 2p 8.9n
* the decision of a 1 (A's clk edge at 7 ns) and of a 0 (at 5 ns)
meas tran tc1 when v(ph0)=vh rise=4
meas tran tc0 when v(ph0)=vh rise=3
let tf1 = tc1 + 0.9e-9
let tf0 = tc0 + 0.9e-9
meas tran vf1 find v(ap) at=$&tf1
meas tran vf0 find v(an) at=$&tf0
let l1 = 0.95 * vf1
let l0 = 0.95 * vf0
meas tran t1 when v(ap)=$&l1 rise=1 td=$&tc1
meas tran t0 when v(an)=$&l0 rise=1 td=$&tc0
meas tran h1 when v(ap)=vh rise=1 td=$&tc1
meas tran h0 when v(an)=vh rise=1 td=$&tc0
let r10 = 0.1 * vsv
let r90 = 0.9 * vsv
meas tran a10 when v(ap)=$&r10 rise=1 td=$&tc1
meas tran a90 when v(ap)=$&r90 rise=1 td=$&tc1
meas tran f90 when v(ap)=$&r90 fall=1 td=$&tf1
meas tran f10 when v(ap)=$&r10 fall=1 td=$&tf1
meas tran cf1 when v(ph0)=vh fall=4
meas tran rf1 when v(ap)=vh fall=1 td=$&tf1
meas tran c10 when v(ph0)=$&r10 rise=4
meas tran c90 when v(ph0)=$&r90 rise=4
meas tran ia avg i(vsa) from=4.9n to=8.9n
let s1 = 1e12 * (t1 - tc1)
let s0 = 1e12 * (t0 - tc0)
let ds = s1
if s0 > s1
  let ds = s0
end
let d1 = 1e12 * (h1 - tc1)
let d0 = 1e12 * (h0 - tc0)
let dd = d1
if d0 > d1
  let dd = d0
end
let trise = 1e12 * (a90 - a10)
let tfall = 1e12 * (f10 - f90)
let tck = 1e12 * (c90 - c10)
let trs = 1e12 * (rf1 - cf1)
let iua = -1e6 * ia
echo "settle of a 1: $&s1 ps, of a 0: $&s0 ps; 50 % crossing: $&d1 / $&d0 ps"
echo "decide_settle_ps = $&ds"
echo "decide_ps = $&dd"
echo "tap_rise_ps = $&trise"
echo "tap_fall_ps = $&tfall"
echo "clk_rise_ps = $&tck"
echo "reset_ps = $&trs"
echo "supply_ua = $&iua"
.endc
.end
