# Igmara

Igmara is the read DQ slice of an LPDDR4X-style memory controller PHY on SKY130 (VDD 1.8 V, VDDQ 0.6 V, both
+-5 %, 0 to 95 C). It captures 2 Gb/s single-ended NRZ from a DRAM's 40 ohm N-over-N LVSTL driver through a 6 dB
channel, terminates it with 60 ohm of ODT to ground, slices it against a 6-bit Vref with four quarter-rate
PMOS-input double-tail samplers that carry a direct 1-tap DFE and a capacitive offset trim, and clocks them from the
forwarded 1 GHz strobe through a receiver, a switched-load delay line and a 4-phase divider. SR latches and a 1:2
demux hand the logic an 8-bit word at 250 MHz.

## Block diagram

```
 bench models (fixture/)                          |  Igmara IP (cells/, spice/igmara_rx.sp)
                                                  |
 PRBS7 -> dram_drv -- pad_cap - channel - pad_cap -+-> DQ ----+-- odt
 2 Gb/s   40 ohm LVSTL         6 dB @ 1 GHz        |          +--> sampler x4 (dq) --> srlatch x4 --> demux12 --> word[7:0]
                                                  |   vref_ladder (6 b, VDDQ) --> sampler x4 (vref)  |               wclk 250 MHz
                                                  |          DFE: sampler k decision -> sampler k+1  |
 1 GHz -> dram_drv x2 -- pads + channel x2 --------+-> DQS_t/DQS_c -- odt x2                          | ph0..ph270
                                                  |          +-> dqs_rx -> dly_line (6 b) -> div4ph -> clkbuf x4
```

Sampler k takes phase k as its clock and phase k+2 as its complement; its decision feeds sampler k+1's DFE input.

## Status

Every block of the data and strobe paths is schematic transistors on the SKY130 kit (xschem leaf cells in cells/,
drawn by hand; the receiver top in spice/igmara_rx.sp). The SystemVerilog logic (rtl/) trains the lane: at each
corner the lane script fits the Python peak-distortion model (model/) from block simulations at that corner,
chooses the DFE code by the budget (docs/dfe-budget.md), runs the logic's own training on the model (Icarus through
cocotb: offset calibration, the joint Vref and strobe-delay search that writes the margin map, the centre, the word
alignment), and then runs the whole transistor lane with the codes that the logic found, comparing every captured
bit with those sent, and measuring the vertical sampling margin on transistors against the model's. Not built yet:
the drawn sampler (Magic) and the OpenROAD flow on the logic. signoff/pending lists everything that is not met or
not built, and CI prints it. docs/datasheet.md has the block figures; docs/design-notes.md the failures met and
their fixes, with each block's record in docs/notes/.

![Channel loss](docs/plots/channel_loss.png)

## Results

