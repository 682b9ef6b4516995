* model_aperture: the sampler's effective sampling instant, and the quantities of its input-referred noise estimate
* Needs cell sampler (its xschem netlist), after the kit models, .temp and the corner's vdd/vddq parameters, as a
* signoff run or the model's fit (model/fit.py through the lane's Runner) prepends them.
* Stimulus as benches/sampler_offset.sp: clk/clkb are 500 MHz pulses (50 ps edges) through kit inverter pairs (N 1/P 2
* then N 2/P 4, a clock-buffer output stage), 180 degrees apart, on their own supply. vref is the lane's input common
* mode, 175 mV at tt (0.2917 x vddq), through 3 kohm with 1.8 pF; dq comes from a 24 ohm Thevenin source (40 ohm
* driver || 60 ohm ODT) with 400 fF of pad capacitance. cal low, trim code 16 (s = 0), DFE code 3 with dfep = dfen = 0
* (no DFE unit on: each gate ga_k / gb_k is the OAI21 not(dfe_k and (dfep or cal)), high with dfep = dfen = cal = 0).
* Each output carries 3.5 fF and 7 fF (one srlatch input; the next sampler's OAI inputs, 5.25 um of nfet and 1.26 um
* of pfet gate, cells/sampler.sch) and 5 fF of route (Cw_*).
* 1. Aperture: dq steps from vref - 30 mV to vref + 30 mV (50 ps edge, the source's) at a time ts swept against the
*    second clk rising edge (about 2.56 ns); the decision of that cycle (outp at 3.2 ns) is 1 when the step came
*    early enough. A bisection on ts (11 steps over 2.2 .. 2.9 ns, 0.3 ps) finds the flip; a last run at the flip
*    measures the 50 % crossing of dq at the sampler's pin (vref) and the 50 % rising crossing of its clk pin:
*    aperture_ps = dq crossing - clk crossing (the effective sampling instant after the clock's 50 % crossing).
* 2. Noise estimate (the model's noise_vrms, computed by model/fit.py from these figures): with dq at vref + 2 mV
*    and at vref - 2 mV (dc), the differential voltage of the integrating nodes (dip - din_) at the moment stage 2
*    starts to resolve (the first X node 10 % of the supply below its precharge), its difference over the 4 mV
*    step is the integrating gain noise_gain; the charge that the sampler's own supply delivers from clkb's falling
*    50 % crossing (the integration's start) to that moment, over twice the mean integrating-node voltage then, is
*    the estimate of one integrating node's capacitance noise_cint_ff (it counts every node that the stage-1 tail
*    charges, so it overstates the capacitance, and the noise estimate from it is low rather than high).
* With the sampler of cells/sampler.sch at 313683e, at ff (this deck run by ngspice on the corner header of a signoff
* run, outside signoff): aperture_ps 61.0, noise_gain -4.11, noise_cint_ff 28.7; 29 CPU s.
* Each measure that can fail is preset (a failed ngspice meas keeps its old value) and checked: a figure whose measure
* failed is not printed, and the fit (model/fit.py) then fails on the missing figure.
.param vcm={0.175*vddq/0.6}
.param ts=2.5n
.param amp=0.03
.param ofs=0
.csparam vh={vdd/2}
.csparam vcm={0.175*vddq/0.6}
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vc0 c0i 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
vc1 c1i 0 pulse({vdd} 0 0.5n 50p 50p 950p 2n)
xn1 m0 c0i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp1 m0 c0i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn2 clk m0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xp2 clk m0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xn3 m1 c1i 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp3 m1 c1i vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn4 clkb m1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xp4 clkb m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* reference and data
vvr vr0 0 {vcm}
rvr vr0 vref 3k
cvr vref 0 1.8p
vdq dq0 0 pulse({vcm+ofs-amp} {vcm+ofs+amp} {ts-25p} 50p 50p 10n 20n)
rdq dq0 dq 24
cdq dq 0 400f
vd1 d1 0 dc {vdd}
vd0 d0 0 dc {vdd}
vt4 t4 0 dc {vdd}
xdut vddd 0 dq vref 0 clk clkb 0 0 0 d1 d0 t4 0 0 0 0 outp outn sampler
* the sampler's output routes: 5 fF each, the estimate that the sampler cell held before it was drawn
Cw_outp outp 0 5f
Cw_outn outn 0 5f
cl1 outp 0 3.5f
cl2 outn 0 3.5f
cl3 outp 0 7f
cl4 outn 0 7f
.control
* vectors made before the first transient live in the constant plot and survive 'destroy'
let apt = vector(2)
let vd = vector(2)
let cq = vector(2)
let lo = 2.2e-9
let hi = 2.9e-9
let bad = 0
let nbad = 0
let it = 0
while it < 11
  let x = (lo + hi) / 2
  alterparam ts = $&x
  reset
  tran 5p 3.3n
  meas tran vo find v(outp) at=3.2n
  if vo > vh
    let lo = x
  else
    let hi = x
  end
  destroy tran1
  let it = it + 1
end
if lo < 2.2001e-9
  let bad = 1
end
if hi > 2.8999e-9
  let bad = 1
end
let x = (lo + hi) / 2
alterparam ts = $&x
reset
tran 5p 3.3n
let tck = -1
let tdq = -1
meas tran tck when v(clk)=vh rise=2
meas tran tdq when v(dq)=vcm rise=1 td=2n
if tck < 0
  let bad = 1
end
if tdq < 0
  let bad = 1
end
let apt[0] = 1e12 * (tdq - tck)
destroy tran1
* noise: dq dc at vref +- 2 mV (amp 0)
let k = 0
while k < 2
  alterparam amp = 0
  if k = 0
    alterparam ofs = 0.002
  else
    alterparam ofs = -0.002
  end
  reset
  tran 2p 3.3n
  * the first X node 10 % below its precharge: each crossing preset beyond the run's end (only one X node may fall)
  let tcb = -1
  let txp = 1
  let txn = 1
  meas tran tcb when v(clkb)=vh fall=2
  let x90 = 0.9 * 2 * vh
  if tcb > 0
    meas tran txp when v(xdut.xp)=$&x90 fall=1 td=$&tcb
    meas tran txn when v(xdut.xn)=$&x90 fall=1 td=$&tcb
  end
  let tr = txp
  if txn < txp
    let tr = txn
  end
  if tcb < 0
    let nbad = 1
  end
  if tr > 3.3e-9
    let nbad = 1
  end
  if nbad = 0
    meas tran vp find v(xdut.dip) at=$&tr
    meas tran vn find v(xdut.din_) at=$&tr
    meas tran qd integ i(vdut) from=$&tcb to=$&tr
    let vd[k] = vp - vn
    let cq[k] = -qd / (vp + vn)
    let tru = 1e12 * (tr - tcb)
    echo "noise run $&k: resolve $&tru ps after clkb falls, dip $&vp V, din_ $&vn V, charge $&qd C"
  else
    echo "model_aperture: noise run $&k: clkb's edge or the X nodes' fall was not found"
  end
  destroy tran1
  let k = k + 1
end
let gain = (vd[0] - vd[1]) / 0.004
let cint = 1e15 * (cq[0] + cq[1]) / 2
if bad = 1
  echo "model_aperture: the decision did not flip inside 2.2 .. 2.9 ns, or its crossings were not found: no aperture_ps"
else
  let a = apt[0]
  echo "aperture_ps = $&a"
end
if nbad = 1
  echo "model_aperture: no noise_gain, no noise_cint_ff"
else
  echo "noise_gain = $&gain"
  echo "noise_cint_ff = $&cint"
end
.endc
.end
