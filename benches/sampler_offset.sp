* sampler_offset bench: the four samplers' offset calibration on the real array; residual offsets (raw on request)
* Needs cells sampler, vref_ladder, clkbuf and srlatch (their xschem netlists, the sampler's extraction where it is
* drawn), after the kit models, .temp, the corner's vdd/vddq parameters and, for a mismatch sample, the seed, as a
* signoff run prepends them. One run is one mismatch sample: every device of every cell (samplers, ladder, clock
* buffers, latches) with its mismatch.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0); DFE code 0 (.param dfecode, shared by the
* four: the smallest tap, ~3 to 5 mV, keeps the thresholds after a 1 and after a 0 close to the offset and the
* search windows small); each sampler has its own trim.
* Clocks: four 500 MHz phases 500 ps apart (ph0 rises at 0.4 ns + 2k ns, ph90 0.5 ns later, ph180 and ph270 their
* complements), each an ideal pulse with 50 ps edges through two kit inverters (N 1/P 2, N 2/P 4: a stand-in for
* the divider's output stage), 5 fF of top-level wire (Cw_p*, as in the receiver) and the real clkbuf cell, whose
* output carries its own wire estimate and the two sampler clock pins of that phase, plus the receiver's other
* clock load: demux12's clock inputs on ck0/ck180 and the equal dummy gates on ck90/ck270 (kit nfet and pfet
* gates, 6 x 1.68 um each, as in the receiver; demux12 itself is not in this deck).
* Reference: the real vref_ladder at .param vcode, the lane's input common mode (the ladder code nearest 175 mV
* at tt: code 28, 177.4 mV, of the ladder's 31.3..360 mV), code bits static levels, plus Cw_vref (25 fF, the route
* to the four samplers, as in the receiver). Every offset is referred to vref's own voltage at the operating point,
* so the ladder's tap error (its mismatch) does not enter a figure; its output impedance does: the ladder's
* Thevenin network (as in benches/model_taps.sp) gave every figure of the real ladder at tt but not at ss and ff
* (docs/notes/sampler.md), and the real ladder is kept.
* Data: dq from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF
* of pad capacitance and Cw_dq (25 fF); one level a 500 ps unit interval, sampler k's level reached at its source
* clock edge (50 ps edges) and held 450 ps, so that its clock pin's 50 % crossing (190..240 ps later) sits
* near the middle of its interval. Each srlatch's q drives a kit
* inverter (N 0.42 / P 0.84, a stand-in for demux12's input); each sampler's outp and outn carry 5 fF of output route here (Cw_o*: the estimate moved out of the drawn cell).
* Offset (input-referred, signed: positive means dq must exceed vref by that much for a 1) of each sampler, cal
* low: the mean of its threshold after a previous 1 and after a previous 0 (the previous sampler's decision,
* forced by a dq level 150 mV above or below vref in its interval), vref being v(vref) at the operating point.
* The eight thresholds are found at once, each by a bisection on that sampler's dq level in its own intervals,
* each threshold its final bracket's mid-point. Each step is one transient of up to 11.15 ns: four warm-up
* intervals from 0.35 ns on forced levels (sampler 0 high, 1 low, 2 high, 3 low), so that no threshold is read at
* a sampler's first evaluation after the operating point (there a sampler's threshold after a 1 sits low:
* sampler_dfe.sp, docs/notes/sampler.md; without the warm-up this deck read sampler 1's threshold after a 1
* there), then 17 intervals from 2.35 ns (20 ps print step, which is also the largest time step: a 50 ps largest
* step moved a sampler's thresholds by up to 3 mV): sampler 0 high, 1 after a 1, 2 low, 3 after a 0, 0 low, 1
* after a 0, 2 high, 3 after a 1, 0 high, 1 high, 2 after a 1, 3 low, 0 after a 0, 1 low, 2 after a 0, 3 high, 0
* after a 1; a decision is the sampler's outp 0.7 ns after its source clock edge. A transient in which only some
* thresholds are tested ends 0.05 ns after the last decision read (the full frame ends at 11.15 ns, 0.05 ns after
* sampler 0's decision after a 1); what comes before that point does not depend on where the transient ends.
* 1. Trim search, as the offset calibration does it ("Interfaces between Igmara's blocks", section 3): cal high
*    (each sampler's input on vref, its DFE off inside the sampler); all four samplers' s step together from
*    -15 up to +15; at each step every sampler still searching counts its decisions, M = 1 here (the logic
*    uses 16; the transient has no noise, so repeated decisions at one code are the same); a sampler's s is
*    the first s at which the majority of its decisions are 0, and it stays there while the others go on. A
*    sampler that never reaches a majority of 0 by +15, or already has it at -15, has failed calibration; its
*    trim is left at s = 0. The steps run while the clocks run, as in the logic: one transient holds a run of
*    up to 8 steps (-15..-8, -7..0, 1..8, 9..15), each sampler's trim pins stepped by pwl sources in the middle
*    of its reset (-0.1 + 0.5k + 2n ns for sampler k's step n, 50 ps edges), so that each step is one
*    evaluation of each sampler (sampler k's at 0.4 + 0.5k + 2n ns); a decision is the sampler's outp 0.7 ns
*    after its source clock edge, the level that its srlatch takes and holds for the logic. Within a run a
*    sampler still searching steps with s; its result is its first step with a 0 (its later steps in that run
*    can't change it); one found in an earlier run holds its s. The next run starts only while a sampler is
*    still searching. Each run is a transient of up to 2.65 + 2 x (steps - 1) ns: it ends early once every
*    srlatch holds a 0 after the run's first four decisions (from 2.6 ns; a stop on the latches' q below vdd/2,
*    then 0.75 ns more, past the read time of the decision whose latch fell last), since every sampler still
*    searching has then had its first 0 and the run's later steps can't change a result; should a sampler still
*    searching have no 0 among the decisions read (a latch at odds with its outp), the run is repeated in full.
*    Order of the runs: the run -7..0 comes first, with every sampler searching, which is that run exactly as
*    it follows a run -15..-8 that found no 0 (each run is its own transient from the operating point). The run
*    -15..-8 is simulated only if a sampler's first 0 in the run -7..0 is at -7 or -6; then, if it finds a 0,
*    the run -7..0 again with those samplers holding (the logic's order), else the first one stands. Why -7 and
*    -6: a sampler that would decide 0 somewhere in -15..-8 decides 0 at -6 too, on the second evaluation of
*    the run -7..0 (clear of that run's first evaluation at -7, whatever its effect), as long as a step up in s
*    never turns a 0 back into a 1 (the trim's least step, 7 -> 8, was made +2.0 mV in the schematic at tt:
*    docs/notes/sampler.md, failure 10; not checked on the extraction under mismatch); so a first 0 at -5 or
*    above, or none, leaves no 0 for the run -15..-8 to find. With .param trimfull = 1 (`--at trimfull=1`)
*    every run is simulated in the logic's order from -15, as in the deck before. (The first step of each run is
*    the samplers' first evaluation in that transient, with cal high and the DFE off; whether the
*    first-evaluation effect of the bisections reaches it there was not checked.) During the runs dq (away from
*    the samplers' inputs while cal is high) carries the bisection frame with each measured interval at vref.
*    trimK_code = 16 x trim4 + magnitude for sampler K; cal_failed counts the samplers that failed.
* 2. residual_mv (the row offset_residual): the largest magnitude of the four offsets with the trims found, cal
*    low. Each threshold to a bracket of 1.125 mV, every level tested one of a 5-step bisection over vref +- 18
*    mV: first 3 steps over +- 4.5 mV; a threshold whose bracket stays at a window edge has that edge tested
*    (+- 4.5 mV, then +- 9 mV, once it lies beyond the one before), then is bisected between the two edges it
*    lies between, out to +- 18 mV (the reach before: a threshold is measured up to 16.9 mV from vref). Every
*    threshold inside +- 3.375 mV takes 3 transients; one at 3.375..4.5 mV one more, one at 4.5..9 mV four
*    more, one at 9..18 mV five more (the 5-step bisection always took 5). A widening transient ends after the
*    last decision it reads. With every threshold inside +- 4.5 mV the 3 transients are the 5-step bisection's
*    steps 1, 4 and 5 with the same dq levels.
* 3. With .param rawoff = 1 (`signoff sim ... --at rawoff=1`, a datasheet run) first raw_mv: the largest
*    magnitude of the four offsets with every trim at s = 0 (code 16), each threshold to a bracket of 5 mV (4
*    steps over vref +- 40 mV, each raw offset within +- 2.5 mV; a threshold measured up to 35 mV from vref). No
*    row uses it, and the default run leaves it out; dq then keeps the raw bisection's last frame during the trim
*    search, as in the deck before (`--at rawoff=1 --samples 2` at tt: every raw and trimmed threshold, trim code,
*    raw_mv and residual_mv of samples 1 and 2 the same as the deck before's; 301 CPU s a sample).
* The control section sets the dq levels, the trims and cal by alters of the sources' pwl vectors and dc values
* (no reset: the circuit is not parsed again, and the sample keeps its mismatch).
* Run-time settings: .options vntol=1e-5 abstol=1e-10 (as the lane's transients, docs/notes/lane.md) and only
* the vectors read saved. On mismatch samples 1..3 at tt the deck before that form with those tolerances gave
* each of the 48 thresholds (8 a pass, 2 passes), each trim code and each figure of the deck before to the last
* digit, with the same time points and 2 % fewer Newton iterations. .options bypass=1 (the lane's other setting)
* was tried and is not used: it moved 4 of the 48 thresholds by one bracket (1.1 mV) and sampler 2's trim in
* sample 3 by one step (s = 0 against 1, and that sampler's residual with it). The 20 ps largest step is kept.
* Cost (CPU s, user + system of the whole `signoff sim signoff/igmara.toml sampler_offset --samples 2 -j 2` job by
* /usr/bin/time over its samples, two ngspice runs at once on the 8 shared cores, extracted sampler, 2026-12-20):
* the deck before (e9d8b7e: raw offsets, trim runs from -15, the residual in 5 steps over +- 18 mV) 443 s a sample
* at tt, 454 s at ss and ff; this deck 200 s at tt, 240 s at ss and ff, with every trimmed threshold, trim code,
* cal_failed and residual_mv of samples 1 and 2 at tt, ss and ff the same as the deck before's (trim codes
* 18,18,21,2 and 16,4,6,16 at tt, cal_failed 0, residual_mv 2.25 and 2.25 at tt and at ss, 3.375 and 3.375 at ff;
* every figure in docs/notes/sampler.md, "sampler_offset: a sample at under half the CPU"). The load moves
* these; ngspice's own count of time points (rusage, printed at the end) does not: this deck 4468 / 4804 at ss,
* 5626 / 6090 at ff (samples 1 / 2); the deck before, ss sample 1, 9309 in its printed transients plus its cut
* third trim run (934 in this deck). What a sample still costs: the netlist set-up (the kit's subcircuits
* expanded for every device: about 43 s, 13 of them the ladder's), the trim run -7..0 (16.65 ns), the run from 1
* cut at the last latch and, as needed, the runs from -15 and 9, then 3 bisection transients of 11.15 ns (more
* where a threshold lies beyond +- 3.375 mV: one in ff samples 1 and 2).
* An offset whose bracket stays at an end of the window cannot be measured: the bench then prints no figure.
.param vcode = 28
.param dfecode = 0
.param vrv = 0.175
.csparam vh = {vdd/2}
.csparam vsv = {vdd}
* rawoff = 1: the raw offsets too (a datasheet run, `signoff sim ... --at rawoff=1`); trimfull = 1: the trim
* search's runs in the logic's order from -15 (see the header)
.param rawoff = 0
.param trimfull = 0
.csparam rawon = {rawoff}
.csparam trimon = {trimfull}
* run-time settings (see the header): looser absolute tolerances, as the lane's transients (no bypass)
.options vntol=1e-5 abstol=1e-10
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
* data: 17 intervals from 0.35 ns (see the header); H = vref + 150 mV, L = vref - 150 mV; the control section
* sets the levels of every bisection step (alter of the pwl vector), these are only the netlist's start values
vdq dq0 0 pwl(0 {vrv+0.15} 0.85n {vrv+0.15} 0.9n {vrv} 1.35n {vrv} 1.4n {vrv-0.15})
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* calibration (set by the control section) and DFE code (static levels, shared by the four samplers)
vcal cl 0 dc 0
vdf2 f2 0 {vdd*(floor(dfecode/4)-2*floor(dfecode/8))}
vdf1 f1 0 {vdd*(floor(dfecode/2)-2*floor(dfecode/4))}
vdf0 f0 0 {vdd*(dfecode-2*floor(dfecode/2))}
* trims: sampler k's signed value s as sign-magnitude (trim4 = 1 for s >= 0, magnitude |s|), one pwl source a
* pin, set by the control section (static levels in the bisections, a step every 2 ns in the trim search);
* the netlist's start value is s = 0
vta4 a4 0 pwl(0 {vdd} 1u {vdd})
vta3 a3 0 pwl(0 0 1u 0)
vta2 a2 0 pwl(0 0 1u 0)
vta1 a1 0 pwl(0 0 1u 0)
vta0 a0 0 pwl(0 0 1u 0)
vtb4 b4 0 pwl(0 {vdd} 1u {vdd})
vtb3 b3 0 pwl(0 0 1u 0)
vtb2 b2 0 pwl(0 0 1u 0)
vtb1 b1 0 pwl(0 0 1u 0)
vtb0 b0 0 pwl(0 0 1u 0)
vtc4 c4 0 pwl(0 {vdd} 1u {vdd})
vtc3 c3 0 pwl(0 0 1u 0)
vtc2 c2 0 pwl(0 0 1u 0)
vtc1 c1 0 pwl(0 0 1u 0)
vtc0 c0 0 pwl(0 0 1u 0)
vtd4 d4 0 pwl(0 {vdd} 1u {vdd})
vtd3 d3 0 pwl(0 0 1u 0)
vtd2 d2 0 pwl(0 0 1u 0)
vtd1 d1 0 pwl(0 0 1u 0)
vtd0 d0 0 pwl(0 0 1u 0)
* the four samplers, their srlatches and the latches' loads
xs0 vdd 0 dq vref cl ck0 ck180 o3p o3n f2 f1 f0 a4 a3 a2 a1 a0 o0p o0n sampler
xs1 vdd 0 dq vref cl ck90 ck270 o0p o0n f2 f1 f0 b4 b3 b2 b1 b0 o1p o1n sampler
xs2 vdd 0 dq vref cl ck180 ck0 o1p o1n f2 f1 f0 c4 c3 c2 c1 c0 o2p o2n sampler
xs3 vdd 0 dq vref cl ck270 ck90 o2p o2n f2 f1 f0 d4 d3 d2 d1 d0 o3p o3n sampler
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
* only the vectors read: vref at the operating point, the outputs, the latches (the trim runs' stop)
save vref o0p o1p o2p o3p q0 q1 q2 q3
op
let vrop = v(vref)
set vrs = "$&vrop"
destroy all
echo "vref at code: $vrs V"
let vr = $vrs
let vhi = vr + 0.15
let vlo = vr - 0.15
let bad = 0
* vector(n) is 0, 1, ..., n-1 in ngspice: the state vectors start from zeros
let raw = vector(4) * 0
let res = vector(4) * 0
let sv = vector(4) * 0
let fnd = vector(4) * 0
let fail = vector(4) * 0
* read time (ns) of each threshold's decision in a bisection frame, in the order of m below
let rt = vector(8)
let rt[0] = 11.1
let rt[1] = 9.1
let rt[2] = 3.6
let rt[3] = 5.6
let rt[4] = 8.1
let rt[5] = 10.1
let rt[6] = 6.6
let rt[7] = 4.6
let nbis = 0
let pass = 0
while pass < 2
  * pass 0: raw offsets (every s = 0), only with rawoff = 1, then the trim search; pass 1: residual offsets
  * (the s found); cal low
  let dob = 1
  if pass = 0
    let dob = rawon
  end
  if dob = 1
    alter vcal dc = 0
    let ns = 1
    let sw = sv
    * write the 20 trim pwl sources from sw (sw[4n + k]: s of sampler k at step n, ns steps): pin r of
    * sampler k (r = 0 trim4, .., 4 trim0) is pw[(5k + r) x npw ..]; step n's bits from -0.1 + 0.5k + 2n ns
    * (the middle of sampler k's reset before its evaluation n), 50 ps edges
    let npw = 2 + 4 * (ns - 1)
    if ns = 1
      let npw = 4
    end
    let pw = vector(20 * npw) * 0
    let bv = vector(5)
    let n = 0
    while n < ns
      let k = 0
      while k < 4
        let iq = 4 * n + k
        let q = sw[iq]
        let qa = abs(q)
        let bv[0] = 1 - floor((15 - q) / 16)
        let bv[1] = floor(qa / 8) - 2 * floor(qa / 16)
        let bv[2] = floor(qa / 4) - 2 * floor(qa / 8)
        let bv[3] = floor(qa / 2) - 2 * floor(qa / 4)
        let bv[4] = qa - 2 * floor(qa / 2)
        let tc = (-0.1 + 0.5 * k + 2 * n) * 1e-9
        let r = 0
        while r < 5
          let ib = (5 * k + r) * npw
          if n = 0
            let ia = ib + 1
            let pw[ia] = vsv * bv[r]
            if ns = 1
              let ia = ib + 2
              let pw[ia] = 1e-6
              let ia = ib + 3
              let pw[ia] = vsv * bv[r]
            end
          else
            let ia = ib + 4 * n - 2
            let pw[ia] = tc - 25e-12
            let ip = ib + 4 * n - 3
            let ia = ib + 4 * n - 1
            let pw[ia] = pw[ip]
            let ia = ib + 4 * n
            let pw[ia] = tc + 25e-12
            let ia = ib + 4 * n + 1
            let pw[ia] = vsv * bv[r]
          end
          let r = r + 1
        end
        let k = k + 1
      end
      let n = n + 1
    end
    let i0 = 0 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vta4[pwl] = [ $&x ]
    let i0 = 1 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vta3[pwl] = [ $&x ]
    let i0 = 2 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vta2[pwl] = [ $&x ]
    let i0 = 3 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vta1[pwl] = [ $&x ]
    let i0 = 4 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vta0[pwl] = [ $&x ]
    let i0 = 5 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtb4[pwl] = [ $&x ]
    let i0 = 6 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtb3[pwl] = [ $&x ]
    let i0 = 7 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtb2[pwl] = [ $&x ]
    let i0 = 8 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtb1[pwl] = [ $&x ]
    let i0 = 9 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtb0[pwl] = [ $&x ]
    let i0 = 10 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtc4[pwl] = [ $&x ]
    let i0 = 11 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtc3[pwl] = [ $&x ]
    let i0 = 12 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtc2[pwl] = [ $&x ]
    let i0 = 13 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtc1[pwl] = [ $&x ]
    let i0 = 14 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtc0[pwl] = [ $&x ]
    let i0 = 15 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtd4[pwl] = [ $&x ]
    let i0 = 16 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtd3[pwl] = [ $&x ]
    let i0 = 17 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtd2[pwl] = [ $&x ]
    let i0 = 18 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtd1[pwl] = [ $&x ]
    let i0 = 19 * npw
    let i1 = i0 + npw - 1
    let x = pw[i0,i1]
    alter @vtd0[pwl] = [ $&x ]
    * windows: raw +-40 mV in 4 steps, a final bracket of 5 mV (wnd = win: never widened); residual: first
    * +-4.5 mV in 3 steps, a final bracket of 1.125 mV, each window edge (+-4.5, then +-9 mV) tested only for a
    * threshold whose bracket stays at it, out to +-18 mV (wnd), every level one of the +-18 mV 5-step
    * bisection's
    let wnd = 0.040
    let win = 0.040
    let wb = 0.005
    if pass = 1
      let wnd = 0.018
      let win = 0.0045
      let wb = 0.001125
    end
    * lo, hi: each threshold's bracket; lt, ht: 1 once that end has been tested (an untested end is a window
    * edge); jm = 1 (-1): the threshold lies above (below) a tested edge, so test the next edge, twice as far,
    * before bisecting
    let lo = vector(8) * 0 - win
    let hi = vector(8) * 0 + win
    let lt = vector(8) * 0
    let ht = vector(8) * 0
    let jm = vector(8) * 0
    let m = vector(8) * 0
    let it = 0
    let go = 1
    while go = 1
      * m[2k]: sampler k after a 1, m[2k+1]: after a 0 (from vref); tst[j] = 1: threshold j tested in this
      * transient (kd[j] = 1: at its untested upper end, -1: lower end, 0: at the bracket's mid-point); an
      * untested threshold keeps its last level
      let tst = vector(8) * 0
      let kd = vector(8) * 0
      let ntst = 0
      let j = 0
      while j < 8
        if jm[j] = 1
          if hi[j] < wnd - wb / 4
            let m[j] = hi[j]
            let tst[j] = 1
            let kd[j] = 1
          else
            let jm[j] = 0
          end
        end
        if jm[j] = -1
          if lo[j] > wb / 4 - wnd
            let m[j] = lo[j]
            let tst[j] = 1
            let kd[j] = -1
          else
            let jm[j] = 0
          end
        end
        if tst[j] = 0
          if hi[j] - lo[j] > 1.5 * wb
            let m[j] = (lo[j] + hi[j]) / 2
            let tst[j] = 1
          else
            if ht[j] = 0
              if hi[j] < wnd - wb / 4
                let m[j] = hi[j]
                let tst[j] = 1
                let kd[j] = 1
              end
            end
            if tst[j] = 0
              if lt[j] = 0
                if lo[j] > wb / 4 - wnd
                  let m[j] = lo[j]
                  let tst[j] = 1
                  let kd[j] = -1
                end
              end
            end
          end
        end
        let ntst = ntst + tst[j]
        let j = j + 1
      end
      if ntst = 0
        let go = 0
      end
      if it > 15
        * a bound by count (at most 3 + 1 + 1 + 3 transients are needed): no figure
        let go = 0
        let bad = 1
      end
      if go = 1
        let y0a1 = vr + m[0]
        let y0a0 = vr + m[1]
        let y1a1 = vr + m[2]
        let y1a0 = vr + m[3]
        let y2a1 = vr + m[4]
        let y2a0 = vr + m[5]
        let y3a1 = vr + m[6]
        let y3a0 = vr + m[7]
        * four warm-up intervals (sampler 0 high, 1 low, 2 high, 3 low: every sampler's first evaluation after the
        * operating point on a forced level), then the 17 intervals of the header from 2.35 ns
        alter @vdq[pwl] = [ 0 $&vhi 0.85n $&vhi 0.9n $&vlo 1.35n $&vlo 1.4n $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo
+ 2.4n $&vhi 2.85n $&vhi 2.9n $&y1a1 3.35n $&y1a1 3.4n $&vlo 3.85n $&vlo
+ 3.9n $&y3a0 4.35n $&y3a0 4.4n $&vlo 4.85n $&vlo 4.9n $&y1a0 5.35n $&y1a0 5.4n $&vhi 5.85n $&vhi
+ 5.9n $&y3a1 6.35n $&y3a1 6.4n $&vhi 7.35n $&vhi 7.4n $&y2a1 7.85n $&y2a1 7.9n $&vlo 8.35n $&vlo
+ 8.4n $&y0a0 8.85n $&y0a0 8.9n $&vlo 9.35n $&vlo 9.4n $&y2a0 9.85n $&y2a0 9.9n $&vhi 10.35n $&vhi
+ 10.4n $&y0a1 ]
        * the transient ends 0.05 ns after the last decision it is read for (the full frame: 11.15 ns)
        let tmx = 0
        let j = 0
        while j < 8
          if tst[j] = 1
            if rt[j] > tmx
              let tmx = rt[j]
            end
          end
          let j = j + 1
        end
        if tmx > 11
          tran 20p 11.15n
        else
          let tl = (tmx + 0.05) * 1e-9
          tran 20p $&tl
        end
        let dd = vector(8) * 0
        if tst[0] = 1
          meas tran e0 find v(o0p) at=11.1n
          let dd[0] = e0
        end
        if tst[1] = 1
          meas tran e1 find v(o0p) at=9.1n
          let dd[1] = e1
        end
        if tst[2] = 1
          meas tran e2 find v(o1p) at=3.6n
          let dd[2] = e2
        end
        if tst[3] = 1
          meas tran e3 find v(o1p) at=5.6n
          let dd[3] = e3
        end
        if tst[4] = 1
          meas tran e4 find v(o2p) at=8.1n
          let dd[4] = e4
        end
        if tst[5] = 1
          meas tran e5 find v(o2p) at=10.1n
          let dd[5] = e5
        end
        if tst[6] = 1
          meas tran e6 find v(o3p) at=6.6n
          let dd[6] = e6
        end
        if tst[7] = 1
          meas tran e7 find v(o3p) at=4.6n
          let dd[7] = e7
        end
        * a decision 1 (outp high): the threshold lies below the level tested
        let j = 0
        while j < 8
          if tst[j] = 1
            if dd[j] > vh
              let hi[j] = m[j]
              let ht[j] = 1
              let jm[j] = 0
              if kd[j] = -1
                let lo[j] = 2 * m[j]
                let lt[j] = 0
                let jm[j] = -1
              end
            else
              let lo[j] = m[j]
              let lt[j] = 1
              let jm[j] = 0
              if kd[j] = 1
                let hi[j] = 2 * m[j]
                let ht[j] = 0
                let jm[j] = 1
              end
            end
          end
          let j = j + 1
        end
        destroy all
        let it = it + 1
        let nbis = nbis + 1
      end
    end
    echo "pass $&pass: $&it bisection transients"
    let k = 0
    while k < 4
      let j1 = 2 * k
      let j0 = 2 * k + 1
      let edge = wnd - wb / 4
      if lt[j1] = 0
        if lo[j1] < 0 - edge
          let bad = 1
        end
      end
      if ht[j1] = 0
        if hi[j1] > edge
          let bad = 1
        end
      end
      if lt[j0] = 0
        if lo[j0] < 0 - edge
          let bad = 1
        end
      end
      if ht[j0] = 0
        if hi[j0] > edge
          let bad = 1
        end
      end
      let t1 = 500 * (lo[j1] + hi[j1])
      let t0 = 500 * (lo[j0] + hi[j0])
      let off = (t1 + t0) / 2
      if pass = 0
        let raw[k] = off
        echo "sampler $&k untrimmed: threshold $&t1 mV after a 1, $&t0 mV after a 0, offset $&off mV"
      else
        let res[k] = off
        echo "sampler $&k trimmed: threshold $&t1 mV after a 1, $&t0 mV after a 0, offset $&off mV"
      end
      let k = k + 1
    end
  end
  if pass = 0
    * ---- trim search, cal high: runs of up to 8 steps, each one transient (sampler k evaluates at step n
    * of a run at 0.4 + 0.5k + 2n ns, its decision read 0.7 ns later); a sampler still searching steps with s,
    * one found holds its s; a run's result for a sampler is its first step with a 0 (a later step in the run
    * can't change it); the next run starts where this one ended, until all four are found or s passes +15.
    * Order (see the header): the run from -7 first, as it would be after a run from -15 that found no 0;
    * the run from -15 follows only if a sampler's first 0 there is at -7 or -6 (or with trimfull = 1, first,
    * in the logic's order), and the run from -7 is simulated again only if that run found a sampler.
    alter vcal dc = $&vsv
    if rawon = 0
      * dq (away from the samplers' inputs while cal is high) on the bisection frame, each measured interval
      * at vref (with rawoff = 1 it holds the raw bisection's last frame)
      alter @vdq[pwl] = [ 0 $&vhi 0.85n $&vhi 0.9n $&vlo 1.35n $&vlo 1.4n $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo
+ 2.4n $&vhi 2.85n $&vhi 2.9n $&vr 3.35n $&vr 3.4n $&vlo 3.85n $&vlo
+ 3.9n $&vr 4.35n $&vr 4.4n $&vlo 4.85n $&vlo 4.9n $&vr 5.35n $&vr 5.4n $&vhi 5.85n $&vhi
+ 5.9n $&vr 6.35n $&vr 6.4n $&vhi 7.35n $&vhi 7.4n $&vr 7.85n $&vr 7.9n $&vlo 8.35n $&vlo
+ 8.4n $&vr 8.85n $&vr 8.9n $&vlo 9.35n $&vlo 9.4n $&vr 9.85n $&vr 9.9n $&vhi 10.35n $&vhi
+ 10.4n $&vr ]
    end
    * spec = 1: the run from -7 ahead of the run from -15; 2: the run from -15 after it; 0: in order
    let s0 = -7
    let spec = 1
    if trimon = 1
      let s0 = -15
      let spec = 0
    end
    let nf = 0
    let nrun = 0
    let fsp = vector(4) * 0
    let ssp = vector(4) * 0
    let lsp = vector(4) * 0
    let nsp = 0
    let need = 0
    let go = 1
    while go = 1
      if nf < 4
        let ns = 16 - s0
        if ns > 8
          let ns = 8
        end
        let sw = vector(4 * ns) * 0
        let n = 0
        while n < ns
          let k = 0
          while k < 4
            let iq = 4 * n + k
            let sw[iq] = s0 + n
            if fnd[k] = 1
              let sw[iq] = sv[k]
            end
            let k = k + 1
          end
          let n = n + 1
        end
        * write the 20 trim pwl sources from sw (sw[4n + k]: s of sampler k at step n, ns steps): pin r of
        * sampler k (r = 0 trim4, .., 4 trim0) is pw[(5k + r) x npw ..]; step n's bits from -0.1 + 0.5k + 2n ns
        * (the middle of sampler k's reset before its evaluation n), 50 ps edges
        let npw = 2 + 4 * (ns - 1)
        if ns = 1
          let npw = 4
        end
        let pw = vector(20 * npw) * 0
        let bv = vector(5)
        let n = 0
        while n < ns
          let k = 0
          while k < 4
            let iq = 4 * n + k
            let q = sw[iq]
            let qa = abs(q)
            let bv[0] = 1 - floor((15 - q) / 16)
            let bv[1] = floor(qa / 8) - 2 * floor(qa / 16)
            let bv[2] = floor(qa / 4) - 2 * floor(qa / 8)
            let bv[3] = floor(qa / 2) - 2 * floor(qa / 4)
            let bv[4] = qa - 2 * floor(qa / 2)
            let tc = (-0.1 + 0.5 * k + 2 * n) * 1e-9
            let r = 0
            while r < 5
              let ib = (5 * k + r) * npw
              if n = 0
                let ia = ib + 1
                let pw[ia] = vsv * bv[r]
                if ns = 1
                  let ia = ib + 2
                  let pw[ia] = 1e-6
                  let ia = ib + 3
                  let pw[ia] = vsv * bv[r]
                end
              else
                let ia = ib + 4 * n - 2
                let pw[ia] = tc - 25e-12
                let ip = ib + 4 * n - 3
                let ia = ib + 4 * n - 1
                let pw[ia] = pw[ip]
                let ia = ib + 4 * n
                let pw[ia] = tc + 25e-12
                let ia = ib + 4 * n + 1
                let pw[ia] = vsv * bv[r]
              end
              let r = r + 1
            end
            let k = k + 1
          end
          let n = n + 1
        end
        let i0 = 0 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vta4[pwl] = [ $&x ]
        let i0 = 1 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vta3[pwl] = [ $&x ]
        let i0 = 2 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vta2[pwl] = [ $&x ]
        let i0 = 3 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vta1[pwl] = [ $&x ]
        let i0 = 4 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vta0[pwl] = [ $&x ]
        let i0 = 5 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtb4[pwl] = [ $&x ]
        let i0 = 6 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtb3[pwl] = [ $&x ]
        let i0 = 7 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtb2[pwl] = [ $&x ]
        let i0 = 8 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtb1[pwl] = [ $&x ]
        let i0 = 9 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtb0[pwl] = [ $&x ]
        let i0 = 10 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtc4[pwl] = [ $&x ]
        let i0 = 11 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtc3[pwl] = [ $&x ]
        let i0 = 12 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtc2[pwl] = [ $&x ]
        let i0 = 13 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtc1[pwl] = [ $&x ]
        let i0 = 14 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtc0[pwl] = [ $&x ]
        let i0 = 15 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtd4[pwl] = [ $&x ]
        let i0 = 16 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtd3[pwl] = [ $&x ]
        let i0 = 17 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtd2[pwl] = [ $&x ]
        let i0 = 18 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtd1[pwl] = [ $&x ]
        let i0 = 19 * npw
        let i1 = i0 + npw - 1
        let x = pw[i0,i1]
        alter @vtd0[pwl] = [ $&x ]
        let tl = (2.65 + 2 * (ns - 1)) * 1e-9
        * the run ends early once every srlatch holds a 0 (q below vdd/2) after the run's first four decisions
        * (from 2.6 ns): every sampler still searching has then had its first 0 in this run, and the later
        * steps can't change any result; the run goes on 0.75 ns past that point, past the read time of the
        * decision whose latch fell last (its source clock edge + 0.7 ns), then stops. Should a sampler still
        * searching have no 0 among the decisions read (a latch and its outp at odds), the run is repeated in
        * full, without a stop.
        stop when time gt 2.6e-9 when q0 lt $&vh when q1 lt $&vh when q2 lt $&vh when q3 lt $&vh
        tran 20p $&tl
        delete all
        let tg = time[length(time) - 1]
        if tg < tl - 1e-12
          let tx = tg + 0.75e-9
          if tx < tl
            stop when time gt $&tx
          end
          resume
          delete all
          let tg = time[length(time) - 1]
        end
        let rd = 1
        while rd = 1
          let rd = 0
          * dd: each read decision's outp; a step past the transient's end counts as a 1 (not read)
          let dd = vector(4 * ns) * 0 + vsv
          let n = 0
          while n < ns
            let te = (1.1 + 2 * n) * 1e-9
            let iq = 4 * n
            if te < tg + 1e-13
              meas tran e0 find v(o0p) at=$&te
              let dd[iq] = e0
            end
            let te = (1.6 + 2 * n) * 1e-9
            let iq = 4 * n + 1
            if te < tg + 1e-13
              meas tran e1 find v(o1p) at=$&te
              let dd[iq] = e1
            end
            let te = (2.1 + 2 * n) * 1e-9
            let iq = 4 * n + 2
            if te < tg + 1e-13
              meas tran e2 find v(o2p) at=$&te
              let dd[iq] = e2
            end
            let te = (2.6 + 2 * n) * 1e-9
            let iq = 4 * n + 3
            if te < tg + 1e-13
              meas tran e3 find v(o3p) at=$&te
              let dd[iq] = e3
            end
            let n = n + 1
          end
          let fn2 = fnd
          let sv2 = sv
          let fl2 = fail
          let nf2 = nf
          let n = 0
          while n < ns
            let k = 0
            while k < 4
              let iq = 4 * n + k
              if fn2[k] = 0
                if dd[iq] < vh
                  let fn2[k] = 1
                  let sv2[k] = s0 + n
                  let nf2 = nf2 + 1
                  if s0 + n = -15
                    let fl2[k] = 1
                  end
                end
              end
              let k = k + 1
            end
            let n = n + 1
          end
          if tg < tl - 1e-12
            if nf2 < 4
              * cut short with a sampler still searching: the run again in full
              destroy all
              tran 20p $&tl
              let tg = tl
              let rd = 1
            end
          end
        end
        echo "trim run from s = $&s0: $&nf2 of 4 found"
      end
      let nrun = nrun + 1
      if spec = 1
        * the run from -7 ahead: its results kept aside; a first 0 at -7 or -6 calls for the run from -15
        let fsp = fn2
        let ssp = sv2
        let lsp = fl2
        let nsp = nf2
        let need = 0
        let k = 0
        while k < 4
          if fn2[k] = 1
            if sv2[k] < -5.5
              let need = 1
            end
          end
          let k = k + 1
        end
        if need = 1
          let spec = 2
          let s0 = -15
        else
          let fnd = fn2
          let sv = sv2
          let fail = fl2
          let nf = nf2
          let spec = 0
          let s0 = 1
        end
      else
        if spec = 2
          if nf2 = 0
            * the run from -15 found no 0: the run from -7 ahead is that run as the logic has it
            let fnd = fsp
            let sv = ssp
            let fail = lsp
            let nf = nsp
            let s0 = 1
          else
            let fnd = fn2
            let sv = sv2
            let fail = fl2
            let nf = nf2
            let s0 = -7
          end
          let spec = 0
        else
          let fnd = fn2
          let sv = sv2
          let fail = fl2
          let nf = nf2
          let s0 = s0 + 8
        end
      end
      if nf > 3
        let go = 0
      end
      if s0 > 15
        let go = 0
      end
      if nrun > 5
        * a bound by count: at most five runs (-7, -15, -7 again, 1, 9)
        let go = 0
      end
      destroy all
    end
    let nfail = 0
    let k = 0
    while k < 4
      if fnd[k] = 0
        let fail[k] = 1
      end
      if fail[k] = 1
        let sv[k] = 0
        let nfail = nfail + 1
      end
      let k = k + 1
    end
  end
  let pass = pass + 1
end
if bad = 1
  echo "sampler_offset: a threshold stayed at an end of its window (+-40 mV untrimmed, +-18 mV trimmed), no figure"
else
  let rawm = abs(raw[0])
  let resm = abs(res[0])
  let k = 1
  while k < 4
    if abs(raw[k]) > rawm
      let rawm = abs(raw[k])
    end
    if abs(res[k]) > resm
      let resm = abs(res[k])
    end
    let k = k + 1
  end
  let k = 0
  while k < 4
    let q = sv[k]
    let cd = 16 + q
    if q < 0
      let cd = 0 - q
    end
    let rk = raw[k]
    let sk = res[k]
    if rawon = 1
      echo "sampler $&k: s = $&q, raw $&rk mV, residual $&sk mV"
    else
      echo "sampler $&k: s = $&q, residual $&sk mV"
    end
    if k = 0
      echo "trim0_code = $&cd"
    end
    if k = 1
      echo "trim1_code = $&cd"
    end
    if k = 2
      echo "trim2_code = $&cd"
    end
    if k = 3
      echo "trim3_code = $&cd"
    end
    let k = k + 1
  end
  if rawon = 1
    echo "raw offsets: each threshold to a 5 mV bracket (4 bisection steps over vref +-40 mV), each raw offset within +-2.5 mV;"
  end
  echo "residual offsets: each threshold to a 1.125 mV bracket (3 steps over +-4.5 mV, a window edge tested where a bracket stays at it, out to +-18 mV); $&nbis bisection transients in all"
  echo "cal_failed = $&nfail"
  if rawon = 1
    echo "raw_mv = $&rawm"
  end
  echo "residual_mv = $&resm"
end
* the run's cost (ngspice's own count): analysis CPU time, time points, Newton iterations
rusage time tranpoints totiter
.endc
.end
