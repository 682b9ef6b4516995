"""Generator of cells/dqs_rx.sch/.sym: the differential strobe receiver (see the comment text below)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xsch  # noqa: E402

# sizes (um); the comment text below gives the reason for each
S = dict(
    rb_l=6.0,          # bias resistor length, res_xhigh_po_0p35
    wb=2.0, lb=0.5,    # bias pfet diode
    wt=16.0, lt=0.5,   # tail pfet (8 x the bias diode)
    wi=10.0, li=0.15,  # input pair
    wd=3.0, ld=0.15,   # nfet diode loads
    wm=9.0,            # nfet output mirrors (3 x the diode)
    wpd=12.0, wpm=12.0,  # pfet mirror diode and output pfet
    wn1=2.0, wp1=4.0,  # first inverter
    wn2=4.0, wp2=8.0,  # output inverter
    dual=1,            # 1: a second, mirrored output branch (o1b) and cross-coupled inverters o2/o2b
    wnx=0.5, wpx=1.0,  # cross-coupled inverters (dual only)
)

COMMENT = """
dqs_rx: differential strobe receiver, DQS_t (inp) / DQS_c (inn) to a CMOS clock; out high when inp > inn (non-inverting).
Input: ground-terminated LVSTL after the 6 dB channel, each line about 0.07..0.30 V at tt (0.05..0.24 V at ss, 0.08..0.35 V
at ff), common mode about 0.18 V, 1 GHz, 20-80 % edges about 190 ps. An nfet pair would be off at this common mode:
the input pair is pfet.
Topology
 Bias: RB (res_xhigh_po_0p35, L 6 um: 17 squares of 2 kohm/sq, 44 kohm in the op with its heads) from the pfet diode
  MPB to vss: I = (vdd - Vsg) / RB = 12.5 uA at tt (nb at 0.55 V); MPT (8x MPB) sets the tail at 81 uA at tt (its
  lower Vsd at the tail node gives 6.5x, not 8x). No ideal source; the current follows vdd and the resistor corner.
 Stage 1: pfet pair MP1 (inp) / MP2 (inn), bodies on the tail (no body effect; own n-well), into nfet diodes MN3 (na) /
  MN4 (nbb): low-impedance nodes (no Miller gain on the input, fast), the pair's currents copied by mirrors.
 Stage 2, two mirror-image current-mirror outputs:
  o1:  pulled down by MN5 (mirror of na), pulled up by MP8 (pfet mirror MP7 of MN6, mirror of nbb): inp > inn -> o1 high.
  o1b: pulled down by MN5B (mirror of nbb), pulled up by MP8B (MP7B of MN6B, mirror of na): the complement.
  Each output has a fast direction (one nfet mirror) and a slow one (nfet then pfet mirror). o1 is slow when it rises,
  o1b when it falls, i.e. on the same input edge the two are slow in opposite senses.
 Stage 3: inverters MN9/MP9 (o1 -> o2) and MN9B/MP9B (o1b -> o2b), and cross-coupled inverters MNX1/MPX1, MNX2/MPX2 that
  hold o2 and o2b complementary, so that each edge of o2 lands at the mean of the two paths: rising and falling
  input edges then see the same delay (the duty cycle is kept). MN10/MP10 drive out from o2; MN10B/MP10B is an
  unloaded copy on o2b so that o2 and o2b carry the same load.
