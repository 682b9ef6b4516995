* sampler_offset bench: raw offset, trim search with cal set, residual offset after trim
* Needs cell sampler (its xschem netlist), after the kit models, .temp, the corner's vdd/vddq parameters
* and, for a mismatch sample, the seed, as a signoff run prepends them. One run is one mismatch sample.
* Stimulus: clk/clkb are 500 MHz pulses (50 ps edges) through kit inverter pairs (N 1/P 2 then N 2/P 4,
* a clock-buffer output stage), 180 degrees apart. vref is the lane's input common mode, 175 mV at tt
* (0.2917 x vddq), through 3 kohm with 1.8 pF (the ladder's output resistance and MIM decap); dq comes
* from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance. cal, the
* DFE inputs (dfep = dfen = 0: the DFE off, both steering halves on, as while the previous sampler
* resets; code 0) and the trim bits are static levels. Each output carries 3.5 fF (one srlatch input)
* and 5 fF (the next sampler's DFE steering gates, 0.9..1.8 fF measured, with margin); the cell holds its own
* 5 fF of wire.
* Threshold: a bisection on the dc level of dq (11 steps over a window about vref), each step an
* operating point and a 3.3 ns transient of two clock cycles whose second decision (outp at 3.2 ns, 0.7 ns
* into the clk-high half) tells whether dq is above the threshold; the threshold is the mid-point of
* the last bracket, less vref (input-referred: positive means dq must exceed vref by that much for outp).
* 1. raw_mv: the threshold with trim code 0 and cal low, signed, window +-60 mV.
* 2. Trim search as the calibration logic does it: cal high (both pair inputs on vref), the signed trim
*    value s stepped from -15 to +15 (s < 0: trim4 = 0 and magnitude -s, which adds capacitance on the dq
*    side and lowers the threshold; s >= 0: trim4 = 1 and magnitude s), each code held for a 7.3 ns
*    transient of four clock cycles whose last three decisions are counted (outp at 0.7 ns into each
*    clk-high half). The code at the flip is the first code whose majority is outp low (threshold above
*    zero). trim_code = 16*trim4 + magnitude. No flip over the 31 codes: no figure, the bench fails.
* 3. residual_mv: with that code and cal low, the magnitude of the threshold, window +-30 mV.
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
vcal cal 0 dc 0
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
xdut vdd 0 dq vref cal clk clkb 0 0 0 0 0 t4 t3 t2 t1 t0 outp outn sampler
cl1 outp 0 3.5f
cl2 outn 0 3.5f
cl3 outp 0 5f
cl4 outn 0 5f
.control
let vhi = 2 * vh
let code = 0
let scode = 0
let ones = 0
let raw = 0
* ---- 1. raw offset: trim code 0, cal low
let lo = vcm - 0.06
let hi = vcm + 0.06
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
  destroy all
  let it = it + 1
end
let raw = 1000 * ((lo + hi) / 2 - vcm)
let rawok = 1
if lo < vcm - 0.0595
  let rawok = 0
end
if hi > vcm + 0.0595
  let rawok = 0
end
* ---- 2. trim search with cal high
alter vcal dc = $&vhi
let found = 0
let s = -15
while s < 16
  if found = 0
    let sg = 0
    let mg = 0 - s
    if s >= 0
      let sg = 1
      let mg = s
    end
    let m3 = floor(mg / 8)
    let m2 = floor(mg / 4) - 2 * m3
    let m1 = floor(mg / 2) - 4 * m3 - 2 * m2
    let m0 = mg - 8 * m3 - 4 * m2 - 2 * m1
    let v4 = sg * vhi
    let v3 = m3 * vhi
    let v2 = m2 * vhi
    let v1 = m1 * vhi
    let v0 = m0 * vhi
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    tran 5p 7.3n
    meas tran o1 find v(outp) at=3.2n
    meas tran o2 find v(outp) at=5.2n
    meas tran o3 find v(outp) at=7.2n
    let ones = 0
    if o1 > vh
      let ones = ones + 1
    end
    if o2 > vh
      let ones = ones + 1
    end
    if o3 > vh
      let ones = ones + 1
    end
    if ones < 2
      let found = 1
      let code = 16 * sg + mg
      let scode = s
    end
    destroy all
  end
  let s = s + 1
end
if found = 0
  echo "sampler_offset: no flip over the 31 trim codes (raw $&raw mV), no figure"
else
  if rawok = 1
    echo "raw_mv = $&raw"
  else
    echo "sampler_offset: raw offset outside +-60 mV, not printed"
  end
  echo "trim_code = $&code"
  echo "signed trim value at the flip: $&scode"
* ---- 3. residual with the trim code found, cal low
  alter vcal dc = 0
  let lo = vcm - 0.03
  let hi = vcm + 0.03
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
    destroy all
    let it = it + 1
  end
  let res = 1000 * ((lo + hi) / 2 - vcm)
  let resm = abs(res)
  if lo < vcm - 0.0295
    echo "sampler_offset: residual outside +-30 mV, no figure"
  else
    if hi > vcm + 0.0295
      echo "sampler_offset: residual outside +-30 mV, no figure"
    else
      echo "residual signed: $&res mV"
      echo "residual_mv = $&resm"
    end
  end
end
.endc
.end
