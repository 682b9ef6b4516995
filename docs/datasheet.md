# Igmara read DQ slice: datasheet (first cut)

Igmara is the read DQ slice of an LPDDR4X-style memory controller PHY on SKY130: one DQ bit at 2 Gb/s single-ended
NRZ, captured from a DRAM's 40 ohm N-over-N LVSTL driver through a 6 dB channel, with the forwarded 1 GHz strobe.
This is a first cut: every block is schematic transistors (kit devices, junction areas from the kit symbols,
estimated wire loads); nothing is drawn yet, and the logic and the peak-distortion model are not built (see
"Not built yet"). Every figure below names the run that made it and comes from the schematic unless it says
otherwise. No figure comes from an extracted layout or from the model.

## Operating conditions

| parameter | value |
|---|---|
| VDD (core, receiver, strobe path) | 1.8 V +- 5 % |
| VDDQ (I/O; the Vref ladder's top) | 0.6 V +- 5 % |
| temperature | 0 to 95 C |
| sign-off corners | tt (1.8 V, 0.6 V, 25 C); ss (1.71 V, 0.57 V, 95 C, resistors and capacitors high); ff (1.89 V, 0.63 V, 0 C, low) |
| data rate, strobe | 2 Gb/s NRZ on DQ; DQS_t/DQS_c 1 GHz, edge-aligned with DQ at the DRAM |
| termination | 60 ohm to ground (ODT), LVSTL |
| channel (bench model) | RLGC ladder with skin and dielectric loss, 6.0 dB at 1 GHz; 200 fF pads at each end |

No compliance with a standard is claimed; the channel and the DRAM driver are the project's own bench models
(fixture/).

## Pins of the receiver (spice/igmara_rx.sp)

| pin | dir | what |
|---|---|---|
| vdd, vddq, vss | supply | 1.8 V core, 0.6 V I/O (Vref ladder only), ground |
| dq | in | DQ pad (ODT, four samplers) |
| dqs_t, dqs_c | in | strobe pads (ODT each, dqs_rx) |
| odt_en | in | ODT enable (all three ODT legs) |
| rstb | in | div4ph reset, active low; release it after the strobe has toggled for a few cycles |
| cal | in | offset calibration: every sampler's input switched to vref |
| vr5..vr0 | in | Vref code: vref = 44 mV + 4 mV x code at VDDQ = 0.6 V (7.33 % .. 49.33 % of VDDQ) |
| dl5..dl0 | in | strobe delay code, binary, code 0 shortest |
| df2..df0 | in | DFE tap code (one for all four samplers), binary |
| ta4..ta0 .. td4..td0 | in | offset trim of samplers 0..3: bit 4 the sign, bits 3..0 the magnitude |
| w7..w0, wclk | out | 8-bit word and its 250 MHz clock; w0 is the earliest bit |

## Block figures (schematic)

Runs: `signoff sim signoff/igmara.toml BENCH --corner tt,ss,ff` on 2026-12-18/19 at the commits that added each
block (docs/notes/ holds each block's full record, with what was and was not run).

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| odt | resistance at the DQ high level, ohm | 59.94 | 70.90 | 50.45 | odt |
| vref_ladder | vref at code 0 / 63, mV | 44.0 / 296.0 | 41.8 / 281.2 | 46.2 / 310.8 | vref_ladder |
| vref_ladder | step, mV; current from VDDQ, uA | 4.00; 15.6 | 3.80; 12.8 | 4.20; 19.0 | vref_ladder |
| sampler | decision to DFE tap settled at the next sampler (20 mV), ps | 289.5 | 350.7 | 239.7 | sampler_race |
| sampler | clk to decision (20 mV), ps | 232 | 283 | 190 | sampler_race |
| sampler | DFE tap at codes 0..7, mV | 4.4 .. 130.8 | 0.6 .. 104.9 | 4.2 .. 144.4 | sampler_dfe |
| sampler | DFE tap range / least step, mV | 126.4 / 14.4 | 104.3 / 12.3 | 140.2 / 16.6 | sampler_dfe |
| sampler | raw offset over 20 mismatch samples, mV | -11.3 .. +11.2 | -11.3 .. +11.0 | -11.7 .. +11.2 | sampler_offset |
| sampler | residual offset after trim, worst of 20 samples, mV | 2.92 | 3.82 | 2.30 | sampler_offset |
| sampler | trim step, mV (+-15 steps) | about 2 | about 2.3 | about 1.9 | sampler_offset |
| srlatch | s to q / r to q, ps | 44 / 50 | 59 / 63 | 34 / 42 | demux12 |
| demux12 | PRBS7 bits wrong / checked | 0 / 184 | 0 / 184 | 0 / 184 | demux12 |
| dqs_rx | delay rise / fall, ps; duty cycle out (pads 49.8 %) | 337 / 343; 50.4 % | 433 / 429; 49.4 % | 242 / 252; 50.8 % | strobe notes |
| strobe path | delay pad to sampler clock, code 0 / 63, ps | 1536 / 2433 | 2003 / 3183 | 1196 / 1859 | strobe_delay |
| strobe path | largest / smallest step, ps | 16.1 / 10.0 | 21.4 / 12.2 | 11.9 / 7.9 | strobe_delay |
| div4ph + clkbuf | largest phase-spacing error, ps (the divider's own, less the clock's duty) | 0.75 (0.33) | 2.11 (1.63) | 8.89 (1.36) | div4ph |
| clkbuf | edge at the sampler pin 20-80 %, rise / fall, ps | 39.3 / 33.2 | 47.9 / 41.4 | 33.2 / 27.0 | div4ph |

The strobe-path rows above are from the CI run that the README's table names (benches/strobe_delay.sp: the code
stepped 0..63 in one transient, the sampler clock pins loaded by their measured pin charge); the dqs_rx and div4ph
figures are from plain ngspice runs of the committed decks behind the signoff corner headers
(docs/notes/strobe.md and docs/notes/div4ph_clkbuf.md). Duty cycle of the measured clock pin at code 0: 50.27 % tt,
50.16 % ss, 50.03 % ff.

## Sign-off rows

The README's table of results holds every row of the specification with its figure, from the CI run that it
names (`signoff run signoff/igmara.toml`, schematic).

## The lane

The CI run that the README's table names (commit a05f0d0, 2026-12-19, schematic, every block transistors): PRBS7
(seed 0x5A) at 2 Gb/s from the DRAM driver model through the channel and pads; the codes from the lane's searches
at each corner; the captured words compared bit by bit with those sent.

| corner | bits counted | bit errors | latency, ns | energy, pJ/bit | vref code (mV) | DFE code (tap / h1, mV) | trim | delay code (delay, ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 280 | 0 | 3.24 | 2.33 | 32 (172.0) | 2 (43.1 / 35.2) | 17 | 26 (1874) |
| ss | 280 | 0 | 3.34 | 2.28 | 31 (159.6) | 2 (31.1 / 37.1) | 17 | 48 (2858) |
| ff | 288 | 0 | 3.16 | 2.81 | 34 (189.0) | 1 (24.9 / 32.8) | 17 | 18 (1365) |

The delay is the strobe path's, DQS pad crossing to the sampler clock pin, on the receiver itself; the code is the
one whose delay lands, modulo one UI, on the timing centre (370 ps after the DQS pad crossing at tt and ff, 360 ps
at ss). The energy per bit follows the delay code (the switched loads that the line charges).

A few hundred bits with no error prove no low error rate: they show the lane closes at each corner on these codes.
The sampling phase is the one of the widest vertical opening at the pad (370 ps after the DQS pad crossing at tt),
late in the eye: at tt the sampler clock edge sits about 130 ps before the next data crossing and 370 ps after the
one before (docs/plots/eye_tt.png, from the tt lane of the same CI run), so the timing margin on the late side is the smaller one. Centring by the
logic's joint Vref and delay search is not built yet.

![Eye at the sampler input, tt](plots/eye_tt.png)

## Power (typical corner)

| part | current | note |
|---|---|---|
| four samplers | 4 x 77 uA from VDD | benches/sampler_race.sp, sampler A |
| dqs_rx | 0.84 mA | strobe notes, clocked |
| dly_line | 0.30 mA (code 0) .. 0.74 mA (code 63) | strobe notes |
| div4ph | 0.33 mA | div4ph bench |
| four clkbufs | 0.39 .. 0.63 mA | strobe_delay in the CI run (13.4 fF of pin charge a phase, 35 fF of demux12 on two) / div4ph bench (25 fF stand-in pins) |
| demux12 and four srlatch | 0.10 mA and 0.03 mA | demux12 bench |
| vref_ladder | 15.6 uA from VDDQ | vref_ladder bench |

The lane's energy per bit (sign-off rows) is the charge drawn from VDD and VDDQ by the whole receiver during the
counted bits, over the bits counted.

## Training and codes

The codes of this cut come from short searches on transistor benches at each corner, run by the lane script
(benches/lane.py): the Vref code nearest the mid level of the pad's DC high and low, the timing centre from a short
PRBS7 run of the link alone, the DFE code from the budget (docs/dfe-budget.md: the tap nearest the link's first
post-cursor h1), one trim code from the sampler's offset search without mismatch, and the delay code whose
strobe delay lands on the timing centre modulo one UI (codes 0, 21, 42 and 63 stepped in one transient of the whole
receiver, then the interpolated code and its two neighbours in a second). The logic that trains them on the model is not built yet.

## Known limitations of this cut

- dly_line's duty cycle falls to 46.1 % at ss at code 63 (49.4 % at code 0): ph90 and ph270, made from the strobe's
  falling edges, then sit up to about 39 ps off their nominal UI spacing. Its nfet-only switched loads load rising and
  falling edges differently (docs/notes/strobe.md).
- div4ph's ring does not correct a wrong state: a runt strobe pulse after a static start can leave it in one, so
  rstb must be released after the strobe has toggled (the lane releases it at 6 ns, after about six strobe cycles).
- The lane's four samplers share one trim code from a mismatch-free search; per-sampler calibration comes with the
  logic.

## Not built yet

The SystemVerilog logic (igmara_logic, rx_gearbox, prbs7_check, reg_block, train_seq, offset_cal, eye_search), the
peak-distortion model (and with it the eye rows, the model's agreement with transistors, and the 1e-12 margins),
the drawn and extracted sampler, the OpenROAD flow on the logic, and the four planted faults. signoff/pending lists
each of them.
