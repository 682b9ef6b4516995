* sampler_single: one sampler alone with ideal clocks, to compare the drawn sampler with its schematic
* (signoff sim signoff/sampler.toml sampler_single --corner ss, and again with --schematic). Not a row of the
* specification: the figures only time the cell's own stages. clk rises at 0.5 ns + 2k ns (50 ps edges, clkb
* its complement), dq 20 mV above vref (175 mV) in the first evaluation and 20 mV below in the second, cal low,
* DFE code 2 with dfep = dfen = 0 (steering off), trims 0, each output loaded by 5 fF (the route estimate).
* Figures (ps from clk's 50 % rise): decide1_ps, outp's 50 % rise (the 1); decide0_ps, outn's 50 % rise
* (the 0, next cycle); stage1_ps, dip reaching vdd/2; latch_ps, xn falling through vdd/2 (the 1).
vsup vdd 0 {vdd}
vref vref 0 0.175
vdq dq 0 pwl(0 0.195 1.9n 0.195 2n 0.155 4n 0.155)
vclk clk 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vclkb clkb 0 pulse({vdd} 0 0.5n 50p 50p 0.95n 2n)
vlo lo 0 0
xs vdd 0 dq vref lo clk clkb lo lo lo vdd lo lo lo lo lo lo outp outn sampler
cp outp 0 5f
cn outn 0 5f
.tran 2p 4n
.control
run
let vm = vdd / 2
meas tran tck when v(clk)=vm rise=1
meas tran tp when v(outp)=vm rise=1
meas tran tn when v(outn)=vm rise=1
meas tran td1 when v(xs.dip)=vm rise=1
meas tran tx when v(xs.xn)=vm fall=1
let decide1_ps = 1e12 * (tp - tck)
let decide0_ps = 1e12 * (tn - tck - 2n)
let stage1_ps = 1e12 * (td1 - tck)
let latch_ps = 1e12 * (tx - tck)
print decide1_ps decide0_ps stage1_ps latch_ps
.endc
.end
