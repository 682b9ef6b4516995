"""Generator of cells/sampler.sch/.sym: the PMOS-input double-tail sampler (see the comment text below)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xsch  # noqa: E402

PORTS = [("vdd", "inout"), ("vss", "inout"), ("dq", "in"), ("vref", "in"), ("cal", "in"), ("clk", "in"),
         ("clkb", "in"), ("dfep", "in"), ("dfen", "in"), ("dfe2", "in"), ("dfe1", "in"), ("dfe0", "in"),
         ("trim4", "in"), ("trim3", "in"), ("trim2", "in"), ("trim1", "in"), ("trim0", "in"),
         ("outp", "out"), ("outn", "out")]

# sizes (um); the comment text below gives the reason for each
S = dict(
    wt=8.0, lt=0.15,      # stage-1 tail pfet (clkb)
    wi=6.0, li=0.3,       # PMOS input pair (nf=2)
    wr=1.0,               # integrating-node reset nfets (clkb)
    wsw=2.0,              # input switches (nfet)
    wmi=2.0, lmi=0.15,    # stage-2 input nfets (gates dip/din_), lvt
    wn=1.5, wp=1.0,       # cross-coupled latch nfet (lvt) / pfet
    wpc=0.8,              # X precharge pfets (clk)
    won=1.0, wop=2.5,     # output inverters
    wdl=0.42, ldl=0.47,   # DFE current limiter unit (pfet, gate dfeb_k)
    md0=1, md1=2, md2=5,  # limiter multipliers of the three code bits
    ldb=0.5,              # base limiter length (always on, W = wdl)
    wds=0.42, mds=4,      # DFE steering pfets (gates dfep/dfen): unit W and multiplier
    wc=0.6, lc=0.15,      # trim varactor unit (nfet, gate on dip/din_), multipliers 1/2/4/8
    mhd=1,                # 1: trim control inverters scaled with their bit's weight
    wlg=0.42,             # static logic (inverters, NOR2): nfet width, pfet 2x
    mi_model="nfet_01v8_lvt",
    cw=5e-15,             # wire estimate on each output
)

COMMENT = """
sampler: PMOS-input double-tail sampler with a direct 1-tap DFE and a capacitive offset trim. Evaluates while clk
is high (clkb low), resets while clk is low: outp and outn both low in reset; outp high when dq > vref + threshold.
Topology:
 - Input switches (nfet pass devices; the signal is 0..0.35 V, where an nfet passes and a pfet would not): MS1
  (gate calb) dq -> din while cal is low, MS2 (gate cal) vref -> din while cal is high (offset calibration), MS3
  (gate vdd, always on) vref -> dinr, so that both pair gates see the same series switch and junctions.
 - Stage 1: pfet tail MT (gate clkb, on while clk is high), pfet pair M1 (din) / M2 (dinr), integrating nodes
  dip / din_ reset to vss by MR1/MR2 (gate clkb). dq above vref: M1 carries less, dip rises more slowly.
 - Stage 2: nfets MI1/MI2 (gates dip/din_) under a cross-coupled latch MN1/MN2 + MP1/MP2 on xp/xn, which MPC1/MPC2
  (gate clk) precharge high while clk is low (MI1/MI2 are off then, dip/din_ being at vss: no static current).
  The faster integrating node pulls its X node low first; outp = not xn, outn = not xp (MOP/MON inverters).
 - DFE: limiters MDL0/1/2 (pfet, gate dfeb_k = not dfe_k, 1/2/5 units) and an always-on base limiter MDL9 feed
  node td from the stage-1 tail (so they carry current only while it evaluates); one steering pair from td:
  MDA (gate dfen) into dip, MDB (gate dfep) into din_. dfep high / dfen low (previous bit 1): current into the
  dq side, which then needs a higher dq to win: the threshold rises by half the tap, and falls by half after a
  0. Both low (previous sampler in reset): the current splits equally, no differential shift (measured 0.1 mV).
 - Trim: nfet varactors MCPk on dip and MCNk on din_ (1/2/4/8 units, gate on the integrating node, source and
  drain on a control net cpk/cnk). A control net low turns its varactor on (capacitance on that node above Vt).
  trim4 = 0: magnitude trim3..0 on the dq side (slows dip: threshold lowered); trim4 = 1: on the vref side
  (threshold raised). Each control net is driven by an inverter (MHPk/MHNk) from NOR2(trimb_k, trim4) or
  NOR2(trimb_k, trim4b): the same driver in every state, so that the off-state varactors load both sides alike.
