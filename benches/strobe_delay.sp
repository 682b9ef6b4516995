* strobe_delay bench: DQS pads -> dqs_rx -> dly_line -> div4ph -> clkbuf, the delay to a sampler clock pin per code
* Needs cells dqs_rx, dly_line, div4ph and clkbuf (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd and vddq parameters, as a signoff run prepends them.
*
* Stimulus: the DQS pads are driven the way the lane drives them: two fixture links (fixture/dq_link.sp: DRAM
* N-over-N LVSTL driver, 200 fF pads at both ends, 6 dB channel), one for DQS_t and one for DQS_c, their driver
* pre-drivers on vdd (vdd2 = vdd). Each link's din is a 1 GHz CMOS clock (0..vdd, 40 ps edges) through 50 ohm;
* DQS_c's is the complement. Each clock is a PWL that sits at vdd/2 until 0.46 ns and then goes to its first level
* (so that the operating point has no differential and the channel starts near its settled mean: started from one
* line high and one low, the channel's slow skin-loss tail holds the pad duty cycle near 47 % for tens of ns), in
* series with a PULSE that toggles from 1 ns on (a toggling preamble; a static one leaves a shortened first pulse,
* see docs/notes/strobe.md).
* The divider's reset is held until 5 ns, after the first strobe pulses: the first pulse after the start is
* shortened by the channel (about 430 ps high at the dqs_rx output) and more by the delay line at ss and high
* codes (about 300 ps at ss, code 30), and div4ph, if released before it, locks up on it (ph0 rises once,
* ph90 never: seen at ss with rstb released at 1 ns).
* Termination: the real ODT is the cell odt, which is not in this bench's cell list: each pad is terminated by
* a plain 60 ohm resistor to ground here (the odt cell's value, benches/odt.sp), with the 8 fF pad-to-receiver
* route of spice/igmara_rx.sp (Cw_dqst, Cw_dqsc).
* Chain and loads (as spice/igmara_rx.sp): dqs_rx -> dly_line (code bits from the logic's drivers, 1 kohm each)
* -> 5 fF route (Cw_ckdly) -> div4ph (rstb: low for the first 5 ns, then a 50 ps rise through 1 kohm) -> 5 fF
* route on each phase (Cw_p*) -> one clkbuf a phase. Each clkbuf output carries two sampler clock pins (clk of one
* sampler, clkb of another, spice/igmara_rx.sp): 13.4 fF here on each phase, the clock-pin charge of the real
* sampler (clk pin 1.8 fF + clkb pin 11.6 fF, measured at tt: charge over one edge / vdd). An earlier form of this
* deck carried samplers 0 and 2 as the real cell on ck0 and ck180; with these capacitors in their place the delay
* at every code moved by 0.30 ps at most at tt (0.17 ps on average, shorter), the largest step by 0.1 ps, the
* smallest by 0.01 ps, the range by 0.04 ps, and a run took about half the time (docs/notes/strobe.md). The clock-pin load sits after
* the delay line and is the same at every code, so the rows (steps and range) do not depend on it; the lane carries
* the real samplers. ck0 and ck180 also carry demux12's ph0/ph180 input: 35 fF (32 gates of W 0.42 / L 0.15 at
* about 0.8 fF, and demux12's own 10 fF route), a stated estimate (demux12 is not in the cell list). Each
* block of the strobe path has its own vdd source, so that its current is printed.
*
* Codes: one transient steps the delay code through 0..63 while the strobe runs, as the training does. Code 0
* holds from the start to 11 ns; code k (1..63) holds from c(k) = 7 + 4 k ns for 4 ns (c(1) = 11 ns, c(63) =
* 259 ns). Each code bit is a PULSE source (0..vdd, 50 ps edges, through 1 kohm, the logic's driver): bit b
* rises at c(2^b) and toggles every 2^b windows. A window is 4 ns, two divider periods, so every window holds four
* strobe rising edges and the divider's phases keep the same order from one window to the next.
*
* Measurement, for each code (a .control loop over the one transient, 10 ps steps at most):
*   tp   = the DQS rising pad crossing measured (v(dqs_t) - v(dqs_c) = 0, rising): for code 0 the first after
*          5.3 ns (about 5.6 ns, after the divider's release); for code k the first after c(k) + 0.3 ns (about
*          0.6 ns after the code change). The bench fails unless the strobe edge before it (the falling one
*          0.5 ns earlier) reached the dly_line input at least 0.2 ns after the code change: the code bits have
*          settled, and the switched loads that the code adds were connected before that falling edge passed, so
*          the measured edge meets loads with the same history as with a static code (the nfet switches pass a
*          low level fully, see docs/notes/strobe.md);
*   tp is followed through the chain one hop at a time, each hop the first crossing after the previous one:
*          dqs_rx output rising, dly_line inner nodes d4, d8, d12 falling (inverting taps), dly_line output
*          rising (50 % of vdd). Every hop is shorter than the 1 ns strobe period at every code and corner
*          (at most about 0.6 ns at ss, code 63), so the edge that a strobe edge makes is found without
*          counting edges through the whole line, which is longer than a period at the higher codes. The bench
*          fails unless that dly_line output edge comes at least 0.1 ns before the next code change (the edge
*          left the line at one code);
*   tph  = the first rising edge at a clock pin, ck0 or ck180 (50 % of vdd), after that dly_line output edge; it
*          must come within 0.8 ns of it. Which of the two rises is set by the divider's reset release; the
*          bench fails unless it is the same pin at every code (no strobe edge lost or added);
*   delay(code) = tph - tp: the whole strobe path from the pad crossing that made the edge, so a delay longer
*          than the 1 ns strobe period is counted right.
* Prints: step_ps (the largest step between adjacent codes), least_step_ps (the smallest; positive is
* monotonic), range_ps (code 63 less code 0), dly0_ps and dly63_ps, duty_pct (the measured pin's duty cycle at
* code 0), the receiver's and the delay line's own delays at code 0 and 63 (pad crossing to dqs_rx output, dqs_rx
* output to dly_line output, rising edges), and the supply currents (average over 2 ns from tp) at code 0 and 63.
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
vrx vddr 0 {vdd}
vdl vddl 0 {vdd}
vdv vddv 0 {vdd}
vcb vddc 0 {vdd}
* the DRAM's two clock inputs (1 GHz, DQS_c the complement) through 50 ohm: the start-up level in series with
* the toggling clock
vckt0 ckt ckt1 pwl(0 {vdd/2} 0.46n {vdd/2} 0.5n 0)
vckt1 ckt1 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckc0 ckc ckc1 pwl(0 {vdd/2} 0.46n {vdd/2} 0.5n {vdd})
vckc1 ckc1 0 pulse(0 {-vdd} 1n 40p 40p 460p 1n)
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
* loads: 13.4 fF a phase for its two sampler clock pins (see above), demux12's clock input on ck0 and ck180 (35 fF)
cs_ck0 ck0 0 13.4f
cs_ck90 ck90 0 13.4f
cs_ck180 ck180 0 13.4f
cs_ck270 ck270 0 13.4f
cd_ck0 ck0 0 35f
cd_ck180 ck180 0 35f
* divider reset: low for the first 5 ns, then released (50 ps edge) through 1 kohm
vrst rstbi 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rstbi rstb 1k
* code bits: bit b high in windows k with floor(k / 2^b) odd; window k (k >= 1) starts at 7 + 4 k ns
vc0 dl0i 0 pulse(0 {vdd} 11n 50p 50p {4n - 50p} 8n)
vc1 dl1i 0 pulse(0 {vdd} 15n 50p 50p {8n - 50p} 16n)
vc2 dl2i 0 pulse(0 {vdd} 23n 50p 50p {16n - 50p} 32n)
vc3 dl3i 0 pulse(0 {vdd} 39n 50p 50p {32n - 50p} 64n)
vc4 dl4i 0 pulse(0 {vdd} 71n 50p 50p {64n - 50p} 128n)
vc5 dl5i 0 pulse(0 {vdd} 135n 50p 50p {128n - 50p} 256n)
rc5 dl5i dl5 1k
rc4 dl4i dl4 1k
rc3 dl3i dl3 1k
rc2 dl2i dl2 1k
rc1 dl1i dl1 1k
rc0 dl0i dl0 1k
.control
set noaskquit
save v(vdd) v(dqs_t) v(dqs_c) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(ck0) v(ck180) v(dl5) v(dl0)
+ i(vrx) i(vdl) i(vdv) i(vcb)
tran 10p 265n 0 10p
let vhl = 0.5 * v(vdd)[0]
let vd = v(dqs_t) - v(dqs_c)
let dly = vector(64) * 0 - 1
let bad = 0
let pin = -1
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
let code = 0
while code lt 64
  if code = 0
    let tfrom = 5.3n
  else
    let tc = 7n + 4n * code
    let tfrom = tc + 0.3n
  end
  meas tran tp when vd=0 rise=1 from=$&tfrom
* the strobe edge before tp, at the dly_line input, came after the code change
  if code gt 0
    let tpf = tp - 0.8n
    meas tran tfin when v(dqs_ck)=$&vhl fall=1 from=$&tpf
    if tfin - tc lt 0.2n
      echo "strobe_delay bench: code $&code: the strobe edge before the measured one reached the line before the code settled"
      let bad = 1
    end
  end
* tp through the chain, one hop at a time (each hop is shorter than the 1 ns strobe period)
  meas tran trx when v(dqs_ck)=$&vhl rise=1 from=$&tp
  meas tran ta when v(xdly.d4)=$&vhl fall=1 from=$&trx
  meas tran tb when v(xdly.d8)=$&vhl fall=1 from=$&ta
  meas tran tcc when v(xdly.d12)=$&vhl fall=1 from=$&tb
  meas tran tck when v(ck_dly)=$&vhl rise=1 from=$&tcc
  if code lt 63
    let tnext = 7n + 4n * (code + 1)
    if tnext - tck lt 0.1n
      echo "strobe_delay bench: code $&code: the measured edge left the delay line after the next code change"
      let bad = 1
    end
  end
* the clock-pin edge that it made: ck0 or ck180, the same pin at every code
  meas tran tq0 when v(ck0)=$&vhl rise=1 from=$&tck
  meas tran tq180 when v(ck180)=$&vhl rise=1 from=$&tck
  let this = 0
  let tph = tq0
  if tq180 lt tq0
    let this = 180
    let tph = tq180
  end
  if tph - tck gt 0.8n
    echo "strobe_delay bench: code $&code: no clock-pin edge within 0.8 ns of the strobe edge"
    let bad = 1
  end
  if pin lt 0
    let pin = this
  end
  if pin ne this
    echo "strobe_delay bench: code $&code: the edge rose on ck$&this, ck$&pin before: a strobe edge was lost or added"
    let bad = 1
  end
  let dd = 1e12 * (tph - tp)
  let dly[code] = dd
  let drx = 1e12 * (trx - tp)
  let ddl = 1e12 * (tck - trx)
  if code = 0
    let drx0 = drx
    let ddl0 = ddl
    if pin = 0
      meas tran tf when v(ck0)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck0)=$&vhl rise=1 from=$&tf
    else
      meas tran tf when v(ck180)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck180)=$&vhl rise=1 from=$&tf
    end
    let duty = 100 * (tf - tph) / (tr2 - tph)
    let t2 = tp + 2n
    meas tran irx avg i(vrx) from=$&tp to=$&t2
    meas tran idl avg i(vdl) from=$&tp to=$&t2
    meas tran idv avg i(vdv) from=$&tp to=$&t2
    meas tran icb avg i(vcb) from=$&tp to=$&t2
    let irx_ua = -1e6 * irx
    let idl0_ua = -1e6 * idl
    let idv_ua = -1e6 * idv
    let icb_ua = -1e6 * icb
  end
  if code = 63
    let drx63 = drx
    let ddl63 = ddl
    let t2 = tp + 2n
    meas tran idl avg i(vdl) from=$&tp to=$&t2
    let idl63_ua = -1e6 * idl
  end
  echo "code $&code: delay $&dd ps (dqs_rx $&drx ps, dly_line $&ddl ps), ck$&this"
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
