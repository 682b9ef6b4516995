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

Every block of the data and strobe paths is transistors on the SKY130 kit (xschem leaf cells in cells/, drawn by
hand; the receiver top in spice/igmara_rx.sp); the sampler is also drawn as a layout. The SystemVerilog logic (rtl/) trains the lane: at each
corner the lane script fits the Python peak-distortion model (model/) from block simulations at that corner,
chooses the DFE code by the budget (docs/dfe-budget.md), runs the logic's own training on the model (Icarus through
cocotb: offset calibration, the joint Vref and strobe-delay search that writes the margin map, the centre, the word
alignment), and then runs the whole transistor lane with the codes that the logic found, comparing every captured
bit with those sent, and measuring the vertical sampling margin on transistors against the model's. The model
carries the samplers' DFE tap and threshold against their input common mode (vref) and per DFE code, from
steady-state block simulations. The logic goes through the kit's stock OpenROAD flow (sky130hd; flow/run.sh, bench
`flow`). The sampler is drawn in Magic (layout/sampler.tcl, `make layout`: one compact hand-painted cell of
861.8 um2, DRC and LVS clean), judged alone by signoff/sampler.toml, and its extraction (capacitance only) is
what the lane, the model's fit and every sampler bench of signoff/igmara.toml simulate; the other cells are
schematics with estimated wire loads, so signoff calls those rows "met on the schematic". signoff/pending lists
everything that is not met or not built, and CI prints it. docs/datasheet.md has the block
figures; docs/design-notes.md the failures met and their fixes, with each block's record in docs/notes/.

![Channel loss](docs/plots/channel_loss.png)

## Results

The latest clean-clone CI, `bash .ci/run` at 65ebc31 (2026-12-21, from 04:10 UTC, eight cores, empty HOME), had not
ended when it was stopped at 06:08 UTC: its lanes' margin runs, the horizontal check and the flow were still running. What it had
measured by 06:08 UTC: `make test` 528 passed; lock PASS; bench `model` (model of the extracted sampler; the far tail charged: the pulse's window 240
UI) eye height 174.78 / 158.02 / 172.93 mV and eye width 0.8789 / 0.8833 / 0.8609 UI (the window common to the four
samplers) at tt / ss / ff; the lanes (transistors, extracted sampler) 0 errors in 264 bits at each corner, latency 3.1860 / 3.3247 / 3.0631 ns,
energy 3.0882 / 2.7515 / 3.7044 pJ/bit, trained codes (vref / delay / DFE / trims) 28 / 42 / 2 / 18, 25 / 24 / 3 /
18, 29 / 49 / 2 / 18, sample_offset_ps +13.88 / -7.43 / -28.34; offset residual worst 5.0625 mV over the 20 samples
at tt; bench logic 0 failures in 38 cases, 0 unknown outputs (1,792.9 s, inside the 30 minutes that run allowed).
The tt lane's first margin round (4 runs) found both edges: vref codes 13..43 pass on transistors (98.94 to 255.22
mV, 156.28 mV), against the model's 12..44 (93.91 and 260.87 mV on that lane's fitted ladder): each model edge one
code out, the larger edge error 5.65 mV, 3.6 % of the margin (worked out from the run's printed levels; the lane
prints its model_error_pct once its horizontal check ends, which it had not). At ff the first round found both
too: 15..43 (114.83 to 267.98 mV, 153.15 mV) against the model's 14..44, the larger edge error 5.93 mV, 3.9 % (worked
out the same way). At ss the high edge is 39 (the model's 40) and the low one still open after 11 and 12 failed.
Its verdict, ss's model_agreement and the flow rows were not in by 06:08 UTC, when the run was stopped (the session
ended). That run had the bench bounds from before c7ee8b0 (lane 180 minutes, model 100,
logic 30). The table below is from the last CI that ended.