Sizes (L 0.15 unless stated; standard-Vt devices: the input's slow 190 ps edges set the speed, not the devices)
 MPB W 2 / L 0.5 and MPT W 16 / L 0.5: 8x mirror; L 0.5 for a higher output resistance at the tail.
 MP1/MP2 W 10: fully switch the 0.23 V (ss) peak differential at 81 uA of tail; gate load on each pad about 10 fF.
 MN3/MN4 W 3 (diodes), MN5/MN6/MN5B/MN6B W 9: 3x current gain into the output nodes (up to about 0.25 mA of slew).
 MP7/MP8 (and B) W 12: pfet mirrors at unity, wide for a fast pole at the pfet diode nc.
 MN9/MP9 (and B) n 2 / p 4: the first inverter; MNX/MPX n 0.5 / p 1: weak enough (a quarter of the inverters) not to
  slow the edges much; MN10/MP10 n 4 / p 8 drives the delay line's input.
Tried first (docs/notes/strobe.md): one output only (o1, no o1b and no cross-coupled pair): duty cycle 49.8 % tt,
 47.8 % ss, 50.6 % ff with 49.8 % at the pads; the mirror-image output and the averaging give the figures below.
Figures (schematic, ngspice; fixture DQS links into 60 ohm, settled edges):
 delay pad crossing to out, rising / falling: tt 337 / 343 ps, ss 433 / 429 ps, ff 242 / 252 ps (loaded by dly_line);
 output duty cycle with the pads at 49.8 %: tt 50.4 %, ss 49.4 %, ff 50.8 % (loaded by dly_line), 50.3 / 49.3 /
  50.7 % with an inverter n 1 / p 2 + 5 fF;
 supply current, clocked: tt 0.84 mA, ss 0.80 mA, ff 1.21 mA (benches/strobe_delay.sp);
 input capacitance of each pad pin at 1 GHz (ac, differential drive at 0.18 V): 10.4 fF tt (10.3 ss, 10.6 ff).
"""


def res_body(cell, net):
    """Label the body pin (B, at -20,0) of the poly resistor that cell.res() placed last."""
    k = cell.n - 1
    x, y = 200 * (k % 12), 160 * (k // 12)
    cell.items.append(f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{len(cell.items)}_B lab={net}}}")


def build(s=S, comment=COMMENT):
    c = xsch.Cell("dqs_rx", [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out")],
                  comment, "cells/gen/dqs_rx.py")
    n, p = "nfet_01v8", "pfet_01v8"
    # bias: pfet diode + kit poly resistor to vss
    c.res("RB", "res_xhigh_po_0p35", "nb", "vss", s["rb_l"])
    res_body(c, "vss")
    c.mos("MPB", p, "nb", "nb", "vdd", "vdd", s["wb"], s["lb"])
    c.mos("MPT", p, "tail", "nb", "vdd", "vdd", s["wt"], s["lt"])
    # PMOS input pair
    c.mos("MP1", p, "na", "inp", "tail", "tail", s["wi"], s["li"])
    c.mos("MP2", p, "nbb", "inn", "tail", "tail", s["wi"], s["li"])
    # nfet diode loads
    c.mos("MN3", n, "na", "na", "vss", "vss", s["wd"], s["ld"])
    c.mos("MN4", n, "nbb", "nbb", "vss", "vss", s["wd"], s["ld"])
    # output mirrors: na -> pull-down of o1; nbb -> pfet mirror -> pull-up of o1
    c.mos("MN5", n, "o1", "na", "vss", "vss", s["wm"], s["ld"])
    c.mos("MN6", n, "nc", "nbb", "vss", "vss", s["wm"], s["ld"])
    c.mos("MP7", p, "nc", "nc", "vdd", "vdd", s["wpd"], 0.15)
    c.mos("MP8", p, "o1", "nc", "vdd", "vdd", s["wpm"], 0.15)
    if s["dual"]:
        # mirrored branch: nbb -> pull-down of o1b; na -> pfet mirror -> pull-up of o1b
        c.mos("MN5B", n, "o1b", "nbb", "vss", "vss", s["wm"], s["ld"])
        c.mos("MN6B", n, "ncb", "na", "vss", "vss", s["wm"], s["ld"])
        c.mos("MP7B", p, "ncb", "ncb", "vdd", "vdd", s["wpd"], 0.15)
        c.mos("MP8B", p, "o1b", "ncb", "vdd", "vdd", s["wpm"], 0.15)
        c.mos("MN9B", n, "o2b", "o1b", "vss", "vss", s["wn1"])
        c.mos("MP9B", p, "o2b", "o1b", "vdd", "vdd", s["wp1"])
        # cross-coupled inverters hold o2 and o2b complementary: each edge lands at the mean of the two paths
        c.mos("MNX1", n, "o2", "o2b", "vss", "vss", s["wnx"])
        c.mos("MPX1", p, "o2", "o2b", "vdd", "vdd", s["wpx"])
        c.mos("MNX2", n, "o2b", "o2", "vss", "vss", s["wnx"])
        c.mos("MPX2", p, "o2b", "o2", "vdd", "vdd", s["wpx"])
        # dummy output inverter on o2b: the same load as o2 carries
        c.mos("MN10B", n, "o3b", "o2b", "vss", "vss", s["wn2"])
        c.mos("MP10B", p, "o3b", "o2b", "vdd", "vdd", s["wp2"])
    # CMOS inverters
    c.mos("MN9", n, "o2", "o1", "vss", "vss", s["wn1"])
    c.mos("MP9", p, "o2", "o1", "vdd", "vdd", s["wp1"])
    c.mos("MN10", n, "out", "o2", "vss", "vss", s["wn2"])
    c.mos("MP10", p, "out", "o2", "vdd", "vdd", s["wp2"])
    return c


if __name__ == "__main__":
    xsch.main(build, S)   # dqs_rx.py [FOLDER [key=value ...]]
