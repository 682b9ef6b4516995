* div4ph_codestep bench: the strobe path with the delay code changed while the strobe runs, and the divider started from every state
* Needs cells dqs_rx, dly_line, div4ph and clkbuf (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd and vddq parameters, as a signoff run prepends them.
*
* Chain, stimulus and loads as benches/strobe_delay.sp (see there): the DQS pads driven by two fixture links
* (fixture/dq_link.sp) from 1 GHz CMOS clocks through 50 ohm, 60 ohm terminations and the 8 fF pad routes, then
* dqs_rx -> 5 fF (spice/igmara_rx.sp's Cw_dqsck) -> dly_line (code bits from the logic's drivers, 1 kohm each, 50 ps
* edges) -> 5 fF -> div4ph -> 5 fF a phase -> one clkbuf a phase; each clock pin carries 13.4 fF (one sampler clk pin and one clkb pin, their measured
* charge), ck0 and ck180 also demux12's clock input (35 fF).
*
* Run 1 (icrun = 0, 60 ns): toggling start (the pads start from their settled mean), rstb held low until 5 ns, code 63.
*   The code then changes while the strobe runs: 63 -> 0 at 15.0 ns, 0 -> 63 at 30.25 ns, 63 -> 31 at 45.5 ns (all
*   bits at once; the three instants sit at different points of the strobe period).
* Runs 2..17 (icrun = 1, 14 ns each): rstb high from the start (no reset), the enable latch set, code 0, and the
*   divider started (.ic) from each of the 16 states of its four holding nodes with clk low: A0's and A1's slaves
*   (q0, q2) and B0's and B1's masters (q1, q3). 14 of them are illegal (only 0011 and 1100 are ring states with clk
*   low). The strobe has a static start here (DQS_t low, DQS_c high until 1 ns, then toggling): the channel shortens
*   its first pulses, so the divider also meets the runt pulses of a static start. (With code 63 at ss no strobe
*   edge had reached the divider 11 ns after such a start: dqs_rx's output reached full swing only after about
*   6 ns, and the long line swallowed the shorter pulses; code 0 passes them.)
*
* Measurement (at the four clock pins ck0..ck270, 50 % of vdd, on a 5 ps grid): the rising edges of the four pins are
*   taken in time order. An edge is in order when it is the next phase after the previous edge (ck0 -> ck90 ->
*   ck180 -> ck270 -> ck0) and 400..600 ps after it; any other edge (a phase out of turn, a runt that crosses 50 %, a
*   gap of a lost pulse) starts the count again. The phases are back in order at the first edge of the run of
*   in-order edges that lasts to the end of the window; the window must end with at least 8 in-order edges and an
*   edge less than 600 ps before its end (the phases still run), or the bench fails.
*   For a code change the window starts 3 ns before the change (in steady state) and ends 14.5 ns after it; the
*   recovery is the time from the code change to that first edge (0 if the order never broke), in strobe cycles
*   (1 ns), rounded up. It includes the divider's and clkbuf's own delay to the pins (0.4..0.7 ns), and a change
*   of the delay alone (edges in the line sped up or held back, so that a spacing leaves 400..600 ps) counts as out
*   of order. order_breaks_* counts the edges after the change that came out of turn (a phase skipped or
*   repeated: the ring itself disturbed); 0 means that only the spacings moved.
*   For a start from a state the time counts from the first rising edge of the divider's own clock ck (the first
*   clock edge that the ring sees, full swing or none: clk's first runt pulses of the static start may make none);
*   ic_recover_pin_cycles_* counts it from the first rising 50 % crossing at div4ph's clk pin instead.
* Prints: recover_63_0_cycles, recover_0_63_cycles, recover_63_31_cycles (the same in ns, and order_breaks_*),
*   recover_cycles_max over the three code changes; ic_recover_cycles_sBBBB and ic_recover_pin_cycles_sBBBB for
*   each start state (BBBB = q0 q1 q2 q3), and ic_recover_cycles_max and ic_recover_pin_cycles_max over the 14
*   illegal ones. Fails (quit 1) if the phases are not back in order at the end of any window, or if the strobe
*   never reaches the divider.
.param icrun=0 b0=0 b1=0 b2=1 b3=1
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
* code bits: 63 until 15 ns, 0 until 30.25 ns, 63 until 45.5 ns, then 31 (bit 5 low)
* (icrun = 1: code 0 for the whole of the shorter run)
vc5 dl5i 0 pwl(0 {vdd*(1-icrun)} 45.5n {vdd*(1-icrun)} 45.55n 0)
vc4 dl4i 0 pwl(0 {vdd*(1-icrun)} 15n {vdd*(1-icrun)} 15.05n 0 30.25n 0 30.3n {vdd})
vc3 dl3i 0 pwl(0 {vdd*(1-icrun)} 15n {vdd*(1-icrun)} 15.05n 0 30.25n 0 30.3n {vdd})
vc2 dl2i 0 pwl(0 {vdd*(1-icrun)} 15n {vdd*(1-icrun)} 15.05n 0 30.25n 0 30.3n {vdd})
vc1 dl1i 0 pwl(0 {vdd*(1-icrun)} 15n {vdd*(1-icrun)} 15.05n 0 30.25n 0 30.3n {vdd})
vc0 dl0i 0 pwl(0 {vdd*(1-icrun)} 15n {vdd*(1-icrun)} 15.05n 0 30.25n 0 30.3n {vdd})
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
save v(vdd) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
* the loop's own state is kept in shell variables: vectors belong to a plot, and each run makes new plots
set bad = 0
set rcmax = -1
set icmax = -1
set icpmax = -1
set job = 0
while $job lt 19
  if $job = 0
    tran 5p 60n 0 10p
    linearize v(vdd) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
  end
  if $job ge 3
    destroy all
    let s = $job - 3
    let r = s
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
    linearize v(vdd) v(ck_dly) v(xdiv.ck) v(ck0) v(ck90) v(ck180) v(ck270)
  end
  let job = $job
  let vh = 0.5 * v(vdd)[0]
  let tt = time
  let w0 = v(ck0)
  let w1 = v(ck90)
  let w2 = v(ck180)
  let w3 = v(ck270)
  let wc = v(ck_dly)
  let wk = v(xdiv.ck)
  let n = length(tt)
  let tend = tt[n - 1]
* the window and its reference time
  let tev = -1
  let tevp = -1
  if job = 0
    let tev = 15n
  end
  if job = 1
    let tev = 30.25n
  end
  if job = 2
    let tev = 45.5n
  end
  if job lt 3
    let ta = tev - 3n
    let tb = tev + 14.5n
  else
    let ta = 0
    let tb = tend
  end
* walk the rising edges in time order
  let last = -1
  let tlast = -1
  let trun = -1
  let ngood = 0
  let nob = 0
  let i = 1
  while i lt n
    if (tt[i] gt ta) and (tt[i] le tb)
      if (job ge 3) and (tev lt 0)
        if (wk[i] gt vh) and (wk[i - 1] le vh)
          let tev = tt[i - 1] + (vh - wk[i - 1]) * (tt[i] - tt[i - 1]) / (wk[i] - wk[i - 1])
        end
      end
      if (job ge 3) and (tevp lt 0)
        if (wc[i] gt vh) and (wc[i - 1] le vh)
          let tevp = tt[i - 1] + (vh - wc[i - 1]) * (tt[i] - tt[i - 1]) / (wc[i] - wc[i - 1])
        end
      end
      let k = -1
      if (w0[i] gt vh) and (w0[i - 1] le vh)
        let k = 0
        let te = tt[i - 1] + (vh - w0[i - 1]) * (tt[i] - tt[i - 1]) / (w0[i] - w0[i - 1])
      end
      if (w1[i] gt vh) and (w1[i - 1] le vh)
        let k = 1
        let te = tt[i - 1] + (vh - w1[i - 1]) * (tt[i] - tt[i - 1]) / (w1[i] - w1[i - 1])
      end
      if (w2[i] gt vh) and (w2[i - 1] le vh)
        let k = 2
        let te = tt[i - 1] + (vh - w2[i - 1]) * (tt[i] - tt[i - 1]) / (w2[i] - w2[i - 1])
      end
      if (w3[i] gt vh) and (w3[i - 1] le vh)
        let k = 3
        let te = tt[i - 1] + (vh - w3[i - 1]) * (tt[i] - tt[i - 1]) / (w3[i] - w3[i - 1])
      end
      if k ge 0
        let good = 0
        if last ge 0
          let nxt = last + 1
          if nxt = 4
            let nxt = 0
          end
          let sp = te - tlast
          if (k = nxt) and (sp ge 0.4n) and (sp le 0.6n)
            let good = 1
          end
          if (k ne nxt) and (te gt tev)
            let nob = nob + 1
          end
        end
        if good = 1
          let ngood = ngood + 1
        else
          let trun = te
          let ngood = 0
        end
        let last = k
        let tlast = te
      end
    end
    let i = i + 1
  end
  if (job ge 3) and (tevp lt 0)
    let tev = -1
  end
  if (tev lt 0) or (trun lt 0) or (ngood lt 8) or (tb - tlast gt 0.6n)
    echo "div4ph_codestep bench: job $&job: the phases are not in order at the end of the window (in-order edges $&ngood, last edge $&tlast s, window end $&tb s, reference $&tev s)"
    set bad = 1
  else
    let rns = 1e9 * (trun - tev)
    if rns lt 0
      let rns = 0
    end
    let rc = 0
    while rc lt rns
      let rc = rc + 1
    end
    if job = 0
      echo "recover_63_0_ns = $&rns"
      echo "recover_63_0_cycles = $&rc"
      echo "order_breaks_63_0 = $&nob"
    end
    if job = 1
      echo "recover_0_63_ns = $&rns"
      echo "recover_0_63_cycles = $&rc"
      echo "order_breaks_0_63 = $&nob"
    end
    if job = 2
      echo "recover_63_31_ns = $&rns"
      echo "recover_63_31_cycles = $&rc"
      echo "order_breaks_63_31 = $&nob"
    end
    if job lt 3
      if rc gt $rcmax
        set rcmax = $&rc
      end
    else
      echo "ic_recover_cycles_s$&b0$&b1$&b2$&b3 = $&rc"
      let rnp = 1e9 * (trun - tevp)
      let rcp = 0
      while rcp lt rnp
        let rcp = rcp + 1
      end
      echo "ic_recover_pin_cycles_s$&b0$&b1$&b2$&b3 = $&rcp"
      let legal = 0
      if (b0 = b1) and (b2 = b3) and (b0 ne b2)
        let legal = 1
      end
      if (legal = 0) and (rc gt $icmax)
        set icmax = $&rc
      end
      if (legal = 0) and (rcp gt $icpmax)
        set icpmax = $&rcp
      end
    end
  end
  let jn = job + 1
  set job = $&jn
end
if $bad ne 0
  echo "div4ph_codestep bench: the phases did not come back in order in every window"
  quit 1
end
echo "recover_cycles_max = $rcmax"
echo "ic_recover_cycles_max = $icmax"
echo "ic_recover_pin_cycles_max = $icpmax"
.endc
.end
