* vref_ladder bench: vref at every code (tt), and settling after a code change
* Needs cell vref_ladder, after the kit models, .temp and the corner's vdd and vddq parameters.
* code[5:0] comes from the logic as static CMOS levels: each bit is driven by a kit inverter (N 0.42 / P 0.84,
* a logic output) from an ideal source with 100 ps edges. vref is loaded by the four samplers' vref inputs:
* each a PMOS input gate plus the cal switch junction, ~6 fF (estimate until the sampler cell exists): 24 fF.
* Part 1 (op at each code 0..63): vref in mV, the lowest and highest (vref_min_mv, vref_max_mv, also as % of
* VDDQ), the largest and smallest step between adjacent codes (positive smallest step = monotonic), the ladder's
* current from vddq. Part 2 (tran): code 0 -> 63 at 100 ns, 63 -> 0 at 600 ns, 31 -> 32 at 1100 ns (group
* change of the tree: every bit moves) ... 32 at 1600 ns stays; settling time to within 1 mV (1/4 step) of the
* value at the end of each 500 ns window, and the largest excursion during the 31 -> 32 change.
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
xdut vdd vddq 0 c5 c4 c3 c2 c1 c0 vref vref_ladder
cload vref 0 24f
vcb0 cb0 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0 1600n 0 1600.1n {vdd})
xi0n c0 cb0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi0p c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
vcb1 cb1 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0 1600n 0 1600.1n {vdd})
xi1n c1 cb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi1p c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
vcb2 cb2 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0 1600n 0 1600.1n {vdd})
xi2n c2 cb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi2p c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
vcb3 cb3 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0 1600n 0 1600.1n {vdd})
xi3n c3 cb3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi3p c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
vcb4 cb4 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1100n {vdd} 1100.1n 0 1600n 0 1600.1n {vdd})
xi4n c4 cb4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi4p c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
vcb5 cb5 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd} 1600n {vdd} 1600.1n 0)
xi5n c5 cb5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi5p c5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.control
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
set smax = -1
set smin = 1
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
  echo "code $&c vref_mv $&vr_mv"
  if c = 0
    set vmin = "$&vr"
    let iqv = -i(vq)
    set iq = "$&iqv"
  else
    let st = vr - $vprev
    if st gt $smax
      set smax = "$&st"
    end
    if st lt $smin
      set smin = "$&st"
    end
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
let step_max_mv = 1e3 * $smax
let step_min_mv = 1e3 * $smin
let i_vddq_ua = 1e6 * $iq
echo "vref_min_mv = $&vref_min_mv"
echo "vref_max_mv = $&vref_max_mv"
echo "vref_min_pct = $&vref_min_pct"
echo "vref_max_pct = $&vref_max_pct"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "i_vddq_ua = $&i_vddq_ua"
tran 0.5n 2100n
* up: 0 -> 63 at 100 ns
meas tran vf1 find v(vref) at=599n
let lo1 = vf1 - 1m
meas tran ts1 when v(vref)=$&lo1 cross=last from=100n to=599n
let settle_up_ns = 1e9 * (ts1 - 100n)
* down: 63 -> 0 at 600 ns
meas tran vf2 find v(vref) at=1099n
let hi2 = vf2 + 1m
meas tran ts2 when v(vref)=$&hi2 cross=last from=600n to=1099n
let settle_down_ns = 1e9 * (ts2 - 600n)
* 31 -> 32 at 1600 ns (code 31 from 1100 ns)
meas tran vf3 find v(vref) at=1599n
meas tran vf4 find v(vref) at=2099n
meas tran vmx4 max v(vref) from=1600n to=2099n
meas tran vmn4 min v(vref) from=1600n to=2099n
let lo4 = vf4 - 1m
meas tran ts4 when v(vref)=$&lo4 cross=last from=1600n to=2099n
let settle_mid_ns = 1e9 * (ts4 - 1600n)
let step_mid_mv = 1e3 * (vf4 - vf3)
let over_mv = 1e3 * (vmx4 - vf4)
let under_mv = 1e3 * (vf3 - vmn4)
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "step_31_32_mv = $&step_mid_mv"
echo "overshoot_31_32_mv = $&over_mv"
echo "undershoot_31_32_mv = $&under_mv"
.endc
.end
