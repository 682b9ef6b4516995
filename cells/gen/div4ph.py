"""Generator of cells/div4ph.sch/.sym: divide-by-2 on both clock edges, four 500 MHz phases.

Run: python3 cells/gen/div4ph.py   (then make build/xschem/div4ph.spice)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xsch  # noqa: E402

# sizes (W in um, L = 0.15 unless stated)
S = dict(
    nand_n=2.0, nand_p=1.95,      # clock gate y = NAND(clk, en)
    a_n=0.42, a_p=0.84,           # ck path: y -> INV a -> INV b -> INV c -> ck
    b_n=1.0, b_p=2.0,
    c_n=2.0, c_p=4.0,
    d_n=1.0, d_p=2.0,            # ckb path: y -> INV d -> TG -> INV e -> ckb (the TG stands for one stage)
    tg_n=1.0, tg_p=1.0,
    e_n=2.0, e_p=4.0,
    ix_n=0.42, ix_p=0.84,        # cross-coupled inverters between ck and ckb
    tg1=0.64, tg2=0.64, tg2_p=1.28,  # flip-flop transmission gates (TG2 PMOS wider: see the comment)
    i1_n=0.42, i1_p=0.84,        # master inverter m -> mb
    i2_n=0.64, i2_p=1.28,        # slave inverter s -> q
    fb=0.42,                     # clocked keepers (all four devices)
    rs_n=0.42, rs_p=1.26,        # reset devices and their dummies on m and s
    o1_n=0.6, o1_p=1.2,          # output buffer, first inverter
    o2_n=1.8, o2_p=2.8,          # output buffer, second inverter (drives the phase port)
)
COMMENT = """div4ph: divide-by-2 on both edges of the 1 GHz strobe clk: four 500 MHz phases one UI (500 ps) apart.
Sequence: ph0 rises on a clk rising edge, ph90 on the next falling edge, ph180 on the next rising, ph270 on the next falling.
Topology: four identical static transmission-gate master-slave flip-flops in a ring A0 -> B0 -> A1 -> B1 -> A0 (q0..q3),
 A0/A1 clocked on ck rising, B0/B1 on ck falling (ck and ckb swapped): a 2-stage Johnson counter built dual-rail, A1/B1
 carrying the complements of A0/B0. ph0..ph270 = q0..q3 through identical 2-inverter buffers. Every phase's edges thus
 come through the same circuit with the same load (each q drives one flip-flop input and one buffer): no phase is
 made by an extra inverter, so the four phases have equal delays from their clk edges by construction.
 Because the flip-flops are symmetric under ck <-> ckb, the ck/ckb skew hardly moves the spacings; what does is the
 difference between the clock path's delay after a clk falling and after a rising edge (its duty-cycle distortion),
 which sets ph90 - ph0 - (clk high time). The NAND's pull-up (nand_p) is the knob that nulls it at tt.
Flip-flop: TG1 (d to m, on while ck low), I1 (m to mb), clocked keeper FB1 (mb to m, on while ck high), TG2 (mb to s,
 on while ck high), I2 (s to q), clocked keeper FB2 (q to s, on while ck low): fully static (holds at 95 C, no
 leakage-limited node), no fight on any switching node (each keeper is off while its TG drives).
Reset (rstb low; rst = INV(rstb)): the enable latch en is cleared at once, so y = NAND(clk, en) = 1, ck = 0, ckb = 1:
 A flip-flops hold in their slaves, B flip-flops in their masters. Then A0's s is forced high (q0 = 0), A1's s low
 (q2 = 1), B0's m low (q1 = 0), B1's m high (q3 = 1): reset state ph0 = 0, ph90 = 0, ph180 = 1, ph270 = 1; the
 transparent latches follow, so no device fights another (except the weak keepers, which flip to agree).
 Each m and s node of every flip-flop carries one NMOS (0.42) and one PMOS (1.26) reset device, the unused one with
 its gate tied off (a dummy): the four flip-flops keep identical node capacitances.
Release: en is set only through MPE1/MPE2 (clk low and rst low), so after rstb rises the clock gate opens while clk is
 low and the first clk rising edge after the release makes ph0 rise. en takes about 0.19 ns (tt) to set, so a release
 less than about 0.3 ns before a clk rising edge is taken on the next one instead (runs at 0.15 ns ss and 0.23 ns tt:
 ph0 one period later, clean first cycle); a release right at that boundary could give a short first ck pulse (not
 seen in the runs): rstb is a start-up signal, held low for many cycles and released once.
