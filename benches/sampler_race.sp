* sampler_race bench: the direct DFE race, sampler 0's decision settled at sampler 1's DFE steering gates
* Needs cells sampler, vref_ladder, clkbuf and srlatch (their xschem netlists), after the kit models, .temp and
* the corner's vdd/vddq parameters, as a signoff run prepends them. The row is held at the slow corner.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0). Sampler 0 decides (A), sampler 1 takes the
* tap (B). All four have the lane's DFE code (.param dfecode: the DFE budget's code at the slow corner, 2 in the
* last lane run) and the same trim; cal is low.
* Clocks: four 500 MHz phases 500 ps apart (ph0 rises at 0.4 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270 their
* complements), each an ideal pulse with 50 ps edges through two kit inverters (N 1/P 2, N 2/P 4: a stand-in for
* the divider's output stage), 5 fF of top-level wire (Cw_p*, as in the receiver) and the real clkbuf cell, whose
* output carries its own wire estimate and the two sampler clock pins of that phase, plus the receiver's other
* clock load: demux12's clock inputs on ck0/ck180 and the equal dummy gates on ck90/ck270 (kit nfet and pfet
* gates, 6 x 1.68 um each, as in the receiver; demux12 itself is not in this deck).
* Reference: the real vref_ladder at .param vcode (the ladder code nearest the lane's input common mode,
* 175 mV at tt: code 28, 177.4 mV, of the ladder's 31.3..360 mV), code bits static levels, plus Cw_vref (25 fF, the route to the
* four samplers, as in the receiver). Data: dq from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with
* 400 fF of pad capacitance and Cw_dq (25 fF); one level a 500 ps unit interval, sampler k's level reached at its
* source clock edge (50 ps edges) and held 450 ps, so that its clock pin's 50 % crossing (190..240 ps later)
* sits near the middle of its interval, repeating every 4 ns
* (8 intervals: sampler 0 twice). Each srlatch's q drives a kit inverter (N 0.42 / P 0.84, a stand-in for
* demux12's input); each sampler's outp and outn carry 5 fF of output route here (Cw_o*: the estimate moved out of the drawn cell).
* Threshold in force: sampler 0's threshold is found after a previous 1 and after a previous 0 (its DFE input,
* sampler 3's decision, is forced by a dq level 150 mV above or below vref in sampler 3's intervals), by a
* bisection on sampler 0's dq level (9 steps over vref +- 90 mV, 0.35 mV): each step a 5.15 ns transient with
* both thresholds' trial levels, decided by sampler 0's outp 0.7 ns after its source clock edge (3.1 ns: after
* a 0; 5.1 ns: after a 1); these decision-only transients take a 20 ps print step, which is also their largest
* time step (a 50 ps largest step moved the thresholds by up to 3 mV). The control section sets each run's
* levels by an alter of the dq source's pwl vector and the trim by an alter of its dc value (no reset: the
* circuit is not parsed again).
* Race: a 5.7 ns transient with sampler 0's levels 20 mV beyond those thresholds: a 1 after a 1 (threshold + 20
* mV, decided at the 4.4 ns edge) and a 0 after a 0 (threshold - 20 mV, at the 2.4 ns edge), the DFE of sampler 0
* steering against its input in both; 2 ps print step, 5 ps largest time step (the truncation-error control
* sets the step below that at the edges; against a 2 ps largest step the times move by at most 0.5 ps). The
* trim of all four samplers is s = -15 and then s = +15 (the ends of its
* range, the trim capacitance largest on one side); the worse is printed.
* Figure: decide_settle_ps, from the 50 % rising crossing of sampler 0's clk pin to the time when the tap at
* sampler 1 is within 5 % of its final value: the gate of sampler 1's DFE steering pfet (net gda inside it, the
* NOR of sampler 0's outp and cal, for a 1; gdb, from outn, for a 0), which falls from vdd to its final level
* (taken 0.9 ns after that clock edge, near the end of the clk-high half); within 5 % means within 5 % of that
* swing. The larger of the two decisions, at the worse trim end. Also printed: the same for each trim end,
* decide1/decide0 (the 50 % crossing of that gate), the 90-10 % fall time of gda for the 1, reset_ps (clk
* falling 50 % to gdb's rising 50 % at sampler 0's reset), the clk rise time at sampler 0's pin, sampler 0's
* mean supply current over one clock period, and the thresholds in force.
* Cost (CPU, user + system, of one ngspice run, the machine shared with other runs): 244 s at tt (18 decision
* transients of 5.15 ns at a 20 ps step and two race transients of 5.7 ns at a 5 ps step); the bench before
* this form (a reset before each run, 5.8 ns decision transients, 6.3 ns race transients at a 2 ps step) took
* 354 s at tt, each race transient about 60 s of it (3248 time points against 1359 now).
.param vcode = 28
.param dfecode = 3
.param x1 = 0
.param x0 = 0
.param vrv = 0.175
.csparam vh = {vdd/2}
.csparam vsv = {vdd}
vsup vdd 0 {vdd}
vsa vdda 0 {vdd}
vq vddq 0 {vddq}
.subckt ckdrv in out vdd
xn1 m in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn2 out m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
.subckt ckload ck vdd
xdn 0 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
.ends
.subckt qload q vdd
xn1 qo q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xp1 qo q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.ends
* clock phases
vc0 s0i 0 pulse(0 {vdd} 0.4n 50p 50p 950p 2n)
vc90 s90i 0 pulse(0 {vdd} 0.9n 50p 50p 950p 2n)
vc180 s180i 0 pulse({vdd} 0 0.4n 50p 50p 950p 2n)
vc270 s270i 0 pulse({vdd} 0 0.9n 50p 50p 950p 2n)
xd0 s0i p0 vdd ckdrv
xd90 s90i p90 vdd ckdrv
xd180 s180i p180 vdd ckdrv
xd270 s270i p270 vdd ckdrv
Cw_p0 p0 0 5f
Cw_p90 p90 0 5f
Cw_p180 p180 0 5f
Cw_p270 p270 0 5f
xcb0 vdd 0 p0 ck0 clkbuf
xcb1 vdd 0 p90 ck90 clkbuf
xcb2 vdd 0 p180 ck180 clkbuf
xcb3 vdd 0 p270 ck270 clkbuf
xl0 ck0 vdd ckload
xl90 ck90 vdd ckload
xl180 ck180 vdd ckload
xl270 ck270 vdd ckload
* reference: the ladder at code vcode
vg5 g5 0 {vdd*(floor(vcode/32)-2*floor(vcode/64))}
vg4 g4 0 {vdd*(floor(vcode/16)-2*floor(vcode/32))}
vg3 g3 0 {vdd*(floor(vcode/8)-2*floor(vcode/16))}
vg2 g2 0 {vdd*(floor(vcode/4)-2*floor(vcode/8))}
vg1 g1 0 {vdd*(floor(vcode/2)-2*floor(vcode/4))}
vg0 g0 0 {vdd*(vcode-2*floor(vcode/2))}
xvref vdd vddq 0 g5 g4 g3 g2 g1 g0 vref vref_ladder
Cw_vref vref 0 25f
* data: intervals 0..7 of the 4 ns frame belong to samplers 0,1,2,3,0,1,2,3
* 0: sampler 0 after a 1 (vref + x1); 1, 2: high; 3: low (sampler 0's previous bit for interval 4);
* 4: sampler 0 after a 0 (vref + x0); 5, 6: low; 7: high (sampler 0's previous bit for interval 0)
* (the control section sets the levels of every run by an alter of the pwl vector; these are the netlist's
* start values)
vdq dq0 0 pwl(0 {vrv+0.15} 0.35n {vrv+0.15} 0.4n {vrv+x1} 0.85n {vrv+x1} 0.9n {vrv+0.15} 1.85n {vrv+0.15}
+ 1.9n {vrv-0.15} 2.35n {vrv-0.15} 2.4n {vrv+x0} 2.85n {vrv+x0} 2.9n {vrv-0.15} 3.85n {vrv-0.15}
+ 3.9n {vrv+0.15} 4.35n {vrv+0.15}) r=0.35n
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* DFE code and trims (static levels, shared by the four samplers)
vdf2 f2 0 {vdd*(floor(dfecode/4)-2*floor(dfecode/8))}
vdf1 f1 0 {vdd*(floor(dfecode/2)-2*floor(dfecode/4))}
vdf0 f0 0 {vdd*(dfecode-2*floor(dfecode/2))}
vt4 t4 0 dc 0
vt3 t3 0 dc {vdd}
vt2 t2 0 dc {vdd}
vt1 t1 0 dc {vdd}
vt0 t0 0 dc {vdd}
* the four samplers (A = xs0, B = xs1), their srlatches and the latches' loads
xs0 vdda 0 dq vref 0 ck0 ck180 o3p o3n f2 f1 f0 t4 t3 t2 t1 t0 o0p o0n sampler
xs1 vdd 0 dq vref 0 ck90 ck270 o0p o0n f2 f1 f0 t4 t3 t2 t1 t0 o1p o1n sampler
xs2 vdd 0 dq vref 0 ck180 ck0 o1p o1n f2 f1 f0 t4 t3 t2 t1 t0 o2p o2n sampler
xs3 vdd 0 dq vref 0 ck270 ck90 o2p o2n f2 f1 f0 t4 t3 t2 t1 t0 o3p o3n sampler
* the samplers' output routes (outp/outn to the srlatch and to the next sampler's DFE inputs): 5 fF each, the
* estimate that the sampler cell held before it was drawn (a drawn cell holds only its own wiring)
Cw_o0p o0p 0 5f
Cw_o0n o0n 0 5f
Cw_o1p o1p 0 5f
Cw_o1n o1n 0 5f
Cw_o2p o2p 0 5f
Cw_o2n o2n 0 5f
Cw_o3p o3p 0 5f
Cw_o3n o3n 0 5f
xr0 vdd 0 o0p o0n q0 qb0 srlatch
xr1 vdd 0 o1p o1n q1 qb1 srlatch
xr2 vdd 0 o2p o2n q2 qb2 srlatch
xr3 vdd 0 o3p o3n q3 qb3 srlatch
xq0 q0 vdd qload
xq1 q1 vdd qload
xq2 q2 vdd qload
xq3 q3 vdd qload
.control
op
let vrop = v(vref)
set vrs = "$&vrop"
destroy all
echo "vref at code: $vrs V"
let vr = $vrs
let vhi = vr + 0.15
let vlo = vr - 0.15
let worst = 0
let ok = 1
let st = 0
while st < 2
  * st = 0: trim s = -15 (trim4 = 0); st = 1: s = +15 (trim4 = 1)
  let v4 = st * 2 * vh
  alter vt4 dc = $&v4
  let lo1 = -0.09
  let hi1 = 0.09
  let lo0 = -0.09
  let hi0 = 0.09
  let it = 0
  while it < 9
    let m1 = (lo1 + hi1) / 2
    let m0 = (lo0 + hi0) / 2
    let y1 = vr + m1
    let y0 = vr + m0
    alter @vdq[pwl] = [ 0 $&vhi 0.35n $&vhi 0.4n $&y1 0.85n $&y1 0.9n $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo
+ 2.4n $&y0 2.85n $&y0 2.9n $&vlo 3.85n $&vlo 3.9n $&vhi 4.35n $&vhi ]
    tran 20p 5.15n
    meas tran d1 find v(o0p) at=5.1n
    meas tran d0 find v(o0p) at=3.1n
    if d1 > vh
      let hi1 = m1
    else
      let lo1 = m1
    end
    if d0 > vh
      let hi0 = m0
    else
      let lo0 = m0
    end
    destroy all
    let it = it + 1
  end
  if lo1 < -0.0895
    let ok = 0
  end
  if hi1 > 0.0895
    let ok = 0
  end
  if lo0 < -0.0895
    let ok = 0
  end
  if hi0 > 0.0895
    let ok = 0
  end
  let th1 = (lo1 + hi1) / 2
  let th0 = (lo0 + hi0) / 2
  let th1m = 1000 * th1
  let th0m = 1000 * th0
  echo "trim end $&st: threshold of sampler 0 after a 1 $&th1m mV, after a 0 $&th0m mV (from vref)"
  let y1 = vr + th1 + 0.02
  let y0 = vr + th0 - 0.02
  alter @vdq[pwl] = [ 0 $&vhi 0.35n $&vhi 0.4n $&y1 0.85n $&y1 0.9n $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo
+ 2.4n $&y0 2.85n $&y0 2.9n $&vlo 3.85n $&vlo 3.9n $&vhi 4.35n $&vhi ]
  tran 2p 5.7n 0 5p
  meas tran tc1 when v(ck0)=vh rise=3
  meas tran tc0 when v(ck0)=vh rise=2
  let tf1 = tc1 + 0.9e-9
  let tf0 = tc0 + 0.9e-9
  meas tran vf1 find v(xs1.ga1) at=$&tf1
  meas tran vf0 find v(xs1.gb1) at=$&tf0
  meas tran e1 find v(o0p) at=$&tf1
  meas tran e0 find v(o0n) at=$&tf0
  if e1 < vh
    let ok = 0
    echo "sampler_race: sampler 0 did not decide the 1"
  end
  if e0 < vh
    let ok = 0
    echo "sampler_race: sampler 0 did not decide the 0"
  end
  let l1 = vf1 + 0.05 * (vsv - vf1)
  let l0 = vf0 + 0.05 * (vsv - vf0)
  meas tran t1 when v(xs1.ga1)=$&l1 fall=1 td=$&tc1
  meas tran t0 when v(xs1.gb1)=$&l0 fall=1 td=$&tc0
  meas tran h1 when v(xs1.ga1)=vh fall=1 td=$&tc1
  meas tran h0 when v(xs1.gb1)=vh fall=1 td=$&tc0
  let r10 = 0.1 * vsv
  let r90 = 0.9 * vsv
  meas tran a90 when v(xs1.ga1)=$&r90 fall=1 td=$&tc1
  meas tran a10 when v(xs1.ga1)=$&r10 fall=1 td=$&tc1
  meas tran p1 when v(o0p)=vh rise=1 td=$&tc1
  meas tran p0 when v(o0n)=vh rise=1 td=$&tc0
  meas tran cf1 when v(ck0)=vh fall=2
  meas tran rf1 when v(xs1.gb1)=vh rise=1 td=$&cf1
  meas tran c10 when v(ck0)=$&r10 rise=3
  meas tran c90 when v(ck0)=$&r90 rise=3
  meas tran ia avg i(vsa) from=2.45n to=4.45n
  let s1 = 1e12 * (t1 - tc1)
  let s0 = 1e12 * (t0 - tc0)
  let ds = s1
  if s0 > s1
    let ds = s0
  end
  let d1 = 1e12 * (h1 - tc1)
  let d0 = 1e12 * (h0 - tc0)
  let trise = 1e12 * (a10 - a90)
  let o1 = 1e12 * (p1 - tc1)
  let o0 = 1e12 * (p0 - tc0)
  let tck = 1e12 * (c90 - c10)
  let trs = 1e12 * (rf1 - cf1)
  let iua = -1e6 * ia
  echo "trim end $&st: settle of a 1 $&s1 ps, of a 0 $&s0 ps; 50 % crossing $&d1 / $&d0 ps; outputs of sampler 0 at 50 %: $&o1 / $&o0 ps"
  if st = 0
    echo "settle_trim_m15_ps = $&ds"
    echo "decide1_trim_m15_ps = $&d1"
    echo "decide0_trim_m15_ps = $&d0"
    echo "tap_fall_trim_m15_ps = $&trise"
    echo "reset_trim_m15_ps = $&trs"
    echo "thr1_trim_m15_mv = $&th1m"
    echo "thr0_trim_m15_mv = $&th0m"
  else
    echo "settle_trim_p15_ps = $&ds"
    echo "decide1_trim_p15_ps = $&d1"
    echo "decide0_trim_p15_ps = $&d0"
    echo "tap_fall_trim_p15_ps = $&trise"
    echo "reset_trim_p15_ps = $&trs"
    echo "thr1_trim_p15_mv = $&th1m"
    echo "thr0_trim_p15_mv = $&th0m"
    echo "clk_rise_ps = $&tck"
    echo "supply_ua = $&iua"
  end
  if ds > worst
    let worst = ds
  end
  destroy all
  let st = st + 1
end
if ok = 1
  echo "decide_settle_ps = $&worst"
else
  echo "sampler_race: a threshold or a decision could not be measured, no figure"
end
.endc
.end