Sizes (L = 0.15 unless given):
 MT W = 8: a strong tail; the stage is charge-limited (each node charges its own capacitance once a cycle), so a
  wide tail costs little current and brings the integrating nodes to the stage-2 threshold (~0.85 V) sooner.
 M1/M2 W = 6 (nf = 2), L = 0.3: Vt mismatch sigma ~4.4 mV each at the kit's pfet coefficient; L = 0.3
  raises the pair's gm/I for the same current.
 MR1/MR2 W = 1: reset the integrating nodes (~20 fF with trim and DFE devices) within ~250 ps, so that the latch
  nfets stop fighting the X precharge; 0.42 left the outputs high 570 ps into the low half at ss.
 MS1..MS3 W = 2: ~600 ohm; the pair's kickback through a switch of mismatched resistance shifted the offset by up
  to 4 mV with W = 1 and differed between cal and normal mode.
 MI1/MI2 W = 2 and MN1/MN2 W = 1.5, nfet_01v8_lvt: speed at ss; the lower Vt starts stage 2 earlier on the rising
  integrating nodes (standard Vt was 50 ps slower at ss). MP1/MP2 W = 1, MPC1/MPC2 W = 0.8 (X reset).
 MOP/MON N 1 / P 2.5: drive one srlatch input (~3.5 fF), the next sampler's DFE steering gates (~2 fF), the wire
  (5 fF) and their own drains: tap rise 10-90 % 85 ps at ss (P 1.68 gave 110 ps).
 DFE limiters W = 0.42, L = 0.47: ~18 mV of tap a unit at tt (the tap is steep in L: 1 um gave 1 mV a unit,
  0.15 um 90). MSB 5 units, not 4: the tap grows less than linearly with the current, and with 4 units code 3 to 4
  was a 3 mV step. Base limiter (always on) 1 unit: cancels the steering pair's own load so that code 0 keeps a
  small positive tap. Steering pair 4 x 0.42 (one pair for all codes): ~2 fF on each of dfep/dfen.
 Trim varactors 0.6 x 0.15 a unit: ~2 mV a step at tt (+-15 steps: +-28.6 mV at tt, +-33.8 mV at ss), against a
  raw offset of sigma ~6 mV (at most 12 mV in magnitude over 20 samples).
 Trim control inverters MHPk/MHNk N 0.42 x m / P 0.84 x m for the bit weight m: with minimum drivers the MSB's
  control net, bounced through its 8 varactors, made step 7 -> 8 negative (-1.6 mV).
 Logic (cal, dfe and trim decoding): minimum N 0.42 / P 0.84, static.
 CWP/CWN 5 fF: the route from the sampler's outputs to its srlatch and to the next sampler's DFE inputs, about
  50 um of metal 2 at ~0.1 fF/um (estimate).
Figures (schematic, signoff sim of benches/sampler_*.sp; tt / ss / ff):
 Decision, clk 50 % to outp or outn 50 %, 20 mV input (sampler_race): 232 / 283 / 190 ps. decide_settle (A's clk to
  the tap at B's DFE input within 5 %): 290 / 351 / 240 ps (the specification's limit: 450 ps at ss). Tap rise 10-90 %: 70 / 85 / 62 ps;
  fall at reset 77 / 101 / 65 ps; outputs low 258 / 334 / 207 ps after clk falls (50 % to 50 %).
 DFE tap, code 0 / 7 (sampler_dfe): 4.4 / 130.8, 0.6 / 104.9, 4.2 / 144.4 mV; range 126.4 / 104.3 / 140.2 mV, least
  step 14.4 / 12.3 / 16.6 mV.
 Offset (sampler_offset, 20 fixed-seed mismatch samples at each corner): raw -11.3..+11.2 mV (sigma 6.0 mV) at tt;
  residual after the trim search at most 2.9 / 3.8 / 2.3 mV. Without mismatch: trim_code 17 at each corner.
 Pins: clk ~1.8 fF, clkb ~11.4 fF (charge over swing at tt), dfep/dfen 0.9..1.8 fF, dq 11 fF in reset (1 GHz).
 Supply: 77 / 76 / 82 uA mean at 500 MHz with a 20 mV input toggling each cycle (sampler_race, sampler A).