Clock path: y = NAND(clk, en) (MG1n/MG2n 2.0 stacked, clk on the device at the output; MG1p/MG2p 1.95);
 ck = y through three inverters MIA (0.42/0.84), MIB (1.0/2.0), MIC (2.0/4.0); ckb = y through MID (1.0/2.0), an
 always-on transmission gate MTGn/MTGp (1.0/1.0, standing for one stage) and MIE2 (2.0/4.0); MIX1/MIX2 (0.42/0.84)
 cross-couple ck and ckb. ck and ckb each drive 16 gates of the flip-flops (~15 fF): the 2.0/4.0 drivers give
 ~40 ps edges at tt. With a 1.0 um NAND, nand_p 1.0 / 1.2 / 1.6 gave +9 / -3 / -20 ps of ph90 - ph0 error at tt and
 1.15 nulled it at tt, but the error then moved to -3.4 ps at ss and +1.6 ps at ff; the 2.0 um NAND (faster y node)
 with nand_p 1.95 gives -0.3 / +1.6 / -1.4 ps at tt / ss / ff.
Sizes (L = 0.15, nfet_01v8/pfet_01v8 standard Vt everywhere: the ring works to 1.35 GHz at ss, lvt is not needed):
 TG1 0.64/0.64; TG2 N 0.64 / P 1.28 (the wider PMOS slows the falling s edge against the rising one and brings the
 phases' duty cycle from 51.3 % to 50.0 %); I1 0.42/0.84; I2 0.64/1.28; keepers 0.42 (weak, hold only).
 Enable latch: MPE1/MPE2 1.26 (set en against the keeper), MNE1 0.42, MIE 0.42/0.84, keeper MKEn 0.42/L 1.0 and
 MKEp 0.42/L 0.5 (a 0.42/L 0.5 NMOS keeper held en at 0.45 V against the set stack on the first version).
 Reset PMOS 1.26: a 0.42 PMOS lost against the keeper's two stacked 0.42 NMOS on the first version.
 Output buffers MOka (0.6/1.2) and MOkb (N 1.8 / P 2.8, drives the phase port: clkbuf's in, 15 fF, plus 5 fF of wire,
 FO ~3); the N/P ratio of MOkb equalises the rising and falling delays (phase duty cycle 50.1 % at tt).
Speed: the ring's loop is one flip-flop's clock-to-q plus the next one's setup in half a clk period; at ss it divides
 correctly up to 1.35 GHz (tested 1.2, 1.35 GHz) and fails at 1.45 GHz: 35 % frequency margin at the slow corner.
 The ring is not self-correcting (a 4-bit shift ring keeps any pattern): rstb must be pulsed low once at start-up.
Input capacitance (switching charge / vdd at tt): clk 6.6 fF; rstb about 6 fF (gate-area estimate:
 MIR and two 1.26 um reset PMOS; static).
Figures (benches/div4ph.sp: 1 GHz clk, 50 % high at the pin at tt; a clkbuf on each output with its loads; demux12 on
 ph0/ph180): rising-edge spacings at the clkbuf outputs 499.3 / 500.7 / 499.3 / 500.6 ps at tt (largest error 0.75 ps),
 502.0 / 498.0 / 502.0 / 497.9 ps at ss (2.1 ps), 491.1 / 508.9 / 491.2 / 508.8 ps at ff (8.9 ps: the bench's clk is
 only 492.5 ps high at ff, its driver's own duty error; spacing less clk high time is -0.3 ps tt, +1.6 ps ss,
 -1.4 ps ff); phase duty cycles 50.1..50.2 % tt, 50.0..50.1 % ss, 49.8..49.9 % ff; clk to ph0 at div4ph's output
 414 ps tt, 541 ps ss, 331 ps ff; a release 0.4 ns before a clk rising edge gives ph0 on that edge (ss); a release
 0.15..0.25 ns before it gives ph0 one clk period later, with a clean first cycle. Supply 325 uA tt (0.59 mW),
 315 uA ss, 342 uA ff."""



def flop(c, p, d, q, ck, ckb, m_rst, s_rst):
    """Static transmission-gate master-slave flip-flop, positive edge on ck.
    m_rst / s_rst: 'n' = NMOS to vss gated by rst (node forced low), 'p' = PMOS to vdd gated by rstb
    (node forced high), None = dummies only. Every flop carries one NMOS and one PMOS on m and on s
    (the unused one with its gate tied off), so all four flops have the same node capacitances."""
    m, mb, s = p + "_m", p + "_mb", p + "_s"
    # master: TG1 d -> m while ck low
    c.mos(p + "_T1n", "nfet_01v8", m, ckb, d, "vss", S["tg1"])
    c.mos(p + "_T1p", "pfet_01v8", m, ck, d, "vdd", S["tg1"])
    c.inv(p + "_I1", m, mb, S["i1_n"], S["i1_p"])
    # keeper FB1: mb -> m while ck high
    c.mos(p + "_F1p1", "pfet_01v8", p + "_k1", mb, "vdd", "vdd", S["fb"])
    c.mos(p + "_F1p2", "pfet_01v8", m, ckb, p + "_k1", "vdd", S["fb"])
    c.mos(p + "_F1n2", "nfet_01v8", m, ck, p + "_k2", "vss", S["fb"])
    c.mos(p + "_F1n1", "nfet_01v8", p + "_k2", mb, "vss", "vss", S["fb"])
    # slave: TG2 mb -> s while ck high
    c.mos(p + "_T2n", "nfet_01v8", s, ck, mb, "vss", S["tg2"])
    c.mos(p + "_T2p", "pfet_01v8", s, ckb, mb, "vdd", S["tg2_p"])
    c.inv(p + "_I2", s, q, S["i2_n"], S["i2_p"])
    # keeper FB2: q -> s while ck low
    c.mos(p + "_F2p1", "pfet_01v8", p + "_k3", q, "vdd", "vdd", S["fb"])
    c.mos(p + "_F2p2", "pfet_01v8", s, ck, p + "_k3", "vdd", S["fb"])
    c.mos(p + "_F2n2", "nfet_01v8", s, ckb, p + "_k4", "vss", S["fb"])
    c.mos(p + "_F2n1", "nfet_01v8", p + "_k4", q, "vss", "vss", S["fb"])
    # reset devices and dummies
    for node, kind, tag in ((m, m_rst, "Rm"), (s, s_rst, "Rs")):
        c.mos(p + "_" + tag + "n", "nfet_01v8", node, "rst" if kind == "n" else "vss", "vss", "vss", S["rs_n"])
        c.mos(p + "_" + tag + "p", "pfet_01v8", node, "rstb" if kind == "p" else "vdd", "vdd", "vdd", S["rs_p"])


def build():
    c = xsch.Cell("div4ph",
                  [("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("rstb", "in"),
                   ("ph0", "out"), ("ph90", "out"), ("ph180", "out"), ("ph270", "out")],
                  COMMENT, "cells/gen/div4ph.py")
    # reset: rst = INV(rstb); enable latch x: cleared at once by rst, set only while clk is low and rst is low
    c.inv("MIR", "rstb", "rst", 0.42, 0.84)
    c.mos("MPE1", "pfet_01v8", "x1", "clk", "vdd", "vdd", 1.26)
    c.mos("MPE2", "pfet_01v8", "en", "rst", "x1", "vdd", 1.26)
    c.mos("MNE1", "nfet_01v8", "en", "rst", "vss", "vss", 0.42)
    c.inv("MIE", "en", "enb", 0.42, 0.84)
    c.mos("MKEn", "nfet_01v8", "en", "enb", "vss", "vss", 0.42, l=1.0)
    c.mos("MKEp", "pfet_01v8", "en", "enb", "vdd", "vdd", 0.42, l=0.5)
    # clock gate and complementary clock pair
    c.mos("MG1n", "nfet_01v8", "y", "clk", "ny", "vss", S["nand_n"])
    c.mos("MG2n", "nfet_01v8", "ny", "en", "vss", "vss", S["nand_n"])
    c.mos("MG1p", "pfet_01v8", "y", "clk", "vdd", "vdd", S["nand_p"])
    c.mos("MG2p", "pfet_01v8", "y", "en", "vdd", "vdd", S["nand_p"])
    c.inv("MIA", "y", "ca", S["a_n"], S["a_p"])
    c.inv("MIB", "ca", "cb2", S["b_n"], S["b_p"])
    c.inv("MIC", "cb2", "ck", S["c_n"], S["c_p"])
    c.inv("MID", "y", "cd", S["d_n"], S["d_p"])
    c.mos("MTGn", "nfet_01v8", "ce", "vdd", "cd", "vss", S["tg_n"])
    c.mos("MTGp", "pfet_01v8", "ce", "vss", "cd", "vdd", S["tg_p"])
    c.inv("MIE2", "ce", "ckb", S["e_n"], S["e_p"])
    c.inv("MIX1", "ck", "ckb", S["ix_n"], S["ix_p"])
    c.inv("MIX2", "ckb", "ck", S["ix_n"], S["ix_p"])
    # four flip-flops in a ring: A0 -> B0 -> A1 -> B1 -> A0 (A on ck rising, B on ck falling)
    flop(c, "XA0", "q3", "q0", "ck", "ckb", None, "p")   # q0 = 0 in reset (s forced high)
    flop(c, "XB0", "q0", "q1", "ckb", "ck", "n", None)   # q1 = 0 in reset (m forced low)
    flop(c, "XA1", "q1", "q2", "ck", "ckb", None, "n")   # q2 = 1 in reset (s forced low)
    flop(c, "XB1", "q2", "q3", "ckb", "ck", "p", None)   # q3 = 1 in reset (m forced high)
    # matched output buffers
    for k, ph in enumerate(("ph0", "ph90", "ph180", "ph270")):
        c.inv(f"MO{k}a", f"q{k}", f"o{k}", S["o1_n"], S["o1_p"])
        c.inv(f"MO{k}b", f"o{k}", ph, S["o2_n"], S["o2_p"])
    return c


if __name__ == "__main__":
    xsch.main(build)
