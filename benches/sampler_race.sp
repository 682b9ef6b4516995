* sampler_race bench: the direct DFE race and the sampler's decision time against its input overdrive
* Needs cells sampler, vref_ladder, clkbuf and srlatch (their xschem netlists), after the kit models, .temp and
* the corner's vdd/vddq parameters, as a signoff run or the model's fit (model/fit.py through the lane's Runner)
* prepends them. The row is held at the slow corner; the fit runs the deck at each corner for the model's race table.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0). Sampler 0 decides, sampler 1 takes the tap.
* All four have the DFE code .param dfecode = 3: the DFE budget's code at the slow corner for these taps (h1 about
* 49..57 mV; code 3's tap 53.2 mV at ss in benches/sampler_dfe.sp) and the same trim; cal is low.
* The tap at the next sampler: sampler 1's DFE is seven pfet units a side from its tail into its integrating
* nodes, binary-weighted by their gates, each gate an OAI21 of its code bit and the feedback (cells/sampler.sch):
* ga_k = not(dfe_k and (dfep or cal)) on the dip side, gb_k on the din_ side. A 1 of sampler 0 (its outp, sampler
* 1's dfep) pulls ga_k low for every bit k set in the code, a 0 (outn, dfen) gb_k: with code 3, ga1 and ga0 (three
* units) for a 1, gb1 and gb0 for a 0. The tap's gates are those enabled gates; each falls from vdd to about 0.
* Clocks: four 500 MHz phases 500 ps apart (ph0 rises at 0.4 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270 their
* complements), each an ideal pulse with 50 ps edges through two kit inverters (N 1/P 2, N 2/P 4: a stand-in for
* the divider's output stage), 5 fF of top-level wire (Cw_p*, as in the receiver) and the real clkbuf cell, whose
* output carries its own wire estimate and the two sampler clock pins of that phase, plus the receiver's other
* clock load: demux12's clock inputs on ck0/ck180 and the equal dummy gates on ck90/ck270 (kit nfet and pfet
* gates, 6 x 1.68 um each, as in the receiver; demux12 itself is not in this deck).
* Reference: the real vref_ladder at .param vcode (the ladder code nearest the lane's input common mode,
* 175 mV at tt: code 28, 177.4 mV, of the ladder's 31.3..360 mV), code bits static levels, plus Cw_vref (25 fF,
* the route to the four samplers, as in the receiver). Data: dq from a 24 ohm Thevenin source (40 ohm driver ||
* 60 ohm ODT) with 400 fF of pad capacitance and Cw_dq (25 fF); one level a 500 ps interval from 0.35 ns, sampler
* k's level reached at its source clock edge (50 ps edges) and held 450 ps, so that its clock pin's 50 % crossing
* (190..240 ps later) sits near the middle of its interval. Each srlatch's q drives a kit inverter (N 0.42 / P
* 0.84, a stand-in for demux12's input); each sampler's outp and outn carry 5 fF of output route (Cw_o*: the
* estimate moved out of the drawn cell).
* One decision a run: sampler 0 decides at its second clock edge (2.4 ns) on the trial level y (interval 4), after
* its first evaluation (0.4 ns, interval 0; no threshold is read there, the first after the operating point). A 1
* after a 1: intervals 0..3 low, low, low, high (sampler 3's forced 1 is sampler 0's previous bit), then y, then
* high (sampler 1's bit) to the end; a 0 after a 0: the mirror (high, high, high, low, y, low). So sampler 0's own
* previous decision (its srlatch's state) is the other value in both, and each decision's history is its own: with
* the 1 and the 0 in one transient (the earlier form of this bench), the 1's threshold depended on the outcome of
* the 0 decided 2 ns before it (what that decision leaves in the array), so that a bisection of both at once, the
* 0's trial going either way, put the 1's threshold 0.4 mV high (tt, s = +15, 10 ps step: 58.55 against 58.15 mV)
* and its "0.1 mV" run at about 0.5 mV; in runs where the 0 before it was always decided 0, the 1's threshold did not
* move with that 0's overdrive (0.1 against 50 mV at ss: the same to 7.8 uV).
* Threshold in force, for each trim end and sign: a bisection on y on the timing runs' own step control (2 ps print
* step, 10 ps largest step), each run to 3.35 ns (the same time points as the timing runs' up to there: the same
* tran settings, and y enters only at 2.35 ns), the decision read on sampler 0's outp at 3.3 ns (0.7 ns after its
* clk pin's crossing, before its reset): 9 steps over vref +- 150 mV (0.59 mV), or, when the bracket stays at an
* end, 10 steps over +- 300 mV (the drawn cell's thresholds may lie beyond 150 mV); at the table's trim end 6 more
* steps (9.2 uV). The threshold is the mid-point of the last bracket; one that stays at an end of the +- 300 mV
* window prints no figure. The step control moves a threshold by up to 2.8 mV (20 against 10 ps largest step, the
* 0 after a 0 at ff), far more than the table's smallest overdrive: each threshold is found at the step of the
* runs that use it.
* Timing runs (2 ps print step, 10 ps largest step): the row, 20 mV beyond the threshold (a 1 at threshold + 20 mV,
* a 0 at threshold - 20 mV; 20 mV to within 0.3 mV), at trim s = -15 and s = +15 (the ends of its range, the trim
* capacitance largest on one side), to 4.5 ns; then, at the trim end whose settle is the larger (the first on a
* tie), the table: 0.1, 1, 5 and 50 mV beyond the threshold, each sign, to 3.55 ns (its 20 mV entry is the row's run
* at that end). At a 5 ps largest step (an earlier form, ss) the times moved by at most 0.6 ps against 10 ps. At a
* 20 ps step (the same deck with its thresholds found at 20 ps too) the row moved by up to 1.6 ps and the table by
* up to 4.7 ps (tt, ss), but at ff, where the latch regenerates with a time constant of 11.5 ps, the 0's 0.1 mV
* decision came only 5.6 ps after its 1 mV one (the 1's 23 ps): the step did not resolve it (the check below).
* Checks (any failing one prints no figure and the bench fails): sampler 0 decided its bit (its outp for a 1, outn
* for a 0, above vdd/2 0.9 ns after its clk pin's 50 % crossing); sampler 3 held the forced previous bit at that
* crossing; the other side's gate of each enabled bit and both gates of a bit that is not set stayed above vdd/2;
* every crossing was found (each measure preset: a failed ngspice meas keeps its old value); in each sign the
* table's time falls as the overdrive grows; the 1's and the 0's time from 1 mV to 0.1 mV agree within 20 % (the
* latch is the same for both: a 0.1 mV decision that the step control did not resolve shows there).
* Figures (times from the 50 % rising crossing of sampler 0's clk pin):
*   decide_settle_ps: the time when the tap at sampler 1 is within 5 % of its final value: the first entry of each
*     enabled gate within 5 % of its swing (vdd to its level 0.9 ns after the crossing, near the end of the
*     clk-high half), the latest enabled gate; the larger of the two signs at the worse trim end (the row).
*   dt_od0p1_ps, dt_od1_ps, dt_od5_ps, dt_od20_ps, dt_od50_ps: the decision time at 0.1, 1, 5, 20, 50 mV of
*     overdrive from the threshold in force, to the latest enabled gate's 50 % crossing (vdd/2), the larger of the
*     two signs, at the table's trim end (table_trim, -15 or 15): what the model charges the race with
*     (model/fit.py parse_race). regen_tau1_ps, regen_tau0_ps: (t(0.1 mV) - t(1 mV)) / ln 10 for the 1 and for the
*     0, the latch's regeneration time constant.
*   tap_fall_ps: the largest 90-10 % fall of an enabled gate in the row's runs (the model's tap_rise_s).
*   kickback_mv: vref at sampler 1's decision (its deciding output, outp after the 1, outn after the 0, at 50 %)
*     less vref at the start of its clock edge (its clk pin at 10 %, its first edge after sampler 0's), in the row's
*     runs, the larger magnitude with its sign; kickback_peak_mv: the largest deviation of vref from that start
*     value between the two instants.
*   Also, per trim end (m15, p15): settle, decide1/decide0 (50 % crossing, the 1 and the 0), tap_fall, reset (clk
*   falling 50 % to the last of the decided side's enabled gates back at 50 % at sampler 0's reset), kickback,
*   kickback_peak, thr1/thr0 (the thresholds in force, mV from vref); clk_rise_ps (10-90 % of sampler 0's clk pin);
*   supply_ua (sampler 0's mean supply current over one clock period, 2.45 .. 4.45 ns, the mean of the two signs at
*   s = +15).
* Figures (schematic, signoff sim of this bench at each corner, cells/sampler.sch at 313683e; tt / ss / ff):
*   decide_settle_ps 269.2 / 338.6 / 217.3 (the worse trim end s = +15 at each; s = -15: 265.9 / 335.1 / 215.9);
*   dt_od0p1 / 1 / 5 / 20 / 50: tt 341.3 / 295.7 / 264.3 / 240.6 / 229.2, ss 442.8 / 376.7 / 331.6 / 297.9 / 282.6,
*   ff 257.9 / 231.6 / 211.2 / 194.7 / 186.3 ps (table_trim 15; the 1 is the later sign, by 2.7 .. 10.3 ps);
*   regen_tau1 / tau0 19.8 / 19.9, 28.7 / 29.1, 11.4 / 11.4 ps; tap_fall_ps 36.5 / 49.6 / 31.1; kickback_mv -0.62 /
*   -0.34 / -0.80 (peak 0.67 / 0.59 / 0.89 mV); reset 504 / 692 / 397 ps (s = -15); thresholds after a 1 / after
*   a 0 at s = -15: +6.2 / -53.0, -0.9 / -53.0, +9.7 / -55.4 mV, at s = +15: +58.1 / -3.6, +58.0 / +2.4, +60.6 /
*   -6.4 mV; clk_rise 49.9 / 60.9 / 44.4 ps; supply_ua 111.3 / 112.1 / 117.3.
* Cost (CPU, user + system, of one ngspice run, three at once on the machine shared with other runs): 748 / 737 /
*   748 s at tt / ss / ff: 48 bisection runs of 3.35 ns (about 390 time points each, 70 % of the time), 4 row
*   runs of 4.5 ns and 8 table runs of 3.55 ns. The earlier form (18 bisection transients of 5.15 ns at a 20 ps
*   step, two race transients of 5.7 ns at a 5 ps step, no table) cost 244 s at tt and about 300 s at ss.
* Failures met (cause, fix):
* - The earlier form measured the 1 and the 0 in one transient and bisected both at once: the 1's threshold
*   depended on the outcome of the 0 two clock periods before it, so that the 1's "0.1 mV" run sat about 0.5 mV
*   from its threshold (at tt its time rose only 19 ps from 1 mV to 0.1 mV, the 0's 46 ps). Fix: each sign in its
*   own runs, with its own history (above).
* - A coarse bisection at a 20 ps step and a fine one at 10 ps: the two steps' thresholds lay up to 2.8 mV apart
*   (ff), so the fine window widened in two of the four searches at ff. Fix: one bisection, at the timing runs' step.
* - Everything at a 20 ps largest step (to cut the cost to 550 CPU s): the 0.1 mV decision unresolved at ff (above).
*   Kept at 10 ps.
* - A grid of pwl breakpoints every 2 ps over each decision (to hold the step there): ngspice cut its step after
*   every breakpoint, 4117 time points a run against 211. Not used.
* - ngspice's vector(n) holds 0 .. n-1, not zeros: running maxima started at 1 s. Fix: vector(n) * 0.
.param vcode = 28
.param dfecode = 3
.csparam dfc = {dfecode}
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
* data: one level an interval of 500 ps from 0.35 ns, intervals 0..4 for samplers 0, 1, 2, 3, 0 (see the header);
* the control section sets the levels of every run by an alter of the pwl vector (these are the netlist's start
* values, the form of a run of the 1 after a 1)
vdq dq0 0 pwl(0 {vrv-0.15} 1.85n {vrv-0.15} 1.9n {vrv+0.15} 2.35n {vrv+0.15} 2.4n {vrv} 2.85n {vrv}
+ 2.9n {vrv+0.15} 4.5n {vrv+0.15})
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
* the code's bits: en[k] = 1 when bit k is set (its gates ga_k / gb_k carry the tap)
let en = vector(3) * 0
let en[2] = floor(dfc / 4) - 2 * floor(dfc / 8)
let en[1] = floor(dfc / 2) - 2 * floor(dfc / 4)
let en[0] = dfc - 2 * floor(dfc / 2)
let nen = en[0] + en[1] + en[2]
* the table's overdrives (mV); ods[3], 20 mV, is the row's
compose ods values 0.1 1 5 20 50
* brackets of the thresholds in force (V from vref), index j = 2 st + sg: trim end st (0: s = -15, 1: s = +15),
* sg = 1 the 1 after a 1, sg = 0 the 0 after a 0
let blo = vector(4) * 0
let bhi = vector(4) * 0
* the row's figures per trim end and sign (index j), and the table per sign (dta: the 1, dtb: the 0) and overdrive
let rst = vector(4) * 0
let rdh = vector(4) * 0
let rfl = vector(4) * 0
let rrs = vector(4) * 0
let rkb = vector(4) * 0
let rkp = vector(4) * 0
let rop = vector(4) * 0
let ria = vector(4) * 0
let dta = vector(5) * 0
let dtb = vector(5) * 0
let wst = 0
let tck = 0
let ok = 1
let r10 = 0.1 * vsv
let r90 = 0.9 * vsv
if nen = 0
  echo "sampler_race: DFE code $&dfc enables no unit (no tap), no figure"
  let ok = 0
end
* ---- 1, 2: the thresholds in force at each trim end, each sign in its own runs
let st = 0
while st < 2
  let v4 = st * 2 * vh
  alter vt4 dc = $&v4
  let sg = 1
  while sg > -1
    let j = 2 * st + sg
    * the bisection on y, on the timing runs' own step control (2 ps print step, 10 ps largest step), each run to
    * 3.35 ns (the same time points as the timing runs' up to there), sampler 0's outp read at 3.3 ns: 9 steps over
    * vref +- 150 mV (0.59 mV), or, when the bracket stays at an end, 10 steps over +- 300 mV
    let w = 0.15
    let nit = 9
    let pass = 0
    while pass < 2
      let lo = -w
      let hi = w
      let it = 0
      while it < nit
        let y = vr + (lo + hi) / 2
        if sg = 1
          alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
        else
          alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
        end
        tran 2p 3.35n 0 10p
        meas tran d find v(o0p) at=3.3n
        if d > vh
          let hi = (lo + hi) / 2
        else
          let lo = (lo + hi) / 2
        end
        destroy all
        let it = it + 1
      end
      if lo > -0.999 * w
        if hi < 0.999 * w
          let pass = 2
        end
      end
      if pass < 2
        if pass = 0
          echo "trim end $&st, sign $&sg: the threshold at an end of the +-150 mV window, which widens to +-300 mV"
          let w = 0.3
          let nit = 10
          let pass = 1
        else
          echo "sampler_race: trim end $&st, sign $&sg: the threshold at an end of the +-300 mV window"
          let ok = 0
          let pass = 2
        end
      end
    end
    let blo[j] = lo
    let bhi[j] = hi
    let tm = 500 * (lo + hi)
    echo "trim end $&st, sign $&sg: threshold in force $&tm mV from vref"
    let sg = sg - 1
  end
  let st = st + 1
end
* ---- 3: timing runs. Runs 0..3: the row, 20 mV at each trim end and sign, to 4.5 ns; then the table's end (the
*      worse by the row's settle, the first on a tie), its thresholds refined by 6 more steps (9.2 uV); runs 4..11:
*      the table's other overdrives at that end, each sign, to 3.55 ns
compose rrt values 0 0 1 1 0 0 0 0 0 0 0 0
compose rsg values 1 0 1 0 1 0 1 0 1 0 1 0
compose rio values 3 3 3 3 0 0 1 1 2 2 4 4
let nrun = 12
let ir = 0
if ok = 0
  let ir = nrun
end
while ir < nrun
  if ir = 4
    let s0 = rst[0]
    if rst[1] > s0
      let s0 = rst[1]
    end
    let s1 = rst[2]
    if rst[3] > s1
      let s1 = rst[3]
    end
    let wst = 0
    if s1 > s0
      let wst = 1
    end
    let v4 = wst * 2 * vh
    alter vt4 dc = $&v4
    let sg = 1
    while sg > -1
      let j = 2 * wst + sg
      let lo = blo[j]
      let hi = bhi[j]
      let it = 0
      while it < 6
        let y = vr + (lo + hi) / 2
        if sg = 1
          alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
        else
          alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
        end
        tran 2p 3.35n 0 10p
        meas tran d find v(o0p) at=3.3n
        if d > vh
          let hi = (lo + hi) / 2
        else
          let lo = (lo + hi) / 2
        end
        destroy all
        let it = it + 1
      end
      let blo[j] = lo
      let bhi[j] = hi
      let tm = 500 * (lo + hi)
      echo "table at trim end $&wst, sign $&sg: threshold in force $&tm mV from vref (9.2 uV bracket)"
      let sg = sg - 1
    end
    let k = 4
    while k < nrun
      let rrt[k] = wst
      let k = k + 1
    end
  end
  let st = rrt[ir]
  let sg = rsg[ir]
  let io = rio[ir]
  let j = 2 * st + sg
  let v4 = st * 2 * vh
  alter vt4 dc = $&v4
  let od = ods[io] / 1000
  if sg = 1
    let y = vr + (blo[j] + bhi[j]) / 2 + od
    alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
  else
    let y = vr + (blo[j] + bhi[j]) / 2 - od
    alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
  end
  if ir < 4
    tran 2p 4.5n 0 10p
  else
    tran 2p 3.55n 0 10p
  end
  * every measure is preset: a failed meas keeps its old value
  let tc = -1
  meas tran tc when v(ck0)=vh rise=2
  if tc < 0
    let ok = 0
    echo "sampler_race: no second clock edge at sampler 0 (run $&ir)"
    let tc = 2.6e-9
  end
  let tf = tc + 0.9e-9
  let e = -1
  let f = -1
  if sg = 1
    meas tran e find v(o0p) at=$&tf
    meas tran f find v(o3p) at=$&tc
  else
    meas tran e find v(o0n) at=$&tf
    meas tran f find v(o3n) at=$&tc
  end
  if e < vh
    let ok = 0
    echo "sampler_race: sampler 0 did not decide its bit (run $&ir, sign $&sg)"
  end
  if f < vh
    let ok = 0
    echo "sampler_race: sampler 3 did not hold the previous bit at sampler 0's edge (run $&ir, sign $&sg)"
  end
  * per enabled bit k: the gate of the decided side (ga_k for a 1, gb_k for a 0), its level at the end of the
  * clk-high half (tc + 0.9 ns), its 50 % crossing, its first entry within 5 % of its swing, its 90-10 % fall; the
  * other side's gate must stay high, and so must both gates of a bit that is not set
  let x50 = 0
  let x5 = 0
  let xf = 0
  let k = 0
  while k < 3
    if en[k] = 1
      let va = -1
      let vo = -1
      if sg = 1
        meas tran va find v(xs1.ga$&k) at=$&tf
        meas tran vo find v(xs1.gb$&k) at=$&tf
      else
        meas tran va find v(xs1.gb$&k) at=$&tf
        meas tran vo find v(xs1.ga$&k) at=$&tf
      end
      if vo < vh
        let ok = 0
        echo "sampler_race: bit $&k: the gate of the other side fell (run $&ir, sign $&sg)"
      end
      let la = va + 0.05 * (vsv - va)
      let ha = -1
      let sa = -1
      let a9 = -1
      let a1 = -1
      if sg = 1
        meas tran ha when v(xs1.ga$&k)=vh fall=1 td=$&tc
        meas tran sa when v(xs1.ga$&k)=$&la fall=1 td=$&tc
        meas tran a9 when v(xs1.ga$&k)=$&r90 fall=1 td=$&tc
        meas tran a1 when v(xs1.ga$&k)=$&r10 fall=1 td=$&tc
      else
        meas tran ha when v(xs1.gb$&k)=vh fall=1 td=$&tc
        meas tran sa when v(xs1.gb$&k)=$&la fall=1 td=$&tc
        meas tran a9 when v(xs1.gb$&k)=$&r90 fall=1 td=$&tc
        meas tran a1 when v(xs1.gb$&k)=$&r10 fall=1 td=$&tc
      end
      let bad = 0
      if ha < tc
        let bad = 1
      end
      if sa < tc
        let bad = 1
      end
      if a9 < tc
        let bad = 1
      end
      if a1 < a9
        let bad = 1
      end
      if bad = 1
        let ok = 0
        echo "sampler_race: bit $&k: a crossing of the decided side's gate was not found (run $&ir, sign $&sg)"
      end
      if ha - tc > x50
        let x50 = ha - tc
      end
      if sa - tc > x5
        let x5 = sa - tc
      end
      if a1 - a9 > xf
        let xf = a1 - a9
      end
    else
      let va = -1
      let vb = -1
      meas tran va find v(xs1.ga$&k) at=$&tf
      meas tran vb find v(xs1.gb$&k) at=$&tf
      if va < vh
        let ok = 0
        echo "sampler_race: ga$&k of a bit that is not set fell (run $&ir)"
      end
      if vb < vh
        let ok = 0
        echo "sampler_race: gb$&k of a bit that is not set fell (run $&ir)"
      end
    end
    let k = k + 1
  end
  let dt = 1e12 * x50
  let odm = ods[io]
  echo "run $&ir (trim end $&st, sign $&sg, overdrive $&odm mV): the decided side's tap gates at 50 % $&dt ps after the clk pin's 50 % crossing"
  if ir > 3
    if sg = 1
      let dta[io] = dt
    else
      let dtb[io] = dt
    end
  end
  if ir < 4
    * the row: settle, fall, sampler 0's output, its reset, the kickback on vref at sampler 1
    let rst[j] = 1e12 * x5
    let rdh[j] = dt
    let rfl[j] = 1e12 * xf
    let p = -1
    if sg = 1
      meas tran p when v(o0p)=vh rise=1 td=$&tc
    else
      meas tran p when v(o0n)=vh rise=1 td=$&tc
    end
    if p < tc
      let ok = 0
      echo "sampler_race: sampler 0's output crossing not found (run $&ir)"
    end
    let rop[j] = 1e12 * (p - tc)
    * sampler 0's reset: its clk falling 50 % to the last of the decided side's enabled gates back at 50 %
    let cf = -1
    meas tran cf when v(ck0)=vh fall=1 td=$&tc
    if cf < tc
      let ok = 0
      echo "sampler_race: sampler 0's clock fall not found (run $&ir)"
      let cf = tc
    end
    let trs = 0
    let k = 0
    while k < 3
      if en[k] = 1
        let rf = -1
        if sg = 1
          meas tran rf when v(xs1.ga$&k)=vh rise=1 td=$&cf
        else
          meas tran rf when v(xs1.gb$&k)=vh rise=1 td=$&cf
        end
        if rf < cf
          let ok = 0
          echo "sampler_race: bit $&k: the gate did not rise at sampler 0's reset (run $&ir)"
        end
        if rf - cf > trs
          let trs = rf - cf
        end
      end
      let k = k + 1
    end
    let rrs[j] = 1e12 * trs
    * kickback: vref at sampler 1's decision (its deciding output at 50 %) less vref at the start of its clock edge
    * (its clk pin at 10 %, its first edge after sampler 0's), and the largest deviation from it between the two
    let q = -1
    let u = -1
    meas tran q when v(ck90)=$&r10 rise=1 td=$&tc
    if q > tc
      if sg = 1
        meas tran u when v(o1p)=vh rise=1 td=$&q
      else
        meas tran u when v(o1n)=vh rise=1 td=$&q
      end
    end
    if u < q
      let ok = 0
      echo "sampler_race: sampler 1's clock edge or decision was not found (run $&ir)"
      let q = tc
      let u = tf
    end
    meas tran wa find v(vref) at=$&q
    meas tran wb find v(vref) at=$&u
    meas tran wx max v(vref) from=$&q to=$&u
    meas tran wn min v(vref) from=$&q to=$&u
    let rkb[j] = 1000 * (wb - wa)
    let rkp[j] = 1000 * (wx - wa)
    if 1000 * (wa - wn) > rkp[j]
      let rkp[j] = 1000 * (wa - wn)
    end
    meas tran ia avg i(vsa) from=2.45n to=4.45n
    let ria[j] = -1e6 * ia
    if ir = 0
      let c10 = -1
      let c90 = -1
      meas tran c10 when v(ck0)=$&r10 rise=2
      meas tran c90 when v(ck0)=$&r90 rise=2
      let tck = 1e12 * (c90 - c10)
    end
    let a = rst[j]
    let b = rop[j]
    let c = rkb[j]
    let g = rkp[j]
    echo "trim end $&st, sign $&sg: settle $&a ps; sampler 0's output at 50 % $&b ps; kickback at sampler 1 $&c mV, peak $&g mV"
  end
  destroy all
  let ir = ir + 1
end
* ---- 4: the figures
* the table's 20 mV entry: the row's run at the table's end
let dta[3] = rdh[2 * wst + 1]
let dtb[3] = rdh[2 * wst]
if ok = 1
  * the table's sanity: in each sign a smaller overdrive decides later
  let io = 0
  while io < 4
    if dta[io] <= dta[io + 1]
      let ok = 0
    end
    if dtb[io] <= dtb[io + 1]
      let ok = 0
    end
    let io = io + 1
  end
  if ok = 0
    echo "sampler_race: the decision time does not fall with the overdrive in each sign: the table is not usable"
  end
  * and the two signs' regeneration (0.1 against 1 mV) agree within 20 %: a 0.1 mV decision that the step control
  * did not resolve (seen at a 20 ps largest step at ff) is a table that is not usable
  let g1 = dta[0] - dta[1]
  let g0 = dtb[0] - dtb[1]
  let bad = 0
  if abs(g1 - g0) > 0.2 * g1
    let bad = 1
  end
  if abs(g1 - g0) > 0.2 * g0
    let bad = 1
  end
  if bad = 1
    let ok = 0
    echo "sampler_race: the 1's and the 0's time from 1 to 0.1 mV differ by over 20 % ($&g1 / $&g0 ps): the table is not usable"
  end
end
if ok = 1
  let st = 0
  while st < 2
    let j1 = 2 * st + 1
    let j0 = 2 * st
    let ds = rst[j1]
    if rst[j0] > ds
      let ds = rst[j0]
    end
    let d1 = rdh[j1]
    let d0 = rdh[j0]
    let fl = rfl[j1]
    if rfl[j0] > fl
      let fl = rfl[j0]
    end
    let rs = rrs[j1]
    if rrs[j0] > rs
      let rs = rrs[j0]
    end
    let kb = rkb[j1]
    if abs(rkb[j0]) > abs(kb)
      let kb = rkb[j0]
    end
    let kp = rkp[j1]
    if rkp[j0] > kp
      let kp = rkp[j0]
    end
    let t1 = 500 * (blo[j1] + bhi[j1])
    let t0 = 500 * (blo[j0] + bhi[j0])
    if st = 0
      echo "settle_trim_m15_ps = $&ds"
      echo "decide1_trim_m15_ps = $&d1"
      echo "decide0_trim_m15_ps = $&d0"
      echo "tap_fall_trim_m15_ps = $&fl"
      echo "reset_trim_m15_ps = $&rs"
      echo "kickback_trim_m15_mv = $&kb"
      echo "kickback_peak_trim_m15_mv = $&kp"
      echo "thr1_trim_m15_mv = $&t1"
      echo "thr0_trim_m15_mv = $&t0"
    else
      echo "settle_trim_p15_ps = $&ds"
      echo "decide1_trim_p15_ps = $&d1"
      echo "decide0_trim_p15_ps = $&d0"
      echo "tap_fall_trim_p15_ps = $&fl"
      echo "reset_trim_p15_ps = $&rs"
      echo "kickback_trim_p15_mv = $&kb"
      echo "kickback_peak_trim_p15_mv = $&kp"
      echo "thr1_trim_p15_mv = $&t1"
      echo "thr0_trim_p15_mv = $&t0"
    end
    let st = st + 1
  end
  echo "clk_rise_ps = $&tck"
  let a = (ria[2] + ria[3]) / 2
  echo "supply_ua = $&a"
  let io = 0
  while io < 5
    let a = dta[io]
    if dtb[io] > a
      let a = dtb[io]
    end
    let b = dta[io]
    let c = dtb[io]
    let odm = ods[io]
    echo "table, overdrive $&odm mV: the 1 $&b ps, the 0 $&c ps"
    if io = 0
      echo "dt_od0p1_ps = $&a"
    end
    if io = 1
      echo "dt_od1_ps = $&a"
    end
    if io = 2
      echo "dt_od5_ps = $&a"
    end
    if io = 3
      echo "dt_od20_ps = $&a"
    end
    if io = 4
      echo "dt_od50_ps = $&a"
    end
    let io = io + 1
  end
  let a = 30 * wst - 15
  echo "table_trim = $&a"
  let a = (dta[0] - dta[1]) / ln(10)
  echo "regen_tau1_ps = $&a"
  let a = (dtb[0] - dtb[1]) / ln(10)
  echo "regen_tau0_ps = $&a"
  let a = rfl[0]
  let k = 1
  while k < 4
    if rfl[k] > a
      let a = rfl[k]
    end
    let k = k + 1
  end
  echo "tap_fall_ps = $&a"
  let a = rkb[0]
  let k = 1
  while k < 4
    if abs(rkb[k]) > abs(a)
      let a = rkb[k]
    end
    let k = k + 1
  end
  echo "kickback_mv = $&a"
  let a = rkp[0]
  let k = 1
  while k < 4
    if rkp[k] > a
      let a = rkp[k]
    end
    let k = k + 1
  end
  echo "kickback_peak_mv = $&a"
  let a = rst[0]
  let k = 1
  while k < 4
    if rst[k] > a
      let a = rst[k]
    end
    let k = k + 1
  end
  echo "decide_settle_ps = $&a"
else
  echo "sampler_race: a threshold, a decision or a crossing could not be measured, no figure"
end
.endc
.end
