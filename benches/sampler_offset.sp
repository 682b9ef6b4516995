* sampler_offset bench: the four samplers' offset calibration on the real array; residual offsets (raw on request)
* Needs cells sampler, vref_ladder, clkbuf and srlatch (their xschem netlists, the sampler's extraction where it is
* drawn), after the kit models, .temp, the corner's vdd/vddq parameters and, for a mismatch sample, the seed, as a
* signoff run prepends them. One run is one mismatch sample: every device of every cell (samplers, ladder, clock
* buffers, latches) with its mismatch.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0); DFE code 0 (.param dfecode, shared by the
* four: no DFE unit on, so the thresholds after a 1 and after a 0 stay close to the offset and the search windows
* small); each sampler has its own trim.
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
* Data: dq from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance and Cw_dq
* (25 fF); each srlatch's q drives a kit inverter (N 0.42 / P 0.84, a stand-in for demux12's input); each
* sampler's outp and outn carry 5 fF of output route here (Cw_o*: the estimate moved out of the drawn cell).
*
* ONE TRANSIENT A SAMPLE, STEERED WHILE IT RUNS. Interval j (j = 0, 1, ...) belongs to sampler j mod 4: its source
* clock edge at 0.4 + 0.5 j ns, dq at its level from 0.35 + 0.5 j ns (50 ps edge) to 0.85 + 0.5 j ns, so that the
* clock pin's 50 % crossing (190..240 ps after the source edge) sits near the middle of the level. The transient
* stops once an interval (event j), reads that interval's decision (the sampler's outp, 0.95 ns after its source
* edge in the threshold phases and 1.0 ns in the trim search, before its reset; its srlatch holds the same level),
* and sets from it what comes next: the dq level of interval j + 3 and the sampler's trim pins for its next
* evaluation (their change from 1.85 + 0.5 j ns, in the middle of its reset), by alters of the pwl vectors that
* keep the past and the present level, then resumes. Every stop is on a breakpoint that the stimuli have anyway
* (dq's next edge at 1.35 + 0.5 j ns, or a clock edge at 1.4 + 0.5 j ns), because a stop elsewhere costs the
* restart of the time step (tried: a stop 0.5 ps before the edge took 3915 time points against 3076). Nothing
* is re-run from the operating point: the only first evaluation after it is each sampler's first interval, forced
* in the raw phase and a warm-up in the trim search. Phases, in this order:
* 1. Raw offsets (.param rawoff = 1, the default: the bench's definition asks for raw_mv beside the residual;
*    `--at rawoff=0` leaves them out of a development run, about 55 CPU s a sample less at tt): cal low, every trim at s = 0 (code 16), the thresholds as in 3. with brackets of 5 mV over vref +- 40
*    mV (a 4-step bisection, each raw offset within +-2.5 mV; reach 35 mV, as the deck before; no prediction).
*    raw_mv: the largest magnitude of the four offsets.
*    With .param rawfast = 1 (`--at rawfast=1`; not used by signoff) a sampler's threshold after a 1 is found by
*    a gallop from 0 on the same grid: 0, then +-5, +-10, +-20 mV outward while the decisions stay on one side,
*    then the bisection between the last two levels (a threshold within 5 mV of vref in 2 tests, within 10 mV in
*    3, beyond 5 or 6, against the bisection's 4); every level it tests is one of the bisection's, so with the
*    same decisions the bracket is the same. Measured at c711925 (docs/notes/sampler.md, "sampler_offset: the
*    trim search stopped once the rule decides"): tt sample 1's raw phase 38 events against 51, its raw offsets
*    and trims the same, but every residual 1.125 mV higher (vref's state after the shorter phase).
* 2. Trim search, as the offset calibration does it ("Interfaces between Igmara's blocks", section 3, and
*    rtl/offset_cal.sv): cal high (each sampler's input on vref, its DFE off inside the sampler), all four
*    samplers' s stepping together from -15 up; at each step, after `settle` clock cycles (16 at 125 MHz by
*    default: 64 decisions of each sampler at the new code), a sampler still searching counts M = 16 of its
*    decisions, and its s is the first s at which the majority of them are 0 (9 or more); one that has that
*    majority at -15, or not by +15, has failed (its trim s = 0). A decision at a code is the sign of the
*    sampler's offset there (cal high, input common mode vref), but the transistors add one thing: the decision
*    also depends on the sampler's own previous one, its threshold after its own 1 being the higher (about 1 mV
*    at tt; docs/notes/model.md, failure 16). With that memory the logic's majority at a code is 0 exactly when
*    the sampler decides 0 after its own 0 (a 0 after its own 1 and a 1 after its own 0 alternate, 8 of 16, and
*    the logic goes on; a 1 after its own 1 means a 1 after its own 0 too); so any 1 at a code, after either,
*    means the logic passes it. This deck finds each sampler's code, all four at once, one evaluation a sampler
*    every 2 ns:
*    a. A warm-up evaluation at s = 0 (the first in the transient, whose decision only sets the sampler's state:
*       a first evaluation differs, e.g. tt sample 9 sampler 1 decided 1 there and 0 at its next evaluation of
*       the same code, whose 0 after its own 0 later ended its search at that code).
*    b. A bisection on b, the number of codes from -15 at which the sampler decides 1 (b in 0..31): 5 decisions
*       (codes 0, then +-8, ...), s* = b - 15. b = 31 (a 1 at +15) has failed. Otherwise its decisions include a 1
*       at s* - 1 (so the logic passes s* - 1 and, the trim being monotonic, every code below) and a 0 at s*.
*    c. The logic's own sequence from s*: at each code a 1 passes it (on to the next code; a 1 at +15 has failed),
*       a 0 after its own 1 calls for one more decision at the same code, a 0 after its own 0 ends the search at
*       that code (at -15: failed). The first decision at s* follows the bisection's last one.
*    So the deck's code is the logic's under two assumptions, stated: the trim monotonic (a step up in s never
*    turns a 0 into a 1; the deck of cc64212 assumed it too, for its run from -15; the schematic's least step is
*    +2.0 mV at tt, docs/notes/sampler.md failure 10; not checked on the extraction under mismatch, where tt
*    sample 3's sampler 2 moved by less than a bracket from s = 7 to 8) and a memory of one own decision (the form
*    that fitted 16 of 16 such cases at tt and 14 of 16 at ss in model.md; a longer one is not modelled).
*    With .param trimfull = 1 (`--at trimfull=1`) there is no bisection: after its warm-up at -15 each sampler
*    runs c. from -15, the logic's whole sequence. trimK_code = 16 x trim4 + |s| for sampler K (the logic's
*    code); cal_failed counts the samplers that failed.
*    With .param trimfast = 1 (`--at trimfast=1`; not used by signoff) the search stops as soon as the logic's
*    rule decides: bounds blo..bhi on A, the index s + 15 of the first code at which the sampler decides 0 after
*    its own 0 at that code (0..31 at first; A = 31: none by +15, failed; A = 0: a majority of 0 at -15,
*    failed). A 1 at code c gives A > c; a 0 after its own 0 at the same code gives A <= c; a 0 after its own 1,
*    or after its decision at another code, gives nothing and the next decision is at the same code. The warm-up
*    and the first decision at a start code from the raw offset r (rawoff = 1: s = 1 - r / 1.7 mV, rounded,
*    within -15..+15; about 1.7 mV a code in tt samples 1 and 2 at 1f5820c; else s = 0), then a gallop
*    away from the one bound found (1, 1, 2, 4, ... codes) until both are, then the bisection; the search ends at
*    blo = bhi. Under the two assumptions above its code is the logic's too. Measured at b29306d (this search
*    with the raw gallop of rawfast = 1 and the residual's first thresholds by ramps from 0 .. 1.125 mV, against
*    1f5820c; docs/notes/sampler.md, "sampler_offset: the trim search stopped once the rule decides"): the trim
*    phase 21 to 39
*    events against 39 to 42 and 115 CPU s against 152 for tt sample 1, the same trims in 2 of tt samples 1..4
*    and one step apart in 3 samplers, but the residuals moved, by -0.56 to +2.25 mV where the trim was the same
*    (residual_mv +2.25, +1.69, -1.13, -0.56 mV): vref, referred to its operating point, sat at -0.6 to -1.7 mV
*    in 1f5820c's residual phase (tt sample 1) and at +0.3 to +1.5 mV after the shorter search (the
*    ladder's output settles in tens of ns, and its level in cal high followed the search's path: -0.6 to -0.9
*    mV at 1f5820c, +1.7 to +2.3 mV in this one). So the default stays the bisection above, 1f5820c's search.
*    The deck of cc64212 took the first 0 after a 1 (M = 1: "repeated decisions at one code are the same"), and each
*    of its runs of 8 steps started from the operating point, its first step a first evaluation; on the same draws
*    its codes are often one step lower (a 0 after its own 1 followed by a 1 after its own 0 at that code).
* 3. Residual offsets (the row offset_residual), cal low at the trims found; cal falls at a breakpoint after the
*    search's last decision and every sampler first has one forced evaluation in cal low. Offset (input-referred,
*    signed: positive means dq must exceed vref by that much for a 1) of each sampler: the mean of its threshold
*    after a previous 1 and after a previous 0, the previous sampler's decision forced by a dq level 150 mV above
*    or below vref in its interval, vref being v(vref) at the operating point. A threshold is tested only in an
*    interval whose previous one is forced (at most every second interval; each forced level is chosen for the
*    next sampler's pending threshold), so two samplers are tested a cycle, and each sampler's tests follow one
*    another as its decisions come in. Each threshold to a 1.125 mV bracket on the grid of the deck of cc64212 (the
*    bisection over +-18 mV from vref): a sampler's threshold after a 1 by 3 bisection steps over +-4.5 mV, then,
*    if its bracket stays at a window edge, a ramp outward one bracket at a time (the edge tested, then the next
*    bracket's end, ...); its threshold after a 0 by a ramp from that bracket (its upper end, then its lower end,
*    moving one bracket each time the threshold lies beyond). A sampler whose first test comes after some
*    threshold of the pass is found starts its threshold after a 1 by the ramp too, from the bracket that holds
*    the mean of the thresholds found so far (the four samplers' residuals share a part: in tt sample 9 all four
*    lie near -3 mV). A ramp reaches 16.875 mV from vref (cc64212's reach, 16.9 mV); a
*    threshold beyond it cannot be measured, and the bench then prints no figure. The threshold is its final
*    bracket's mid-point. residual_mv: the largest magnitude of the four offsets with the trims found.
*    A threshold's bracket is the one cc64212's deck would find with the same decisions; the decisions follow
*    another path (each test after the sampler's own previous test, not after cc64212's frames), so a
*    threshold within one bracket of the sampler's memory of its own decision (about 1 mV at tt) may move by a
*    bracket.
* Why not a slow ramp on dq: with cal high a sampler's two inputs are both on vref, so no dq ramp reaches the
* trim search's decisions; and a threshold with a forced history is tested at most every second interval, so a
* ramp over +-4.5 mV in 1.125 mV steps takes 8 tests a threshold against the bisection's 3. Ramps are used where
* they are the shorter path: the trim codes next to the flip (the logic's own sequence) and thresholds next to a
* known one.
* Bounds, all by count: at most 100 cycles of the four samplers in the transient (its end, 201.4 ns, is only that
* bound: it stops at the residual's last decision), 80 trim decisions a sampler, 30 tests a threshold; any bound
* met: no figure.
* Run-time settings: .options vntol=1e-5 abstol=1e-10 (as the lane's transients, docs/notes/lane.md), a 20 ps
* print step, which is also the largest time step (a 50 ps largest step moved a sampler's thresholds by up to 3
* mV), no bypass (it moved thresholds); only the vectors read saved. A pwl vector altered while the transient runs
* registers no breakpoint of its own (ngspice takes a pwl's next corner as a breakpoint only on reaching a corner),
* so every change sits on a time the stops or the clocks make a breakpoint anyway. In samples whose initial
* operating point needs gmin stepping (tt 2, 3 and 9; cc64212's deck too) ngspice prints "Too many iterations
* without convergence" at the first stop: the operating point's first try, not the transient.
* Figures and cost (2026-12-21, extracted sampler, schematic ladder, clock buffers and latches, tt, mismatch
* samples 1..20; `signoff sim signoff/igmara.toml sampler_offset --corner tt --samples 20`, pinned to one core of
* this 8-core machine shared with other jobs, the deck of 1f5820c, whose simulation this deck's default repeats:
* its samples 1 and 2 at 89a66b3 gave the same decisions, figures and time points; docs/notes/sampler.md,
* "sampler_offset: the trim search stopped once the rule decides", has every code and offset): residual_mv
* 0.5625..5.0625 mV (worst sample 9), raw_mv 2.5..17.5 mV, cal_failed 0, 65.85..74.35 ns of transient and
* 4529..5288 time points a sample; the whole job 3,290 CPU s (165 a sample), 21:10 to 23:15 UTC, load average 5
* at its start, 7 to 16 while it ran, 4 at its end, its core shared with one to three other runs of this work; the clean-clone CI at b02e846 took 2,583 CPU s for its
* 20 samples. --corner ss,ff --samples 3 at 89a66b3: ss residual_mv 1.6875, 1.6875, 3.9375, ff 1.6875 in all
* three, no failure; 939 CPU s for the six (156 a sample), the core shared with one other run of this work.
* The earlier figures of this form: docs/notes/sampler.md, "sampler_offset: one transient a sample".
.param vcode = 28
.param dfecode = 0
.param vrv = 0.175
.csparam vh = {vdd/2}
.csparam vsv = {vdd}
* rawoff = 1 (default): the raw offsets too (raw_mv); trimfull = 1: the trim
* search as the logic's own sequence from -15, no bisection; rawfast = 1: the raw
* thresholds by a gallop from 0; trimfast = 1: the trim search stopped once the
* logic's rule decides; the last two not used by signoff (see the header)
.param rawoff = 1
.param trimfull = 0
.param rawfast = 0
.param trimfast = 0
.csparam rawon = {rawoff}
.csparam trimon = {trimfull}
.csparam rawfst = {rawfast}
.csparam fston = {trimfast}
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
* data: one level an interval (see the header); H = vref + 150 mV, L = vref - 150 mV; the control section sets each
* interval's level while the transient runs (alters of the pwl vector); these are only the netlist's start values
vdq dq0 0 pwl(0 {vrv+0.15} 0.85n {vrv+0.15} 0.9n {vrv} 1.35n {vrv} 1.4n {vrv-0.15})
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* calibration (a pwl set by the control section: its one change at a phase's end) and DFE code (static levels,
* shared by the four samplers)
vcal cl 0 pwl(0 0 1u 0)
vdf2 f2 0 {vdd*(floor(dfecode/4)-2*floor(dfecode/8))}
vdf1 f1 0 {vdd*(floor(dfecode/2)-2*floor(dfecode/4))}
vdf0 f0 0 {vdd*(dfecode-2*floor(dfecode/2))}
* trims: sampler k's signed value s as sign-magnitude (trim4 = 1 for s >= 0, magnitude |s|), one pwl source a
* pin, set by the control section (a change in the middle of the sampler's reset, 50 ps edges, wherever the
* trim search moves its code); the netlist's start value is s = 0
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
* only the vectors read: vref at the operating point, the four outputs (and the latches' q, as before)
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
* ---- bounds by count: at most nc cycles of the four samplers in the one transient
let nc = 100
let ni = 4 * nc
* interval j: sampler j mod 4, its source clock edge at 0.4 + 0.5 j ns, dq at its level from 0.35 + 0.5 j ns (a
* 50 ps edge) to 0.85 + 0.5 j ns; role 0 forced (dq at vref +- 150 mV, or at vref in the trim search), 1 a test of
* series sj, 2 a trim decision; pdec: the decision read there
let lv = vector(ni) * 0 + vr
let role = vector(ni) * 0
let sj = vector(ni) * 0
* ---- offsets: series j = 2k (sampler k after a 1) and 2k + 1 (after a 0); bracket lo..hi (V from vref), lt / ht = 1
* once that end is tested; smo: -1 not started, 0 bisection over +-win, 1 ramp (one bracket at a time); tm / tk its
* next test (level; 1 the upper end, -1 the lower end, 0 the mid-point); sdn = 1 finished (or not begun)
let lo = vector(8) * 0
let hi = vector(8) * 0
let lt = vector(8) * 0
let ht = vector(8) * 0
let smo = vector(8) * 0 - 1
let tm = vector(8) * 0
let tk = vector(8) * 0
let sdn = vector(8) * 0 + 1
let snt = vector(8) * 0
let raw = vector(4) * 0
let res = vector(4) * 0
* ---- trim search of each sampler: ast 1 warm-up, 2 bisection, 3 ramp, 5 finished; blo..bhi the bisection's bounds
* on b, the number of codes from -15 at which the sampler decides 1 (s* = b - 15); pd its last decision; cd the code
* of its next evaluation, tco the code on its trim pins; sres the trim found
let ast = vector(4) * 0 + 1
let blo = vector(4) * 0
let bhi = vector(4) * 0 + 31
let pd = vector(4) * 0
let cd = vector(4) * 0
let tco = vector(4) * 0
let sres = vector(4) * 0
let fnd = vector(4) * 0
let fail = vector(4) * 0
let nta = vector(4) * 0
let bl = vector(4) * 0
let bh = vector(4) * 0
let ng = vector(4) * 0
let pq = vector(4) * 0 - 99
* the search's start code from the raw offset r (mV; rawoff = 1 only): s = 1 - r / 1.7, rounded, within -15..+15
* (a start only: under the header's two assumptions the code found does not depend on it)
let pon = 0
* ---- phases: 0 raw offsets (rawoff = 1 only), 1 trim search (cal high), 2 residual offsets, 3 finished; jp: the
* first interval of the phase whose threshold may be tested; ja: the first of the trim search
let phz = 1
let jp = 0
let ja = 0
let calv = vsv
let calt = 0
let sw = 0
let wnd = 0.040
let win = 0.040
let wb = 0.005
let prd = 0
let k = 0
while k < 4
  let ast[k] = 1
  let cd[k] = 0
  if trimon = 1
    let cd[k] = -15
  end
  let tco[k] = cd[k]
  let k = k + 1
end
if rawon = 1
  let phz = 0
  let jp = 4
  let calv = 0
  let k = 0
  while k < 4
    let tco[k] = 0
    let sdn[2 * k] = 0
    let smo[2 * k] = -1
    let k = k + 1
  end
end
let phend = vector(4) * 0 - 1
let e = -3
let go = 1
let started = 0
let nread = 0
while go = 1
  let k = e - 4 * floor(e / 4)
  let sw = 0
  let nx = -1
  if e > -0.5
    * ---- event e: interval e's decision, sampler k's outp at this stop (0.95 ns after its source clock edge in
    * the threshold phases, 1.0 ns in the trim search: before its reset; its srlatch holds the same level)
    if k = 0
      let dv = v(o0p)[length(time) - 1]
    end
    if k = 1
      let dv = v(o1p)[length(time) - 1]
    end
    if k = 2
      let dv = v(o2p)[length(time) - 1]
    end
    if k = 3
      let dv = v(o3p)[length(time) - 1]
    end
    let d = 0
    if dv > vh
      let d = 1
    end
    let nread = nread + 1
    if role[e] = 1
      let j = sj[e]
      let snt[j] = snt[j] + 1
      let m = tm[j]
      let kd = tk[j]
      if smo[j] <> 1
        * bisection (the decks before's rule within +-win) or the raw threshold's gallop: a 1 sets the upper end
        if d = 1
          let hi[j] = m
          let ht[j] = 1
        else
          let lo[j] = m
          let lt[j] = 1
        end
      else
        * ramp: the upper end tested, then the lower; a threshold past an end moves the bracket one step that way
        if kd = 1
          if d = 1
            let ht[j] = 1
          else
            let lo[j] = hi[j]
            let lt[j] = 1
            let hi[j] = hi[j] + wb
            let ht[j] = 0
          end
        else
          if d = 0
            let lt[j] = 1
          else
            let hi[j] = lo[j]
            let ht[j] = 1
            let lo[j] = lo[j] - wb
            let lt[j] = 0
          end
        end
      end
      let nx = j
    end
    if role[e] = 2
      * a trim decision of sampler k at code tco[k] (see the header); p: its decision before this one
      let nta[k] = nta[k] + 1
      let a0 = ast[k]
      let q = tco[k]
      let p = pd[k]
      let fin = 0
      if a0 = 1
        * the warm-up (the sampler's first evaluation in the transient): its decision is only history
        let ast[k] = 2
        if trimon = 1
          let ast[k] = 3
        end
      end
      if a0 = 2
        if fston = 1
          * the logic's rule searched directly (see the header): bounds blo..bhi on A, the index (s + 15) of the
          * first code whose decision after the sampler's own 0 at that code is 0 (A = 31: none by +15); a 1 at code
          * c gives A > c, a 0 after its own 0 at c gives A <= c; a 0 after its own 1, or after a decision at another
          * code, gives nothing on A and the next decision is at the same code; the search stops once blo = bhi
          let ti = q + 15
          let inf = 1
          if d = 1
            let blo[k] = ti + 1
            let bl[k] = 1
          else
            if p < 0.5
              if abs(pq[k] - q) < 0.5
                let bhi[k] = ti
                let bh[k] = 1
              else
                let inf = 0
              end
            else
              let inf = 0
            end
          end
          if blo[k] > bhi[k] - 0.5
            * A found: a 0 after its own 0 at A and a 1 at A - 1 among its decisions; A = 31 (a 1 at +15) or A = 0
            * (a 0 after its own 0 at -15): failed
            let qf = blo[k] - 15
            let fin = 1
            if blo[k] > 30.5
              let fin = 2
            end
            if blo[k] < 0.5
              let fin = 2
            end
          else
            if inf = 1
              * the next code: a gallop from the predicted code while only one bound is a decision's (steps 1, 1,
              * 2, 4, ... from that bound), else the bisection of blo..bhi
              let tn = floor((blo[k] + bhi[k]) / 2)
              if bl[k] + bh[k] = 1
                if pon = 1
                  let gs = 1
                  if ng[k] > 1.5
                    let gs = 2 ^ (ng[k] - 1)
                  end
                  let ng[k] = ng[k] + 1
                  if bh[k] = 1
                    let tn = bhi[k] - gs
                    if tn < blo[k]
                      let tn = blo[k]
                    end
                  else
                    let tn = blo[k] - 1 + gs
                    if tn > bhi[k] - 1
                      let tn = bhi[k] - 1
                    end
                  end
                end
              end
              let cd[k] = tn - 15
            end
          end
        else
          * the bisection on b (as at 1f5820c), the number of codes from -15 at which the sampler decides 1 (see the
          * header), then the logic's sequence from s* = b - 15
          let ti = q + 15
          if d = 1
            let blo[k] = ti + 1
          else
            let bhi[k] = ti
          end
          if blo[k] < bhi[k]
            let cd[k] = floor((blo[k] + bhi[k]) / 2) - 15
          else
            * b found: a 1 at s* - 1 (b - 16) and a 0 at s* (b - 15) among its decisions; b = 31, a 1 at +15: failed
            let ast[k] = 3
            let cd[k] = blo[k] - 15
            if blo[k] > 30.5
              let fin = 2
            end
          end
        end
      end
      if a0 = 3
        * the logic's sequence from s*: a 1 passes the code (so does the logic, whose majority there is not 0); a 0
        * after its own 1 calls for one more decision at the code; a 0 after its own 0 ends the search there
        if d = 1
          if q > 14.5
            let fin = 2
          else
            let cd[k] = q + 1
          end
        else
          if p < 0.5
            let fin = 1
            if q < -14.5
              let fin = 2
            end
          else
            let cd[k] = q
          end
        end
      end
      if fin = 1
        if a0 = 3
          let qf = q
        end
        let fnd[k] = 1
        let sres[k] = qf
        let ast[k] = 5
        let cd[k] = qf
      end
      if fin = 2
        let fail[k] = 1
        let sres[k] = 0
        let ast[k] = 5
        let cd[k] = 0
      end
      let pd[k] = d
      let pq[k] = q
      echo "trim search: sampler $&k at s = $&q decides $&d"
      if nta[k] > 80
        * a bound by count: no figure
        let bad = 1
        let go = 0
      end
    end
  end
  * ---- a series whose next test is to be found (nx), or that finished
  let nloop = 0
  while nx > -0.5
    let j = nx
    let nx = -1
    let tst = 0
    let tk[j] = 0
    if smo[j] = 2
      * the raw threshold's gallop (see the header): from the end found by a test outward, at twice its distance
      * from vref (one bracket from 0), until a test falls on the other side; then the bisection between
      if lt[j] + ht[j] > 1.5
        let smo[j] = 0
      else
        if lt[j] = 1
          let xg = 2 * lo[j]
          if xg < wb / 2
            let xg = wb
          end
        else
          let xg = 2 * hi[j]
          if xg > 0 - wb / 2
            let xg = 0 - wb
          end
        end
        if abs(xg) > win - wb / 2
          let smo[j] = 0
        else
          let tm[j] = xg
          let tst = 1
        end
      end
    end
    if smo[j] = 0
      if hi[j] - lo[j] > 1.5 * wb
        let tm[j] = (lo[j] + hi[j]) / 2
        let tst = 1
      else
        * one bracket left: an end still untested is the window's edge, then a ramp outward
        let smo[j] = 1
      end
    end
    if smo[j] = 1
      if ht[j] = 0
        let tm[j] = hi[j]
        let tk[j] = 1
        let tst = 1
      else
        if lt[j] = 0
          let tm[j] = lo[j]
          let tk[j] = -1
          let tst = 1
        end
      end
      if tst = 1
        * the reach: no level beyond the window less one bracket (+-16.875 mV trimmed, +-35 mV untrimmed)
        if abs(tm[j]) > wnd - wb / 2
          let bad = 1
          let tst = 0
        end
        if snt[j] > 30
          let bad = 1
          let tst = 0
        end
      end
    end
    if tst = 0
      let sdn[j] = 1
      if j - 2 * floor(j / 2) = 0
        * the sampler's second series: a ramp from this bracket
        let j2 = j + 1
        let lo[j2] = lo[j]
        let hi[j2] = hi[j]
        let lt[j2] = 0
        let ht[j2] = 0
        let smo[j2] = 1
        let sdn[j2] = 0
        let nx = j2
      end
    end
    let nloop = nloop + 1
  end
  * ---- phase ends (at this event)
  if e > -0.5
    let nleft = 0
    if phz = 1
      let kk = 0
      while kk < 4
        if ast[kk] < 5
          let nleft = nleft + 1
        end
        let kk = kk + 1
      end
    else
      let jj = 0
      while jj < 8
        if sdn[jj] = 0
          let nleft = nleft + 1
        end
        let jj = jj + 1
      end
    end
    if nleft = 0
      let phend[phz] = e
      if phz = 2
        let phz = 3
        let go = 0
      end
      if phz = 1
        * trim search finished: cal falls at interval e + 3's edge; the residual's tests from interval e + 7, so
        * that every sampler has one forced evaluation in cal low first
        let phz = 2
        let jp = e + 7
        let calt = 1
        let calv = 0
        let wnd = 0.018
        let win = 0.0045
        let wb = 0.001125
        let prd = 1
        let kk = 0
        while kk < 4
          let jj = 2 * kk
          let sdn[jj] = 0
          let sdn[jj + 1] = 1
          let smo[jj] = -1
          let smo[jj + 1] = -1
          let snt[jj] = 0
          let snt[jj + 1] = 0
          let kk = kk + 1
        end
      end
      if phz = 0
        * raw offsets finished: cal rises at interval e + 3's edge; each sampler's trim search from its first
        * interval after e + 3
        let kk = 0
        while kk < 4
          let j1 = 2 * kk
          let j0 = j1 + 1
          * each threshold its bracket's mid-point, in mV on the half-bracket grid (the ramps' sums carry rounding)
          let hg = 500 * wb
          let t1 = hg * floor(500 * (lo[j1] + hi[j1]) / hg + 0.5)
          let t0 = hg * floor(500 * (lo[j0] + hi[j0]) / hg + 0.5)
          let raw[kk] = (t1 + t0) / 2
          let rk = raw[kk]
          echo "sampler $&kk untrimmed: threshold $&t1 mV after a 1, $&t0 mV after a 0, offset $&rk mV"
          let kk = kk + 1
        end
        let phz = 1
        let ja = e + 4
        let calt = 1
        let calv = vsv
        let sw = 1
        let kk = 0
        while kk < 4
          let ast[kk] = 1
          let cd[kk] = 0
          if trimon = 1
            let cd[kk] = -15
          end
          if fston - trimon = 1
            * the warm-up and the first decision at the start code from the raw offset (see above)
            let pon = 1
            let cd[kk] = floor(1 - raw[kk] / 1.7 + 0.5)
            if cd[kk] > 15
              let cd[kk] = 15
            end
            if cd[kk] < -15
              let cd[kk] = -15
            end
          end
          let kk = kk + 1
        end
      end
    end
  end
  if go = 1
    * ---- plan interval jn = e + 3 (sampler kn, the one before k; ks: its successor, k)
    let jn = e + 3
    if jn > ni - 1.5
      let bad = 1
      let go = 0
    end
  end
  if go = 1
    let kn = jn - 4 * floor(jn / 4)
    let ks = kn + 1 - 4 * floor((kn + 1) / 4)
    let role[jn] = 0
    let lv[jn] = vr
    if phz = 1
      * trim search: dq at vref (away from the inputs while cal is high); a decision read while still searching
      if jn > ja - 0.5
        if ast[kn] < 4.5
          let role[jn] = 2
        end
      end
    else
      * thresholds: sampler kn's next series (nk) and its successor's (nsu); the first series of a sampler starts
      * when first tested: in the residual, a ramp from the mean of the thresholds found so far (if any), else the
      * bisection over +-win
      let nk = -1
      if sdn[2 * kn] = 0
        let nk = 2 * kn
      else
        if sdn[2 * kn + 1] = 0
          let nk = 2 * kn + 1
        end
      end
      let nsu = -1
      if sdn[2 * ks] = 0
        let nsu = 2 * ks
      else
        if sdn[2 * ks + 1] = 0
          let nsu = 2 * ks + 1
        end
      end
      let ismeas = 0
      if nk > -0.5
        if jn > jp - 0.5
          if role[jn - 1] = 0
            let want = vhi
            if nk - 2 * floor(nk / 2) = 1
              let want = vlo
            end
            if abs(lv[jn - 1] - want) < 0.001
              let ismeas = 1
            end
          end
        end
      end
      if ismeas = 1
        if smo[nk] = -1
          let nf = 0
          let sm = 0
          let jj = 0
          while jj < 8
            if sdn[jj] = 1
              if smo[jj] > -0.5
                let nf = nf + 1
                let sm = sm + (lo[jj] + hi[jj]) / 2
              end
            end
            let jj = jj + 1
          end
          let lt[nk] = 0
          let ht[nk] = 0
          if prd = 1
            if nf > 0.5
              let pc = wb * floor(sm / nf / wb)
              let lo[nk] = pc
              let hi[nk] = pc + wb
              let smo[nk] = 1
              let tm[nk] = hi[nk]
              let tk[nk] = 1
            end
          end
          if smo[nk] = -1
            * the bisection over +-win; with rawfast = 1 the gallop from 0 in the raw phase (the same first level)
            let lo[nk] = 0 - win
            let hi[nk] = win
            let smo[nk] = 0
            if prd = 0
              if rawfst = 1
                let smo[nk] = 2
              end
            end
            let tm[nk] = 0
            let tk[nk] = 0
          end
        end
        let role[jn] = 1
        let sj[jn] = nk
        let lv[jn] = vr + tm[nk]
      else
        * forced: the level that gives the successor's next series its history (H after a 1, L after a 0)
        let lv[jn] = vhi
        if kn - 2 * floor(kn / 2) = 1
          let lv[jn] = vlo
        end
        if nsu > -0.5
          let lv[jn] = vhi
          if nsu - 2 * floor(nsu / 2) = 1
            let lv[jn] = vlo
          end
        end
      end
    end
    * ---- the sources: dq from interval e + 1 on (one transient: each alter keeps the past and the present level)
    let ja1 = e + 1
    let ja2 = e + 2
    let ta2 = (0.35 + 0.5 * ja2) * 1e-9
    let tb2 = ta2 + 50e-12
    let ta3 = ta2 + 0.5e-9
    let tb3 = ta3 + 50e-12
    if e > -1.5
      let l1 = lv[ja1]
      let l2 = lv[ja2]
      let l3 = lv[jn]
      alter @vdq[pwl] = [ 0 $&l1 $&ta2 $&l1 $&tb2 $&l2 $&ta3 $&l2 $&tb3 $&l3 ]
    end
    if calt = 1
      let calt = 0
      let cold = vsv - calv
      alter @vcal[pwl] = [ 0 $&cold $&ta3 $&cold $&tb3 $&calv ]
    end
    * trim pins: sampler k's for its next evaluation (from 1.85 + 0.5 e ns, 50 ps edges: its reset), or each
    * sampler's at the raw phase's end (each from its own next reset)
    let kk = 0
    while kk < 4
      let dotr = 0
      if e > -0.5
        if kk = k
          let dotr = 1
        end
        if sw = 1
          let dotr = 1
        end
      end
      if dotr = 1
        if abs(cd[kk] - tco[kk]) > 0.5
          let dl = kk - k
          if dl < 0
            let dl = dl + 4
          end
          let tch = (1.85 + 0.5 * (e + dl)) * 1e-9
          let tcz = tch + 50e-12
          let q = tco[kk]
          let qa = abs(q)
          let b4o = vsv * (1 - floor((15 - q) / 16))
          let b3o = vsv * (floor(qa / 8) - 2 * floor(qa / 16))
          let b2o = vsv * (floor(qa / 4) - 2 * floor(qa / 8))
          let b1o = vsv * (floor(qa / 2) - 2 * floor(qa / 4))
          let b0o = vsv * (qa - 2 * floor(qa / 2))
          let q = cd[kk]
          let qa = abs(q)
          let b4n = vsv * (1 - floor((15 - q) / 16))
          let b3n = vsv * (floor(qa / 8) - 2 * floor(qa / 16))
          let b2n = vsv * (floor(qa / 4) - 2 * floor(qa / 8))
          let b1n = vsv * (floor(qa / 2) - 2 * floor(qa / 4))
          let b0n = vsv * (qa - 2 * floor(qa / 2))
          if kk = 0
            alter @vta4[pwl] = [ 0 $&b4o $&tch $&b4o $&tcz $&b4n ]
            alter @vta3[pwl] = [ 0 $&b3o $&tch $&b3o $&tcz $&b3n ]
            alter @vta2[pwl] = [ 0 $&b2o $&tch $&b2o $&tcz $&b2n ]
            alter @vta1[pwl] = [ 0 $&b1o $&tch $&b1o $&tcz $&b1n ]
            alter @vta0[pwl] = [ 0 $&b0o $&tch $&b0o $&tcz $&b0n ]
          end
          if kk = 1
            alter @vtb4[pwl] = [ 0 $&b4o $&tch $&b4o $&tcz $&b4n ]
            alter @vtb3[pwl] = [ 0 $&b3o $&tch $&b3o $&tcz $&b3n ]
            alter @vtb2[pwl] = [ 0 $&b2o $&tch $&b2o $&tcz $&b2n ]
            alter @vtb1[pwl] = [ 0 $&b1o $&tch $&b1o $&tcz $&b1n ]
            alter @vtb0[pwl] = [ 0 $&b0o $&tch $&b0o $&tcz $&b0n ]
          end
          if kk = 2
            alter @vtc4[pwl] = [ 0 $&b4o $&tch $&b4o $&tcz $&b4n ]
            alter @vtc3[pwl] = [ 0 $&b3o $&tch $&b3o $&tcz $&b3n ]
            alter @vtc2[pwl] = [ 0 $&b2o $&tch $&b2o $&tcz $&b2n ]
            alter @vtc1[pwl] = [ 0 $&b1o $&tch $&b1o $&tcz $&b1n ]
            alter @vtc0[pwl] = [ 0 $&b0o $&tch $&b0o $&tcz $&b0n ]
          end
          if kk = 3
            alter @vtd4[pwl] = [ 0 $&b4o $&tch $&b4o $&tcz $&b4n ]
            alter @vtd3[pwl] = [ 0 $&b3o $&tch $&b3o $&tcz $&b3n ]
            alter @vtd2[pwl] = [ 0 $&b2o $&tch $&b2o $&tcz $&b2n ]
            alter @vtd1[pwl] = [ 0 $&b1o $&tch $&b1o $&tcz $&b1n ]
            alter @vtd0[pwl] = [ 0 $&b0o $&tch $&b0o $&tcz $&b0n ]
          end
          let tco[kk] = cd[kk]
        end
      end
      let kk = kk + 1
    end
  end
  if go = 1
    let e = e + 1
    if e > -0.5
      * the next stop, event e: at 1.35 + 0.5 e ns (dq's next edge starts there) or, in the trim search, at
      * 1.4 + 0.5 e ns (a clock edge): a breakpoint either way, so that the stop costs no time step of its own
      let ts = (1.35 + 0.5 * e) * 1e-9 - 1e-16
      if phz = 1
        let ts = (1.4 + 0.5 * e) * 1e-9 - 1e-16
      end
      if started = 0
        * the first phase's cal and trims, then the transient (its end a bound by count; it stops at the last event)
        alter @vcal[pwl] = [ 0 $&calv 1e-6 $&calv ]
        let kk = 0
        while kk < 4
          let q = tco[kk]
          let qa = abs(q)
          let b4o = vsv * (1 - floor((15 - q) / 16))
          let b3o = vsv * (floor(qa / 8) - 2 * floor(qa / 16))
          let b2o = vsv * (floor(qa / 4) - 2 * floor(qa / 8))
          let b1o = vsv * (floor(qa / 2) - 2 * floor(qa / 4))
          let b0o = vsv * (qa - 2 * floor(qa / 2))
          if kk = 0
            alter @vta4[pwl] = [ 0 $&b4o 1e-6 $&b4o ]
            alter @vta3[pwl] = [ 0 $&b3o 1e-6 $&b3o ]
            alter @vta2[pwl] = [ 0 $&b2o 1e-6 $&b2o ]
            alter @vta1[pwl] = [ 0 $&b1o 1e-6 $&b1o ]
            alter @vta0[pwl] = [ 0 $&b0o 1e-6 $&b0o ]
          end
          if kk = 1
            alter @vtb4[pwl] = [ 0 $&b4o 1e-6 $&b4o ]
            alter @vtb3[pwl] = [ 0 $&b3o 1e-6 $&b3o ]
            alter @vtb2[pwl] = [ 0 $&b2o 1e-6 $&b2o ]
            alter @vtb1[pwl] = [ 0 $&b1o 1e-6 $&b1o ]
            alter @vtb0[pwl] = [ 0 $&b0o 1e-6 $&b0o ]
          end
          if kk = 2
            alter @vtc4[pwl] = [ 0 $&b4o 1e-6 $&b4o ]
            alter @vtc3[pwl] = [ 0 $&b3o 1e-6 $&b3o ]
            alter @vtc2[pwl] = [ 0 $&b2o 1e-6 $&b2o ]
            alter @vtc1[pwl] = [ 0 $&b1o 1e-6 $&b1o ]
            alter @vtc0[pwl] = [ 0 $&b0o 1e-6 $&b0o ]
          end
          if kk = 3
            alter @vtd4[pwl] = [ 0 $&b4o 1e-6 $&b4o ]
            alter @vtd3[pwl] = [ 0 $&b3o 1e-6 $&b3o ]
            alter @vtd2[pwl] = [ 0 $&b2o 1e-6 $&b2o ]
            alter @vtd1[pwl] = [ 0 $&b1o 1e-6 $&b1o ]
            alter @vtd0[pwl] = [ 0 $&b0o 1e-6 $&b0o ]
          end
          let kk = kk + 1
        end
        let tend = (0.4 + 2 * nc + 1) * 1e-9
        stop when time ge $&ts
        tran 20p $&tend
        let started = 1
      else
        delete all
        stop when time ge $&ts
        resume
      end
    end
  end
end
* ---- the figures
let tg = time[length(time) - 1]
let tgn = tg * 1e9
let p0 = phend[0]
let pa = phend[1]
let pb = phend[2]
echo "one transient to $&tgn ns: $&nread decisions read; the phases (raw, trim search, residual) ended at events $&p0, $&pa, $&pb"
let nfail = 0
let k = 0
while k < 4
  if fail[k] = 1
    let nfail = nfail + 1
  end
  let j1 = 2 * k
  let j0 = j1 + 1
  * each threshold its bracket's mid-point, in mV on the half-bracket grid (the ramps' sums carry rounding)
  let hg = 500 * wb
  let t1 = hg * floor(500 * (lo[j1] + hi[j1]) / hg + 0.5)
  let t0 = hg * floor(500 * (lo[j0] + hi[j0]) / hg + 0.5)
  let res[k] = (t1 + t0) / 2
  let rk = res[k]
  let n1 = snt[j1]
  let n0 = snt[j0]
  echo "sampler $&k trimmed: threshold $&t1 mV after a 1, $&t0 mV after a 0, offset $&rk mV ($&n1 and $&n0 tests)"
  let k = k + 1
end
if phz < 2.5
  let bad = 1
end
if bad = 1
  echo "sampler_offset: a threshold out of reach (+-35 mV untrimmed, +-16.9 mV trimmed) or a bound by count met, no figure"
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
    let q = sres[k]
    let cdk = 16 + q
    if q < 0
      let cdk = 0 - q
    end
    let rk = raw[k]
    let sk = res[k]
    if rawon = 1
      echo "sampler $&k: s = $&q, raw $&rk mV, residual $&sk mV"
    else
      echo "sampler $&k: s = $&q, residual $&sk mV"
    end
    if k = 0
      echo "trim0_code = $&cdk"
    end
    if k = 1
      echo "trim1_code = $&cdk"
    end
    if k = 2
      echo "trim2_code = $&cdk"
    end
    if k = 3
      echo "trim3_code = $&cdk"
    end
    let k = k + 1
  end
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
