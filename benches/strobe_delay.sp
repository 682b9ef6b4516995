* strobe_delay bench: DQS pads -> dqs_rx -> dly_line -> div4ph -> clkbuf, the delay to the four sampler clock pins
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
* codes (about 300 ps at ss, code 30), and a divider released before it can lock up on it (seen at ss with rstb
* released at 1 ns on the first div4ph).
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
* smallest by 0.01 ps, the range by 0.04 ps, and a run took about half the time (docs/notes/strobe.md). The
* clock-pin load sits after the delay line and is the same at every code, so the rows (steps and range) do not
* depend on it; the lane carries the real samplers. ck0 and ck180 also carry demux12's clock input and ck90 and
* ck270 the top level's dummy clock loads that match it (spice/igmara_rx.sp: kit nfet and pfet gates, 6 x 1.68 um
* each, L 0.15, sized on benches/div4ph.sp to load a clock buffer as demux12 does, 0.3 ps of spacing error at tt).
* demux12 is not in this bench's cell list, so all four pins carry those gates here: the four pins are loaded
* alike, as in the receiver. (An earlier form of this deck put a 35 fF estimate on ck0 and ck180 only.) Each
* block of the strobe path has its own vdd source, so that its current is printed.
*
* Codes: one transient steps the delay code through 0..63 while the strobe runs, as the training does. Code 0
* holds from the start to 11 ns (measured from c(0) = 6 ns); code k (1..63) holds from c(k) = 6 + 5 k ns for 5 ns
* (c(1) = 11 ns, c(63) = 321 ns). Each code bit is a PULSE source (0..vdd, 50 ps edges, through 1 kohm, the
* logic's driver): bit b rises at c(2^b) and toggles every 2^b windows. A window of 5 ns holds the four strobe
* edges measured at a code until the last of them has left the delay line (at ss, code 63, about 4.5 ns after the
* change). It is 2.5 divider periods, so the pin that the first measured edge makes alternates between two pins
* one divider half-period apart (ck0 and ck180, or ck90 and ck270) from one code to the next; the bench checks
* exactly that. (6 ns windows, which keep the same pin, made the run 20 % longer.)
*
* Measurement, for each code (a .control loop over the one transient, 10 ps steps at most):
*   tp0  = the DQS rising pad crossing measured first (v(dqs_t) - v(dqs_c) = 0, rising): the first after
*          c(k) + 0.3 ns (about 0.6 ns after the code change; for code 0 about 6.6 ns, 1.6 ns after the
*          divider's release). tp1, tp2, tp3 = the three pad crossings after it (falling,
*          rising, falling). The bench fails unless the strobe edge before tp0 (the falling one 0.5 ns earlier)
*          reached the dly_line input at least 0.2 ns after the code change: the code bits have settled, and the
*          switched loads that the code adds were connected before that edge passed, so the measured edges meet
*          loads with the same history as with a static code (docs/notes/strobe.md);
*   each tpj is followed through the chain one hop at a time, each hop the first crossing of the right sense
*          after the previous one: dqs_rx output, dly_line inner nodes d4, d8, d12 (inverting taps), dly_line
*          output (50 % of vdd). Every hop is shorter than the 1 ns strobe period at every code and corner
*          (at most about 0.55 ns at ss, code 63), so the edge that a strobe edge makes is found without
*          counting edges through the whole line, which is longer than a period at the higher codes. The bench
*          fails unless the dly_line output edge of tp3 comes at least 0.1 ns before the next code change (all
*          four edges left the line at one code);
*   tqj  = the clock-pin edge that the dly_line output edge of tpj makes (50 % of vdd): a rising dly_line edge
*          makes ck0 or ck180 rise, a falling one ck90 or ck270, so tqj is the first rising edge of the two pins
*          of its pair after the dly_line edge; it must come within 0.8 ns of it. (Not the first edge of any of
*          the four: div4ph and clkbuf take longer than a UI at tt and ss, about 520 and 670 ps, so the pin that
*          the strobe edge before made rises after the dly_line edge.) Which pin the first (rising) edge makes is
*          set by the
*          divider's reset release and the code's window (see Codes); the bench fails unless it is the same pin
*          at every even code, the pin two after it at every odd code, and the four edges make the four pins in
*          their order (no strobe edge lost or added);
*   delay of pin k at the code = tqj - tpj for the j whose edge made pin k: the whole strobe path from the pad
*          crossing that launched the edge, so a delay longer than the 1 ns strobe period is counted right;
*   spacings: pin k to pin k + 1 (ck0 -> ck90 -> ck180 -> ck270 -> ck0) at the pins, tq(j+1) - tqj for j = 0..2,
*          and tq0 + 2 ns - tq3 for the fourth (the divider's period with the code static; the strobe is an exact
*          1 GHz at its source). They carry the pads' own duty cycle (49.8 %, about 2 ps).
* Prints: step_ps (the largest step between adjacent codes, any of the four pins), least_step_ps (the smallest,
* any pin; positive is monotonic), range_ps (code 63 less code 0, the smallest of the four pins), phase_error_ps
* (the largest departure of a spacing from one UI, 500 ps, over the codes) and the code where it is, the four
* spacings at code 0 and 63, dly_c{code}_p{k}_ps for every code and pin (k = 0 ck0, 1 ck90, 2 ck180, 3 ck270),
* dly0_ps and dly63_ps (the delay of pin p, the pin that code 0's first measured edge makes), duty_pct (pin p's
* duty cycle at code 0), the duty cycle at the dqs_rx output and the dly_line output at code 0 and 63 (from the
* measured edges), the receiver's and the delay line's own delays at code 0 and 63 (pad crossing to dqs_rx output,
* dqs_rx output to dly_line output, rising edges), and the supply currents (average over 2 ns from tp0) at code 0
* and 63.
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
* loads: 13.4 fF a phase for its two sampler clock pins, and on every phase the gates that stand for demux12's
* clock input (see above)
cs_ck0 ck0 0 13.4f
cs_ck90 ck90 0 13.4f
cs_ck180 ck180 0 13.4f
cs_ck270 ck270 0 13.4f
xdn0 0 ck0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn180 0 ck180 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp180 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn90 0 ck90 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdn270 0 ck270 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
xdp270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
* divider reset: low for the first 5 ns, then released (50 ps edge) through 1 kohm
vrst rstbi 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rstbi rstb 1k
* code bits: bit b high in windows k with floor(k / 2^b) odd; window k (k >= 1) starts at 6 + 5 k ns
vc0 dl0i 0 pulse(0 {vdd} 11n 50p 50p {5n - 50p} 10n)
vc1 dl1i 0 pulse(0 {vdd} 16n 50p 50p {10n - 50p} 20n)
vc2 dl2i 0 pulse(0 {vdd} 26n 50p 50p {20n - 50p} 40n)
vc3 dl3i 0 pulse(0 {vdd} 46n 50p 50p {40n - 50p} 80n)
vc4 dl4i 0 pulse(0 {vdd} 86n 50p 50p {80n - 50p} 160n)
vc5 dl5i 0 pulse(0 {vdd} 166n 50p 50p {160n - 50p} 320n)
rc5 dl5i dl5 1k
rc4 dl4i dl4 1k
rc3 dl3i dl3 1k
rc2 dl2i dl2 1k
rc1 dl1i dl1 1k
rc0 dl0i dl0 1k
.control
set noaskquit
save v(vdd) v(dqs_t) v(dqs_c) v(dqs_ck) v(xdly.d4) v(xdly.d8) v(xdly.d12) v(ck_dly) v(ck0) v(ck90) v(ck180)
+ v(ck270) i(vrx) i(vdl) i(vdv) i(vcb)
* 328.5 ns: code 63's last measured edges reach the pins by about 326 ns at ss, and every pin rises once more
* after the last measured dly_line edge, so that no pin's measure fails
tran 10p 328.5n 0 10p
let vhl = 0.5 * v(vdd)[0]
let vd = v(dqs_t) - v(dqs_c)
* dly[4 code + k]: delay of pin k at the code (ps); sp[4 code + k]: spacing pin k -> pin k + 1 (ps)
let dly = vector(256) * 0 - 1
let sp = vector(256) * 0
let tq = vector(4)
let tpv = vector(4)
let tkv = vector(4)
let tkr = vector(4)
let pinv = vector(4)
let bad = 0
let pin = -1
let duty = 0
let drx0 = 0
let drx63 = 0
let ddl0 = 0
let ddl63 = 0
let dutyrx0 = 0
let dutyrx63 = 0
let dutydl0 = 0
let dutydl63 = 0
let irx_ua = 0
let idl0_ua = 0
let idl63_ua = 0
let idv_ua = 0
let icb_ua = 0
let code = 0
while code lt 64
  let tc = 6n + 5n * code
  let tfrom = tc + 0.3n
  meas tran tp0 when vd=0 rise=1 from=$&tfrom
* the strobe edge before tp0, at the dly_line input, came after the code change
  if code gt 0
    let tpf = tp0 - 0.8n
    meas tran tfin when v(dqs_ck)=$&vhl fall=1 from=$&tpf
    if tfin - tc lt 0.2n
      echo "strobe_delay bench: code $&code: the strobe edge before the measured one reached the line before the code settled"
      let bad = 1
    end
  end
  let j = 0
  let tpj = tp0
  while j lt 4
* pad crossing j (rising for even j), then the chain one hop at a time
    if j gt 0
      if j = 2
        meas tran tpn when vd=0 rise=1 from=$&tpj
      else
        meas tran tpn when vd=0 fall=1 from=$&tpj
      end
      let tpj = tpn
    end
    if j = 0 | j = 2
      meas tran trx when v(dqs_ck)=$&vhl rise=1 from=$&tpj
      meas tran ta when v(xdly.d4)=$&vhl fall=1 from=$&trx
      meas tran tb when v(xdly.d8)=$&vhl fall=1 from=$&ta
      meas tran tcc when v(xdly.d12)=$&vhl fall=1 from=$&tb
      meas tran tck when v(ck_dly)=$&vhl rise=1 from=$&tcc
    else
      meas tran trx when v(dqs_ck)=$&vhl fall=1 from=$&tpj
      meas tran ta when v(xdly.d4)=$&vhl rise=1 from=$&trx
      meas tran tb when v(xdly.d8)=$&vhl rise=1 from=$&ta
      meas tran tcc when v(xdly.d12)=$&vhl rise=1 from=$&tb
      meas tran tck when v(ck_dly)=$&vhl fall=1 from=$&tcc
    end
* the clock-pin edge that it made: the first rising edge after it of ck0 or ck180 (a rising dly_line edge) or of
* ck90 or ck270 (a falling one); the pins that the strobe edge before it made rise up to about 0.2 ns after it
* (div4ph and clkbuf take longer than a UI at tt and ss), the other pin of the pair 1 ns after that
    if j = 0 | j = 2
      meas tran tqa when v(ck0)=$&vhl rise=1 from=$&tck
      meas tran tqb when v(ck180)=$&vhl rise=1 from=$&tck
      let this = 0
      let tph = tqa
      if tqb lt tph
        let this = 2
        let tph = tqb
      end
    else
      meas tran tqa when v(ck90)=$&vhl rise=1 from=$&tck
      meas tran tqb when v(ck270)=$&vhl rise=1 from=$&tck
      let this = 1
      let tph = tqa
      if tqb lt tph
        let this = 3
        let tph = tqb
      end
    end
    if tph - tck gt 0.8n
      echo "strobe_delay bench: code $&code: no clock-pin edge within 0.8 ns of strobe edge $&j"
      let bad = 1
    end
    let tq[j] = tph
    let tpv[j] = tpj
    let tkv[j] = tck
    let tkr[j] = trx
    let pinv[j] = this
    let j = j + 1
  end
  if code lt 63
    let tnext = 6n + 5n * (code + 1)
    if tnext - tkv[3] lt 0.1n
      echo "strobe_delay bench: code $&code: the last measured edge left the delay line after the next code change"
      let bad = 1
    end
  end
* the pins in their order; the first is pin p at even codes and pin p + 2 at odd codes
  if pin lt 0
    let pin = pinv[0]
  end
  let par = code - 2 * floor(code / 2)
  let j = 0
  while j lt 4
    let want = pin + 2 * par + j
    if want gt 3
      let want = want - 4
    end
    if want gt 3
      let want = want - 4
    end
    if pinv[j] ne want
      let got = pinv[j]
      echo "strobe_delay bench: code $&code: edge $&j rose on pin $&got, pin $&want expected: a strobe edge was lost or added"
      let bad = 1
    end
    let dly[4 * code + want] = 1e12 * (tq[j] - tpv[j])
    if j lt 3
      let sp[4 * code + want] = 1e12 * (tq[j + 1] - tq[j])
    else
      let sp[4 * code + want] = 1e12 * (tq[0] + 2n - tq[3])
    end
    let j = j + 1
  end
  let dd = 1e12 * (tq[0] - tpv[0])
  let drx = 1e12 * (tkr[0] - tpv[0])
  let ddl = 1e12 * (tkv[0] - tkr[0])
  let dutyrx = 100 * (tkr[1] - tkr[0]) / (tkr[2] - tkr[0])
  let dutydl = 100 * (tkv[1] - tkv[0]) / (tkv[2] - tkv[0])
  if code = 0
    let drx0 = drx
    let ddl0 = ddl
    let dutyrx0 = dutyrx
    let dutydl0 = dutydl
    let tph = tq[0]
    if pin = 0
      meas tran tf when v(ck0)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck0)=$&vhl rise=1 from=$&tf
    end
    if pin = 1
      meas tran tf when v(ck90)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck90)=$&vhl rise=1 from=$&tf
    end
    if pin = 2
      meas tran tf when v(ck180)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck180)=$&vhl rise=1 from=$&tf
    end
    if pin = 3
      meas tran tf when v(ck270)=$&vhl fall=1 from=$&tph
      meas tran tr2 when v(ck270)=$&vhl rise=1 from=$&tf
    end
    let duty = 100 * (tf - tph) / (tr2 - tph)
    let tpa = tpv[0]
    let t2 = tpa + 2n
    meas tran irx avg i(vrx) from=$&tpa to=$&t2
    meas tran idl avg i(vdl) from=$&tpa to=$&t2
    meas tran idv avg i(vdv) from=$&tpa to=$&t2
    meas tran icb avg i(vcb) from=$&tpa to=$&t2
    let irx_ua = -1e6 * irx
    let idl0_ua = -1e6 * idl
    let idv_ua = -1e6 * idv
    let icb_ua = -1e6 * icb
  end
  if code = 63
    let drx63 = drx
    let ddl63 = ddl
    let dutyrx63 = dutyrx
    let dutydl63 = dutydl
    let tpa = tpv[0]
    let t2 = tpa + 2n
    meas tran idl avg i(vdl) from=$&tpa to=$&t2
    let idl63_ua = -1e6 * idl
  end
  let s0 = sp[4 * code]
  let s1 = sp[4 * code + 1]
  let s2 = sp[4 * code + 2]
  let s3 = sp[4 * code + 3]
  let fp = pinv[0]
  echo "code $&code: delay $&dd ps (dqs_rx $&drx ps, dly_line $&ddl ps), first pin $&fp, spacings $&s0 $&s1 $&s2 $&s3 ps, line duty $&dutydl %"
  let code = code + 1
