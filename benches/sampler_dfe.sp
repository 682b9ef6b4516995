* sampler_dfe bench: input-referred DFE tap of the sampler for each code 0..7
* Needs cell sampler (its xschem netlist), after the kit models, .temp and the corner's vdd/vddq
* parameters, as a signoff run prepends them.
* Stimulus: clk/clkb are 500 MHz pulses (50 ps edges) through kit inverter pairs (N 1/P 2 then N 2/P 4,
* a clock-buffer output stage), 180 degrees apart. vref is the lane's input common mode, 175 mV at tt
* (0.2917 x vddq), through 3 kohm with 1.8 pF (the ladder's output resistance and MIM decap); dq comes
* from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance.
* dfep/dfen (the previous sampler's decision) come through kit inverters (N 0.84 / P 1.68, near a sampler's
* output stage); the code bits dfe2..0 are static levels. Each output carries 3.5 fF (one srlatch input)
* and 5 fF (the next sampler's DFE steering gates, 0.9..1.8 fF measured, with margin); the cell holds its own
* 5 fF of wire.
* Method: for each code and each feedback (dfep high = previous bit 1, or dfen high = previous bit 0), a
* bisection on the dc level of dq (11 steps over vref +- 150 mV, 0.15 mV resolution). Each step is an
* operating point and a 3.3 ns transient of two clock cycles; the decision of the second cycle (outp at
* 3.2 ns, 0.7 ns into its clk-high half) says whether dq is above the threshold. The threshold is the
* mid-point of the last bracket, less vref. tapK = threshold(dfep high) - threshold(dfen high) for code K.
* Prints tap0_mv .. tap7_mv, tap_range_mv (code 7 less code 0) and least_step_mv (smallest difference of
* adjacent codes; positive means monotonic). A threshold that stays at an end of the window cannot be
* measured: the bench then prints no figure and fails.
.param vcm={0.175*vddq/0.6}
.csparam vh={vdd/2}
.csparam vcm={0.175*vddq/0.6}
vsup vdd 0 {vdd}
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
vdq dq0 0 dc {vcm}
rdq dq0 dq 24
cdq dq 0 400f
* previous decision through sampler-sized inverters: the source is the complement of the level
vfpi fpi 0 dc 0
vfni fni 0 dc 0
xn5 fp fpi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xp5 fp fpi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
xn6 fn fni 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xp6 fn fni vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0
vd2 d2 0 dc 0
vd1 d1 0 dc 0
vd0 d0 0 dc 0
xdut vdd 0 dq vref 0 clk clkb fp fn d2 d1 d0 0 0 0 0 0 outp outn sampler
cl1 outp 0 3.5f
cl2 outn 0 3.5f
cl3 outp 0 5f
cl4 outn 0 5f
.control
let taps = vector(8)
let bad = 0
let code = 0
while code < 8
  let b2 = floor(code / 4)
  let b1 = floor(code / 2) - 2 * b2
  let b0 = code - 4 * b2 - 2 * b1
  let v2 = b2 * 2 * vh
  let v1 = b1 * 2 * vh
  let v0 = b0 * 2 * vh
  alter vd2 dc = $&v2
  alter vd1 dc = $&v1
  alter vd0 dc = $&v0
  let th1 = 0
  let th0 = 0
  let fb = 0
  while fb < 2
    * fb = 0: dfep high (previous bit 1); fb = 1: dfen high (previous bit 0)
    if fb = 0
      alter vfpi dc = 0
      let vfn = 2 * vh
      alter vfni dc = $&vfn
    else
      let vfp = 2 * vh
      alter vfpi dc = $&vfp
      alter vfni dc = 0
    end
    let lo = vcm - 0.15
    let hi = vcm + 0.15
    let it = 0
    while it < 11
      let x = (lo + hi) / 2
      alter vdq dc = $&x
      tran 5p 3.3n
      meas tran vo find v(outp) at=3.2n
      if vo > vh
        let hi = x
      else
        let lo = x
      end
      destroy tran1
      let it = it + 1
    end
    if lo < vcm - 0.149
      let bad = 1
    end
    if hi > vcm + 0.149
      let bad = 1
    end
    if fb = 0
      let th1 = 1000 * ((lo + hi) / 2 - vcm)
    else
      let th0 = 1000 * ((lo + hi) / 2 - vcm)
    end
    let fb = fb + 1
  end
  let taps[code] = th1 - th0
  let tk = taps[code]
  echo "code $&code: threshold $&th1 mV after a 1, $&th0 mV after a 0"
  let code = code + 1
end
if bad = 1
  echo "sampler_dfe: a threshold left the +-150 mV window, no figure"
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
