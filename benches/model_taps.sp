* model_taps: the samplers' DFE tap per code, and tap and threshold against the input common mode (the model's
* dfe_tap_v, cm_tap_scale and cm_offset_v)
* Needs cells sampler, clkbuf and srlatch (their xschem netlists), after the kit models, .temp and the corner's
* vdd/vddq parameters, as a signoff run or the model's fit (model/fit.py through the lane's Runner) prepends them.
* Why the common mode: the sampler's input pair is PMOS with its tail at the top; as the input common mode (vref, the
* middle of the eye that the sampler resolves) rises, the pair's source node rises with it, the tail switch has less
* headroom, the integrating current and the pair's gm fall, and the fixed DFE current refers to a larger input
* voltage. A margin map over vref needs the tap and the offset at each vref, not only at the lane's operating code.
* Why steady state: a sampler's first evaluation after the operating point is not the lane's (its nodes start from
* the operating point, and the previous sampler's first decision is its first too); in the first form of this deck
* (no warm-up, commit 1c55f10 plus this deck) sampler 1's first evaluation put its threshold after a 1 about 20 mV
* below the others' at DFE code 4. Four warm-up intervals (one evaluation of every sampler on forced levels) come
* first, and no threshold is read from a first evaluation.
* The array as in the receiver (four samplers on dq, sampler k clocked by phase k and phase k+2, its outp/outn
* setting srlatch k and feeding sampler k+1's DFE inputs; clocks, output routes and latches from
* fixture/sampler_array.sp, sa_clocks and sa_latches, as in benches/sampler_dfe.sp and benches/sampler_race.sp),
* except that each sampler has its own DFE code (dk: which of its DFE units the feedback switches on, set by its own
* code pins) and its own reference at its own vref code (vck), so that four (vref code, DFE code) pairs are measured
* in one bisection. Each reference is the vref_ladder's output at that code as its Thevenin network
* (fixture/sampler_array.sp sa_vref: the string's tap voltage vddq (6 + code) / 115 behind 129.5 (6 + code) (109 -
* code) / 115 ohm of string plus 2 kohm of tap switches, the ladder's four MIM decap devices, its 20 fF of wire
* and 25 fF of route; until the shared include, this deck's copy had an ideal 7.2 pF and the 25 fF). Four real
* ladders cost more than the four samplers (282 MOS and 115 resistors each); at tt, DFE code 4 on all four, vref
* codes 4 12 20 28 and 34 40 46 52, four real ladders and these networks (then with the ideal 7.2 pF) gave the same
* eight thresholds a set to within one bisection bracket (0.47 mV) in 630 and 233 CPU s.
* cal low, every trim at code 16 (s = 0, the lane's code without mismatch). Data: dq from a 24 ohm Thevenin source
* (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance and 25 fF of route; 21 intervals of 500 ps from
* 0.35 ns, each at the level of the sampler that decides it (vref + 150 mV high, vref - 150 mV low, or vref + the
* trial level): warm-up sampler 0 high, 1 low, 2 high, 3 low; then sampler 0 high, 1 after a 1, 2 low, 3 after a 0,
* 0 low, 1 after a 0, 2 high, 3 after a 1, 0 high, 1 high, 2 after a 1, 3 low, 0 after a 0, 1 low, 2 after a 0,
* 3 high, 0 after a 1. A decision is the sampler's outp 0.7 ns after its source clock edge.
* Method: four sets of four (vref code, DFE code) pairs, sampler 0..3 in order:
*   set 1: (28, 0) (28, 1) (28, 2) (28, 3)      set 2: (28, 4) (28, 5) (28, 6) (28, 7)
*   set 3: (4, 4) (8, 4) (12, 4) (20, 4)        set 4: (36, 4) (40, 4) (44, 4) (52, 4)
* (code 28 is the lane's common mode, 177 mV at tt; codes 4 to 52 are 52 to 303 mV, and the lane's high level is about
* 300 mV, so the margin edges lie inside). For each set an operating point gives the four vrefs, then the eight
* thresholds (each sampler after a 1 and after a 0) are bisected at once, each step one 11.15 ns transient; a
* threshold is the mid-point of its last bracket, less its vref. The measure is the bisection of 9 steps over vref
* +- 120 mV (the wide window: a final bracket of 240 / 512 = 0.47 mV); each threshold is bisected over a narrower
* window about a predicted centre instead, a window of 2^n of those brackets that starts on the wide window's grid
* (-120 mV + a multiple of 0.47 mV), so that n steps end on the bracket that the wide bisection ends on:
*   set 1: 60 mV (7 steps) about +10 mV a DFE code after a 1 and -10 mV a code after a 0 (half a unit's tap: code
*          1's tap 15.9 mV at ss on the extraction, 20.2 at tt in model/params/tt.json, 21.6 at ff above);
*   set 2: 30 mV (6 steps) about sampler k's own mid-point at code k, +- half of its own tap at code k plus four
*          times set 1's slope of the tap over the code (least squares over codes 0..3);
*   set 3: 30 mV (6 steps) about set 2's code 4 (vref code 28), its tap scaled by 1 - 0.016 (28 - c) at vref code c
*          (the tap's fall with the common mode below code 28: scale 0.62 at code 4 and 0.86 to 0.90 at code 20 in
*          model/params/tt.json and in the extracted sampler's fit at ss);
*   set 4: 30 mV (6 steps) about set 2's code 4's mid-point, +- half the tap on the least-squares line over vref
*          codes 4, 8, 12, 20 (set 3) and 28 (set 2's code 4).
* Parts (.param tapsets): 0 (the default; the model's fit, model/fit.py TAPS_SPLIT off, and signoff sim's bench
* model_taps) all four sets in one run, the chain above; 1 sets 1 and 2 alone (the same windows, the same figures);
* 2 sets 3 and 4 alone, which then take no figure of sets 1 and 2:
*   set 3: 60 mV (7 steps) about mid4guess (3 mV), +- half of tap4guess (78 mV, DFE code 4's tap at vref code 28:
*          four times code 1's 19.5 mV) scaled by 1 - 0.016 (28 - c);
*   set 4: 60 mV (7 steps) about the mean of set 3's four mid-points, +- half the tap on the least-squares line over
*          vref codes 4, 8, 12, 20 (set 3).
* With tapsets 1 and 2 side by side (model/fit.py TAPS_SPLIT on) the fit's taps take 13 and 14 transients of wall time
* in place of 25. Their first trials end on the same brackets as the chain's (a bracket is the grid cell of the
* threshold, whatever the window), but their second trials follow the bisection's path (below), and sets 3 and 4's
* paths are other ones: at ss 4 of those 16 figures moved by 1 to 3 brackets (up to 1.41 mV), at ff 6 by 1 or 2
* brackets (up to 0.94 mV), so cm_tap_scale moved by up to 0.020 and cm_offset_v by up to 0.79 mV, the eye height by
* up to 0.27 mV (the model's design notes, "The fit's decks in runs side by side"). The fit runs the deck whole.
* A bracket that stays at an end of its narrow window (the threshold may lie beyond it) is bisected again over the
* wide window, 9 more steps for that set, and its figure is then the wide bisection's; the deck echoes
* "model_taps: set N, a bracket at an end of its window" when it does. 25 transients in place of 36 when every
* prediction holds (13 and 14 in the two parts).
* Each step sets the data's levels by an alter of vdq's pwl vector (the set's vrefs, read from its operating point,
* and the step's eight trial levels, as numbers of the .control section) and runs its transient, which starts from
* its own operating point; a set's vref and DFE codes are .param values, taken by one reset before the set's
* operating point. (Until this form every step was an alterparam of the trial levels and a reset, which re-reads the
* whole netlist with the kit's models: 1.9 CPU s a reset at ss, 10 resets of this circuit in 22.8 CPU s against
* 3.5 s for none, `lane/runner.py` on the ss header of a model bench run at 1f5820c, 2026-12-21.) The same steps'
* figures (set 1, ss, the same header): the same to the last digit in both forms; 144 against 155 CPU s for its 7
* transients (the machine at a load of about 12). Only the decisions' and the references' nodes are kept (save):
* the same figures, 155 against 160 CPU s for the same 7 transients.
* Prints, for each pair: tp_v{V}_d{D}_vref_mv, tp_v{V}_d{D}_th1_mv (threshold after a 1) and tp_v{V}_d{D}_th0_mv
* (after a 0). A threshold whose bracket stays at an end of the wide window cannot be measured: the deck then prints
* no figure. The wide window against the sampler with seven DFE units a side (cells/sampler.sch at 313683e; this
* deck run by ngspice at ff on the corner header of a signoff run, outside signoff): the thresholds reach +83.2 mV
* after a 1 and -67.3 mV after a 0 at DFE code 7, vref code 28 (taps -0.9 mV at code 0, 21.6 at code 1, 150.5 at
* code 7), and +70.5 / -59.3 mV at DFE code 4, vref code 52: inside +-120 mV with 37 mV to spare; 691 CPU s (three
* runs at once), with the wide window in every set.
* Against the deck of e9d8b7e (the wide window in every set), on the drawn sampler's extraction and the same inputs:
* at tt (signoff sim signoff/igmara.toml model_taps --corner tt -j 1, both forms) and at ss (this deck by the same
* command at ss, the former one as the model bench's fit ran it at e9d8b7e), the 16 vrefs and the 16 thresholds that
* each sampler meets first in a transient (sampler 0 after a 0, 1 and 2 after a 1, 3 after a 0) are the same figures.
* The other 16, each sampler's second trial, which comes 2 ns (four intervals) after its first, differ in 10 at tt by
* 1 to 3 brackets (0.47 to 1.41 mV) and in 12 at ss by 1 to 7 brackets (up to 3.28 mV, tp_v28_d7_th1_mv 67.27 against
* 70.55, tp_v4_d4_th1_mv 22.27 against 25.55): a sampler's threshold depends on its own previous decision (higher
* after its own 1; in the runs' reconstructed paths at ss a threshold after its own 1 above 25.31 mV and after its
* own 0 below 22.50 mV, tp_v4_d4 at ss), and the first trial's decisions along a bisection follow that bisection's
* path, which the windows change. The second trials' figures carry this memory in both forms, by up to 1.4 mV at tt
* and 3.3 mV at ss; the first trials have none (their own previous decision is a forced one).
* With the fixture's network in place of the deck's own copy (an ideal 7.2 pF and 25 fF), the layout and cells of
* cc64212 (signoff sim signoff/igmara.toml model_taps --corner tt, and at ss, -j 1, 2026-12-20), against the deck
* before (the same command at tt; at ss its run in a fit of bench lane at ss, the same deck, cells and header, the
* Runner adding only subcircuit definitions): at tt 47 of the 48 figures the same, tp_v4_d4_th1_mv 25.55 against
* 24.61 (a second trial, two brackets); at ss 34 the same, three first trials one bracket apart (tp_v28_d2_th1_mv
* 18.52 against 18.05, tp_v28_d3_th0_mv -30.23 / -30.70, tp_v28_d5_th1_mv 48.05 / 48.52: most likely the MIM devices'
* capacitance at the corner against the fixed 7.2 pF, not checked) and 11 second trials 1 to 4 brackets (up to 1.88
* mV: tp_v28_d6_th0_mv -52.73 against -50.86, tp_v40_d4_th0_mv -43.36 against -41.48; the memory above). The fit's
* parameters from them (model/fit.py's parsers, trims from model_trim's runs at the same corners): at tt dfe_tap_v
* and dfe_mid_v the same, cm_tap_scale within 0.011 and cm_offset_v within 0.41 mV (vref codes 0 to 4); at ss
* dfe_tap_v within 1.88 mV (code 6), dfe_mid_v 0.94 mV, cm_tap_scale 0.024 and cm_offset_v 1.31 mV. 526 CPU s at tt
* and 490 s at ss (user + system, /usr/bin/time, at a load of 5 to 7).
* Cost (user + system CPU s, /usr/bin/time -v of signoff sim -j 1, on a machine at a load of 8 to 10): at tt 595
* against 867 for the former deck; at ss 594 (25 transients, no wide fallback) against 828 for the former deck's run
* in the model bench's fit (the Runner's rusage, three runs at once).
.param vc0 = 28
.param vc1 = 28
.param vc2 = 28
.param vc3 = 28
.param dc0 = 0
.param dc1 = 1
.param dc2 = 2
.param dc3 = 3
.param vr0 = 0
.param vr1 = 0
.param vr2 = 0
.param vr3 = 0
.param y0a1 = 0
.param y0a0 = 0
.param y1a1 = 0
.param y1a0 = 0
.param y2a1 = 0
.param y2a0 = 0
.param y3a1 = 0
.param y3a0 = 0
.param tapsets = 0
.param tap4guess = 78
.param mid4guess = 3
.csparam tsets = {tapsets}
.csparam tap4g = {tap4guess/1000}
.csparam mid4g = {mid4guess/1000}
.csparam vh = {vdd/2}
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
* the samplers' surroundings (fixture/sampler_array.sp): the clock phases with their drivers, wires, clock buffers
* and the receiver's other clock loads
.include fixture/sampler_array.sp
xclk ck0 ck90 ck180 ck270 vdd sa_clocks
* references: sampler k's at vref code vc{k}, each the vref ladder's output at that code as its Thevenin network
* (fixture/sampler_array.sp sa_vref; see the header)
xvref0 vref0 sa_vref code={vc0}
xvref1 vref1 sa_vref code={vc1}
xvref2 vref2 sa_vref code={vc2}
xvref3 vref3 sa_vref code={vc3}
* data: 21 intervals from 0.35 ns, each at the level of the sampler that decides it (see the header)
vdq dq0 0 pwl(0 {vr0+0.15} 0.85n {vr0+0.15} 0.9n {vr1-0.15} 1.35n {vr1-0.15} 1.4n {vr2+0.15} 1.85n {vr2+0.15}
+ 1.9n {vr3-0.15} 2.35n {vr3-0.15}
+ 2.4n {vr0+0.15} 2.85n {vr0+0.15} 2.9n {vr1+y1a1} 3.35n {vr1+y1a1} 3.4n {vr2-0.15} 3.85n {vr2-0.15}
+ 3.9n {vr3+y3a0} 4.35n {vr3+y3a0} 4.4n {vr0-0.15} 4.85n {vr0-0.15} 4.9n {vr1+y1a0} 5.35n {vr1+y1a0}
+ 5.4n {vr2+0.15} 5.85n {vr2+0.15} 5.9n {vr3+y3a1} 6.35n {vr3+y3a1} 6.4n {vr0+0.15} 6.85n {vr0+0.15}
+ 6.9n {vr1+0.15} 7.35n {vr1+0.15}
+ 7.4n {vr2+y2a1} 7.85n {vr2+y2a1} 7.9n {vr3-0.15} 8.35n {vr3-0.15} 8.4n {vr0+y0a0} 8.85n {vr0+y0a0}
+ 8.9n {vr1-0.15} 9.35n {vr1-0.15} 9.4n {vr2+y2a0} 9.85n {vr2+y2a0} 9.9n {vr3+0.15} 10.35n {vr3+0.15}
+ 10.4n {vr0+y0a1})
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* DFE codes (static levels, sampler k's code dc{k}); every trim at code 16 (trim4 high, magnitude 0)
vd02 d02 0 {vdd*(floor(dc0/4)-2*floor(dc0/8))}
vd01 d01 0 {vdd*(floor(dc0/2)-2*floor(dc0/4))}
vd00 d00 0 {vdd*(dc0-2*floor(dc0/2))}
vd12 d12 0 {vdd*(floor(dc1/4)-2*floor(dc1/8))}
vd11 d11 0 {vdd*(floor(dc1/2)-2*floor(dc1/4))}
vd10 d10 0 {vdd*(dc1-2*floor(dc1/2))}
vd22 d22 0 {vdd*(floor(dc2/4)-2*floor(dc2/8))}
vd21 d21 0 {vdd*(floor(dc2/2)-2*floor(dc2/4))}
vd20 d20 0 {vdd*(dc2-2*floor(dc2/2))}
vd32 d32 0 {vdd*(floor(dc3/4)-2*floor(dc3/8))}
vd31 d31 0 {vdd*(floor(dc3/2)-2*floor(dc3/4))}
vd30 d30 0 {vdd*(dc3-2*floor(dc3/2))}
vt4 t4 0 {vdd}
* the four samplers, their srlatches and the latches' loads
xs0 vdd 0 dq vref0 0 ck0 ck180 o3p o3n d02 d01 d00 t4 0 0 0 0 o0p o0n sampler
xs1 vdd 0 dq vref1 0 ck90 ck270 o0p o0n d12 d11 d10 t4 0 0 0 0 o1p o1n sampler
xs2 vdd 0 dq vref2 0 ck180 ck0 o1p o1n d22 d21 d20 t4 0 0 0 0 o2p o2n sampler
xs3 vdd 0 dq vref3 0 ck270 ck90 o2p o2n d32 d31 d30 t4 0 0 0 0 o3p o3n sampler
* the samplers' output routes, their srlatches and the latches' loads (fixture/sampler_array.sp)
xlat o0p o0n o1p o1n o2p o2n o3p o3n vdd sa_latches
.control
let bad = 0
* the sixteen (vref code, DFE code) pairs, four sets of four (sampler 0..3)
let sv = vector(16)
let sd = vector(16)
compose sv values 28 28 28 28 28 28 28 28 4 8 12 20 36 40 44 52
compose sd values 0 1 2 3 4 5 6 7 4 4 4 4 4 4 4 4
* each set's window in brackets of dl (the wide window's 240 mV / 512 = 0.46875 mV) and its bisection steps: sets 1,
* 3 and 4 60 mV (7 steps), set 2 30 mV (6); every window starts on the wide window's grid (-120 mV + a dl), so its
* last bracket is the wide bisection's
compose nw values 128 64 64 64
compose nst values 7 6 6 6
* sets 3 and 4 in a run of their own (tapsets 2): 60 mV, 7 steps about their own guesses (see the header)
if tsets = 2
  let nw[2] = 128
  let nw[3] = 128
  let nst[2] = 7
  let nst[3] = 7
end
let dl = 0.24 / 512
let vrs = vector(16)
let th1 = vector(16)
let th0 = vector(16)
* thresholds in V (after a 1, after a 0), for the next sets' predictions
let t1v = vector(16)
let t0v = vector(16)
* the set's predicted centres, windows and bisection state; index 2k is sampler k after a 1, 2k+1 after a 0
let pc = vector(8)
let wa = vector(8)
let lo = vector(8)
let hi = vector(8)
let lo0 = vector(8)
let hi0 = vector(8)
let act = vector(8)
let m = vector(8)
let ns = 0
let np = 0
let pass = 0
let again = 0
let sl = 0
let tq = 0
let mq = 0
* the sets run (tapsets 1: sets 1 and 2, ks 0 and 1; 2: sets 3 and 4, ks 2 and 3; 0: all four)
let ks = 0
let ks1 = 4
let oksets = 0
if tsets = 0
  let oksets = 1
end
if tsets = 1
  let ks1 = 2
  let oksets = 1
end
if tsets = 2
  let ks = 2
  let oksets = 1
end
if oksets = 0
  echo "model_taps: tapsets $&tsets is not 0, 1 or 2, no figure"
  let bad = 2
  let ks1 = 0
end
let ks0 = ks
* only the decisions' and the references' nodes are kept: the same solution, less CPU time
save v(o0p) v(o1p) v(o2p) v(o3p) v(vref0) v(vref1) v(vref2) v(vref3)
while ks < ks1
  let ix = 4 * ks
  let q = sv[ix]
  alterparam vc0 = $&q
  let q = sd[ix]
  alterparam dc0 = $&q
  let ix = 4 * ks + 1
  let q = sv[ix]
  alterparam vc1 = $&q
  let q = sd[ix]
  alterparam dc1 = $&q
  let ix = 4 * ks + 2
  let q = sv[ix]
  alterparam vc2 = $&q
  let q = sd[ix]
  alterparam dc2 = $&q
  let ix = 4 * ks + 3
  let q = sv[ix]
  alterparam vc3 = $&q
  let q = sd[ix]
  alterparam dc3 = $&q
  reset
  op
  * the references' levels, kept as strings: the operating point's vectors go with its plot
  let w0 = v(vref0)
  let w1 = v(vref1)
  let w2 = v(vref2)
  let w3 = v(vref3)
  set ws0 = "$&w0"
  set ws1 = "$&w1"
  set ws2 = "$&w2"
  set ws3 = "$&w3"
  destroy all
  alterparam vr0 = $ws0
  alterparam vr1 = $ws1
  alterparam vr2 = $ws2
  alterparam vr3 = $ws3
  let u0 = $ws0
  let u1 = $ws1
  let u2 = $ws2
  let u3 = $ws3
  let ix = 4 * ks
  let vrs[ix] = 1000 * $ws0
  let ix = 4 * ks + 1
  let vrs[ix] = 1000 * $ws1
  let ix = 4 * ks + 2
  let vrs[ix] = 1000 * $ws2
  let ix = 4 * ks + 3
  let vrs[ix] = 1000 * $ws3
  * predicted centres (see the header)
  if ks = 0
    * set 1, sampler k at DFE code k: 10 mV a code after a 1, -10 mV a code after a 0 (half a DFE unit's tap)
    let k = 0
    while k < 4
      let j1 = 2 * k
      let j0 = 2 * k + 1
      let pc[j1] = 0.01 * k
      let pc[j0] = -0.01 * k
      let k = k + 1
    end
  end
  if ks = 1
    * set 2, sampler k at DFE code k + 4: its own tap at code k plus four times set 1's slope of the tap over the code
    * (least squares over codes 0..3), about its own mid-point at code k
    let sl = 0
    let k = 0
    while k < 4
      let sl = sl + (k - 1.5) * (t1v[k] - t0v[k]) / 5
      let k = k + 1
    end
    let k = 0
    while k < 4
      let tq = t1v[k] - t0v[k] + 4 * sl
      let mq = (t1v[k] + t0v[k]) / 2
      let j1 = 2 * k
      let j0 = 2 * k + 1
      let pc[j1] = mq + tq / 2
      let pc[j0] = mq - tq / 2
      let k = k + 1
    end
  end
  if ks = 2
    if tsets = 0
      * set 3, DFE code 4 at vref codes c = 4 .. 20: set 2's code 4 (sampler 0, vref code 28), its tap scaled by
      * 1 - 0.016 (28 - c), about its mid-point
      let k = 0
      while k < 4
        let j1 = 2 * k
        let j0 = 2 * k + 1
        let i = 8 + k
        let tq = (1 - 0.016 * (28 - sv[i])) * (t1v[4] - t0v[4])
        let pc[j1] = (t1v[4] + t0v[4]) / 2 + tq / 2
        let pc[j0] = (t1v[4] + t0v[4]) / 2 - tq / 2
        let k = k + 1
      end
    else
      * set 3, DFE code 4 at vref codes c = 4 .. 20: tap4guess scaled by 1 - 0.016 (28 - c), about mid4guess (no
      * figure of sets 1 and 2: the two halves of the deck run side by side)
      let k = 0
      while k < 4
        let j1 = 2 * k
        let j0 = 2 * k + 1
        let i = 8 + k
        let tq = (1 - 0.016 * (28 - sv[i])) * tap4g
        let pc[j1] = mid4g + tq / 2
        let pc[j0] = mid4g - tq / 2
        let k = k + 1
      end
    end
  end
  if ks = 3
    if tsets = 0
      * set 4, DFE code 4 at vref codes 36 .. 52: the tap on the least-squares line over vref codes 4, 8, 12, 20 (set 3)
      * and 28 (set 2's code 4), about the mid-point of set 2's code 4
      let sv5 = vector(5)
      let tp5 = vector(5)
      compose sv5 values 4 8 12 20 28
      let k = 0
      while k < 4
        let i = 8 + k
        let tp5[k] = t1v[i] - t0v[i]
        let k = k + 1
      end
      let tp5[4] = t1v[4] - t0v[4]
      let mq = mean(sv5)
      let tq = mean(tp5)
      let sl = mean((sv5 - mq) * (tp5 - tq)) / mean((sv5 - mq) * (sv5 - mq))
      let k = 0
      while k < 4
        let i = 12 + k
        let j1 = 2 * k
        let j0 = 2 * k + 1
        let q = tq + sl * (sv[i] - mq)
        let pc[j1] = (t1v[4] + t0v[4]) / 2 + q / 2
        let pc[j0] = (t1v[4] + t0v[4]) / 2 - q / 2
        let k = k + 1
      end
    else
      * set 4, DFE code 4 at vref codes 36 .. 52: the tap on the least-squares line over vref codes 4, 8, 12, 20 (set 3),
      * about the mean of set 3's mid-points
      let sv4 = vector(4)
      let tp4 = vector(4)
      let md4 = vector(4)
      compose sv4 values 4 8 12 20
      let k = 0
      while k < 4
        let i = 8 + k
        let tp4[k] = t1v[i] - t0v[i]
        let md4[k] = (t1v[i] + t0v[i]) / 2
        let k = k + 1
      end
      let mq = mean(sv4)
      let tq = mean(tp4)
      let mm = mean(md4)
      let sl = mean((sv4 - mq) * (tp4 - tq)) / mean((sv4 - mq) * (sv4 - mq))
      let k = 0
      while k < 4
        let i = 12 + k
        let j1 = 2 * k
        let j0 = 2 * k + 1
        let q = tq + sl * (sv[i] - mq)
        let pc[j1] = mm + q / 2
        let pc[j0] = mm - q / 2
        let k = k + 1
      end
    end
  end
  * the windows: nw[ks] brackets about each centre, on the grid, inside the wide window
  let np = nw[ks]
  let wa = floor((pc - np * dl / 2 + 0.12) / dl + 0.5)
  let j = 0
  while j < 8
    if wa[j] < 0
      let wa[j] = 0
    end
    if wa[j] > 512 - np
      let wa[j] = 512 - np
    end
    let j = j + 1
  end
  let lo = -0.12 + wa * dl
  let hi = lo + np * dl
  let lo0 = lo
  let hi0 = hi
  let act = vector(8) * 0 + 1
  let ns = nst[ks]
  let pass = 0
  while pass < 2
    let it = 0
    while it < ns
      let m = (lo + hi) / 2
      * m[2k] is sampler k after a 1, m[2k+1] after a 0
      * the data's levels: each interval's, from this set's vrefs and this step's trial levels (an alter of the
      * pwl vector, no reset: see the header)
      let l0 = u0 + 0.15
      let l1 = u1 - 0.15
      let l2 = u2 + 0.15
      let l3 = u3 - 0.15
      let l4 = u0 + 0.15
      let l5 = u1 + m[2]
      let l6 = u2 - 0.15
      let l7 = u3 + m[7]
      let l8 = u0 - 0.15
      let l9 = u1 + m[3]
      let l10 = u2 + 0.15
      let l11 = u3 + m[6]
      let l12 = u0 + 0.15
      let l13 = u1 + 0.15
      let l14 = u2 + m[4]
      let l15 = u3 - 0.15
      let l16 = u0 + m[1]
      let l17 = u1 - 0.15
      let l18 = u2 + m[5]
      let l19 = u3 + 0.15
      let l20 = u0 + m[0]
      alter @vdq[pwl] = [ 0 $&l0 0.85n $&l0 0.9n $&l1 1.35n $&l1 1.4n $&l2 1.85n $&l2 1.9n $&l3 2.35n $&l3 2.4n $&l4 2.85n $&l4 2.9n $&l5 3.35n $&l5 3.4n $&l6 3.85n $&l6 3.9n $&l7 4.35n $&l7 4.4n $&l8 4.85n $&l8 4.9n $&l9 5.35n $&l9 5.4n $&l10 5.85n $&l10 5.9n $&l11 6.35n $&l11 6.4n $&l12 6.85n $&l12 6.9n $&l13 7.35n $&l13 7.4n $&l14 7.85n $&l14 7.9n $&l15 8.35n $&l15 8.4n $&l16 8.85n $&l16 8.9n $&l17 9.35n $&l17 9.4n $&l18 9.85n $&l18 9.9n $&l19 10.35n $&l19 10.4n $&l20 ]
      tran 20p 11.15n
      meas tran e0 find v(o0p) at=11.1n
      meas tran e1 find v(o0p) at=9.1n
      meas tran e2 find v(o1p) at=3.6n
      meas tran e3 find v(o1p) at=5.6n
      meas tran e4 find v(o2p) at=8.1n
      meas tran e5 find v(o2p) at=10.1n
      meas tran e6 find v(o3p) at=6.6n
      meas tran e7 find v(o3p) at=4.6n
      let dd = vector(8)
      let dd[0] = e0
      let dd[1] = e1
      let dd[2] = e2
      let dd[3] = e3
      let dd[4] = e4
      let dd[5] = e5
      let dd[6] = e6
      let dd[7] = e7
      let j = 0
      while j < 8
        if act[j] > 0.5
          if dd[j] > vh
            let hi[j] = m[j]
          else
            let lo[j] = m[j]
          end
        end
        let j = j + 1
      end
      destroy all
      let it = it + 1
    end
    * a bracket left at an end of a narrow window: that threshold again over the wide window (9 steps)
    let again = 0
    let j = 0
    while j < 8
      let act[j] = 0
      if pass = 0
        if np < 512
          if lo[j] < lo0[j] + dl / 2
            let act[j] = 1
          end
          if hi[j] > hi0[j] - dl / 2
            let act[j] = 1
          end
        end
      end
      if act[j] > 0.5
        let lo[j] = -0.12
        let hi[j] = 0.12
        let again = 1
      end
      let j = j + 1
    end
    if again = 1
      echo "model_taps: set $&ks, a bracket at an end of its window: those thresholds over the wide window"
      let ns = 9
      let pass = 1
    else
      let pass = 2
    end
  end
  let k = 0
  while k < 4
    let j1 = 2 * k
    let j0 = 2 * k + 1
    if lo[j1] < -0.1195
      let bad = 1
    end
    if hi[j1] > 0.1195
      let bad = 1
    end
    if lo[j0] < -0.1195
      let bad = 1
    end
    if hi[j0] > 0.1195
      let bad = 1
    end
    let i = 4 * ks + k
    let th1[i] = 500 * (lo[j1] + hi[j1])
    let th0[i] = 500 * (lo[j0] + hi[j0])
    let t1v[i] = (lo[j1] + hi[j1]) / 2
    let t0v[i] = (lo[j0] + hi[j0]) / 2
    let k = k + 1
  end
  let ks = ks + 1
end
if bad = 1
  echo "model_taps: a threshold stayed at an end of its +-120 mV window, no figure"
end
if bad = 0
  let i = 4 * ks0
  while i < 4 * ks1
    let c = sv[i]
    let d = sd[i]
    let a = vrs[i]
    let b = th1[i]
    let z = th0[i]
    echo "tp_v{$&c}_d{$&d}_vref_mv = $&a"
    echo "tp_v{$&c}_d{$&d}_th1_mv = $&b"
    echo "tp_v{$&c}_d{$&d}_th0_mv = $&z"
    let i = i + 1
  end
end
.endc
.end