end
if bad ne 0
  echo "strobe_delay bench: the delay could not be measured at every code"
  quit 1
end
let k = 0
while k lt 256
  if dly[k] lt 0
    echo "strobe_delay bench: a delay was not measured (entry $&k)"
    let bad = 1
  end
  let k = k + 1
end
if bad ne 0
  quit 1
end
* steps and range over the four pins; the phase error over the codes
let stepmax = -1e9
let stepmin = 1e9
let rng = 1e9
let perr = -1
let perrcode = -1
let code = 0
while code lt 64
  let k = 0
  while k lt 4
    if code gt 0
      let st = dly[4 * code + k] - dly[4 * code - 4 + k]
      if st gt stepmax
        let stepmax = st
      end
      if st lt stepmin
        let stepmin = st
      end
    end
    if code = 63
      let r = dly[252 + k] - dly[k]
      if r lt rng
        let rng = r
      end
    end
    let e = abs(sp[4 * code + k] - 500)
    if e gt perr
      let perr = e
      let perrcode = code
    end
    let k = k + 1
  end
  let code = code + 1
end
let d0 = dly[pin]
let d63 = dly[252 + pin]
echo "step_ps = $&stepmax"
echo "least_step_ps = $&stepmin"
echo "range_ps = $&rng"
echo "phase_error_ps = $&perr"
echo "phase_error_code = $&perrcode"
let k = 0
while k lt 4
  let s = sp[k]
  echo -n "spacing_c0_p$&k"
  echo "_ps = $&s"
  let s = sp[252 + k]
  echo -n "spacing_c63_p$&k"
  echo "_ps = $&s"
  let k = k + 1
end
let code = 0
while code lt 64
  let k = 0
  while k lt 4
    let v = dly[4 * code + k]
    echo -n "dly_c$&code"
    echo -n "_p$&k"
    echo "_ps = $&v"
    let k = k + 1
  end
  let code = code + 1
end
echo "dly0_ps = $&d0"
echo "dly63_ps = $&d63"
echo "duty_pct = $&duty"
echo "duty_dqs_rx_c0_pct = $&dutyrx0"
echo "duty_dqs_rx_c63_pct = $&dutyrx63"
echo "duty_dly_line_c0_pct = $&dutydl0"
echo "duty_dly_line_c63_pct = $&dutydl63"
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