Run: `bash .ci/run` on a clean clone with an empty HOME at commit 6ff6c79, 2026-12-20, beside a copy of shared/, on
this 8-core machine (not held to two cores; a flow experiment of another checkout ran beside it for part of the
time), 20:48 to 22:44 UTC: 115.9 minutes of wall time and 39,153 CPU seconds (653 CPU minutes, `/usr/bin/time -v`),
exit 1: **not green**. `make test` 489 passed. signoff/igmara.toml: lock PASS, spec **ERROR** (29 of 31 items:
delay_monotonic at tt and delay_range at ff gave no value, benches/strobe_delay.sp "had not finished after 25
minutes" on the loaded machine; every other row met), faults PASS (3 of 3); verdict **SIGNOFF FAIL**. The bench
bounds were raised after this run (strobe_delay 75 minutes, about six times its loaded CPU time; docs/design-notes.md,
"CI"), and no CI has run since. signoff/sampler.toml: lock, DRC, LVS, pex PASS, spec PASS (dfe_race_extracted at
tt, ss, ff), faults PASS; verdict **SIGNOFF PASS**. Only SIGNOFF PASS is signed off. The rows' figures below are
this run's where it measured them; the strobe rows that it did not measure at tt and ff are from the run at 391ffd7.

Where the figures come from: the sampler is drawn, and every bench of signoff/igmara.toml that holds it (the lane,
the model's fit, sampler_offset, sampler_dfe, sampler_race) simulates its extraction (capacitance only); the other
cells are xschem schematics with kit devices and estimated wire loads, so signoff calls those rows "met on the
schematic" (a mix: the extracted sampler among schematic cells). signoff/sampler.toml's row is on the extracted
sampler with schematic clock buffers and latches. The eye and margin rows are from the model, its parameters fitted
at each corner from block simulations of the extracted sampler; the logic rows from the RTL in Icarus; the flow rows
from the routed logic (OpenROAD, OpenSTA with one corner's Liberty at a time). Every bench and fault copy simulated
all that it reports: there is no store of kept runs (benches `model` and `lane` each ran their own fit at each
corner, 1,623 to 1,804 CPU s a fit on the loaded machine; 1,032 CPU s at tt on a quieter one, `make model-params`).
The lane's 264 bits with
no error at each corner prove no low error rate (`make long-lane`: 0 errors in 2008 bits at tt, on the schematic
sampler, docs/sweeps/long_lane_tt.txt), and the 1e-12 margins are estimates with the model's stated noise (a kT/C
estimate) and jitter (an assumed 5 ps rms) (docs/datasheet.md).

| Row | Limit | Figure (worst, where; the range over corners or samples) | Unit | Status in this run |
|---|---|---|---|---|
| Channel trace insertion loss at 1 GHz, -20 log10 \|S21\| between 50 ohm ports, pads excluded (channel model) | at least 5.9, at most 6.1 | 6.0001 (tt) | dB | met |
| DRAM LVSTL driver pull-up impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.84 (tt) | ohm | met |
| DRAM LVSTL driver pull-down impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.896 (tt) | ohm | met |
| Receiver ODT to ground, 60 ohm nominal, kit resistors and enable switch (transistors) | at least 54, at most 66 | 59.94 (tt) | ohm | met on the schematic |
| PRBS7 bit errors at 2 Gb/s with trained codes, typical corner (transistors) | at most 0 | 0 (tt) | bits | met (extracted sampler) |
| PRBS7 bits compared with those sent, typical corner (transistors) | at least 254 | 264 (tt) | bits | met (extracted sampler) |
| PRBS7 bit errors at 2 Gb/s with trained codes, every corner (transistors) | at most 0 | 0 at tt, ss, ff | bits | met (extracted sampler) |
| PRBS7 bits compared with those sent, every corner (transistors) | at least 254 | 264 at tt, ss, ff | bits | met (extracted sampler) |
| Pad crossing of a word's last bit to the valid 8-bit word (transistors) | at most 6 | 3.2903 (ss) | ns | met (extracted sampler) |
| Receiver, Vref and the whole strobe path, clock buffers included (transistors) | at most 12 | 3.073 (tt) | pJ/bit | met (extracted sampler) |
| Model against transistors on the eye or the sampling margin | at most 20 | worst 19.54 (ff); 11.85 to 19.54 | % | met (extracted sampler) |
| Worst-case eye height at the sampler input after DFE (model) | at least 60 | worst 165.05 (ss); 165.05 to 180.05 | mV | met (model of the extracted sampler) |
| Worst-case eye width at the sampler input after DFE (model) | at least 0.4 | worst 0.92371 (ff); 0.92371 to 0.92891 | UI | met (model of the extracted sampler) |
| Timing margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit | worst 0.78302 (ff); 0.78302 to 0.78822 | UI | measured (stretch) |
| Voltage margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit | worst 161.86 (ss); 161.86 to 177.50 | mV | measured (stretch) |
| Residual input offset after trim, magnitude, every fixed-seed mismatch sample (transistors) | at most 12 | worst 5.0625 (tt sample 9) | mV | met (extracted sampler) |
| 20 mV input decided and its DFE tap settled at the next sampler (extracted sampler, transistors) | at most 450 | 420.38 (ss) | ps | met (extracted sampler) |
| Input-referred DFE tap range over its 8 codes (transistors) | at least 80 | worst 129.79 (ss); 129.79 to 156.37 | mV | met (extracted sampler) |
| Smallest DFE tap step between adjacent codes; positive means monotonic (transistors) | at least 1 | worst 16.41 (ss); 16.41 to 21.68 | mV | met (extracted sampler) |
| Largest strobe delay step between adjacent codes (transistors) | at most 31 | 22.4 (ss) | ps | met on the schematic (ss; tt not measured, time-out) |
| Strobe delay range over all codes (transistors) | at least 500 | 590.33 (ff, run at 391ffd7) | ps | **not measured** in this run (ff time-out) |
| Smallest strobe delay step between adjacent codes; positive means monotonic (transistors) | at least 1 | 11.57 (ss) in this run; 5.86 (ff, run at 391ffd7) | ps | **not measured** at tt in this run (time-out) |
| Failed cases of the self-checking logic bench closed around the model (logic) | at most 0 | 0 (tt) | cases | met |
| Cases run by the logic bench, one of them a calibration that can't succeed (logic) | at least 2 | 26 (tt) | cases | met |
| Outputs unknown after reset in the Icarus reset test (logic) | at most 0 | 0 (tt) | outputs | met |
| Clock period that the flow times the logic at, 125 MHz (logic, routed) | at most 8 | 8 | ns | met |
| On-chip variation derate, early and late, in the flow's timing (logic, routed) | at least 5 | 5 | % | met |
| Worst setup slack, slow corner, 5 % derate (logic, routed) | at least 0 | 0.1144 | ns | met |
| Worst hold slack, slow corner, 5 % derate (logic, routed) | at least 0 | 0.2537 | ns | met |
| Worst setup slack, fast corner, 5 % derate (logic, routed) | at least 0 | 2.1966 | ns | met |
| Worst hold slack, fast corner, 5 % derate (logic, routed) | at least 0 | 0.0956 | ns | met |
| Detailed-route DRC markers of the routed logic (logic, routed) | at most 0 | 0 | markers | met |
| Antenna violations of the routed logic (logic, routed) | at most 0 | 0 | nets | met |
| (signoff/sampler.toml) 20 mV input decided and its DFE tap settled at the next sampler, extracted sampler alone | at most 450 | worst 420.38 (ss); 264.02 (ff), 328.73 (tt) | ps | met (extracted sampler) |

"Met (extracted sampler)" is signoff's "met on the schematic" for a bench that holds the extracted sampler with
schematic cells beside it.

The sampler's figures on its schematic, for comparison (cells/sampler.sch of 313683e, `signoff sim
signoff/igmara.toml BENCH --corner C --schematic`, 2026-12-20, the bench decks before this run's cheaper forms,
their headers): dfe_race 269.2 / 338.6 / 217.3 ps at tt / ss / ff (extracted, this run: 328.7 / 420.4 / 264.0);
DFE tap range 138.4 / 125.8 / 151.1 mV and least step 19.3 / 16.4 / 21.1 mV (extracted: 142.6 / 129.8 / 156.4 and
18.2 / 16.4 / 21.7); tap_wire_sens_pct +2.8 / +4.4 / +5.9 % (extracted: +4.5 / +6.0 / +4.6). The residual offset was
not run on the schematic of this circuit over 20 samples.

Model against transistors (row model_agreement): the vertical sampling margin at the trained delay, highest less
lowest passing vref code, from the margin runs (7, 7 and 8 at tt, ss and ff, bound 12) against the model's margin
map (the CI run at 6ff6c79): tt 150.94 mV on transistors (codes 13..42) against the model's 172.17 mV (10..43),
14.07 %; ss 128.51 against 143.74 mV (13..39 against 10..39), 11.85 %; ff 142.06 mV (15..41), 19.54 %, within
0.46 % of its limit. The memoryless model's errors are the same. The model is optimistic at every edge (its pulse cut
at 17 UI, the far tail not charged; docs/datasheet.md, "Known limitations"): these are figures from before the far
tail went into the model (docs/notes/model.md failure 12), not rerun since.

CI time: 115.9 minutes on eight cores and 653 CPU minutes (the run at 6ff6c79; 534 CPU minutes at 391ffd7, when
bench `model` took most of its fit runs from bench `lane`'s). Held to two cores it would take at least 326 minutes
(the CPU time over two, an estimate; no two-core run was made), far over the 90-minute bound of about 170 CPU
minutes: that bound is not met (signoff/pending, `ci_two_core_bound`). The largest parts, from this run's logs: the
six fits (1,623 to 1,804 CPU s each on the loaded machine, 1,032 at tt on a quieter one), the three lanes' margin
runs (7, 7 and 8: 2,715, 2,588 and 3,456 CPU s) and PRBS runs (3.35 to 3.64 CPU s a bit time, 310 bit times each),
the 20 offset samples at tt (about 150 CPU s each), the flow and the sampler benches. CPU time per unit of work
runs higher on a loaded machine. docs/design-notes.md, "CI", records what was cut and what is left.

## Commands

Set-up and the main job on a fresh machine (the lane at the typical corner: the model's fit, the logic's training
on it, then the transistor lane with the trained codes and the margin runs; it prints the codes, the bits counted,
the bit errors, the latency, the energy per bit and the model's error against the transistors):

    make lane CORNER=tt

It prints a line as each stage starts (the fit's block runs as they finish, the training, the PRBS run, each
round of margin runs), then signoff's summary of the rows, and ends with status 0 whenever the lane ran and compared
its bits. How long, from runs on this 8-core machine shared with other jobs (2026-12-20, the drawn sampler's
extraction): the whole bench at ss, 38.4 minutes and 4,876 CPU s (`signoff sim signoff/igmara.toml lane --corner ss`
at 866ce6b: the fit 1,925 CPU s, the PRBS run of 310 bit times 801 CPU s, seven margin runs 2,076 CPU s), and at ff
40.5 minutes and 5,278 CPU s (at 6a4f7a0: the fit 1,731, eight margin runs 2,564); the fit alone at tt 1,238 CPU s
(`make model-params` at be809c4). No run has a time limit of its own; the bench's bound in signoff/igmara.toml is
180 minutes. Held to two cores it needs at least the CPU time over two, about 45 minutes (an estimate from those CPU
times, not a run).

The tests:

    make test

Longer sweeps than CI's, each writing its result under docs/sweeps/ (committed, failures too): `make long-lane`
(the tt lane with the trained codes and at least 2,000 PRBS7 bits, one ngspice run: 3,988 CPU s for 2,054 bit times at
c703260, on the schematic sampler, docs/sweeps/long_lane_tt.txt) and
`make offset-corners JOBS=4` (offset_residual's 20 mismatch samples at ss and at ff; signoff runs them at tt only).

`make bench BENCH=odt CORNER=tt` runs one bench at one corner; `make signoff` runs `signoff run` on each
configuration in signoff/; `make model CORNER=tt` runs the model bench alone (fit, training, eye); `make
model-params` regenerates model/params/tt.json (the logic bench's parameters) from the model bench at tt. The
Makefile netlists every xschem cell into build/xschem/ first and makes the Python environment (.venv, pinned:
numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0, cocotb 2.1.0) if it is missing.

## Tools the project needs

ngspice, xschem and the SKY130 kit under $PDK_ROOT, Icarus Verilog (the logic bench, through cocotb), Verilator and
Yosys (the logic's lint and synthesis tests), Magic (the drawn sampler, `make layout`), OpenROAD, OpenSTA and the
OpenROAD flow scripts in $FLOW_HOME (bench `flow`), KLayout's Python module in $PYTHON_EXE (the layout plots), Python
3 with venv, `patch` (signoff's fault check), and `signoff`, the sign-off command of this machine. `signoff run signoff/igmara.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI
prints).

## Layout of the repository

- `cells/` xschem leaf cells (.sch and .sym), one block a file, with their sub-cells (NAME_unit); `spice/igmara_rx.sp`
  the level above them; `spice/standin/` the behavioural models that the lane was first closed on (development
  only).
- `rtl/` the logic (SystemVerilog, one module a file); `rtl/bench/` its self-checking bench closed around the
  model, its reset test and the training on the model that the lane uses.
- `model/` the peak-distortion model: parameters and their checks, the equations, the DFE budget, the fit from block
  simulations, the model stage of benches `model` and `lane`, the waveform reader; `model/params/tt.json` the logic
  bench's parameters (generated by `make model-params`). It imports nothing of `lane/` or `rtl/bench/`: the stage
  takes the runner and the training as arguments.
- `lane/` the lane's Python, a package (`python -m lane model|lane`, benches `model` and `lane`): the ngspice runner,
  the lane's decks and stimuli, the capture and compare code, the PRBS run's figures, the margin search, the stage's
  wiring and the command.
- `fixture/` bench models (DRAM driver, channel, pads) and the circuits that several decks share (the strobe path
  loaded as in the receiver; the samplers' surroundings: clocks, the vref ladder's Thevenin network, latches), not IP.
- `benches/` ngspice decks, one a bench (block benches, and the model's characterization decks model_*.sp).
- `sweeps/` the longer sweeps' scripts (`make long-lane`, `make offset-corners`); their results in `docs/sweeps/`.
- `layout/` the drawn sampler's Magic script, its plot script and a single-sampler bench; `flow/` the OpenROAD flow
  script, its configuration and constraints, and bench `flow` with its report readers.
- `signoff/` the sign-off configurations (igmara.toml, every row; sampler.toml, the drawn sampler alone), the locked
  limits (copies, never edited) and the pending list.
- `docs/` datasheet, design notes, DFE budget and plots; `tests/` the project's tests, with `cases/` (inputs
  written here) and `fixtures/` (files from elsewhere).
