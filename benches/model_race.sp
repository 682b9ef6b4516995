* model_race: the direct DFE's race against the input overdrive (the model's race_t50_s, race_overdrive_v, tap_rise_s)
* Needs cell sampler (its xschem netlist), after the kit models, .temp and the corner's vdd/vddq parameters, as a
* signoff run or the model's fit (model/fit.py through the lane's Runner) prepends them.
* Set-up as benches/sampler_race.sp: two samplers on their real phases, with real clock edges. Four 500 MHz phases
* 500 ps apart (ph0 rises at 1 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270 their complements), each a PWL with
* 50 ps edges through its own kit inverter pair (N 1/P 2 then N 2/P 4, a clock-buffer output stage) loaded by 10 fF
* more (the route and the other sampler pin on that phase in the lane, estimate). A takes ph0 as clk and ph180 as
* clkb; B takes ph90 and ph270, as samplers 0 and 1. vref is the lane's input common mode, 175 mV at tt (0.2917 x
* vddq), through 3 kohm with 1.8 pF (the ladder's output resistance and MIM decap); dq, shared by A and B, comes from
* a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance. A's outp/outn drive B's
* dfep/dfen and one srlatch input each (3.5 fF); B's outputs carry 3.5 fF and 5 fF; each output also carries 5 fF of
* route (Cw_*, the estimate moved out of the drawn cell). A's DFE is idle (dfep = dfen = 0), B's DFE code is 3, both trims are code 16 (s = 0), cal is low.
* Decisions: A decides on each ph0 rising edge, at 1 ns (a 20 mV warm-up 1) and then at 3 + 2i ns, i = 0..11, on
* dq = vref + od for i even (a 1) and vref - od for i odd (a 0), with od = 5, 10, 20, 50, 100, 150 mV, each
* magnitude once of each sign; dq moves 1 ns after each decision (while A resets), with a 50 ps edge. Overdrives
* under 5 mV are not used: A's threshold in this set-up sits a few mV below vref (decisions of a 0 at -1 and -2 mV
* went the wrong way at tt: the kickback that the two samplers leave on vref through the ladder's 3 kohm depends on
* the previous decisions), so the model takes the regenerative log law below 5 mV (model/pd_model.py).
* Figures, for each decision: from the 50 % rising crossing of A's clk pin to the 50 % crossing (of its final value,
* its level 0.9 ns after that clock edge) of the tap at B's DFE input (the net of A's outp for a 1, of A's outn for
* a 0). race_od{m}_ps for m = 5, 10, 20, 50, 100, 150 mV is the larger of the two signs; tap_rise_ps is the
* larger 10-90 % rise of that net of the two 20 mV decisions. A decision that went the wrong way (the expected net
* below half the supply 0.9 ns after the edge) leaves its figure unprinted.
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
* clocks: period 2 ns, ph0 high from 1 ns + 2k ns for 1 ns (50 ps edges), ph90 0.5 ns later
v0 p0i 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
v180 p180i 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
v90 p90i 0 pulse(0 {vdd} 1.475n 50p 50p 950p 2n)
v270 p270i 0 pulse({vdd} 0 1.475n 50p 50p 950p 2n)
xc0 p0i ph0 vdd ckdrv
xc90 p90i ph90 vdd ckdrv
xc180 p180i ph180 vdd ckdrv
xc270 p270i ph270 vdd ckdrv
* reference and data
vvr vr0 0 {vcm}
rvr vr0 vref 3k
cvr vref 0 1.8p
vdq dq0 0 pwl(0 {vcm+0.02} 2n {vcm+0.02}
+ 2.05n {vcm+0.005} 4n {vcm+0.005} 4.05n {vcm-0.005} 6n {vcm-0.005}
+ 6.05n {vcm+0.010} 8n {vcm+0.010} 8.05n {vcm-0.010} 10n {vcm-0.010}
+ 10.05n {vcm+0.020} 12n {vcm+0.020} 12.05n {vcm-0.020} 14n {vcm-0.020}
+ 14.05n {vcm+0.050} 16n {vcm+0.050} 16.05n {vcm-0.050} 18n {vcm-0.050}
+ 18.05n {vcm+0.100} 20n {vcm+0.100} 20.05n {vcm-0.100} 22n {vcm-0.100}
+ 22.05n {vcm+0.150} 24n {vcm+0.150} 24.05n {vcm-0.150} 26n {vcm-0.150})
rdq dq0 dq 24
cdq dq 0 400f
vd1 dc1 0 {vdd}
vd0 dc0 0 {vdd}
vta ta4 0 {vdd}
xa vdda 0 dq vref 0 ph0 ph180 0 0 0 0 0 ta4 0 0 0 0 ap an sampler
xb vddb 0 dq vref 0 ph90 ph270 ap an 0 dc1 dc0 ta4 0 0 0 0 bp bn sampler
* the sampler's output routes: 5 fF each, the estimate that the sampler cell held before it was drawn
Cw_ap ap 0 5f
Cw_an an 0 5f
Cw_bp bp 0 5f
Cw_bn bn 0 5f
cla1 ap 0 3.5f
cla2 an 0 3.5f
clb1 bp 0 3.5f
clb2 bn 0 3.5f
clb3 bp 0 5f
clb4 bn 0 5f
.control
tran 5p 26.2n
let ods = vector(6)
let ods[0] = 5
let ods[1] = 10
let ods[2] = 20
let ods[3] = 50
let ods[4] = 100
let ods[5] = 150
let r10 = 0.1 * vsv
let r90 = 0.9 * vsv
let bad = 0
let t50 = vector(12)
let trs = vector(2)
let i = 0
while i < 12
  let rk = i + 2
  meas tran tc when v(ph0)=vh rise=$&rk
  let tf = tc + 0.9e-9
  let half = floor(i / 2)
  if i - 2 * half = 0
    meas tran vf find v(ap) at=$&tf
  else
    meas tran vf find v(an) at=$&tf
  end
  if vf < vh
    let bad = 1
    echo "model_race: decision $&i went the wrong way"
  else
    let l50 = 0.5 * vf
    if i - 2 * half = 0
      meas tran th when v(ap)=$&l50 rise=1 td=$&tc
    else
      meas tran th when v(an)=$&l50 rise=1 td=$&tc
    end
    let t50[i] = 1e12 * (th - tc)
    if half = 2
      let l10 = 0.1 * vf
      let l90 = 0.9 * vf
      if i - 2 * half = 0
        meas tran ta when v(ap)=$&l10 rise=1 td=$&tc
        meas tran tb when v(ap)=$&l90 rise=1 td=$&tc
      else
        meas tran ta when v(an)=$&l10 rise=1 td=$&tc
        meas tran tb when v(an)=$&l90 rise=1 td=$&tc
      end
      let trs[i - 4] = 1e12 * (tb - ta)
    end
  end
  let ti = t50[i]
  let odi = ods[half]
  echo "decision $&i: overdrive $&odi mV, clock to tap 50 % $&ti ps"
  let i = i + 1
end
if bad = 1
  echo "model_race: no figure"
else
  let m = 0
  while m < 6
    let a = t50[2 * m]
    let b = t50[2 * m + 1]
    if b > a
      let a = b
    end
    let odm = ods[m]
    echo "race_od{$&odm}_ps = $&a"
    let m = m + 1
  end
  let a = trs[0]
  if trs[1] > a
    let a = trs[1]
  end
  echo "tap_rise_ps = $&a"
end
.endc
.end
