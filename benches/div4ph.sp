* div4ph bench: the 4-phase divider and its four clock buffers at 1 GHz, with reset release
* Needs cells div4ph, clkbuf and demux12 (the netlists xschem writes), after the kit models, .temp and the
* corner's vdd parameter, as a signoff run prepends them.
* Clock: an ideal 1 GHz pulse (40 ps edges; 452 ps wide, so that clk is 50 % high at its pin at tt) through two kit inverters (N 1 / P 2, then N 2 / P 4,
* the size of the delay line's last stage) into div4ph's clk pin with 5 fF of wire (estimate).
* rstb: low from t = 0, released at 1.0 ns through two kit inverters (N 0.42 / P 0.84, a logic output); the
* clock's first rising edge after the release is at 1.7 ns (rstb rises while clk is high, the harder case).
* Each phase: 5 fF of top-level wire (estimate) to a clkbuf, whose out carries the two sampler clock pins it
* drives (clk of one sampler, clkb of another: 25 fF each, estimate until the sampler exists) and, on ph0 and
* ph180, demux12's ph0/ph180 inputs (the real cell, its data inputs tied low). ph90 and ph270 carry cdmy,
* a dummy equal to demux12's clock-input load (see docs/notes/div4ph_clkbuf.md), so that the four buffers see
* equal loads.
* Prints (at the clkbuf outputs, the sampler pins): the four rising-edge spacings ph0->ph90->ph180->ph270->ph0
* (ps) and their largest error from 500 ps, each phase's duty cycle (%), the delay from the clk pin's rising
* edge to ph0 at the sampler pin (ps), the 20-80 % rise and fall times at the sampler pin (ps), the ph0
* clkbuf's rising and falling delays (ps), the same
* spacings at div4ph's own outputs, and the supply currents of div4ph and of the four clkbufs (uA).
* Fails (quit 1) if the reset state is wrong, if ph0 does not rise on the first clk rising edge after the
* release, or if any edge is missing.
.param cs=25f cdmy=22f
vdiv vddd 0 {vdd}
vbuf vddb 0 {vdd}
vdmx vddm 0 {vdd}
vdrv vdd 0 {vdd}
* clock source and its driver
vck cki 0 pulse(0 {vdd} 0.68n 40p 40p 452p 1n)
xc1n ckm cki 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc1p ckm cki vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xc2n clk ckm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xc2p clk ckm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cwclk clk 0 5f
* reset from the logic
vrs rsi 0 pwl(0 0 1.0n 0 1.05n {vdd})
xr1n rsm rsi 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xr1p rsm rsi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xr2n rstb rsm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xr2p rstb rsm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* the divider
xdut vddd 0 clk rstb p0 p90 p180 p270 div4ph
cw0 p0 0 5f
cw90 p90 0 5f
cw180 p180 0 5f
cw270 p270 0 5f
* the four clock buffers and their loads
xb0 vddb 0 p0 c0 clkbuf
xb90 vddb 0 p90 c90 clkbuf
xb180 vddb 0 p180 c180 clkbuf
xb270 vddb 0 p270 c270 clkbuf
cs0 c0 0 {2*cs}
cs90 c90 0 {2*cs}
cs180 c180 0 {2*cs}
cs270 c270 0 {2*cs}
cd90 c90 0 {cdmy}
cd270 c270 0 {cdmy}
xdmx vddm 0 0 0 0 0 c0 c180 w7 w6 w5 w4 w3 w2 w1 w0 wclk demux12
.control
tran 1p 32n 0 2p
let vh = 0.5 * v(vdd)[0]
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
* reset state just before the release
meas tran r0 find v(c0) at=0.95n
meas tran r90 find v(c90) at=0.95n
meas tran r180 find v(c180) at=0.95n
meas tran r270 find v(c270) at=0.95n
if (r0 gt vh) or (r90 gt vh) or (r180 lt vh) or (r270 lt vh)
  echo "div4ph bench: wrong reset state (ph0 ph90 ph180 ph270 = $&r0 $&r90 $&r180 $&r270 V)"
  quit 1
end
echo "reset_state_ok = 1"
* the first clk rising edge after the release must make ph0 rise, and nothing may move before it
* (a failed meas keeps its old value: every time is preset to -1 so that a missing edge fails the checks)
let trel = -1
let tck1 = -1
let tp1 = -1
let tf180 = -1
meas tran trel when v(rstb)=$&vh rise=1
meas tran tck1 when v(clk)=$&vh rise=1 from=$&trel
meas tran tp1 when v(c0)=$&vh rise=1
meas tran tf180 when v(c180)=$&vh fall=1
let d1 = tp1 - tck1
let d2 = tf180 - tck1
if (trel lt 0) or (tck1 lt 0) or (tp1 lt 0) or (tf180 lt 0) or (d1 lt 0) or (d1 gt 0.9n) or (d2 lt 0) or (d2 gt 0.9n)
  echo "div4ph bench: ph0 did not rise on the first clk rising edge after the release"
  quit 1
end
let d1ps = 1e12 * d1
echo "first_edge_delay_ps = $&d1ps"
* steady state: one period of the phases from 20 ns
let t0 = -1
let t90 = -1
let t180 = -1
let t270 = -1
let t0n = -1
let t90n = -1
let t180n = -1
let t270n = -1
let f0 = -1
let f90 = -1
let f180 = -1
let f270 = -1
let tck = -1
let tckf = -1
let tckn = -1
meas tran t0 when v(c0)=$&vh rise=1 from=20n
meas tran t90 when v(c90)=$&vh rise=1 from=$&t0
meas tran t180 when v(c180)=$&vh rise=1 from=$&t90
meas tran t270 when v(c270)=$&vh rise=1 from=$&t180
meas tran t0n when v(c0)=$&vh rise=1 from=$&t270
meas tran t90n when v(c90)=$&vh rise=1 from=$&t0n
meas tran t180n when v(c180)=$&vh rise=1 from=$&t90n
meas tran t270n when v(c270)=$&vh rise=1 from=$&t180n
meas tran f0 when v(c0)=$&vh fall=1 from=$&t0
meas tran f90 when v(c90)=$&vh fall=1 from=$&t90
meas tran f180 when v(c180)=$&vh fall=1 from=$&t180
meas tran f270 when v(c270)=$&vh fall=1 from=$&t270
if t0 lt 0
  echo "div4ph bench: ph0 has no rising edge after 20 ns"
  quit 1
end
let tstart = t0 - 1n
meas tran tck when v(clk)=$&vh rise=1 from=$&tstart
meas tran tckf when v(clk)=$&vh fall=1 from=$&tck
meas tran tckn when v(clk)=$&vh rise=1 from=$&tckf
let s1 = 1e12 * (t90 - t0)
let s2 = 1e12 * (t180 - t90)
let s3 = 1e12 * (t270 - t180)
let s4 = 1e12 * (t0n - t270)
let per = t0n - t0
let dty0 = 100 * (f0 - t0) / per
let dty90 = 100 * (f90 - t90) / (t90n - t90)
let dty180 = 100 * (f180 - t180) / (t180n - t180)
let dty270 = 100 * (f270 - t270) / (t270n - t270)
let err = abs(s1 - 500)
if abs(s2 - 500) gt err
  let err = abs(s2 - 500)
end
if abs(s3 - 500) gt err
  let err = abs(s3 - 500)
end
if abs(s4 - 500) gt err
  let err = abs(s4 - 500)
end
let dck = 1e12 * (t0 - tck)
let ckhi = 1e12 * (tckf - tck)
let ckper = 1e12 * (tckn - tck)
let perps = 1e12 * per
let tmin = t90
if t180 lt tmin
  let tmin = t180
end
if t270 lt tmin
  let tmin = t270
end
if t0n lt tmin
  let tmin = t0n
end
let tmn2 = t90n
if t180n lt tmn2
  let tmn2 = t180n
end
if t270n lt tmn2
  let tmn2 = t270n
end
if f0 lt tmn2
  let tmn2 = f0
end
if f90 lt tmn2
  let tmn2 = f90
end
if f180 lt tmn2
  let tmn2 = f180
end
if f270 lt tmn2
  let tmn2 = f270
end
if (tmin lt 0) or (tmn2 lt 0) or (tck lt 0) or (tckf lt 0) or (tckn lt 0) or (dck lt 0) or (dck gt 1000) or (abs(perps - 2000) gt 20)
  echo "div4ph bench: no steady 500 MHz phases (period $&perps ps, clk to ph0 $&dck ps)"
  quit 1
end
echo "clk_period_ps = $&ckper"
echo "clk_high_ps = $&ckhi"
echo "phase_period_ps = $&perps"
echo "spacing_0_90_ps = $&s1"
echo "spacing_90_180_ps = $&s2"
echo "spacing_180_270_ps = $&s3"
echo "spacing_270_0_ps = $&s4"
echo "spacing_error_max_ps = $&err"
let e1 = s1 - ckhi
let e2 = s2 - (ckper - ckhi)
echo "spacing_0_90_less_clk_high_ps = $&e1"
echo "spacing_90_180_less_clk_low_ps = $&e2"
echo "duty_ph0_pct = $&dty0"
echo "duty_ph90_pct = $&dty90"
echo "duty_ph180_pct = $&dty180"
echo "duty_ph270_pct = $&dty270"
echo "delay_clk_ph0_ps = $&dck"
* edges at the sampler pin (every time below is preset to -1 and checked before the currents are printed)
let tr20 = -1
let tr80 = -1
let tf80 = -1
let tf20 = -1
let cr = -1
let cf = -1
let u0 = -1
let u90 = -1
let u180 = -1
let u270 = -1
let u0n = -1
meas tran tr20 when v(c0)=$&v20 rise=1 from=20n
meas tran tr80 when v(c0)=$&v80 rise=1 from=$&tr20
meas tran tf80 when v(c0)=$&v80 fall=1 from=$&tr80
meas tran tf20 when v(c0)=$&v20 fall=1 from=$&tf80
let trise = 1e12 * (tr80 - tr20)
let tfall = 1e12 * (tf20 - tf80)
echo "rise_20_80_ps = $&trise"
echo "fall_20_80_ps = $&tfall"
* clkbuf delay (ph0 buffer: div4ph output p0 to the sampler pin c0), rising and falling
let pr = -1
let pf = -1
meas tran pr when v(p0)=$&vh rise=1 from=20n
meas tran cr when v(c0)=$&vh rise=1 from=$&pr
meas tran pf when v(p0)=$&vh fall=1 from=$&pr
meas tran cf when v(c0)=$&vh fall=1 from=$&pf
if (pr lt 0) or (pf lt 0)
  echo "div4ph bench: no edge at div4ph's ph0 output"
  quit 1
end
let dbr = 1e12 * (cr - pr)
let dbf = 1e12 * (cf - pf)
echo "clkbuf_delay_rise_ps = $&dbr"
echo "clkbuf_delay_fall_ps = $&dbf"
* the same spacings at div4ph's own outputs
meas tran u0 when v(p0)=$&vh rise=1 from=20n
meas tran u90 when v(p90)=$&vh rise=1 from=$&u0
meas tran u180 when v(p180)=$&vh rise=1 from=$&u90
meas tran u270 when v(p270)=$&vh rise=1 from=$&u180
meas tran u0n when v(p0)=$&vh rise=1 from=$&u270
let q1 = 1e12 * (u90 - u0)
let q2 = 1e12 * (u180 - u90)
let q3 = 1e12 * (u270 - u180)
let q4 = 1e12 * (u0n - u270)
let dckd = 1e12 * (u0 - tck)
echo "div_spacing_0_90_ps = $&q1"
echo "div_spacing_90_180_ps = $&q2"
echo "div_spacing_180_270_ps = $&q3"
echo "div_spacing_270_0_ps = $&q4"
echo "delay_clk_divout_ps = $&dckd"
if (tr20 lt 0) or (tr80 lt 0) or (tf80 lt 0) or (tf20 lt 0) or (cr lt 0) or (cf lt 0)
  echo "div4ph bench: an edge at the sampler pin is missing"
  quit 1
end
if (u0 lt 0) or (u90 lt 0) or (u180 lt 0) or (u270 lt 0) or (u0n lt 0)
  echo "div4ph bench: an edge at a div4ph output is missing"
  quit 1
end
* supply currents over 5 whole phase periods
let ta = t0 - 0.1n
let tb = ta + 10n
meas tran idiv avg i(vdiv) from=$&ta to=$&tb
meas tran ibuf avg i(vbuf) from=$&ta to=$&tb
meas tran idmx avg i(vdmx) from=$&ta to=$&tb
let idiv_ua = -1e6 * idiv
let ibuf_ua = -1e6 * ibuf
let idmx_ua = -1e6 * idmx
echo "i_div4ph_ua = $&idiv_ua"
echo "i_clkbuf4_ua = $&ibuf_ua"
echo "i_demux12_ua = $&idmx_ua"
.endc
.end