"""



def nor2(c, name, a, b, y, wn, wp):
    c.mos(name + "na", "nfet_01v8", y, a, "vss", "vss", wn)
    c.mos(name + "nb", "nfet_01v8", y, b, "vss", "vss", wn)
    c.mos(name + "pa", "pfet_01v8", name + "_m", a, "vdd", "vdd", wp)
    c.mos(name + "pb", "pfet_01v8", y, b, name + "_m", "vdd", wp)


def build(s=S, comment=COMMENT):
    c = xsch.Cell("sampler", PORTS, comment, "cells/gen/sampler.py")
    n, p = "nfet_01v8", "pfet_01v8"
    # input switches: din <- dq (cal low) or vref (cal high); dinr <- vref through an always-on copy
    c.inv("MIC", "cal", "calb", s["wlg"], 2 * s["wlg"])
    c.mos("MS1", n, "din", "calb", "dq", "vss", s["wsw"])
    c.mos("MS2", n, "din", "cal", "vref", "vss", s["wsw"])
    c.mos("MS3", n, "dinr", "vdd", "vref", "vss", s["wsw"])
    # stage 1: clkb-gated tail, PMOS pair, Di reset to vss while clkb is high
    c.mos("MT", p, "tail", "clkb", "vdd", "vdd", s["wt"], s["lt"])
    c.mos("M1", p, "dip", "din", "tail", "vdd", s["wi"], s["li"], nf=2)
    c.mos("M2", p, "din_", "dinr", "tail", "vdd", s["wi"], s["li"], nf=2)
    c.mos("MR1", n, "dip", "clkb", "vss", "vss", s["wr"])
    c.mos("MR2", n, "din_", "clkb", "vss", "vss", s["wr"])
    # DFE: per code bit a current limiter from the tail into td (binary 1/2/5 units)
    for k in range(3):
        c.inv(f"MID{k}", f"dfe{k}", f"dfeb{k}", s["wlg"], 2 * s["wlg"])
        c.mos(f"MDL{k}", p, "td", f"dfeb{k}", "tail", "vdd", s["wdl"], s["ldl"], mult=int(s[f"md{k}"]))
    # always-on base current (code 0 tap above the steering pair's own load)
    c.mos("MDL9", p, "td", "vss", "tail", "vdd", s["wdl"], s["ldb"])
    # one steering pair for all codes: dfen low (previous bit 1) -> current into dip; dfep low -> din_
    c.mos("MDA", p, "dip", "dfen", "td", "vdd", s["wds"], mult=int(s["mds"]))
    c.mos("MDB", p, "din_", "dfep", "td", "vdd", s["wds"], mult=int(s["mds"]))
    # trim: nfet varactors on dip / din_; a control net low turns its varactor on. Every control net is
    # driven by an inverter (from NOR2(trimb_k, sign) for the dq side, NOR2(trimb_k, signb) for vref's)
    c.inv("MIS", "trim4", "trim4b", s["wlg"], 2 * s["wlg"])
    for k, m in ((0, 1), (1, 2), (2, 4), (3, 8)):
        c.inv(f"MIT{k}", f"trim{k}", f"trimb{k}", s["wlg"], 2 * s["wlg"])
        nor2(c, f"MGP{k}", f"trimb{k}", "trim4", f"ep{k}", s["wlg"], 2 * s["wlg"])
        nor2(c, f"MGN{k}", f"trimb{k}", "trim4b", f"en{k}", s["wlg"], 2 * s["wlg"])
        md = m if s["mhd"] else 1
        c.inv(f"MHP{k}", f"ep{k}", f"cp{k}", s["wlg"] * md, 2 * s["wlg"] * md)
        c.inv(f"MHN{k}", f"en{k}", f"cn{k}", s["wlg"] * md, 2 * s["wlg"] * md)
        c.mos(f"MCP{k}", n, f"cp{k}", "dip", f"cp{k}", "vss", s["wc"], s["lc"], mult=m)
        c.mos(f"MCN{k}", n, f"cn{k}", "din_", f"cn{k}", "vss", s["wc"], s["lc"], mult=m)
    # stage 2: Di-driven nfets under a cross-coupled latch, X precharged high while clk is low
    mi = s["mi_model"]
    c.mos("MI1", mi, "yp", "dip", "vss", "vss", s["wmi"], s["lmi"])
    c.mos("MI2", mi, "yn", "din_", "vss", "vss", s["wmi"], s["lmi"])
    c.mos("MN1", mi, "xp", "xn", "yp", "vss", s["wn"])
    c.mos("MN2", mi, "xn", "xp", "yn", "vss", s["wn"])
    c.mos("MP1", p, "xp", "xn", "vdd", "vdd", s["wp"])
    c.mos("MP2", p, "xn", "xp", "vdd", "vdd", s["wp"])
    c.mos("MPC1", p, "xp", "clk", "vdd", "vdd", s["wpc"])
    c.mos("MPC2", p, "xn", "clk", "vdd", "vdd", s["wpc"])
    # outputs: low while X is precharged; outp rises when xn falls (dq above the threshold)
    c.inv("MOP", "xn", "outp", s["won"], s["wop"])
    c.inv("MON", "xp", "outn", s["won"], s["wop"])
    c.wire_cap("CWP", "outp", "vss", f"{s['cw'] * 1e15:g}f")
    c.wire_cap("CWN", "outn", "vss", f"{s['cw'] * 1e15:g}f")
    return c


if __name__ == "__main__":
    xsch.main(build, S)   # sampler.py [FOLDER [key=value ...]]
