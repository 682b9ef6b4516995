* div4ph_codestep bench: the strobe path with the delay code changed while the strobe runs, and the divider started from every state
* Needs cells dqs_rx, dly_line, div4ph and clkbuf (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd and vddq parameters, as a signoff run prepends them. The figures are printed by
* posts/div4ph_codestep.py (the bench's post), from the waveforms that this deck writes.
*
* Chain, stimulus and loads as benches/strobe_delay.sp (see there): the DQS pads driven by two fixture links
* (fixture/dq_link.sp) from 1 GHz CMOS clocks through 50 ohm, 60 ohm terminations and the 8 fF pad routes, then
* dqs_rx -> 5 fF (spice/igmara_rx.sp's Cw_dqsck) -> dly_line (code bits from the logic's drivers, 1 kohm each, 50 ps
* edges) -> 5 fF -> div4ph -> 5 fF a phase -> one clkbuf a phase; each clock pin carries 13.4 fF (one sampler clk pin and one clkb pin, their measured
* charge), ck0 and ck180 also demux12's clock input (35 fF).
*
* Two forms, chosen by the parameter sweep:
* sweep = 0 (the bench as signoff runs it):
*   Run 1 (icrun = 0, 60 ns): toggling start (the pads start from their settled mean), rstb held low until 5 ns, code
*   63. The code then changes while the strobe runs: 63 -> 0 at 15.0 ns, 0 -> 63 at 30.25 ns, 63 -> 31 at 45.5 ns
*   (all bits at once; the three instants sit at different points of the strobe period). Written to
*   codestep_change.txt.
*   Runs 2..17 (icrun = 1, 14 ns each): rstb high from the start (no reset), the enable latch set, code 0, and the
*   divider started (.ic) from each of the 16 states of its four holding nodes with clk low: A0's and A1's slaves
*   (q0, q2) and B0's and B1's masters (q1, q3). 14 of them are illegal (only 0011 and 1100 are ring states with clk
*   low). The strobe has a static start here (DQS_t low, DQS_c high until 1 ns, then toggling): the channel shortens
*   its first pulses, so the divider also meets the runt pulses of a static start. (With code 63 at ss no strobe
*   edge had reached the divider 11 ns after such a start: dqs_rx's output reached full swing only after about
*   6 ns, and the long line swallowed the shorter pulses; code 0 passes them.) Written to codestep_ic_sBBBB
*   (BBBB = q0 q1 q2 q3).
* sweep = 1 (one point of make div4ph-codestep, parameters set with signoff sim --at): one run as run 1 with a single
*   code change, codea -> codeb at tchg (default 14 ns; make div4ph-codestep takes 14..16 ns, one period of the
*   divider, two of the strobe), to tchg + 12.5 ns. Written to codestep_change.txt.
* Each file holds the time, v(vdd), the dqs_rx output dqs_ck, the delay line's taps xdly.d4, xdly.d8, xdly.d12, its
* output ck_dly, div4ph's own clock xdiv.ck, the four clock pins ck0..ck270 (a 5 ps grid), and as constant columns
* the change instants and codes (tc1..tc3, code0..code3: code0 until tc1, code1 until tc2, and so on; an instant
* after the end is no change) and icrun.
*
* Measurement (posts/div4ph_codestep.py; its docstring gives each rule): after each code change, the order walk of
* the four pins' rising edges (recovery in strobe cycles, order breaks), the identity of each phase against the
* phases before the change (each strobe edge followed through the delay line's taps to the pin edge it makes: a
* phase slipped by 90, 180 or 270 degrees fails), and the shortest pulse at the divider's input; after each start
* from a state, the recovery as before.
.param sweep=0 codea=63 codeb=0 tchg=14n icrun=0 b0=0 b1=0 b2=1 b3=1
* the code schedule: code0 until tc1, then code1 until tc2, code2 until tc3, then code3 (see above)
.func bitof(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
* (no spaces inside these braces: signoff reads a parameter's use up to the first space after "=")
.param code0={ternary_fcn(sweep,codea,63)} code1={ternary_fcn(sweep,codeb,0)}
.param code2={ternary_fcn(sweep,codeb,63)} code3={ternary_fcn(sweep,codeb,31)}
.param tc1={ternary_fcn(sweep,tchg,15n)} tc2={ternary_fcn(sweep,1u,30.25n)} tc3={ternary_fcn(sweep,2u,45.5n)}
.csparam sweepv={sweep}
.csparam tc1v={tc1}
.csparam tc2v={tc2}
.csparam tc3v={tc3}
.csparam code0v={code0}
.csparam code1v={code1}
.csparam code2v={code2}
.csparam code3v={code3}
.csparam tstopv={ternary_fcn(sweep,tchg+12.5n,60n)}
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
vrx vddr 0 {vdd}
vdl vddl 0 {vdd}
vdv vddv 0 {vdd}
vcb vddc 0 {vdd}
* the DRAM's two clock inputs: toggling start from the settled mean (icrun = 0) or static start (icrun = 1)
vckt0 ckt ckt1 pwl(0 {vdd/2*(1-icrun)} 0.46n {vdd/2*(1-icrun)} 0.5n 0)
vckt1 ckt1 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckc0 ckc ckc1 pwl(0 {vdd/2*(1+icrun)} 0.46n {vdd/2*(1+icrun)} 0.5n {vdd})
vckc1 ckc1 0 pulse(0 {-vdd} 1n 40p 40p 460p 1n)
rst ckt dint 50
rsc ckc dinc 50
xlt vddq vdd 0 dint dqs_t dq_link
xlc vddq vdd 0 dinc dqs_c dq_link
.include fixture/dq_link.sp
rodt_t dqs_t 0 60
rodt_c dqs_c 0 60
cw_dqst dqs_t 0 8f
cw_dqsc dqs_c 0 8f
* the strobe path
xrx vddr 0 dqs_t dqs_c dqs_ck dqs_rx
cw_dqsck dqs_ck 0 5f
xdly vddl 0 dqs_ck ck_dly dl5 dl4 dl3 dl2 dl1 dl0 dly_line
cw_ckdly ck_dly 0 5f
xdiv vddv 0 ck_dly rstb p0 p90 p180 p270 div4ph
cw_p0 p0 0 5f
cw_p90 p90 0 5f
cw_p180 p180 0 5f
cw_p270 p270 0 5f
xcb0 vddc 0 p0 ck0 clkbuf
xcb1 vddc 0 p90 ck90 clkbuf
xcb2 vddc 0 p180 ck180 clkbuf
xcb3 vddc 0 p270 ck270 clkbuf
cs_ck0 ck0 0 13.4f
cs_ck90 ck90 0 13.4f
cs_ck180 ck180 0 13.4f
cs_ck270 ck270 0 13.4f
cd_ck0 ck0 0 35f
cd_ck180 ck180 0 35f
* divider reset: low for the first 5 ns (icrun = 0) or high from the start (icrun = 1), through 1 kohm
vrst rstbi 0 pwl(0 {vdd*icrun} 5n {vdd*icrun} 5.05n {vdd})
rrst rstbi rstb 1k
* code bits (icrun = 1: code 0 for the whole of the shorter run)
vc5 dl5i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 5)} {tc1} {vdd*(1-icrun)*bitof(code0, 5)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 5)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 5)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 5)} {tc3} {vdd*(1-icrun)*bitof(code2, 5)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 5)})
vc4 dl4i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 4)} {tc1} {vdd*(1-icrun)*bitof(code0, 4)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 4)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 4)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 4)} {tc3} {vdd*(1-icrun)*bitof(code2, 4)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 4)})
vc3 dl3i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 3)} {tc1} {vdd*(1-icrun)*bitof(code0, 3)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 3)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 3)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 3)} {tc3} {vdd*(1-icrun)*bitof(code2, 3)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 3)})
vc2 dl2i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 2)} {tc1} {vdd*(1-icrun)*bitof(code0, 2)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 2)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 2)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 2)} {tc3} {vdd*(1-icrun)*bitof(code2, 2)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 2)})
vc1 dl1i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 1)} {tc1} {vdd*(1-icrun)*bitof(code0, 1)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 1)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 1)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 1)} {tc3} {vdd*(1-icrun)*bitof(code2, 1)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 1)})
vc0 dl0i 0 pwl(0 {vdd*(1-icrun)*bitof(code0, 0)} {tc1} {vdd*(1-icrun)*bitof(code0, 0)} {tc1 + 50p} {vdd*(1-icrun)*bitof(code1, 0)}
+ {tc2} {vdd*(1-icrun)*bitof(code1, 0)} {tc2 + 50p} {vdd*(1-icrun)*bitof(code2, 0)} {tc3} {vdd*(1-icrun)*bitof(code2, 0)} {tc3 + 50p} {vdd*(1-icrun)*bitof(code3, 0)})
rc5 dl5i dl5 1k
rc4 dl4i dl4 1k
rc3 dl3i dl3 1k
rc2 dl2i dl2 1k
rc1 dl1i dl1 1k
rc0 dl0i dl0 1k
* start state: q = INV(s) on the A slaves, q = m on the B masters; the enable latch set when there is no reset
.ic v(xdiv.xa0.s)={vdd*(1-b0)} v(xdiv.mb0)={vdd*b1} v(xdiv.xa1.s)={vdd*(1-b2)} v(xdiv.mb1)={vdd*b3}
+ v(xdiv.en)={vdd*icrun}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vdd) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
* run 1 (or the sweep's one run): the code changes
tran 5p $&tstopv 0 10p
linearize v(vdd) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
let tc1 = 0 * time + tc1v
let tc2 = 0 * time + tc2v
let tc3 = 0 * time + tc3v
let code0 = 0 * time + code0v
let code1 = 0 * time + code1v
let code2 = 0 * time + code2v
let code3 = 0 * time + code3v
let icrun = 0 * time
wrdata codestep_change.txt v(vdd) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90)
+ v(ck180) v(ck270) tc1 tc2 tc3 code0 code1 code2 code3 icrun
* runs 2..17: the starts from each state (sweep = 0 only); the loop's state is kept in shell variables, since
* vectors belong to a plot and each run makes new plots
if sweepv = 0
  set s = 0
  while $s lt 16
    destroy all
    let r = $s
    let b3 = 0
    let b2 = 0
    let b1 = 0
    if r ge 8
      let b3 = 1
      let r = r - 8
    end
    if r ge 4
      let b2 = 1
      let r = r - 4
    end
    if r ge 2
      let b1 = 1
      let r = r - 2
    end
    let b0 = r
    alterparam icrun = 1
    alterparam b0 = $&b0
    alterparam b1 = $&b1
    alterparam b2 = $&b2
    alterparam b3 = $&b3
    reset
    tran 5p 14n 0 10p
    linearize v(vdd) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
    let tc1 = 0 * time + 1
    let tc2 = 0 * time + 1
    let tc3 = 0 * time + 1
    let code0 = 0 * time
    let code1 = 0 * time
    let code2 = 0 * time
    let code3 = 0 * time
    let icrun = 0 * time + 1
    wrdata codestep_ic_s$&b0$&b1$&b2$&b3 v(vdd) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(xdiv.ck)
    + v(ck0) v(ck90) v(ck180) v(ck270) tc1 tc2 tc3 code0 code1 code2 code3 icrun
    let sn = $s + 1
    set s = $&sn
  end
end
echo "div4ph_codestep deck: waveforms written"
.endc
.end
