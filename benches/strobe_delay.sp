* strobe_delay bench: DQS pads -> dqs_rx -> dly_line -> div4ph -> clkbuf, the delay to a sampler clock pin per code
* Needs cells dqs_rx, dly_line, div4ph, clkbuf and sampler (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd and vddq parameters, as a signoff run prepends them.
*
* Stimulus: the DQS pads are driven the way the lane drives them: two fixture links (fixture/dq_link.sp: DRAM
* N-over-N LVSTL driver, 200 fF pads at both ends, 6 dB channel), one for DQS_t and one for DQS_c, their driver
* pre-drivers on vdd (vdd2 = vdd). Each link's din is a 1 GHz CMOS clock (a PWL, 0..vdd, 40 ps edges) through
* 50 ohm; DQS_c's is the complement. The clock sits at vdd/2 until 0.46 ns (so that the operating point has no
* differential and the channel starts near its settled mean: started from one line high and one low, the
* channel's slow skin-loss tail holds the pad duty cycle near 47 % for tens of ns), then toggles from 0.5 ns on
* (a toggling preamble; a static one leaves a shortened first pulse, see docs/notes/strobe.md).
* The divider's reset is held until 5 ns, after the first strobe pulses: the first pulse after the start is
* shortened by the channel (about 430 ps high at the dqs_rx output) and more by the delay line at ss and high
* codes (about 300 ps at ss, code 30), and div4ph, if released before it, locks up on it (ph0 rises once,
* ph90 never: seen at ss with rstb released at 1 ns).
* Released at 5 ns, the divider only sees settled pulses at every code and corner.
* Termination: the real ODT is the cell odt, which is not in this bench's cell list: each pad is terminated by
* a plain 60 ohm resistor to ground here (the odt cell's value, benches/odt.sp), with the 8 fF pad-to-receiver
* route of spice/igmara_rx.sp (Cw_dqst, Cw_dqsc).
* Chain and loads (as spice/igmara_rx.sp): dqs_rx -> dly_line (code from static sources through 1 kohm, the
* logic's drivers) -> 5 fF route (Cw_ckdly) -> div4ph (rstb: low for the first 5 ns, then a 50 ps rise through
* 1 kohm; see below) -> 5 fF route on each phase (Cw_p*) -> one clkbuf a phase. Each clkbuf output carries two
* sampler clock pins (clk of one sampler, clkb of another, spice/igmara_rx.sp). Samplers 0 and 2 are the real
* cell (sampler 0: clk = ck0, clkb = ck180; sampler 2: clk = ck180, clkb = ck0), so ph0, the measured phase,
* and ph180 carry their real sampler loads; ck90 and ck270 carry 13.4 fF each in place of samplers 1 and 3, the
* clock-pin charge of the real sampler (clk pin 1.8 fF + clkb pin 11.6 fF, measured at tt: charge over one
* edge / vdd). Four real samplers took four times as long to simulate a code as the rest of the bench. The
* samplers' data inputs are static (dq 0.30 V, vref 0.175 V through 1 kohm, cal low, DFE and trim codes 0);
* each drives the other's DFE inputs, and each output carries 5 fF for its srlatch input and route (an
* estimate; srlatch is not in the cell list). ck0 and ck180 also carry demux12's ph0/ph180 input: 35 fF (32
* gates of W 0.42 / L 0.15 at about 0.8 fF, and demux12's own 10 fF route), a stated estimate (demux12 is not
* in the cell list). Each block of the strobe path has its own vdd source, so that its current is printed.
*
* Measurement, for every code 0..63 (a .control loop: alter on the code sources, an 11.2 ns transient each, 12 ns at code 0 for
* the duty cycle, 10 ps steps):
*   tp4, tp5 = the 4th and 5th DQS rising pad crossings after 2.6 ns (v(dqs_t) - v(dqs_c) = 0, rising), near
*          5.6 and 6.6 ns: settled edges about 5 and 6 cycles in, after the divider's release;
*   each is followed through the chain one hop at a time, each hop the first crossing after the previous one:
*          dqs_rx output rising, dly_line inner nodes d4, d8, d12 falling (inverting taps), dly_line output
*          rising (50 % of vdd). Every hop is shorter than the 1 ns strobe period at every code and corner
*          (at most about 0.6 ns at ss, code 63), so the edge that a strobe edge makes is found without
*          counting edges through the whole line, which is longer than a period at the higher codes;
*   tph  = the first ph0 rising edge at the clock pin (ck0, 50 % of vdd) after edge 4's dly_line output edge.
*          ph0 rises on every other strobe edge; which ones is set by the divider's reset release (its first
*          ph0 edge follows the first clock edge after rstb rises). If tph is more than 1 ns after edge 4's
*          dly_line edge, edge 4 made a ph180 edge and ph0 came from edge 5 (tph must then follow edge 5's
*          dly_line edge by less than 1 ns, else the bench fails);
*   delay(code) = tph - tp4 (or tph - tp5): the whole strobe path from the pad crossing that made the edge,
*          so a delay longer than the 1 ns strobe period is counted right.
* Prints: step_ps (the largest step between adjacent codes), least_step_ps (the smallest; positive is
* monotonic), range_ps (code 63 less code 0), dly0_ps and dly63_ps, duty_pct (ph0's duty cycle at code 0), the
* receiver's and the delay line's own delays at code 0 and 63 (pad crossing to dqs_rx output, dqs_rx output to
* dly_line output, rising edges), and the supply currents (average over 2 ns from tp4) at code 0 and 63.
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
vrx vddr 0 {vdd}
vdl vddl 0 {vdd}
vdv vddv 0 {vdd}
vcb vddc 0 {vdd}
* the DRAM's two clock inputs (1 GHz, DQS_c the complement) through 50 ohm
vckt ckt 0 pwl(0 {vdd/2} 0.460n {vdd/2} 0.500n 0 1.000n 0 1.040n {vdd} 1.500n {vdd} 1.540n 0 2.000n 0 2.040n {vdd}
+ 2.500n {vdd} 2.540n 0 3.000n 0 3.040n {vdd} 3.500n {vdd} 3.540n 0 4.000n 0 4.040n {vdd} 4.500n {vdd} 4.540n
+ 0 5.000n 0 5.040n {vdd} 5.500n {vdd} 5.540n 0 6.000n 0 6.040n {vdd} 6.500n {vdd} 6.540n 0 7.000n 0 7.040n
+ {vdd} 7.500n {vdd} 7.540n 0 8.000n 0 8.040n {vdd} 8.500n {vdd} 8.540n 0 9.000n 0 9.040n {vdd} 9.500n {vdd}
+ 9.540n 0 10.000n 0 10.040n {vdd} 10.500n {vdd} 10.540n 0 11.000n 0 11.040n {vdd} 11.500n {vdd} 11.540n 0
+ 12.000n 0 12.040n {vdd})
vckc ckc 0 pwl(0 {vdd/2} 0.460n {vdd/2} 0.500n {vdd} 1.000n {vdd} 1.040n 0 1.500n 0 1.540n {vdd} 2.000n {vdd} 2.040n 0
+ 2.500n 0 2.540n {vdd} 3.000n {vdd} 3.040n 0 3.500n 0 3.540n {vdd} 4.000n {vdd} 4.040n 0 4.500n 0 4.540n
+ {vdd} 5.000n {vdd} 5.040n 0 5.500n 0 5.540n {vdd} 6.000n {vdd} 6.040n 0 6.500n 0 6.540n {vdd} 7.000n {vdd}
+ 7.040n 0 7.500n 0 7.540n {vdd} 8.000n {vdd} 8.040n 0 8.500n 0 8.540n {vdd} 9.000n {vdd} 9.040n 0 9.500n 0
+ 9.540n {vdd} 10.000n {vdd} 10.040n 0 10.500n 0 10.540n {vdd} 11.000n {vdd} 11.040n 0 11.500n 0 11.540n {vdd}
+ 12.000n {vdd} 12.040n 0)
rst ckt dint 50
rsc ckc dinc 50
xlt vddq vdd 0 dint dqs_t dq_link
xlc vddq vdd 0 dinc dqs_c dq_link
.include fixture/dq_link.sp
* termination (stand-in for the odt cell, see above) and the pad-to-receiver routes
rodt_t dqs_t 0 60
rodt_c dqs_c 0 60
cw_dqst dqs_t 0 8f
cw_dqsc dqs_c 0 8f
* the strobe path
xrx vddr 0 dqs_t dqs_c dqs_ck dqs_rx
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
* loads: samplers 0 and 2 (real), 13.4 fF for samplers 1 and 3 on ck90 and ck270, demux12's clock input on ck0
* and ck180 (35 fF)
vsmp vdds 0 {vdd}
vdq dqi 0 0.30
rdq dqi dq 1k
vvr vri 0 0.175
rvr vri vref 1k
xs0 vdds 0 dq vref 0 ck0 ck180 o2p o2n 0 0 0 0 0 0 0 0 o0p o0n sampler
xs2 vdds 0 dq vref 0 ck180 ck0 o0p o0n 0 0 0 0 0 0 0 0 o2p o2n sampler
cl_o0p o0p 0 5f
cl_o0n o0n 0 5f
cl_o2p o2p 0 5f
cl_o2n o2n 0 5f
cs_ck90 ck90 0 13.4f
cs_ck270 ck270 0 13.4f
cd_ck0 ck0 0 35f
cd_ck180 ck180 0 35f
* divider reset: low for the first 5 ns, then released (50 ps edge) through 1 kohm
vrst rstbi 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rstbi rstb 1k
* code sources (static), through 1 kohm each
vc5 dl5i 0 dc 0
vc4 dl4i 0 dc 0
vc3 dl3i 0 dc 0
vc2 dl2i 0 dc 0
vc1 dl1i 0 dc 0
vc0 dl0i 0 dc 0
rc5 dl5i dl5 1k
rc4 dl4i dl4 1k
rc3 dl3i dl3 1k
rc2 dl2i dl2 1k
rc1 dl1i dl1 1k
rc0 dl0i dl0 1k
.control
set noaskquit
let vs = 0
save v(vdd) v(dqs_t) v(dqs_c) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(ck0) i(vrx) i(vdl) i(vdv) i(vcb)
op
let const.vs = v(vdd)
setplot const
destroy all
let dly = vector(64) * 0 - 1
let code = 0
let bad = 0
let duty = 0
let drx0 = 0
let drx63 = 0
let ddl0 = 0
let ddl63 = 0
let irx_ua = 0
let idl0_ua = 0
let idl63_ua = 0
let idv_ua = 0
let icb_ua = 0
while code lt 64
  let b5 = floor(code / 32)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  let cv5 = b5 * vs
  let cv4 = b4 * vs
  let cv3 = b3 * vs
  let cv2 = b2 * vs
  let cv1 = b1 * vs
  let cv0 = b0 * vs
  reset
  alter vc5 = $&cv5
  alter vc4 = $&cv4
  alter vc3 = $&cv3
  alter vc2 = $&cv2
  alter vc1 = $&cv1
  alter vc0 = $&cv0
  if code = 0
    tran 10p 12n
  else
    tran 10p 11.2n
  end
  let vhl = 0.5 * v(vdd)[0]
  let cc = const.code
  let vd = v(dqs_t) - v(dqs_c)
  meas tran tp4 when vd=0 rise=4 from=2.6n
  meas tran tp5 when vd=0 rise=5 from=2.6n
* edge 4 through the chain, one hop at a time (each hop is shorter than the 1 ns strobe period)
  meas tran tr4 when v(dqs_ck)=$&vhl rise=1 from=$&tp4
  meas tran ta4 when v(xdly.d4)=$&vhl fall=1 from=$&tr4
  meas tran tb4 when v(xdly.d8)=$&vhl fall=1 from=$&ta4
  meas tran tc4 when v(xdly.d12)=$&vhl fall=1 from=$&tb4
  meas tran tk4 when v(ck_dly)=$&vhl rise=1 from=$&tc4
* edge 5 likewise
  meas tran tr5 when v(dqs_ck)=$&vhl rise=1 from=$&tp5
  meas tran ta5 when v(xdly.d4)=$&vhl fall=1 from=$&tr5
  meas tran tb5 when v(xdly.d8)=$&vhl fall=1 from=$&ta5
  meas tran tc5 when v(xdly.d12)=$&vhl fall=1 from=$&tb5
  meas tran tk5 when v(ck_dly)=$&vhl rise=1 from=$&tc5
* the ph0 edge at the clock pin made by edge 4, or else by edge 5
  meas tran tph when v(ck0)=$&vhl rise=1 from=$&tk4
  let tpk = tp4
  let tck = tk4
  let trx = tr4
  if tph - tk4 gt 1n
    let tpk = tp5
    let tck = tk5
    let trx = tr5
  end
  if tph - tck gt 1n
    echo "strobe_delay bench: code $&cc: no ph0 edge within 1 ns of a strobe edge"
    let const.bad = 1
  end
  if tph - tck lt 0
    echo "strobe_delay bench: code $&cc: ph0 edge before its strobe edge"
    let const.bad = 1
  end
  let const.dly[const.code] = 1e12 * (tph - tpk)
  let drx = 1e12 * (trx - tpk)
  let ddl = 1e12 * (tck - trx)
  if const.code = 0
    let const.drx0 = drx
    let const.ddl0 = ddl
    meas tran tf when v(ck0)=$&vhl fall=1 from=$&tph
    meas tran tr2 when v(ck0)=$&vhl rise=1 from=$&tf
    let const.duty = 100 * (tf - tph) / (tr2 - tph)
    let t2 = tp4 + 2n
    meas tran irx avg i(vrx) from=$&tp4 to=$&t2
    meas tran idl avg i(vdl) from=$&tp4 to=$&t2
    meas tran idv avg i(vdv) from=$&tp4 to=$&t2
    meas tran icb avg i(vcb) from=$&tp4 to=$&t2
    let const.irx_ua = -1e6 * irx
    let const.idl0_ua = -1e6 * idl
    let const.idv_ua = -1e6 * idv
    let const.icb_ua = -1e6 * icb
  end
  if const.code = 63
    let const.drx63 = drx
    let const.ddl63 = ddl
    let t2 = tp4 + 2n
    meas tran idl avg i(vdl) from=$&tp4 to=$&t2
    let const.idl63_ua = -1e6 * idl
  end
  let dd = 1e12 * (tph - tpk)
  echo "code $&cc: delay $&dd ps (dqs_rx $&drx ps, dly_line $&ddl ps)"
  setplot const
  let code = code + 1
end
if bad ne 0
  echo "strobe_delay bench: the delay could not be measured at every code"
  quit 1
end
let k = 0
while k lt 64
  if dly[k] lt 0
    echo "strobe_delay bench: no delay measured at code $&k"
    let bad = 1
  end
  let k = k + 1
end
if bad ne 0
  quit 1
end
let stepmax = -1e9
let stepmin = 1e9
let k = 1
while k lt 64
  let st = dly[k] - dly[k - 1]
  if st gt stepmax
    let stepmax = st
  end
  if st lt stepmin
    let stepmin = st
  end
  let k = k + 1
end
let rng = dly[63] - dly[0]
let d0 = dly[0]
let d63 = dly[63]
echo "step_ps = $&stepmax"
echo "least_step_ps = $&stepmin"
echo "range_ps = $&rng"
echo "dly0_ps = $&d0"
echo "dly63_ps = $&d63"
echo "duty_pct = $&duty"
echo "dqs_rx_delay0_ps = $&drx0"
echo "dqs_rx_delay63_ps = $&drx63"
echo "dly_line_delay0_ps = $&ddl0"
echo "dly_line_delay63_ps = $&ddl63"
echo "i_dqs_rx_ua = $&irx_ua"
echo "i_dly_line_code0_ua = $&idl0_ua"
echo "i_dly_line_code63_ua = $&idl63_ua"
echo "i_div4ph_ua = $&idv_ua"
echo "i_clkbuf4_ua = $&icb_ua"
.endc
.end