Run: `bash .ci/run` on a clean clone with an empty HOME at commit 80cbad6, 2026-12-19, beside a copy of the
locked files, on this 8-core machine (not held to two cores), started 12:48 UTC. It had not finished when this
table was written (13:50 UTC): the tests passed (269 passed, 21 listed misses as strict xfails), lock PASS, and the
rows below show each figure that its benches had printed by then; the rows marked "not finished" (the margin
search's model_agreement, the sampler, strobe and logic rows, and the faults) were still to run. The verdict of that
run is therefore not recorded here; only SIGNOFF PASS is signed off, and the last full verdict recorded, at commit
a05f0d0 before this change, was SIGNOFF OPEN. Transistor figures are from the schematic (xschem netlists with kit
devices and estimated wire loads; nothing is drawn or extracted yet); the eye and margin rows are from the model,
its parameters fitted at each corner from schematic block simulations; the logic rows from the RTL in Icarus. The
lane's 264 bits with no error at each corner prove no low error rate, and the 1e-12 margins are estimates with the
model's stated noise and jitter (docs/datasheet.md). The rows of this change's blocks were met on the schematic in
the block runs that docs/datasheet.md names (sampler, strobe path, logic), before the CI run.

Model against transistors: in that run the transistor lane's margin search at ss found the low vref edge at code 10
(the model's 8) but not the high one within its 8 runs (codes 38 to 41 all fail; the model passes up to 40), so
model_agreement is not measured there and stays on signoff/pending with that figure (a first attempt); the lane now
leaves model_error_pct unprinted in that case instead of voiding its other figures (a change made after that run
started, tested by `make test` only). At tt all 8 margin runs failed (codes 7 to 10 and 41 to 44; the model passes 8
to 43): there too the transistor edges lie 3 or more codes inside the model's. ff had not printed its figure when
this was written.

CI time: the earlier CI run at 4cb9117 took 79 minutes held to two cores. This change adds the model's fit at every
corner in both the model bench and the lane (about 1300 to 1400 CPU seconds a corner each, most of it
benches/sampler_dfe.sp, now four samplers on the real ladder), the logic's training in each, the lane's margin runs
and the model fault; two-core CI was not measured and will not fit the 90-minute bound as it stands (see
docs/design-notes.md, "CI").

| Row | Limit | Figure at each corner run | Unit | Status in this run |
|---|---|---|---|---|
| Channel trace insertion loss at 1 GHz, -20 log10 |S21| between 50 ohm ports, pads excluded (channel model) | at least 5.9, at most 6.1 | tt 6.0001 | dB | met |
| DRAM LVSTL driver pull-up impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | tt 39.84 | ohm | met |
| DRAM LVSTL driver pull-down impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | tt 39.895 | ohm | met |
| Receiver ODT to ground, 60 ohm nominal, kit resistors and enable switch (transistors) | at least 54, at most 66 | tt 59.94 | ohm | met |
| PRBS7 bit errors at 2 Gb/s with trained codes, typical corner (transistors) | at most 0 | tt 0 | bits | met |
| PRBS7 bits compared with those sent, typical corner (transistors) | at least 254 | tt 264 | bits | met |
| PRBS7 bit errors at 2 Gb/s with trained codes, every corner (transistors) | at most 0 | tt 0; ss 0; ff 0 | bits | met |
| PRBS7 bits compared with those sent, every corner (transistors) | at least 254 | tt 264; ss 264; ff 264 | bits | met |
| Pad crossing of a word's last bit to the valid 8-bit word (transistors) | at most 6 | ss 3.3012 | ns | met |
| Receiver, Vref and the whole strobe path, clock buffers included (transistors) | at most 12 | tt 2.8387 | pJ/bit | met |
| Model against transistors on the eye or the sampling margin | at most 20 | tt not finished; ss not finished; ff not finished | % | not finished |
| Worst-case eye height at the sampler input after DFE (model) | at least 60 | tt 185.91; ss 166.15; ff 184.91 | mV | met |
| Worst-case eye width at the sampler input after DFE (model) | at least 0.4 | tt 0.93252; ss 0.93031; ff 0.92971 | UI | met |
| Timing margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit | tt 0.79183; ss 0.78962; ff 0.78902 | UI | stretch (printed) |
| Voltage margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit | tt 182.6; ss 162.2; ff 181.6 | mV | stretch (printed) |
| Residual input offset after trim, magnitude, every fixed-seed mismatch sample (transistors) | at most 12 | tt worst of 20 samples 5.625 | mV | met |
| 20 mV input decided and its DFE tap settled at the next sampler (extracted sampler, transistors) | at most 450 | ss 334.9 | ps | met |
| Input-referred DFE tap range over its 8 codes (transistors) | at least 80 | tt not finished; ss not finished; ff not finished | mV | not finished |
| Smallest DFE tap step between adjacent codes; positive means monotonic (transistors) | at least 1 | tt not finished; ss not finished; ff not finished | mV | not finished |
| Largest strobe delay step between adjacent codes (transistors) | at most 31 | ss not finished | ps | not finished |
| Strobe delay range over all codes (transistors) | at least 500 | ff not finished | ps | not finished |
| Smallest strobe delay step between adjacent codes; positive means monotonic (transistors) | at least 1 | tt not finished; ss not finished; ff not finished | ps | not finished |
| Failed cases of the self-checking logic bench closed around the model (logic) | at most 0 | tt not finished | cases | not finished |
| Cases run by the logic bench, one of them a calibration that can't succeed (logic) | at least 2 | tt not finished | cases | not finished |
| Outputs unknown after reset in the Icarus reset test (logic) | at most 0 | tt not finished | outputs | not finished |
| Clock period that the flow times the logic at, 125 MHz (logic, routed) | at most 8 | the flow is not built (pending) | ns | pending |
| On-chip variation derate, early and late, in the flow's timing (logic, routed) | at least 5 | the flow is not built (pending) | % | pending |
| Worst setup slack, slow corner, 5 % derate (logic, routed) | at least 0 | the flow is not built (pending) | ns | pending |
| Worst hold slack, slow corner, 5 % derate (logic, routed) | at least 0 | the flow is not built (pending) | ns | pending |
| Worst setup slack, fast corner, 5 % derate (logic, routed) | at least 0 | the flow is not built (pending) | ns | pending |
| Worst hold slack, fast corner, 5 % derate (logic, routed) | at least 0 | the flow is not built (pending) | ns | pending |
| Detailed-route DRC markers of the routed logic (logic, routed) | at most 0 | the flow is not built (pending) | markers | pending |
| Antenna violations of the routed logic (logic, routed) | at most 0 | the flow is not built (pending) | nets | pending |


## Commands

Set-up and the main job on a fresh machine (the lane at the typical corner: the model's fit, the logic's training
on it, then the transistor lane with the trained codes and the margin runs; it prints the codes, the bits counted,
the bit errors, the latency, the energy per bit and the model's error against the transistors):

    make lane CORNER=tt

The tests:

    make test

`make bench BENCH=odt CORNER=tt` runs one bench at one corner; `make signoff` runs `signoff run` on each
configuration in signoff/; `make model CORNER=tt` runs the model bench alone (fit, training, eye); `make
model-params` regenerates model/params/tt.json (the logic bench's parameters) from the model bench at tt. The
Makefile netlists every xschem cell into build/xschem/ first and makes the Python environment (.venv, pinned:
numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0, cocotb 2.1.0) if it is missing.

## Tools the project needs

ngspice, xschem and the SKY130 kit under $PDK_ROOT, Icarus Verilog (the logic bench, through cocotb), Verilator and
Yosys (the logic's lint and synthesis tests), Python 3 with venv, `patch` (signoff's fault check), and `signoff`, the
sign-off command of this machine. `signoff run signoff/igmara.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI
prints).

## Layout of the repository

- `cells/` xschem leaf cells (.sch and .sym), one block a file, with their sub-cells (NAME_unit); `spice/igmara_rx.sp`
  the level above them.
- `rtl/` the logic (SystemVerilog, one module a file); `benches/logic/` its self-checking bench closed around the
  model, its reset test and the training runner the lane uses.
- `model/` the peak-distortion model: parameters and their checks, the equations, the DFE budget, the fit from block
  simulations, the model stage of benches `model` and `lane`; `model/params/tt.json` the logic bench's parameters
  (generated by `make model-params`).
- `fixture/` bench models (DRAM driver, channel, pads), not IP.
- `benches/` ngspice decks (block benches, and the model's characterization decks model_*.sp) and the lane script;
  `benches/standin/` the behavioural models that the lane was first closed on (development only).
- `signoff/` the sign-off configuration, the locked limits (a copy, never edited) and the pending list.
- `docs/` datasheet, design notes, DFE budget and plots; `tests/` the project's tests, with `cases/` (inputs
  written here) and `fixtures/` (files from elsewhere).
