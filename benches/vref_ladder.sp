* vref_ladder bench: vref at every code, the steps, the ladder current, settling after a code change, kickback
* Needs cells vref_ladder, sampler and clkbuf, after the kit models, .temp and the corner's vdd and vddq parameters.
* Load: vref goes to the four real sampler cells (their vref inputs) over Cw_vref (25 fF, the vref route of the slice's
* top level), as in the slice. The samplers are clocked on their real phases through real clock drivers: four 500 MHz
* phases 0.5 ns apart (ck0, ck90, ck180, ck270), each from a pulse source with 50 ps edges through a kit inverter
* (N 1 / P 2, the divider's output stage) and a clkbuf cell; sampler k takes ck k as clk and ck k+2 as clkb, and sampler
* k-1's outputs as its DFE inputs (the slice's ring), with DFE code 4 (mid-range) and trim s = 0 (code 16), cal low.
* Each sampler output carries 3.5 fF (its srlatch input) and 5 fF of route (Cw_o*). ck90 and ck270 carry the slice's dummy gate loads and ck0 and
* ck180 the same gates for demux12's clock pins (6 x 1.68 um nfet and pfet each).
* dq at the lane's levels: a 15-bit PRBS at 2 Gb/s (x^4 + x^3 + 1, repeating every 7.5 ns, so every sampler sees every
* bit and both decisions) between 0 and the LVSTL high level 0.6 x VDDQ, from a 24 ohm Thevenin source (40 ohm driver
* || 60 ohm ODT) into the 200 fF pad and the 25 fF dq route (Cw_dq); 50 ps edges.
* code[5:0] comes from the logic as static CMOS levels: each bit is driven by a kit inverter (N 0.42 / P 0.84, a logic
* output) from a source with 100 ps edges.
* Part 1 (op at each code 0..63, clocks static): vref_c{code}_mv for every code; the lowest and highest (also as % of
* VDDQ); the largest and smallest step between adjacent codes (positive smallest step = monotonic); the largest
* deviation from the tap ratio (6 + code) / 115 of VDDQ (ratio_err_max_mv); the ladder's current from vddq.
* Part 2 (tran, samplers clocking throughout): code 31 from 0 to 150 ns: the kickback on vref over 100..150 ns, peak to
* peak (kick_pp_mv) and the mean shift from the static value at code 31 (kick_shift_mv), next to the lane's common mode;
* then code 32 at 150 ns (settle_mid_ns: the group change of the tree, every bit moves), 0 at 300 ns (settle_down_ns,
* 32 -> 0), 63 at 600 ns (settle_up_ns, the full scale 0 -> 63, the slowest: the largest step, onto the top tap whose
* Thevenin resistance is near the string's highest), end at 1100 ns. Each window's final value must lie within 2 mV of
* the static value of its code (the kick's mean shift is a few tenths of a mV), or the bench fails: a window too short. Settling: the last instant vref is more than 1 mV from its final value, the mean
* over the last 20 ns (ten clock cycles) of its window; the clock ripple rides on it, so a ripple above 2 mV peak to
* peak would show as slow settling (the window's length).
.param hi={0.6*vddq}
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
xdut vdd vddq 0 c5 c4 c3 c2 c1 c0 vref vref_ladder
cw_vref vref 0 25f
* code bits (vcbK is the inverse of bit K)
vcb0 cb0 0 dc 0 pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcb1 cb1 0 dc 0 pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcb2 cb2 0 dc 0 pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcb3 cb3 0 dc 0 pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcb4 cb4 0 dc 0 pwl(0 0 150n 0 150.1n {vdd} 600n {vdd} 600.1n 0)
vcb5 cb5 0 dc 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0)
xi0n c0 cb0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi0p c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi1n c1 cb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi1p c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi2n c2 cb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi2p c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi3n c3 cb3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi3p c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi4n c4 cb4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi4p c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi5n c5 cb5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi5p c5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* four clock phases: source (inverted phase) -> kit inverter N 1 / P 2 -> 5 fF route -> clkbuf -> ck k
vp0 p0b 0 pulse({vdd} 0 0 50p 50p 950p 2n)
vp1 p1b 0 pulse({vdd} 0 0.5n 50p 50p 950p 2n)
vp2 p2b 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
vp3 p3b 0 pulse({vdd} 0 1.5n 50p 50p 950p 2n)
xq0n p0 p0b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xq0p p0 p0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xq1n p1 p1b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xq1p p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xq2n p2 p2b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xq2p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xq3n p3 p3b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xq3p p3 p3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cw_p0 p0 0 5f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
cw_p3 p3 0 5f
xcb0 vdd 0 p0 ck0 clkbuf
xcb1 vdd 0 p1 ck90 clkbuf
xcb2 vdd 0 p2 ck180 clkbuf
xcb3 vdd 0 p3 ck270 clkbuf
xdn0 0 ck0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn1 0 ck90 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp1 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn2 0 ck180 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp2 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn3 0 ck270 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp3 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
* dq: PRBS 001001101011110 (0.5 ns a bit, bit boundaries 0.1 ns after a clock phase edge)
vdq dq0 0 pwl(0 0 1.1n 0 1.15n {hi} 1.6n {hi} 1.65n 0 2.6n 0 2.65n {hi} 3.6n {hi} 3.65n 0 4.1n 0 4.15n {hi}
+ 4.6n {hi} 4.65n 0 5.1n 0 5.15n {hi} 7.1n {hi} 7.15n 0 7.5n 0) r=0
rdq dq0 dq 24
cpad dq 0 200f
cw_dq dq 0 25f
* the four samplers (DFE code 4, trim s = 0, cal low)
vcal cal 0 0
vdf2 df2 0 {vdd}
vt4 t4 0 {vdd}
xs0 vdd 0 dq vref cal ck0 ck180 o3p o3n df2 0 0 t4 0 0 0 0 o0p o0n sampler
xs1 vdd 0 dq vref cal ck90 ck270 o0p o0n df2 0 0 t4 0 0 0 0 o1p o1n sampler
xs2 vdd 0 dq vref cal ck180 ck0 o1p o1n df2 0 0 t4 0 0 0 0 o2p o2n sampler
xs3 vdd 0 dq vref cal ck270 ck90 o2p o2n df2 0 0 t4 0 0 0 0 o3p o3n sampler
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
cl0p o0p 0 3.5f
cl0n o0n 0 3.5f
cl1p o1p 0 3.5f
cl1n o1n 0 3.5f
cl2p o2p 0 3.5f
cl2n o2n 0 3.5f
cl3p o3p 0 3.5f
cl3n o3n 0 3.5f
.control
save vref vdd vddq vq#branch o0p o1p o2p o3p
* The operating points solve to reltol 1e-5: at the default 1e-3 the samplers' nonlinear load let vref stop up to
* 0.1 mV (2 % of a step) from its solution, which showed as a step error.
option reltol=1e-5
* op creates a new plot each time, so the loop keeps its state in shell variables (set), not in vectors
op
let vd = v(vdd)
let vqq = v(vddq)
set vdv = "$&vd"
set vqv = "$&vqq"
set cc = 0
set vprev = 0
set vmin = 0
set vmax = 0
set v31 = 0
set v32 = 0
set smax = -1
set smin = 1
set emax = 0
set iq = 0
repeat 64
  let c = $cc
  let k = 0
  while k lt 6
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let lev = $vdv * (1 - bit)
    if k = 0
      alter vcb0 dc = $&lev
    end
    if k = 1
      alter vcb1 dc = $&lev
    end
    if k = 2
      alter vcb2 dc = $&lev
    end
    if k = 3
      alter vcb3 dc = $&lev
    end
    if k = 4
      alter vcb4 dc = $&lev
    end
    if k = 5
      alter vcb5 dc = $&lev
    end
    let k = k + 1
  end
  op
  let c = $cc
  let vr = v(vref)
  let vr_mv = 1e3 * vr
  echo "vref_c{$cc}_mv = $&vr_mv"
  let er = abs(vr - $vqv * (6 + c) / 115)
  if er gt $emax
    set emax = "$&er"
  end
  if c = 0
    set vmin = "$&vr"
  else
    let st = vr - $vprev
    if st gt $smax
      set smax = "$&st"
    end
    if st lt $smin
      set smin = "$&st"
    end
  end
  if c = 28
    let iqv = -i(vq)
    set iq = "$&iqv"
  end
  if c = 31
    set v31 = "$&vr"
  end
  if c = 32
    set v32 = "$&vr"
  end
  if c = 63
    set vmax = "$&vr"
  end
  set vprev = "$&vr"
  let cn = c + 1
  set cc = "$&cn"
end
let vref_min_mv = 1e3 * $vmin
let vref_max_mv = 1e3 * $vmax
let vref_min_pct = 100 * $vmin / $vqv
let vref_max_pct = 100 * $vmax / $vqv
let step_mean_mv = 1e3 * ($vmax - $vmin) / 63
let step_max_mv = 1e3 * $smax
let step_min_mv = 1e3 * $smin
let ratio_err_max_mv = 1e3 * $emax
let i_vddq_ua = 1e6 * $iq
echo "vref_min_mv = $&vref_min_mv"
echo "vref_max_mv = $&vref_max_mv"
echo "vref_min_pct = $&vref_min_pct"
echo "vref_max_pct = $&vref_max_pct"
echo "step_mean_mv = $&step_mean_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "ratio_err_max_mv = $&ratio_err_max_mv"
echo "i_vddq_ua = $&i_vddq_ua"
option reltol=1e-3
tran 50p 1100n
* kickback at code 31 while the samplers clock (100..150 ns, 25 clock cycles, after the start from the static point)
meas tran vkmax max v(vref) from=100n to=150n
meas tran vkmin min v(vref) from=100n to=150n
meas tran vkavg avg v(vref) from=100n to=150n
let kick_pp_mv = 1e3 * (vkmax - vkmin)
let kick_shift_mv = 1e3 * (vkavg - $v31)
echo "kick_pp_mv = $&kick_pp_mv"
echo "kick_shift_mv = $&kick_shift_mv"
* 31 -> 32 at 150 ns: settled when within 1 mV on both sides
meas tran vf3 avg v(vref) from=130n to=150n
meas tran vf4 avg v(vref) from=280n to=300n
meas tran vmx4 max v(vref) from=150n to=300n
meas tran vmn4 min v(vref) from=150n to=300n
let lo4 = vf4 - 1m
let hi4 = vf4 + 1m
meas tran ts4 when v(vref)=$&lo4 cross=last from=150n to=300n
let tlast = ts4
if vmx4 gt hi4
  meas tran ts5 when v(vref)=$&hi4 cross=last from=150n to=300n
  if ts5 gt tlast
    let tlast = ts5
  end
end
let settle_mid_ns = 1e9 * (tlast - 150n)
let step_31_32_mv = 1e3 * (vf4 - vf3)
let over_mv = 1e3 * (vmx4 - vf4)
let under_mv = 1e3 * (vf3 - vmn4)
* down: 32 -> 0 at 300 ns
meas tran vf2 avg v(vref) from=580n to=600n
let hi2 = vf2 + 1m
meas tran ts2 when v(vref)=$&hi2 cross=last from=300n to=600n
let settle_down_ns = 1e9 * (ts2 - 300n)
* up: 0 -> 63 at 600 ns (full scale)
meas tran vf1 avg v(vref) from=1080n to=1100n
let lo1 = vf1 - 1m
meas tran ts1 when v(vref)=$&lo1 cross=last from=600n to=1100n
let settle_up_ns = 1e9 * (ts1 - 600n)
* a window too short leaves its final value short of the static one: then the settling is not measured, the bench fails
let dv1 = abs(vf1 - $vmax)
let dv2 = abs(vf2 - $vmin)
let dv3 = abs(vf3 - $v31)
let dv4 = abs(vf4 - $v32)
if dv1 gt 2m
  echo "vref_ladder bench: 0 -> 63 not settled in its window"
  quit 1
end
if dv2 gt 2m
  echo "vref_ladder bench: 32 -> 0 not settled in its window"
  quit 1
end
if dv3 gt 2m
  echo "vref_ladder bench: code 31 not settled before the 31 -> 32 step"
  quit 1
end
if dv4 gt 2m
  echo "vref_ladder bench: 31 -> 32 not settled in its window"
  quit 1
end
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "step_31_32_mv = $&step_31_32_mv"
echo "overshoot_31_32_mv = $&over_mv"
echo "undershoot_31_32_mv = $&under_mv"
.endc
.end
