* model_trim: the sampler's input-referred threshold at each of the 32 trim codes (the model's trim_shift_v)
* Needs cell sampler (its xschem netlist), after the kit models, .temp and the corner's vdd/vddq parameters, as a
* signoff run or the model's fit (model/fit.py through the lane's Runner) prepends them.
* Stimulus as benches/sampler_offset.sp: clk/clkb are 500 MHz pulses (50 ps edges) through kit inverter pairs (N 1/P 2
* then N 2/P 4, a clock-buffer output stage), 180 degrees apart. vref is the lane's input common mode, 175 mV at tt
* (0.2917 x vddq), through 3 kohm with 1.8 pF (the ladder's output resistance and MIM decap); dq comes from a 24 ohm
* Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance. cal is low; the DFE inputs are
* dfep = dfen = 0 (the DFE inputs as while the previous sampler resets; see the method),
* DFE code 3. Each output carries 3.5 fF (one srlatch input) and 7 fF (the next sampler's OAI inputs, 5.25 um of nfet
* and 1.26 um of pfet gate, cells/sampler.sch), and 5 fF of route (Cw_*, the estimate moved out of the drawn cell). No mismatch: the threshold at trim s = 0 is the cell's systematic offset, and
* the model's offset_v is 0 for the lane's samplers.
* Method: the twelve codes that weigh each magnitude bit on each side of the sign (16 x trim4 + magnitude,
* interfaces section 3): 0, 1, 2, 4, 8, 15 and 16, 17, 18, 20, 24, 31; the fit composes the other codes from them
* (model/fit.py parse_trim). At each, a bisection on the dc level of dq: at codes 0 and 16 (s = 0) 9 steps over
* vref +- 45 mV (a final bracket of 0.18 mV); at the others 5 steps over +- 3 mV (0.19 mV) about the threshold that
* the code before it in the list predicts (the first magnitude 2.2 mV from s = 0, each next one in proportion to its
* magnitude), at codes 15 and 31 6 steps over +- 6 mV (0.19 mV). These were 10, 7 and 8 steps (0.09, 0.047 and
* 0.047 mV): 92 transients against 70. At tt (through the fit's runner on the netlists of the clean-clone CI at
* 65ebc31, the extracted sampler, 2026-12-21) the twelve figures moved by at most 0.073 mV (trim_c1_mv -3.554
* against -3.627), the composed trim_shift_v by at most 0.17 mV, dfe_mid_v and cm_offset_v by at most 0.044 mV, and
* the model's eye height, width, margins and trained codes not at all (on that CI's tt parameters with the trims'
* fields replaced); 218.5 against 261.1 CPU s, the two decks run side by side. A vref code is about 5 mV and a trim
* code about 1.5 mV. (Failure met: with +- 3 mV at code 15 too, the
* extracted sampler at ss put code 15 at -23.43 mV against the -26.40 mV predicted from code 8, at the window's
* end: the deck printed no figure and the fit stopped, signoff sim of bench model at ss, f30d4e0. The trim's
* weights are not exactly binary, and the full magnitude departs most from the line.) Each step is an operating point and a 3.3 ns transient of two clock cycles, whose second decision
* (outp at 3.2 ns, 0.7 ns into its clk-high half) tells whether dq is above the threshold; the threshold is the
* mid-point of the last bracket, less vref. (The first cycle's decision is not used: at tt it put the thresholds
* 1.0 mV higher at s = 0 and 2.6 mV higher at s = -15 than the second cycle's, the vref node's 5 ns time constant
* still settling from the operating point.) With dfep = dfen = 0 (and cal low) every DFE gate of the sampler (ga_k,
* gb_k: the OAI21 not(dfe_k and (dfep or cal))) is high and no DFE unit is on, whatever the code: the threshold
* carries no tap, as with code 0; in operation the previous sampler has always decided when a sampler takes its bit,
* so the code's units of one side are on.
* With the sampler of cells/sampler.sch at 313683e, at ff (this deck run by ngspice on the corner header of a signoff
* run, outside signoff): -1.54 mV at s = 0, -24.6 at code 15, +21.5 at code 31, every bit's weight of its side's
* sign; 174 CPU s.
* Prints trim_c{code}_mv = threshold for those twelve codes (input-referred: positive means dq must exceed vref by that
* much for a 1). A threshold at an end of its window cannot be measured: the deck then prints no figure.
* Sides (.param trimside): the two sides of the sign share nothing (each side's first code, 0 or 16, is bisected over
* the wide window, and each next code's window comes from the codes before it on its own side), so the fit runs
* them as two runs side by side: trimside = 1 the negative side alone (codes 0, 1, 2, 4, 8, 15), trimside = 2 the
* positive side alone (16, 17, 18, 20, 24, 31), trimside = 0 (the default, signoff sim's bench model_trim) both in
* one run, the negative side first. Each code's bisection visits the same levels in each form, and every step is
* its own operating point and transient, so the figures are the same in each form; the fit's parser takes the two
* runs' figures together (model/fit.py parse_trim). At ss (the two sides' runs at once through lane/runner.py on the
* header and cells of a model bench run at 1f5820c, extracted sampler, 2026-12-21), against that bench's own run of
* the whole deck: the twelve figures the same to the last digit (trim_c0 -2.37305 .. trim_c31 21.0059 mV); 72 and 71
* CPU s (user + system, the machine at a load of about 10) against 140 s for the whole deck, 93 and 92 s of wall time.
.param vcm={0.175*vddq/0.6}
.param trimside = 0
.csparam tside = {trimside}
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
vd1 d1 0 dc {vdd}
vd0 d0 0 dc {vdd}
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
xdut vdd 0 dq vref 0 clk clkb 0 0 0 d1 d0 t4 t3 t2 t1 t0 outp outn sampler
* the sampler's output routes: 5 fF each, the estimate that the sampler cell held before it was drawn
Cw_outp outp 0 5f
Cw_outn outn 0 5f
cl1 outp 0 3.5f
cl2 outn 0 3.5f
cl3 outp 0 7f
cl4 outn 0 7f
.control
let th = vector(32)
let bad = 0
let vhi = 2 * vh
compose clist values 0 1 2 4 8 15 16 17 18 20 24 31
* the codes of the side(s) run: list indices i0 .. i1 - 1 (trimside 1: the negative side, 2: the positive side)
let i0 = 0
let i1 = 12
if tside = 1
  let i1 = 6
end
if tside = 2
  let i0 = 6
end
let okside = 0
if tside = 0
  let okside = 1
end
if tside = 1
  let okside = 1
end
if tside = 2
  let okside = 1
end
if okside = 0
  echo "model_trim: trimside $&tside is not 0, 1 or 2, no figure"
  let bad = 1
  let i1 = 0
end
let idx = i0
while idx < i1
  let code = clist[idx]
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * b4
  let b2 = floor(code / 4) - 4 * b4 - 2 * b3
  let b1 = floor(code / 2) - 8 * b4 - 4 * b3 - 2 * b2
  let b0 = code - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  let v4 = b4 * vhi
  let v3 = b3 * vhi
  let v2 = b2 * vhi
  let v1 = b1 * vhi
  let v0 = b0 * vhi
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  * window: +-45 mV and 9 steps at codes 0 and 16 (s = 0); elsewhere +-3 mV about the threshold that the code before
  * it in the list predicts, 5 steps, and +-6 mV, 6 steps, at codes 15 and 31
  let half = floor(code / 16)
  let mag = code - 16 * half
  if mag = 0
    let w = 0.045
    let nit = 9
    let c0 = vcm
  else
    let dir = 2 * half - 1
    let base = th[16 * half]
    let pc = clist[idx - 1]
    let pm = pc - 16 * half
    let tp = th[pc]
    if pm = 0
      let pred = base + dir * 2.2
    else
      let pred = base + (tp - base) * mag / pm
    end
    let c0 = vcm + pred / 1000
    let w = 0.003
    let nit = 5
    if mag = 15
      * the full magnitude departs most from the line through the bit before it (the trim's weights are not
      * exactly binary): +-6 mV, 6 steps (0.19 mV)
      let w = 0.006
      let nit = 6
    end
  end
  let lo = c0 - w
  let hi = c0 + w
  let it = 0
  while it < nit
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
  if lo < c0 - 0.999 * w
    let bad = 1
  end
  if hi > c0 + 0.999 * w
    let bad = 1
  end
  let th[code] = 1000 * ((lo + hi) / 2 - vcm)
  let tc = th[code]
  echo "code $&code: threshold $&tc mV"
  let idx = idx + 1
end
if bad = 1
  echo "model_trim: a threshold left its window, no figure"
else
  let idx = i0
  while idx < i1
    let code = clist[idx]
    let tc = th[code]
    echo "trim_c{$&code}_mv = $&tc"
    let idx = idx + 1
  end
end
.endc
.end
