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
