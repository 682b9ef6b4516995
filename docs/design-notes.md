# Design notes: failures met, with cause and fix

Each entry is a failure met while building Igmara: what went wrong, its cause and its fix. The blocks' own design
records (topology, figures, what was run) are in docs/notes/: fixture.md (channel, DRAM driver, pads, link),
sampler.md, strobe.md (dqs_rx, dly_line, div4ph, clkbuf) and odt_vref_demux.md (odt, vref_ladder, srlatch, demux12).

## Lane and its stand-ins

- **Stand-in sampler diverged.** The behavioural sampler's delayed clock (for its 30 ps aperture) was a B-source
  current of the wrong sign into a capacitor: positive feedback, the node grew to 1e290 V and the lane stopped at
  21 ns with "timestep too small" reported at an unrelated source. Fix: an RC delay fed from a buffered copy of the
  clock.
- **Stand-in operating point failed.** The behavioural latches' state nodes had only a capacitor and a gated current
  at DC, so with the gate off the node floated and the first operating point did not converge. Fix: 1 Gohm to ground
  on each state node.
- **Edge at time zero.** The first stimulus bit started at t = 0, leaving no room for half an edge before the first
  boundary; the PWL generator refuses that. Fix: every stimulus starts at T0 = 100 ps, and launch times count from
  there.
- **ngspice vectors lost between analyses.** The Vref search kept the pad levels in `let` vectors and printed them
  after a second operating point, when the first plot's vectors were no longer current. Fix: print each figure
  right after its analysis, and unroll the 64-code ladder sweep into one alter-op-print group a code.

## Receiver top and lane integration

- **Unequal clock-buffer loads.** demux12 hangs on ck0 and ck180 only, so with the first top level the four
  clkbufs drove unequal loads and the phase spacings at the sampler pins were off by 6.0 ps at tt and 13.2 ps at ff
  (benches/div4ph.sp). Fix: dummy MOS gate loads on ck90 and ck270 in spice/igmara_rx.sp, 6 x 1.68 um nfet and pfet
  (0.3 ps at tt on the same bench).
- **Strobe delay read modulo a period.** The lane's first delay search measured codes 0 and 63 and interpolated;
  with the transistor strobe path the delay is 1.5 to 2.4 ns at tt (2.0 to 3.2 ns at ss), longer than a strobe
  period, and a delay read as "the latest DQS crossing before the ph0 edge" wraps: code 63 read shorter than code
  0. First fix: four codes (0, 21, 42, 63; each step under one period at ss), each in its own 18 ns run, unwrapped
  as a monotonic line, then the code on the timing centre modulo one UI (capture.code_for_phase). Those runs of
  the full receiver cost the lane about 10 minutes a corner. Now: the four codes stepped in one transient (4 ns a
  code, as benches/strobe_delay.sp), each delay read whole by following one strobe edge through the chain
  (capture.trace_edge), then the interpolated code and its two neighbours in a second stepped run.
- **Runt strobe pulse after a static start.** From a static start the channel shortens the first strobe pulses
  (about 300 ps at the divider's input at ss), and one of them left div4ph's ring with ph0 rising once and ph90
  never (found on the strobe_delay bench with rstb released at 1 ns; docs/notes/strobe.md). Fix for this cut: the
  lane and the bench release rstb after the first pulses (6 ns and 5 ns). The ring itself does not correct a wrong
  state; a self-correcting divider is open.

## CI

- **strobe_delay timed out on the CI machine.** The CI machine has 2 cores; there the first strobe_delay deck (64
  transients of 11.2 ns, one a code, each from its own operating point) had not finished after its 25 minutes at
  tt, ss or ff, so delay_step, delay_range and delay_monotonic gave no value and CI failed (3253 s in all). On
  this 8-core machine the same deck took 10 to 14 minutes a corner, and the lane about 30 (five full-receiver
  delay runs of 18 ns before its 164 ns run). Fixes: strobe_delay steps the code through 0..63 in one 265 ns
  transient, 4 ns a code (same figures within 0.53 ps a code at tt; docs/notes/strobe.md), about 3 minutes a
  corner, and about 1.5 with the sampler clock loads as their measured pin charge (the steps and range within
  0.1 ps at tt); the lane's delay search steps its codes in two full-receiver transients (25 and 21 ns); and every
  simulation uses ngspice's KLU solver (about 30 % faster, same answers). The lane now takes about 12 minutes a
  corner. The CI check is run with `taskset -c 0,1` (signoff takes its job count from the cores it may use).
