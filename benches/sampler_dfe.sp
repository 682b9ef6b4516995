* sampler_dfe bench: input-referred DFE tap of the sampler for each code 0..7
* Needs cells sampler, vref_ladder, clkbuf and srlatch (their xschem netlists), after the kit models, .temp and
* the corner's vdd/vddq parameters, as a signoff run prepends them.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0); cal low, trims at code 0 (s = 0), the DFE
* code shared by the four as in the receiver. The tap is measured on sampler 1, whose DFE input is sampler 0's
* decision.
* Clocks: four 500 MHz phases 500 ps apart (ph0 rises at 1 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270 their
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
* sits near the middle of its interval. Each srlatch's q drives a
* kit inverter (N 0.42 / P 0.84, a stand-in for demux12's input); each sampler holds its own 5 fF of output wire.
* Method: for each code, sampler 1's threshold after a previous 1 and after a previous 0 (sampler 0's decision,
* forced by a dq level 150 mV above or below vref in its intervals) by a bisection on sampler 1's dq level in its
* intervals (9 steps over vref +- 110 mV, 0.43 mV). Each step is one 4.3 ns transient (20 ps print step; the
* step itself is set by the truncation-error control) holding both trial levels: intervals 1.0..4.5 ns carry
* sampler 0 high, sampler 1 after a 1, sampler 2 high, sampler 3 low, sampler 0 low, sampler 1 after a 0,
* sampler 2 low, sampler 3 high; sampler 1's decisions are its outp 0.7 ns after its source clock edges (2.2 and
* 4.2 ns). The threshold is the mid-point of the last bracket, less vref. tapK = threshold after a 1 less
* threshold after a 0, for code K.
* Prints tap0_mv .. tap7_mv, tap_range_mv (code 7 less code 0) and least_step_mv (smallest difference of
* adjacent codes; positive means monotonic). A threshold that stays at an end of the window cannot be
* measured: the bench then prints no figure and fails.
.param vcode = 28
.param dfecode = 0
.param x1 = 0
.param x0 = 0
.param vrv = 0.175
.csparam vh = {vdd/2}
vsup vdd 0 {vdd}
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
vc0 s0i 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vc90 s90i 0 pulse(0 {vdd} 1.5n 50p 50p 950p 2n)
vc180 s180i 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
vc270 s270i 0 pulse({vdd} 0 1.5n 50p 50p 950p 2n)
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
* data: sampler 0 high, 1 after a 1, 2 high, 3 low, 0 low, 1 after a 0, 2 low, 3 high (intervals from 0.95 ns)
vdq dq0 0 pwl(0 {vrv+0.15} 1.45n {vrv+0.15} 1.5n {vrv+x1} 1.95n {vrv+x1} 2n {vrv+0.15} 2.45n {vrv+0.15}
+ 2.5n {vrv-0.15} 3.45n {vrv-0.15} 3.5n {vrv+x0} 3.95n {vrv+x0} 4n {vrv-0.15} 4.45n {vrv-0.15}
+ 4.5n {vrv+0.15})
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* DFE code (static levels, shared by the four samplers); trims at code 0
vdf2 f2 0 {vdd*(floor(dfecode/4)-2*floor(dfecode/8))}
vdf1 f1 0 {vdd*(floor(dfecode/2)-2*floor(dfecode/4))}
vdf0 f0 0 {vdd*(dfecode-2*floor(dfecode/2))}
* the four samplers, their srlatches and the latches' loads
xs0 vdd 0 dq vref 0 ck0 ck180 o3p o3n f2 f1 f0 0 0 0 0 0 o0p o0n sampler
xs1 vdd 0 dq vref 0 ck90 ck270 o0p o0n f2 f1 f0 0 0 0 0 0 o1p o1n sampler
xs2 vdd 0 dq vref 0 ck180 ck0 o1p o1n f2 f1 f0 0 0 0 0 0 o2p o2n sampler
xs3 vdd 0 dq vref 0 ck270 ck90 o2p o2n f2 f1 f0 0 0 0 0 0 o3p o3n sampler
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
alterparam vrv = $vrs
let taps = vector(8)
let bad = 0
let code = 0
while code < 8
  alterparam dfecode = $&code
  let lo1 = -0.11
  let hi1 = 0.11
  let lo0 = -0.11
  let hi0 = 0.11
  let it = 0
  while it < 9
    let m1 = (lo1 + hi1) / 2
    let m0 = (lo0 + hi0) / 2
    alterparam x1 = $&m1
    alterparam x0 = $&m0
    reset
    tran 20p 4.3n
    meas tran d1 find v(o1p) at=2.2n
    meas tran d0 find v(o1p) at=4.2n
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
  if lo1 < -0.1095
    let bad = 1
  end
  if hi1 > 0.1095
    let bad = 1
  end
  if lo0 < -0.1095
    let bad = 1
  end
  if hi0 > 0.1095
    let bad = 1
  end
  let th1 = 500 * (lo1 + hi1)
  let th0 = 500 * (lo0 + hi0)
  let taps[code] = th1 - th0
  echo "code $&code: threshold $&th1 mV after a 1, $&th0 mV after a 0 (from vref)"
  let code = code + 1
end
if bad = 1
  echo "sampler_dfe: a threshold left the +-110 mV window, no figure"
else
  let t0 = taps[0]
  echo "tap0_mv = $&t0"
  let t1 = taps[1]
  echo "tap1_mv = $&t1"
  let t2 = taps[2]
  echo "tap2_mv = $&t2"
  let t3 = taps[3]
  echo "tap3_mv = $&t3"
  let t4 = taps[4]
  echo "tap4_mv = $&t4"
  let t5 = taps[5]
  echo "tap5_mv = $&t5"
  let t6 = taps[6]
  echo "tap6_mv = $&t6"
  let t7 = taps[7]
  echo "tap7_mv = $&t7"
  let rng = taps[7] - taps[0]
  let least = taps[1] - taps[0]
  let k = 1
  while k < 7
    let st = taps[k+1] - taps[k]
    if st < least
      let least = st
    end
    let k = k + 1
  end
  echo "tap_range_mv = $&rng"
  echo "least_step_mv = $&least"
end
.endc
.end
