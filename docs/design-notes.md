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
