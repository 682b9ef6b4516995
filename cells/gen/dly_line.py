"""Generator of cells/dly_line.sch/.sym: the strobe delay line (see the comment text below)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xsch  # noqa: E402

# sizes (um) and counts; the comment text below gives the reason for each
S = dict(
    nst=16,              # loaded inverter stages (even)
    wn=1.0, wp=2.0,      # loaded inverters
    wn0=0.84, wp0=1.68,  # input inverter
    wno=2.0, wpo=4.0,    # output inverter
    wsw=0.42,            # unit switch (nfet) width
    cw=1.0, cl=1.0,      # unit MIM cap W x L
    tg=0,                # 1: each unit switch is a transmission gate (pfet W wswp, gate the code's complement)
    wswp=0.42,
)

COMMENT = """
dly_line: strobe delay line, in to out non-inverting, 6-bit binary code (code5 the MSB, static CMOS levels, code 0 the
shortest delay). It carries the 1 GHz strobe clock from dqs_rx to div4ph, both edges delayed alike.
Topology
 in -> input inverter MN0/MP0 -> d0 -> 16 loaded inverters MN1/MP1 .. MN16/MP16 (nodes d1 .. d16) -> output inverter
 MNO/MPO -> out: 18 inverters, non-inverting.
 Switched loads: one unit is an nfet switch (gate = a code bit) in series with a MIM cap to vss, on a node d1..d16.
 Bit k switches 2^(k+1) equal units (126 in all), so the weights are exact multiples of one device (the units match
 by construction, the code is monotonic if one unit adds delay), spread over the stages:
  bit 0: d1, d2; bit 1: d1..d4; bit 2: d1..d8; bit 3: one unit on every node; bit 4: two; bit 5: four a node.
  Every bit has as many units on odd as on even nodes, and adjacent nodes carry opposite edges, so a rising and a
  falling input edge meet the same load: the duty cycle is kept at every code. Each group (bit, node) is one
  switch and one cap with mult = its unit count (MSk_j, CSk_j; the mid node sk_j).
Sizes (L 0.15; standard Vt)
 Unit cap: cap_mim_m3_1 1.0 x 1.0 um, about 2.6 fF (2 fF/um2 on the kit's drawn size + 0.15 um); linear, and
  it moves with the cap corner alike for every unit. It sets the step: 1.3 x 1.3 um gave 15 ps a step at ff
  and lost the clock at ss, code 63; 1.0 x 1.0 um gives about 10 ps at ff (range above 500 ps) and at most
  about 20 ps at ss (below 31 ps).
 Unit switch: nfet W 0.42 (the minimum): it passes the node's low fully and its high up to about vdd - Vt,
  past the 50 % point that sets the delay; its off-state junction (about 0.5 fF a unit) is the fixed load
  that the code 0 delay carries.
 Loaded inverters n 1 / p 2 (p twice n for about equal rise and fall): at code 63 a node carries about 22 fF;
  16 stages keep each stage's delay at ss near 130 ps, so the 500 ps half periods still pass (8 stages of
  twice the load would not).
 Input inverter n 0.84 / p 1.68: a light load on the dqs_rx output. Output inverter n 2 / p 4: drives div4ph's
  clock input and its 5 fF route.
 No static current; the code pins drive only switch gates (code5: 64 gates of W 0.42).
Figures (schematic, ngspice, benches/strobe_delay.sp unless stated; dly_line in to out, rising edges, fed by
dqs_rx, loaded by div4ph + 5 fF):
 code 0 / 1 / 16 / 31 / 32 / 48 / 63: ss 904 / 919 / 1172 / 1455 / 1473 / 1782 / 2077 ps,
  ff 544 / 554 / 701 / 858 / 868 / 1040 / 1207 ps; tt 687 / 699 / 897 / 1109 / 1123 / 1357 / 1581 ps.
 adjacent-code steps of the line: ss 11.0 .. 21.7 ps, ff 8.0 .. 12.0 ps, tt 9.2 .. 15.8 ps (monotonic at all three).
 duty cycle at out, with dqs_rx in front (pads 49.8 %): code 0 / 63: tt 50.7 / 51.9 %, ss 49.4 / 46.1 %,
  ff 51.4 / 51.9 %. Not kept well at ss and the high codes (-3.3 % from dqs_rx's 49.4 %): see
  docs/notes/strobe.md (the nfet-only switch loads a rising and a falling node differently, and the first
  loaded stage is driven by a fast edge, the others by slow ones, so the odd/even pairing does not cancel it all).
 supply current (clocked, 1 GHz): tt 0.30 mA at code 0, 0.73 mA at code 63.
 input capacitance: in 3.2 fF (charge over one edge / vdd, tt); code5 25 fF, code k about 25 fF / 2^(5-k).
"""


def units(nst):
    """The unit loads of each (bit, stage): bit k has 2^(k+1) equal units (a switch and a cap), spread over the
    stages so that each bit's units sit on as many odd as even stages (a rising and a falling edge meet the same
    load: the duty cycle is kept), as evenly as the count allows, the smaller bits on the first stages."""
    out = {}
    for k in range(6):
        n = 2 ** (k + 1)
        if n <= nst:
            for j in range(n):
                out[(k, j)] = 1
        else:
            for j in range(nst):
                out[(k, j)] = n // nst
    return out


def build(s=S, comment=COMMENT):
    ports = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out")] + \
        [(f"code{k}", "in") for k in range(5, -1, -1)]
    c = xsch.Cell("dly_line", ports, comment, "cells/gen/dly_line.py")
    n, p = "nfet_01v8", "pfet_01v8"
    nst = int(s["nst"])
    # input inverter: in -> d0
    c.mos("MN0", n, "d0", "in", "vss", "vss", s["wn0"])
    c.mos("MP0", p, "d0", "in", "vdd", "vdd", s["wp0"])
    # loaded stages: d(j-1) -> d(j), j = 1..nst
    for j in range(1, nst + 1):
        c.mos(f"MN{j}", n, f"d{j}", f"d{j - 1}", "vss", "vss", s["wn"])
        c.mos(f"MP{j}", p, f"d{j}", f"d{j - 1}", "vdd", "vdd", s["wp"])
    # output inverter: d(nst) -> out (1 + nst + 1 inverters: non-inverting for even nst)
    c.mos("MNO", n, "out", f"d{nst}", "vss", "vss", s["wno"])
    c.mos("MPO", p, "out", f"d{nst}", "vdd", "vdd", s["wpo"])
    if s["tg"]:
        # code complements for the pfet halves
        for k in range(6):
            c.mos(f"MCN{k}", n, f"cb{k}", f"code{k}", "vss", "vss", 0.42)
            c.mos(f"MCP{k}", p, f"cb{k}", f"code{k}", "vdd", "vdd", 0.42)
    # switched loads
    for (k, j), m in sorted(units(nst).items()):
        node, mid = f"d{j + 1}", f"s{k}_{j + 1}"
        c.mos(f"MS{k}_{j + 1}", n, mid, f"code{k}", node, "vss", s["wsw"], mult=m)
        if s["tg"]:
            c.mos(f"MSP{k}_{j + 1}", p, mid, f"cb{k}", node, "vdd", s["wswp"], mult=m)
        c.mim(f"CS{k}_{j + 1}", mid, "vss", s["cw"], s["cl"], mult=m)
    return c


if __name__ == "__main__":
    xsch.main(build, S)   # dly_line.py [FOLDER [key=value ...]]
