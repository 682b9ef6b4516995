"""Generator of cells/clkbuf.sch/.sym: non-inverting clock driver for one sampling phase.

Run: python3 cells/gen/clkbuf.py   (then make build/xschem/clkbuf.spice)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xsch  # noqa: E402

S = dict(
    i1_n=4.0, i1_p=8.0, i1_nf=2,
    i2_n=12.0, i2_p=27.0, i2_nf=6,
    cw="22.5f",
)

COMMENT = """clkbuf: non-inverting clock driver for one sampling phase (one of div4ph's ph0..ph270) into its loads.
Topology: two inverters, MI1 (N 4.0 / P 8.0, 2 fingers) and MI2 (N 12 / P 27, 6 fingers): the fewest even stages.
Load on out (per phase): two sampler clock pins (clk of sampler k, clkb of sampler k+2), estimated at 25 fF each until
 the sampler is drawn (50 fF, held by the bench as capacitors); Cw_out = 22.5 fF, the route from the clock buffer to
 the two samplers and to demux12, about 150 um of metal at 0.15 fF/um (estimate); on ph0 and ph180 also demux12's
 clock inputs (eight flip-flop clock pins and its 10 fF spine: about 22 fF equivalent, found as the dummy capacitor
 that gives the ph90/ph270 buffers the same delay). Total about 72.5 fF (ph90/ph270) and 94.5 fF (ph0/ph180) besides
 the cell's own drains; the top level should hang a 22 fF dummy on the ph90 and ph270 buffers so that all four phases
 see equal loads (without it the spacings at the sampler pins are off by about 6 ps).
Sizes (L = 0.15, standard Vt): MI2's 39 um (about 55 fF of gate) gives 20-80 % edges of 39 ps rising / 33 ps falling
 at the sampler pins at tt (the 30-50 ps aim); MI1 at 12 um (15 fF, the cell's input capacitance) puts a fan-out of
 about 3.7 on MI1 and 2 on MI2, fed by div4ph's N 1.8 / P 2.8 output driver (fan-out about 3). P/N = 2.25 on MI2 makes
 the rising and falling delays equal (103.5 / 103.1 ps at tt; with P/N = 2.0 they were 103.8 / 98.9 ps). A 2.4/4.8 +
 12/24 version had 129 / 131 ps: its first stage worked at a fan-out of 6.
Figures (benches/div4ph.sp, driven by div4ph with 5 fF of wire, ph0 buffer with demux12): delay rising / falling
 103.5 / 103.1 ps tt, 129.1 / 128.5 ps ss, 83.0 / 80.0 ps ff; 20-80 % edges rising / falling 39 / 33 ps tt, 48 / 41 ps
 ss, 33 / 27 ps ff; the four buffers draw 634 uA at tt (1.14 mW, 159 uA each at 500 MHz), 608 uA ss, 668 uA ff."""


def build():
    c = xsch.Cell("clkbuf", [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out")],
                  COMMENT, "cells/gen/clkbuf.py")
    c.inv("MI1", "in", "n1", S["i1_n"], S["i1_p"], nf=S["i1_nf"])
    c.inv("MI2", "n1", "out", S["i2_n"], S["i2_p"], nf=S["i2_nf"])
    c.wire_cap("Cw_out", "out", "vss", S["cw"])
    return c


if __name__ == "__main__":
    xsch.main(build)
